# ----------------------------------------------------------------------------
# comparison.py  The library's cells beside their kit cells
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from poise.characterise.arcs import cell_model
from poise.rules import RuleError
from poise.views.datasheet import (ENERGY_ROWS, ENERGY_UNIT, KIT_NAMES, constraint_rows,
                                   delay_rows, kit_at, load_sources, middle_point, worse)
from poise.views.rst import table
from poise.views.values import figure as value_figure

CELLS = ("pomx_inv_2", "pomx_buf_16", "pomx_dfbbp_1")
EXTRA_CELLS = ("pomx_fill_4", "pomx_conb_1", "pomx_inv_8", "pomx_nand2_2")

# Why a figure is behind the kit's; a figure behind at either corner must have one.
TT_LEAKAGE = ("The pfets are the standard sky130_fd_pr__pfet_01v8, and the kit cell's are "
              "sky130_fd_pr__pfet_01v8_hvt. The kit's tt models give 3.8 pA for the two 0.65 um "
              "nfet fingers and 564 pA for the two 1.0 um standard pfet fingers held off at "
              "1.8 V and 25 C, 0.511 nW as the mean of the two states (make -C study/leakage "
              "of 2026-12-21), which is the figure here. High-Vt pfets of the same size leak "
              "6.6 pA in the same models (doc/characterisation.rst, section 11).")

TT_LEAKAGE_LIKE = ("The pfets that are off are standard-Vt devices, as in pomx_inv_2, where the "
                   "kit cell's are high-Vt.")

REASONS = {
    ("pomx_inv_2", "area"):
        "The 16-track row is twice as tall as the kit's, so three sites hold twice "
        "the kit cell's area.",
    ("pomx_buf_16", "area"):
        "The 16-track row is twice as tall as the kit's, so the 14 sites hold 1.27 "
        "times the area of the kit's 22.",
    ("pomx_dfbbp_1", "area"):
        "The flop is 53 sites against the kit's 26 on a row twice as tall, because its "
        "devices are placed in one tier, each gate needs a contact column that the signal "
        "strips of both rows leave free, and the six tracks of its channel refuse the "
        "denser orders (doc/reports/density.rst, section 3).",
    ("pomx_inv_2", "input capacitance of A"):
        "The devices have the kit cell's total widths (1.3 and 2.0 um), and the gate poly "
        "and the pin's li1 cross the 1.15 um channel to the contact, which adds to the pin.",
    ("pomx_buf_16", "input capacitance of A"):
        "The first stage of 3.9 and 6.0 um is sized to drive the 10.4 and 16.0 um output "
        "stage, and its gate poly and the pin's li1 cross the channel.",
    ("pomx_dfbbp_1", "CLK to Q delay"):
        "After T3 opens, the new value passes sa, sb and sf and then qi and the output "
        "inverter to Q, and the wires of a cell 53 sites wide load each of them.",
    ("pomx_dfbbp_1", "setup of D"):
        "D is written through the input inverter and T1 against the master keeper, which "
        "drives ma directly, so a write must overpower it.",
    ("pomx_dfbbp_1", "hold of D"):
        "T1 is fully closed only when clkp, two inverters after CLK, has risen, while a new D "
        "reaches dn through one inverter, so D must be held until then.",
    ("pomx_dfbbp_1", "energy a cycle"):
        "Each write overpowers the master keeper, and clkn, clkp and the master nets run "
        "across a cell more than twice the kit's width, so the flop charges more "
        "capacitance a cycle.",
    ("pomx_dfbbp_1", "clock energy"):
        "The two clock inverters drive the gates of T1, T3 and T4 and the 9.5 fF that the "
        "extracted netlist gives clkn and clkp (doc/reports/density.rst).",
    ("pomx_dfbbp_1", "input capacitance of CLK"):
        "The first clock inverter's gate poly crosses the 3.25 um channel between the rows.",
    ("pomx_dfbbp_1", "input capacitance of D"):
        "The input inverter has a 1.0 um pfet, which supplies the hard write of a 1 through "
        "T1 (doc/sizing.rst), and its gate poly crosses the 3.25 um channel.",
    ("pomx_dfbbp_1", "leakage, cell figure"):
        "The Liberty's cell figure is the mean of every state, the three states in which "
        "the master keeper fights T1 with SET_B or RESET_B asserted included.",
    ("pomx_dfbbp_1", "leakage without the fight states"): TT_LEAKAGE_LIKE,
    ("pomx_inv_2", "leakage, cell figure"): TT_LEAKAGE,
    ("pomx_buf_16", "leakage, cell figure"): TT_LEAKAGE_LIKE,
}

# The kit's cells use high-Vt pfets (sky130_fd_pr__pfet_01v8_hvt) and ours
# standard ones. A second characterisation of pomx_inv_8 and pomx_nand2_2 at
# tt with every pfet of the extracted netlist changed to the high-Vt device
# separates what the threshold causes from what the layout causes.
HVT_LEAKAGE = ("The pfets are the standard sky130_fd_pr__pfet_01v8, and the kit cell's are "
               "sky130_fd_pr__pfet_01v8_hvt. Two off fingers of 1.0 um leak 564 pA against "
               "6.6 pA in the kit's tt models at 1.8 V and 25 C, and with every pfet of the "
               "extracted netlist changed to the high-Vt device the cell figure at tt falls "
               "to {hvt}.")

EXTRA_REASONS = {
    ("pomx_fill_4", "area"):
        "The 16-track row is twice as tall as the kit's, so four sites hold twice the kit "
        "cell's area.",
    ("pomx_conb_1", "area"):
        "The 16-track row is twice as tall as the kit's, so three sites hold twice the kit "
        "cell's area.",
    ("pomx_inv_8", "area"):
        "The 16-track row is twice as tall as the kit's, so the five sites hold 1.11 times "
        "the area of the kit's nine.",
    ("pomx_nand2_2", "area"):
        "The 16-track row is twice as tall as the kit's, so the four sites hold 1.60 times "
        "the area of the kit's five.",
    ("pomx_inv_8", "A to Y energy"):
        "The standard-Vt pfets conduct over more of the input ramp than the kit's high-Vt "
        "ones. With high-Vt pfets the rising edge takes 306.8 fJ at tt, below the kit's "
        "308.4 fJ, and at ss the cell is already below the kit.",
    ("pomx_nand2_2", "A to Y energy"):
        "The series nfets are one finger each, so Y carries the whole 1.3 um drain of the "
        "A nfet (0.364 um2 in the extracted netlist) and the stack node nb a whole strip as "
        "well, and Y's li1 and met1 cross the channel. The threshold is not the cause, "
        "because high-Vt pfets change the energy by less than 1 fJ.",
    ("pomx_nand2_2", "B to Y energy"):
        "As for A, Y and nb carry unshared single-finger drains and Y crosses the channel, "
        "and high-Vt pfets change the energy by less than 1 fJ.",
    ("pomx_inv_8", "input capacitance of A"):
        "The devices have the kit cell's total widths (5.2 and 8.0 um), and the gate poly "
        "and the pin's li1 cross the channel to the contact, which adds to the pin.",
    ("pomx_nand2_2", "input capacitance of A"):
        "A drives the nfet whose drain is Y, so its gate-drain capacitance is raised by the "
        "output swing, and the 0.21 fF that the extracted netlist gives between the A and Y "
        "wires adds to it. The gate poly and the pin's li1 cross the channel as in "
        "pomx_inv_2.",
    ("pomx_nand2_2", "input capacitance of B"):
        "B has the kit cell's total widths (1.3 and 2.0 um), and its gate poly and the pin's "
        "li1 cross the channel to the contact.",
    ("pomx_inv_8", "leakage, cell figure"): HVT_LEAKAGE.format(hvt="0.0188 nW"),
    ("pomx_nand2_2", "leakage, cell figure"): HVT_LEAKAGE.format(hvt="0.0068 nW"),
}


class ComparisonError(RuleError):
    pass


# ============================================================================
# Reports
# ============================================================================

@dataclass(frozen=True)
class Subject:
    library: str
    cells: tuple
    title: str
    opening: str
    out: str
    detail: bool            # transition and energy rows of every logic arc
    written: dict = None    # reasons, or None for REASONS as it stands when read

    @property
    def reasons(self):
        return REASONS if self.written is None else self.written


CORE = Subject(
    "pomx_core", CELLS, "The central cells beside the kit",
    """\
Each central cell is set beside the sky130_fd_sc_hd cell of the same function
at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Delays and constraints are read at
the middle point of the cell's own Liberty tables, with the kit's tables
interpolated at the same point, and the figure of the worse edge is given for
each. The kit's figures come from its Liberty files, and its flop's energy
from the same bench runs as the library's.""",
    "doc/reports/kit_comparison.rst", False)

EXTRA = Subject(
    "pomx_extra", EXTRA_CELLS, "The pomx_extra cells beside the kit",
    """\
Each cell of pomx_extra is set beside the sky130_fd_sc_hd cell of the same
function at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). Delays, transitions and
internal energies are read at the middle point of the cell's own Liberty
tables, with the kit's tables interpolated at the same point, and the figure
of the worse edge is given for each. The kit's figures come from its Liberty
files, and the area of its fill from its LEF, because its Liberty holds no
fill. The fill and the tie cell have no timing arc, so only their area and
leakage are compared.""",
    "build/reports/kit_comparison_extra.rst", True, EXTRA_REASONS)

SUBJECTS = {subject.library: subject for subject in (CORE, EXTRA)}


@dataclass
class Figure:
    cell: str
    label: str
    unit: str
    values: dict     # corner to (ours, kit)
    run: str         # key of the run that made our figure

    def behind(self):
        """Whether ours is larger than the kit's at any corner, larger being worse."""
        return any(ours > kit for ours, kit in self.values.values())


# ============================================================================
# Figures
# ============================================================================

def row_of(rows, label, cell):
    found = [row for row in rows if row["label"] == label]
    if len(found) != 1:
        raise ComparisonError(f"{cell}: {len(found)} rows named {label!r}, not one")
    return found[0]


def capacitance(cell, pin):
    """An input pin's capacitance in fF, or a clear stop where the Liberty lacks it."""
    value = cell.pin(pin).capacitance
    if value is None:
        raise ComparisonError(f"{cell.library}: {cell.name} input {pin} has no capacitance")
    return value * 1000


def leakage_without_fights(cell, model):
    fights = {state.when for state in model.leakage if state.fight}
    quiet = [value for when, value in cell.states if when not in fights]
    if not quiet:
        raise ComparisonError(f"{cell.name}: no leakage state outside the fight")
    return sum(quiet) / len(quiet)


def kit_area(name, sources, corner):
    """The kit cell's area from its Liberty, or from its LEF for a fill or tap."""
    kit_name = KIT_NAMES[name]
    cell = sources.kit[corner].cells.get(kit_name)
    if cell is not None:
        return cell.area
    if kit_name in sources.kit_sizes:
        width, height = sources.kit_sizes[kit_name]
        return width * height
    raise ComparisonError(f"{kit_name}: no area in the kit's Liberty or LEF")


def energy_figures(name, model, sources, corner):
    """Internal energy of each logic arc in fJ at our middle point, worse edge, and the kit's."""
    ours_cell = sources.ours[corner].cell(name)
    kit_cell = sources.kit[corner].cell(KIT_NAMES[name])
    found = {}
    for arc in model.arcs:
        ours, kit = {}, {}
        for edge in arc.edges:
            table = ours_cell.table(arc.related, arc.output, f"{edge}_power", "",
                                    "internal_power")
            point = middle_point(table)
            ours[edge] = table.at(**point) * 1000
            kit[edge] = kit_at(kit_cell, f"{name} {arc.related} to {arc.output}",
                               f"{edge}_power", arc.related, arc.output, "", point,
                               "internal_power") * 1000
        found[f"{arc.related} to {arc.output} energy"] = (worse(ours)[1], worse(kit)[1])
    return found


def cell_figures(name, sources, detail=False):
    """The figures of one cell; detail adds the transition and energy of every logic arc."""
    model = cell_model(sources.params[name])
    kit_name = KIT_NAMES[name]
    corners = [corner.name for corner in sources.corners]
    found = {}

    def add(label, unit, values, run="liberty"):
        found[label] = Figure(name, label, unit, values, run)

    def liberty(corner):
        return sources.ours[corner].cell(name), sources.kit[corner].cell(kit_name)

    add("area", "um2", {corner: (sources.ours[corner].cell(name).area,
                                 kit_area(name, sources, corner)) for corner in corners})
    if model.kind == "supply":
        return list(found.values())

    # Every arc of a logic cell, and the first of a flop
    delays = {corner: delay_rows(name, model, sources.ours, sources.kit, corner)[0]
              for corner in corners} if model.arcs else {}
    arcs = model.arcs if model.kind == "logic" else model.arcs[:1]
    kinds = ("delay", "transition") if detail else ("delay",)
    for arc in arcs:
        for kind in kinds:
            label = f"{arc.related} to {arc.output} {kind}"
            add(label, "ps", {corner: (
                worse(row_of(delays[corner], label, name)["ours"])[1] * 1000,
                worse(row_of(delays[corner], label, name)["kit"])[1] * 1000)
                for corner in corners})
    if detail and model.kind == "logic" and arcs:
        energies = {corner: energy_figures(name, model, sources, corner) for corner in corners}
        for arc in arcs:
            label = f"{arc.related} to {arc.output} energy"
            add(label, "fJ", {corner: energies[corner][label] for corner in corners})

    if model.kind == "flop":
        constraints = {corner: constraint_rows(name, model, sources.ours, sources.kit,
                                               corner)[0] for corner in corners}
        for label in ("setup of D", "hold of D"):
            add(label, "ps", {corner: (
                worse(row_of(constraints[corner], label, name)["ours"])[1] * 1000,
                worse(row_of(constraints[corner], label, name)["kit"])[1] * 1000)
                for corner in corners})
        path, _, values = sources.values
        for (ours_row, kit_row, _), label in zip(ENERGY_ROWS, ("energy a cycle", "clock energy")):
            add(label, ENERGY_UNIT, {corner: (
                value_figure(values, path, ours_row, corner, ENERGY_UNIT),
                value_figure(values, path, kit_row, corner, ENERGY_UNIT))
                for corner in corners}, run="signoff")
        pins = ("CLK", "D")
    else:
        pins = tuple(pin for pin in sources.params[name]["ports"]
                     if liberty(corners[0])[0].pins.get(pin) is not None
                     and liberty(corners[0])[0].pin(pin).direction == "input")

    for pin in pins:
        add(f"input capacitance of {pin}", "fF", {corner: tuple(
            capacitance(cell, pin) for cell in liberty(corner)) for corner in corners})

    add("leakage, cell figure", "nW", {corner: (liberty(corner)[0].leakage,
                                               liberty(corner)[1].leakage)
                                      for corner in corners})
    if model.kind == "flop":
        add("leakage without the fight states", "nW", {corner: (
            leakage_without_fights(liberty(corner)[0], model), liberty(corner)[1].leakage)
            for corner in corners})
    return list(found.values())


def reasons_for(figures, reasons=None):
    """The reason of every figure behind the kit's, in order; a missing one stops."""
    reasons = REASONS if reasons is None else reasons
    found = []
    for item in figures:
        if not item.behind():
            continue
        key = (item.cell, item.label)
        if key not in reasons:
            raise ComparisonError(f"{item.cell} {item.label} is behind the kit's and has no "
                                  f"written reason")
        found.append((item, reasons[key]))
    return found


# ============================================================================
# Report
# ============================================================================

def number(value, unit):
    if unit == "nW":
        return f"{value:.4g}"
    return f"{value:.2f}" if unit in ("um2", "fF") else f"{value:.1f}"


def figure_rows(figures, corners):
    """The header and rows of the figure table, ours beside the kit's at each corner."""
    header = ["Cell", "Figure", "Unit"]
    for corner in corners:
        header += [corner, f"Kit {corner}"]
    header.append("Run")
    body = []
    for item in figures:
        cells = [item.cell, item.label, item.unit]
        for corner in corners:
            ours, kit = item.values[corner]
            cells += [number(ours, item.unit), number(kit, item.unit)]
        cells.append(item.run)
        body.append(cells)
    return header, body


def render(figures, corners, runs, subject=None):
    """The report text; runs maps each run key to the sentence that names it.

    Without a subject the report is the central cells', with the reasons of
    REASONS.
    """
    subject = subject or CORE
    header, body = figure_rows(figures, corners)
    run_rows = [(key, text) for key, text in runs.items()]
    behind = reasons_for(figures, subject.reasons)
    sentences = "\n".join(f"- {item.cell}, {item.label}: {reason}" for item, reason in behind)
    return f"""\
.. Generated by poise (poise/views/comparison.py) from the runs named in section 1.
.. Do not edit.

{subject.title}
{"=" * len(subject.title)}

{subject.opening}

1. Runs
=======

The last column of the table in section 2 names the run of each figure of the
library as below.

{table(("Run", "Made by"), run_rows)}

2. Figures
==========

In every row a larger figure is worse.

{table(header, body)}

3. Where the library is behind
==============================

Each figure that is larger than the kit's at either corner is listed with its
cause.

{sentences}
"""


def render_more(figures, corners, runs, subject, first):
    """A further library's figures as sections of a report, numbered from first."""
    header, body = figure_rows(figures, corners)
    behind = reasons_for(figures, subject.reasons)
    sentences = "\n".join(f"- {item.cell}, {item.label}: {reason}" for item, reason in behind)
    title = f"{first}. {subject.title}"
    later = f"{first + 1}. Where the {subject.library} cells are behind"
    return f"""\
{title}
{"=" * len(title)}

{subject.opening}

The last column of the table names the run of each figure as below.

{table(("Run", "Made by"), list(runs.items()))}

In every row a larger figure is worse.

{table(header, body)}

{later}
{"=" * len(later)}

Each figure that is larger than the kit's at either corner is listed with its
cause.

{sentences}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.views.comparison")
    parser.add_argument("--library", choices=sorted(SUBJECTS), action="append",
                        help="the libraries, in the report's order; the central cells' alone "
                             "by default")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--values", default="doc/reports/pomx_core_values.csv")
    parser.add_argument("--margins", default="doc/reports/margins.rst")
    parser.add_argument("--kit-liberty", help="kit Liberty with {corner} for the corner name")
    parser.add_argument("--kit-lef", help="kit LEF; the kit's under PDK_ROOT by default")
    parser.add_argument("--out", help="the report; the first library's own report by default")
    arguments = parser.parse_args(argv)
    subjects = [SUBJECTS[name] for name in arguments.library or [CORE.library]]
    out = arguments.out or subjects[0].out
    try:
        parts = []
        for subject in subjects:
            sources = load_sources(list(subject.cells), subject.library, ["tt", "ss"],
                                   lib_dir=arguments.lib_dir, cells_dir=arguments.cells_dir,
                                   margins=arguments.margins, values=arguments.values,
                                   kit_liberty=arguments.kit_liberty,
                                   kit_lef=arguments.kit_lef)
            figures = [item for name in subject.cells
                       for item in cell_figures(name, sources, subject.detail)]
            files = " and ".join(f"lib/{subject.library}__{corner.liberty_name}.lib"
                                 for corner in sources.corners)
            runs = {"liberty": f"{sources.names['liberty_run']}, in {files}"}
            if sources.values is not None and subject.library == CORE.library:
                runs["signoff"] = (f"the energy bench of {sources.values[1]}, copied into "
                                   f"{sources.values[0]}")
            corners = [corner.name for corner in sources.corners]
            if not parts:
                parts.append(render(figures, corners, runs, subject))
            else:
                parts.append(render_more(figures, corners, runs, subject, 2 * len(parts) + 2))
        text = "\n".join(parts)
    except (RuleError, OSError) as error:
        print(f"comparison: {error}", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"comparison: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
