# ----------------------------------------------------------------------------
# budget.py  CI time of the whole library from a measured run
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from poise.characterise.arcs import flop_model
from poise.characterise.constraints import arc_tables, pulse_searches
from poise.characterise.grid import LOADS_FF, TRANSITIONS_NS
from poise.characterise.units import SUBSET_POINTS
from poise.rules import RuleError

# The cells beyond the central ones (architecture section 2), as the central
# cell that each is projected from, with a factor on its characterisation.
CORE_CELLS = ["pomx_tap", "pomx_fill_1", "pomx_inv_2", "pomx_buf_16", "pomx_dfbbp_1"]
EXTRA_CELLS = {
    "pomx_fill_4": None, "pomx_conb_1": None, "pomx_inv_8": "pomx_inv_2",
    "pomx_nand2_2": "pomx_inv_2", "pomx_dfbbp_2": "pomx_dfbbp_1",
    "pomx_dfbbp_4": "pomx_dfbbp_1", "pomx_dfbbp_8": "pomx_dfbbp_1",
    "pomx_dfrtp_4": "pomx_dfbbp_1", "pomx_dfstp_4": "pomx_dfbbp_1",
}
ONE_ASYNC = ("pomx_dfrtp_4", "pomx_dfstp_4")
TWO_ARCS = ("pomx_nand2_2",)

STAGE = re.compile(r"^stage (\S+)\s+(\d+) s$")
CORES = re.compile(r"^on (\d+) cores$")
FLOW = "flow_"


class BudgetError(RuleError):
    pass


# ============================================================================
# Measured run
# ============================================================================

def read_stages(path):
    """Stage seconds and core count that .ci/run printed."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        raise BudgetError(f"{path}: no CI log") from None
    stages, cores = {}, None
    for line in lines:
        if line.startswith("stage "):
            found = STAGE.match(line.strip())
            if not found:
                raise BudgetError(f"{path}: {line!r} is garbled")
            name, seconds = found.group(1), int(found.group(2))
            stages[name] = stages.get(name, 0) + seconds if name.startswith(FLOW) else seconds
        elif line.startswith("on ") and line.endswith(" cores"):
            found = CORES.match(line.strip())
            if not found:
                raise BudgetError(f"{path}: {line!r} is garbled")
            cores = int(found.group(1))
    for name in ("install", "venv", "build", "characterise", "constraint_check",
                 "block_checks", "pytest", "datasheets", "signoff_pomx_core", "total"):
        if name not in stages:
            raise BudgetError(f"{path}: no stage {name}")
    if cores is None:
        raise BudgetError(f"{path}: no core count")
    flows = sum(value for key, value in stages.items() if key.startswith(FLOW))
    if not flows:
        raise BudgetError(f"{path}: no flow stage")
    # the block stage holds the platform's assembly beside the flow's stages
    stages.setdefault("block", flows)
    return stages, cores


def read_checks(path):
    """Seconds of each check of a signoff report."""
    try:
        report = json.loads(Path(path).read_text())
        return {name: float(check["seconds"]) for name, check in report["checks"].items()}
    except OSError:
        raise BudgetError(f"{path}: no signoff report") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"{path}: not a signoff report ({error})") from None


def bench_seconds(spec_dir):
    """ngspice seconds of each bench under a signoff spec folder, from the
    times of its command file and its log in each run folder."""
    seconds = {}
    folders = [folder for folder in Path(spec_dir).glob("*/*") if folder.is_dir()]
    if not folders:
        raise BudgetError(f"{spec_dir}: no bench run folders")
    for folder in folders:
        for command, log in (("run.log.cmd", "run.log"), ("command.log.cmd", "margins.log")):
            if (folder / command).is_file() and (folder / log).is_file():
                span = (folder / log).stat().st_mtime - (folder / command).stat().st_mtime
                seconds[folder.parent.name] = seconds.get(folder.parent.name, 0.0) + span
                break
        else:
            raise BudgetError(f"{folder}: no command and log to time")
    return seconds


def char_seconds(char_dir, cells, corners):
    """ngspice seconds of each cell's transients and searches over the corners."""
    found = {}
    for cell in cells:
        total = [0.0, 0.0]
        for corner in corners:
            path = Path(char_dir) / f"{cell}.{corner}.json"
            try:
                result = json.loads(path.read_text())
                total[0] += float(result["seconds"])
                total[1] += float(result.get("search_seconds", 0.0))
            except OSError:
                raise BudgetError(f"{path}: no characterisation result") from None
            except (ValueError, KeyError, TypeError) as error:
                raise BudgetError(f"{path}: not a characterisation result ({error})") from None
        found[cell] = tuple(total)
    return found


# ============================================================================
# Projection
# ============================================================================

def flop_counts(set_pin, reset_pin):
    """First transients, later transients in one chosen state a group, and
    searches a corner of a flop with these asynchronous inputs.

    The side states are counted from the arcs as units.flop_units merges
    them: with the other asynchronous input asserted, both bits are one.
    """
    model = flop_model({"name": "pomx_budget", "drive": 1, "set": set_pin, "reset": reset_pin})
    pins = [pin for pin, present in (("SET_B", set_pin), ("RESET_B", reset_pin)) if present]
    points = len(TRANSITIONS_NS) * len(LOADS_FF)
    probes = len(SUBSET_POINTS) + 1
    first, rest = points + len(TRANSITIONS_NS), 0
    for pin in pins:
        other = "RESET_B" if pin == "SET_B" else "SET_B"
        states = set()
        for arc in model.arcs:
            if arc.related != pin:
                continue
            for state in arc.states:
                side = dict(state)
                if other in side and not side[other]:
                    side["stored"] = None
                states.add(tuple(sorted(side.items())))
        first += len(states) * probes
        rest += points - probes
    searches = sum(len(table) for table in arc_tables(pins).values()) + len(pulse_searches(pins))
    return first, rest, searches


def char_factor(char):
    """The whole library's characterisation over the central cells'."""
    core = sum(sum(value) for value in char.values())
    flop_first, flop_rest, flop_searches = flop_counts(True, True)
    one_first, one_rest, one_searches = flop_counts(True, False)
    transients, searches = char["pomx_dfbbp_1"]
    extra = 0.0
    for cell, source in EXTRA_CELLS.items():
        if source is None:
            continue
        if cell in ONE_ASYNC:
            extra += transients * (one_first + one_rest) / (flop_first + flop_rest)
            extra += searches * one_searches / flop_searches
        elif cell in TWO_ARCS:
            extra += 2 * sum(char[source])
        else:
            extra += sum(char[source])
    return (core + extra) / core


def project(stages, checks, benches, char):
    """Rows of (stage, measured s, projected s, basis) for the whole library."""
    flops_core, flops_extra = 1, sum(1 for cell in EXTRA_CELLS if "dfbbp" in cell or
                                     cell in ONE_ASYNC)
    cells_core, cells_extra = len(CORE_CELLS), len(EXTRA_CELLS)
    pairs = (cells_core + cells_extra) ** 2 - cells_core ** 2
    factor = char_factor(char)
    margins = benches.get("margins", 0.0) / sum(benches.values())

    rows = [
        ("install", stages["install"], stages["install"], "as measured"),
        ("venv", stages["venv"], stages["venv"], "as measured"),
        ("build", stages["build"], stages["build"] * (flops_core + flops_extra),
         f"one flop search a flop, {flops_core + flops_extra} flops"),
        ("characterise", stages["characterise"], stages["characterise"] * factor,
         f"ngspice seconds of the library over the central cells', {factor:.2f}"),
        ("constraint_check", stages["constraint_check"],
         stages["constraint_check"] * (flops_core + flops_extra),
         f"the second readings of every flop, {flops_core + flops_extra}"),
        ("block", stages["block"], 2 * stages["block"], "counter16 as long as counter16_core"),
        ("block_checks", stages["block_checks"], 2 * stages["block_checks"], "two blocks"),
        ("pytest", stages["pytest"], stages["pytest"], "as measured"),
        ("datasheets", stages["datasheets"],
         stages["datasheets"] * (cells_core + cells_extra) / cells_core,
         f"{cells_core + cells_extra} cells"),
        ("signoff_pomx_core", stages["signoff_pomx_core"], stages["signoff_pomx_core"],
         "as measured"),
    ]

    # pomx_extra from pomx_core's checks
    per_cell = cells_extra / cells_core
    scale = {"lock": 1, "drc": per_cell, "lvs": per_cell, "pex": per_cell, "lef": per_cell,
             "original": per_cell, "rebuilt": per_cell, "liberty": per_cell,
             "abutment": pairs / cells_core ** 2, "routed": 1,
             "logic": flops_extra / flops_core, "arcs": flops_extra / flops_core,
             "spec": margins * flops_extra / flops_core, "goals": 1, "faults": 0}
    missing = sorted(set(scale) - set(checks))
    if missing:
        raise BudgetError(f"the signoff report has no check {missing[0]}")
    unknown = sorted(set(checks) - set(scale))
    if unknown:
        raise BudgetError(f"no projection for the check {unknown[0]}")
    extra = sum(checks[name] * scale[name] for name in checks)
    rows.append(("signoff_pomx_extra", None, extra,
                 f"pomx_core's checks, {pairs} abutted pairs, {flops_extra} flops' logic, "
                 f"arcs and margins, no faults"))
    total = sum(row[2] for row in rows)
    rows.append(("total", stages["total"], total, "sum"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.study.budget")
    parser.add_argument("--ci-log", required=True)
    parser.add_argument("--report", required=True, help="report.json of signoff pomx_core")
    parser.add_argument("--char", required=True, help="build/char of the same run")
    args = parser.parse_args(argv)
    try:
        stages, cores = read_stages(args.ci_log)
        checks = read_checks(args.report)
        benches = bench_seconds(Path(args.report).parent / "spec")
        char = char_seconds(args.char, [cell for cell in CORE_CELLS if "fill" not in cell
                                        and "tap" not in cell], ["tt", "ss"])
        rows = project(stages, checks, benches, char)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"budget: on {cores} cores")
    for name, seconds in sorted(benches.items()):
        print(f"bench {name:14s} {seconds:6.0f} s of ngspice over its corners or points")
    for name, measured, projected, basis in rows:
        shown = "" if measured is None else f"{measured:.0f} s"
        print(f"{name:20s} {shown:>8s} {projected:8.0f} s  {basis}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
