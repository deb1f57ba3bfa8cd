# ----------------------------------------------------------------------------
# test_adc_codes.py  Tests of the converter code reader
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_codes  # noqa: E402

SUPPLY = 1.8
EDGE = 0.1e-9


def write_record(path, found, supply=SUPPLY, width=20e-9, names=None, start=100e-9):
    """A wrdata-style file: code changes at the start of each done pulse, one conversion every 200 ns."""
    names = names or ["time", "v(done)", *(f"v(code{bit})" for bit in range(8))]
    rows, level = [], [0] * 8

    def row(time, done):
        values = {"time": time, "done": done * supply}
        values |= {f"code{bit}": level[bit] * supply for bit in range(8)}
        rows.append([values[name.removeprefix("v(").removesuffix(")")] for name in names])

    row(0.0, 0)
    for index, code in enumerate(found):
        rise = start + index * 200e-9
        row(rise, 0)
        level = [(code >> bit) & 1 for bit in range(8)]
        row(rise + EDGE, 1)
        row(rise + width, 1)
        row(rise + width + EDGE, 0)
    row(start + len(found) * 200e-9 + 50e-9, 0)
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in values) for values in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exact_codes_give_zero_error(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED)
    found = adc_codes.converted(tmp_path / "codes.txt")
    assert found == adc_codes.EXPECTED
    assert adc_codes.code_error(found) == 0


def test_error_is_the_worst_code(tmp_path):
    shifted = list(adc_codes.EXPECTED)
    shifted[3] += 2
    shifted[6] -= 1
    write_record(tmp_path / "codes.txt", shifted)
    assert adc_codes.code_error(adc_codes.converted(tmp_path / "codes.txt")) == 2


def test_bit_order_is_not_reversed(tmp_path):
    # Code 10 is 00001010; read MSB-first it would be 80.
    write_record(tmp_path / "codes.txt", [10, 1, 128, 200, 3, 64, 255, 0])
    assert adc_codes.converted(tmp_path / "codes.txt") == [10, 1, 128, 200, 3, 64, 255, 0]


def test_columns_in_another_order(tmp_path):
    names = ["time", *(f"v(code{bit})" for bit in reversed(range(8))), "v(done)"]
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED, names=names)
    assert adc_codes.converted(tmp_path / "codes.txt") == adc_codes.EXPECTED


def test_low_supply_still_decodes(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED, supply=1.57)
    assert adc_codes.converted(tmp_path / "codes.txt") == adc_codes.EXPECTED


def test_shift_is_worst_in_either_order():
    clean = [10, 20, 30]
    assert adc_codes.code_shift(clean, [10, 22, 30], [11, 20, 30]) == 2
    assert adc_codes.code_shift(clean, [11, 20, 30], [10, 22, 30]) == 2
    assert adc_codes.code_shift(clean, [10, 20, 27]) == 3


def test_main_prints_the_figure(tmp_path, capsys):
    shifted = list(adc_codes.EXPECTED)
    shifted[0] += 1
    write_record(tmp_path / "codes.txt", shifted)
    write_strobes(tmp_path / "strobes.txt", [1, 0] * 32, [5.0, -5.0] * 32)
    assert adc_codes.main(["dc", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code_error_lsb = 1" in printed
    assert "wrong_decisions = 0" in printed


def test_ripple_figure(tmp_path, capsys):
    write_record(tmp_path / "codes_clean.txt", adc_codes.EXPECTED)
    rising = list(adc_codes.EXPECTED)
    rising[7] -= 1
    falling = list(adc_codes.EXPECTED)
    falling[2] += 3
    write_record(tmp_path / "codes_rise.txt", rising)
    write_record(tmp_path / "codes_fall.txt", falling)
    for case in ("clean", "rise", "fall"):
        write_strobes(tmp_path / f"strobes_{case}.txt", [1, 0] * 32, [5.0, -5.0] * 32)
    assert adc_codes.main(["ripple", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "code_shift_lsb = 3" in printed
    assert "unresolved_strobes = 0" in printed


def test_trim_polarity_sign(tmp_path, capsys):
    write_record(tmp_path / "codes.txt", [124, 132])
    assert adc_codes.main(["trim", "--dir", str(tmp_path)]) == 0
    assert "trim_polarity_lsb = 8" in capsys.readouterr().out
    write_record(tmp_path / "codes.txt", [132, 124])
    assert adc_codes.main(["trim", "--dir", str(tmp_path)]) == 0
    assert "trim_polarity_lsb = -8" in capsys.readouterr().out


def test_trim_needs_two_conversions(tmp_path):
    write_record(tmp_path / "codes.txt", [124, 132, 128])
    assert adc_codes.main(["trim", "--dir", str(tmp_path)]) == 1


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert adc_codes.main(["dc", "--dir", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    names = ["time", "v(done)", *(f"v(code{bit})" for bit in range(7))]
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED, names=names)
    with pytest.raises(adc_codes.BenchError, match="code7"):
        adc_codes.converted(tmp_path / "codes.txt")


def test_garbled_line_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(adc_codes.BenchError, match="not numeric"):
        adc_codes.converted(tmp_path / "codes.txt")


def test_short_line_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:-1])
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(adc_codes.BenchError, match="values"):
        adc_codes.converted(tmp_path / "codes.txt")


def test_missing_conversion_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED[:7])
    with pytest.raises(adc_codes.BenchError, match="7 done pulses"):
        adc_codes.converted(tmp_path / "codes.txt")


def test_long_done_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED, width=40e-9)
    with pytest.raises(adc_codes.BenchError, match="not one clock"):
        adc_codes.converted(tmp_path / "codes.txt")


def test_dead_converter_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED, supply=0.0)
    with pytest.raises(adc_codes.BenchError, match="never ran"):
        adc_codes.converted(tmp_path / "codes.txt")


def test_bit_between_rails_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED)
    lines = (tmp_path / "codes.txt").read_text().splitlines()
    # Put code3 at mid-rail on every sample after the first pulse starts.
    header = lines[0].split()
    column = header.index("v(code3)")
    for index in range(2, len(lines)):
        words = lines[index].split()
        words[column] = f"{SUPPLY / 2:.6e}"
        lines[index] = " ".join(words)
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(adc_codes.BenchError, match="between the rails"):
        adc_codes.converted(tmp_path / "codes.txt")


# ----------------------------------------------------------------------------
# Strobe records
# ----------------------------------------------------------------------------
# Conversion c starts at the rising edge at 10 ns + c * 200 ns. Strobe j is
# the falling edge of cycle 2 + j, and the next rising edge captures it.

STEP = 0.25e-9


def strobe_time(conversion, index):
    return (60 + 200 * conversion + 20 * index) * 1e-9


def write_strobes(path, bits, residues_mv, supply=1.8, resolve_ns=None, changes=None, names=None, headings=None,
                  holding=()):
    """A record of the strobe columns. bits and residues_mv hold one value a
    strobe; resolve_ns maps a strobe to the time its latch takes to resolve
    (0.5 ns otherwise), during which the outputs sit at mid-supply, or keep
    the previous decision for the strobes in holding; changes is a list of
    (line, start_ns, stop_ns, level) that overwrite a DAC line."""
    resolve_ns = resolve_ns or {}
    conversions = len(bits) // 8
    stop = (200 * conversions + 60) * 1e-9
    count = int(stop / STEP)
    times = [index * STEP for index in range(count)]
    columns = {name: [0.0] * count for name in adc_codes.STROBE_COLUMNS}
    columns["time"] = times
    columns["vdd"] = [supply] * count

    for index, when in enumerate(times):
        nanoseconds = when * 1e9
        columns["clk"][index] = supply if (nanoseconds - 10) % 20 < 10 else 0.0
        conversion, phase = divmod(nanoseconds - 10, 200)
        conversion = int(conversion)
        if conversion < 0 or conversion >= conversions:
            columns["park"][index] = supply
            continue
        columns["track"][index] = supply if phase < 40 else 0.0
        columns["park"][index] = supply if phase < 40 else 0.0
        strobe = int((phase - 50) // 20)
        if phase >= 50 and strobe < 8 and (phase - 50) % 20 < 10:
            columns["clk_cmp"][index] = supply

    # decisions held by the SR latch until the next strobe resolves
    level, previous = 0, -1.0
    order = sorted(range(len(bits)), key=lambda strobe: strobe_time(*divmod(strobe, 8)))
    for index, when in enumerate(times):
        for strobe in order:
            start = strobe_time(*divmod(strobe, 8))
            settle = start + resolve_ns.get(strobe, 0.5) * 1e-9
            if start <= when < settle and strobe not in holding:
                columns["cmp"][index] = columns["cmp_b"][index] = supply / 2
                break
            if start <= when < settle:
                continue
            if when >= settle:
                level = bits[strobe]
        else:
            columns["cmp"][index] = level * supply
            columns["cmp_b"][index] = (1 - level) * supply
        columns["top_p"][index] = columns["top_n"][index] = 0.6
        for strobe in order:
            start = strobe_time(*divmod(strobe, 8))
            if start - 10e-9 <= when < start + 10e-9:
                columns["top_n"][index] = 0.6 + residues_mv[strobe] * 1e-3 / 2
                columns["top_p"][index] = 0.6 - residues_mv[strobe] * 1e-3 / 2
        conversion = int((when * 1e9 - 10) // 200)
        if 0 <= conversion < conversions:
            for strobe in range(8):
                capture = strobe_time(conversion, strobe) + 10e-9
                end = (210 + 200 * conversion) * 1e-9
                if capture <= when < end:
                    line = "up" if bits[8 * conversion + strobe] else "dn"
                    if strobe < 7:
                        columns[f"{line}{7 - strobe}"][index] = supply

    for line, start_ns, stop_ns, value in changes or []:
        for index, when in enumerate(times):
            if start_ns * 1e-9 <= when < stop_ns * 1e-9:
                columns[line][index] = value

    names = names or ["time", *(f"v(xadc.{name})" for name in adc_codes.STROBE_COLUMNS[1:])]
    keys = [adc_codes.column_name(name) for name in names]
    lines = [" ".join(headings or names)]
    lines += [" ".join(f"{columns[key][index]:.6e}" for key in keys) for index in range(count)]
    Path(path).write_text("\n".join(lines) + "\n")


ALTERNATING = [1, 0] * 4
RESIDUES = [40.0, -20.0, 10.0, -5.0, 3.0, -3.0, 2.5, -2.5]


def test_clean_strobes_give_zero(tmp_path):
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES)
    figures, findings = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures == {"unresolved_strobes": 0, "wrong_decisions": 0, "dac_glitches": 0}, findings


def test_decision_is_read_at_the_capture_edge(tmp_path):
    # Read at the strobe itself, every bit would be the one before it.
    write_strobes(tmp_path / "strobes.txt", [1, 0, 1, 0, 1, 0, 1, 0] * 2, RESIDUES * 2)
    figures, _ = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=2)
    assert figures["wrong_decisions"] == 0


def test_wrong_decision_above_two_millivolts(tmp_path):
    bits = list(ALTERNATING)
    bits[6] = 0
    write_strobes(tmp_path / "strobes.txt", bits, RESIDUES)
    figures, findings = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["wrong_decisions"] == 1
    assert "+2.50 mV" in findings[0]


def test_wrong_decision_below_two_millivolts_is_not_judged(tmp_path):
    residues = list(RESIDUES)
    residues[6] = 1.5
    bits = list(ALTERNATING)
    bits[6] = 0
    write_strobes(tmp_path / "strobes.txt", bits, residues)
    figures, _ = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["wrong_decisions"] == 0


def test_swapped_plates_make_every_decision_wrong(tmp_path):
    names = ["time", *(f"v({name})" for name in adc_codes.STROBE_COLUMNS[1:])]
    headings = list(names)
    headings[names.index("v(top_p)")], headings[names.index("v(top_n)")] = "v(top_n)", "v(top_p)"
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, names=names, headings=headings)
    figures, _ = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["wrong_decisions"] == 8


def test_unresolved_at_three_nanoseconds(tmp_path):
    # 3.5 ns is late, 2.5 ns is in time; timed from the falling edge of
    # clk_cmp, both would pass.
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, resolve_ns={2: 3.5, 5: 2.5})
    figures, findings = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["unresolved_strobes"] == 1
    assert findings[0].startswith("strobes.txt: unresolved strobe 2")


def test_held_previous_decision_is_unresolved(tmp_path):
    # The SR latch still shows strobe 2's decision 3 ns after strobe 3 and
    # flips only at 4 ns. Its split is full, but it has not decided yet.
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, resolve_ns={3: 4.0}, holding={3})
    figures, findings = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["unresolved_strobes"] == 1, findings
    assert "not yet at its captured level" in findings[0]


def test_held_decision_that_resolves_in_time_passes(tmp_path):
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, resolve_ns={3: 2.0}, holding={3})
    figures, _ = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["unresolved_strobes"] == 0


def test_short_pulse_on_a_line_is_a_glitch(tmp_path):
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, changes=[("dn7", 70, 70.5, 1.8)])
    figures, findings = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["dac_glitches"] == 1
    assert re.search(r"dn7 at (69\.[89]|70\.[01])\d ns", findings[0]), findings


def test_bump_that_stays_below_half_is_a_glitch(tmp_path):
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, changes=[("dn7", 70, 70.5, 0.67)])
    figures, _ = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["dac_glitches"] == 1


def test_slow_edges_are_no_glitch():
    # A 1 ns edge up and down, sampled every 10 ps, with one clock between
    times = [index * 10e-12 for index in range(6000)]
    values = []
    for when in times:
        nanoseconds = when * 1e9
        rising = min(max((nanoseconds - 10) / 1.0, 0.0), 1.0)
        falling = min(max((nanoseconds - 30) / 1.0, 0.0), 1.0)
        values.append(1.8 * (rising - falling))
    assert adc_codes.line_glitches(times, values, 1.8) == []


def test_bump_after_a_slow_edge_is_still_a_glitch():
    times = [index * 10e-12 for index in range(6000)]
    values = []
    for when in times:
        nanoseconds = when * 1e9
        level = 1.8 * min(max((nanoseconds - 10) / 1.0, 0.0), 1.0)
        if 40 <= nanoseconds < 40.5:
            level = 1.1
        values.append(level)
    found = adc_codes.line_glitches(times, values, 1.8)
    assert len(found) == 1 and abs(found[0] - 40e-9) < 20e-12


def test_small_ripple_on_a_line_is_not_a_glitch(tmp_path):
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, changes=[("dn7", 70, 70.5, 0.3)])
    figures, _ = adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)
    assert figures["dac_glitches"] == 0


def test_figures_add_up_over_records(tmp_path):
    write_strobes(tmp_path / "a.txt", ALTERNATING, RESIDUES, changes=[("up1", 90, 90.5, 1.8)])
    write_strobes(tmp_path / "b.txt", ALTERNATING, RESIDUES, resolve_ns={0: 5.0})
    figures, _ = adc_codes.strobe_figures([tmp_path / "a.txt", tmp_path / "b.txt"], conversions=1)
    assert figures == {"unresolved_strobes": 1, "wrong_decisions": 0, "dac_glitches": 1}


def test_missing_strobe_fails(tmp_path):
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, changes=[("clk_cmp", 119, 131, 0.0)])
    with pytest.raises(adc_codes.BenchError, match="7 strobes"):
        adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)


def test_missing_strobe_column_fails(tmp_path):
    names = ["time", *(f"v({name})" for name in adc_codes.STROBE_COLUMNS[1:] if name != "park")]
    write_strobes(tmp_path / "strobes.txt", ALTERNATING, RESIDUES, names=names)
    with pytest.raises(adc_codes.BenchError, match="park"):
        adc_codes.strobe_figures([tmp_path / "strobes.txt"], conversions=1)


def test_missing_strobe_record_fails(tmp_path):
    write_record(tmp_path / "codes.txt", adc_codes.EXPECTED)
    assert adc_codes.main(["dc", "--dir", str(tmp_path)]) == 1
