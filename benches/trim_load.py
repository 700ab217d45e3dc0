#!/usr/bin/env python3
"""amroc trim load: the macro's transistors with the trim register (rtl/amroc_trim.sv through
ngspice's d_cosim) after a supply ramp, reset to 1000, then the stored code 1111 written late.

A command bench of signoff/amroc.toml (cell amroc_core), run in $SIGNOFF_DIR with the corner's
kit header $SIGNOFF_HEADER and netlist $SIGNOFF_NETLIST. VDDA rises from zero to the corner's
supply in 1 us; the power-on reset holds rst_n low to 2 us, so the register gives 1000 and VREF
settles untrimmed; at 30 us the option-byte loader writes 1111 (7 steps down).

It prints VREF before and after the write, the move, the settle to 0.5% of the new final value
after the write's clock edge, and the codes read on the TRIM pins before and after. It exits
non-zero when ngspice fails, the register's .vvp is missing or stale, or a figure can't be taken.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model as bench  # noqa: E402  (deck writing and ngspice runs)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "trim_load"
VVP = ROOT / "build" / "logic" / "amroc_trim_cosim.vvp"
VVP_SOURCES = [ROOT / "benches" / "logic" / "amroc_trim_cosim.sv", ROOT / "rtl" / "amroc_trim.sv"]

LOGIC = 1.8                     # V, the loader's supply
EDGE = 5e-9                     # s
RELEASE = 2e-6                  # s, power-on reset released
WRITE = 30e-6                   # s, data and load set up; the clock rises 1 us later
CODE = 15                       # the stored code written
STOP = WRITE + 31e-6            # s
BEFORE = 2e-6                   # s, VREF before the write: its average over the last 2 us


def pwl(levels):
    """A PWL text from [(time s, level 0/1)], each change a 5 ns edge to 0 or LOGIC."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if time <= points[-1][0] + EDGE:
            raise bench.BenchError(f"waveform changes at {time:g} s, too soon after the last edge")
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.6g} {level * LOGIC:g}" for time, level in points)


def stimulus(code=CODE):
    """{signal: [(time, level)]}: rst_n low to RELEASE; data and load at WRITE, one clock at
    WRITE + 1 us, load low at WRITE + 3 us."""
    clock = WRITE + 1e-6
    signals = {"RST_N": [(0.0, 0), (RELEASE, 1)], "CLK": [(0.0, 0), (clock, 1), (clock + 1e-6, 0)],
               "LOAD": [(0.0, 0), (WRITE, 1), (WRITE + 3e-6, 0)]}
    for bit in range(4):
        signals[f"DATA{bit}"] = [(0.0, 0), (WRITE, code >> bit & 1)]
    return signals, clock


def pins_code(levels, vdda):
    """The code on TRIM3..0 from their voltages: a bit is high above VDDA/2."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > 0.5 * vdda)


def figures_load(t, vref, vdda, trims, clock):
    """Figures from the run: trims is [trim0, trim1, trim2, trim3] voltage arrays."""
    before = measure.time_average(t, vref, clock - BEFORE, clock)
    final = measure.time_average(t, vref, t[-1] - measure.FINAL_WINDOW, t[-1])
    at_before = np.searchsorted(t, clock - 0.5e-6)
    figures = {
        "vref_before_v": before,
        "vref_after_v": final,
        "move_mv": (before - final) * 1e3,
        "t_settle_load_us": measure.settle(t, vref, clock, final) * 1e6,
        "vref_low_after_v": float(np.min(vref[t >= clock])),
        "code_before": pins_code([trim[at_before] for trim in trims], vdda[at_before]),
        "code_after": pins_code([trim[-1] for trim in trims], vdda[-1]),
    }
    return figures


def main():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    if not VVP.is_file():
        raise bench.BenchError(f"{VVP} is missing: run make logic")
    for source in VVP_SOURCES:
        if VVP.stat().st_mtime < source.stat().st_mtime:
            raise bench.BenchError(f"{VVP} is older than {source}: run make logic")
    signals, clock = stimulus()
    fields = {"HEADER": env["SIGNOFF_HEADER"], "CIRCUIT": bench.transistors(),
              "VDD": f"{float(env['SIGNOFF_VDD']):g}", "VVP": str(VVP), "STOP": f"{STOP:.6g}"}
    fields.update({name: pwl(levels) for name, levels in signals.items()})
    deck = bench.write_deck("load.sp", "load.sp", fields, folder=DECKS)
    log = bench.run(deck)
    if "syntax error" in log.lower():
        raise bench.BenchError("load.sp: the register did not load in d_cosim (see load.log)")

    columns = measure.read_columns(folder / "load.dat")
    t = measure.increasing_time(measure.column(columns, next(iter(columns))))
    vref, vdda = measure.column(columns, "vref"), measure.column(columns, "vdda")
    trims = [measure.column(columns, f"trim{bit}") for bit in range(4)]
    figures = figures_load(t, vref, vdda, trims, clock)
    if figures["code_before"] != 8:
        raise bench.BenchError(f"the TRIM pins read {figures['code_before']:04b} before the write, not 1000")
    if figures["code_after"] != CODE:
        raise bench.BenchError(f"the TRIM pins read {figures['code_after']:04b} after the write, not {CODE:04b}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, measure.MeasureError, OSError) as error:
        print(f"trim load bench: {error}", file=sys.stderr)
        sys.exit(1)
