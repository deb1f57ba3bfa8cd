#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_accuracy.py  Converter codes against a finer time step
# ----------------------------------------------------------------------------
"""Runs adc_dc through signoff at each corner named, then runs the same deck
again with tmax and fine_step halved and reltol = 1e-5, and compares the
codes and strobe figures of the two runs. Exits 1 when a code moves, a
strobe is unresolved or a decision is wrong in either run, or when a run
fails."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_codes  # noqa: E402

TIGHT_RELTOL = "1e-5"
STEP_PARAMETERS = ("tmax", "fine_step")


class AccuracyError(Exception):
    """A deck lacks a step parameter, or a run failed."""


def fine_source(text):
    """(start, end, vertices) of the vfine source: its span in the text and its window vertices."""
    match = re.search(r"^vfine .*?(?:\n\+.*?)*(?=\n[^+])", text, flags=re.MULTILINE | re.IGNORECASE)
    if not match:
        raise AccuracyError("the deck has no vfine source")
    vertices = re.findall(r"\{(\d+)\*fine_step\}", match.group(0))
    expected = [str(count) for count in range(2, len(vertices) + 2)]
    if not re.search(r"pwl\(0 0 \{fine_step\} 0", match.group(0)) or vertices != expected:
        raise AccuracyError("vfine is not a window of breakpoints at multiples of fine_step")
    return match.start(), match.end(), len(vertices) + 1


def finer_deck(text):
    """The deck with every step parameter halved, the breakpoint window kept
    with twice its breakpoints, and reltol tightened."""
    start, end, count = fine_source(text)
    points = " ".join(f"{{{index}*fine_step}} 0" if index > 1 else "{fine_step} 0" for index in range(1, 2 * count + 1))
    text = text[:start] + f"vfine fine 0 pwl(0 0 {points} {{period}} 0) td={{period}} r=0" + text[end:]
    for name in STEP_PARAMETERS:
        pattern = re.compile(rf"^(\.param\s+{name}\s*=\s*)([0-9.eE+-]+)([a-zA-Z]*)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise AccuracyError(f"the deck sets {name} {len(found)} times, not once")
        text = pattern.sub(lambda match: f"{match.group(1)}{float(match.group(2)) / 2:g}{match.group(3)}", text)
    text, count = re.subn(r"^\.option klu\s*$", f".option klu reltol={TIGHT_RELTOL}", text, flags=re.MULTILINE)
    if count != 1:
        raise AccuracyError(f"the deck has {count} '.option klu' lines, not one")
    return text


def figures(folder):
    """(codes, strobe figures) of one adc_dc run folder."""
    found = adc_codes.converted(folder / "codes.txt")
    totals, _ = adc_codes.strobe_figures([folder / "strobes.txt"])
    return found, totals


def compare(base, fine):
    """Lines of the comparison and whether the run passes."""
    (base_codes, base_totals), (fine_codes, fine_totals) = base, fine
    moved = [index for index, (one, other) in enumerate(zip(base_codes, fine_codes, strict=True)) if one != other]
    lines = [f"codes {' '.join(map(str, base_codes))}",
             f"finer {' '.join(map(str, fine_codes))}",
             f"moved {len(moved)}"]
    faults = 0
    for name in base_totals:
        lines.append(f"{name} {base_totals[name]} and {fine_totals[name]}")
        faults += base_totals[name] + fine_totals[name]
    return lines, not moved and faults == 0


def run_corner(corner, root, config):
    out = root / "build" / "accuracy" / corner
    # signoff sim exits 1 when a row is missed, so the run is judged by its
    # records below
    subprocess.run(["signoff", "sim", config, "adc_dc", "--corner", corner, "--out", str(out)], cwd=root)
    base_folder = out / "spec" / "adc_dc" / corner
    fine_folder = out / "finer"
    fine_folder.mkdir(exist_ok=True)
    for name in ("cells.spice",):
        (fine_folder / name).write_bytes((base_folder / name).read_bytes())
    (fine_folder / "run.sp").write_text(finer_deck((base_folder / "run.sp").read_text()))
    with open(fine_folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=fine_folder, stdout=log, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise AccuracyError(f"the finer run at {corner} exited with {status.returncode}")
    return compare(figures(base_folder), figures(fine_folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--config", default="signoff/sar_adc.toml")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]

    def attempt(corner):
        try:
            return run_corner(corner, root, args.config)
        except (AccuracyError, adc_codes.BenchError, subprocess.CalledProcessError, OSError) as error:
            return [f"failed: {error}"], False

    # one corner a worker, each a base run then a finer one
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        results = list(pool.map(attempt, args.corners))
    passed = True
    for corner, (lines, ok) in zip(args.corners, results):
        for line in lines:
            print(f"{corner}: {line}")
        print(f"{corner}: {'unchanged' if ok else 'CHANGED OR FAILED'}")
        passed = passed and ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
