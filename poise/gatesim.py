# ----------------------------------------------------------------------------
# gatesim.py  Gate-level simulation of the routed block
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from poise.rules import RuleError

ROOT       = Path(__file__).resolve().parents[1]
BENCH      = ROOT / "block" / "counter16_core" / "counter16_core_tb.v"
WORK       = ROOT / "build" / "gatesim"
TOP        = "counter16_core_tb"
TIMEOUT_S  = 600
TAIL_LINES = 20

SUMMARY = "counter16_core bench"
FAILURE = "counter16_core check "
PASSED  = re.compile(r"counter16_core bench: PASS (\d+) checks")
FAILED  = re.compile(r"counter16_core bench: FAIL (\d+) of (\d+) checks")


class GateSimError(RuleError):
    pass


# ============================================================================
# Summary of the bench
# ============================================================================

def read_summary(text, source="vvp"):
    """The summary line of a passing run of the bench.

    Every line that names the bench must be a whole summary line, and there
    must be exactly one. A FAIL stops with the bench's own failure lines, and
    a PASS stops when it counts no checks or follows failure lines.
    """
    summary = None
    failures = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(FAILURE):
            failures.append(line)
        if SUMMARY not in line:
            continue
        where = f"{source} line {number}"
        if not (PASSED.fullmatch(line) or FAILED.fullmatch(line)):
            raise GateSimError(f"{where}: {line!r} is garbled")
        if summary is not None:
            raise GateSimError(f"{where}: a second summary line, after line {summary[0]}")
        summary = (number, line)

    if summary is None:
        raise GateSimError(f"{source}: the bench printed no summary line")
    number, line = summary
    where = f"{source} line {number}"
    if FAILED.fullmatch(line):
        raise GateSimError("\n".join([f"{where}: {line}", *failures]))
    if int(PASSED.fullmatch(line).group(1)) == 0:
        raise GateSimError(f"{where}: {line!r} checked nothing")
    if failures:
        raise GateSimError(f"{where}: {line!r} follows {len(failures)} failure lines")
    return line


# ============================================================================
# Runs
# ============================================================================

def cell_models(root=ROOT):
    models = sorted((root / "cells").glob("*/*.v"))
    if not models:
        raise GateSimError(f"{root / 'cells'}: no cell models")
    return models


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise GateSimError(f"{name} is not on PATH")
    return path


def run_tool(command, log):
    name = Path(command[0]).name
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GateSimError(f"{name} did not finish within {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-TAIL_LINES:]
        raise GateSimError("\n".join([f"{log}: {name} exited with {result.returncode}", *tail]))
    return result.stdout


def run_bench(netlist, models, work, bench=BENCH):
    """Compiles the bench with the netlist and cell models, runs it and
    returns the summary line of a passing run."""
    netlist, work, bench = Path(netlist), Path(work), Path(bench)
    models = [Path(model) for model in models]

    # inputs and tools
    if not netlist.is_file():
        raise GateSimError(f"{netlist}: no such netlist")
    if not bench.is_file():
        raise GateSimError(f"{bench}: no such testbench")
    if not models:
        raise GateSimError("no cell models given")
    for model in models:
        if not model.is_file():
            raise GateSimError(f"{model}: no such cell model")
    iverilog = find_tool("iverilog")
    vvp = find_tool("vvp")

    # compile
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / f"{TOP}.vvp"
    run_tool([iverilog, "-g2012", "-gspecify", "-s", TOP, "-o", str(compiled),
              str(bench), str(netlist), *map(str, models)], work / "iverilog.log")

    # simulate
    log = work / "vvp.log"
    output = run_tool([vvp, "-n", str(compiled)], log)
    return read_summary(output, source=str(log))


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.gatesim",
                                     description="gate-level simulation of counter16_core")
    parser.add_argument("--netlist", required=True, help="structural or routed counter16_core")
    parser.add_argument("--work", default=str(WORK), help="folder of the compiled bench and logs")
    arguments = parser.parse_args(argv)
    try:
        print(run_bench(arguments.netlist, cell_models(), arguments.work))
    except GateSimError as error:
        print(f"gatesim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
