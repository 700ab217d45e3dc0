#!/usr/bin/env python3
"""amroc trim model bench: the trim register (rtl/amroc_trim.sv through ngspice's d_cosim)
driving the Verilog-A model's TRIM pins, each code's VREF checked against the fitted step.

A command bench of signoff/amroc.toml with no corners: the typical corner's card from the model's
parameter table (model/parameters.md), VDDA 3.3 V, 27 C, PD low through 1 kohm. It works in
$SIGNOFF_DIR, or in build/logic/trim_model when run by hand.

  op         the model with its TRIM pins tied to 1000 by sources: VREF(1000)
  transient  VDDA from zero in 1 us with rst_n low, rst_n released; after the wake, VREF; then
             each code 0000 to 1111 loaded in turn through the register, VREF once settled

Checks, each a failure when it does not hold (s = trim_step of the card, tolerance 2% of a step):
  the code on the TRIM pins is the one expected (1000 after the reset)
  VREF after the reset equals VREF(1000)
  VREF(code) = VREF(1000) (1 + (8 - code) s)
  VREF(code) - VREF(code + 1) = VREF(1000) s
  VREF falls from each code to the next

It prints failures, checks, codes, step_min_mv, step_max_mv, trim_step and the VREFs, as
`name = value`. It exits non-zero when ngspice fails, when the compiled model or register is
missing or older than its source, when the card is missing or has no trim_step, or when a
figure cannot be taken.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402  (wrdata columns and window averages)
import model as bench  # noqa: E402  (ngspice runs)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "trim_model"
PARAMETERS = ROOT / "model" / "parameters.md"
OSDI = ROOT / "build" / "model" / "amroc.osdi"
OSDI_SOURCES = [ROOT / "model" / "amroc.va"]
VVP = ROOT / "build" / "logic" / "amroc_trim_cosim.vvp"
VVP_SOURCES = [ROOT / "benches" / "logic" / "amroc_trim_cosim.sv", ROOT / "rtl" / "amroc_trim.sv"]

CORNER = "tt"
VDDA = 3.3                               # V
TEMP = 27.0                              # C
CODES = range(16)
CODE_NOMINAL = 8                         # 1000, the reset code
TOLERANCE = 0.02                         # of one step
VREF_WORKING = (0.6, 0.9)                # V: outside, not the working state

# the loader's sequence (s)
EDGE = 5e-9
RELEASE = 2e-6                           # rst_n rises, VDDA up since 1 us
FIRST = 40e-6                            # the first code's slot starts; the wake is over
SLOT = 20e-6                             # one code: data, load, clock, then the settle
DATA_AT, LOAD_AT, CLOCK_AT, CLOCK_LOW_AT, LOAD_LOW_AT = 1e-6, 2e-6, 3e-6, 4e-6, 5e-6
WINDOW = 2e-6                            # VREF averaged over each slot's last 2 us
STOP = FIRST + len(CODES) * SLOT

FATAL = re.compile(r"error|abort|fail|timestep too small|not available|could not find|"
                   r"singular|unknown|no such", re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping failed|source stepping failed", re.IGNORECASE)
OP_LINE = re.compile(r"^op code 1000 vref (\S+)\s*$", re.MULTILINE)
CARD_LINE = re.compile(rf"^\.model\s+(amroc_{CORNER})\s+amroc\s+(.*)$", re.MULTILINE)
PARAMETER = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


BenchError = bench.BenchError


# the card

def card(text, corner=CORNER):
    """(model name, card line, {parameter: value}) of the corner's `.model` line; it must be
    there once and carry trim_step."""
    lines = [match for match in CARD_LINE.finditer(text) if match.group(1) == f"amroc_{corner}"]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} `.model amroc_{corner} amroc` lines in the parameter "
                         "table, expected 1")
    name, fields = lines[0].group(1), lines[0].group(2).split()
    parameters = {}
    for field in fields:
        match = PARAMETER.match(field)
        if not match:
            raise BenchError(f"amroc_{corner}: unreadable parameter {field!r}")
        try:
            parameters[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"amroc_{corner}: {field!r} is not a number") from None
    if "trim_step" not in parameters:
        raise BenchError(f"amroc_{corner} has no trim_step: regenerate the parameter table "
                         "(make model-table)")
    if not 0 < parameters["trim_step"] < 0.05:
        raise BenchError(f"amroc_{corner}: trim_step {parameters['trim_step']:g} is not a step")
    return name, lines[0].group(0).strip(), parameters


# the loader's waveforms

def pwl(levels):
    """A PWL text from [(time s, level 0/1)], each change a 5 ns edge to 0 or VDDA."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        if time <= points[-1][0] + EDGE:
            raise BenchError(f"waveform changes at {time:g} s, too soon after the last edge")
        if level != points[-1][1]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
    return " ".join(f"{time:.6g} {level * VDDA:g}" for time, level in points)


def slot_start(code):
    return FIRST + code * SLOT


def stimulus(codes=CODES):
    """{signal: [(time, level)]} of rst_n, clk, load and data: rst_n low until RELEASE, then
    each code loaded in its own slot."""
    signals = {"RST_N": [(0.0, 0), (RELEASE, 1)], "CLK": [(0.0, 0)], "LOAD": [(0.0, 0)]}
    for bit in range(4):
        signals[f"DATA{bit}"] = [(0.0, 0)]
    for code in codes:
        start = slot_start(code)
        for bit in range(4):
            signals[f"DATA{bit}"].append((start + DATA_AT, code >> bit & 1))
        signals["LOAD"] += [(start + LOAD_AT, 1), (start + LOAD_LOW_AT, 0)]
        signals["CLK"] += [(start + CLOCK_AT, 1), (start + CLOCK_LOW_AT, 0)]
    return signals


def windows(codes=CODES):
    """{label: (start, end, code expected on the pins)}: 'reset' before the first slot, then
    each code at the end of its slot."""
    spans = {"reset": (FIRST - WINDOW, FIRST, CODE_NOMINAL)}
    for code in codes:
        end = slot_start(code) + SLOT
        spans[code] = (end - WINDOW, end, code)
    return spans


# the checks (pure functions, tested in tests/test_trim_model.py)

def pin_code(levels, vdda=VDDA):
    """The code that TRIM3..TRIM0's levels (V) give, each high above VDDA/2."""
    return sum(1 << bit for bit, level in zip((3, 2, 1, 0), levels) if level > vdda / 2)


def check_pins(read):
    """Failures where the pins' code {label: (expected, read)} is not the one expected."""
    return [f"{label}: TRIM pins give {got:04b}, expected {want:04b}"
            for label, (want, got) in read.items() if got != want]


def check_trim(vref_1000, vref_reset, table, step, tolerance=TOLERANCE):
    """(failures, number of checks, smallest step V, largest step V) of the code table
    {code: VREF} against VREF(1000) (1 + (8 - code) step)."""
    missing = [code for code in CODES if code not in table]
    if missing:
        raise BenchError(f"no VREF for codes {', '.join(f'{c:04b}' for c in missing)}")
    if not step > 0:
        raise BenchError(f"trim step {step:g} is not positive")
    if not VREF_WORKING[0] <= vref_1000 <= VREF_WORKING[1]:
        raise BenchError(f"VREF(1000) = {vref_1000:g} V is not the working state")
    unit = vref_1000 * step
    band = tolerance * unit
    failures, checks = [], 0

    # check the reset code
    checks += 1
    if abs(vref_reset - vref_1000) > band:
        failures.append(f"after reset: VREF {vref_reset * 1e3:.4f} mV, expected VREF(1000) "
                        f"{vref_1000 * 1e3:.4f} mV ({(vref_reset - vref_1000) / unit:+.3f} steps)")
    # check each code
    for code in CODES:
        checks += 1
        expected = vref_1000 * (1 + (CODE_NOMINAL - code) * step)
        error = table[code] - expected
        if abs(error) > band:
            failures.append(f"code {code:04b}: VREF {table[code] * 1e3:.4f} mV, expected "
                            f"{expected * 1e3:.4f} mV ({error / unit:+.3f} steps)")
    # check each step and its sign
    steps = [table[code] - table[code + 1] for code in CODES[:-1]]
    for code, size in zip(CODES, steps):
        checks += 2
        if abs(size - unit) > band:
            failures.append(f"step {code:04b} to {code + 1:04b}: {size * 1e3:.4f} mV, expected "
                            f"{unit * 1e3:.4f} mV")
        if not size > 0:
            failures.append(f"step {code:04b} to {code + 1:04b}: VREF does not fall "
                            f"({size * 1e3:+.4f} mV)")
    return failures, checks, min(steps), max(steps)


# runs

def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "trim_model")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return folder


def fresh(product, sources, make):
    if not product.is_file():
        raise BenchError(f"{product} is missing: run make {make}")
    for source in sources:
        if product.stat().st_mtime < source.stat().st_mtime:
            raise BenchError(f"{product} is older than {source}: run make {make}")


def write_deck(folder, template, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    if re.search(r"@[A-Z_0-9]+@", text):
        raise BenchError(f"{template}: a field is left unfilled")
    path = folder / template
    path.write_text(text)
    return path


def run(deck):
    """One ngspice run in the deck's folder; its log. Fails on any error line."""
    print(f"trim_model: ngspice {deck.name}", file=sys.stderr)
    return bench.run(deck, FATAL, RECOVERED)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--parameters", type=Path, default=PARAMETERS,
                           help="the model's parameter table (default model/parameters.md)")
    options = arguments.parse_args(argv)

    fresh(OSDI, OSDI_SOURCES, "model")
    fresh(VVP, VVP_SOURCES, "logic")
    try:
        text = options.parameters.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {options.parameters}: {error.strerror}") from None
    name, card_line, parameters = card(text)
    step = parameters["trim_step"]
    folder = run_folder()
    common = {"CARD": card_line, "MODEL": name, "OSDI": str(OSDI), "VDDA": f"{VDDA:g}",
              "TEMP": f"{TEMP:g}"}

    # measure VREF(1000), TRIM pins tied
    log = run(write_deck(folder, "op.sp", common))
    found = OP_LINE.findall(log)
    if len(found) != 1:
        raise BenchError(f"op.sp: {len(found)} VREF lines in the log, expected 1")
    vref_1000 = measure.parse_value(found[0])

    # run the register through d_cosim
    fields = dict(common, VVP=str(VVP), STOP=f"{STOP:.6g}", OUT="trim.dat",
                  IN_LOW=f"{0.4 * VDDA:g}", IN_HIGH=f"{0.6 * VDDA:g}")
    fields.update({signal: pwl(levels) for signal, levels in stimulus().items()})
    run(write_deck(folder, "trim.sp", fields))
    columns = measure.read_columns(folder / "trim.dat")
    time = measure.increasing_time(measure.column(columns, next(iter(columns))))
    vref = measure.column(columns, "vref")
    pins = [measure.column(columns, f"trim{bit}") for bit in (3, 2, 1, 0)]

    # average each window
    table, read = {}, {}
    for label, (start, end, want) in windows().items():
        value = measure.time_average(time, vref, start, end)
        read[label] = (want, pin_code([measure.time_average(time, pin, start, end)
                                       for pin in pins]))
        if label == "reset":
            vref_reset = value
        else:
            table[label] = value

    failures = check_pins(read)
    trim_failures, checks, step_min, step_max = check_trim(vref_1000, vref_reset, table, step)
    failures += trim_failures
    checks += len(read)
    for failure in failures:
        print(f"trim_model: FAIL {failure}", file=sys.stderr)

    figures = {"failures": len(failures), "checks": checks, "codes": len(table),
               "step_min_mv": step_min * 1e3, "step_max_mv": step_max * 1e3,
               "trim_step": step, "vref_1000_v": vref_1000, "vref_reset_v": vref_reset,
               "vref_0000_v": table[0], "vref_1111_v": table[15]}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"trim_model: {error}", file=sys.stderr)
        sys.exit(1)
