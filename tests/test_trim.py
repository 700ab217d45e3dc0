"""Tests of the trim search bench's procedure and figures, and of the trim load bench's."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import trim  # noqa: E402
import trim_load  # noqa: E402


# test procedure

def test_code_rises_with_vref_since_a_set_bit_lowers_it():
    assert trim.choose_code(0.750) == 8
    assert trim.choose_code(0.750 + 1.2 * trim.STEP) == 9
    assert trim.choose_code(0.750 - 2.4 * trim.STEP) == 6
    assert trim.choose_code(0.750 + 0.6 * trim.STEP) == 9
    assert trim.choose_code(0.750 - 0.4 * trim.STEP) == 8


def test_code_is_clamped_to_four_bits():
    assert trim.choose_code(0.750 + 9 * trim.STEP) == 15
    assert trim.choose_code(0.750 - 9 * trim.STEP) == 0


def test_step_is_r3_over_328_of_the_target():
    assert trim.STEP == pytest.approx(0.750 / 328)
    assert trim.STEP == pytest.approx(2.2866e-3, abs=1e-7)


# codes

def test_code_steps_of_a_known_table():
    table = {code: 0.75 * (1 + (8 - code) * 0.003) for code in range(16)}
    steps = trim.code_steps(table)
    assert len(steps) == 15
    assert np.allclose(steps, 0.75 * 0.003)


def test_code_steps_show_a_reversed_step_and_refuse_a_missing_code():
    table = {code: 0.75 * (1 + (8 - code) * 0.003) for code in range(16)}
    table[7], table[8] = table[8], table[7]
    assert np.min(trim.code_steps(table)) < 0
    del table[3]
    with pytest.raises(model.BenchError):
        trim.code_steps(table)


# switches

def test_switch_drift_takes_out_the_core_and_finds_the_worst_either_way():
    reference = (0.768, 0.733)
    ratio = reference[1] / reference[0]
    same = {(-40.0, 2.0): (0.770, 0.770 * ratio), (105.0, 3.6): (0.760, 0.760 * ratio)}
    assert trim.switch_drift(same, reference) == pytest.approx(0.0, abs=1e-12)
    one = {(-40.0, 2.0): (0.770, 0.770 * ratio + 0.4e-3), (105.0, 3.6): (0.760, 0.760 * ratio - 0.2e-3)}
    other = {(-40.0, 2.0): (0.770, 0.770 * ratio - 0.2e-3), (105.0, 3.6): (0.760, 0.760 * ratio + 0.4e-3)}
    assert trim.switch_drift(one, reference) == pytest.approx(0.4e-3, rel=1e-6)
    assert trim.switch_drift(other, reference) == pytest.approx(0.4e-3, rel=1e-6)
    with pytest.raises(model.BenchError):
        trim.switch_drift({}, reference)


def test_segment_voltages_follow_the_segments():
    # R3 at code 0000: 40 units, then 1/8, 1, 1/2, 1/4 and 1/8 of a unit
    across = trim.segment_voltages(0.77)
    total = 40 + 1 / 8 + 1 + 1 / 2 + 1 / 4 + 1 / 8
    assert across["XSW3"] == pytest.approx(0.77 / total)
    assert across["XSW2"] == pytest.approx(0.77 / 2 / total)
    assert across["XSW0"] == pytest.approx(0.77 / 8 / total)


def test_procedure_line_is_read_once():
    log = "x\nprocedure vfirst 0.7487 code 7 vtrim 0.75106\n"
    assert trim.parse_procedure(log) == (0.7487, 7, 0.75106)
    with pytest.raises(model.BenchError):
        trim.parse_procedure("nothing here\n")
    with pytest.raises(model.BenchError):
        trim.parse_procedure(log + log)
    with pytest.raises(ValueError):
        trim.parse_procedure("procedure vfirst 0.7487 code 7 vtrim nan_or_garbage\n")


# trim load bench

def test_pins_code_reads_each_bit_at_half_vdda():
    assert trim_load.pins_code([0.0, 0.0, 0.0, 3.3], 3.3) == 8
    assert trim_load.pins_code([3.3, 3.3, 3.3, 3.3], 3.3) == 15
    assert trim_load.pins_code([1.7, 1.6, 0.0, 0.0], 3.3) == 1


def test_stimulus_resets_then_writes_the_code_on_one_clock():
    signals, clock = trim_load.stimulus(15)
    assert signals["RST_N"] == [(0.0, 0), (trim_load.RELEASE, 1)]
    assert clock == pytest.approx(trim_load.WRITE + 1e-6)
    assert all(signals[f"DATA{bit}"][-1] == (trim_load.WRITE, 1) for bit in range(4))
    signals, _ = trim_load.stimulus(6)
    assert [signals[f"DATA{bit}"][-1][1] for bit in range(4)] == [0, 1, 1, 0]
    assert "0 0 3.0001e-05 0 3.0006e-05 1.8" == trim_load.pwl([(0.0, 0), (30.001e-6, 1)])


def test_load_figures_of_a_known_settle():
    t = np.linspace(0, 61e-6, 61001)
    clock = 31e-6
    tau, before, after = 1e-6, 0.750, 0.733
    vref = np.where(t < clock, before, after + (before - after) * np.exp(-(t - clock) / tau))
    vdda = np.full_like(t, 3.3)
    low, high = np.zeros_like(t), np.full_like(t, 3.3)
    trims = [np.where(t < clock, low, high), np.where(t < clock, low, high),
             np.where(t < clock, low, high), high]
    figures = trim_load.figures_load(t, vref, vdda, trims, clock)
    assert figures["vref_before_v"] == pytest.approx(before)
    assert figures["move_mv"] == pytest.approx(17.0, abs=1e-3)
    expected = tau * math.log((before - after) / (0.005 * after))
    assert figures["t_settle_load_us"] == pytest.approx(expected * 1e6, abs=0.01)
    assert figures["code_before"] == 8
    assert figures["code_after"] == 15


def test_codes_line_gives_sixteen_codes_in_order():
    values = " ".join(f"{0.77 - 0.0023 * code:.5f}" for code in range(16))
    vrefs = trim.parse_codes(f'junk\n"codes {values}"\n')
    assert vrefs[0] == pytest.approx(0.77) and vrefs[15] == pytest.approx(0.77 - 0.0345)
    with pytest.raises(model.BenchError):
        trim.parse_codes(f"codes {values.rsplit(' ', 1)[0]}\n")
    with pytest.raises(model.BenchError):
        trim.parse_codes("no codes here\n")
    with pytest.raises(ValueError):
        trim.parse_codes("codes " + " ".join(["0.75"] * 15 + ["garbage"]) + "\n")


def test_drift_lines_pair_codes_with_their_temperature():
    log = ('"drift vdd 3.3 temps 27 0.768 0.733"\n'
           '"drift vdd 2 temps -40 105 0.770 0.735 0.760 0.726"\n')
    drift = trim.parse_drift(log)
    assert drift == {(27.0, 3.3): (0.768, 0.733), (-40.0, 2.0): (0.770, 0.735),
                     (105.0, 2.0): (0.760, 0.726)}
    with pytest.raises(model.BenchError):
        trim.parse_drift('"drift vdd 2 temps -40 105 0.770 0.735 0.760"\n')
    with pytest.raises(model.BenchError):
        trim.parse_drift(log + '"drift vdd 3.3 temps 27 0.768 0.733"\n')
