#!/usr/bin/env python3
"""amroc design-review runs: start-up headroom, release sweep, mirror mismatch, resistor ratio."""

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "review"
BUILD = ROOT / "build" / "review"
CELLS = ["amroc", "amroc_core", "pd_logic", "mirror", "ota", "startup", "pnp_array", "res_array"]
WORKERS = 4              # ngspice processes at once
RUN_TIMEOUT = 600        # seconds, one ngspice run

Corner = namedtuple("Corner", "process vdd temp res cap")
CORNERS = {
    "tt": Corner("tt", 3.3, 27, "nom", "nom"),
    "ss_cold": Corner("ss", 2.0, -40, "high", "high"),
    "ff_hot": Corner("ff", 3.6, 105, "low", "low"),
    "sf_cold": Corner("sf", 2.0, -40, "low", "low"),
    "fs_hot": Corner("fs", 3.6, 105, "high", "high"),
}

VREF_WORKING = 0.6       # V: below this an operating point is the zero-current state
N2_RISE = 0.2            # V: N2 must rise above this before a fall counts

# R1: wake from PD at sf, -40 C, res/cap low, over VDDA
R1_CONDITION = Corner("sf", None, -40, "low", "low")
R1_VDDS = [f"{1.6 + 0.1 * step:.1f}" for step in range(9)]
R1_EVENT, R1_STOP, R1_WINDOW = 10e-6, 70e-6, 2e-6
R1_WAKE_BAND = 0.01      # within 1% of the 2.4 V value
R1_SETTLE_BAND = 0.005   # t_wake as the benches take it: VREF within 0.5% of its final value

# R2: release sweep
R2_VSG_SPAN = 1.6
R2_PNP_SHARE = 0.5       # end of the dead zone: Q1 carries half of leg A
R2_PNP_FLOOR = 1e-9      # A: Q1 under this is the dead zone of the plan
R2_SHARE_FROM = 1.0      # %: below this core current Q1's share is leakage over leakage
R2_TABLE_PCT = [5, 10, 20, 30, 40, 50, 60, 80, 100, 120, 150, 200]

# R5: leg B's mirror device wider
R5_DEVICE = "XMB"
R5_WIDER = 0.01

# R6: R1a and R1b unit lengths scaled
R6_SCALES = [("minus_2pct", -0.02), ("nominal", 0.0), ("plus_2pct", 0.02)]
R6_STRINGS = ("XR1a_", "XR1b_")
R6_TEMP_LOW, R6_TEMP_HIGH, R6_TEMP_NOMINAL = -40.0, 105.0, 27.0
R6_OP_AGREE = 1e-3       # V: sweep at 27 C against the operating point

FATAL = re.compile(r"error|abort|fail|timestep too small|not available|could not find|singular",
                   re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping failed|source stepping failed", re.IGNORECASE)
PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


class ReviewError(Exception):
    """A simulation that failed, or a figure that cannot be computed."""


def progress(text):
    print(text, file=sys.stderr, flush=True)


# decks

def model_header(corner, vdd):
    """Model includes of the sign-off tool for one corner, then temperature and supply."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined"
    if not (kit / "continuous" / "models_fet.spice").is_file():
        raise ReviewError(f"no sky130A models under {kit} (set PDK_ROOT)")
    res = {"nom": "res_nom", "high": "res_high", "low": "res_low"}[corner.res]
    cap = {"nom": "cap_nom", "high": "cap_high", "low": "cap_low"}[corner.cap]
    rescap = ("res_typical__cap_typical" if corner.res == "nom" and corner.cap == "nom"
              else f"res_{corner.res}__cap_{corner.cap}")
    lines = [f"* {corner.process}, {vdd} V, {corner.temp} C, res {corner.res}, cap {corner.cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{corner.process}.spice",
                f"continuous/parameters_{res}.spice",
                f"continuous/parameters_{cap}.spice"]
    includes += [f"continuous/models_{name}.spice"
                 for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{corner.process}.spice",
                 f"corners/{corner.process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {kit / name}" for name in includes]
    lines += [f".temp {corner.temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


CELL_TEXT = {}


def read_cells():
    """Read the cells once, so that every run of the review sees the same netlist."""
    for cell in CELLS:
        CELL_TEXT[cell] = (ROOT / "cells" / f"{cell}.spice").read_text()
    digest = hashlib.sha1("".join(CELL_TEXT[cell] for cell in sorted(CELLS)).encode()).hexdigest()
    return digest[:12]


def cell_netlist(replace=None):
    """The cells in one file; replace maps a cell to the text of its copy."""
    replace = replace or {}
    return "\n".join(replace.get(cell, CELL_TEXT[cell]) for cell in CELLS)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

Job = namedtuple("Job", "folder deck header cells")


def run_job(job):
    """One ngspice run in its own folder; the log, or an error naming the folder."""
    folder = job.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # use the sign-off runs' simulator settings: the kit's models need the hsa compatibility mode
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(job.header)
    (folder / "cells.spice").write_text(job.cells)
    shutil.copy(DECKS / job.deck, folder / job.deck)
    try:
        result = subprocess.run(["ngspice", "-b", job.deck], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ReviewError(f"{folder}: ngspice ran over {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise ReviewError(f"{folder}: ngspice exit {result.returncode} (see run.log)")
    fatal = [line for line in log.splitlines()
             if FATAL.search(line) and not RECOVERED.search(line)]
    if fatal:
        raise ReviewError(f"{folder}: {fatal[0].strip()}")
    return log


def run_jobs(name, jobs):
    """Run the jobs, WORKERS at once; logs in job order."""
    progress(f"{name}: {len(jobs)} ngspice runs, {WORKERS} at once")
    errors = []

    def guarded(job):
        try:
            log = run_job(job)
        except ReviewError as error:
            errors.append(str(error))
            progress(f"{name}: failed {job.folder.relative_to(BUILD)}")
            return None
        progress(f"{name}: done {job.folder.relative_to(BUILD)}")
        return log

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(guarded, jobs))
    if errors:
        raise ReviewError("; ".join(errors))
    return logs


# results

def printed_values(log, names):
    """Values the deck printed as `name = value`."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ReviewError(f"deck did not print {' '.join(missing)}")
    return {name: found[name] for name in names}


def read_wrdata(path):
    """Columns of a wrdata file (single scale, vector names) by name; the scale is 'scale'."""
    if not path.is_file():
        raise ReviewError(f"no data file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise ReviewError(f"{path}: unexpected shape {data.shape} for columns {names}")
    if not np.isfinite(data).all():
        raise ReviewError(f"{path}: values that are not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["scale"] = data[:, 0]
    return columns


def window_mean(t, y, t1, t2):
    """Trapezoid mean of y over [t1, t2]."""
    inside = (t > t1) & (t < t2)
    if t[0] > t1 or t[-1] < t2 - 1e-12 or np.count_nonzero(inside) < 3:
        raise ReviewError(f"too few points between {t1:g} and {t2:g} s")
    times = np.concatenate(([t1], t[inside], [t2]))
    values = np.concatenate(([np.interp(t1, t, y)], y[inside], [np.interp(t2, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (t2 - t1))


def first_crossing(x, y, level, falling):
    """x where y first passes level (falling or rising) after being on the other side; or None."""
    above = y >= level
    start = above if falling else ~above
    if not start[0]:
        return None
    passed = np.nonzero(~start)[0]
    if len(passed) == 0:
        return None
    i = passed[0]
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))


def last_fall(t, y, level):
    """Time of the last fall of y through level; None if there is none."""
    falls = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    if len(falls) == 0:
        return None
    i = falls[-1]
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def table(header, rows):
    """A plain text table, columns right-aligned."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in [header] + rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


def vdd_tag(vdd):
    return vdd.replace(".", "v")


def check_working(where, vref):
    if vref < VREF_WORKING:
        raise ReviewError(f"{where}: VREF {vref:.4g} V, the zero-current state, "
                          "not the working point")


# R1 start-up headroom

def run_r1():
    corner = R1_CONDITION
    jobs = [Job(BUILD / "r1" / f"vdd_{vdd_tag(vdd)}", "wake.sp",
                model_header(corner._replace(vdd=vdd), vdd), cell_netlist())
            for vdd in R1_VDDS]
    run_jobs("r1", jobs)
    rows = {}
    for vdd, job in zip(R1_VDDS, jobs):
        data = read_wrdata(job.folder / "wake.dat")
        t = data["scale"]
        after = t >= R1_EVENT
        n2_peak = float(np.max(data["n2"][after]))
        n2_end = window_mean(t, data["n2"], R1_STOP - R1_WINDOW, R1_STOP)
        fall = last_fall(t[after], data["n2"][after], n2_peak / 2)
        falls = n2_peak > N2_RISE and n2_end < n2_peak / 2 and fall is not None
        vref_final = window_mean(t, data["vref"], R1_STOP - R1_WINDOW, R1_STOP)
        unsettled = np.abs(data["vref"] - vref_final) > R1_SETTLE_BAND * vref_final
        outside = np.nonzero(after & unsettled)[0]
        rows[vdd] = {
            "vref": vref_final,
            "vref_max": float(np.max(data["vref"][after])),
            "wake_us": max(t[outside[-1]] - R1_EVENT, 0.0) * 1e6 if len(outside) else 0.0,
            "s_max": float(np.max(data["s"][after])),
            "n2_peak": n2_peak,
            "falls": falls,
            "fall_us": (fall - R1_EVENT) * 1e6 if falls else None,
            "icore": window_mean(t, data["icore"], R1_STOP - R1_WINDOW, R1_STOP),
        }

    print("R1 start-up headroom: wake from PD at sf, -40 C, res/cap low; "
          "PD falls at 10 us, figures at 68 to 70 us")
    for vdd in R1_VDDS:
        row = rows[vdd]
        figure(f"r1_vdd_{vdd_tag(vdd)}_vref_v", row["vref"], 6)
        figure(f"r1_vdd_{vdd_tag(vdd)}_vref_max_v", row["vref_max"])
        figure(f"r1_vdd_{vdd_tag(vdd)}_t_wake_us", row["wake_us"])
        figure(f"r1_vdd_{vdd_tag(vdd)}_s_max_v", row["s_max"])
        figure(f"r1_vdd_{vdd_tag(vdd)}_n2_peak_v", row["n2_peak"])
        print(f"r1_vdd_{vdd_tag(vdd)}_n2_falls = {int(row['falls'])}")
        if row["falls"]:
            figure(f"r1_vdd_{vdd_tag(vdd)}_n2_fall_us", row["fall_us"])
        figure(f"r1_vdd_{vdd_tag(vdd)}_icore_ua", row["icore"] * 1e6)

    top = rows[R1_VDDS[-1]]
    check_working(f"r1 at {R1_VDDS[-1]} V", top["vref"])

    def lowest_passing(test):
        """Lowest VDDA from which every higher VDDA passes; None if the top one fails."""
        lowest = None
        for vdd in reversed(R1_VDDS):
            if not test(rows[vdd]):
                break
            lowest = vdd
        return lowest

    vref_ok = lowest_passing(lambda row: abs(row["vref"] / top["vref"] - 1) <= R1_WAKE_BAND)
    icore_ok = lowest_passing(lambda row: abs(row["icore"] / top["icore"] - 1) <= R1_WAKE_BAND)
    falls_ok = lowest_passing(lambda row: row["falls"])
    if vref_ok is None or icore_ok is None:
        raise ReviewError("r1: the core does not wake at the top of the sweep")
    print(f"r1_wake_vref_min_vdd = {vref_ok}")
    print(f"r1_wake_icore_min_vdd = {icore_ok}")
    if falls_ok is None:
        print(f"r1: N2 does not fall at {R1_VDDS[-1]} V")
    else:
        print(f"r1_n2_falls_min_vdd = {falls_ok}")
        below = [vdd for vdd in R1_VDDS if float(vdd) < float(falls_ok)]
        if below:
            print(f"r1_n2_no_fall_max_vdd = {below[-1]}")
        else:
            print("r1: N2 falls at every VDDA of the sweep")

    header = ["VDDA V", "VREF V", "dVREF %", "VREF max V", "t_wake us", "S max V", "N2 peak V",
              "N2 falls", "fall us", "Icore uA", "dIcore %"]
    out = []
    for vdd in R1_VDDS:
        row = rows[vdd]
        out.append([vdd, f"{row['vref']:.5f}", f"{(row['vref'] / top['vref'] - 1) * 100:+.2f}",
                    f"{row['vref_max']:.3f}", f"{row['wake_us']:.2f}",
                    f"{row['s_max']:.3f}", f"{row['n2_peak']:.3f}", "yes" if row["falls"] else "no",
                    f"{row['fall_us']:.2f}" if row["falls"] else "-",
                    f"{row['icore'] * 1e6:.3f}", f"{(row['icore'] / top['icore'] - 1) * 100:+.2f}"])
    table(header, out)
    print("(d: against 2.4 V; t_wake: last time VREF is outside 0.5% of its final value, "
          "from PD's fall; fall: N2's last fall through half its peak, from PD's fall)")


# R2 release sweep

def run_r2():
    names = list(CORNERS)
    jobs = []
    for name in names:
        corner = CORNERS[name]
        header = model_header(corner, corner.vdd)
        jobs.append(Job(BUILD / "r2" / name / "op", "op.sp", header, cell_netlist()))
        jobs.append(Job(BUILD / "r2" / name / "release", "release.sp", header, cell_netlist()))
    logs = run_jobs("r2", jobs)
    rows, curves = {}, {}
    for index, name in enumerate(names):
        corner = CORNERS[name]
        op = printed_values(logs[2 * index], ["vref", "vg", "icore", "ie_q1"])
        check_working(f"r2 {name} operating point", op["vref"])
        data = read_wrdata(jobs[2 * index + 1].folder / "release.dat")
        vsg = data["scale"]
        if abs(vsg[0]) > 1e-9 or abs(vsg[-1] - R2_VSG_SPAN) > 1e-6:
            raise ReviewError(f"r2 {name}: sweep does not span 0 to {R2_VSG_SPAN} V")
        pct = data["icore"] / op["icore"] * 100
        if np.any(np.diff(pct[pct > 0.01]) <= 0):
            raise ReviewError(f"r2 {name}: core current is not monotonic in VSG")
        n2, idis = data["n2"], data["idis"]
        share = data["ie_q1"] / np.maximum(data["icore"], 1e-18)
        active = pct >= R2_SHARE_FROM

        def pct_at(vsg_point):
            return None if vsg_point is None else float(np.interp(vsg_point, vsg, pct))

        n2_off = float(n2[0])
        row = {
            "vref_op": op["vref"], "icore_op": op["icore"], "share_op": op["ie_q1"] / op["icore"],
            "n2_off": n2_off, "idis_off": float(idis[0]),
            "release": pct_at(first_crossing(vsg, n2, n2_off / 2, falling=True)),
            "release_half_vdd": pct_at(first_crossing(vsg, n2, corner.vdd / 2, falling=True)),
            "idis_half": pct_at(first_crossing(vsg, idis, idis[0] / 2, falling=True)),
            "pnp_half": pct_at(first_crossing(vsg[active], share[active], R2_PNP_SHARE,
                                              falling=False)),
            "pnp_floor": pct_at(first_crossing(vsg, data["ie_q1"], R2_PNP_FLOOR, falling=False)),
        }
        for key in ("release", "idis_half", "pnp_half", "pnp_floor"):
            if row[key] is None:
                raise ReviewError(f"r2 {name}: no crossing for {key} in the sweep")
        rows[name] = row
        curves[name] = {"pct": pct, "vg": data["vg"], "n2": n2, "idis": idis,
                        "ic_q1": data["ic_q1"], "share": share}

    print("R2 release sweep: amroc_core with VG forced (VDDA down to VDDA - 1.6 V), "
          "OTA_OUT on 1 pF, PD low; core current = leg A, in % of the closed-loop operating point")
    for name in names:
        row = rows[name]
        figure(f"r2_{name}_vref_op_v", row["vref_op"], 6)
        figure(f"r2_{name}_icore_op_ua", row["icore_op"] * 1e6)
        figure(f"r2_{name}_q1_share_op_pct", row["share_op"] * 100)
        figure(f"r2_{name}_n2_off_v", row["n2_off"])
        figure(f"r2_{name}_idis_off_ua", row["idis_off"] * 1e6)
        figure(f"r2_{name}_release_pct", row["release"], 3)
        if row["release_half_vdd"] is None:
            print(f"r2 {name}: N2 sits at {row['n2_off']:.4f} V with the core off, under VDDA/2 = "
                  f"{CORNERS[name].vdd / 2:.4f} V: it never falls through VDDA/2")
        else:
            figure(f"r2_{name}_release_half_vdda_pct", row["release_half_vdd"], 3)
        figure(f"r2_{name}_idis_half_pct", row["idis_half"], 3)
        figure(f"r2_{name}_q1_half_pct", row["pnp_half"], 3)
        figure(f"r2_{name}_q1_1na_pct", row["pnp_floor"], 3)

    header = ["corner", "VREF op V", "Icore op uA", "Q1 share op %", "N2 core off V",
              "Idis core off uA", "release %", "at VDDA/2 %", "Idis half %", "Q1 1 nA %",
              "Q1 half %"]
    out = []
    for name in names:
        row = rows[name]
        out.append([name, f"{row['vref_op']:.4f}", f"{row['icore_op'] * 1e6:.3f}",
                    f"{row['share_op'] * 100:.1f}", f"{row['n2_off']:.3f}",
                    f"{row['idis_off'] * 1e6:.2f}", f"{row['release']:.1f}",
                    "-" if row["release_half_vdd"] is None else f"{row['release_half_vdd']:.1f}",
                    f"{row['idis_half']:.1f}", f"{row['pnp_floor']:.1f}", f"{row['pnp_half']:.1f}"])
    table(header, out)
    print("(release: N2 falls through half its core-off value; at VDDA/2: through half the supply; "
          "Idis half: XMN6 at half its current with the core off; "
          "Q1 1 nA: Q1's emitter passes 1 nA; Q1 half: Q1's emitter carries half of leg A)")

    print("R2 curves against core current (in % of the operating point)")
    for name in names:
        curve = curves[name]
        keep = curve["pct"] > 0.01
        header = [f"{name} Icore %", "VG V", "N2 V", "Idis uA", "Ic Q1 nA", "Q1 share %"]
        out = []
        for point in R2_TABLE_PCT:
            if point > curve["pct"][-1]:
                break
            values = {key: float(np.interp(point, curve["pct"][keep], curve[key][keep]))
                      for key in ("vg", "n2", "idis", "ic_q1", "share")}
            out.append([f"{point}", f"{values['vg']:.3f}", f"{values['n2']:.3f}",
                        f"{values['idis'] * 1e6:.3f}", f"{values['ic_q1'] * 1e9:.3g}",
                        f"{values['share'] * 100:.1f}"])
        table(header, out)
    plot_r2(curves)


def plot_r2(curves):
    """The release curves as a PNG, when matplotlib is there."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        progress("r2: no matplotlib, no plot")
        return
    chart, axes = plt.subplots(2, 2, figsize=(7, 5), sharex=True)
    panels = [("n2", 1, "V(N2) V"), ("idis", 1e6, "I(XMN6) uA"),
              ("ic_q1", 1e9, "Ic(Q1) nA"), ("share", 100, "Q1 share of leg A %")]
    for axis, (key, scale, label) in zip(axes.flat, panels):
        for name, curve in curves.items():
            keep = (curve["pct"] > 1) & (curve["pct"] < 300)
            axis.plot(curve["pct"][keep], curve[key][keep] * scale, label=name)
        axis.set_xscale("log")
        if key == "ic_q1":
            axis.set_yscale("log")
            axis.set_ylim(1e-3, 1e4)
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("core current, % of operating point")
    axes[0][0].legend(fontsize=8)
    chart.suptitle("amroc start-up release, VG forced")
    chart.tight_layout()
    path = BUILD / "r2" / "release.png"
    chart.savefig(path, dpi=72)
    progress(f"r2: wrote {path.relative_to(ROOT)}")


# R5 mismatch sensitivity

def widen_device(text, device, fraction):
    """The mirror netlist with one device's w scaled; the new width."""
    pattern = re.compile(rf"^({device}\s.*\bw=)([0-9.eE+-]+)", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise ReviewError(f"no device {device} with w= in cells/mirror.spice")
    width = float(match.group(2)) * (1 + fraction)
    return pattern.sub(lambda found: f"{found.group(1)}{width:g}", text, count=1), width


def run_r5():
    corner = CORNERS["tt"]
    header = model_header(corner, corner.vdd)
    mirror, width = widen_device(CELL_TEXT["mirror"], R5_DEVICE, R5_WIDER)
    BUILD.joinpath("r5").mkdir(parents=True, exist_ok=True)
    copy = BUILD / "r5" / "mirror_xmb_wide.spice"
    copy.write_text(mirror)
    jobs = [Job(BUILD / "r5" / "original", "op.sp", header, cell_netlist()),
            Job(BUILD / "r5" / "xmb_wide", "op.sp", header, cell_netlist({"mirror": mirror}))]
    logs = run_jobs("r5", jobs)
    names = ["vref", "vg", "icore", "ie_q1"]
    original, wide = (printed_values(log, names) for log in logs)
    check_working("r5 original", original["vref"])
    check_working("r5 wide", wide["vref"])
    shift = (wide["vref"] - original["vref"]) * 1e3
    print(f"R5 mismatch sensitivity: tt, closed-loop operating point, {R5_DEVICE} w={width:g} "
          f"({R5_WIDER * 100:g}% wider, junctions as drawn)")
    figure("r5_vref_original_v", original["vref"], 7)
    figure("r5_vref_xmb_wide_v", wide["vref"], 7)
    figure("r5_vref_shift_mv", shift, 4)
    figure("r5_icore_shift_pct", (wide["icore"] / original["icore"] - 1) * 100, 3)
    table(["mirror", "VREF V", "Icore uA", "VG V"],
          [[label, f"{values['vref']:.6f}", f"{values['icore'] * 1e6:.4f}", f"{values['vg']:.4f}"]
           for label, values in (("original", original), (f"{R5_DEVICE} w={width:g}", wide))])


# R6 resistor ratio

def scale_lengths(text, prefixes, fraction):
    """The resistor netlist with the l= of the named strings scaled; the count of units."""
    count = 0
    out = []
    for line in text.split("\n"):
        if line.startswith(prefixes):
            line, found = re.subn(r"\bl=([0-9.eE+-]+)",
                                  lambda match: f"l={float(match.group(1)) * (1 + fraction):.6g}",
                                  line)
            if found != 1:
                raise ReviewError(f"no single l= in: {line}")
            count += 1
        out.append(line)
    if count == 0:
        raise ReviewError("no R1a or R1b units in cells/res_array.spice")
    return "\n".join(out), count


def run_r6():
    corner = CORNERS["tt"]
    header = model_header(corner, corner.vdd)
    original = CELL_TEXT["res_array"]
    BUILD.joinpath("r6").mkdir(parents=True, exist_ok=True)
    jobs = []
    units = 0
    for label, fraction in R6_SCALES:
        replace = {}
        if fraction:
            text, units = scale_lengths(original, R6_STRINGS, fraction)
            (BUILD / "r6" / f"res_array_{label}.spice").write_text(text)
            replace = {"res_array": text}
        jobs.append(Job(BUILD / "r6" / label, "tempco.sp", header, cell_netlist(replace)))
    logs = run_jobs("r6", jobs)
    rows = []
    for (label, fraction), job, log in zip(R6_SCALES, jobs, logs):
        vref_op = printed_values(log, ["vref"])["vref"]
        check_working(f"r6 {label} operating point", vref_op)
        data = read_wrdata(job.folder / "tempco.dat")
        temp, vref = data["scale"], data["vref"]
        if temp[0] > R6_TEMP_LOW + 1e-6 or temp[-1] < R6_TEMP_HIGH - 1e-6:
            raise ReviewError(f"r6 {label}: sweep does not span {R6_TEMP_LOW} to {R6_TEMP_HIGH} C")
        check_working(f"r6 {label} temperature sweep", float(np.min(vref)))
        vref_27 = float(np.interp(R6_TEMP_NOMINAL, temp, vref))
        if abs(vref_27 - vref_op) > R6_OP_AGREE:
            raise ReviewError(f"r6 {label}: sweep at 27 C {vref_27:.4f} V against the operating "
                              f"point's {vref_op:.4f} V")
        tc = (vref.max() - vref.min()) / (vref_27 * (R6_TEMP_HIGH - R6_TEMP_LOW)) * 1e6
        rows.append((label, fraction, vref_27, tc, float(vref[-1] - vref[0]),
                     float(temp[np.argmax(vref)])))
    print(f"R6 resistor ratio: tt, .dc temp -40 to 105 C from the operating point; "
          f"l= of the {units} R1a and R1b units scaled")
    for label, fraction, vref_27, tc, span, peak in rows:
        figure(f"r6_{label}_vref_27c_v", vref_27, 6)
        figure(f"r6_{label}_tc_ppm", tc, 3)
    table(["R1 length", "VREF 27 C V", "box TC ppm/C", "V(105) - V(-40) mV", "peak at C"],
          [[f"{fraction * 100:+g}%", f"{vref_27:.5f}", f"{tc:.2f}", f"{span * 1e3:+.3f}",
            f"{peak:g}"]
           for label, fraction, vref_27, tc, span, peak in rows])


RUNS = {"r1": run_r1, "r2": run_r2, "r5": run_r5, "r6": run_r6}


def main():
    parser = argparse.ArgumentParser(description="amroc design-review runs")
    parser.add_argument("run", nargs="?", default="all", choices=list(RUNS) + ["all"])
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH", file=sys.stderr)
        return 1
    selected = list(RUNS) if args.run == "all" else [args.run]
    digest = read_cells()
    print(f"# python3 review/review_runs.py {args.run}: schematic, cells as of this commit")
    print(f"# cells: sha1 of cat cells/{{{','.join(sorted(CELLS))}}}.spice = {digest}")
    failed = []
    start = time.time()
    for name in selected:
        print()
        try:
            RUNS[name]()
        except ReviewError as error:
            print(f"{name}: FAILED: {error}")
            failed.append(name)
        sys.stdout.flush()
    progress(f"finished in {time.time() - start:.0f} s")
    if failed:
        print(f"\nfailed: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
