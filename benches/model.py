#!/usr/bin/env python3
"""amroc model bench: fit the Verilog-A model (model/amroc.va) to the transistors at one corner,
then simulate the model on a grid that the fit did not use and compare.

A command bench of signoff/amroc.toml (cell amroc_core): it runs once for each corner, in
$SIGNOFF_DIR, with the corner's kit header $SIGNOFF_HEADER and netlist $SIGNOFF_NETLIST.

  transistors  VREF, VTS and supply current over -40..105 C at the fit and check supplies; the
               power-down current over temperature at 2.0 and 3.6 V; the wakes from PD and
               after VDDA ramps of 1 us and 1 ms (the sign-off benches' sources and load)
  trim         VREF at 27 C and the corner's supply at the codes 0000, 0111, 1000 and 1111
  fit          V0, a1, a2, b1 by least squares on the fit grid; vts0, vts1, vts_c, vts_b of VTS on
               the same grid (r_vts is not fitted); I0, g, kt; I_PD; the start-up supply
               from the 1 ms ramp; the dead time and tau from the wakes from PD and after
               the 1 us ramp; trim_step from the codes 0000 and 1111
  model        the same runs on the compiled model (build/model/amroc.osdi, `make model`)

It prints err_mv (the largest VREF difference on the check grid), the model's own vref27_v and
tc_ppm at the corner's supply, vts_err_mv (the largest VTS difference on the check grid) and the
model's own vts27_v at the corner's supply, the wake times of both for the three modes and their
RDY times (from the event to RDY's first rise through VDDA/2 with VDDA at 1 V or more; before the
end of the 1 ms ramp it is negative, since both settle during the ramp), the model's VREF error at
the dead time plus one time constant (from PD and after the 1 us ramp), the trim codes' largest
VREF difference (err_trim_mv; code 0111 is not in the fit), and the fitted parameters (fit_*), as
`name = value`. It exits non-zero when a simulation or a figure fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402  (the sign-off benches' settling and tempco arithmetic)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "amroc.osdi"
SOURCE = ROOT / "model" / "amroc.va"

FIT_VDDS = [2.0, 2.8, 3.6]               # V: supplies of the fit
CHECK_VDDS = [2.4, 3.3]                  # V: supplies of the comparison, none of the fit's
AWAKE_TEMPS = "-40 105 5"                # C: each sweep, -40 to 105 C in 5 C steps
FIT_TEMP_STEP = 15.0                     # C: the fit takes -40, -25, ... 95 and 105 C; the
                                         # comparison the sweep's other temperatures
PD_VDDS = [2.0, 3.6]
PD_TEMPS = "27 105 13"                   # C: the power-down current is fitted from 27 C up
VREF_WORKING = (0.6, 0.9)                # V: an operating point outside is not the working state
VTS_WORKING = (0.3, 1.0)                 # V: VTS outside, over -40..105 C awake, is not the VEB
DEAD_LEVEL = 0.10                        # the dead time ends at 10% of final VREF
RDY_VDDA_MIN = 1.0                       # V: RDY's rise counts only from this supply up
WAKE_FIT = ("pd", "ramp_1us")            # the modes whose wakes set t_dead and tau
START_BAND = measure.BAND                # the start-up supply: VREF within 0.5% of final
RUN_LIMIT = 1800                         # s, one ngspice run

MODES = {
    # name: (event s, sources, transient, text)
    "pd": (10e-6, ["VDD VDDA 0 {vdd}",
                   "VPD PDSRC 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)"],
           "tran 20n 90u", "supply settled, PD falls at 10 us through 1 kohm with a 10 ns edge"),
    "ramp_1us": (1e-6, ["VDD VDDA 0 pwl(0 0 1u {vdd})", "VPD PDSRC 0 0"],
                 "tran 20n 71u 0 50n", "VDDA from zero to its corner value in 1 us, PD low"),
    "ramp_1ms": (1e-3, ["VDD VDDA 0 pwl(0 0 1m {vdd})", "VPD PDSRC 0 0"],
                 "tran 100n 1.07m 0 1u", "VDDA from zero to its corner value in 1 ms, PD low"),
}

FATAL = re.compile(r"error|abort|fail|timestep too small|not available|could not find|singular",
                   re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping failed|source stepping failed|"
                       r"warning: can't find the initialization file", re.IGNORECASE)
OP_LINE = re.compile(r"^op vdd (\S+) vref (\S+)\s*$", re.MULTILINE)
CODE_LINE = re.compile(r"^code (\d+) vref (\S+)\s*$", re.MULTILINE)
TRIM_CODES = [0, 7, 8, 15]               # the fit takes 0 and 15 against 8; 7 is checked
TRIM_TEMP = 27.0                         # C, the test procedure's temperature


class BenchError(Exception):
    """A simulation that failed, or a figure that cannot be computed."""


def fit_temps():
    return list(np.arange(-40.0, 100.0, FIT_TEMP_STEP)) + [105.0]


# decks and runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def transistors():
    """The macro's transistors: the corner's netlist and the top level above amroc_core."""
    return "\n".join([f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {ROOT / 'cells' / 'amroc.spice'}",
                      "XDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amroc"])


def model(params):
    card = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return "\n".join([f".model amroc_fit amroc {card}",
                      "NDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amroc_fit"])


def write_deck(template, name, fields, folder=DECKS):
    text = (folder / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if "@" in re.sub(r"^\*.*$", "", text, flags=re.MULTILINE):
        raise BenchError(f"{template}: a field is left unfilled")
    path = Path(os.environ["SIGNOFF_DIR"]) / name
    path.write_text(text)
    return path


def run(deck, fatal_lines=FATAL, recovered_lines=RECOVERED):
    """One ngspice run in the bench's folder; its log. Fails on any error line."""
    folder = deck.parent
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran over {RUN_LIMIT} s") from None
    log = done.stdout + done.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {done.returncode} (see {deck.stem}.log)")
    fatal = [line for line in log.splitlines()
             if fatal_lines.search(line) and not recovered_lines.search(line)]
    if fatal:
        raise BenchError(f"{deck.name}: {fatal[0].strip()}")
    return log


def pre(is_model):
    return f"pre_osdi {OSDI}" if is_model else ""


def dc_sweeps(circuit, is_model, vdds, pd, tag, temps):
    """{vdd: (temperature, vref, idd, vts)} from one run; the operating points must be working."""
    vdd_text = " ".join(f"{vdd:g}" for vdd in vdds)
    deck = write_deck("dc.sp", f"{tag}.sp", {
        "HEADER": os.environ["SIGNOFF_HEADER"], "CIRCUIT": circuit, "PRE": pre(is_model),
        "VDDS": vdd_text, "PD": "$vdd" if pd else "0", "OUT": tag, "TEMPS": temps})
    log = run(deck)
    ops = {float(vdd): float(vref) for vdd, vref in OP_LINE.findall(log)}
    if sorted(ops) != sorted(vdds):
        raise BenchError(f"{tag}: operating points printed for {sorted(ops)}, expected {vdds}")
    if not pd:
        for vdd, vref in ops.items():
            if not VREF_WORKING[0] <= vref <= VREF_WORKING[1]:
                raise BenchError(f"{tag}: operating point at {vdd:g} V has VREF {vref:g} V, "
                                 "not the working state")
    low, high = (float(x) for x in temps.split()[:2])
    return {vdd: read_sweep(Path(os.environ["SIGNOFF_DIR"]) / f"{tag}_{vdd:g}", low, high)
            for vdd in vdds}


def read_sweep(path, low, high):
    """(temperature, vref, idd, vts) of one temperature sweep's wrdata file, which must cover
    low to high C and carry every column."""
    columns = measure.read_columns(path)
    temp, vref, idd, vts = measure.sorted_sweep(measure.column(columns, "temp-sweep"),
                                                measure.column(columns, "vref"),
                                                measure.column(columns, "idd"),
                                                measure.column(columns, "vts"))
    if not measure._covers(temp, low, high):
        raise BenchError(f"{Path(path).name}: the sweep does not cover {low:g} to {high:g} C")
    return temp, vref, idd, vts


def trim_run(circuit, is_model, vdd, tag, codes=TRIM_CODES):
    """{code: VREF} at TRIM_TEMP, each code's bits driven through 1 kohm."""
    lines = []
    for code in codes:
        for bit in range(4):
            level = f"{vdd:g}" if code >> bit & 1 else "0"
            lines.append(f"alter VT{bit} dc = {level}")
        lines += [f"dc temp {TRIM_TEMP:g} {TRIM_TEMP:g} 1", "let vref = v(VREF)",
                  f'echo "code {code} vref $&vref"']
    deck = write_deck("trim.sp", f"{tag}.sp", {
        "HEADER": os.environ["SIGNOFF_HEADER"], "CIRCUIT": circuit, "PRE": pre(is_model),
        "VDD": f"{vdd:g}", "CODES": "\n".join(lines)})
    return trim_codes(run(deck), codes, tag)


def trim_codes(log, codes, tag):
    """{code: VREF} from a trim run's log; every code once, each in the working range."""
    found = {}
    for code, vref in CODE_LINE.findall(log):
        if int(code) in found:
            raise BenchError(f"{tag}: code {code} printed twice")
        found[int(code)] = float(vref)
    if sorted(found) != sorted(codes):
        raise BenchError(f"{tag}: codes printed {sorted(found)}, expected {sorted(codes)}")
    for code, vref in found.items():
        if not VREF_WORKING[0] <= vref <= VREF_WORKING[1]:
            raise BenchError(f"{tag}: code {code} gives VREF {vref:g} V, not the working state")
    return found


def fit_trim(vrefs):
    """trim_step of VREF(code) = VREF(1000) (1 + (8 - code) trim_step), from codes 0 and 15."""
    for code in (0, 8, 15):
        if code not in vrefs:
            raise BenchError(f"no VREF at code {code} to fit the trim step")
    step = (vrefs[0] - vrefs[15]) / (15.0 * vrefs[8])
    if step <= 0:
        raise BenchError(f"VREF at code 0 ({vrefs[0]:g} V) is not above code 15 ({vrefs[15]:g} V)")
    return {"trim_step": float(step)}


def wake_run(circuit, is_model, mode, vdd, tag):
    """(time, vref, vdda, rdy) of one wake."""
    event, sources, tran, text = MODES[mode]
    deck = write_deck("wake.sp", f"{tag}.sp", {
        "HEADER": os.environ["SIGNOFF_HEADER"], "CIRCUIT": circuit, "PRE": pre(is_model),
        "MODE_TEXT": text, "SOURCES": "\n".join(line.format(vdd=f"{vdd:g}") for line in sources),
        "TRAN": tran, "OUT": f"{tag}.dat"})
    run(deck)
    columns = measure.read_columns(Path(os.environ["SIGNOFF_DIR"]) / f"{tag}.dat")
    time = measure.increasing_time(measure.column(columns, next(iter(columns))))
    return (time, measure.column(columns, "vref"), measure.column(columns, "vdda"),
            measure.column(columns, "rdy"))


# figures and fits (pure functions, tested in tests/test_model.py)

def final_value(t, v):
    """VREF's final value: its average over the last 2 us, as the sign-off benches take it."""
    return measure.time_average(t, v, t[-1] - measure.FINAL_WINDOW, t[-1])


def dead_time(t, v, t_event, final, level=DEAD_LEVEL):
    """Time from the event to VREF's last rise through level * final (s)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    after = t >= t_event
    t, v = t[after], v[after]
    mark = level * final
    if v[-1] <= mark:
        raise BenchError(f"VREF ends at {v[-1]:g} V, below {level:g} of its final value")
    below = np.flatnonzero(v <= mark)
    if len(below) == 0:
        return 0.0
    i = below[-1]
    return float(t[i] + (mark - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]) - t_event)


def rdy_time(t, rdy, vdda, t_event, vdda_min=RDY_VDDA_MIN):
    """RDY's first rise through VDDA/2 while VDDA >= vdda_min, from t_event (s; negative when
    RDY rises before the event)."""
    t, rdy, vdda = (np.asarray(x, dtype=float) for x in (t, rdy, vdda))
    high = (rdy > vdda / 2) & (vdda >= vdda_min)
    if high[0]:
        raise BenchError("RDY is high at the start of the run")
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if len(rises) == 0:
        raise BenchError("RDY never rises")
    i = rises[0]
    a, b = rdy[i] - vdda[i] / 2, rdy[i + 1] - vdda[i + 1] / 2
    crossing = t[i] + (t[i + 1] - t[i]) * (-a / (b - a) if b != a else 1.0)
    return float(crossing) - t_event


def start_time(mode, t, vdda, v_start):
    """When the model's dead time starts: at PD's fall, or when a ramp passes v_start (s)."""
    event = MODES[mode][0]
    if mode == "pd":
        return event
    before = np.asarray(t) <= event
    if not vdda[before][-1] >= v_start:
        raise BenchError(f"{mode}: VDDA never reaches v_start = {v_start:g} V")
    ramp, times = measure.sorted_sweep(np.asarray(vdda)[before], np.asarray(t)[before])
    return measure.interpolate(ramp, times, v_start)


def fit_wake(runs, v_start, band=measure.BAND):
    """t_dead and tau from the transistors' wakes {mode: (t, vref, vdda)}, each mode timed from
    its own start (start_time). The dead time is the longest time to 10% of final; tau makes the
    settle from it enter the band when the slowest mode does, so the model reports VREF valid
    no earlier than the transistors in any of these modes."""
    deads, wakes_ = [], []
    for mode, (t, vref, vdda) in runs.items():
        event, start = MODES[mode][0], start_time(mode, t, vdda, v_start)
        final = final_value(t, vref)
        deads.append(dead_time(t, vref, event, final) + event - start)
        wakes_.append(measure.settle(t, vref, event, final) + event - start)
    t_dead = max(max(deads), 0.0)
    return {"t_dead": t_dead, "tau": settle_tau(max(wakes_), t_dead, band)}


def settle_tau(t_wake, t_dead, band=measure.BAND):
    """Time constant of a settle from zero at t_dead that enters the band at t_wake (s)."""
    if t_wake <= t_dead:
        raise BenchError(f"wake time {t_wake:g} s is not after the dead time {t_dead:g} s")
    return (t_wake - t_dead) / np.log(1.0 / band)


def fit_vref(points):
    """V0, a1, a2, b1 of V0 + a1 dT + a2 dT^2 + b1 (VDDA - 3.3) by least squares over
    (temperature C, vdda V, vref V) points."""
    points = np.asarray(points, dtype=float)
    if len(points) < 8:
        raise BenchError(f"{len(points)} points to fit VREF, need 8")
    dt = points[:, 0] - measure.TEMP_NOMINAL
    design = np.column_stack([np.ones_like(dt), dt, dt * dt, points[:, 1] - 3.3])
    (v0, a1, a2, b1), *_ = np.linalg.lstsq(design, points[:, 2], rcond=None)
    return {"v0": v0, "a1": a1, "a2": a2, "b1": b1}


def fit_vts(points):
    """vts0, vts1, vts_c, vts_b of vts0 + vts1 dT + vts_c g(T) + vts_b (VDDA - 3.3) by least
    squares over (temperature C, vdda V, vts V) points, g(T) the datasheet's curvature term
    (measure.vts_curvature_term). VTS must be the VEB, inside VTS_WORKING, and fall with
    temperature."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or len(points) < 6 or len(set(points[:, 0])) < 4 or len(set(points[:, 1])) < 2:
        raise BenchError(f"{len(points)} points to fit VTS, need 6 at 4 temperatures and 2 supplies")
    if not np.all(np.isfinite(points)):
        raise BenchError("a VTS to fit is not a number")
    vts = points[:, 2]
    if np.any(vts < VTS_WORKING[0]) or np.any(vts > VTS_WORKING[1]):
        raise BenchError(f"VTS from {vts.min():g} to {vts.max():g} V, outside "
                         f"{VTS_WORKING[0]:g} to {VTS_WORKING[1]:g} V: not the pnp's VEB")
    dt = points[:, 0] - measure.TEMP_NOMINAL
    design = np.column_stack([np.ones_like(dt), dt, measure.vts_curvature_term(points[:, 0]),
                              points[:, 1] - 3.3])
    (vts0, vts1, vts_c, vts_b), *_ = np.linalg.lstsq(design, vts, rcond=None)
    if not vts1 < 0:
        raise BenchError(f"VTS rises with temperature (vts1 = {vts1 * 1e3:.4g} mV/C)")
    return {"vts0": float(vts0), "vts1": float(vts1), "vts_c": float(vts_c), "vts_b": float(vts_b)}


def vts_value(params, temp, vdda=3.3):
    """The model's VTS awake at temperature(s) temp (C) and supply vdda (V) from its fitted
    parameters."""
    temp = np.asarray(temp, dtype=float)
    return (params["vts0"] + params["vts1"] * (temp - measure.TEMP_NOMINAL)
            + params["vts_c"] * measure.vts_curvature_term(temp)
            + params.get("vts_b", 0.0) * (vdda - 3.3))


def fit_supply(points):
    """I0, g, kt of I0 (1 + g (VDDA - 2.0)) (1 + kt dT) over (temperature C, vdda V, idd A)
    points: least squares on log I, the product's terms taken to first order."""
    points = np.asarray(points, dtype=float)
    if np.any(points[:, 2] <= 0):
        raise BenchError("a supply current to fit is not positive")
    dt = points[:, 0] - measure.TEMP_NOMINAL
    design = np.column_stack([np.ones_like(dt), points[:, 1] - 2.0, dt])
    (c0, c1, c2), *_ = np.linalg.lstsq(design, np.log(points[:, 2]), rcond=None)
    return {"i0": float(np.exp(c0)), "g": float(np.expm1(c1)), "kt": float(np.expm1(c2))}


def fit_pd(temp, ipd_low, ipd_high, vdd_low, vdd_high):
    """ipd0 (at 105 C and vdd_low), kpd and gpd of ipd0 exp(kpd (T - 105)) (1 + gpd (V - 2.0))."""
    temp, ipd_low = np.asarray(temp, dtype=float), np.asarray(ipd_low, dtype=float)
    if len(temp) < 3 or np.any(ipd_low <= 0):
        raise BenchError("the power-down current to fit is not positive at 3 temperatures")
    kpd, _ = np.polyfit(temp - 105.0, np.log(ipd_low), 1)
    at_low = measure.interpolate(temp, ipd_low, 105.0)
    at_high = measure.interpolate(temp, ipd_high, 105.0)
    gpd = (at_high / at_low - 1.0) / (vdd_high - vdd_low)
    ipd0 = at_low / (1.0 + gpd * (vdd_low - 2.0))
    return {"ipd0": float(ipd0), "kpd": float(kpd), "gpd": float(gpd)}


def start_supply(t, vref, vdda, final, band=START_BAND):
    """VDDA at which VREF last enters final +- band * final during a slow ramp (V)."""
    t, vref, vdda = (np.asarray(x, dtype=float) for x in (t, vref, vdda))
    outside = np.flatnonzero(np.abs(vref - final) > band * final)
    if len(outside) == 0:
        raise BenchError("VREF is inside its band from the start of the ramp")
    last = outside[-1]
    if last == len(t) - 1:
        raise BenchError("VREF never settles in the ramp")
    return float(vdda[last + 1])


def largest_difference(reference, other):
    """Largest |other - reference| over matching {vdd: (temp, value)} grids (VREF or VTS), with
    where."""
    worst = (-1.0, None, None)
    for vdd, (temp, vref) in reference.items():
        if vdd not in other:
            raise BenchError(f"no model sweep at {vdd:g} V")
        m_temp, m_vref = other[vdd]
        for t0, v0 in zip(temp, vref):
            difference = abs(measure.interpolate(m_temp, m_vref, t0) - v0)
            if difference > worst[0]:
                worst = (difference, vdd, t0)
    if worst[1] is None:
        raise BenchError("no point to compare")
    return worst


def check_points(temp, value, fit_set):
    """The sweep's points (VREF or VTS) at temperatures that the fit did not use."""
    keep = [i for i, t0 in enumerate(temp) if min(abs(t0 - f) for f in fit_set) > 0.1]
    return np.asarray(temp)[keep], np.asarray(value)[keep]


# the bench

def main():
    env = environment()
    vdd_corner = float(env["SIGNOFF_VDD"])
    temp_corner = float(env["SIGNOFF_TEMP"])
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing: run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}: run make model")
    figures = {}

    # transistors: DC grids, power-down, wakes
    dut = transistors()
    vdds = sorted(set(FIT_VDDS + CHECK_VDDS + [vdd_corner]))
    awake = dc_sweeps(dut, False, vdds, False, "tr_dc", AWAKE_TEMPS)
    asleep = dc_sweeps(dut, False, PD_VDDS, True, "tr_asleep", PD_TEMPS)
    runs = {mode: wake_run(dut, False, mode, vdd_corner, f"tr_{mode}") for mode in MODES}
    wakes = {mode: run_[:3] for mode, run_ in runs.items()}
    codes = trim_run(dut, False, vdd_corner, "tr_trim")

    # fit
    temps = fit_temps()
    vref_points, supply_points, vts_points = [], [], []
    for vdd in FIT_VDDS:
        temp, vref, idd, vts = awake[vdd]
        for t0 in temps:
            vref_points.append((t0, vdd, measure.interpolate(temp, vref, t0)))
            supply_points.append((t0, vdd, measure.interpolate(temp, idd, t0)))
            vts_points.append((t0, vdd, measure.interpolate(temp, vts, t0)))
    params = fit_vref(vref_points)
    params.update(fit_vts(vts_points))
    params.update(fit_supply(supply_points))
    pd_temp, _, ipd_low, _ = asleep[PD_VDDS[0]]
    _, _, ipd_high, _ = asleep[PD_VDDS[1]]
    params.update(fit_pd(pd_temp, ipd_low, ipd_high, PD_VDDS[0], PD_VDDS[1]))
    t, vref, vdda = wakes["ramp_1ms"]
    params["v_start"] = start_supply(t, vref, vdda, final_value(t, vref))
    params.update(fit_wake({mode: wakes[mode] for mode in WAKE_FIT}, params["v_start"]))
    params.update(fit_trim(codes))

    # the model on the same runs
    va = model(params)
    m_awake = dc_sweeps(va, True, vdds, False, "va_dc", AWAKE_TEMPS)
    m_asleep = dc_sweeps(va, True, PD_VDDS, True, "va_asleep", PD_TEMPS)
    m_runs = {mode: wake_run(va, True, mode, vdd_corner, f"va_{mode}") for mode in MODES}
    m_wakes = {mode: run_[:3] for mode, run_ in m_runs.items()}
    m_codes = trim_run(va, True, vdd_corner, "va_trim")

    # agreement on the check grid
    checked = {vdd: check_points(awake[vdd][0], awake[vdd][1], temps) for vdd in CHECK_VDDS}
    error, where_vdd, where_temp = largest_difference(
        checked, {vdd: m_awake[vdd][:2] for vdd in CHECK_VDDS})
    figures["err_mv"] = error * 1e3
    figures["err_vdd_v"] = where_vdd
    figures["err_temp_c"] = where_temp
    fit_error = max(abs(v - (params["v0"] + params["a1"] * (t0 - 27) + params["a2"] * (t0 - 27) ** 2
                             + params["b1"] * (vdd - 3.3))) for t0, vdd, v in vref_points)
    figures["fit_residual_mv"] = fit_error * 1e3
    checked = {vdd: check_points(awake[vdd][0], awake[vdd][3], temps) for vdd in CHECK_VDDS}
    error, where_vdd, where_temp = largest_difference(
        checked, {vdd: (m_awake[vdd][0], m_awake[vdd][3]) for vdd in CHECK_VDDS})
    figures["vts_err_mv"] = error * 1e3
    figures["vts_err_vdd_v"] = where_vdd
    figures["vts_err_temp_c"] = where_temp
    figures["vts_fit_residual_mv"] = max(abs(v - vts_value(params, t0, vdd))
                                         for t0, vdd, v in vts_points) * 1e3

    # the model's own figures at the corner's supply
    m_temp, m_vref, m_idd, m_vts = m_awake[vdd_corner]
    figures["tc_ppm"], figures["vref27_v"] = measure.box_tempco(m_temp, m_vref)
    tr_tc, tr_vref27 = measure.box_tempco(*awake[vdd_corner][:2])
    figures["tr_tc_ppm"], figures["tr_vref27_v"] = tr_tc, tr_vref27
    figures["vts27_v"] = measure.interpolate(m_temp, m_vts, measure.TEMP_NOMINAL)
    figures["tr_vts27_v"] = measure.interpolate(awake[vdd_corner][0], awake[vdd_corner][3],
                                                measure.TEMP_NOMINAL)
    figures["idd_ua"] = measure.interpolate(m_temp, m_idd, temp_corner) * 1e6
    figures["tr_idd_ua"] = measure.interpolate(awake[vdd_corner][0], awake[vdd_corner][2],
                                               temp_corner) * 1e6
    for vdd in PD_VDDS:
        tag = f"{vdd:.1f}".replace(".", "v")
        figures[f"ipd_{tag}_105_ua"] = measure.interpolate(m_asleep[vdd][0], m_asleep[vdd][2],
                                                           105.0) * 1e6
        figures[f"tr_ipd_{tag}_105_ua"] = measure.interpolate(asleep[vdd][0], asleep[vdd][2],
                                                              105.0) * 1e6

    # wakes: the model's wake time against the transistors', and its error at t_dead + tau
    for mode, (event, *_rest) in MODES.items():
        t, vref, _ = wakes[mode]
        mt, mvref, _ = m_wakes[mode]
        figures[f"tr_t_wake_{mode}_us"] = measure.settle(t, vref, event, final_value(t, vref)) * 1e6
        figures[f"t_wake_{mode}_us"] = measure.settle(mt, mvref, event, final_value(mt, mvref)) * 1e6
        figures[f"tr_t_rdy_{mode}_us"] = rdy_time(t, runs[mode][3], runs[mode][2], event) * 1e6
        figures[f"t_rdy_{mode}_us"] = rdy_time(mt, m_runs[mode][3], m_runs[mode][2], event) * 1e6
        # the model's VREF error one time constant after its dead time, in the modes that
        # the wake fit uses (in the 1 ms ramp the dead time ends inside the ramp, on the edge
        # of the model's smooth supply threshold, where a difference says nothing)
        if mode in WAKE_FIT:
            at = start_time(mode, mt, m_wakes[mode][2], params["v_start"]) + params["t_dead"] \
                + params["tau"]
            figures[f"err_dead_tau_{mode}_mv"] = (measure.interpolate(mt, mvref, at)
                                                  - measure.interpolate(t, vref, at)) * 1e3

    # trim codes: the model against the transistors (0111 is not in the fit)
    figures["err_trim_mv"] = max(abs(m_codes[code] - codes[code]) for code in TRIM_CODES) * 1e3
    figures["tr_step_mv"] = (codes[0] - codes[15]) / 15.0 * 1e3

    for name, value in params.items():
        figures[f"fit_{name}"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
