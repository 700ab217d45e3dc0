"""Tests of the model bench's fits and figures (benches/model.py) and of the Verilog-A model
itself (model/amroc.va, compiled with OpenVAF and run in ngspice)."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model  # noqa: E402


# dead time and settle

def settle_curve(t_dead, tau, final=0.75, t_event=10e-6, stop=90e-6, step=10e-9):
    t = np.arange(0.0, stop, step)
    v = np.where(t > t_event + t_dead, final * (1 - np.exp(-(t - t_event - t_dead) / tau)), 0.0)
    return t, v


def test_dead_time_of_a_known_settle():
    t, v = settle_curve(3e-6, 1e-6)
    # 10% of final is reached tau ln(1/0.9) after the dead time
    assert model.dead_time(t, v, 10e-6, 0.75) == pytest.approx(3e-6 + 1e-6 * math.log(1 / 0.9),
                                                               abs=20e-9)


def test_dead_time_takes_the_last_rise_through_ten_percent():
    t, v = settle_curve(5e-6, 1e-6)
    blip = (t > 11e-6) & (t < 11.5e-6)          # an early blip above 10% that falls back
    v = np.where(blip, 0.2, v)
    assert model.dead_time(t, v, 10e-6, 0.75) > 5e-6


def test_dead_time_fails_when_vref_never_rises():
    t = np.arange(0.0, 90e-6, 10e-9)
    with pytest.raises(model.BenchError):
        model.dead_time(t, np.zeros_like(t), 10e-6, 0.75)


def test_settle_tau_enters_the_band_at_the_wake_time():
    tau = model.settle_tau(14e-6, 3e-6)
    assert math.exp(-(14e-6 - 3e-6) / tau) == pytest.approx(0.005)
    with pytest.raises(model.BenchError):
        model.settle_tau(3e-6, 14e-6)            # swapped: the wake before the dead time


# fits

def test_fit_vref_recovers_known_coefficients():
    truth = {"v0": 0.7485, "a1": 1.2e-5, "a2": -4.1e-7, "b1": 1.5e-5}
    points = [(t, v, truth["v0"] + truth["a1"] * (t - 27) + truth["a2"] * (t - 27) ** 2
               + truth["b1"] * (v - 3.3)) for t in range(-40, 106, 15) for v in (2.0, 2.8, 3.6)]
    fitted = model.fit_vref(points)
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_fit_vref_needs_points():
    with pytest.raises(model.BenchError):
        model.fit_vref([(27, 3.3, 0.75)] * 3)


VTS_TRUTH = {"vts0": 0.6612, "vts1": -1.93e-3, "vts_c": -6.24, "vts_b": 1.5e-3}


def vts_points(truth=VTS_TRUTH, temps=range(-40, 106, 15), vdds=(2.0, 2.8, 3.6)):
    return [(t, v, model.vts_value(truth, t, v)) for t in temps for v in vdds]


def test_vts_value_is_the_datasheet_form():
    # at 27 C the curvature term is zero; at 105 C it is (k/q) 378.15 K ln(378.15 / 300.15)
    assert model.vts_value(VTS_TRUTH, 27.0) == pytest.approx(0.6612, abs=1e-12)
    g105 = 8.617333e-5 * 378.15 * math.log(378.15 / 300.15)
    assert model.vts_value(VTS_TRUTH, 105.0) == pytest.approx(
        0.6612 - 1.93e-3 * 78 - 6.24 * g105, abs=1e-9)


def test_fit_vts_recovers_known_coefficients():
    fitted = model.fit_vts(vts_points())
    for name, value in VTS_TRUTH.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)
    # a curvature of the other sign is told apart, not folded into the slope
    truth = dict(VTS_TRUTH, vts_c=6.24)
    assert model.fit_vts(vts_points(truth))["vts_c"] == pytest.approx(6.24, rel=1e-6)


def test_fit_vts_refuses_a_garbled_vts():
    points = vts_points()
    with pytest.raises(model.BenchError):
        model.fit_vts(points[:4])                          # too few points
    with pytest.raises(model.BenchError):
        model.fit_vts([(t, v, float("nan") if t == 50 else x) for t, v, x in points])
    with pytest.raises(model.BenchError):
        model.fit_vts([(t, v, 0.0) for t, v, _ in points])     # the leg off: VTS at zero
    with pytest.raises(model.BenchError):
        model.fit_vts([(t, v, 2 * x) for t, v, x in points])   # twice the VEB
    rising = dict(VTS_TRUTH, vts0=0.5, vts1=1.93e-3, vts_c=0.0)
    with pytest.raises(model.BenchError):
        model.fit_vts(vts_points(rising))                  # a swapped sign


def write_sweep(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(row) + "\n" for row in rows))


def sweep_rows(temps=range(-40, 106, 5)):
    return [[f"{t:g}", "0.75", "1.6e-05", f"{model.vts_value(VTS_TRUTH, t):.9g}"] for t in temps]


def test_read_sweep_takes_vts_with_the_other_columns(tmp_path):
    write_sweep(tmp_path / "s", ["temp-sweep", "vref", "idd", "vts"], sweep_rows())
    temp, vref, idd, vts = model.read_sweep(tmp_path / "s", -40.0, 105.0)
    assert len(temp) == 30 and vref[0] == 0.75 and idd[0] == 1.6e-5
    assert vts[0] == pytest.approx(model.vts_value(VTS_TRUTH, -40.0), abs=1e-9)


def test_read_sweep_fails_on_a_missing_or_garbled_vts(tmp_path):
    rows = sweep_rows()
    write_sweep(tmp_path / "s", ["temp-sweep", "vref", "idd"], [row[:3] for row in rows])
    with pytest.raises(measure.MeasureError, match="vts"):
        model.read_sweep(tmp_path / "s", -40.0, 105.0)
    rows[7][3] = "garbled"
    write_sweep(tmp_path / "s", ["temp-sweep", "vref", "idd", "vts"], rows)
    with pytest.raises(measure.MeasureError):
        model.read_sweep(tmp_path / "s", -40.0, 105.0)
    rows[7] = rows[7][:3]                                  # a row without its VTS
    write_sweep(tmp_path / "s", ["temp-sweep", "vref", "idd", "vts"], rows)
    with pytest.raises(measure.MeasureError):
        model.read_sweep(tmp_path / "s", -40.0, 105.0)
    write_sweep(tmp_path / "s", ["temp-sweep", "vref", "idd", "vts"], sweep_rows(range(-40, 60, 5)))
    with pytest.raises(model.BenchError):
        model.read_sweep(tmp_path / "s", -40.0, 105.0)    # stops short of 105 C


def test_fit_supply_recovers_its_terms():
    points = [(t, v, 15e-6 * (1 + 0.004 * (v - 2.0)) * (1 - 3e-4 * (t - 27)))
              for t in range(-40, 106, 15) for v in (2.0, 2.8, 3.6)]
    fitted = model.fit_supply(points)
    assert fitted["i0"] == pytest.approx(15e-6, rel=2e-3)
    assert fitted["g"] == pytest.approx(0.004, rel=0.05)
    assert fitted["kt"] == pytest.approx(-3e-4, rel=0.05)


def test_fit_supply_refuses_a_zero_current():
    with pytest.raises(model.BenchError):
        model.fit_supply([(27, 2.0, 15e-6), (60, 2.0, 0.0), (105, 3.6, 16e-6)])


def test_fit_pd_recovers_its_terms():
    temp = np.array([27.0, 40.0, 53.0, 66.0, 79.0, 92.0, 105.0])
    low = 30e-9 * np.exp(0.03 * (temp - 105))
    high = low * (1 + 0.01 * 1.6)
    fitted = model.fit_pd(temp, low, high, 2.0, 3.6)
    assert fitted["ipd0"] == pytest.approx(30e-9, rel=1e-6)
    assert fitted["kpd"] == pytest.approx(0.03, rel=1e-6)
    assert fitted["gpd"] == pytest.approx(0.01, rel=1e-6)


def test_fit_pd_refuses_a_negative_current():
    temp = np.array([27.0, 66.0, 105.0])
    with pytest.raises(model.BenchError):
        model.fit_pd(temp, np.array([1e-9, -1e-9, 3e-8]), np.array([1e-9, 1e-9, 3e-8]), 2.0, 3.6)


def test_start_supply_of_a_slow_ramp():
    t = np.linspace(0, 1.07e-3, 10701)
    vdda = np.minimum(t / 1e-3, 1.0) * 3.3
    vref = np.clip((vdda - 1.0) / 0.6, 0, 1) * 0.75      # reaches its final value at 1.6 V
    assert model.start_supply(t, vref, vdda, 0.75) == pytest.approx(1.6 - 0.005 * 0.6, abs=2e-3)


def test_start_supply_fails_on_a_flat_trace():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(model.BenchError):
        model.start_supply(t, np.full_like(t, 0.75), t * 3.3e3, 0.75)


def test_start_time_of_each_mode():
    t = np.linspace(0, 71e-6, 7101)
    vdda = np.minimum(t / 1e-6, 1.0) * 3.3
    assert model.start_time("pd", t, vdda, 1.65) == 10e-6
    assert model.start_time("ramp_1us", t, vdda, 1.65) == pytest.approx(0.5e-6, abs=1e-8)
    with pytest.raises(model.BenchError):
        model.start_time("ramp_1us", t, vdda, 3.5)


def wake_runs(pd_dead, ramp_dead, tau=1e-6):
    """A wake from PD (event 10 us) and a 1 us ramp whose settle starts ramp_dead after VDDA
    passes 1.65 V (0.5 us)."""
    t = np.arange(0.0, 90e-6, 10e-9)
    pd_v = np.where(t > 10e-6 + pd_dead, 0.75 * (1 - np.exp(-(t - 10e-6 - pd_dead) / tau)), 0.0)
    ramp_v = np.where(t > 0.5e-6 + ramp_dead,
                      0.75 * (1 - np.exp(-(t - 0.5e-6 - ramp_dead) / tau)), 0.0)
    return {"pd": (t, pd_v, np.full_like(t, 3.3)),
            "ramp_1us": (t, ramp_v, np.minimum(t / 1e-6, 1.0) * 3.3)}


@pytest.mark.parametrize("pd_dead, ramp_dead", [(3e-6, 6e-6), (6e-6, 3e-6)])
def test_fit_wake_takes_the_slower_mode_in_either_order(pd_dead, ramp_dead):
    fitted = model.fit_wake(wake_runs(pd_dead, ramp_dead), 1.65)
    slow = max(pd_dead, ramp_dead)
    assert fitted["t_dead"] == pytest.approx(slow + 1e-6 * math.log(1 / 0.9), abs=30e-9)
    # the settle from t_dead reaches the 0.5% band when the slower mode does
    assert fitted["t_dead"] + fitted["tau"] * math.log(200) == pytest.approx(
        slow + 1e-6 * math.log(200), abs=30e-9)


# comparison

def test_largest_difference_picks_the_worst_in_either_order():
    temp = np.array([-35.0, 0.0, 50.0])
    reference = {2.4: (temp, np.array([0.748, 0.749, 0.750])),
                 3.3: (temp, np.array([0.748, 0.749, 0.750]))}
    near = (temp, np.array([0.748, 0.7491, 0.750]))
    far = (temp, np.array([0.748, 0.749, 0.7503]))
    for other in ({2.4: near, 3.3: far}, {2.4: far, 3.3: near}):
        difference, vdd, t0 = model.largest_difference(reference, other)
        assert difference == pytest.approx(0.3e-3)
        assert vdd == (3.3 if other[3.3] is far else 2.4) and t0 == 50.0


def test_largest_difference_needs_every_supply():
    temp = np.array([0.0, 50.0])
    with pytest.raises(model.BenchError):
        model.largest_difference({2.4: (temp, temp)}, {3.3: (temp, temp)})


def test_check_points_leave_out_the_fit_temperatures():
    temp = np.arange(-40.0, 106.0, 5.0)
    kept, _ = model.check_points(temp, temp, model.fit_temps())
    assert -40.0 not in kept and 105.0 not in kept and -25.0 not in kept
    assert -35.0 in kept and 100.0 in kept
    assert len(kept) == len(temp) - len(model.fit_temps())


# decks and the environment

def test_a_field_left_unfilled_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(model.BenchError):
        model.write_deck("wake.sp", "x.sp", {"HEADER": "h.spice"})


def module_ports():
    """The Verilog-A module's ports, in order, with VSSA as the benches' ground."""
    text = (ROOT / "model" / "amroc.va").read_text()
    start = text.index("module amroc(") + len("module amroc(")
    ports = [name.strip() for name in text[start:text.index(")", start)].split(",")]
    return ["0" if name == "VSSA" else name for name in ports]


def test_model_and_transistor_lines_follow_the_module_ports(monkeypatch):
    assert module_ports() == ["VDDA", "0", "PD", "VREF", "RDY", "VTS",
                              "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
    line = model.model({"v0": 0.75}).splitlines()[-1].split()
    assert line[0] == "NDUT" and line[1:-1] == module_ports() and line[-1] == "amroc_fit"
    monkeypatch.setenv("SIGNOFF_NETLIST", "core.spice")
    line = model.transistors().splitlines()[-1].split()
    assert line[1:-1] == module_ports()


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.BenchError):
        model.environment()


def test_a_failed_ngspice_run_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nV1 a 0 1\nR1 a 0 nosuchvalue\n.control\nop\n.endc\n.end\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with pytest.raises(model.BenchError):
        model.run(deck)


# the Verilog-A model itself

MODEL_DECK = """amroc model test
.model amx amroc v0=0.75 a1=1e-5 a2=-4e-7 b1=1e-5 v_start=1.6 t_dead=3u tau=1u
+ i0=15u g=0.004 kt=0 ipd0=30n kpd=0.03 gpd=0 vts0=0.6612 vts1=-1.93e-3 vts_c=-6.24
VDD VDDA 0 dc 0 pwl(0 0 1u 3.3)
VPD PDSRC 0 pwl(0 0 40u 0 40.01u 3.3 60u 3.3 60.01u 0)
RPD PDSRC PD 1k
NX VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amx
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
CL VREF 0 5p
CRDY RDY 0 50f
CTS VTS 0 0.1p
.control
pre_osdi {osdi}
set num_threads=1
op
print v(vref) i(vdd) v(rdy) v(vts)
alter VDD dc=3.3
op
print v(vref) i(vdd) v(rdy) v(vts)
tran 20n 100u 0 50n
meas tran t10 when v(vref)=0.075 rise=1
meas tran t10b when v(vref)=0.075 rise=2
meas tran trdy when v(rdy)=1.65 rise=1
meas tran trdyb when v(rdy)=1.65 rise=2
meas tran tpdrdy when v(rdy)=1.65 fall=1
meas tran rdypd max v(rdy) from=41u to=60u
meas tran v30 find v(vref) at=30u
meas tran i30 find i(vdd) at=30u
meas tran i55 find i(vdd) at=55u
meas tran vts2 find v(vts) at=2u
meas tran vts30 find v(vts) at=30u
meas tran vts55 find v(vts) at=55u
meas tran vts62 find v(vts) at=62u
meas tran vts80 find v(vts) at=80u
.endc
.end
"""


def run_model_deck(folder, deck):
    """Compile model/amroc.va into folder, run deck (its {osdi} filled) in ngspice; its stdout."""
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    osdi = folder / "amroc.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "amroc.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / "t.sp").write_text(deck.replace("{osdi}", str(osdi)))
    return subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True,
                          check=True).stdout


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    stdout = run_model_deck(tmp_path_factory.mktemp("va"), MODEL_DECK)
    values = {}
    for line in stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=":
            values.setdefault(words[0], []).append(float(words[2]))
    return values


def test_model_gives_no_reference_and_no_current_without_supply(model_run):
    # the first operating point is at VDDA = 0 (finding C3)
    assert model_run["v(vref)"][0] == pytest.approx(0.0, abs=1e-9)
    assert model_run["i(vdd)"][0] == pytest.approx(0.0, abs=1e-15)


def test_model_is_settled_at_a_powered_operating_point(model_run):
    assert model_run["v(vref)"][1] == pytest.approx(0.75, abs=1e-6)
    assert -model_run["i(vdd)"][1] == pytest.approx(15e-6 * (1 + 0.004 * 1.3), rel=1e-4)


def test_model_wakes_after_its_dead_time(model_run):
    # VDDA passes v_start at 1.6/3.3 us; 10% comes tau ln(1/0.9) after the dead time
    expected = 1.6 / 3.3 * 1e-6 + 3e-6 + 1e-6 * math.log(1 / 0.9)
    assert model_run["t10"][0] == pytest.approx(expected, abs=0.1e-6)
    # and again after the PD pulse, counted afresh from PD's fall at 60 us
    assert model_run["t10b"][0] == pytest.approx(60.01e-6 + 3e-6 + 1e-6 * math.log(1 / 0.9),
                                                 abs=0.1e-6)
    assert model_run["v30"][0] == pytest.approx(0.75, abs=1e-4)


def test_model_rdy_follows_its_own_settle(model_run):
    # low at VDDA = 0, VDDA at a powered operating point
    assert model_run["v(rdy)"][0] == pytest.approx(0.0, abs=1e-9)
    assert model_run["v(rdy)"][1] == pytest.approx(3.3, abs=1e-3)
    # high once VREF is within 0.5% of its target, tau ln(200) after the dead time, not at 10%
    settle = 3e-6 + 1e-6 * math.log(1 / 0.005)
    assert model_run["trdy"][0] == pytest.approx(1.6 / 3.3 * 1e-6 + settle, abs=0.1e-6)
    # down at once when PD rises at 40 us, low through PD, up again after the next wake
    assert model_run["tpdrdy"][0] == pytest.approx(40.0e-6, abs=0.05e-6)
    assert model_run["rdypd"][0] < 0.01
    assert model_run["trdyb"][0] == pytest.approx(60.01e-6 + settle, abs=0.1e-6)


def test_model_draws_the_power_down_current_in_pd(model_run):
    assert -model_run["i30"][0] == pytest.approx(15e-6 * (1 + 0.004 * 1.3), rel=1e-3)
    assert -model_run["i55"][0] == pytest.approx(30e-9 * math.exp(0.03 * (27 - 105)), rel=1e-3)


def test_model_vts_follows_the_wake_state(model_run):
    # none without supply; vts0 at a powered operating point at 27 C, where g(T) is zero
    assert model_run["v(vts)"][0] == pytest.approx(0.0, abs=1e-9)
    assert model_run["v(vts)"][1] == pytest.approx(0.6612, abs=1e-6)
    # none in the dead time after the ramp (it ends at 3.5 us) and after PD's fall at 60 us
    assert model_run["vts2"][0] == pytest.approx(0.0, abs=1e-3)
    assert model_run["vts62"][0] == pytest.approx(0.0, abs=1e-3)
    # vts0 awake, none in PD
    assert model_run["vts30"][0] == pytest.approx(0.6612, abs=1e-5)
    assert model_run["vts55"][0] == pytest.approx(0.0, abs=1e-5)
    assert model_run["vts80"][0] == pytest.approx(0.6612, abs=1e-5)


VTS_DECK = """amroc model VTS test
.model amx amroc vts0=0.6612 vts1=-1.93e-3 vts_c=-6.24 v_start=1.6
VDD VDDA 0 3.3
VPD PD 0 0
VT3 TRIM3 0 3.3
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0
NX VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amx
RL VTS 0 {load}
.control
pre_osdi {osdi}
set num_threads=1
dc temp -40 105 72.5
let vts = v(VTS)
print vts[0] vts[1] vts[2]
.endc
.end
"""


@pytest.mark.parametrize("load, share", [("1e12", 1.0), ("50k", 0.5)])
def test_model_vts_over_temperature_through_its_source_resistance(tmp_path, load, share):
    stdout = run_model_deck(tmp_path, VTS_DECK.replace("{load}", load))
    vts = [float(line.split("=")[1]) for line in stdout.splitlines()
           if line.startswith("vts[")]
    # the datasheet's form at -40, 32.5 and 105 C; 50 kohm of load takes half (r_vts = 50 kohm)
    expected = [share * model.vts_value(VTS_TRUTH, t) for t in (-40.0, 32.5, 105.0)]
    assert vts == pytest.approx(expected, abs=1e-6)
    assert vts[0] > vts[2]


TRIM_DECK = """amroc model trim test
.model amx amroc v0=0.75 a1=0 a2=0 b1=0 v_start=1.6 t_dead=3u tau=1u trim_step=0.01
VDD VDDA 0 3.3
VPD PD 0 0
VT3 TRIM3 0 0
VT2 TRIM2 0 0
VT1 TRIM1 0 0
VT0 TRIM0 0 0
NX VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amx
.control
pre_osdi {osdi}
set num_threads=1
op
print v(vref)
alter VT3 dc=3.3
op
print v(vref)
alter VT2 dc=3.3
alter VT1 dc=3.3
alter VT0 dc=3.3
op
print v(vref)
alter VT3 dc=1.55
op
print v(vref)
alter VT3 dc=1.75
op
print v(vref)
.endc
.end
"""


def test_model_trim_code_moves_vref_by_its_step(tmp_path):
    stdout = run_model_deck(tmp_path, TRIM_DECK)
    vref = [float(line.split("=")[1]) for line in stdout.splitlines()
            if line.startswith("v(vref)")]
    # codes 0000, 1000, 1111, then TRIM3 just under and just over VDDA/2 (codes 0111 and 1111)
    assert vref == pytest.approx([0.81, 0.75, 0.6975, 0.7575, 0.6975], abs=1e-5)


# RDY's time in the model bench

def rdy_wave(rise_at, t_end=20e-6, vdd=3.3):
    t = np.linspace(0, t_end, 2001)
    return t, np.where(t >= rise_at, vdd, 0.0), np.full_like(t, vdd)


def test_rdy_time_of_a_known_edge():
    t, rdy, vdda = rdy_wave(12e-6)
    assert model.rdy_time(t, rdy, vdda, 10e-6) == pytest.approx(2e-6, abs=0.02e-6)
    t, rdy, vdda = rdy_wave(6e-6)
    assert model.rdy_time(t, rdy, vdda, 10e-6) == pytest.approx(-4e-6, abs=0.02e-6)


def test_rdy_time_takes_the_first_rise_not_a_fall():
    t, rdy, vdda = rdy_wave(5e-6)
    rdy[(t > 8e-6) & (t < 9e-6)] = 0.0                 # a drop, and a second rise at 9 us
    assert model.rdy_time(t, rdy, vdda, 0.0) == pytest.approx(5e-6, abs=0.02e-6)
    falling = 3.3 - rdy_wave(5e-6)[1]
    with pytest.raises(model.BenchError):
        model.rdy_time(t, falling, vdda, 0.0)          # high from the start, then falls


def test_rdy_time_ignores_rdy_below_one_volt_of_supply():
    t = np.linspace(0, 20e-6, 2001)
    vdda = np.minimum(t / 10e-6, 1.0) * 2.0            # ramp to 2.0 V in 10 us
    rdy = vdda.copy()                                  # RDY follows VDDA from zero
    rdy[t < 15e-6] = np.minimum(rdy[t < 15e-6], 0.4)   # up to 0.4 V until its rise at 15 us
    assert model.rdy_time(t, rdy, vdda, 10e-6) == pytest.approx(5e-6, abs=0.02e-6)


def test_rdy_time_fails_when_rdy_never_rises():
    t, rdy, vdda = rdy_wave(30e-6)
    with pytest.raises(model.BenchError):
        model.rdy_time(t, rdy, vdda, 0.0)


# trim codes in the model bench

def test_fit_trim_gives_the_step_of_a_known_table():
    vrefs = {code: 0.75 * (1 + (8 - code) * 0.003) for code in (0, 7, 8, 15)}
    assert model.fit_trim(vrefs)["trim_step"] == pytest.approx(0.003, rel=1e-9)


def test_fit_trim_refuses_a_reversed_table_and_a_missing_code():
    vrefs = {code: 0.75 * (1 - (8 - code) * 0.003) for code in (0, 8, 15)}
    with pytest.raises(model.BenchError):
        model.fit_trim(vrefs)
    with pytest.raises(model.BenchError):
        model.fit_trim({0: 0.77, 8: 0.75})


def test_trim_codes_reads_every_code_once():
    log = "junk\ncode 0 vref 0.768\ncode 8 vref 0.750\ncode 15 vref 0.7336\n"
    assert model.trim_codes(log, [0, 8, 15], "t") == {0: 0.768, 8: 0.75, 15: 0.7336}
    with pytest.raises(model.BenchError):
        model.trim_codes(log, [0, 7, 8, 15], "t")
    with pytest.raises(model.BenchError):
        model.trim_codes(log + "code 8 vref 0.750\n", [0, 8, 15], "t")
    with pytest.raises(model.BenchError):
        model.trim_codes(log.replace("0.750", "0.01"), [0, 8, 15], "t")
