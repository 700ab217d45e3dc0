#!/usr/bin/env python3
"""amroc trim register through the stock flow

Runs OpenROAD-flow-scripts on flow/amroc_trim/config.mk (rtl/amroc_trim.sv on the kit's sky130hd
cells), then reads the routed database (6_final.odb and its 6_final.spef) in OpenROAD once for
each of the flow's corners, one corner loaded at a time, with the committed SDC, propagated
clocks and a 5% derate (early 0.95, late 1.05). It prints, as `name = number`:

  setup_slack_slow_ns, hold_slack_slow_ns   worst setup (recovery too) and hold (removal too)
  setup_slack_fast_ns, hold_slack_fast_ns   slack, ss 100 C 1.60 V and ff -40 C 1.95 V
  route_drc_violations                      the detailed router's DRC report
  antenna_violations                        nets in the router's final antenna check
  unrouted_nets                             signal nets with two pins or more and no wire
  cells                                     standard cells after synthesis

A command bench of signoff/amroc.toml with no corners: it works in $SIGNOFF_DIR when signoff runs
it, in build/flow by hand. The run is bounded by counts that the configuration sets and this
script checks: the router's iterations (DETAILED_ROUTE_END_ITERATION) and the threads of every
OpenROAD run (NUM_CORES). It exits non-zero when the flow fails, a report or its section is
missing, a line cannot be read, a figure is missing, or the router stops at its iteration limit
unfinished.
"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "amroc_trim" / "config.mk"
SDC = ROOT / "flow" / "amroc_trim" / "constraint.sdc"
DESIGN = "amroc_trim"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")               # the flow's CORNERS, in the figures' names
THREADS = (1, 2)                         # NUM_CORES that the configuration may set
MOST_ROUTER_ITERATIONS = 20              # DETAILED_ROUTE_END_ITERATION; a clean route takes 1
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
SLACK_DIGITS = 4

TIMING_TCL = """\
# amroc trim register: timing at one corner
read_db {odb}
{liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# derate 5%, early and late
set_timing_derate -early {early}
set_timing_derate -late {late}

# check the constraints, then report every endpoint's worst path
check_setup -verbose > {report}
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 \\
    -format full_clock_expanded -digits {digits} >> {report}
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 \\
    -format full_clock_expanded -digits {digits} >> {report}
report_worst_slack -max -digits {digits} >> {report}
report_worst_slack -min -digits {digits} >> {report}

# count signal nets without wires
set routable 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] in {{POWER GROUND}}}} {{ continue }}
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} {{ continue }}
  incr routable
  if {{[$net getWire] eq "NULL"}} {{ incr unrouted }}
}}
set out [open {routing} w]
puts $out "unrouted nets $unrouted of $routable"
close $out
"""


class BenchError(Exception):
    """A flow that failed, or a report that cannot be read."""


def progress(text):
    print(f"flow: {text}", flush=True)


def read_report(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


# parsers

STARTPOINT = re.compile(r"^Startpoint: ")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")


def parse_timing(text):
    """{"setup": ns, "hold": ns}: the worst slack of the max and of the min paths of an
    OpenSTA report (check_setup, report_checks, then report_worst_slack -max and -min), checked
    against the report's own worst slack. Any warning of check_setup (an unclocked register, a
    port without delay, an unconstrained endpoint) fails."""
    paths = {"max": [], "min": []}
    worst = {}
    current = None

    def close(path):
        if path is None:
            return
        if path["type"] is None or path["slack"] is None:
            raise BenchError(f"timing report: the path from line {path['line']} has no "
                             f"{'path type' if path['type'] is None else 'slack'}")
        paths[path["type"]].append(path["slack"])

    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Warning:"):
            raise BenchError(f"timing report line {number}: {line.strip()}")
        if STARTPOINT.match(line):
            close(current)
            current = {"line": number, "type": None, "slack": None}
        elif line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match or current is None or current["type"] is not None:
                raise BenchError(f"timing report line {number}: cannot read {line.strip()!r}")
            current["type"] = match[1]
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match or current is None or current["slack"] is not None:
                raise BenchError(f"timing report line {number}: cannot read {line.strip()!r}")
            slack = float(match[1])
            violated = match[2] == "VIOLATED"
            if (slack < 0 and not violated) or (slack > 0 and violated):
                raise BenchError(f"timing report line {number}: slack {slack} marked {match[2]}")
            # keep a violation rounded to zero negative
            if violated and slack == 0:
                slack = -(10.0 ** -SLACK_DIGITS)
            current["slack"] = slack
        elif line.startswith("worst slack"):
            match = WORST.match(line)
            if not match:
                raise BenchError(f"timing report line {number}: cannot read {line.strip()!r}")
            worst[match[1]] = float(match[2])
    close(current)

    result = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        if not paths[kind]:
            raise BenchError(f"timing report: no {name} paths (Path Type: {kind})")
        if kind not in worst:
            raise BenchError(f"timing report: no 'worst slack {kind}' line")
        result[name] = min(paths[kind])
        if abs(result[name] - worst[kind]) > 1.5 * 10.0 ** -SLACK_DIGITS:
            raise BenchError(f"timing report: worst {name} path {result[name]} ns, but worst "
                             f"slack {kind} {worst[kind]} ns: a path is missing")
    return result


BBOX = re.compile(r"^\s*bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\)"
                  r" on Layer \S+\s*$")


def count_drc_violations(text):
    """Violations in the detailed router's DRC report (-output_drc); empty when clean."""
    count = 0
    expect = None
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            continue
        if line.startswith("violation type:") and expect is None:
            count += 1
            expect = "srcs"
        elif field.startswith("srcs:") and expect == "srcs":
            expect = "bbox"
        elif field.startswith("bbox") and expect == "bbox" and BBOX.match(line):
            expect = None
        else:
            raise BenchError(f"DRC report line {number}: cannot read {field!r}")
    if expect is not None:
        raise BenchError(f"DRC report: the last violation has no {expect}")
    return count


ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) optimization iteration")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")


def parse_route_log(text):
    """{"last_iteration", "violations", "antenna_nets"}: the detailed route step's log, the
    last of each (the antenna repair reruns the router, then the final check runs)."""
    found = {"last_iteration": None, "violations": None, "antenna_nets": None}
    for number, line in enumerate(text.splitlines(), 1):
        for key, tag, pattern in (("last_iteration", "DRT-0195", ITERATION),
                                  ("violations", "DRT-0199", VIOLATIONS),
                                  ("antenna_nets", "ANT-0002", ANTENNA_NETS)):
            if tag in line:
                match = pattern.search(line)
                if not match:
                    raise BenchError(f"route log line {number}: cannot read {line.strip()!r}")
                found[key] = int(match[1])
    for key, what in (("last_iteration", "no router iteration (DRT-0195)"),
                      ("violations", "no violation count (DRT-0199)"),
                      ("antenna_nets", "no antenna check (ANT-0002)")):
        if found[key] is None:
            raise BenchError(f"route log: {what}")
    return found


RATIO = re.compile(r"^\s*(Partial|Cumulative) area ratio:\s+-?[\d.]+\s*$")
REQUIRED = re.compile(r"^\s*Required ratio:\s+-?[\d.]+ \([\w ]+\)\s*(\(VIOLATED\))?\s*$")


def count_antenna_nets(text):
    """Violating nets in check_antennas' report (without -verbose it lists only those)."""
    nets = 0
    violated = None
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if line.startswith("Net: ") and field != "Net:":
            if violated is False:
                raise BenchError(f"antenna report line {number}: the net before lists no violation")
            nets += 1
            violated = False
        elif violated is None and field:
            raise BenchError(f"antenna report line {number}: {field!r} outside a net")
        elif not field or field.startswith("Pin:") or field.startswith("Layer:") \
                or RATIO.match(line):
            continue
        elif field.startswith("Required ratio:"):
            match = REQUIRED.match(line)
            if not match:
                raise BenchError(f"antenna report line {number}: cannot read {field!r}")
            violated = violated or bool(match[1])
        else:
            raise BenchError(f"antenna report line {number}: cannot read {field!r}")
    if violated is False:
        raise BenchError("antenna report: the last net lists no violation")
    return nets


CELLS = re.compile(r"^\s*(\d+)\s+(?:[\d.]+\s+)?cells\s*$|^\s*Number of cells:\s+(\d+)\s*$")


def count_cells(text, design=DESIGN):
    """Cells of the top module in yosys's synthesis statistics (synth_stat.txt)."""
    lines = text.splitlines()
    header = f"=== {design} ==="
    starts = [i for i, line in enumerate(lines) if line.strip() == header]
    if not starts:
        raise BenchError(f"synthesis statistics: no section {header!r}")
    for line in lines[starts[-1] + 1:]:
        if line.strip().startswith("==="):
            break
        if re.search(r"\bcells\b", line, re.IGNORECASE):
            match = CELLS.match(line)
            if not match:
                raise BenchError(f"synthesis statistics: cannot read {line.strip()!r}")
            return int(match[1] or match[2])
    raise BenchError(f"synthesis statistics: no cell count under {header!r}")


UNROUTED = re.compile(r"^unrouted nets (\d+) of (\d+)\s*$")


def parse_unrouted(text):
    """Unrouted signal nets from the timing run's routing report."""
    matches = [UNROUTED.match(line) for line in text.splitlines() if line.strip()]
    if len(matches) != 1 or matches[0] is None:
        raise BenchError(f"routing report: cannot read {text.strip()!r}")
    unrouted, routable = int(matches[0][1]), int(matches[0][2])
    if routable == 0:
        raise BenchError("routing report: no signal nets")
    return unrouted


# the flow

def tool_environment(work):
    """The environment with HOME and Qt's runtime folder in the run folder: KLayout and Qt write
    there, and no settings of the user's home reach the run."""
    home = work / "home"
    runtime = home / "runtime"
    runtime.mkdir(parents=True, exist_ok=True)
    runtime.chmod(0o700)
    return dict(os.environ, HOME=str(home), XDG_RUNTIME_DIR=str(runtime))


def flow_variables(work, names):
    """ORFS's own values of some variables for this configuration (its print-NAME target)."""
    command = ["make", "-s", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + [f"print-{n}" for n in names]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True,
                          env=tool_environment(work))
    if done.returncode != 0:
        raise BenchError(f"the flow cannot read {CONFIG}: {done.stderr.strip()}")
    values = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise BenchError(f"the flow sets no {', '.join(missing)}")
    return values


def limits(flow):
    """(threads, router iterations) from the flow's variables; each must be a small count."""
    counts = {}
    for name in ("NUM_CORES", "DETAILED_ROUTE_END_ITERATION"):
        if not flow[name].isdigit():
            raise BenchError(f"the flow's {name} is {flow[name]!r}, not a count")
        counts[name] = int(flow[name])
    threads, iterations = counts["NUM_CORES"], counts["DETAILED_ROUTE_END_ITERATION"]
    if threads not in THREADS:
        raise BenchError(f"the flow would run on {threads} threads, not 1 or 2")
    if not 0 < iterations <= MOST_ROUTER_ITERATIONS:
        raise BenchError(f"the router's limit of {iterations} iterations is not 1 to "
                         f"{MOST_ROUTER_ITERATIONS}")
    return threads, iterations


def run_flow(work, log_path):
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    step = re.compile(r"scripts/(?:flow|synth)\.sh (?:\S*/)?(\w+?)(?:\.tcl)? ")
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True,
                                   env=tool_environment(work))
        for line in process.stdout:
            log.write(line)
            match = step.search(line)
            if match:
                progress(f"step {match[1]}")
        status = process.wait()
    if status != 0:
        tail = "".join(Path(log_path).read_text(errors="replace").splitlines(True)[-15:])
        raise BenchError(f"the flow failed (exit {status}, log {log_path}):\n{tail}")


def run_timing(corner, openroad, threads, libraries, results, folder):
    """One OpenROAD run at one corner; its timing and routing reports."""
    report = folder / f"timing_{corner}.rpt"
    routing = folder / f"routing_{corner}.rpt"
    for path in (report, routing):
        path.unlink(missing_ok=True)
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
        liberty="\n".join(f"read_liberty {library}" for library in libraries.split()),
        early=DERATE_EARLY, late=DERATE_LATE, digits=SLACK_DIGITS, report=report,
        routing=routing))
    for needed in (results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise BenchError(f"the routed database is missing: {needed}")
    done = subprocess.run([openroad, "-no_init", "-threads", str(threads), "-exit", script.name],
                          cwd=folder, capture_output=True, text=True,
                          env=tool_environment(folder.parent))
    log = done.stdout + done.stderr
    (folder / f"timing_{corner}.log").write_text(log)
    errors = [line for line in log.splitlines() if "[ERROR" in line or line.startswith("Error")]
    if done.returncode != 0 or errors:
        raise BenchError(f"timing at {corner} failed (exit {done.returncode}): "
                         f"{errors[0] if errors else log.strip()[-400:]}")
    return (parse_timing(read_report(report, f"timing report at {corner}")),
            parse_unrouted(read_report(routing, f"routing report at {corner}")))


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # clear this design's earlier run
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
    for folder in ("home", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    names = ["CORNERS", "OPENROAD_EXE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "NUM_CORES",
             "DETAILED_ROUTE_END_ITERATION"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    flow = flow_variables(work, names)
    if sorted(flow["CORNERS"].split()) != sorted(CORNERS):
        raise BenchError(f"the flow's CORNERS are {flow['CORNERS']!r}, not "
                         f"{' '.join(CORNERS)}")
    threads, iterations = limits(flow)

    # run the stock flow
    progress(f"stock flow in {work} ({threads} thread(s), at most {iterations} router "
             "iterations)")
    run_flow(work, work / "flow.log")
    progress(f"flow done in {time.monotonic() - start:.0f} s")
    results = Path(flow["RESULTS_DIR"])
    reports = Path(flow["REPORTS_DIR"])
    logs = Path(flow["LOG_DIR"])

    # read the router's reports
    route = parse_route_log(read_report(logs / "5_2_route.log", "the detailed route log"))
    drc = count_drc_violations(read_report(reports / "5_route_drc.rpt", "the DRC report"))
    if drc != route["violations"]:
        raise BenchError(f"the DRC report lists {drc} violations, the router's log "
                         f"{route['violations']}")
    antenna = count_antenna_nets(read_report(reports / "drt_antennas.log", "the antenna report"))
    if antenna != route["antenna_nets"]:
        raise BenchError(f"the antenna report lists {antenna} nets, the router's log "
                         f"{route['antenna_nets']}")
    cells = count_cells(read_report(reports / "synth_stat.txt", "the synthesis statistics"))

    # time each corner alone
    figures = {}
    timing_folder = work / "timing"
    timing_folder.mkdir(exist_ok=True)
    unrouted = []
    for corner in CORNERS:
        progress(f"timing at {corner}")
        slack, open_nets = run_timing(corner, flow["OPENROAD_EXE"], threads,
                                      flow[f"{corner.upper()}_LIB_FILES"], results, timing_folder)
        figures[f"setup_slack_{corner}_ns"] = slack["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack["hold"]
        unrouted.append(open_nets)
    figures["route_drc_violations"] = drc
    figures["antenna_violations"] = antenna
    figures["unrouted_nets"] = max(unrouted)
    figures["cells"] = cells
    progress(f"wall time {time.monotonic() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:g}")

    # fail a router stopped by its limit (it stops early only when clean)
    if drc:
        raise BenchError(f"the router ended at iteration {route['last_iteration']} (limit "
                         f"{iterations}) with {drc} violations")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
