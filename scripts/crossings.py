#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  Short benches at the crossed corners
# ----------------------------------------------------------------------------
"""Runs benches through `signoff sim` at the crossings of the specification's
ranges that the three locked corners leave out, and prints one table of the
rows' values and signoff's own line for each. Two crossings need the opposite resistor and
capacitor set, so a scratch configuration includes the project's and adds
two corners. Exits 1 when a run fails."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# name, locked corner or scratch corner, --at settings
CROSSINGS = [
    ("ss_1v62_125c", "slow", ["temp=125"]),
    ("ff_1v62_125c", "fast", ["vdd=1.62"]),
    ("ff_1v98_m40c", "fast", ["temp=-40"]),
    ("ss_low_rc", "slow_low_rc", []),
    ("ff_high_rc", "fast_high_rc", []),
]

SCRATCH_CORNERS = """
[[corner]]
name    = "slow_low_rc"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = {ripple_mid = 1.67}

[[corner]]
name    = "fast_high_rc"
process = "ff"
vdd     = 1.98
temp    = 125
res     = "high"
cap     = "high"
params  = {ripple_mid = 1.93}
"""


def scratch_config(config, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'include = "{config}"\nname = "sar_adc"\n{SCRATCH_CORNERS}')


def run(config, bench, crossing, corner, settings, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    with open(out.with_suffix(".log"), "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    verdicts = [line.strip() for line in out.with_suffix(".log").read_text().splitlines()
                if line.startswith("row ")]
    return bench, crossing, status, verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--config", default="signoff/sar_adc.toml")
    parser.add_argument("--scratch", default="build/crossings/sar_adc.toml")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    scratch = Path(args.scratch)
    scratch_config(args.config, scratch)
    jobs = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench in args.benches:
            for crossing, corner, settings in CROSSINGS:
                out = scratch.parent / bench / crossing
                out.parent.mkdir(parents=True, exist_ok=True)
                jobs.append(pool.submit(run, str(scratch), bench, crossing, corner, settings, out))
    passed = True
    print("| Bench | Crossing | signoff |")
    print("|---|---|---|")
    for job in jobs:
        bench, crossing, status, verdicts = job.result()
        if status != 0 or not verdicts:
            passed = False
            verdicts = verdicts + [f"signoff sim exited with {status}"]
        for verdict in verdicts:
            print(f"| {bench} | {crossing} | {verdict} |")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
