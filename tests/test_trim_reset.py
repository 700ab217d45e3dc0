"""Tests of the trim register's reset test (benches/trim_reset.py): its log parser, a real run
on the product RTL, and a run on a copy with the planted reset fault."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_reset  # noqa: E402

GOOD = """phase power-on: rst_n low, no clock
phase release: rst_n high, load low, 8 clock edges
failures = 0
checks = 104
benches/logic/amroc_trim_reset_tb.sv:142: $finish called at 8740000 (1ps)
"""

FAILED = """phase power-on: rst_n low, no clock
FAIL power-on, rst_n low: trim = 0000, expected 1000 at 11 ns
FAIL rst_n released, load low, edge 1: trim = 0000, expected 1000 at 341 ns
phase release: rst_n high, load low, 8 clock edges
failures = 2
checks = 104
"""


# parser

def test_good_log():
    assert trim_reset.parse(GOOD) == {"failures": 0, "checks": 104}


def test_log_with_failures():
    assert trim_reset.parse(FAILED) == {"failures": 2, "checks": 104}


@pytest.mark.parametrize("name", ["failures", "checks"])
def test_missing_line_fails(name):
    log = "\n".join(line for line in GOOD.splitlines() if not line.startswith(name))
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse(log)


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "checks = 10 4",
                                  "checks: 104", "failures = 1.5"])
def test_garbled_line_fails(line):
    name = line.split()[0].rstrip(":")
    log = "\n".join(line if text.startswith(name) else text for text in GOOD.splitlines())
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse(log)


def test_no_checks_fails():
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse("failures = 0\nchecks = 0\n")


def test_count_printed_twice_fails():
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse(GOOD + "failures = 0\n")


def test_failures_must_match_fail_lines():
    # a bench that counts a failure it does not print, or prints one it does not count
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse(FAILED.replace("failures = 2", "failures = 1"))
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse(GOOD.replace("failures = 0", "failures = 1"))


def test_empty_log_fails():
    with pytest.raises(trim_reset.BenchError):
        trim_reset.parse("")


# real runs (iverilog and vvp must be installed: a missing tool fails here)

def test_product_rtl_passes(tmp_path):
    print("running the reset test on rtl/amroc_trim.sv")
    counts = trim_reset.reset_test(ROOT, tmp_path)
    assert counts["failures"] == 0
    assert counts["checks"] >= 100


def test_planted_reset_fault_fails(tmp_path):
    print("running the reset test on a copy with tests/faults/trim_reset.patch")
    copy = tmp_path / "copy"
    for path in (trim_reset.RTL, trim_reset.BENCH):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, copy / path)
    patch = ROOT / "tests" / "faults" / "trim_reset.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    assert "4'b0000" in (copy / trim_reset.RTL).read_text()
    counts = trim_reset.reset_test(copy, tmp_path / "run")
    # every check after a reset with no load sees 0000
    assert counts["failures"] >= 10
