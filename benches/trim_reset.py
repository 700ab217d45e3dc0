#!/usr/bin/env python3
"""amroc trim register reset test: compile rtl/amroc_trim.sv with its self-checking Icarus bench
(benches/logic/amroc_trim_reset_tb.sv), run it, and print its counts.

A command bench of signoff/amroc.toml with no corners. It works in $SIGNOFF_DIR, or in build/logic
when run by hand, and prints `failures = N` and `checks = N`. It exits non-zero when iverilog or
vvp is missing or fails, when the counts are missing or garbled, or when nothing was checked.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl") / "amroc_trim.sv"
BENCH = Path("benches") / "logic" / "amroc_trim_reset_tb.sv"
TOP = "amroc_trim_reset_tb"
RUN_LIMIT = 120                          # s, one compile or run

COUNTS = ("failures", "checks")
COUNT_LINE = re.compile(r"^(failures|checks) = (\d+)$")


class BenchError(Exception):
    """A run that failed, or a log that cannot be read."""


def parse(log):
    """{'failures': N, 'checks': N} from the bench's log. Each count must be printed once, as a
    whole number; the failures must match the FAIL lines and not exceed the checks, which must
    not be zero."""
    counts = {}
    for line in log.splitlines():
        line = line.strip()
        name = line.split(" ", 1)[0].rstrip("=:")
        if name not in COUNTS:
            continue
        match = COUNT_LINE.match(line)
        if not match:
            raise BenchError(f"garbled count line: {line!r}")
        if name in counts:
            raise BenchError(f"{name} printed twice")
        counts[name] = int(match.group(2))
    for name in COUNTS:
        if name not in counts:
            raise BenchError(f"no `{name} = N` line in the log")
    if counts["checks"] == 0:
        raise BenchError("the bench made no checks")
    if counts["failures"] > counts["checks"]:
        raise BenchError(f"{counts['failures']} failures in {counts['checks']} checks")
    failed = sum(1 for line in log.splitlines() if line.startswith("FAIL "))
    if failed != counts["failures"]:
        raise BenchError(f"{failed} FAIL lines, but failures = {counts['failures']}")
    return counts


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def run(command, folder, what):
    """One tool run in folder; its output. Fails on a non-zero exit or a time-out."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} ran over {RUN_LIMIT} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{what} exit {done.returncode}: {output.strip()[-2000:]}")
    return output


def reset_test(root, folder):
    """Compile and run the reset test on the sources under root, in folder; its counts."""
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / f"{TOP}.vvp"
    print(f"trim_reset: compiling {RTL} and {BENCH}", file=sys.stderr)
    run([iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(image), str(root / RTL),
         str(root / BENCH)], folder, "iverilog")
    print("trim_reset: running the reset test", file=sys.stderr)
    log = run([vvp, "-n", str(image)], folder, "vvp")
    (folder / "trim_reset.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("phase ", "FAIL ")):
            print(f"trim_reset: {line}", file=sys.stderr)
    return parse(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    counts = reset_test(ROOT, folder)
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"trim_reset: {error}", file=sys.stderr)
        sys.exit(1)
