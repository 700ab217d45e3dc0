#!/usr/bin/env python3
"""amroc trim search: the test procedure on the macro's transistors at one corner and sample.

A command bench of signoff/amroc.toml (cell amroc_core), run in $SIGNOFF_DIR with the corner's
kit header $SIGNOFF_HEADER and netlist $SIGNOFF_NETLIST. One ngspice run, so one mismatch draw:

  procedure    at 27 C and VDDA 3.3 V with code 1000, measure VREF; code = 1000 +
               round((VREF - 0.750 V) / step), clamped to 0000..1111; write it, measure again
  tempco       the chosen code from -40 to 105 C at 3.3 V (box method)
  codes        every code at the corner's supply and temperature: monotonic, smallest and
               largest step
  drift        codes 0000 and 1111 at -40 and 105 C, 2.0 and 3.6 V: what the switches'
               on-resistance moves at code 1111 beyond the core's own drift
A second, small run takes the off switches' leakage at 105 C with each segment's voltage
across it (schematic sizes from scripts/gen_res_array.py, the corner's models).

A mismatch sample ($SIGNOFF_SEED set) runs the procedure and the codes only: the rows over the
seeds judge the trimmed error, while the tempco, the drift and the leakage are the corners'.

It prints name = value lines and exits non-zero when a simulation or a figure fails.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_res_array  # noqa: E402  (the trim's segments and switches)
import measure  # noqa: E402
import model as bench  # noqa: E402  (deck writing and ngspice runs)

DECKS = Path(__file__).resolve().parent / "trim"
TARGET = 0.750                  # V
STEP = TARGET / 328             # V: one step is R3(1000) / 328 (an eighth of a unit of 41), the test program's constant
VTEST = 3.3                     # V
TTEST = 27.0                    # C
TEMPS = "-40 105 5"             # C: the trimmed tempco's sweep
DRIFT_TEMPS = (-40.0, 105.0)         # C
DRIFT_VDDS = (2.0, 3.6)               # V
LEAK_TEMP = 105.0               # C

PROCEDURE = re.compile(r"^procedure vfirst (\S+) code (\S+) vtrim (\S+)$", re.MULTILINE)
CODES_LINE = re.compile(r"^codes ((?:\S+ ?)+)$", re.MULTILINE)
DRIFT_LINE = re.compile(r"^drift vdd (\S+) temps ((?:\S+ ?)+)$", re.MULTILINE)
LEAK_LINE = re.compile(r"^leak (XSW\d) (\S+)\s*$", re.MULTILINE)


# the procedure and the figures (pure functions, tested in tests/test_trim.py)

def choose_code(vref, target=TARGET, step=STEP):
    """The test procedure's code from VREF at code 1000: a higher code gives a lower VREF."""
    return min(15, max(0, 8 + math.floor((vref - target) / step + 0.5)))


def code_steps(vrefs):
    """VREF(code) - VREF(code + 1) for code 0..14 from {code: VREF} (V)."""
    if sorted(vrefs) != list(range(16)):
        raise bench.BenchError(f"codes {sorted(vrefs)}, expected 0 to 15")
    return np.array([vrefs[code] - vrefs[code + 1] for code in range(15)])


def switch_drift(drift, reference):
    """Largest |VREF(1111) - VREF(0000) r| over the ends, with r = VREF(1111) / VREF(0000) at
    the trim point: the switches' on-resistance drift at code 1111, the core's own taken out (V).
    drift is {(temp, vdd): (vref0000, vref1111)}; reference is that pair at the trim point."""
    ratio = reference[1] / reference[0]
    if not drift:
        raise bench.BenchError("no drift point")
    return max(abs(v15 - v0 * ratio) for v0, v15 in drift.values())


def segment_voltages(vref0000):
    """Each switch's drain-source voltage when off, at code 0000: its segment's share of VREF."""
    units = {name: 1.0 / parallel for name, _top, _bottom, parallel, _reason in gen_res_array.STEPS}
    fixed = sum(count for name, _first, _last, count, _reason in gen_res_array.STRINGS if name == "R3")
    total = fixed + sum(units.values())
    across = {}
    for name, top, bottom, parallel, _reason in gen_res_array.STEPS:
        for switch, drain, _gate, source, _width, _why in gen_res_array.SWITCHES:
            if (drain, source) == (top, bottom):
                across[switch] = vref0000 * units[name] / total
    if len(across) != len(gen_res_array.SWITCHES):
        raise bench.BenchError("a switch does not sit across one segment")
    return across


def echoed(log):
    """The log's lines with ngspice's quotes round an echoed vector taken off."""
    return "\n".join(line.strip().strip('"').strip() for line in log.splitlines())


def parse_procedure(log):
    found = PROCEDURE.findall(echoed(log))
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} procedure lines, expected 1")
    vfirst, code, vtrim = found[0]
    return float(vfirst), int(float(code)), float(vtrim)


def parse_codes(log):
    """{code: VREF} from the one `codes` line: 16 values, code 0000 first."""
    found = CODES_LINE.findall(echoed(log))
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} codes lines, expected 1")
    values = [float(word) for word in found[0].split()]
    if len(values) != 16:
        raise bench.BenchError(f"{len(values)} codes swept, expected 16")
    return dict(enumerate(values))


def parse_drift(log):
    """{(temp, vdd): (VREF at 0000, VREF at 1111)} from the `drift` lines. Each line gives its
    supply, then its temperatures, then the sweep: code 0 and 15 at each temperature in turn."""
    drift = {}
    for vdd_text, rest in DRIFT_LINE.findall(echoed(log)):
        words = rest.split()
        temps = [float(word) for word in words[:-2 * (len(words) // 3)]]
        values = [float(word) for word in words[len(temps):]]
        if not temps or len(values) != 2 * len(temps):
            raise bench.BenchError(f"drift line at {vdd_text} V: {len(temps)} temperatures, "
                                   f"{len(values)} values")
        for index, temp in enumerate(temps):
            key = (temp, float(vdd_text))
            if key in drift:
                raise bench.BenchError(f"drift at {temp:g} C, {vdd_text} V given twice")
            drift[key] = (values[2 * index], values[2 * index + 1])
    return drift


def leak_deck(across):
    switches, prints = [], []
    widths = {name: (width, gen_res_array.SWITCH_L)
              for name, _d, _g, _s, width, _why in gen_res_array.SWITCHES}
    for name, volts in sorted(across.items()):
        width, length = widths[name]
        switches += [f"{name} d_{name} 0 0 0 {gen_res_array.SWITCH} w={width} l={length}",
                     f"V{name} d_{name} 0 {volts:.6g}"]
        prints += [f"let leak = -i(V{name})", f'echo "leak {name} $&leak"']
    return "\n".join(switches), "\n".join(prints)


# the bench

def main():
    env = bench.environment()
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}

    # one run: procedure, trimmed tempco, codes, drift; a mismatch sample stops after the codes
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    deck = bench.write_deck("trim.sp", "trim.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "CIRCUIT": bench.transistors(), "VTEST": f"{VTEST:g}",
        "TTEST": f"{TTEST:g}", "TARGET": f"{TARGET:g}", "STEP": f"{STEP:.9g}", "TEMPS": TEMPS,
        "VDD": f"{vdd:g}", "TEMP": f"{temp:g}", "VLOW": f"{DRIFT_VDDS[0]:g}",
        "VHIGH": f"{DRIFT_VDDS[1]:g}", "TLOW": f"{DRIFT_TEMPS[0]:g}", "THIGH": f"{DRIFT_TEMPS[1]:g}",
        "TSPAN": f"{DRIFT_TEMPS[1] - DRIFT_TEMPS[0]:g}",
        "SAMPLE": "set sample" if sample else "unset sample"}, folder=DECKS)
    log = bench.run(deck)

    vfirst, code, vtrim = parse_procedure(log)
    if code != choose_code(vfirst):
        raise bench.BenchError(f"the deck chose code {code}, the procedure gives {choose_code(vfirst)}")
    for name, value in (("first", vfirst), ("trimmed", vtrim)):
        if not bench.VREF_WORKING[0] <= value <= bench.VREF_WORKING[1]:
            raise bench.BenchError(f"VREF {name} {value:g} V is not the working state")
    figures["vref_untrimmed_v"] = vfirst
    figures["code"] = code
    figures["vref_trimmed_v"] = vtrim
    figures["trim_error_mv"] = (vtrim - TARGET) * 1e3

    vrefs = parse_codes(log)
    for each, value in vrefs.items():
        if not bench.VREF_WORKING[0] <= value <= bench.VREF_WORKING[1]:
            raise bench.BenchError(f"code {each} gives VREF {value:g} V, not the working state")
    steps = code_steps(vrefs)
    figures["monotonic"] = 1 if np.all(steps > 0) else 0
    figures["step_min_mv"] = float(np.min(steps)) * 1e3
    figures["step_max_mv"] = float(np.max(steps)) * 1e3

    if sample:
        return report(figures)

    columns = measure.read_columns(folder / "trimmed_tempco")
    t_sweep, v_sweep = measure.sorted_sweep(measure.column(columns, "temp-sweep"),
                                            measure.column(columns, "vref"))
    figures["tc_trimmed_ppm"], _ = measure.box_tempco(t_sweep, v_sweep)

    drift = parse_drift(log)
    ends = [(TTEST, VTEST)] + [(t0, v0) for v0 in DRIFT_VDDS for t0 in DRIFT_TEMPS]
    if sorted(drift) != sorted(ends):
        raise bench.BenchError(f"drift points {sorted(drift)}, expected {sorted(ends)}")
    reference = drift.pop((TTEST, VTEST))
    figures["switch_drift_mv"] = switch_drift(drift, reference) * 1e3

    # the off switches' leakage at 105 C, each with its segment's voltage at code 0000
    across = segment_voltages(max(pair[0] for end, pair in drift.items() if end[0] == LEAK_TEMP))
    switches, prints = leak_deck(across)
    deck = bench.write_deck("leak.sp", "leak.sp", {
        "HEADER": env["SIGNOFF_HEADER"], "SWITCHES": switches, "PRINTS": prints}, folder=DECKS)
    leaks = {name: float(value) for name, value in LEAK_LINE.findall(bench.run(deck))}
    if sorted(leaks) != sorted(across):
        raise bench.BenchError(f"leakage printed for {sorted(leaks)}, expected {sorted(across)}")
    figures["switch_leak_na"] = max(leaks.values()) * 1e9
    return report(figures)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, measure.MeasureError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
