#!/usr/bin/env python3
"""amroc datasheet plots: the generator of doc/datasheet/*.png.

Writes vref_temperature.png, wake.png, loop_gain.png, trim_codes.png and trim_load.png from the
data that `signoff run signoff/amroc.toml` (make signoff) leaves under DATA/amroc/spec/BENCH/CORNER/,
one curve for each locked corner (signoff/amroc.limits.toml). Each plot names its source in a
footnote: the netlist that the run's cells.spice holds, and the run.

Usage: plot_datasheet.py [DATA] [OUT] [--no-trim] [--limits LIMITS_TOML]
(defaults build/signoff and doc/datasheet). --no-trim skips the two trim plots, for a run that
predates the trim; without it a missing trim bench is an error. Needs matplotlib (make datasheet
installs it in build/plotenv).
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402  (the benches' readers, settling and loop margins)
import model as bench  # noqa: E402  (its errors)
import trim  # noqa: E402  (the trim run's codes line, the test procedure's target)
import trim_load  # noqa: E402  (the code on the TRIM pins)

CONFIG = "amroc"                          # the run: build/signoff/amroc, signoff/amroc.toml
DPI = 80
SIZE = (6.0, 4.0)                         # inches, the largest
MAX_BYTES = 60_000
FONT = 8
WAKE_SPAN_US = (-2.0, 30.0)               # time from the event shown
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red",
                  "sf_cold": "tab:green", "fs_hot": "tab:orange"}
EVENT = re.compile(r"--event[ =]([^\s'\"]+)")
NO_TRIM = "; --no-trim skips the trim plots for a run that predates the trim"
NETLIST_LINE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")


class PlotError(Exception):
    """Data that is missing or unreadable, or a plot that can't be drawn."""


# corners and folders

def corners(limits):
    """[(name, vdd, temp)] of the locked corners, in the file's order."""
    try:
        with open(limits, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the corners from {limits}: {error}") from None
    if not entries:
        raise PlotError(f"{limits} lists no [[corner]]")
    return [(entry["name"], float(entry["vdd"]), float(entry["temp"])) for entry in entries]


def bench_folders(data, bench_name, names, hint=""):
    """{corner: folder} of one bench of the run; a missing bench or corner is an error."""
    spec = Path(data) / CONFIG / "spec"
    if not (spec / bench_name).is_dir():
        raise PlotError(f"bench {bench_name} is absent from {spec} (no run of it in this data){hint}")
    folders = {}
    for name in names:
        folder = spec / bench_name / name
        if not folder.is_dir():
            raise PlotError(f"bench {bench_name} has no run at corner {name}: {folder} is missing")
        folders[name] = folder
    return folders


def netlist(folders):
    """What the runs simulated, from each run's cells.spice: all must agree."""
    found = set()
    for folder in folders.values():
        path = folder / "cells.spice"
        try:
            lines = path.read_text(errors="replace").splitlines()
        except OSError as error:
            raise PlotError(f"cannot read {path}: {error.strerror}") from None
        match = NETLIST_LINE.match(lines[1]) if len(lines) > 1 else None
        if not match:
            raise PlotError(f"{path}: line 2 does not name the cell that ran")
        found.add(f"{'extracted layout' if match.group(2) else 'schematic'} of {match.group(1)}")
    if len(found) != 1:
        raise PlotError(f"the corners ran different netlists: {', '.join(sorted(found))}")
    return found.pop()


def source(folders):
    return f"{netlist(folders)}, signoff run signoff/{CONFIG}.toml"


# readers

def read_tempco(folder):
    """Temperature (C) and VREF (V) of the tempco bench's sweep."""
    columns = measure.read_columns(Path(folder) / "tempco.dat")
    return measure.sorted_sweep(measure.column(columns, "temp-sweep"), measure.column(columns, "vref"))


def event_time(folder):
    """The event (s) that the bench's post command measured from."""
    path = Path(folder) / "post.log.cmd"
    try:
        match = EVENT.search(path.read_text())
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if not match:
        raise PlotError(f"{path}: no --event in the post command")
    return measure.parse_value(match.group(1))


def read_wake(folder, bench_name):
    """Time from the event (s), VREF (V), its final value and its settle time (s), as the
    bench's post command takes them."""
    columns = measure.wake_probes(measure.read_columns(Path(folder) / f"{bench_name}.raw"))
    t = measure.increasing_time(columns["time"])
    vref = columns["vref"]
    event = event_time(folder)
    final = measure.time_average(t, vref, t[-1] - measure.FINAL_WINDOW, t[-1])
    return t - event, vref, final, measure.settle(t, vref, event, final)


def read_loop(folder):
    """Frequency (Hz), loop gain T (complex) and its margins."""
    columns = measure.read_columns(Path(folder) / "loop.dat")
    f, t = measure.sorted_sweep(measure.column(columns, "frequency"),
                                measure.column(columns, "tre") + 1j * measure.column(columns, "tim"))
    margins, _crossings = measure.loop_margins(f, t)
    return f, t, margins


def read_trim_codes(folder):
    """Codes 0..15 and VREF (V) at each, from the `codes` line of the trim run's ngspice log
    (trim.log), read as the trim bench reads it."""
    path = Path(folder) / "trim.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    try:
        vrefs = trim.parse_codes(text)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    codes = np.arange(16)
    return codes, np.array([vrefs[code] for code in codes])


def read_trim_load(folder):
    """Time (s), VREF (V), VDDA (V), the code on the TRIM pins at each point, and the time of
    the write (the last change of the code)."""
    columns = measure.read_columns(Path(folder) / "load.dat")
    t = measure.increasing_time(measure.column(columns, next(iter(columns))))
    vref, vdda = measure.column(columns, "vref"), measure.column(columns, "vdda")
    pins = np.array([measure.column(columns, f"trim{bit}") for bit in range(4)])
    codes = np.array([trim_load.pins_code(pins[:, index], vdda[index]) for index in range(len(t))])
    changes = np.flatnonzero(np.diff(codes) != 0)
    if len(changes) == 0:
        raise PlotError(f"{folder}/load.dat: the code on the TRIM pins never changes")
    return t, vref, vdda, codes, float(t[changes[-1] + 1])


# drawing

def pyplot():
    """matplotlib's pyplot, without a display."""
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing: run make datasheet, which installs it in "
                        "build/plotenv, or use a Python that has it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": FONT, "axes.titlesize": FONT + 1, "legend.fontsize": FONT - 1})
    return plt


def colour(name):
    return CORNER_COLOURS.get(name)


def finish(plt, figure, title, text, path):
    """Title, source footnote, and a small PNG."""
    figure.suptitle(title, fontsize=FONT + 2)
    figure.text(0.01, 0.01, f"Source: {text}.", fontsize=FONT - 1, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size / 1000:.0f} kB, over {MAX_BYTES / 1000:.0f} kB")
    print(f"plot_datasheet: wrote {path} ({size / 1000:.1f} kB)", flush=True)


def plot_tempco(plt, data, names, out):
    folders = bench_folders(data, "tempco", [name for name, _vdd, _temp in names])
    figure, axes = plt.subplots(figsize=SIZE)
    for name, vdd, _temp in names:
        temp, vref = read_tempco(folders[name])
        tc, _vref27 = measure.box_tempco(temp, vref)
        axes.plot(temp, vref, color=colour(name), label=f"{name}, {vdd:g} V: {tc:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(title="corner, VDDA: box tempco", loc="best")
    finish(plt, figure, "VREF against temperature, code 1000 (untrimmed)",
           f"tempco bench; {source(folders)}", out / "vref_temperature.png")


def plot_wake(plt, data, names, out):
    benches = [("wake_pd", "time from PD falling (us)", "after PD falls"),
               ("ramp_1us", "time from the end of the 1 us VDDA ramp (us)", "after a 1 us ramp from zero")]
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    texts = []
    for axes, (bench_name, label, title) in zip(panels, benches):
        folders = bench_folders(data, bench_name, [name for name, _vdd, _temp in names])
        texts.append(f"{bench_name}: {source(folders)}")
        axes.axhspan(-100 * measure.BAND, 100 * measure.BAND, color="0.85", lw=0,
                     label=f"+-{100 * measure.BAND:g}% band")
        for name, _vdd, _temp in names:
            t, vref, final, t_settle = read_wake(folders[name], bench_name)
            shown = (t >= WAKE_SPAN_US[0] * 1e-6) & (t <= WAKE_SPAN_US[1] * 1e-6)
            axes.plot(t[shown] * 1e6, (vref[shown] / final - 1) * 100, color=colour(name), lw=1,
                      label=f"{name}: {t_settle * 1e6:.1f} us")
        axes.set_yscale("symlog", linthresh=1, linscale=1.5)
        axes.set_ylim(-110, 3)
        axes.set_yticks([-100, -10, -1, -0.5, 0, 0.5, 1])
        axes.set_yticklabels(["-100", "-10", "-1", "-0.5", "0", "0.5", "1"])
        axes.set_xlim(*WAKE_SPAN_US)
        axes.set_xlabel(label)
        axes.set_title(title)
        axes.grid(alpha=0.3)
        axes.legend(title="corner: settle", loc="lower right")
    panels[0].set_ylabel("VREF from its final value (% of final)")
    same = len({text.split(": ", 1)[1] for text in texts}) == 1
    finish(plt, figure, "Wake-up, settling to 0.5% of final VREF",
           f"wake_pd and ramp_1us benches; {texts[0].split(': ', 1)[1]}" if same else "; ".join(texts),
           out / "wake.png")


def plot_loop(plt, data, names, out):
    folders = bench_folders(data, "loop", [name for name, _vdd, _temp in names])
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, _vdd, _temp in names:
        f, t, margins = read_loop(folders[name])
        gain.semilogx(f, 20 * np.log10(np.abs(t)), color=colour(name), lw=1,
                      label=f"{name}: {margins['ugf_hz'] / 1e3:.0f} kHz, PM {margins['pm_deg']:.0f} deg")
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(t))), color=colour(name), lw=1)
    gain.axhline(0, color="0.5", lw=0.8)
    phase.axhline(-180, color="0.5", lw=0.8)
    phase.set_ylim(-360, 20)
    phase.set_yticks([-360, -270, -180, -90, 0])
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    gain.legend(title="corner: unity gain, phase margin", loc="lower left")
    finish(plt, figure, "OTA loop gain T (Tian's probe at OTA_OUT to VG)",
           f"loop bench; {source(folders)}", out / "loop_gain.png")


def plot_trim_codes(plt, data, names, out):
    folders = bench_folders(data, "trim", [name for name, _vdd, _temp in names], NO_TRIM)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, vdd, temp in names:
        codes, vrefs = read_trim_codes(folders[name])
        axes.plot(codes, vrefs, marker="o", ms=3, lw=1, color=colour(name),
                  label=f"{name}, {vdd:g} V, {temp:g} C")
    axes.axvline(8, color="0.5", lw=0.8, ls=":", label="reset code 1000")
    axes.axhline(trim.TARGET, color="0.5", lw=0.8, ls="--", label=f"test target {trim.TARGET:g} V")
    axes.set_xticks(range(16))
    axes.set_xticklabels([f"{code:04b}" for code in range(16)], rotation=90)
    axes.set_xlabel("trim code TRIM[3:0]")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right")
    finish(plt, figure, "VREF against trim code (a set bit shorts its segment)",
           f"trim bench; {source(folders)}", out / "trim_codes.png")


def plot_trim_load(plt, data, names, out):
    folders = bench_folders(data, "trim_load", [name for name, _vdd, _temp in names], NO_TRIM)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    lows, highs = [], []
    for name, _vdd, _temp in names:
        t, vref, _vdda, codes, t_write = read_trim_load(folders[name])
        top.plot(t * 1e6, vref, color=colour(name), lw=1, label=name)
        bottom.step(t * 1e6, codes, where="post", color=colour(name), lw=1)
        settled = t >= t_write / 2
        lows.append(np.min(vref[settled]))
        highs.append(np.max(vref[settled]))
        top.axvline(t_write * 1e6, color=colour(name), lw=0.6, ls=":")
    span = max(highs) - min(lows)
    top.set_ylim(min(lows) - 0.3 * span, max(highs) + 0.3 * span)
    top.set_ylabel("VREF (V)")
    top.grid(alpha=0.3)
    top.legend(title="corner (dotted: code written)", loc="lower left", ncol=2)
    bottom.set_yticks([8, 15])
    bottom.set_yticklabels(["1000", "1111"])
    bottom.set_ylim(-1, 16)
    bottom.set_ylabel("TRIM pins")
    bottom.set_xlabel("time from the start of the VDDA ramp (us)")
    bottom.grid(alpha=0.3)
    finish(plt, figure, "VDDA ramp, reset to code 1000, then 1111 written",
           f"trim_load bench; {source(folders)}", out / "trim_load.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("data", nargs="?", default="build/signoff", help="signoff's data folder")
    parser.add_argument("out", nargs="?", default="doc/datasheet", help="folder of the PNGs")
    parser.add_argument("--no-trim", action="store_true", help="skip trim_codes.png and trim_load.png")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "amroc.limits.toml"),
                        help="the locked corners")
    args = parser.parse_args(argv)
    plots = [plot_tempco, plot_wake, plot_loop]
    if args.no_trim:
        print("plot_datasheet: note: --no-trim: trim_codes.png and trim_load.png are not drawn",
              flush=True)
    else:
        plots += [plot_trim_codes, plot_trim_load]
    try:
        names = corners(args.limits)
        plt = pyplot()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        print(f"plot_datasheet: {args.data}/{CONFIG}/spec, corners {' '.join(n for n, _v, _t in names)}",
              flush=True)
        for plot in plots:
            plot(plt, args.data, names, out)
    except (PlotError, measure.MeasureError, bench.BenchError) as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
