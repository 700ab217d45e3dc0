"""Tests of the bench measurements."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(SCRIPT.parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LINE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = -?\d+(\.\d+)?$")


# helpers

def write_data(path, columns):
    """A file as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = " " + " ".join(f"{name:<17}" for name in names) + "\n"
    text += "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def run(*args, signoff_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    lines = stdout.splitlines()
    assert all(LINE.match(line) for line in lines), lines
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def time_grid(t_end, step=20e-9, seed=1):
    """A non-uniform grid, as a transient gives."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_end], t_end)


def wake_columns(t, vref, t_event=10e-6, n2=None, s=None):
    zeros = np.zeros_like(t)
    return {"time": t, "vref": vref,
            "n2": zeros if n2 is None else n2,
            "s": zeros if s is None else s}


def exponential_settle(t, t_event, final, step, tau):
    return np.where(t < t_event, final - step,
                    final - step * np.exp(-np.clip(t - t_event, 0, None) / tau))


# reading

def test_read_columns(tmp_path):
    path = write_data(tmp_path / "a.dat", {"time": [0, 1e-6, 2e-6], "vref": [0.1, 0.2, 0.3]})
    columns = measure.read_columns(path)
    assert list(columns) == ["time", "vref"]
    assert columns["vref"] == pytest.approx([0.1, 0.2, 0.3])


@pytest.mark.parametrize("text", [
    "",                                                    # empty
    " time vref\n",                                        # names only
    " time vref\n 0 0.1\n",                                # one data line
    " 0 0.1\n 1 0.2\n 2 0.3\n",                            # no names
    " time vref\n 0 0.1\n 1 0.2 0.5\n 2 0.3\n",            # ragged
    " time vref\n 0 0.1\n 1 0.2x\n 2 0.3\n",               # garbled
    " time vref\n 0 0.1\n 1 nan\n 2 0.3\n",                # NaN
    " time vref\n 0 0.1\n 1 -inf\n 2 0.3\n",               # infinite
    " time vref vref\n 0 0.1 0\n 1 0.2 0\n 2 0.3 0\n",     # complex vector
])
def test_read_columns_refuses(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_columns(path)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "none.dat")


def test_missing_column():
    with pytest.raises(MeasureError, match="n2"):
        measure.column({"time": np.zeros(3)}, "n2")


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("2.5meg", 2.5e6), ("1e-6", 1e-6),
                                         ("3M", 3e-3), ("-4", -4.0), (".5n", 0.5e-9)])
def test_parse_value(text, value):
    assert measure.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "10x", "1e", "nan", "1 0"])
def test_parse_value_refuses(text):
    with pytest.raises(MeasureError):
        measure.parse_value(text)


@pytest.mark.parametrize("value, text", [(3.217, "3.21700"), (0.7483653, "0.748365"),
                                         (-12.5, "-12.5000"), (1234567.0, "1234567"),
                                         (0.0, "0"), (2.5e-5, "0.0000250000")])
def test_format_number(value, text):
    assert measure.format_number(value) == text


def test_format_number_refuses_nan():
    with pytest.raises(MeasureError):
        measure.format_number(float("nan"))


# time average

def test_time_average_non_uniform():
    # ramp 0 to 1 over 1 us, then 1: mean over [0.5, 2.5] us is (0.375 + 1.5) / 2
    t = np.concatenate((np.linspace(0, 1e-6, 200), np.geomspace(1.001e-6, 3e-6, 7)))
    y = np.clip(t / 1e-6, 0, 1)
    average = measure.time_average(t, y, 0.5e-6, 2.5e-6)
    assert average == pytest.approx(0.9375, rel=1e-9)
    inside = (t >= 0.5e-6) & (t <= 2.5e-6)
    assert abs(y[inside].mean() - 0.9375) > 0.1  # a sample mean would be wrong


def test_time_average_sine():
    t = np.sort(np.random.default_rng(2).uniform(0, 1e-3, 4000))
    y = 1 + np.sin(2 * np.pi * 1e4 * t)
    assert measure.time_average(t, y, 2e-4, 7e-4) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("t1, t2", [(-1e-6, 2e-6), (1e-6, 11e-6), (3e-6, 2e-6),
                                    (2.01e-6, 2.05e-6)])
def test_time_average_refuses(t1, t2):
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.time_average(t, np.ones_like(t), t1, t2)


def test_time_average_refuses_backward_time():
    with pytest.raises(MeasureError):
        measure.time_average([0, 2, 1, 3], [1, 1, 1, 1], 0, 3)


# settling

@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_settle_exponential(tau):
    t_event, final, step = 10e-6, 0.75, 0.75
    t = time_grid(90e-6)
    vref = exponential_settle(t, t_event, final, step, tau)
    result, _ = measure.wake(wake_columns(t, vref), t_event)
    expected = tau * math.log(step / (0.005 * final))
    assert result["t_wake_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert result["vref"] == pytest.approx(final, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_from_either_side(sign):
    t_event, final, step, tau = 10e-6, 0.75, 0.3 * sign, 1e-6
    t = time_grid(90e-6)
    vref = exponential_settle(t, t_event, final, step, tau)
    expected = tau * math.log(abs(step) / (0.005 * final))
    assert measure.settle(t, vref, t_event, final) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("last", [0.98, 1.02])
def test_settle_ringing(last):
    # overshoot to 1.1, undershoot, last swing from `last` straight to final at 3 us
    final = 0.75
    corners_t = np.array([0, 1, 2, 3, 4, 5, 100]) * 1e-6
    corners_v = final * np.array([0, 1.1, 0.9, last, 1.0, 1.0, 1.0])
    t = np.union1d(corners_t, time_grid(100e-6, step=0.1e-6))
    v = np.interp(t, corners_t, corners_v)
    # last exit at 3 us + (|last - 1| - 0.005) / |last - 1| * 1 us = 3.75 us
    assert measure.settle(t, v, 0.0, final) == pytest.approx(3.75e-6, rel=1e-9)


def test_settle_picks_the_last_exit():
    # a late, small excursion outside the band sets the time, not the early large one
    final = 1.0
    corners_t = np.array([0, 1, 2, 20, 21, 22, 100]) * 1e-6
    corners_v = np.array([0, 1, 1, 1, 1.01, 1, 1])
    t = np.union1d(corners_t, np.linspace(0, 100e-6, 501))
    v = np.interp(t, corners_t, corners_v)
    assert measure.settle(t, v, 0.0, final) == pytest.approx(21.5e-6, rel=1e-9)


def test_settle_already_settled():
    t = time_grid(90e-6)
    vref = 0.75 + 0.001 * np.sin(t / 1e-6)
    # a glitch before the event does not count
    vref[t < 5e-6] = 0.0
    result, _ = measure.wake(wake_columns(t, vref), 10e-6)
    assert result["t_wake_us"] == 0.0


def test_settle_ignores_samples_before_event():
    # out of the band at 9 us, in it at 11 us: interpolation would cross after the event
    t = np.array([0, 9, 11, 50, 90]) * 1e-6
    v = np.array([0, 0, 0.75, 0.75, 0.75])
    assert measure.settle(t, v, 10e-6, 0.75) == 0.0


def test_final_over_last_2_us():
    # a 1 mV step at 87 us, inside the band: the final value sees only the last 2 us
    t = np.union1d(time_grid(90e-6), [86e-6, 87e-6])
    vref = 0.75 + 1e-3 * np.clip(t / 1e-6 - 86, 0, 1)
    result, _ = measure.wake(wake_columns(t, vref), 10e-6)
    assert result["vref"] == pytest.approx(0.751, rel=1e-9)


def test_settle_never_settles():
    t = time_grid(90e-6)
    vref = 0.75 * t / 90e-6
    with pytest.raises(MeasureError):
        measure.wake(wake_columns(t, vref), 10e-6)


def test_wake_needs_60_us_after_event():
    t = time_grid(69e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    with pytest.raises(MeasureError, match="60"):
        measure.wake(wake_columns(t, vref), 10e-6)
    measure.wake(wake_columns(t, vref), 9e-6)


@pytest.mark.parametrize("t_event", [-1e-6, 95e-6])
def test_wake_event_outside_data(t_event):
    t = time_grid(90e-6)
    with pytest.raises(MeasureError):
        measure.wake(wake_columns(t, np.full_like(t, 0.75)), t_event)


def test_wake_peak_known():
    t = time_grid(90e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6) + pulse(t, 20e-6, 21e-6, 0.1)
    figures, _ = measure.wake(wake_columns(t, vref), 10e-6)
    assert figures["vref_peak"] == pytest.approx(0.85, abs=2e-3)


def test_wake_peak_before_event_does_not_count():
    t = time_grid(90e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6) + pulse(t, 2e-6, 4e-6, 1.0)
    figures, _ = measure.wake(wake_columns(t, vref), 10e-6)
    assert figures["vref_peak"] == pytest.approx(0.75, abs=1e-3)


def test_wake_peak_missing_vref():
    t = time_grid(90e-6)
    columns = wake_columns(t, np.full_like(t, 0.75))
    del columns["vref"]
    with pytest.raises(MeasureError, match="vref"):
        measure.wake(columns, 10e-6)


def test_wake_missing_column():
    t = time_grid(90e-6)
    columns = wake_columns(t, np.full_like(t, 0.75))
    del columns["n2"]
    with pytest.raises(MeasureError, match="n2"):
        measure.wake(columns, 10e-6)


# release and start-up node

def pulse(t, start, stop, height, edge=0.1e-6):
    return height * np.clip(np.minimum((t - start) / edge, (stop - t) / edge), 0, 1)


@pytest.mark.parametrize("first, second", [(1.0, 0.6), (0.6, 1.0)])
def test_release_last_fall_through_half_maximum(first, second):
    t = np.union1d(time_grid(90e-6), [12e-6, 12.1e-6, 20e-6, 20.1e-6])
    n2 = pulse(t, 11e-6, 12.1e-6, first) + pulse(t, 19e-6, 20.1e-6, second)
    # half the larger pulse is 0.5: the second pulse falls through it at 20.1 - 0.1 * 0.5 / h
    expected = 20.1e-6 - 0.1e-6 * 0.5 / second
    assert measure.release_time(t, n2, 10e-6) == pytest.approx(expected, rel=1e-9)


def test_release_us():
    t = np.union1d(time_grid(90e-6), [15e-6])
    n2 = pulse(t, 11e-6, 15.05e-6, 1.0)
    s = pulse(t, 10.5e-6, 13e-6, 0.3) + pulse(t, 30e-6, 40e-6, 0.2)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    result, notes = measure.wake(wake_columns(t, vref, n2=n2, s=s), 10e-6)
    # n2 falls through 0.5 at 15 us, 5 us after the event
    assert result["release_us"] == pytest.approx(5.0, rel=1e-6)
    assert result["s_v"] == pytest.approx(0.3, rel=1e-9)
    assert notes == []


def test_s_max_after_event_only():
    t = time_grid(90e-6)
    s = pulse(t, 2e-6, 4e-6, 0.9) + pulse(t, 30e-6, 40e-6, 0.2)
    result, _ = measure.wake(wake_columns(t, np.full_like(t, 0.75), s=s), 10e-6)
    assert result["s_v"] == pytest.approx(0.2, rel=1e-9)


def test_no_discharge_pulse():
    t = time_grid(90e-6)
    n2 = pulse(t, 11e-6, 15e-6, 0.15)
    columns = wake_columns(t, np.full_like(t, 0.75), n2=n2)
    result, notes = measure.wake(columns, 10e-6)
    assert "release_us" not in result
    assert notes == ["no discharge pulse"]
    with pytest.raises(MeasureError):
        measure.wake(columns, 10e-6, need_release=True)


def test_pulse_never_released():
    t = time_grid(90e-6)
    n2 = np.clip((t - 11e-6) / 1e-6, 0, 1)
    with pytest.raises(MeasureError, match="never falls"):
        measure.wake(wake_columns(t, np.full_like(t, 0.75), n2=n2), 10e-6)


def test_wake_missing_s():
    t = time_grid(90e-6)
    columns = wake_columns(t, np.full_like(t, 0.75))
    del columns["s"]
    with pytest.raises(MeasureError, match="s"):
        measure.wake(columns, 10e-6)


def test_wake_settled_n2_over_the_last_2_us():
    # discharge pulse, then 20 mV, then 60 mV from 89 us: the last 2 us average 40 mV
    t = np.union1d(time_grid(90e-6), [89e-6])
    n2 = pulse(t, 11e-6, 15e-6, 1.0) + 0.02 + 0.04 * (t >= 89e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    result, _ = measure.wake(wake_columns(t, vref, n2=n2), 10e-6)
    assert result["n2_v"] == pytest.approx(0.04, abs=2e-4)


# ready flag

def ready_columns(t, vref, rdy, vdda=3.3):
    columns = wake_columns(t, vref, n2=pulse(t, 11e-6, 15e-6, 1.0))
    columns["rdy"] = rdy
    columns["vdda"] = np.full_like(t, vdda) if np.isscalar(vdda) else vdda
    return columns


def test_ready_known_answer():
    # VREF settles with tau 1 us from 10 us; RDY steps up at 25 us: t_rdy 15 us and the
    # error from there on is 0.75 exp(-15) of 0.75, in %
    t = np.union1d(time_grid(90e-6), [25e-6])
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    rdy = np.where(t >= 25e-6, 3.3, 0.0)
    result, _ = measure.wake(ready_columns(t, vref, rdy), 10e-6, rdy_from=0.0)
    assert result["t_rdy_us"] == pytest.approx(15.0, abs=0.03)
    assert result["rdy_early_pct"] == pytest.approx(100 * math.exp(-15), rel=0.05)


@pytest.mark.parametrize("first, second", [(14e-6, 25e-6), (25e-6, 14e-6)])
def test_ready_earlier_rise_is_worse(first, second):
    # a rise 4 us after the event leaves VREF 1.8% low: the earlier rise gives the larger error
    t = np.union1d(time_grid(90e-6), [first, second])
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    early = measure.wake(ready_columns(t, vref, np.where(t >= min(first, second), 3.3, 0.0)),
                         10e-6, rdy_from=0.0)[0]
    late = measure.wake(ready_columns(t, vref, np.where(t >= max(first, second), 3.3, 0.0)),
                        10e-6, rdy_from=0.0)[0]
    assert early["rdy_early_pct"] == pytest.approx(100 * math.exp(-4), rel=0.05)
    assert late["rdy_early_pct"] < early["rdy_early_pct"] / 100
    assert early["t_rdy_us"] == pytest.approx(4.0, abs=0.03)


def test_ready_glitch_counts_from_first_rise():
    # RDY high for 1 us at 12 us, low again, then high from 30 us: the glitch is its first rise
    t = np.union1d(time_grid(90e-6), [12e-6, 13e-6, 30e-6])
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    rdy = np.where(((t >= 12e-6) & (t < 13e-6)) | (t >= 30e-6), 3.3, 0.0)
    result, _ = measure.wake(ready_columns(t, vref, rdy), 10e-6, rdy_from=0.0)
    assert result["t_rdy_us"] == pytest.approx(2.0, abs=0.03)
    assert result["rdy_early_pct"] == pytest.approx(100 * math.exp(-2), rel=0.05)


def test_ready_low_supply_does_not_count():
    # in a ramp RDY sits above VDDA/2 while VDDA is under 1 V: not a rise; then VDDA is up at
    # 1 us and RDY rises at 20 us, after the ramp's end (the event): t_rdy 19 us
    t = np.union1d(time_grid(80e-6), [0.5e-6, 1e-6, 20e-6])
    vdda = np.clip(t / 1e-6, 0, 1) * 3.3
    rdy = np.where(t < 0.2e-6, vdda, np.where(t >= 20e-6, vdda, 0.0))
    vref = exponential_settle(t, 1e-6, 0.75, 0.75, 1e-6)
    result, _ = measure.wake(ready_columns(t, vref, rdy, vdda), 1e-6, rdy_from=0.0)
    assert result["t_rdy_us"] == pytest.approx(19.0, abs=0.03)


def test_ready_before_event_gives_zero_time():
    # in a slow ramp RDY may rise before the ramp ends: its time counts as 0
    t = time_grid(90e-6)
    vref = np.full_like(t, 0.75)
    rdy = np.where(t >= 5e-6, 3.3, 0.0)
    result, _ = measure.wake(ready_columns(t, vref, rdy), 10e-6, rdy_from=0.0)
    assert result["t_rdy_us"] == 0.0
    assert result["rdy_early_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ready_never_rises():
    t = time_grid(90e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    with pytest.raises(MeasureError, match="never rises"):
        measure.wake(ready_columns(t, vref, np.zeros_like(t)), 10e-6, rdy_from=0.0)


def test_ready_missing_column():
    t = time_grid(90e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    columns = ready_columns(t, vref, np.full_like(t, 3.3))
    del columns["rdy"]
    with pytest.raises(MeasureError, match="rdy"):
        measure.wake(columns, 10e-6, rdy_from=0.0)


def test_ready_search_after_event_refused():
    t = time_grid(90e-6)
    vref = np.full_like(t, 0.75)
    with pytest.raises(MeasureError, match="search start"):
        measure.wake(ready_columns(t, vref, np.full_like(t, 3.3)), 10e-6, rdy_from=20e-6)


def test_cli_wake_ready(tmp_path):
    t = np.union1d(time_grid(90e-6), [25e-6])
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    path = write_data(tmp_path / "w.dat", ready_columns(t, vref, np.where(t >= 25e-6, 3.3, 0.0)))
    result = run("wake", path, "--event", "10u", "--rdy-from", "0")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t_rdy_us"] == pytest.approx(15.0, abs=0.03)
    result = run("wake", path, "--event", "10u", "--rdy-from", "garbage")
    assert result.returncode != 0 and result.stdout == ""


# supply transients

STEP_EDGES = [(40e-6, 41e-6), (80e-6, 81e-6)]


def supply_grid(t_end, edges, step=20e-9):
    """A transient's grid with a sample at each edge's ends."""
    return np.union1d(time_grid(t_end, step=step), [time for edge in edges for time in edge])


def supply_step_vdda(t):
    return np.interp(t, [0, 40e-6, 41e-6, 80e-6, 81e-6], [2.0, 2.0, 3.6, 3.6, 2.0])


def supply_columns(t, vdda, vref, n2=None):
    return {"time": t, "vdda": vdda, "vref": vref,
            "n2": np.full_like(t, 0.03) if n2 is None else n2}


def recovery(t, t_start, t_end, low, final, tau):
    """Linear from final to low over [t_start, t_end], then back to final with time constant tau."""
    ramp = final - (final - low) * np.clip((t - t_start) / (t_end - t_start), 0, 1)
    tail = final - (final - low) * np.exp(-np.clip(t - t_end, 0, None) / tau)
    return np.where(t < t_end, ramp, tail)


def test_supply_known_figures():
    # rise: VREF up by 70 mV at 42 us; fall: down to 0.64 V at 81 us, back with tau = 2 us
    t = supply_grid(141e-6, STEP_EDGES)
    final, tau = 0.75, 2e-6
    vref = recovery(t, 80e-6, 81e-6, 0.64, final, tau) + pulse(t, 41.5e-6, 42.5e-6, 0.07, 0.5e-6)
    n2 = 0.03 + pulse(t, 60e-6, 61e-6, 0.02)
    result, notes = measure.supply(supply_columns(t, supply_step_vdda(t), vref, n2), STEP_EDGES)
    assert list(result) == ["vref", "vref_peak", "vref_sag", "t_settle_us", "n2_v", "n2_max_v"]
    assert result["vref"] == pytest.approx(final, rel=1e-9)
    assert result["vref_peak"] == pytest.approx(0.82, abs=1e-3)
    assert result["vref_sag"] == pytest.approx(0.64, abs=1e-6)
    expected = tau * math.log(0.11 / (0.005 * final))
    assert result["t_settle_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert result["n2_v"] == pytest.approx(0.03, rel=1e-9)
    assert result["n2_max_v"] == pytest.approx(0.05, abs=1e-4)
    assert notes == []


def test_supply_before_the_first_edge_does_not_count():
    # the wake at 5 us overshoots to 1 V and fires N2 to 0.9 V: neither is a supply event
    t = supply_grid(141e-6, STEP_EDGES)
    vref = 0.75 + pulse(t, 6e-6, 8e-6, 0.25) + pulse(t, 45e-6, 47e-6, 0.03)
    n2 = 0.03 + pulse(t, 5.5e-6, 9e-6, 0.87) + pulse(t, 85e-6, 86e-6, 0.01)
    result, _ = measure.supply(supply_columns(t, supply_step_vdda(t), vref, n2), STEP_EDGES)
    assert result["vref_peak"] == pytest.approx(0.78, abs=1e-3)
    assert result["n2_max_v"] == pytest.approx(0.04, abs=1e-3)
    # a start-up that fires again after the last edge shows in n2_max_v
    n2 = n2 + pulse(t, 90e-6, 95e-6, 0.8)
    result, _ = measure.supply(supply_columns(t, supply_step_vdda(t), vref, n2), STEP_EDGES)
    assert result["n2_max_v"] == pytest.approx(0.83, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.62, 0.70), (0.70, 0.62)])
def test_supply_sag_deepest_of_two_falls(first, second):
    # 3.6 -> 2.4 V at 20 us, back at 40 us, 3.6 -> 2.4 V again at 60 us
    edges = [(20e-6, 21e-6), (40e-6, 41e-6), (60e-6, 61e-6)]
    t = supply_grid(130e-6, edges)
    vdda = np.interp(t, [0, 20e-6, 21e-6, 40e-6, 41e-6, 60e-6, 61e-6],
                     [3.6, 3.6, 2.4, 2.4, 3.6, 3.6, 2.4])
    vref = (recovery(t, 20e-6, 21e-6, first, 0.75, 1e-6)
            + recovery(t, 60e-6, 61e-6, second, 0.75, 1e-6) - 0.75)
    result, _ = measure.supply(supply_columns(t, vdda, vref), edges)
    assert result["vref_sag"] == pytest.approx(0.62, abs=1e-6)


def test_supply_sag_window_ends_where_vdda_passes_2_volts():
    # 3.2 -> 1.2 V in 1 us from 40 us; VREF falls 0.2 V/us with it and on to 0.3 V below 2.0 V
    edges = [(40e-6, 41e-6), (51e-6, 52e-6)]
    t = supply_grid(112e-6, edges, step=5e-9)
    vdda = np.interp(t, [0, 40e-6, 41e-6, 51e-6, 52e-6], [3.2, 3.2, 1.2, 1.2, 3.2])
    vref = np.where(t < 40e-6, 0.75, np.maximum(0.75 - 0.2 * (t - 40e-6) / 1e-6, 0.3))
    vref = np.where(t > 52e-6, 0.75, vref)
    result, _ = measure.supply(supply_columns(t, vdda, vref), edges)
    # VDDA passes 1.999 V at 40 us + 1.201 / 2.0 us
    assert result["vref_sag"] == pytest.approx(0.75 - 0.2 * 1.201 / 2.0, abs=1e-4)


@pytest.mark.parametrize("settled, sag", [(2.0, 0.62), (1.9995, 0.62), (1.998, 0.70)])
def test_supply_sag_runs_on_while_vdda_holds_at_2_volts(settled, sag):
    # after the fall ends VDDA holds at `settled`, and VREF reaches its lowest, 0.62 V, at 84 us
    t = supply_grid(141e-6, STEP_EDGES)
    vdda = np.interp(t, [0, 40e-6, 41e-6, 80e-6, 81e-6], [2.0, 2.0, 3.6, 3.6, settled])
    vref = np.interp(t, [0, 80e-6, 81e-6, 84e-6, 90e-6], [0.75, 0.75, 0.70, 0.62, 0.75])
    result, _ = measure.supply(supply_columns(t, vdda, vref), STEP_EDGES)
    # at 1.998 V the window ends just before the fall's end, where VREF is near 0.70 V
    assert result["vref_sag"] == pytest.approx(sag, abs=2e-4)


def test_supply_sag_window_ends_at_the_next_edge():
    # 3.6 -> 2.4 V at 20 us, then up again at 30 us: VREF's dip after the rise is not a sag
    edges = [(20e-6, 21e-6), (30e-6, 31e-6)]
    t = supply_grid(100e-6, edges)
    vdda = np.interp(t, [0, 20e-6, 21e-6, 30e-6, 31e-6], [3.6, 3.6, 2.4, 2.4, 3.6])
    vref = 0.75 - pulse(t, 20e-6, 22e-6, 0.02) - pulse(t, 32e-6, 34e-6, 0.15)
    result, _ = measure.supply(supply_columns(t, vdda, vref), edges)
    assert result["vref_sag"] == pytest.approx(0.73, abs=1e-6)


def test_supply_sag_needs_a_falling_edge():
    edges = [(40e-6, 41e-6)]
    t = supply_grid(110e-6, edges)
    vdda = np.interp(t, [0, 40e-6, 41e-6], [2.0, 2.0, 3.6])
    with pytest.raises(MeasureError, match="falling edge"):
        measure.supply(supply_columns(t, vdda, np.full_like(t, 0.75)), edges)


def test_supply_settle_after_the_last_edge():
    # a late excursion of twice the band at 95 us, back in the band at 96 us: 15 us after the
    # fall's end
    t = supply_grid(141e-6, STEP_EDGES)
    vref = 0.75 + np.interp(t, [0, 94e-6, 95e-6, 97e-6], [0, 0, 0.0075, 0])
    result, _ = measure.supply(supply_columns(t, supply_step_vdda(t), vref), STEP_EDGES)
    assert result["t_settle_us"] == pytest.approx(96 - 81, rel=1e-3)
    # settled throughout: never below 0
    flat = np.full_like(t, 0.75)
    result, _ = measure.supply(supply_columns(t, supply_step_vdda(t), flat), STEP_EDGES)
    assert result["t_settle_us"] == 0.0


def test_supply_run_too_short_after_the_last_edge():
    t = supply_grid(140e-6, STEP_EDGES)
    columns = supply_columns(t, supply_step_vdda(t), np.full_like(t, 0.75))
    with pytest.raises(MeasureError, match="60"):
        measure.supply(columns, STEP_EDGES)


@pytest.mark.parametrize("name", ["time", "vdda", "vref", "n2"])
def test_supply_missing_column(name):
    t = supply_grid(141e-6, STEP_EDGES)
    columns = supply_columns(t, supply_step_vdda(t), np.full_like(t, 0.75))
    del columns[name]
    with pytest.raises(MeasureError, match=name):
        measure.supply(columns, STEP_EDGES)


@pytest.mark.parametrize("edges, match", [
    ([(40e-6, 41e-6), (60e-6, 61e-6)], "not an edge"),       # the fall is at 80 us
    ([(40e-6, 41e-6)], "outside the given edges"),            # the fall is left out
    ([(80e-6, 81e-6), (40e-6, 41e-6)], "order"),
    ([(40e-6, 41e-6), (80e-6, 150e-6)], "outside the data"),
    ([], "no supply edges"),
])
def test_supply_edges_that_do_not_match_vdda(edges, match):
    t = supply_grid(141e-6, STEP_EDGES)
    columns = supply_columns(t, supply_step_vdda(t), np.full_like(t, 0.75))
    with pytest.raises(MeasureError, match=match):
        measure.supply(columns, edges)


# RDY through supply edges: a dip to 1.2 V from 40 to 52 us, VREF back with tau 1 us from 52 us

DIP_EDGES = [(40e-6, 41e-6), (51e-6, 52e-6)]


def dip_columns(rdy_rises, rdy_fall=41e-6, vref_low=0.6, end=112e-6):
    """VDDA 3.3 V dipping to 1.2 V; RDY falls at rdy_fall and is high again over each
    (rise, fall) pair of rdy_rises (fall None: high to the end)."""
    t = np.union1d(supply_grid(end, DIP_EDGES),
                   [time for pair in rdy_rises for time in pair if time is not None])
    vdda = np.interp(t, [0, 40e-6, 41e-6, 51e-6, 52e-6], [3.3, 3.3, 1.2, 1.2, 3.3])
    vref = recovery(t, 40e-6, 52e-6, vref_low, 0.75, 1e-6)
    high = t < rdy_fall
    for rise, fall in rdy_rises:
        high |= (t >= rise) & (t < (fall if fall is not None else np.inf))
    columns = supply_columns(t, vdda, vref)
    columns["rdy"] = np.where(high, vdda, 0.0)
    return columns


def test_supply_ready_known_answer():
    # RDY low from 41 to 60 us: low 19 us, high 8 us after the return; VREF 0.15 V exp(-8) off
    result, notes = measure.supply(dip_columns([(60e-6, None)]), DIP_EDGES, with_rdy=True)
    assert result["rdy_low_us"] == pytest.approx(19.0, abs=0.05)
    assert result["t_rdy_us"] == pytest.approx(8.0, abs=0.03)
    assert result["rdy_rerise_pct"] == pytest.approx(20 * math.exp(-8), rel=0.02)
    assert notes == []


def test_supply_ready_early_rise_is_caught():
    # RDY back 1 us after the return: VREF is still 0.15 V exp(-1) low, 7.4% of final
    result, _ = measure.supply(dip_columns([(53e-6, None)]), DIP_EDGES, with_rdy=True)
    assert result["rdy_rerise_pct"] == pytest.approx(20 * math.exp(-1), rel=0.02)
    assert result["t_rdy_us"] == pytest.approx(1.0, abs=0.03)


@pytest.mark.parametrize("pairs", [[(53e-6, 54e-6), (60e-6, None)],
                                   [(60e-6, 61e-6), (62e-6, None)]])
def test_supply_ready_first_rise_sets_the_error_last_the_time(pairs):
    # a glitch and a later rise: the error counts from the first, the time to the last
    result, _ = measure.supply(dip_columns(pairs), DIP_EDGES, with_rdy=True)
    first, last = pairs[0][0], pairs[-1][0]
    assert result["rdy_rerise_pct"] == pytest.approx(20 * math.exp(-(first - 52e-6) / 1e-6),
                                                     rel=0.02)
    assert result["t_rdy_us"] == pytest.approx((last - 52e-6) * 1e6, abs=0.03)


def test_supply_ready_rise_before_the_return_counts():
    # RDY back at 45 us, in the dip (VDDA 1.2 V, VREF 0.6 V on its way down): 20% off at least
    result, _ = measure.supply(dip_columns([(45e-6, None)]), DIP_EDGES, with_rdy=True)
    assert result["rdy_rerise_pct"] >= 20 * (1 - 1e-6)
    assert result["t_rdy_us"] == 0.0


def test_supply_ready_stays_high():
    result, notes = measure.supply(dip_columns([], rdy_fall=1.0), DIP_EDGES, with_rdy=True)
    assert (result["rdy_low_us"], result["t_rdy_us"], result["rdy_rerise_pct"]) == (0, 0, 0)
    assert notes == ["RDY stays high through the supply edges"]


def test_supply_ready_under_1_volt_is_not_high():
    # RDY at VDDA while VDDA is 0.8 V in the dip is not high: it counts as low
    columns = dip_columns([(60e-6, None)])
    columns["vdda"] = np.where(columns["vdda"] < 1.3, 0.8, columns["vdda"])
    columns["rdy"] = np.where((columns["time"] >= 41e-6) & (columns["time"] < 51e-6),
                              columns["vdda"], columns["rdy"])
    result, _ = measure.supply(columns, [(40e-6, 41e-6), (51e-6, 52e-6)], with_rdy=True)
    assert result["t_rdy_us"] == pytest.approx(8.0, abs=0.03)


@pytest.mark.parametrize("pairs, match", [([], "low at the end"),
                                          ([(60e-6, 70e-6)], "low at the end")])
def test_supply_ready_low_at_the_end(pairs, match):
    with pytest.raises(MeasureError, match=match):
        measure.supply(dip_columns(pairs), DIP_EDGES, with_rdy=True)


def test_supply_ready_missing_column():
    columns = dip_columns([(60e-6, None)])
    del columns["rdy"]
    with pytest.raises(MeasureError, match="rdy"):
        measure.supply(columns, DIP_EDGES, with_rdy=True)
    assert "rdy_low_us" not in measure.supply(columns, DIP_EDGES)[0]


def test_cli_supply_ready(tmp_path):
    path = write_data(tmp_path / "s.dat", dip_columns([(60e-6, None)]))
    result = run("supply", path, "--edge", "40u:41u", "--edge", "51u:52u", "--rdy")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_rdy_us"] == pytest.approx(8.0, abs=0.03)
    columns = dip_columns([(60e-6, None)])
    del columns["rdy"]
    path = write_data(tmp_path / "n.dat", columns)
    result = run("supply", path, "--edge", "40u:41u", "--edge", "51u:52u", "--rdy")
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text, edge", [("40u:41u", (40e-6, 41e-6)),
                                        ("8e-5:8.1e-5", (80e-6, 81e-6))])
def test_parse_edge(text, edge):
    assert measure.parse_edge(text) == pytest.approx(edge)


@pytest.mark.parametrize("text", ["40u", "40u-41u", "41u:40u", "40u:40u", "40u:x", ":41u"])
def test_parse_edge_refuses(text):
    with pytest.raises(MeasureError):
        measure.parse_edge(text)


# the supply decks and their post lines

def deck_parameters(text):
    parameters = {"vdd": 3.3}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text, re.M | re.I):
        parameters[name.lower()] = measure.parse_value(value)
    return parameters


def deck_value(token, parameters):
    if token.startswith("{"):
        return eval(token.strip("{}"), {"__builtins__": {}}, parameters)  # noqa: S307
    return measure.parse_value(token)


def deck_edges(text):
    """The VDDA edges (start, end) of a deck's pwl source, from its .param values."""
    parameters = deck_parameters(text)
    source = re.search(r"^VDD VDDA 0 pwl\((.*)\)\s*$", text, re.M)
    assert source, "no VDDA pwl source"
    values = [deck_value(token, parameters) for token in re.findall(r"\{[^}]*\}|\S+", source[1])]
    times, levels = values[::2], values[1::2]
    return [(t0, t1) for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]) if v0 != v1]


@pytest.mark.parametrize("bench", ["supply_step", "supply_dip"])
def test_post_line_edges_match_the_deck(bench):
    config = tomllib.loads((ROOT / "signoff" / "amroc.toml").read_text())
    entry = next(b for b in config["bench"] if b["name"] == bench)
    text = (ROOT / entry["deck"]).read_text()
    edges = deck_edges(text)
    posted = [measure.parse_edge(word) for word in re.findall(r"--edge (\S+)", entry["post"])]
    assert len(edges) == 2
    assert np.array(posted) == pytest.approx(np.array(edges), rel=1e-9)
    # the run ends at least 60 us after the last edge, within 150 us
    stop = measure.parse_value(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
    assert edges[-1][1] + 60e-6 <= stop * (1 + 1e-9) and stop <= 150e-6


def test_supply_cli_raw_either_probe_name(tmp_path):
    t = supply_grid(141e-6, STEP_EDGES)
    vref = recovery(t, 80e-6, 81e-6, 0.64, 0.75, 2e-6)
    for name in WAKE_N2_NAMES:
        path = write_raw(tmp_path / "s.raw", {"time": t, "vdda": supply_step_vdda(t), "vref": vref,
                                              name: np.full_like(t, 0.03)})
        result = run("supply", path, "--edge", "40u:41u", "--edge", "80u:81u")
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["vref_sag"] == pytest.approx(0.64, abs=1e-5)
        assert values["n2_v"] == pytest.approx(0.03, rel=1e-5)


@pytest.mark.parametrize("args", [
    ["supply", "s.raw"],
    ["supply", "s.raw", "--edge", "40u:41u"],
    ["supply", "s.raw", "--edge", "40u-41u", "--edge", "80u:81u"],
    ["supply", "none.raw", "--edge", "40u:41u", "--edge", "80u:81u"],
])
def test_supply_cli_failures(tmp_path, args):
    t = supply_grid(141e-6, STEP_EDGES)
    write_raw(tmp_path / "s.raw", {"time": t, "vdda": supply_step_vdda(t),
                                   "vref": np.full_like(t, 0.75),
                                   "xdut.xcore.xsu_n2": np.full_like(t, 0.03)})
    result = run(*args, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# start-up through a stalled supply: VDDA to 1.3 V in 10 us, held, to 3.3 V from 110 to 111 us

STALL_EDGE = (110e-6, 111e-6)


def stall_columns(n2_pulses=(), rdy_pairs=((119e-6, None),), stall_vref=0.675, tau=1e-6,
                  end=180e-6):
    """VREF at stall_vref until the edge's end, then to 0.75 V with time constant tau; N2 at
    1 V over each (start, stop) of n2_pulses; RDY at VDDA over each (rise, fall) of rdy_pairs
    (fall None: high to the end)."""
    times = [time for pair in [*n2_pulses, *rdy_pairs] for time in pair if time is not None]
    t = np.union1d(supply_grid(end, [STALL_EDGE]), times)
    vdda = np.interp(t, [0, 10e-6, *STALL_EDGE], [0, 1.3, 1.3, 3.3])
    vref = np.where(t < STALL_EDGE[1], stall_vref,
                    0.75 - (0.75 - stall_vref) * np.exp(-np.clip(t - STALL_EDGE[1], 0, None) / tau))
    n2 = sum((pulse(t, start, stop, 1.0) for start, stop in n2_pulses), np.zeros_like(t))
    high = np.zeros_like(t, dtype=bool)
    for rise, fall in rdy_pairs:
        high |= (t >= rise) & (t < (fall if fall is not None else np.inf))
    return {"time": t, "vdda": vdda, "vref": vref, "n2": n2, "rdy": np.where(high, vdda, 0.0)}


@pytest.mark.parametrize("pulses, falls, falls_stall", [
    ([(20e-6, 25e-6)], 1, 1),
    ([(20e-6, 25e-6), (60e-6, 65e-6)], 2, 2),
    ([(120e-6, 125e-6)], 1, 0),
    ([(20e-6, 25e-6), (120e-6, 125e-6)], 2, 1),
    ([(109.5e-6, 110.5e-6)], 1, 0),                  # falls during the edge
])
def test_stall_n2_falls(pulses, falls, falls_stall):
    result, _ = measure.stall(stall_columns(n2_pulses=pulses), STALL_EDGE)
    assert (result["n2_falls"], result["n2_falls_stall"]) == (falls, falls_stall)


@pytest.mark.parametrize("shape", ["ripple", "dip"])
def test_stall_n2_inside_the_hysteresis_counts_no_fall(shape):
    columns = stall_columns()
    t = columns["time"]
    if shape == "ripple":
        columns["n2"] = 0.3 + 0.05 * np.sin(2 * np.pi * t / 5e-6)
    else:
        columns["n2"] = 0.5 - pulse(t, 50e-6, 55e-6, 0.2)
    result, _ = measure.stall(columns, STALL_EDGE)
    assert (result["n2_falls"], result["n2_falls_stall"]) == (0, 0)


def test_n2_falls_must_rearm():
    # the rise to 0.3 V does not re-arm: the second fall below 0.2 V does not count
    assert measure.n2_falls(np.array([0, 0.5, 0.1, 0.3, 0.1, 0.5, 0.1])) == 2
    assert measure.n2_falls(np.array([0.5, 0.3, 0.5, 0.21, 0.5])) == 0


def test_stall_rdy_high_in_the_stall():
    # RDY high from 20 us, with VREF 10% low until the edge
    result, _ = measure.stall(stall_columns(rdy_pairs=[(20e-6, None)]), STALL_EDGE)
    assert result["rdy_err_pct"] == pytest.approx(10.0, rel=1e-3)
    assert result["t_rdy_us"] == 0.0


def test_stall_rdy_high_after_vref_settles():
    # RDY rises 15 us after the edge: VREF is 10% exp(-15) off
    result, _ = measure.stall(stall_columns(rdy_pairs=[(126e-6, None)]), STALL_EDGE)
    assert result["rdy_err_pct"] == pytest.approx(10 * math.exp(-15), rel=0.05)
    assert result["t_rdy_us"] == pytest.approx(15.0, abs=0.03)


def test_stall_rdy_error_at_the_interpolated_rise():
    # VREF 0.55 V at the last sample before RDY's rise at 119 us: RDY crosses VDDA/2 halfway
    # to the next sample, where VREF is halfway to 0.75 V, 13.3% low
    columns = stall_columns()
    last_low = np.flatnonzero(columns["time"] < 119e-6)[-1]
    columns["vref"][last_low] = 0.55
    result, _ = measure.stall(columns, STALL_EDGE)
    assert result["rdy_err_pct"] == pytest.approx(40 / 3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.6, 0.675), (0.675, 0.6)])
def test_stall_rdy_error_is_the_larger_of_two_intervals(first, second):
    # VREF at first until 60 us, then at second; RDY high 30 to 40 us and from 80 us on
    columns = stall_columns(rdy_pairs=[(30e-6, 40e-6), (80e-6, None)], stall_vref=second)
    columns["vref"] = np.where(columns["time"] < 60e-6, first, columns["vref"])
    result, _ = measure.stall(columns, STALL_EDGE)
    assert result["rdy_err_pct"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_stall_wake_time(tau):
    # from 10% low to within 0.5%: tau ln(20) after the edge's end
    result, _ = measure.stall(stall_columns(tau=tau), STALL_EDGE)
    assert result["vref"] == pytest.approx(0.75, rel=1e-9)
    assert result["t_wake_us"] == pytest.approx(tau * math.log(20) * 1e6, rel=0.01)


@pytest.mark.parametrize("pairs, t_rdy", [
    ([(119e-6, None)], 8.0),
    ([(20e-6, 30e-6), (119e-6, None)], 8.0),
    ([(115e-6, 116e-6), (121e-6, None)], 10.0),
    ([(50e-6, None)], 0.0),
])
def test_stall_rdy_time_to_the_last_rise(pairs, t_rdy):
    result, _ = measure.stall(stall_columns(rdy_pairs=pairs), STALL_EDGE)
    assert result["t_rdy_us"] == pytest.approx(t_rdy, abs=0.03)


def test_stall_rdy_rise_where_vdda_passes_1_volt():
    # RDY follows VDDA from 0: high where the ramp passes 1 V, at 10 us / 1.3
    columns = stall_columns(rdy_pairs=[(0.0, None)])
    rises = measure.rdy_rises(columns["time"], columns["rdy"], columns["vdda"])
    assert rises == pytest.approx([10e-6 / 1.3], rel=1e-6)
    result, _ = measure.stall(columns, STALL_EDGE)
    assert result["t_rdy_us"] == 0.0
    assert result["rdy_err_pct"] == pytest.approx(10.0, rel=1e-3)


def test_rdy_rise_where_vdda_passes_1_volt():
    # RDY follows VDDA up a 0.1 V/us ramp: high once VDDA passes 1 V at 10 us, inside the
    # samples at 9 and 11 us, not at the extrapolated crossing of RDY - VDDA/2
    t = np.array([0.0, 9e-6, 11e-6, 20e-6])
    vdda = t * 1e5
    assert measure.rdy_rise(t, vdda, vdda, 0.0) == pytest.approx(10e-6, rel=1e-9)
    # RDY low while VDDA crosses 1 V still rises at its own crossing of VDDA/2
    rdy = np.array([0.0, 0.0, 0.0, 2.0])
    # (RDY - VDDA/2 goes from -0.55 V at 11 us to +1.0 V at 20 us)
    assert measure.rdy_rise(t, rdy, vdda, 0.0) == pytest.approx(11e-6 + 0.55 / 1.55 * 9e-6, rel=1e-9)


def test_stall_cli_raw(tmp_path):
    columns = stall_columns(n2_pulses=[(20e-6, 25e-6), (120e-6, 125e-6)], tau=2e-6)
    columns["xdut.xcore.xsu_n2"] = columns.pop("n2")
    write_raw(tmp_path / "stall.raw", columns)
    result = run("stall", "stall.raw", "--edge", "110u:111u", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["vref", "n2_falls", "n2_falls_stall", "rdy_err_pct", "t_wake_us",
                            "t_rdy_us"]
    assert values["vref"] == pytest.approx(0.75, rel=1e-5)
    assert (values["n2_falls"], values["n2_falls_stall"]) == (2, 1)
    assert values["rdy_err_pct"] == pytest.approx(10 * math.exp(-4), rel=0.05)
    assert values["t_wake_us"] == pytest.approx(2 * math.log(20), rel=0.01)
    assert values["t_rdy_us"] == pytest.approx(8.0, abs=0.03)


@pytest.mark.parametrize("pairs", [[(20e-6, 150e-6)], []])
def test_stall_rdy_low_at_the_end(pairs):
    with pytest.raises(MeasureError, match="low at the end"):
        measure.stall(stall_columns(rdy_pairs=pairs), STALL_EDGE)


@pytest.mark.parametrize("name", ["time", "vdda", "vref", "n2", "rdy"])
def test_stall_missing_column(name):
    columns = stall_columns()
    del columns[name]
    with pytest.raises(MeasureError, match=name):
        measure.stall(columns, STALL_EDGE)


@pytest.mark.parametrize("edge, match", [
    ((170e-6, 190e-6), "outside the data"),
    ((50e-6, 51e-6), "not the supply's rise"),       # in the stall
    ((111e-6, 112e-6), "not the supply's rise"),     # after the rise
    ((100e-6, 110.5e-6), "after the edge's end"),    # ends halfway up
])
def test_stall_edge_that_does_not_match_vdda(edge, match):
    with pytest.raises(MeasureError, match=match):
        measure.stall(stall_columns(), edge)


def test_stall_falling_edge_fails():
    columns = stall_columns()
    columns["vdda"] = np.interp(columns["time"], [0, 10e-6, *STALL_EDGE], [0, 3.3, 3.3, 1.3])
    with pytest.raises(MeasureError, match="not the supply's rise"):
        measure.stall(columns, STALL_EDGE)


def test_stall_run_too_short_after_the_edge():
    with pytest.raises(MeasureError, match="60"):
        measure.stall(stall_columns(end=170e-6), STALL_EDGE)


@pytest.mark.parametrize("args", [
    ["stall", "stall.raw"],
    ["stall", "stall.raw", "--edge", "110u-111u"],
    ["stall", "stall.raw", "--edge", "111u:110u"],
    ["stall", "stall.raw", "--edge", "110u:x"],
    ["stall", "none.raw", "--edge", "110u:111u"],
    ["stall", "no_rdy.raw", "--edge", "110u:111u"],
])
def test_stall_cli_failures(tmp_path, args):
    columns = stall_columns()
    columns["xdut.xcore.xsu.n2"] = columns.pop("n2")
    write_raw(tmp_path / "stall.raw", columns)
    del columns["rdy"]
    write_raw(tmp_path / "no_rdy.raw", columns)
    result = run(*args, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# tempco

def parabola(temperature, vertex, curvature, v0=0.75):
    return v0 * (1 - curvature * (temperature - vertex) ** 2)


@pytest.mark.parametrize("vertex, far", [(27.0, 105.0), (70.0, -40.0)])
@pytest.mark.parametrize("curvature", [1e-6, -1e-6])
def test_box_tempco_parabola(vertex, far, curvature):
    temperature = np.arange(-40, 106, 5.0)   # 27 C falls between samples
    vref = parabola(temperature, vertex, curvature)
    extreme = parabola(far, vertex, curvature)
    expected = abs(parabola(vertex, vertex, curvature) - extreme)
    vref27 = parabola(27.0, vertex, curvature)
    tc, at27 = measure.box_tempco(temperature, vref)
    assert at27 == pytest.approx(vref27, rel=1e-4)
    assert tc == pytest.approx(expected / (vref27 * 145) * 1e6, rel=1e-3)
    # the sweep written hot to cold gives the same
    assert measure.box_tempco(temperature[::-1], vref[::-1])[0] == pytest.approx(tc, rel=1e-12)


def test_box_tempco_value():
    temperature = np.linspace(-40, 105, 30)
    tc, _ = measure.box_tempco(temperature, parabola(temperature, 27.0, 1e-6))
    # 0.75 * 1e-6 * 78^2 / (0.75 * 145) * 1e6
    assert tc == pytest.approx(6084 / 145, rel=1e-3)


@pytest.mark.parametrize("low, high", [(-40, 100), (-30, 105)])
def test_box_tempco_coverage(low, high):
    temperature = np.linspace(low, high, 30)
    with pytest.raises(MeasureError, match="cover"):
        measure.box_tempco(temperature, np.full_like(temperature, 0.75))


def test_box_tempco_too_few_points():
    with pytest.raises(MeasureError):
        measure.box_tempco([-40, 105], [0.75, 0.76])


def test_box_tempco_not_monotonic():
    with pytest.raises(MeasureError):
        measure.box_tempco([-40, 27, 0, 105], [0.75, 0.75, 0.75, 0.75])


# line

def test_line_slope():
    vdd = np.linspace(1.8, 4.0, 23)
    vref = 0.75 + 1.5e-3 * (vdd - 2.0)
    mv_per_v, at_low, at_high = measure.line_sensitivity(vdd, vref)
    assert mv_per_v == pytest.approx(1.5, rel=1e-9)
    assert at_low == pytest.approx(0.75, rel=1e-12)
    assert at_high == pytest.approx(0.75 + 2.4e-3, rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_line_not_monotonic(sign):
    # a peak (or dip) of 2 mV at 2.8 V, equal ends; large values outside 2.0..3.6 V do not count
    vdd = np.arange(1.5, 4.05, 0.1)
    vref = 0.75 + sign * 2e-3 * np.clip(1 - np.abs(vdd - 2.8) / 0.8, 0, 1)
    vref[vdd > 3.65] = 0.9
    vref[vdd < 1.95] = 0.6
    mv_per_v, at_low, at_high = measure.line_sensitivity(vdd, vref)
    assert at_high - at_low == pytest.approx(0, abs=1e-12)
    assert mv_per_v == pytest.approx(2 / 1.6, rel=1e-6)
    assert measure.line_sensitivity(vdd[::-1], vref[::-1])[0] == pytest.approx(mv_per_v)


def test_line_interpolated_ends():
    vdd = np.array([1.9, 2.1, 2.9, 3.5, 3.7])
    vref = np.array([0.70, 0.72, 0.74, 0.78, 0.76])
    _, at_low, at_high = measure.line_sensitivity(vdd, vref)
    assert at_low == pytest.approx(0.71)
    assert at_high == pytest.approx(0.77)


@pytest.mark.parametrize("low, high", [(2.1, 3.6), (2.0, 3.5)])
def test_line_coverage(low, high):
    vdd = np.linspace(low, high, 17)
    with pytest.raises(MeasureError, match="cover"):
        measure.line_sensitivity(vdd, np.full_like(vdd, 0.75))


def test_line_too_few_points():
    with pytest.raises(MeasureError):
        measure.line_sensitivity([2.0, 3.6], [0.75, 0.76])


# loop gain

def frequencies(per_decade=100):
    return np.logspace(0, 9, 9 * per_decade + 1)


def poles(f, a0, *pole_hz):
    s = 2j * np.pi * f
    t = np.full_like(s, a0)
    for p in pole_hz:
        t = t / (1 + s / (2 * np.pi * p))
    return t


def test_loop_single_pole():
    a0, p1 = 1e4, 100.0
    f = frequencies()
    result, crossings = measure.loop_margins(f, poles(f, a0, p1))
    ugf = p1 * math.sqrt(a0 ** 2 - 1)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(ugf / p1)), abs=0.05)
    assert result["dc_gain_db"] == pytest.approx(80.0, abs=1e-3)
    assert crossings == 1


@pytest.mark.parametrize("p2", [2e5, 1e6, 5e6])
def test_loop_two_poles(p2):
    a0, p1 = 1e4, 100.0
    f = frequencies(50)
    result, _ = measure.loop_margins(f, poles(f, a0, p1, p2))
    # |T| = 1: x^2 / (p1 p2)^2 + x (1 / p1^2 + 1 / p2^2) + 1 - a0^2 = 0, x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_loop_three_poles_unstable():
    # phase passes -180 before the crossing: unwrapped, the margin is negative
    a0, p = 1e3, 1e3
    f = frequencies()
    result, _ = measure.loop_margins(f, poles(f, a0, p, p, p))
    ugf = p * math.sqrt(a0 ** (2 / 3) - 1)
    pm = 180 - 3 * math.degrees(math.atan(ugf / p))
    assert pm < -50
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.5)


def test_loop_sign_inverted():
    f = frequencies()
    with pytest.raises(MeasureError, match="sign"):
        measure.loop_margins(f, -poles(f, 1e4, 100.0, 1e6))


def test_loop_low_gain():
    f = frequencies()
    with pytest.raises(MeasureError, match="above 1"):
        measure.loop_margins(f, poles(f, 0.8, 100.0))


def test_loop_never_crosses():
    f = frequencies()[:300]   # up to 1 kHz, |T| still far above 1
    with pytest.raises(MeasureError, match="never"):
        measure.loop_margins(f, poles(f, 1e4, 100.0))


@pytest.mark.parametrize("bump", [2.0, 1.2])
def test_loop_several_crossings(bump):
    # |T| falls through 1 at 1e5 Hz, rises to `bump` at 1e6 Hz, last falls through 1 at 1e7 Hz
    f = frequencies()
    log_f = np.log10(f)
    log_m = np.interp(log_f, [0, 5, 6, 7, 9], [4, 0, math.log10(bump), 0, -2])
    t = 10 ** log_m * np.exp(-1j * np.radians(45 * log_f / 9 * 2))
    result, crossings = measure.loop_margins(f, t)
    assert crossings == 3
    assert result["ugf_hz"] == pytest.approx(1e7, rel=1e-6)
    assert result["pm_deg"] == pytest.approx(180 - 90 * 7 / 9, abs=1e-6)


def test_loop_ends_above_one():
    f = frequencies()
    log_m = np.interp(np.log10(f), [0, 5, 9], [4, -1, 1])
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.loop_margins(f, 10 ** log_m + 0j)


# command line

def wake_file(path, tau=1e-6):
    t = time_grid(90e-6)
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, tau)
    n2 = pulse(t, 11e-6, 15e-6, 1.0)
    return write_data(path, wake_columns(t, vref, n2=n2, s=pulse(t, 10.5e-6, 13e-6, 0.3)))


def test_cli_wake(tmp_path):
    wake_file(tmp_path / "wake_pd.dat")
    result = run("wake", "wake_pd.dat", "--event", "10u", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["vref", "t_wake_us", "vref_peak", "release_us", "s_v", "n2_v"]
    assert values["t_wake_us"] == pytest.approx(math.log(200), rel=0.01)
    assert values["vref"] == pytest.approx(0.75, rel=1e-5)
    # n2 falls through half its height at 14.95 us
    assert values["release_us"] == pytest.approx(4.95, rel=1e-5)
    assert values["s_v"] == pytest.approx(0.3, rel=1e-5)


def test_cli_wake_no_pulse(tmp_path):
    t = time_grid(90e-6)
    path = write_data(tmp_path / "w.dat", wake_columns(t, np.full_like(t, 0.75)))
    result = run("wake", path, "--event", "10e-6")
    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == ["vref", "t_wake_us", "vref_peak", "s_v", "n2_v"]
    assert "note: no discharge pulse" in result.stderr
    result = run("wake", path, "--event", "10e-6", "--need-release")
    assert result.returncode != 0 and result.stdout == ""


def test_cli_tempco_line_loop(tmp_path):
    temperature = np.linspace(-40, 105, 30)
    write_data(tmp_path / "tc.dat", {"temp-sweep": temperature,
                                     "vref": parabola(temperature, 27.0, 1e-6)})
    vdd = np.linspace(2.0, 3.6, 17)
    write_data(tmp_path / "line.dat", {"v-sweep": vdd, "vref": 0.75 + 1e-3 * (vdd - 2)})
    f = frequencies(20)
    t = poles(f, 1e4, 100.0)
    write_data(tmp_path / "loop.dat", {"frequency": f, "tre": t.real, "tim": t.imag})
    tc = figures(run("tempco", "tc.dat", signoff_dir=tmp_path).stdout)
    line = figures(run("line", "line.dat", signoff_dir=tmp_path).stdout)
    loop = figures(run("loop", "loop.dat", signoff_dir=tmp_path).stdout)
    assert tc["tc_ppm"] == pytest.approx(6084 / 145, rel=1e-3)
    assert tc["vref27"] == pytest.approx(0.75, rel=1e-5)
    assert line == pytest.approx({"line_mv_per_v": 1.0, "vref_2v0": 0.75, "vref_3v6": 0.7516})
    assert list(loop) == ["ugf_hz", "pm_deg", "dc_gain_db"]
    assert loop["pm_deg"] == pytest.approx(90.0, abs=0.1)


def test_cli_window(tmp_path):
    t = np.concatenate((np.linspace(0, 1e-6, 200), np.geomspace(1.001e-6, 3e-6, 7)))
    write_data(tmp_path / "i.dat", {"time": t, "idd": -np.clip(t / 1e-6, 0, 1) * 1e-6})
    result = run("window", "i.dat", "--name", "idd_ua", "--column", "idd", "--from", "0.5u",
                 "--to", "2.5e-6", "--scale", "-1e6", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "idd_ua = 0.937500\n"


@pytest.mark.parametrize("args", [
    ["window", "i.dat", "--name", "x", "--column", "idd", "--from", "2u", "--to", "4u"],
    ["window", "i.dat", "--name", "x", "--column", "idd", "--from", "1.01u", "--to", "1.02u"],
    ["window", "i.dat", "--name", "x", "--column", "vref", "--from", "0", "--to", "1u"],
    ["window", "i.dat", "--name", "x y", "--column", "idd", "--from", "0", "--to", "1u"],
    ["window", "none.dat", "--name", "x", "--column", "idd", "--from", "0", "--to", "1u"],
    ["window", "nan.dat", "--name", "x", "--column", "idd", "--from", "0", "--to", "1u"],
    ["wake", "i.dat", "--event", "0"],
    ["tempco", "i.dat"],
    ["loop", "garbled.dat"],
    ["line"],
    ["nosuchkind", "i.dat"],
])
def test_cli_failures(tmp_path, args):
    t = np.linspace(0, 3e-6, 31)
    write_data(tmp_path / "i.dat", {"time": t, "idd": t})
    (tmp_path / "nan.dat").write_text(" time idd\n 0 1\n 1e-6 nan\n 2e-6 1\n")
    (tmp_path / "garbled.dat").write_text(" frequency tre tim\n 1 100 0\n 10 1 0 0\n")
    result = run(*args, signoff_dir=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# ngspice ASCII raw files (the wake benches write one, so that a probe may have either name)

def write_raw(path, columns, flags="real"):
    """A file as ngspice writes it with filetype=ascii."""
    names = list(columns)
    points = len(columns[names[0]])
    text = ("Title: * test\nDate: today\nPlotname: Transient Analysis\n"
            f"Flags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
    text += "".join(f"\t{i}\t{'time' if name == 'time' else f'v({name})'}\t"
                    f"{'time' if name == 'time' else 'voltage'}\n" for i, name in enumerate(names))
    text += "Values:\n"
    for point in range(points):
        text += f" {point}" + "".join(f"\t{columns[name][point]:.15e}\n" for name in names) + "\n"
    path.write_text(text)
    return path


WAKE_N2_NAMES = ["xdut.xcore.xsu.n2", "xdut.xcore.xsu_n2", "xdut.xcore_xsu_n2"]


def raw_wake(t, n2_name):
    vref = exponential_settle(t, 10e-6, 0.75, 0.75, 1e-6)
    return {"time": t, "vref": vref, n2_name: pulse(t, 11e-6, 15e-6, 1.0),
            "xdut.xcore.s": pulse(t, 10.5e-6, 13e-6, 0.3)}


@pytest.mark.parametrize("n2_name", ["xdut.xcore.xsu.n2", "xdut.xcore.xsu_n2", "xdut.xcore_xsu_n2"])
def test_raw_wake_either_probe_name(tmp_path, n2_name):
    t = time_grid(90e-6)
    path = write_raw(tmp_path / "w.raw", raw_wake(t, n2_name))
    result = run("wake", path, "--event", "10u", "--need-release")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["release_us"] == pytest.approx(4.95, rel=1e-4)
    assert values["s_v"] == pytest.approx(0.3, rel=1e-6)
    assert values["vref"] == pytest.approx(0.75, rel=1e-5)


def test_raw_columns_known_values(tmp_path):
    t = np.array([0.0, 1e-6, 2e-6])
    path = write_raw(tmp_path / "k.raw", {"time": t, "vref": np.array([0.1, 0.2, 0.4])})
    columns = measure.read_columns(path)
    assert list(columns) == ["time", "vref"]
    assert columns["vref"][2] == pytest.approx(0.4)
    assert columns["time"][1] == pytest.approx(1e-6)


def test_raw_both_probe_names_fail(tmp_path):
    t = time_grid(90e-6)
    data = raw_wake(t, "xdut.xcore.xsu.n2")
    data["xdut.xcore.xsu_n2"] = data["xdut.xcore.xsu.n2"]
    result = run("wake", write_raw(tmp_path / "w.raw", data), "--event", "10u")
    assert result.returncode != 0 and "exactly one" in result.stderr


def test_raw_no_probe_name_fails(tmp_path):
    t = time_grid(90e-6)
    data = raw_wake(t, "xdut.xcore.xsu.n2")
    del data["xdut.xcore.xsu.n2"]
    result = run("wake", write_raw(tmp_path / "w.raw", data), "--event", "10u")
    assert result.returncode != 0 and "none" in result.stderr


def test_raw_truncated_fails(tmp_path):
    t = time_grid(90e-6)
    path = write_raw(tmp_path / "w.raw", raw_wake(t, "xdut.xcore.xsu_n2"))
    text = path.read_text()
    path.write_text(text[: len(text) - 200])
    with pytest.raises(MeasureError, match="values"):
        measure.read_columns(path)


def test_raw_complex_fails(tmp_path):
    t = np.array([0.0, 1e-6, 2e-6])
    path = write_raw(tmp_path / "c.raw", {"time": t, "vref": t}, flags="complex")
    with pytest.raises(MeasureError, match="real"):
        measure.read_columns(path)


def test_raw_garbled_value_fails(tmp_path):
    t = np.array([0.0, 1e-6, 2e-6])
    path = write_raw(tmp_path / "g.raw", {"time": t, "vref": t})
    path.write_text(path.read_text().replace("1.000000000000000e-06", "1.0x0e-06", 1))
    with pytest.raises(MeasureError, match="not numbers"):
        measure.read_columns(path)


# VTS: the temperature sensor

def vts_curve(temperature, v27=0.662, slope=-1.45e-3, curvature=measure.VTS_CURVATURE):
    """A sensor that follows the datasheet's form exactly: slope here is the line's coefficient."""
    return v27 + slope * (np.asarray(temperature) - 27) + curvature * measure.vts_curvature_term(temperature)


def test_vts_exact_curvature_gives_no_error():
    temperature = np.arange(-40, 106, 5.0)
    result = measure.vts_sensor(temperature, vts_curve(temperature))
    assert result["err_c"] < 1e-3       # the calibration reads 27 C between sweep points
    assert result["vts27"] == pytest.approx(0.662, abs=1e-6)
    # a line through the curve: its mean slope, near -2.0 mV/C for these coefficients
    assert -2.05 < result["slope_mv_per_c"] < -1.95


def test_vts_calibration_removes_offset_and_slope():
    temperature = np.arange(-40, 106, 5.0)
    other = vts_curve(temperature, v27=0.70, slope=-1.30e-3)
    assert measure.vts_sensor(temperature, other)["err_c"] < 1e-3


def test_vts_curvature_error_has_its_known_size():
    # one unit of curvature missing from the conversion: at -40 C the error is the term left over
    # after the calibration line, divided by the slope
    temperature = np.arange(-40, 106, 5.0)
    wrong = measure.VTS_CURVATURE + 1.0
    vts = vts_curve(temperature, curvature=wrong)
    g = measure.vts_curvature_term
    line = (g(105.0) - g(27.0)) / 78.0
    left = (g(-40.0) - line * (-40.0 - 27.0))
    v27, slope = measure.vts_calibration(float(vts_curve(27.0, curvature=wrong)), vts[-1])
    kelvin = -40.0 + measure.KELVIN
    gain = slope + measure.VTS_CURVATURE * measure.BOLTZMANN_Q * (math.log(kelvin / measure.T_REF_K) + 1)
    expected = abs(left / gain)
    assert measure.vts_sensor(temperature, vts)["err_c"] == pytest.approx(expected, rel=0.03)
    assert 0.3 < expected < 3.0


def test_vts_conversion_inverts_the_curve():
    temperature = np.array([-40.0, 0.0, 27.0, 60.0, 105.0])
    v27, slope = measure.vts_calibration(*vts_curve([27.0, 105.0]))
    assert measure.vts_temperature(vts_curve(temperature), v27, slope) == pytest.approx(temperature, abs=1e-6)


def test_vts_rising_curve_fails():
    temperature = np.arange(-40, 106, 5.0)
    with pytest.raises(MeasureError, match="monoton"):
        measure.vts_sensor(temperature, -vts_curve(temperature))


def test_quadratic_at_reads_between_points():
    x = np.arange(-40, 106, 5.0)
    y = 0.3 + 2e-3 * x - 4e-6 * x ** 2
    assert measure.quadratic_at(x, y, 27.0) == pytest.approx(0.3 + 2e-3 * 27 - 4e-6 * 27 ** 2, abs=1e-12)
    # a straight line between 25 and 30 C misses the parabola by 6 uV here
    assert abs(np.interp(27.0, x, y) - (0.3 + 2e-3 * 27 - 4e-6 * 27 ** 2)) > 5e-6
    with pytest.raises(MeasureError, match="outside"):
        measure.quadratic_at(x, y, 110.0)


def test_vts_short_sweep_fails():
    temperature = np.arange(0, 106, 5.0)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.vts_sensor(temperature, vts_curve(temperature))


def test_vts_command_line(tmp_path):
    temperature = np.arange(-40, 106, 5.0)
    path = write_data(tmp_path / "vts.dat", {"temp-sweep": temperature, "vts": vts_curve(temperature),
                                             "vref": np.full_like(temperature, 0.75)})
    result = run("vts", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["err_c"] < 1e-3


def test_vts_command_line_missing_column_fails(tmp_path):
    temperature = np.arange(-40, 106, 5.0)
    path = write_data(tmp_path / "vts.dat", {"temp-sweep": temperature, "vref": np.full_like(temperature, 0.75)})
    result = run("vts", path)
    assert result.returncode != 0 and "vts" in result.stderr


def acquisition_columns(tau1=2e-6, tau2=0.5e-6, kick=0.05e-3):
    """VTS at 0.66 V; the sampled node charges from 0 V at the first closure (40 us) and falls from
    3.3 V at the second (80 us), each with its own time constant; VREF dips by `kick` at the first."""
    t = time_grid(110e-6, step=50e-9)
    vts = np.full_like(t, 0.66)
    sampled = np.zeros_like(t)
    first, second = t >= 40e-6, t >= 80e-6
    sampled[first] = 0.66 * (1 - np.exp(-(t[first] - 40e-6) / tau1))
    sampled[(t > 70e-6) & ~second] = 3.3
    sampled[second] = 0.66 + (3.3 - 0.66) * np.exp(-(t[second] - 80e-6) / tau2)
    vref = np.full_like(t, 0.75)
    vref[first & ~second] -= kick * np.exp(-(t[first & ~second] - 40e-6) / 1e-6)
    return t, vts, sampled, vref


def test_vts_acquisition_known_times():
    t, vts, sampled, vref = acquisition_columns()
    band = abs(measure.VTS_STEP * measure.VTS_SLOPE_TYP)
    result = measure.vts_acquisition(t, vts, sampled, vref, [40e-6, 80e-6], 30e-6)
    assert result["t_acq1_us"] == pytest.approx(2 * math.log(0.66 / band), abs=0.1)
    assert result["t_acq2_us"] == pytest.approx(0.5 * math.log((3.3 - 0.66) / band), abs=0.1)
    assert result["t_acq_us"] == result["t_acq1_us"]
    assert result["vref_move1_mv"] == pytest.approx(0.05, rel=0.1)
    assert result["vref_move2_mv"] < 1e-9
    assert result["vref_move_mv"] == result["vref_move1_mv"]


def test_vts_acquisition_worst_either_order():
    # the slower sample second: the worst follows it
    t, vts, sampled, vref = acquisition_columns(tau1=0.5e-6, tau2=2e-6)
    result = measure.vts_acquisition(t, vts, sampled, vref, [40e-6, 80e-6], 30e-6)
    assert result["t_acq_us"] == result["t_acq2_us"] > result["t_acq1_us"]


def test_vts_acquisition_unsettled_fails():
    t, vts, sampled, vref = acquisition_columns(tau1=20e-6)
    with pytest.raises(MeasureError, match="not within"):
        measure.vts_acquisition(t, vts, sampled, vref, [40e-6, 80e-6], 30e-6)


def test_vts_acquisition_short_run_fails():
    t, vts, sampled, vref = acquisition_columns()
    with pytest.raises(MeasureError, match="does not cover"):
        measure.vts_acquisition(t, vts, sampled, vref, [40e-6, 95e-6], 30e-6)


def test_vts_load_command_line(tmp_path):
    t, vts, sampled, vref = acquisition_columns()
    path = write_raw(tmp_path / "vts_load.raw", {"time": t, "vref": vref, "vts": vts, "vtsc": sampled})
    result = run("vts_load", path, "--close", "40u", "--close", "80u", "--hold", "30u")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t_acq_us"] == pytest.approx(values["t_acq1_us"])
    assert values["vref_move_mv"] == pytest.approx(0.05, rel=0.1)


def test_vts_load_command_line_missing_probe_fails(tmp_path):
    t, vts, sampled, vref = acquisition_columns()
    path = write_raw(tmp_path / "vts_load.raw", {"time": t, "vref": vref, "vts": vts})
    result = run("vts_load", path, "--close", "40u", "--hold", "30u")
    assert result.returncode != 0


# the start-up's first firing in a slow ramp

def ramp_fire_columns(t, n2_rises=(20e-6,), ramp=(0.0, 100e-6, 0.0, 2.0)):
    """VDDA ramping linearly, N2 rising in 1 us at each time given and falling 3 us later."""
    t0, t1, v0, v1 = ramp
    vdda = np.interp(t, [t0, t1], [v0, v1])
    n2 = np.zeros_like(t)
    for rise in n2_rises:
        n2 = np.maximum(n2, np.interp(t, [rise, rise + 1e-6, rise + 3e-6, rise + 4e-6],
                                      [0.0, 1.2, 1.2, 0.0], left=0.0, right=0.0))
    columns = wake_columns(t, np.full_like(t, 0.75), n2=n2)
    columns["vdda"] = vdda
    return columns


@pytest.mark.parametrize("rise, expected", [(20e-6, 0.4 + 0.4 / 1.2 * 0.02),
                                            (50e-6, 1.0 + 0.4 / 1.2 * 0.02)])
def test_fire_vdda_known_answer(rise, expected):
    # N2 crosses 0.4 V a third of the way up its 1 us rise; VDDA climbs 20 mV per us
    t = time_grid(100e-6)
    result, _ = measure.wake(ramp_fire_columns(t, (rise,)), 10e-6, with_fire=True)
    assert result["vdda_fire_v"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("first, second", [(30e-6, 60e-6), (60e-6, 30e-6)])
def test_fire_vdda_takes_the_first_firing(first, second):
    t = time_grid(100e-6)
    result, _ = measure.wake(ramp_fire_columns(t, (first, second)), 10e-6, with_fire=True)
    assert result["vdda_fire_v"] == pytest.approx(0.6 + 0.4 / 1.2 * 0.02, abs=2e-3)


def test_fire_vdda_ignores_n2_below_its_firing_level():
    t = time_grid(100e-6)
    columns = ramp_fire_columns(t, (70e-6,))
    columns["n2"] = columns["n2"] + np.where(t < 40e-6, 0.3, 0.0)
    result, _ = measure.wake(columns, 10e-6, with_fire=True)
    assert result["vdda_fire_v"] == pytest.approx(1.4 + 0.4 / 1.2 * 0.02, abs=2e-3)


def test_fire_vdda_never_fires():
    t = time_grid(100e-6)
    with pytest.raises(measure.MeasureError, match="never fires"):
        measure.wake(ramp_fire_columns(t, ()), 10e-6, with_fire=True)


def test_fire_vdda_needs_vdda():
    t = time_grid(100e-6)
    columns = ramp_fire_columns(t)
    del columns["vdda"]
    with pytest.raises(measure.MeasureError):
        measure.wake(columns, 10e-6, with_fire=True)


def test_fire_vdda_not_printed_without_the_option():
    t = time_grid(100e-6)
    result, _ = measure.wake(ramp_fire_columns(t), 10e-6)
    assert "vdda_fire_v" not in result


def test_cli_wake_fire_vdda(tmp_path):
    t = time_grid(100e-6)
    path = write_data(tmp_path / "ramp.dat", ramp_fire_columns(t, (20e-6,)))
    result = run("wake", path, "--event", "10u", "--fire-vdda")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["vdda_fire_v"] == pytest.approx(0.4 + 0.4 / 1.2 * 0.02, abs=2e-3)
    result = run("wake", write_data(tmp_path / "none.dat", ramp_fire_columns(t, ())), "--event", "10u",
                 "--fire-vdda")
    assert result.returncode != 0 and result.stdout == ""
