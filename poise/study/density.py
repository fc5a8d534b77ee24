# ----------------------------------------------------------------------------
# density.py  Widths, rows and wire loads of the central cells
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import textwrap
from pathlib import Path

from poise import cells
from poise.placer import strip_step
from poise.rules import RuleError, load as load_rules
from poise.views.rst import table

CELLS = ["pomx_inv_2", "pomx_buf_16", "pomx_dfbbp_1"]

# area of the kit cell of the same function, um2, as the locked goals give it
KIT_AREA_UM2 = {"pomx_dfbbp_1": 32.5312, "pomx_inv_2": 3.7536, "pomx_buf_16": 27.5264}

# the counts of architecture section 4.1, with the keeper's columns
BEST_ACCOUNT = {"nfet": {"gate_columns": 23, "long": 6, "runs": 4, "breaks": 3, "sides": 2},
                "pfet": {"gate_columns": 25, "long": 5, "runs": 3, "breaks": 2, "sides": 2}}

WIRED_NETS = ["clkn", "clkp", "ma"]
SPEC_ROWS = {"clock_to_q_rise": "tcq rise ps", "clock_to_q_fall": "tcq fall ps",
             "divide_fmax": "divide fmax GHz", "energy": "energy fJ"}


class DensityError(RuleError):
    pass


# ============================================================================
# Figures
# ============================================================================

def row_columns(placement, kind):
    """Columns from a row's first strip to its last, gates and breaks included."""
    used = [index for index, column in enumerate(placement.columns)
            if getattr(column, kind) is not None]
    if not used:
        raise DensityError(f"no {kind} strip in the placement")
    return used[-1] - used[0] + 1


def column_account(rules, placement, kind):
    """Where a row's columns go: gate pitches, first strips, breaks and the sides.

    The gate pitches count the columns from strip to strip, and of them
    the columns that a longer gate of the other row adds and the columns
    of the gates longer than one pitch, the keeper's in the flop. Every run
    must end on a strip of its row inside the cell, so the four parts add
    up to the cell's width.
    """
    runs = sorted((run for run in placement.runs if run.kind == kind), key=lambda run: run.column)
    if not runs:
        raise DensityError(f"no {kind} run in the placement")
    gates = widened = long = 0
    ends = []
    for run in runs:
        column = run.column
        for gate in run.items[1::2]:
            own = strip_step(rules, gate.length)
            taken = max(gate.span, own)
            gates += taken
            widened += taken - own
            if own > 1:
                long += taken
            column += taken
        if not 0 <= run.column <= column < placement.width:
            raise DensityError(f"the {kind} run at column {run.column} lies outside the "
                               f"{placement.width} columns of the cell")
        if getattr(placement.columns[column], kind) is None:
            raise DensityError(f"the {kind} run at column {run.column} ends at column {column}, "
                               f"which holds no {kind} strip")
        ends.append((run.column, column))
    breaks = pins = 0
    for (_, end), (start, _) in zip(ends, ends[1:]):
        if start <= end:
            raise DensityError(f"{kind} runs overlap at column {start}")
        breaks += start - end - 1
        pins += sum(1 for column in range(end + 1, start) if placement.columns[column].pin)
    sides = ends[0][0] + placement.width - 1 - ends[-1][1]
    return {"gate_columns": gates, "widened": widened, "long": long, "runs": len(runs),
            "breaks": breaks, "pin_breaks": pins, "sides": sides}


def cell_figures(rules, params, placements=None):
    cell = cells.build(rules, params, placements)
    placement = cell.choice.placement
    site = rules.row["site_width"]
    area = cell.width * cell.height / 1e6
    return {
        "search": cell.search,
        "width_sites": cell.width // site,
        "area_um2": round(area, 4),
        "kit_ratio": round(area / KIT_AREA_UM2[params["name"]], 4),
        "channel_um": (cell.channel[1] - cell.channel[0]) / 1000,
        "tracks": cell.tracks,
        "n_columns": row_columns(placement, "nfet"),
        "p_columns": row_columns(placement, "pfet"),
        "account": {kind: column_account(rules, placement, kind) for kind in ("nfet", "pfet")},
    }


def wire_loads(netlist_text, nets):
    """Extracted capacitance on each net, to ground and coupled, in fF."""
    loads = {net: 0.0 for net in nets}
    seen = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][:1].upper() == "C":
            value = words[3]
            match = re.fullmatch(r"([0-9.eE+-]+)([fp]?)", value)
            if not match:
                raise DensityError(f"capacitor {words[0]}: {value!r} is not read")
            number = float(match.group(1)) * {"": 1e15, "f": 1.0, "p": 1e3}[match.group(2)]
            for net in words[1:3]:
                if net in loads:
                    loads[net] += number
                    seen.add(net)
    missing = [net for net in nets if net not in seen]
    if missing:
        raise DensityError(f"no capacitor on {', '.join(missing)}")
    return {net: round(value, 3) for net, value in loads.items()}


def spec_figures(path):
    """The flop's clock-to-Q, highest divide clock and energy from a signoff run's values."""
    try:
        rows = list(csv.DictReader(Path(path).open()))
    except OSError as error:
        raise DensityError(f"{path}: {error.strerror}") from None
    figures = {}
    for row in rows:
        if row.get("row") in SPEC_ROWS and row.get("where") in ("tt", "ss"):
            try:
                figures[f"{row['row']}.{row['where']}"] = float(row["value"])
            except (TypeError, ValueError):
                raise DensityError(f"{path}: {row['row']} at {row['where']} is "
                                   f"{row['value']!r}, not a number") from None
    missing = [f"{name}.{corner}" for name in SPEC_ROWS for corner in ("tt", "ss")
               if f"{name}.{corner}" not in figures]
    if missing:
        raise DensityError(f"{path}: no {', '.join(missing)}")
    return figures


def collect(root, values, rules_path="rules/sky130_tall.toml", placements=None):
    root = Path(root)
    rules = load_rules(root / rules_path)
    state = {"generator": "poise (poise/study/density.py collect)", "cells": {}}
    for name in CELLS:
        params = cells.load_parameters(root / "cells" / name / f"{name}.toml")
        state["cells"][name] = cell_figures(rules, params, placements)
    netlist = root / "build" / "extracted" / "pomx_dfbbp_1.spice"
    try:
        state["wires_fF"] = wire_loads(netlist.read_text(), WIRED_NETS)
    except OSError as error:
        raise DensityError(f"{netlist}: {error.strerror}") from None
    state["spec"] = spec_figures(values)
    return state


# ============================================================================
# Report
# ============================================================================

def load_state(path):
    try:
        state = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DensityError(f"{path}: {error}") from None
    for key in ("cells", "wires_fF", "spec", "run"):
        if key not in state:
            raise DensityError(f"{path}: no {key}")
    return state


def figure(state, key, form):
    """A spec figure of a state, or a dash where its run had no such bench."""
    value = state["spec"].get(key)
    return "no bench" if value is None else form.format(value)


def account_rows(account, best=None):
    """The rows of the column table, the count of section 4.1 beside the built one."""
    found = []
    for kind, row in (("nfet", "N"), ("pfet", "P")):
        figures = account[kind]
        found.append((row, f"{figures['gate_columns']} ({figures['long']})",
                      figures["runs"], f"{figures['breaks']} ({figures['pin_breaks']})",
                      figures["sides"],
                      figures["gate_columns"] + figures["runs"] + figures["breaks"]
                      + figures["sides"]))
        if best is not None:
            count = best[kind]
            found.append((f"{row}, section 4.1", f"{count['gate_columns']} ({count['long']})",
                          count["runs"], f"{count['breaks']} (0)", count["sides"],
                          count["gate_columns"] + count["runs"] + count["breaks"]
                          + count["sides"]))
    return found


def render(states):
    """The report from the states, oldest first, each (label, state)."""
    if len(states) < 2:
        raise DensityError("the report needs at least two states")
    labels = [label for label, _ in states]
    last = states[-1][1]
    cell_rows = []
    for name in CELLS:
        for label, state in states:
            figures = state["cells"][name]
            cell_rows.append((name, label, figures["width_sites"], f"{figures['area_um2']:.2f}",
                              f"{figures['kit_ratio']:.2f}", f"{figures['channel_um']:.2f}",
                              figures["tracks"], figures["n_columns"], figures["p_columns"]))
    account = last["cells"]["pomx_dfbbp_1"].get("account")
    if account is None or any("long" not in account[kind] for kind in ("nfet", "pfet")):
        raise DensityError("the last state has no column account of pomx_dfbbp_1 with its "
                           "keeper's columns")
    search_rows = []
    for name in CELLS:
        search = last["cells"][name].get("search")
        if search is None:
            raise DensityError(f"the last state has no search figures of {name}")
        search_rows.append((name, search["arrangements"], search["routed"],
                            f"{search['seconds']:.1f}"))
    refused = last["cells"]["pomx_dfbbp_1"]["search"].get("refused", [])
    narrowest = {}
    for width, tracks, capacity in refused:
        narrowest[capacity] = min(narrowest.get(capacity, (width, tracks)), (width, tracks))
    if not narrowest:
        stop = ("The search refused no arrangement for its tracks, so the width is set by "
                "the columns that the table gives.")
    else:
        parts = [f"{width} columns wide and needs {tracks} tracks where the channel holds "
                 f"{capacity} at its finger counts"
                 for capacity, (width, tracks) in sorted(narrowest.items())]
        stop = ("Of the arrangements that the search refused for their tracks, the narrowest "
                "is " + ", and ".join(parts) + ".")
    stop = textwrap.fill("The built rows hold more runs and breaks, because each gate must "
                         "still find a contact column that neither row's signal strips block, "
                         "and each column where the N and P rows carry different signal nets "
                         "adds a vertical constraint of two tracks to the channel. " + stop,
                         width=78)
    flop_rows = []
    for key, label, form in (("clock_to_q_rise.tt", "CLK to Q rise at tt, ps", "{:g}"),
                             ("clock_to_q_fall.tt", "CLK to Q fall at tt, ps", "{:g}"),
                             ("divide_fmax.tt", "highest divide clock at tt, GHz", "{:g}"),
                             ("divide_fmax.ss", "highest divide clock at ss, GHz", "{:g}"),
                             ("energy.tt", "energy a cycle dividing at tt, fJ", "{:g}")):
        flop_rows.append((label, *(figure(state, key, form) for _, state in states)))
    for net in WIRED_NETS:
        flop_rows.append((f"capacitance of {net}, fF",
                          *(f"{state['wires_fF'][net]:.3f}" for _, state in states)))
    runs = "\n".join(f"* {label}: {state['run']}." for label, state in states)
    return f"""\
.. Generated by poise (poise/study/density.py) from the runs named in section 1.
.. Do not edit.

Density of the central cells
============================

The central cells are drawn on the pomx_tall row, twice as tall as the kit's,
so a cell of the kit's width has twice its area. Their goals bound the area
against the kit cell of the same function (architecture section 4.1).

1. Runs
=======

Each state of the cells below is named after its placer and comes from the run
given here.

{runs}

2. Cells
========

The table gives each cell's width, its area and its ratio to the kit cell, the
channel height with its met1 tracks, and the columns from the first to the
last strip of the N and P rows.

{table(("Cell", "State", "Sites", "Area um2", "To kit", "Channel um", "Tracks", "N columns",
        "P columns"), cell_rows)}

3. The flop's columns
=====================

The table splits each row of the flop in its last state into its gate
pitches, one first strip for each diffusion run, the empty columns that break
the runs and the side columns. The gate pitches hold in parentheses the
columns of the keeper's long gates, and the breaks the columns that carry an
input pin. Below each row stands its count in architecture section 4.1, with
the N keeper in six columns and two fingers of Pd, Pt1, Pqn1 and Pq1.

{table(("Row", "Gate columns", "Runs", "Breaks", "Sides", "Total"),
       account_rows(account, BEST_ACCOUNT))}

Each row of the count holds 32 columns, and the four columns to the bound of
36 were left for gate contacts that cannot sit over their gates.
{stop}

4. The search
=============

The table gives, for each cell in its last state, the arrangements that the
generator's search made, the placements that it routed and its time, as the
build that searched last recorded them in build/placements.

{table(("Cell", "Arrangements", "Placements routed", "Seconds"), search_rows)}

5. The flop's delay and wiring
==============================

The flop's clock-to-Q into 50 fF, its highest dividing clock and its energy a
cycle come from the spec benches of the same signoff runs, and the capacitance
of its clock and master nets from the netlist that ``signoff extract`` wrote.
The energy bench came after the two earlier runs.

{table(("Figure", *labels), flop_rows)}

6. Pictures
===========

``make pictures`` renders each cell's GDS with KLayout into
build/pictures/CELL.png (pomx_inv_2.png, pomx_buf_16.png and pomx_dfbbp_1.png).
The pictures are not committed.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.study.density")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("collect", help="figures of one state into a JSON file")
    command.add_argument("--root", default=".")
    command.add_argument("--values", default="build/signoff/pomx_core/spec/values.csv")
    command.add_argument("--placements", default="build/placements",
                         help="folder of placed cells, read back where their inputs are unchanged")
    command.add_argument("--run", required=True, help="the run that made the figures")
    command.add_argument("--out", required=True)
    command = commands.add_parser("report", help="the report from states, oldest first")
    command.add_argument("--state", action="append", nargs=2, metavar=("LABEL", "JSON"),
                         required=True)
    command.add_argument("--out", default="doc/reports/density.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "collect":
            state = collect(arguments.root, arguments.values, placements=arguments.placements)
            state["run"] = arguments.run
            Path(arguments.out).write_text(json.dumps(state, indent=1) + "\n")
        else:
            states = [(label, load_state(path)) for label, path in arguments.state]
            Path(arguments.out).write_text(render(states))
    except (RuleError, OSError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    print(f"density: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
