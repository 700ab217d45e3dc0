"""Tests of the stock flow bench's parsers (benches/flow.py): OpenSTA's timing report, the
detailed router's DRC report and log, check_antennas' report, yosys's statistics and the
routing count, on excerpts of this design's runs in tests/cases/flow/."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def paths_and_tail(text):
    """The report's path blocks and the worst-slack lines after them."""
    body, _, _ = text.partition("worst slack")
    tail = text[len(body):]
    blocks = ["Startpoint:" + block for block in body.split("Startpoint:")[1:]]
    return blocks, tail


# timing report

def test_known_slack_at_slow():
    slack = flow.parse_timing(case("timing_slow.rpt"))
    # worst setup: trim[3] to its output port; worst hold: the trim[0] register loop
    assert slack["setup"] == pytest.approx(6.1096, abs=1e-4)
    assert slack["hold"] == pytest.approx(0.9813, abs=1e-4)


def test_setup_and_hold_not_swapped_when_min_paths_come_first():
    blocks, tail = paths_and_tail(case("timing_slow.rpt"))
    minimum_first = "".join([b for b in blocks if "Path Type: min" in b]
                            + [b for b in blocks if "Path Type: max" in b]) + tail
    slack = flow.parse_timing(minimum_first)
    assert slack["setup"] == pytest.approx(6.1096, abs=1e-4)
    assert slack["hold"] == pytest.approx(0.9813, abs=1e-4)


def test_negative_slack_stays_negative():
    slack = flow.parse_timing(case("timing_violated.rpt"))
    assert slack["setup"] == pytest.approx(-0.3904, abs=1e-4)
    assert slack["hold"] == pytest.approx(-0.1187, abs=1e-4)


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_worst_of_several_paths_in_both_orders(order):
    blocks, tail = paths_and_tail(case("timing_slow.rpt"))
    # three setup paths (8.1516, 6.1096, 6.8194) and three hold paths (1.2942, 0.9813, 3.3128)
    assert len(blocks) == 6
    if order == "reversed":
        blocks = blocks[::-1]
    slack = flow.parse_timing("".join(blocks) + tail)
    assert slack["setup"] == pytest.approx(6.1096, abs=1e-4)
    assert slack["hold"] == pytest.approx(0.9813, abs=1e-4)


def test_violation_rounded_to_zero_stays_negative():
    text = case("timing_violated.rpt").replace("-0.3904   slack (VIOLATED)",
                                                "-0.0000   slack (VIOLATED)")
    text = text.replace("worst slack max -0.3904", "worst slack max -0.0000")
    assert flow.parse_timing(text)["setup"] < 0


def test_timing_fails_when_the_worst_path_is_missing():
    blocks, tail = paths_and_tail(case("timing_slow.rpt"))
    without_worst = [b for b in blocks if "6.1096   slack" not in b]
    with pytest.raises(flow.BenchError, match="missing"):
        flow.parse_timing("".join(without_worst) + tail)


def test_timing_fails_without_hold_paths():
    blocks, tail = paths_and_tail(case("timing_slow.rpt"))
    setup_only = "".join(b for b in blocks if "Path Type: max" in b) + tail
    with pytest.raises(flow.BenchError, match="no hold paths"):
        flow.parse_timing(setup_only)


def test_timing_fails_without_worst_slack_lines():
    blocks, _ = paths_and_tail(case("timing_slow.rpt"))
    with pytest.raises(flow.BenchError, match="worst slack"):
        flow.parse_timing("".join(blocks))


def test_timing_fails_on_a_constraint_warning():
    warning = ("Warning: There are 4 output ports missing set_output_delay.\n"
               "  trim[0]\n  trim[1]\n  trim[2]\n  trim[3]\n")
    with pytest.raises(flow.BenchError, match="missing set_output_delay"):
        flow.parse_timing(warning + case("timing_slow.rpt"))


def test_timing_fails_on_an_empty_report():
    with pytest.raises(flow.BenchError):
        flow.parse_timing("No paths found.\n")


@pytest.mark.parametrize("old, new", [
    ("6.1096   slack (MET)", "6.10x96   slack (MET)"),
    ("6.1096   slack (MET)", "-6.1096   slack (MET)"),
    ("Path Type: min", "Path Type: minimum"),
    ("worst slack min 0.9813", "worst slack min n/a"),
])
def test_timing_fails_on_a_garbled_line(old, new):
    text = case("timing_slow.rpt")
    assert old in text
    with pytest.raises(flow.BenchError, match="cannot read|marked"):
        flow.parse_timing(text.replace(old, new, 1))


def test_timing_fails_on_a_path_without_slack():
    text = case("timing_slow.rpt").replace("8.1516   slack (MET)", "", 1)
    with pytest.raises(flow.BenchError, match="no slack"):
        flow.parse_timing(text)


# DRC report and router log

def test_drc_report_with_nine_violations():
    assert flow.count_drc_violations(case("drc_9.rpt")) == 9


def test_clean_drc_report_is_empty():
    assert flow.count_drc_violations("") == 0


def test_drc_report_fails_on_a_garbled_line():
    text = case("drc_9.rpt").replace("on Layer met1", "on met1", 1)
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.count_drc_violations(text)


def test_drc_report_fails_when_cut_short():
    lines = case("drc_9.rpt").splitlines()
    with pytest.raises(flow.BenchError, match="no bbox"):
        flow.count_drc_violations("\n".join(lines[:-1]))


def test_route_log_clean():
    route = flow.parse_route_log(case("route_clean.log"))
    assert route == {"last_iteration": 0, "violations": 0, "antenna_nets": 0}


def test_route_log_takes_the_last_iteration():
    # 7 violations after the 0th iteration, 9 after the 1st, where the router stopped
    route = flow.parse_route_log(case("route_stopped.log"))
    assert route["violations"] == 9
    assert route["last_iteration"] == 1


def test_route_log_fails_without_the_violation_count():
    text = "\n".join(line for line in case("route_clean.log").splitlines()
                     if "DRT-0199" not in line)
    with pytest.raises(flow.BenchError, match="DRT-0199"):
        flow.parse_route_log(text)


def test_route_log_fails_without_the_antenna_check():
    text = "\n".join(line for line in case("route_clean.log").splitlines()
                     if "ANT-0002" not in line)
    with pytest.raises(flow.BenchError, match="ANT-0002"):
        flow.parse_route_log(text)


def test_route_log_fails_on_a_garbled_count():
    text = case("route_stopped.log").replace("Number of violations = 9.",
                                             "Number of violations = many.")
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.parse_route_log(text)


# antenna report

def test_antenna_report_with_two_nets():
    assert flow.count_antenna_nets(case("antenna_2.rpt")) == 2


def test_clean_antenna_report_is_empty():
    assert flow.count_antenna_nets("") == 0


def test_antenna_report_fails_on_a_net_without_violation():
    text = case("antenna_2.rpt").replace("(Side area) (VIOLATED)", "(Side area) ", 1)
    with pytest.raises(flow.BenchError, match="no violation"):
        flow.count_antenna_nets(text)


def test_antenna_report_fails_on_a_garbled_line():
    text = case("antenna_2.rpt").replace("Required ratio: 2778.20 (Side area) (VIOLATED)",
                                         "Required ratio: ??? (Side area) (VIOLATED)")
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.count_antenna_nets(text)


# synthesis statistics and routing count

def test_cell_count():
    # 3 dfrtp, 1 dfstp (trim[3] sets to 1 on reset), 4 mux2
    assert flow.count_cells(case("synth_stat.txt")) == 8


def test_cell_count_fails_without_the_design_section():
    text = case("synth_stat.txt").replace("=== amroc_trim ===", "=== other ===")
    with pytest.raises(flow.BenchError, match="no section"):
        flow.count_cells(text)


def test_cell_count_fails_on_a_garbled_line():
    text = case("synth_stat.txt").replace("146.39 cells", "146.39 cells total")
    with pytest.raises(flow.BenchError, match="cannot read"):
        flow.count_cells(text)


def test_unrouted_nets():
    assert flow.parse_unrouted("unrouted nets 3 of 28\n") == 3
    assert flow.parse_unrouted("unrouted nets 0 of 28\n") == 0


@pytest.mark.parametrize("text", ["", "unrouted nets x of 28\n", "unrouted nets 0 of 0\n",
                                  "unrouted nets 0 of 28\nunrouted nets 1 of 28\n"])
def test_unrouted_nets_fails_on_a_bad_report(text):
    with pytest.raises(flow.BenchError):
        flow.parse_unrouted(text)


# run limits

def test_limits_of_the_configuration():
    assert flow.limits({"NUM_CORES": "1", "DETAILED_ROUTE_END_ITERATION": "10"}) == (1, 10)


@pytest.mark.parametrize("threads, iterations", [("8", "10"), ("1", "64"), ("1", "0"), ("", "10"),
                                                 ("1", "ten")])
def test_limits_fail_when_not_small_counts(threads, iterations):
    with pytest.raises(flow.BenchError):
        flow.limits({"NUM_CORES": threads, "DETAILED_ROUTE_END_ITERATION": iterations})


# missing inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.BenchError, match="missing"):
        flow.read_report(tmp_path / "5_route_drc.rpt", "the DRC report")


def test_bench_fails_without_the_flow(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stderr
    assert " = " not in done.stdout


# the configuration as the flow reads it

def require_flow_home():
    """Fail, naming FLOW_HOME, where the stock flow cannot be found."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: the flow's make files need it (the OpenROAD flow's "
                    "flow/ folder, holding platforms/sky130hd)", pytrace=False)
    if not (Path(home) / "platforms" / "sky130hd").is_dir():
        pytest.fail(f"FLOW_HOME={home} has no platforms/sky130hd", pytrace=False)


def test_flow_home_fails_clearly_when_unset(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pytest.fail.Exception, match="FLOW_HOME is not set"):
        require_flow_home()


def test_configuration_names_both_corners(tmp_path):
    require_flow_home()
    values = flow.flow_variables(tmp_path, ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                            "VERILOG_FILES", "SDC_FILE", "NUM_CORES",
                                            "DETAILED_ROUTE_END_ITERATION"])
    assert values["CORNERS"].split() == ["slow", "fast"]
    assert flow.limits(values) == (1, 10)
    assert values["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert values["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "VERILOG_FILES", "SDC_FILE"):
        assert Path(values[name]).is_file(), name
    assert Path(values["VERILOG_FILES"]) == ROOT / "rtl" / "amroc_trim.sv"
