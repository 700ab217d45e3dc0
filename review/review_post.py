#!/usr/bin/env python3
"""amroc design-review figures from what the review decks wrote.

Per run, as a bench's post (files relative to $SIGNOFF_DIR):
  wake DATA              R1: one wake from PD (review/headroom.sp)
  release DATA OP        R2: the release sweep and the closed-loop point (review/release.sp)
  tempco DATA OP         R6: VREF over temperature and the point it started from (review/ratio.sp)
Over a sweep, after signoff sim:
  headroom LOG           R1: the lowest VDDA that wakes, from the lines signoff sim printed
  curves FOLDER [PNG]    R2: the release curves of every corner's run under FOLDER, and a plot

Each figure is printed as `name = value`. A missing or garbled input, or a run that is not in the
working state, exits non-zero with the reason on stderr, so no figure is printed for it.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402  (the sign-off benches' averaging, crossing and tempco arithmetic)

VREF_WORKING = 0.6       # V: below this an operating point is the zero-current state

# R1: PD falls at 10 us, the transient ends at 70 us, final values over its last 2 us
WAKE_EVENT, WAKE_STOP, WAKE_WINDOW = 10e-6, 70e-6, 2e-6
SETTLE_BAND = 0.005      # t_wake as the benches take it: VREF within 0.5% of its final value
N2_RISE = 0.2            # V: N2 must rise above this before a fall counts
WAKE_BAND = 0.01         # R1's wake: VREF and core current within 1% of the top of the sweep

# R2: VSG from 0 to 1.6 V
VSG_SPAN = 1.6
PNP_SHARE = 0.5          # end of the dead zone: Q1 carries half of leg A
PNP_FLOOR = 1e-9         # A: Q1 under this is the dead zone of the plan
SHARE_FROM = 1.0         # %: below this core current Q1's share is leakage over leakage
TABLE_PCT = [5, 10, 20, 30, 40, 50, 60, 80, 100, 120, 150, 200]

# R6: .dc temp -40 to 105 C
TEMP_LOW, TEMP_HIGH = -40.0, 105.0
OP_AGREE = 1e-3          # V: the sweep at the corner's temperature against the operating point

# a line of signoff sim: "BENCH CORNER [NAME=VALUE ...]: name=value, name=value, ..."
SIM_LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=\S+)*): (.*)$")


class PostError(Exception):
    """An input that is missing or garbled, or a figure that cannot be computed."""


# reading

def in_run(name):
    """NAME under $SIGNOFF_DIR when relative, as signoff runs a post from the project's root."""
    return Path(os.environ.get("SIGNOFF_DIR", "")) / name


def read_wrdata(path, names, min_rows=2):
    """The named columns of a wrdata file (wr_singlescale, wr_vecnames); 'scale' is the first."""
    try:
        text = Path(path).read_text(encoding="ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read {path}: {error}") from None
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise PostError(f"{path}: empty file")
    header = lines[0]
    if any(_is_number(word) for word in header):
        raise PostError(f"{path}: first line is not column names (set wr_vecnames)")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise PostError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PostError(f"{path}: line {number} is not numbers") from None
    if len(rows) < min_rows:
        raise PostError(f"{path}: {len(rows)} data lines, need at least {min_rows}")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise PostError(f"{path}: values that are not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise PostError(f"{path}: no column {' '.join(missing)} (columns: {' '.join(header)})")
    found = {name: columns[name] for name in names}
    found["scale"] = data[:, 0]
    return found


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_sim_lines(path):
    """{(bench, corner, conditions): {name: value}} from the lines that signoff sim printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None
    runs = {}
    for line in text.splitlines():
        match = SIM_LINE.match(line.strip())
        if not match or match.group(1) == "row":
            continue
        bench, corner, conditions, rest = match.groups()
        if "failed" in rest or "=" not in rest:
            raise PostError(f"{path}: a run failed: {line.strip()}")
        values = {}
        for item in rest.split(", "):
            name, _, value = item.partition("=")
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise PostError(f"{path}: not a figure: {line.strip()}")
            try:
                values[name] = float(value)
            except ValueError:
                raise PostError(f"{path}: {name} has no number in: {line.strip()}") from None
        key = (bench, corner, tuple(tuple(word.split("=", 1)) for word in conditions.split()))
        if key in runs:
            raise PostError(f"{path}: the run {bench} {corner}{conditions} is there twice")
        runs[key] = values
    if not runs:
        raise PostError(f"{path}: no line of signoff sim in it")
    return runs


# measures

def first_crossing(x, y, level, falling):
    """x where y first passes level (falling or rising) after being on the other side; or None."""
    above = y >= level
    start = above if falling else ~above
    if len(y) == 0 or not start[0]:
        return None
    passed = np.nonzero(~start)[0]
    if len(passed) == 0:
        return None
    i = passed[0]
    return float(x[i - 1] + (level - y[i - 1]) * (x[i] - x[i - 1]) / (y[i] - y[i - 1]))


def check_working(where, vref):
    if not vref >= VREF_WORKING:
        raise PostError(f"{where}: VREF {vref:.4g} V, the zero-current state, not the working point")


def figure(name, value, digits=6):
    if not math.isfinite(value):
        raise PostError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


# R1: one wake

def wake(data_path):
    data = read_wrdata(data_path, ["vref", "n2", "s", "icore"])
    t = data["scale"]
    if t[0] > 0 or t[-1] < WAKE_STOP * (1 - 1e-9):
        raise PostError(f"{data_path}: the transient does not run from 0 to {WAKE_STOP * 1e6:g} us")
    after = t >= WAKE_EVENT
    n2_peak = float(np.max(data["n2"][after]))
    n2_end = measure.time_average(t, data["n2"], WAKE_STOP - WAKE_WINDOW, WAKE_STOP)
    falls_at = measure.falling_crossings(t[after], data["n2"][after], n2_peak / 2)
    fall = falls_at[-1] if falls_at else None
    falls = n2_peak > N2_RISE and n2_end < n2_peak / 2 and fall is not None
    vref_final = measure.time_average(t, data["vref"], WAKE_STOP - WAKE_WINDOW, WAKE_STOP)
    unsettled = np.abs(data["vref"] - vref_final) > SETTLE_BAND * abs(vref_final)
    outside = np.nonzero(after & unsettled)[0]
    figure("vref_v", vref_final)
    figure("vref_max_v", float(np.max(data["vref"][after])))
    figure("t_wake_us", max(t[outside[-1]] - WAKE_EVENT, 0.0) * 1e6 if len(outside) else 0.0)
    figure("s_max_v", float(np.max(data["s"][after])))
    figure("n2_peak_v", n2_peak)
    print(f"n2_falls = {int(falls)}")
    if falls:
        figure("n2_fall_us", (fall - WAKE_EVENT) * 1e6)
    figure("icore_ua",
           measure.time_average(t, data["icore"], WAKE_STOP - WAKE_WINDOW, WAKE_STOP) * 1e6)


def headroom(log_path):
    """R1 over the sweep: the lowest VDDA from which every higher one wakes, and a table."""
    rows = {}
    for (bench, corner, conditions), values in read_sim_lines(log_path).items():
        vdd = dict(conditions).get("vdd")
        if vdd is None:
            raise PostError(f"{log_path}: the run {bench} {corner} has no vdd= condition")
        for name in ("vref_v", "icore_ua", "n2_falls"):
            if name not in values:
                raise PostError(f"{log_path}: the run at {vdd} V printed no {name}")
        rows[float(vdd)] = values
    vdds = sorted(rows)
    if len(vdds) < 2:
        raise PostError(f"{log_path}: {len(vdds)} supply of the sweep, need at least 2")
    top = rows[vdds[-1]]
    check_working(f"{log_path}: at {vdds[-1]:g} V", top["vref_v"])

    def lowest_passing(test):
        """Lowest VDDA from which every higher VDDA passes; None if the top one fails."""
        lowest = None
        for vdd in reversed(vdds):
            if not test(rows[vdd]):
                break
            lowest = vdd
        return lowest

    vref_ok = lowest_passing(lambda row: abs(row["vref_v"] / top["vref_v"] - 1) <= WAKE_BAND)
    icore_ok = lowest_passing(lambda row: abs(row["icore_ua"] / top["icore_ua"] - 1) <= WAKE_BAND)
    falls_ok = lowest_passing(lambda row: row["n2_falls"] == 1)
    print(f"wake_vref_min_vdd = {vref_ok:g}")
    print(f"wake_icore_min_vdd = {icore_ok:g}")
    if falls_ok is None:
        print(f"N2 does not fall at {vdds[-1]:g} V")
    else:
        print(f"n2_falls_min_vdd = {falls_ok:g}")
        below = [vdd for vdd in vdds if vdd < falls_ok]
        if below:
            print(f"n2_no_fall_max_vdd = {below[-1]:g}")
        else:
            print("N2 falls at every VDDA of the sweep")
    table(["VDDA V", "VREF V", "dVREF %", "VREF max V", "t_wake us", "S max V", "N2 peak V",
           "N2 falls", "fall us", "Icore uA", "dIcore %"],
          [[f"{vdd:.1f}", f"{row['vref_v']:.5f}", f"{(row['vref_v'] / top['vref_v'] - 1) * 100:+.2f}",
            f"{row.get('vref_max_v', math.nan):.3f}", f"{row.get('t_wake_us', math.nan):.2f}",
            f"{row.get('s_max_v', math.nan):.3f}", f"{row.get('n2_peak_v', math.nan):.3f}",
            "yes" if row["n2_falls"] == 1 else "no",
            f"{row['n2_fall_us']:.2f}" if "n2_fall_us" in row else "-",
            f"{row['icore_ua']:.3f}", f"{(row['icore_ua'] / top['icore_ua'] - 1) * 100:+.2f}"]
           for vdd, row in ((vdd, rows[vdd]) for vdd in vdds)])
    print(f"(d: against {vdds[-1]:g} V; t_wake: last time VREF is outside 0.5% of its final value, "
          "from PD's fall; fall: N2's last fall through half its peak, from PD's fall)")


def table(header, rows):
    """A plain text table, columns right-aligned."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    for row in [header] + rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


# R2: release sweep

def release_curve(data_path, op_path):
    """The sweep against core current in % of the closed-loop operating point."""
    op = read_wrdata(op_path, ["vref_op", "icore_op", "ie_q1_op"], min_rows=1)
    op = {name: float(op[name][0]) for name in ("vref_op", "icore_op", "ie_q1_op")}
    check_working(f"{op_path}: operating point", op["vref_op"])
    if not op["icore_op"] > 0:
        raise PostError(f"{op_path}: core current {op['icore_op']:g} A at the operating point")
    data = read_wrdata(data_path, ["vg", "icore", "n2", "idis", "ic_q1", "ie_q1"])
    vsg = data["scale"]
    if abs(vsg[0]) > 1e-9 or abs(vsg[-1] - VSG_SPAN) > 1e-6 or np.any(np.diff(vsg) <= 0):
        raise PostError(f"{data_path}: the sweep does not rise from 0 to {VSG_SPAN} V")
    pct = data["icore"] / op["icore_op"] * 100
    if np.any(np.diff(pct[pct > 0.01]) <= 0):
        raise PostError(f"{data_path}: core current is not monotonic in VSG")
    share = data["ie_q1"] / np.maximum(data["icore"], 1e-18)
    return op, {"vsg": vsg, "pct": pct, "vg": data["vg"], "n2": data["n2"], "idis": data["idis"],
                "ic_q1": data["ic_q1"], "ie_q1": data["ie_q1"], "share": share}


def release(data_path, op_path):
    vdd_text = os.environ.get("SIGNOFF_VDD", "")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is {vdd_text!r}, not the corner's supply") from None
    op, curve = release_curve(data_path, op_path)
    vsg, pct, n2, idis = curve["vsg"], curve["pct"], curve["n2"], curve["idis"]
    active = pct >= SHARE_FROM

    def pct_at(vsg_point):
        return None if vsg_point is None else float(np.interp(vsg_point, vsg, pct))

    n2_off = float(n2[0])
    found = {
        "release_pct": pct_at(first_crossing(vsg, n2, n2_off / 2, falling=True)),
        "idis_half_pct": pct_at(first_crossing(vsg, idis, idis[0] / 2, falling=True)),
        "q1_half_pct": pct_at(first_crossing(vsg[active], curve["share"][active], PNP_SHARE,
                                             falling=False)),
        "q1_1na_pct": pct_at(first_crossing(vsg, curve["ie_q1"], PNP_FLOOR, falling=False)),
    }
    for name, value in found.items():
        if value is None:
            raise PostError(f"{data_path}: no crossing for {name} in the sweep")
    half_vdd = pct_at(first_crossing(vsg, n2, vdd / 2, falling=True))
    figure("q1_share_op_pct", op["ie_q1_op"] / op["icore_op"] * 100)
    figure("n2_off_v", n2_off)
    figure("idis_off_ua", float(idis[0]) * 1e6)
    figure("release_pct", found["release_pct"])
    if half_vdd is None:
        print(f"N2 sits at {n2_off:.4f} V with the core off, under half of VDDA ({vdd / 2:.4f} V): "
              "it never falls through VDDA/2")
    else:
        figure("release_half_vdda_pct", half_vdd)
    figure("idis_half_pct", found["idis_half_pct"])
    figure("q1_half_pct", found["q1_half_pct"])
    figure("q1_1na_pct", found["q1_1na_pct"])


def curves(folder, png=None):
    """R2's curves at fixed core currents, one table a corner, from each run folder under FOLDER."""
    runs = sorted(path.parent for path in Path(folder).glob("*/release.dat"))
    if not runs:
        raise PostError(f"{folder}: no run folder with release.dat")
    print("(release_pct: N2 falls through half its core-off value; release_half_vdda_pct: through "
          "half the supply, printed only where N2 starts above it; idis_half_pct: XMN6 at half its "
          "current with the core off; q1_1na_pct: Q1's emitter passes 1 nA; q1_half_pct: Q1's "
          "emitter carries half of leg A; all in % of the core current at the operating point)")
    print("R2 curves against core current (in % of the operating point)")
    found = {}
    for run in runs:
        _, curve = release_curve(run / "release.dat", run / "op.dat")
        found[run.name] = curve
        keep = curve["pct"] > 0.01
        out = []
        for point in TABLE_PCT:
            if point > curve["pct"][-1]:
                break
            values = {key: float(np.interp(point, curve["pct"][keep], curve[key][keep]))
                      for key in ("vg", "n2", "idis", "ic_q1", "share")}
            out.append([f"{point}", f"{values['vg']:.3f}", f"{values['n2']:.3f}",
                        f"{values['idis'] * 1e6:.3f}", f"{values['ic_q1'] * 1e9:.3g}",
                        f"{values['share'] * 100:.1f}"])
        table([f"{run.name} Icore %", "VG V", "N2 V", "Idis uA", "Ic Q1 nA", "Q1 share %"], out)
    if png:
        plot(found, png)


def plot(found, png):
    """The release curves as a PNG, when matplotlib is there (the figures do not need it)."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print(f"no matplotlib: {png} not drawn", file=sys.stderr)
        return
    chart, axes = plt.subplots(2, 2, figsize=(7, 5), sharex=True)
    panels = [("n2", 1, "V(N2) V"), ("idis", 1e6, "I(XMN6) uA"),
              ("ic_q1", 1e9, "Ic(Q1) nA"), ("share", 100, "Q1 share of leg A %")]
    for axis, (key, scale, label) in zip(axes.flat, panels):
        for name, curve in found.items():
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
    chart.savefig(png, dpi=72)
    print(f"wrote {png}", file=sys.stderr)


# R6: tempco with R1 scaled

def tempco(data_path, op_path):
    op = read_wrdata(op_path, ["vref_op"], min_rows=1)
    vref_op = float(op["vref_op"][0])
    check_working(f"{op_path}: operating point", vref_op)
    data = read_wrdata(data_path, ["vref"])
    temp, vref = data["scale"], data["vref"]
    if temp[0] > TEMP_LOW + 1e-6 or temp[-1] < TEMP_HIGH - 1e-6 or np.any(np.diff(temp) <= 0):
        raise PostError(f"{data_path}: the sweep does not rise from {TEMP_LOW:g} to {TEMP_HIGH:g} C")
    check_working(f"{data_path}: temperature sweep", float(np.min(vref)))
    corner_temp = os.environ.get("SIGNOFF_TEMP", "")
    try:
        at = float(corner_temp)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP is {corner_temp!r}, not the corner's temperature") from None
    vref_at = float(np.interp(at, temp, vref))
    if abs(vref_at - vref_op) > OP_AGREE:
        raise PostError(f"{data_path}: the sweep at {at:g} C gives {vref_at:.4f} V against the "
                        f"operating point's {vref_op:.4f} V")
    tc_ppm, vref_27 = measure.box_tempco(temp, vref)
    figure("vref_27c_v", vref_27)
    figure("tc_ppm", tc_ppm)
    figure("span_mv", float(vref[-1] - vref[0]) * 1e3)
    figure("peak_c", float(temp[np.argmax(vref)]))


MODES = {
    "wake": (wake, 1, 1, "DATA"),
    "release": (release, 2, 2, "DATA OP"),
    "tempco": (tempco, 2, 2, "DATA OP"),
    "headroom": (headroom, 1, 1, "LOG"),
    "curves": (curves, 1, 2, "FOLDER [PNG]"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MODES:
        print(f"usage: review_post.py {{{','.join(MODES)}}} ARGS", file=sys.stderr)
        return 2
    function, least, most, words = MODES[argv[0]]
    args = argv[1:]
    if not least <= len(args) <= most:
        print(f"usage: review_post.py {argv[0]} {words}", file=sys.stderr)
        return 2
    if argv[0] in ("wake", "release", "tempco"):
        args = [in_run(arg) for arg in args]
    try:
        function(*args)
    except (PostError, measure.MeasureError) as error:
        print(f"review_post.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
