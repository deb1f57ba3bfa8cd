#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_codes.py  Output codes of the converter benches
# ----------------------------------------------------------------------------
"""Reads the waveforms that the converter decks write with wrdata, takes the
code in the middle of every done pulse and prints the figures of adc_dc
(code_error_lsb), adc_ripple (code_shift_lsb) or adc_trim
(trim_polarity_lsb). adc_dc and adc_ripple also print unresolved_strobes,
wrong_decisions and dac_glitches from their strobe records."""

import argparse
import os
import sys
from pathlib import Path

# Centres of codes 10, 45, ..., 245, converted in this order by both decks
EXPECTED = [10, 45, 80, 115, 140, 175, 210, 245]
BITS = 8
CLOCK_NS = 20.0


class BenchError(Exception):
    """The waveform file is missing, garbled, or shows a converter that did not finish."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

CODE_COLUMNS = ["time", "done", *(f"code{bit}" for bit in range(BITS))]


def read_waves(path, wanted=CODE_COLUMNS):
    """{name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")
    names = [column_name(name) for name in lines[0]]
    if missing := [name for name in wanted if name not in names]:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise BenchError(f"{path} line {number} has {len(words)} values, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has time running backwards")
    return columns


def column_name(heading):
    """time, or the net of a v(...) heading without its instance path: v(xadc.top_p) is top_p."""
    name = heading.lower().removeprefix("v(").removesuffix(")")
    return name.rsplit(".", 1)[-1]


def value_at(times, values, when):
    """Linear interpolation of values at time when."""
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"time {when:.4g} s is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


# ----------------------------------------------------------------------------
# Decoding
# ----------------------------------------------------------------------------

def crossings(times, values, threshold):
    """(time, rising) of every crossing of threshold, interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after or before >= threshold > after:
            share = (threshold - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after >= threshold))
    return found


def pulses(times, values, threshold):
    """(rise, fall) times of every high pulse that both starts and ends in the record."""
    found, rise = [], None
    for when, rising in crossings(times, values, threshold):
        if rising:
            rise = when
        elif rise is not None:
            found.append((rise, when))
            rise = None
    return found


def codes(waves):
    """The code read in the middle of each done pulse, first conversion first."""
    times = waves["time"]
    supply = max(max(waves[name]) for name in waves if name != "time")
    if supply <= 0.5:
        raise BenchError("no logic signal ever rises, so the converter never ran")
    threshold = supply / 2
    found = []
    for rise, fall in pulses(times, waves["done"], threshold):
        width_ns = (fall - rise) * 1e9
        if not 0.5 * CLOCK_NS < width_ns < 1.5 * CLOCK_NS:
            raise BenchError(f"done is high for {width_ns:.3g} ns at {rise * 1e9:.4g} ns, not one clock")
        middle, code = (rise + fall) / 2, 0
        for bit in range(BITS):
            level = value_at(times, waves[f"code{bit}"], middle)
            if 0.1 * supply < level < 0.9 * supply:
                raise BenchError(f"code{bit} is {level:.3g} V at {middle * 1e9:.4g} ns, between the rails")
            code |= (level > threshold) << bit
        found.append(code)
    return found


def converted(path, count=len(EXPECTED)):
    """The codes of one record, checked against the number of conversions."""
    found = codes(read_waves(path))
    if len(found) != count:
        raise BenchError(f"{path} shows {len(found)} done pulses, not {count}")
    return found


# ----------------------------------------------------------------------------
# Strobes and DAC lines
# ----------------------------------------------------------------------------

DAC_LINES = ["track", "park", *(f"up{bit}" for bit in range(7, 0, -1)), *(f"dn{bit}" for bit in range(7, 0, -1))]
STROBE_COLUMNS = ["time", "vdd", "clk", "clk_cmp", "cmp", "cmp_b", "top_p", "top_n", *DAC_LINES]
STROBES_PER_CONVERSION = 8
RESOLVE_NS = 3.0
RESOLVED_SHARE = 0.9
RESIDUE_MV = 2.0

# A registered DAC line holds for whole clocks. Its widths differ from the
# period by the gap between its rising and falling delays, so a pulse is a
# glitch below nine tenths of a period.
GLITCH_NS = 0.9 * CLOCK_NS
BUMP_SHARE = 0.25


def strobe_checks(waves, count):
    """(unresolved, wrong) strobes of clk_cmp, with one line of text for each.

    A strobe is unresolved when |cmp - cmp_b| is under 0.9 vdd 3 ns after it,
    or when cmp then still holds another level than the one captured. The SR
    latch keeps the previous decision through reset, so a split alone would
    pass a decision that has not begun.
    Its decision is wrong when the bit that the next rising clock edge
    captures disagrees with the sign of top_n - top_p at the strobe, wherever
    that residue exceeds 2 mV. The comparator's inp is top_n, so cmp is 1 for
    a positive residue.
    """
    times = waves["time"]
    threshold = sum(waves["vdd"]) / len(waves["vdd"]) / 2
    if threshold <= 0.25:
        raise BenchError("vdd is never up, so the converter never ran")
    strobes = [when for when, rising in crossings(times, waves["clk_cmp"], threshold) if rising]
    if len(strobes) != count:
        raise BenchError(f"{len(strobes)} strobes of clk_cmp, not {count}")
    captures = [when for when, rising in crossings(times, waves["clk"], threshold) if rising]
    unresolved, wrong = [], []
    for index, strobe in enumerate(strobes):
        late = strobe + RESOLVE_NS * 1e-9
        supply = value_at(times, waves["vdd"], late)
        capture = next((when for when in captures if when > strobe), None)
        if capture is None:
            raise BenchError(f"no rising clock edge captures strobe {index} at {strobe * 1e9:.2f} ns")
        residue = value_at(times, waves["top_n"], strobe) - value_at(times, waves["top_p"], strobe)
        bit = value_at(times, waves["cmp"], capture) > value_at(times, waves["vdd"], capture) / 2
        split = abs(value_at(times, waves["cmp"], late) - value_at(times, waves["cmp_b"], late))
        early = value_at(times, waves["cmp"], late) > supply / 2
        if split < RESOLVED_SHARE * supply or early != bit:
            unresolved.append(f"strobe {index} at {strobe * 1e9:.2f} ns: |cmp - cmp_b| = {split:.3f} V, "
                              f"cmp {'settled' if early == bit else 'not yet at its captured level'}")
        if abs(residue) * 1e3 > RESIDUE_MV and bit != (residue > 0):
            wrong.append(f"strobe {index} at {strobe * 1e9:.2f} ns: residue {residue * 1e3:+.2f} mV, bit {int(bit)}")
    return unresolved, wrong


def line_glitches(times, values, supply):
    """Times of the glitches of one DAC line: pulses under GLITCH_NS between
    half-supply crossings, and bumps that leave a rail by a quarter of the
    supply and return to it without crossing half."""
    found = []
    edges = [when for when, _ in crossings(times, values, supply / 2)]
    found += [earlier for earlier, later in zip(edges, edges[1:]) if (later - earlier) * 1e9 < GLITCH_NS]
    low, high = BUMP_SHARE * supply, (1 - BUMP_SHARE) * supply
    # A line is judged for bumps only once it has settled on a rail, so the
    # slow end of a genuine edge is no bump.
    rail = "high" if values[0] > supply / 2 else "low"
    settled, away = False, None
    for when, value in zip(times, values):
        if rail == "low" and value > supply / 2:
            rail, settled, away = "high", False, None
        elif rail == "high" and value < supply / 2:
            rail, settled, away = "low", False, None
        inside = value <= low if rail == "low" else value >= high
        if not settled:
            settled = inside
        elif not inside and away is None:
            away = when
        elif inside and away is not None:
            found.append(away)
            away = None
    return sorted(found)


def dac_glitches(waves):
    """One line of text for every glitch on track, park, up and dn."""
    supply = sum(waves["vdd"]) / len(waves["vdd"])
    return [f"{line} at {when * 1e9:.2f} ns" for line in DAC_LINES
            for when in line_glitches(waves["time"], waves[line], supply)]


def strobe_figures(paths, conversions=len(EXPECTED)):
    """unresolved_strobes, wrong_decisions and dac_glitches summed over records, with the findings."""
    totals = {"unresolved_strobes": 0, "wrong_decisions": 0, "dac_glitches": 0}
    findings = []
    for path in paths:
        waves = read_waves(path, STROBE_COLUMNS)
        unresolved, wrong = strobe_checks(waves, conversions * STROBES_PER_CONVERSION)
        glitches = dac_glitches(waves)
        totals["unresolved_strobes"] += len(unresolved)
        totals["wrong_decisions"] += len(wrong)
        totals["dac_glitches"] += len(glitches)
        findings += [f"{Path(path).name}: unresolved {text}" for text in unresolved]
        findings += [f"{Path(path).name}: wrong {text}" for text in wrong]
        findings += [f"{Path(path).name}: glitch on {text}" for text in glitches]
    return totals, findings


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def code_error(found):
    return max(abs(code - expected) for code, expected in zip(found, EXPECTED, strict=True))


def code_shift(clean, *disturbed):
    return max(abs(code - reference) for record in disturbed for code, reference in zip(record, clean, strict=True))


def trim_polarity(raised, lowered):
    """Code at trim -15 less code at trim +15: positive when trim4 acts as defined."""
    return lowered - raised


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "ripple", "trim"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if args.bench == "dc":
            found = converted(folder / "codes.txt")
            figures, findings = strobe_figures([folder / "strobes.txt"])
            print("codes:", " ".join(map(str, found)))
            print("expected:", " ".join(map(str, EXPECTED)))
            print(f"code_error_lsb = {code_error(found)}")
        elif args.bench == "trim":
            raised, lowered = converted(folder / "codes.txt", 2)
            print(f"codes: {raised} at trim +15, {lowered} at trim -15")
            print(f"trim_polarity_lsb = {trim_polarity(raised, lowered)}")
        else:
            clean = converted(folder / "codes_clean.txt")
            rising = converted(folder / "codes_rise.txt")
            falling = converted(folder / "codes_fall.txt")
            figures, findings = strobe_figures(folder / f"strobes_{case}.txt" for case in ("clean", "rise", "fall"))
            for label, record in (("clean", clean), ("ripple rising", rising), ("ripple falling", falling)):
                print(f"codes {label}:", " ".join(map(str, record)))
            print(f"code_shift_lsb = {code_shift(clean, rising, falling)}")
        if args.bench != "trim":
            for line in findings:
                print(line)
            for name, value in figures.items():
                print(f"{name} = {value}")
    except BenchError as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
