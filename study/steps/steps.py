# ----------------------------------------------------------------------------
# steps.py  Delay and slew error against the time-step cap
# ----------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

from poise.cells import load_parameters
from poise.characterise import deck as decks
from poise.characterise.arcs import cell_model
from poise.characterise.grid import corner
from poise.characterise.measure import parse_output
from poise.characterise.units import STEP_NS, cell_units
from poise.rules import RuleError

ROOT = Path(__file__).resolve().parents[2]

# The fastest edges by load column and the largest point. SET_B.s5 and
# RESET_B.s1 are the side states that the tt tables keep at t0.l0 for Q_N
# falling and for both outputs.
UNITS = {
    "pomx_inv_2": ("A_Y.s0.t0.l0", "A_Y.s0.t0.l1", "A_Y.s0.t0.l2", "A_Y.s0.t0.l3",
                   "A_Y.s0.t0.l4", "A_Y.s0.t1.l0", "A_Y.s0.t4.l4"),
    "pomx_buf_16": ("A_X.s0.t0.l0", "A_X.s0.t0.l1", "A_X.s0.t0.l2", "A_X.s0.t0.l3",
                    "A_X.s0.t0.l4", "A_X.s0.t1.l0", "A_X.s0.t4.l4"),
    "pomx_dfbbp_1": ("CLK.t0.l0", "CLK.t0.l2", "SET_B.s5.t0.l0", "RESET_B.s1.t0.l0",
                     "CLK.t4.l4"),
}
CORNER = "tt"

# Step caps in ns, and a reference with tighter error limits
CAPS_NS = (0.02, 0.01, 0.005, 0.003, 0.001)
REFERENCE_NS = 0.0005
REFERENCE_OPTIONS = ".option reltol=1e-4 trtol=1"

PROCESSES = 2


class StudyError(RuleError):
    pass


# ============================================================================
# Decks
# ============================================================================

def load_cell(name, netlists):
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no extracted netlist; run make char first")
    params = load_parameters(ROOT / "cells" / name / f"{name}.toml")
    model = cell_model(params)
    units = {unit.name: unit for unit in cell_units(model)}
    missing = [unit for unit in UNITS[name] if unit not in units]
    if missing:
        raise StudyError(f"{name}: no unit {', '.join(missing)}")
    return params, model, [units[unit] for unit in UNITS[name]], netlist.resolve()


def variant_deck(cell, variant, cap, options, folder):
    params, model, units, netlist = cell
    for unit in units:
        unit.step = cap
    text = decks.transient_deck(model, params["ports"], corner(CORNER), netlist, units,
                                variant, "deck.sp")

    # The deck template takes no options, so they go in above the control block.
    if options:
        if text.count("\n.control\n") != 1:
            raise StudyError(f"{model.name}: the deck has no single .control line")
        text = text.replace("\n.control\n", f"\n* tolerances of the study, added by "
                            f"study/steps/steps.py\n{options}\n\n.control\n")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    shutil.copyfile(decks.pdk_file(decks.SPINIT), folder / ".spiceinit")
    expected = {unit.name: [measure.key for measure in unit.measures] for unit in units}
    return folder, expected


# ============================================================================
# Runs
# ============================================================================

def run_deck(folder, expected):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise StudyError(f"{folder / 'deck.log'}: ngspice exited with {result.returncode}")
    text = (folder / "deck.log").read_text(errors="replace")
    return parse_output(text, expected, source=str(folder / "deck.log")), seconds


def variants():
    named = [(f"cap{round(cap * 1e3)}", cap, "") for cap in CAPS_NS]
    return named + [("reference", REFERENCE_NS, REFERENCE_OPTIONS)]


# ============================================================================
# Report
# ============================================================================

def ps(value):
    return value * 1e12


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                            capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise StudyError("git cannot name the commit of this run")
    local = " with local changes" if status.stdout.strip() else ""
    return head.stdout.strip() + local


def report(cells, results, wall):
    names = [name for name, _, _ in variants()]
    caps = names[:-1]
    labels = [f"{ps(cap * 1e-9):g} ps" for cap in CAPS_NS]
    head = ["cell", "unit", "measure", "reference"] + labels
    rows, worst = [], {}
    for cell, (_, _, units, _) in cells.items():
        for unit in units:
            for measure in unit.measures:
                if measure.kind not in ("delay", "slew"):
                    continue
                reference = results[cell]["reference"][0][unit.name][measure.key]
                errors = [ps(results[cell][name][0][unit.name][measure.key] - reference)
                          for name in caps]
                rows.append([cell, unit.name, measure.key, f"{ps(reference):.2f}"]
                            + [f"{error:+.2f}" for error in errors])
                key = (measure.kind, unit.tags["load"])
                worst[key] = [max(abs(error), known) for error, known
                              in zip(errors, worst.get(key, [0.0] * len(caps)))]

    lines = [
        "Generated by study/steps/steps.py (make -C study/steps). Do not edit.",
        f"Run {date.today().isoformat()}, commit {revision()}, {os.cpu_count()} cores, "
        f"{PROCESSES} ngspice processes of one thread at once, {wall:.0f} s in all.",
        f"Corner {CORNER}. Errors in ps against a {ps(REFERENCE_NS * 1e-9):g} ps cap with "
        f"'{REFERENCE_OPTIONS}', whose own figures are the reference column.",
        f"Step caps of the characterisation by load column: "
        f"{', '.join(f'l{index} {ps(cap * 1e-9):g} ps' for index, cap in enumerate(STEP_NS))}.",
        "",
    ]
    lines += table(head, rows)

    lines += ["", "Largest error by load column, ps", ""]
    summary = [[kind, f"l{load}", ""] + [f"{value:.2f}" for value in values]
               for (kind, load), values in sorted(worst.items())]
    lines += table(["measure", "load", ""] + labels, summary)

    lines += ["", "Seconds of each deck, loading the models included", ""]
    timing = [[cell, str(len(cells[cell][2])), ""] + [f"{results[cell][name][1]:.1f}"
                                                       for name in names] for cell in cells]
    lines += table(["cell", "units", ""] + labels + ["reference"], timing)
    return "\n".join(lines) + "\n"


def table(head, rows):
    widths = [max(len(row[column]) for row in [head] + rows) for column in range(len(head))]
    return ["  ".join(text.ljust(width) if column < 3 else text.rjust(width)
                      for column, (text, width) in enumerate(zip(row, widths))).rstrip()
            for row in [head] + rows]


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="steps.py")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--out", default=str(ROOT / "build" / "steps"))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on PATH")
        cells = {name: load_cell(name, arguments.netlists) for name in UNITS}
        jobs = [(cell, name, variant_deck(cells[cell], name, cap, options, out / cell / name))
                for cell in cells for name, cap, options in variants()]

        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            futures = [(cell, name, pool.submit(run_deck, *deck)) for cell, name, deck in jobs]
            results = {}
            for cell, name, future in futures:
                results.setdefault(cell, {})[name] = future.result()
        wall = time.monotonic() - start

        text = report(cells, results, wall)
    except RuleError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1

    (out / "report.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
