# ----------------------------------------------------------------------------
# test_adc_accuracy.py  Tests of the time-step comparison
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import adc_accuracy  # noqa: E402

DECK = """adc_dc
.param tmax = 0.5n
.param fine_step = 0.25n
vfine fine 0 pwl(0 0 {fine_step} 0 {2*fine_step} 0
+ {3*fine_step} 0 {period} 0) td={period} r=0
rfine fine 0 1k
.option klu
.tran 0.1n 1u 0 {tmax}
"""

CLEAN = {"unresolved_strobes": 0, "wrong_decisions": 0, "dac_glitches": 0}


def test_steps_are_halved_and_reltol_tightened():
    finer = adc_accuracy.finer_deck(DECK)
    assert ".param tmax = 0.25n" in finer
    assert ".param fine_step = 0.125n" in finer
    assert ".option klu reltol=1e-5" in finer
    assert ".tran 0.1n 1u 0 {tmax}" in finer


def test_breakpoint_window_keeps_its_length():
    finer = adc_accuracy.finer_deck(DECK)
    source = [line for line in finer.splitlines() if line.startswith("vfine")]
    assert source == ["vfine fine 0 pwl(0 0 {fine_step} 0 {2*fine_step} 0 {3*fine_step} 0 {4*fine_step} 0 "
                      "{5*fine_step} 0 {6*fine_step} 0 {period} 0) td={period} r=0"]
    assert "rfine fine 0 1k" in finer
    assert "+ {3*fine_step}" not in finer


def test_missing_breakpoint_source_fails():
    deck = DECK.replace("vfine", "vother")
    with pytest.raises(adc_accuracy.AccuracyError, match="vfine"):
        adc_accuracy.finer_deck(deck)


def test_irregular_breakpoints_fail():
    deck = DECK.replace("{3*fine_step}", "{5*fine_step}")
    with pytest.raises(adc_accuracy.AccuracyError, match="multiples"):
        adc_accuracy.finer_deck(deck)


def test_missing_step_parameter_fails():
    with pytest.raises(adc_accuracy.AccuracyError, match="fine_step"):
        adc_accuracy.finer_deck(DECK.replace(".param fine_step = 0.25n\n", ""))


def test_repeated_step_parameter_fails():
    with pytest.raises(adc_accuracy.AccuracyError, match="tmax 2 times"):
        adc_accuracy.finer_deck(DECK + ".param tmax = 1n\n")


def test_missing_option_line_fails():
    with pytest.raises(adc_accuracy.AccuracyError, match="option klu"):
        adc_accuracy.finer_deck(DECK.replace(".option klu\n", ""))


def test_equal_codes_pass():
    lines, ok = adc_accuracy.compare(([10, 45], CLEAN), ([10, 45], CLEAN))
    assert ok
    assert "moved 0" in lines


def test_a_moved_code_fails_in_either_run_order():
    for base, fine in (([10, 45], [11, 45]), ([11, 45], [10, 45])):
        lines, ok = adc_accuracy.compare((base, CLEAN), (fine, CLEAN))
        assert not ok
        assert "moved 1" in lines


def test_a_wrong_decision_in_either_run_fails():
    faulty = dict(CLEAN, wrong_decisions=1)
    assert not adc_accuracy.compare(([10], faulty), ([10], CLEAN))[1]
    assert not adc_accuracy.compare(([10], CLEAN), ([10], faulty))[1]


def test_runs_of_unequal_length_fail():
    with pytest.raises(ValueError):
        adc_accuracy.compare(([10, 45], CLEAN), ([10], CLEAN))
