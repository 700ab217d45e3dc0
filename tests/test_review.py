"""Tests of the design-review figures (review/review_post.py)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "review" / "review_post.py"
CASES = ROOT / "tests" / "cases" / "review"

LINE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = -?\d+(\.\d+)?(e[-+]\d+)?$")


def write_data(path, columns):
    """A file as ngspice wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    text = " " + " ".join(f"{name:<17}" for name in names) + "\n"
    text += "".join(" " + " ".join(f"{value: .10e}" for value in row) + "\n" for row in rows)
    path.write_text(text)
    return path


def run(*args, signoff_dir=None, **env_extra):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    env.update(env_extra)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if " = " in line]
    assert all(LINE.match(line) for line in lines), lines
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def failed(done):
    assert done.returncode != 0
    assert not figures(done.stdout), done.stdout
    return done.stderr


# R1: one wake

def wake_columns(order=("time", "vref", "n2", "s", "icore")):
    """PD falls at 10 us; VREF settles exponentially (tau 2 us) from 0 to 0.75 V, so it is within
    0.5% of its final value ln(200) tau after the event; N2 rises to 1.2 V and falls at 15 us."""
    t = np.linspace(0, 70e-6, 7001)
    after = np.clip(t - 10e-6, 0, None)
    columns = {
        "time": t,
        "vref": np.where(t < 10e-6, 0.0, 0.75 * (1 - np.exp(-after / 2e-6))),
        "n2": np.where((t > 10e-6) & (t < 15e-6), 1.2, 0.0),
        "s": np.where(t > 10e-6, 0.2, 0.0),
        "icore": np.where(t > 10e-6, 3e-6, 0.0),
    }
    return {name: columns[name] for name in order}


def test_wake_known_answer(tmp_path):
    write_data(tmp_path / "wake.dat", wake_columns())
    done = run("wake", "wake.dat", signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["vref_v"] == pytest.approx(0.75, rel=1e-6)
    assert found["t_wake_us"] == pytest.approx(2 * np.log(200), abs=0.02)
    assert found["n2_peak_v"] == pytest.approx(1.2)
    assert found["n2_falls"] == 1
    assert found["n2_fall_us"] == pytest.approx(5.0, abs=0.02)
    assert found["s_max_v"] == pytest.approx(0.2)
    assert found["icore_ua"] == pytest.approx(3.0)


def test_wake_columns_in_another_order(tmp_path):
    write_data(tmp_path / "a.dat", wake_columns())
    write_data(tmp_path / "b.dat", wake_columns(("time", "icore", "s", "n2", "vref")))
    first = run("wake", "a.dat", signoff_dir=tmp_path)
    second = run("wake", "b.dat", signoff_dir=tmp_path)
    assert first.returncode == 0 and second.returncode == 0
    assert figures(first.stdout) == figures(second.stdout)


def test_wake_no_fall(tmp_path):
    columns = wake_columns()
    columns["n2"] = np.where(columns["time"] > 10e-6, 1.2, 0.0)
    write_data(tmp_path / "wake.dat", columns)
    found = figures(run("wake", "wake.dat", signoff_dir=tmp_path).stdout)
    assert found["n2_falls"] == 0
    assert "n2_fall_us" not in found


def test_wake_short_transient(tmp_path):
    columns = {name: values[:5001] for name, values in wake_columns().items()}
    write_data(tmp_path / "wake.dat", columns)
    assert "70 us" in failed(run("wake", "wake.dat", signoff_dir=tmp_path))


def test_wake_missing_column(tmp_path):
    columns = wake_columns()
    del columns["icore"]
    write_data(tmp_path / "wake.dat", columns)
    assert "icore" in failed(run("wake", "wake.dat", signoff_dir=tmp_path))


@pytest.mark.parametrize("text", [
    "",                                                    # empty
    " time vref n2 s icore\n",                             # names only
    " 0 0 0 0 0\n 1 1 1 1 1\n",                            # no names
    " time vref n2 s icore\n 0 0 0 0 0\n 1 1 1 1\n",       # ragged
    " time vref n2 s icore\n 0 0 0 0 0\n 1 1 x 1 1\n",     # garbled
    " time vref n2 s icore\n 0 0 0 0 0\n 1 1 nan 1 1\n",   # not finite
])
def test_wake_garbled(tmp_path, text):
    (tmp_path / "wake.dat").write_text(text)
    failed(run("wake", "wake.dat", signoff_dir=tmp_path))


def test_wake_missing_file(tmp_path):
    assert "cannot read" in failed(run("wake", "wake.dat", signoff_dir=tmp_path))


# R1: over the sweep

def test_headroom_known_answer():
    done = run("headroom", CASES / "headroom.log")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found == {"wake_vref_min_vdd": 1.9, "wake_icore_min_vdd": 1.9,
                     "n2_falls_min_vdd": 1.7, "n2_no_fall_max_vdd": 1.6}


def test_headroom_lines_in_another_order(tmp_path):
    lines = (CASES / "headroom.log").read_text().splitlines()
    (tmp_path / "swapped.log").write_text("\n".join(reversed(lines)) + "\n")
    first = run("headroom", CASES / "headroom.log")
    second = run("headroom", tmp_path / "swapped.log")
    assert figures(first.stdout) == figures(second.stdout)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("vref_v=0.7438,", "vref_v=none,"),                  # no value
    lambda text: re.sub(r"(?m)^headroom sf_cold vdd=2.0: .*$",                    # a failed run
                        "headroom sf_cold vdd=2.0: ngspice: Error: no such vector; see run.log",
                        text),
    lambda text: text.replace("icore_ua=3.061, ", "").replace(", icore_ua=3.061", ""),  # a figure gone
    lambda text: "\n".join(text.splitlines()[:1]) + "\n",                         # one supply only
    lambda text: text + text.splitlines()[0] + "\n",                              # a run twice
    lambda text: "",                                                               # empty
])
def test_headroom_garbled(tmp_path, change):
    (tmp_path / "bad.log").write_text(change((CASES / "headroom.log").read_text()))
    failed(run("headroom", tmp_path / "bad.log"))


def test_headroom_top_not_working(tmp_path):
    text = (CASES / "headroom.log").read_text().replace("vref_v=0.74386", "vref_v=0.1")
    (tmp_path / "bad.log").write_text(text)
    assert "zero-current" in failed(run("headroom", tmp_path / "bad.log"))


def test_headroom_missing_file(tmp_path):
    failed(run("headroom", tmp_path / "none.log"))


# R2: release sweep

def release_columns(order=("v-sweep", "vg", "icore", "n2", "idis", "ic_q1", "ie_q1")):
    """VSG from 0 to 1.6 V; core current rising exponentially, 1 uA at VSG = 1 V; N2 falling
    linearly from 1.2 V, crossing half (0.6 V) at VSG = 0.9 V; XMN6 from 10 uA, half at 0.5 V;
    Q1's emitter at a quarter of leg A plus a share that passes half at VSG = 1.2 V."""
    vsg = np.linspace(0, 1.6, 1601)
    icore = 1e-6 * np.exp((vsg - 1.0) / 0.05)
    share = 1 / (1 + np.exp(-(vsg - 1.2) / 0.02))
    columns = {
        "v-sweep": vsg, "vg": 3.3 - vsg, "icore": icore,
        "n2": np.clip(1.2 - 0.6 / 0.9 * vsg, 0, None),
        "idis": np.clip(10e-6 * (1 - vsg), 0, None),
        "ic_q1": icore * share, "ie_q1": icore * share,
    }
    return {name: columns[name] for name in order}


def write_op(path, vref=0.75, icore=1e-6, ie_q1=0.4e-6):
    return write_data(path, {"vg": 2.3, "vref_op": vref, "vg_op": 2.3, "icore_op": icore,
                             "ie_q1_op": ie_q1})


def test_release_known_answer(tmp_path):
    write_data(tmp_path / "release.dat", release_columns())
    write_op(tmp_path / "op.dat")
    done = run("release", "release.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    pct = lambda vsg: 100 * np.exp((vsg - 1.0) / 0.05)  # noqa: E731
    assert found["q1_share_op_pct"] == pytest.approx(40)
    assert found["n2_off_v"] == pytest.approx(1.2)
    assert found["idis_off_ua"] == pytest.approx(10)
    assert found["release_pct"] == pytest.approx(pct(0.9), rel=0.02)
    assert found["idis_half_pct"] == pytest.approx(pct(0.5), rel=0.02)
    assert found["q1_half_pct"] == pytest.approx(pct(1.2), rel=0.02)


def test_release_half_vdda(tmp_path):
    """N2 from 1.2 V crosses VDDA/2 = 0.8 V at VSG = 0.6 V; at 3.3 V it never does."""
    write_data(tmp_path / "release.dat", release_columns())
    write_op(tmp_path / "op.dat")
    low = figures(run("release", "release.dat", "op.dat", signoff_dir=tmp_path,
                      SIGNOFF_VDD="1.6").stdout)
    assert low["release_half_vdda_pct"] == pytest.approx(100 * np.exp(-0.4 / 0.05), rel=0.02)
    high = run("release", "release.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3")
    assert high.returncode == 0
    assert "release_half_vdda_pct" not in figures(high.stdout)
    assert "never falls through VDDA/2" in high.stdout


def test_release_columns_in_another_order(tmp_path):
    write_data(tmp_path / "a.dat", release_columns())
    write_data(tmp_path / "b.dat", release_columns(("v-sweep", "ie_q1", "ic_q1", "idis", "n2",
                                                    "icore", "vg")))
    write_op(tmp_path / "op.dat")
    first = run("release", "a.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3")
    second = run("release", "b.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3")
    assert first.returncode == 0 and figures(first.stdout) == figures(second.stdout)


def test_release_files_swapped(tmp_path):
    write_data(tmp_path / "release.dat", release_columns())
    write_op(tmp_path / "op.dat")
    failed(run("release", "op.dat", "release.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3"))


def test_release_zero_state(tmp_path):
    write_data(tmp_path / "release.dat", release_columns())
    write_op(tmp_path / "op.dat", vref=0.05)
    assert "zero-current" in failed(run("release", "release.dat", "op.dat", signoff_dir=tmp_path,
                                        SIGNOFF_VDD="3.3"))


def test_release_no_supply(tmp_path):
    write_data(tmp_path / "release.dat", release_columns())
    write_op(tmp_path / "op.dat")
    assert "SIGNOFF_VDD" in failed(run("release", "release.dat", "op.dat", signoff_dir=tmp_path))


def test_release_short_sweep(tmp_path):
    columns = {name: values[:1000] for name, values in release_columns().items()}
    write_data(tmp_path / "release.dat", columns)
    write_op(tmp_path / "op.dat")
    failed(run("release", "release.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3"))


def test_release_missing_op(tmp_path):
    write_data(tmp_path / "release.dat", release_columns())
    failed(run("release", "release.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_VDD="3.3"))


def test_curves(tmp_path):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        write_data(tmp_path / corner / "release.dat", release_columns())
        write_op(tmp_path / corner / "op.dat")
    done = run("curves", tmp_path)
    assert done.returncode == 0, done.stderr
    assert "tt Icore %" in done.stdout and "ss_cold Icore %" in done.stdout
    assert not figures(done.stdout)


def test_curves_garbled_run(tmp_path):
    (tmp_path / "tt").mkdir()
    write_data(tmp_path / "tt" / "release.dat", release_columns())
    (tmp_path / "tt" / "op.dat").write_text(" vref_op icore_op\n 0.75 x\n")
    failed(run("curves", tmp_path))


def test_curves_nothing_there(tmp_path):
    failed(run("curves", tmp_path))


# R6: tempco

def tempco_columns(order=("temp-sweep", "vref")):
    """A parabola peaking at 30 C: 0.75 V there, 1 mV lower at -40 C."""
    temp = np.arange(-40.0, 106.0)
    return {"temp-sweep": temp, "vref": 0.75 - 1e-3 * ((temp - 30) / 70) ** 2}


def test_tempco_known_answer(tmp_path):
    columns = tempco_columns()
    write_data(tmp_path / "ratio.dat", columns)
    write_data(tmp_path / "op.dat", {"vdda": 3.3, "vref_op": float(np.interp(27, columns["temp-sweep"],
                                                                           columns["vref"]))})
    done = run("tempco", "ratio.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_TEMP="27")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    vref = columns["vref"]
    vref_27 = 0.75 - 1e-3 * (3 / 70) ** 2
    assert found["vref_27c_v"] == pytest.approx(vref_27, rel=1e-6)
    assert found["tc_ppm"] == pytest.approx((vref.max() - vref.min()) / (vref_27 * 145) * 1e6,
                                            rel=1e-5)
    assert found["span_mv"] == pytest.approx((vref[-1] - vref[0]) * 1e3, rel=1e-5)
    assert found["peak_c"] == 30


def test_tempco_files_swapped(tmp_path):
    write_data(tmp_path / "ratio.dat", tempco_columns())
    write_data(tmp_path / "op.dat", {"vdda": 3.3, "vref_op": 0.75})
    failed(run("tempco", "op.dat", "ratio.dat", signoff_dir=tmp_path, SIGNOFF_TEMP="27"))


def test_tempco_disagrees_with_op(tmp_path):
    write_data(tmp_path / "ratio.dat", tempco_columns())
    write_data(tmp_path / "op.dat", {"vdda": 3.3, "vref_op": 0.74})
    assert "operating point" in failed(run("tempco", "ratio.dat", "op.dat", signoff_dir=tmp_path,
                                           SIGNOFF_TEMP="27"))


def test_tempco_short_sweep(tmp_path):
    columns = {name: values[:100] for name, values in tempco_columns().items()}
    write_data(tmp_path / "ratio.dat", columns)
    write_data(tmp_path / "op.dat", {"vdda": 3.3, "vref_op": 0.75})
    failed(run("tempco", "ratio.dat", "op.dat", signoff_dir=tmp_path, SIGNOFF_TEMP="27"))


def test_usage():
    assert run().returncode != 0
    assert run("wake").returncode != 0
    assert run("sideways", "x").returncode != 0
