# ----------------------------------------------------------------------------
# datasheet.py  Datasheets of the central cells beside the kit
# ----------------------------------------------------------------------------

import math
import os
import re
import textwrap
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from poise import cells as cell_files, rules as rule_file
from poise.characterise.arcs import Function, cell_model
from poise.characterise.grid import corner as find_corner
from poise.netlist import TEMPLATES
from poise.rules import RuleError
from poise.views.libdata import LibraryError, read_library
from poise.views.liberty import constraint_arcs, pulse_widths
from poise.views.rst import table
from poise.views.values import figure, read_values


class DatasheetError(RuleError):
    pass


# kit cell of the same function, for the central cells and the others
KIT_CELLS = {
    "pomx_tap": "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "pomx_fill_1": "sky130_fd_sc_hd__fill_1",
    "pomx_inv_2": "sky130_fd_sc_hd__inv_2",
    "pomx_buf_16": "sky130_fd_sc_hd__buf_16",
    "pomx_dfbbp_1": "sky130_fd_sc_hd__dfbbp_1",
}
EXTRA_KIT_CELLS = {
    "pomx_fill_4": "sky130_fd_sc_hd__fill_4",
    "pomx_conb_1": "sky130_fd_sc_hd__conb_1",
    "pomx_inv_8": "sky130_fd_sc_hd__inv_8",
    "pomx_nand2_2": "sky130_fd_sc_hd__nand2_2",
}
KIT_NAMES = {**KIT_CELLS, **EXTRA_KIT_CELLS}

# kit views under PDK_ROOT
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"

# kit site unithd, um
KIT_SITE_WIDTH = 0.46
KIT_ROW_HEIGHT = 2.72

# Our pulse searches use 0.01 ns edges, so the kit's pulse tables are read
# at a pin transition of 0.01 ns and not at the middle of the grid.
PULSE_EDGE_NS = 0.01

# flop energy rows of the sign-off spec, ours and the kit flop's
ENERGY_ROWS = (
    ("energy", "kit_energy", "divide-by-two at 500 MHz, a clock cycle"),
    ("clock_energy", "kit_clock_energy", "CLK alone with D held, a clock cycle"),
)
ENERGY_UNIT = "fJ"

MARGIN_BOUNDS = ("Margin", "mV", "Case", "Point", "Bound mV")
MARGIN_DEVICES = ("Margin", "Device", "Change mV")
MARGINS = ("write", "hold")


# ============================================================================
# Reports
# ============================================================================

def simple_tables(text, path):
    """Every reStructuredText simple table of a report, as header and rows."""
    lines = text.splitlines()
    tables = []
    number = 0
    while number < len(lines) - 2:
        rule = lines[number]
        if not (re.fullmatch(r"=+(  +=+)+", rule) and lines[number + 2] == rule
                and lines[number + 1].strip()):
            number += 1
            continue
        spans = [match.span() for match in re.finditer(r"=+", rule)]
        rows = []
        for row_number in range(number + 1, len(lines)):
            line = lines[row_number]
            if line == rule and row_number == number + 2:
                continue
            if line == rule:
                break
            if not line.strip():
                raise DatasheetError(f"{path}: line {row_number + 1} is blank inside a table")
            cells = []
            for column, (start, end) in enumerate(spans):
                gap_end = spans[column + 1][0] if column + 1 < len(spans) else None
                if line[end:gap_end].strip() and gap_end is not None:
                    raise DatasheetError(f"{path}: line {row_number + 1} has text between "
                                         f"the columns")
                cells.append(line[start:gap_end].strip() if gap_end else line[start:].strip())
            rows.append(cells)
        else:
            raise DatasheetError(f"{path}: the table at line {number + 1} is not closed")
        tables.append((tuple(rows[0]), rows[1:], number + 1))
        number = row_number + 1
    return tables


def one_table(tables, header, path):
    found = [table_rows for table_header, table_rows, _ in tables if table_header == header]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} tables headed {', '.join(header)}, not one")
    return found[0]


def report_number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is {text}")
    return value


def read_margins(path):
    """The least write and hold margins, with their points and setting devices."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; make margins-report writes it") from None
    tables = simple_tables(text, path)
    margins = {}
    for row in one_table(tables, MARGIN_BOUNDS, path):
        name, value, case, point, bound = row
        if name not in MARGINS or name in margins or not case or not point:
            raise DatasheetError(f"{path}: the row {' '.join(row)} of the least margins "
                                 f"is not read")
        margins[name] = {"mv": report_number(value, path, f"the {name} margin"),
                         "case": case, "point": point,
                         "bound": report_number(bound, path, f"the {name} bound")}
    devices = {name: [] for name in MARGINS}
    for row in one_table(tables, MARGIN_DEVICES, path):
        name, device, change = row
        if name not in MARGINS or not re.fullmatch(r"M[NP]\w+", device):
            raise DatasheetError(f"{path}: the row {' '.join(row)} of the setting devices "
                                 f"is not read")
        devices[name].append((device, report_number(change, path, f"the change of {device}")))
    for name in MARGINS:
        if name not in margins:
            raise DatasheetError(f"{path}: no least {name} margin")
        if not devices[name]:
            raise DatasheetError(f"{path}: no setting device of the {name} margin")
        ranked = sorted(devices[name], key=lambda entry: -abs(entry[1]))
        if len(ranked) > 1 and abs(ranked[0][1]) == abs(ranked[1][1]):
            raise DatasheetError(f"{path}: {ranked[0][0]} and {ranked[1][0]} move the "
                                 f"{name} margin equally, so neither sets it")
        margins[name]["device"], margins[name]["change"] = ranked[0]
    return margins


# ============================================================================
# Kit sizes
# ============================================================================

def lef_sizes(path, names):
    """Width and height of the named macros of a LEF file, in um."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    sizes = {}
    for name in names:
        body = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text,
                         re.MULTILINE | re.DOTALL)
        match = body and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body.group(1),
                                   re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: no SIZE of the macro {name}")
        sizes[name] = (float(match.group(1)), float(match.group(2)))
    return sizes


# ============================================================================
# Sources
# ============================================================================

@dataclass
class Sources:
    corners: list           # Corner, tt first
    ours: dict              # corner name to Library
    kit: dict               # corner name to Library
    kit_sizes: dict         # kit cell to (width, height) um, for cells outside its Liberty
    params: dict            # cell to parameters
    rules: object
    margins: dict           # read_margins, for a flop
    values: tuple           # (path, run, figures), for a flop
    names: dict             # file names that the datasheet quotes


def pdk_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(root) / relative


def shown(path):
    """A file as the datasheet names it: relative to the project, never a machine path."""
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return path.name


def liberty_run(path):
    """The one line that names the run behind the committed Liberty files."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; make update writes it with the "
                             f"Liberty") from None
    if len(lines) != 1 or not lines[0].strip():
        raise DatasheetError(f"{path}: one line naming the run is expected, not "
                             f"{len(lines)}")
    return lines[0].strip()


def load_sources(cells, library, corners, lib_dir="lib", cells_dir="cells",
                 rules="rules/sky130_tall.toml", margins="doc/reports/margins.rst",
                 values="doc/reports/pomx_core_values.csv", kit_liberty=None, kit_lef=None):
    """Everything the datasheets read, the kit's files from PDK_ROOT unless named."""
    for name in cells:
        if name not in KIT_NAMES:
            raise DatasheetError(f"{name} has no kit cell to stand beside")
    corner_list = [find_corner(name) for name in corners]
    params = {name: cell_files.load_parameters(Path(cells_dir) / name / f"{name}.toml")
              for name in cells}

    # reports first, because the kit's Liberty takes seconds to read
    flops = [name for name in cells if params[name]["generator"] == "flop"]
    margin_figures = read_margins(margins) if flops else None
    value_figures = (shown(values), *read_values(values)) if flops else None

    ours, kit, names = {}, {}, {"liberty": [], "kit_liberty": []}
    kit_names = [KIT_NAMES[name] for name in cells]
    for corner in corner_list:
        path = Path(lib_dir) / f"{library}__{corner.liberty_name}.lib"
        ours[corner.name] = read_library(path, cells)
        names["liberty"].append(shown(path))
        kit_path = Path(kit_liberty.format(corner=corner.liberty_name)) if kit_liberty \
            else pdk_path(KIT_LIBERTY.format(corner=corner.liberty_name))
        kit[corner.name] = read_library(kit_path, kit_names)
        names["kit_liberty"].append(kit_path.name)

    # The kit's Liberty holds no tap or fill, so their sizes come from its LEF.
    outside = [KIT_NAMES[name] for name in cells if params[name]["generator"] in ("tap", "fill")
               and KIT_NAMES[name] not in kit[corner_list[0].name].cells]
    kit_sizes = {}
    if outside:
        lef = Path(kit_lef) if kit_lef else pdk_path(KIT_LEF)
        kit_sizes = lef_sizes(lef, outside)
        names["kit_lef"] = lef.name
    names["margins"], names["values_file"] = shown(margins), shown(values)
    names["liberty_run"] = liberty_run(Path(lib_dir) / f"{library}.run")
    return Sources(corner_list, ours, kit, kit_sizes, params, rule_file.load(rules),
                   margin_figures, value_figures, names)


# ============================================================================
# Figures
# ============================================================================

def ps(value):
    return f"{value * 1000:.1f}"


def ff(value):
    return "-" if value is None else f"{value * 1000:.2f}"


def nw(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def worse(figures):
    """The larger figure of the edges given, and its edge."""
    edge = max(figures, key=lambda name: figures[name])
    return edge, figures[edge]


def middle_point(table):
    """Each index variable at the middle position of its index."""
    return {variable: float(index[len(index) // 2])
            for variable, index in zip(table.variables, table.indices)}


def kit_at(kit_cell, label, table_name, related, pin, timing_type, point, kind="timing"):
    try:
        return kit_cell.table(related, pin, table_name, timing_type, kind).at(**point)
    except LibraryError as error:
        raise DatasheetError(f"{kit_cell.name}, beside {label}: {error}") from None


def delay_rows(name, model, ours, kit, corner):
    """Delay and transition of every arc at our middle point, beside the kit's."""
    rows, points = [], set()
    ours_cell, kit_cell = ours[corner].cell(name), kit[corner].cell(KIT_NAMES[name])
    for arc in model.arcs:
        for kind, pattern in (("delay", "cell_{edge}"), ("transition", "{edge}_transition")):
            figures, kit_figures = {}, {}
            for edge in arc.edges:
                table_name = pattern.format(edge=edge)
                ours_table = ours_cell.table(arc.related, arc.output, table_name,
                                             arc.timing_type)
                point = middle_point(ours_table)
                points.add(tuple(sorted(point.items())))
                figures[edge] = ours_table.at(**point)
                kit_figures[edge] = kit_at(kit_cell, f"{name} {arc.related} to {arc.output}",
                                           table_name, arc.related, arc.output,
                                           arc.timing_type, point)
            rows.append({"label": f"{arc.related} to {arc.output} {kind}", "ours": figures,
                         "kit": kit_figures, "ratio": worse(figures)[1] / worse(kit_figures)[1]})
    if len(points) != 1:
        raise DatasheetError(f"{name}: the arcs do not share one middle point")
    return rows, dict(points.pop())


def constraint_rows(name, model, ours, kit, corner):
    rows, points = [], set()
    ours_cell, kit_cell = ours[corner].cell(name), kit[corner].cell(KIT_NAMES[name])
    for arc in constraint_arcs(model):
        figures, kit_figures = {}, {}
        for edge in arc.edges:
            table_name = f"{edge}_constraint"
            ours_table = ours_cell.table("CLK", arc.pin, table_name, arc.timing_type)
            point = middle_point(ours_table)
            points.add(tuple(sorted(point.items())))
            figures[edge] = ours_table.at(**point)
            kit_figures[edge] = kit_at(kit_cell, f"{name} CLK to {arc.pin}", table_name, "CLK",
                                       arc.pin, arc.timing_type, point)
        kind = arc.timing_type.removesuffix("_rising")
        rows.append({"label": f"{kind} of {arc.pin}", "ours": figures, "kit": kit_figures,
                     "over": worse(figures)[1] - worse(kit_figures)[1]})
    if len(points) != 1:
        raise DatasheetError(f"{name}: the constraint tables do not share one middle point")
    return rows, dict(points.pop())


def edge_cells(figures, edges=("rise", "fall")):
    return [ps(figures[edge]) if edge in figures else "-" for edge in edges]


def timing_tables(name, model, sources):
    tables = []
    for corner in sources.corners:
        rows, point = delay_rows(name, model, sources.ours, sources.kit, corner.name)
        body = [(row["label"], *edge_cells(row["ours"]), *edge_cells(row["kit"]),
                 f"{row['ratio']:.2f}") for row in rows]
        tables.append({"corner": corner, "point": point, "rows": rows, "table": table(
            ("Arc", "Rise ps", "Fall ps", "Kit rise ps", "Kit fall ps", "To kit"), body)})
    return tables


def constraint_tables(name, model, sources):
    tables = []
    for corner in sources.corners:
        rows, point = constraint_rows(name, model, sources.ours, sources.kit, corner.name)
        body = [(row["label"], *edge_cells(row["ours"]), *edge_cells(row["kit"]),
                 f"{row['over'] * 1000:+.1f}") for row in rows]
        tables.append({"corner": corner, "point": point, "table": table(
            ("Constraint", "Rise ps", "Fall ps", "Kit rise ps", "Kit fall ps", "Over kit ps"),
            body)})
    return tables


def pulse_table(name, model, sources):
    body = []
    for width in pulse_widths(model):
        for level in width.levels:
            cells = [f"{width.pin} {level}"]
            for corner in sources.corners:
                ours_cell = sources.ours[corner.name].cell(name)
                kit_cell = sources.kit[corner.name].cell(KIT_NAMES[name])
                if level not in ours_cell.pin(width.pin).pulse_widths:
                    raise DatasheetError(f"{ours_cell.library}: {name} {width.pin} has no "
                                         f"min_pulse_width_{level}")
                try:
                    kit_value = kit_cell.pulse_width(width.pin, level, PULSE_EDGE_NS)
                except LibraryError as error:
                    raise DatasheetError(f"{kit_cell.name}, beside {name} {width.pin} "
                                         f"{level}: {error}") from None
                cells += [ps(ours_cell.pin(width.pin).pulse_widths[level]), ps(kit_value)]
            body.append(cells)
    header = ["Pulse"]
    for corner in sources.corners:
        header += [f"{corner.name} ps", f"Kit {corner.name} ps"]
    return table(header, body)


def state_power(library, name, when):
    found = [value for state_when, value in library.cell(name).states if state_when == when]
    if len(found) != 1:
        raise DatasheetError(f"{library.name}: {name} has {len(found)} leakage states when "
                             f"{when}, not one")
    return found[0]


def fight_states(name, model, sources):
    """Leakage states in which the master keeper holds against T1, as currents."""
    states = [state for state in model.leakage if state.fight]
    body = []
    for state in states:
        levels = dict(state.levels)
        asserted = [pin for pin in ("SET_B", "RESET_B") if pin in levels and not levels[pin]]
        label = f"{' and '.join(asserted)} low, D {'high' if levels['D'] else 'low'}"
        cells = [label, state.when]
        for corner in sources.corners:
            power = state_power(sources.ours[corner.name], name, state.when)
            cells.append(f"{power / corner.vdd / 1000:.1f}")
        body.append(cells)
    header = ["State, CLK low", "Liberty when"] + [f"{corner.name} uA"
                                                   for corner in sources.corners]
    return table(header, body)


def leakage_table(name, model, sources):
    fights = {state.when for state in model.leakage if state.fight}
    rows = [["cell figure, mean of the states"]]
    if fights:
        rows.append(["mean of the states without the fight"])
    for corner in sources.corners:
        ours_cell = sources.ours[corner.name].cell(name)
        kit_cell = sources.kit[corner.name].cell(KIT_NAMES[name])
        for cell in (ours_cell, kit_cell):
            if cell.leakage is None:
                raise DatasheetError(f"{cell.library}: {cell.name} has no cell_leakage_power")
        rows[0] += [nw(ours_cell.leakage), nw(kit_cell.leakage)]
        if fights:
            for when in sorted(fights):
                state_power(sources.ours[corner.name], name, when)
            quiet = [value for when, value in ours_cell.states if when not in fights]
            rows[1] += [nw(sum(quiet) / len(quiet)), "-"]
    header = ["Leakage"]
    for corner in sources.corners:
        header += [f"{corner.name} nW", f"Kit {corner.name} nW"]
    return table(header, rows)


def energy_table(name, model, sources):
    """Output energy of each logic arc at our middle point, beside the kit's."""
    body = []
    for arc in model.arcs:
        for edge in arc.edges:
            cells = [f"{arc.related} to {arc.output} {edge}"]
            for corner in sources.corners:
                ours_cell = sources.ours[corner.name].cell(name)
                kit_cell = sources.kit[corner.name].cell(KIT_NAMES[name])
                table_name = f"{edge}_power"
                ours_table = ours_cell.table(arc.related, arc.output, table_name, "",
                                             "internal_power")
                point = middle_point(ours_table)
                kit_value = kit_at(kit_cell, f"{name} {arc.related} to {arc.output}",
                                   table_name, arc.related, arc.output, "", point,
                                   "internal_power")
                cells += [f"{ours_table.at(**point) * 1000:.1f}", f"{kit_value * 1000:.1f}"]
            body.append(cells)
    header = ["Output edge"]
    for corner in sources.corners:
        header += [f"{corner.name} fJ", f"Kit {corner.name} fJ"]
    return table(header, body)


def flop_energy_table(sources):
    path, run, figures = sources.values
    body = []
    for ours_row, kit_row, about in ENERGY_ROWS:
        cells = [about]
        for corner in sources.corners:
            cells += [f"{figure(figures, path, ours_row, corner.name, ENERGY_UNIT):.1f}",
                      f"{figure(figures, path, kit_row, corner.name, ENERGY_UNIT):.1f}"]
        body.append(cells)
    header = ["Bench"]
    for corner in sources.corners:
        header += [f"{corner.name} fJ", f"Kit {corner.name} fJ"]
    return table(header, body), run


def margin_table(margins):
    body = [(name, f"{margins[name]['mv']:.1f}", margins[name]["case"], margins[name]["point"],
             f"{margins[name]['bound']:g}", margins[name]["device"],
             f"{margins[name]['change']:+.1f}") for name in MARGINS]
    return table(("Margin", "Least mV", "Case", "Point", "Bound mV", "Setting device",
                  "Change mV"), body)


# ============================================================================
# Function, pins and area
# ============================================================================

def logic_truth(name, model, library):
    cell = library.cell(name)
    functions = {}
    for output in model.outputs:
        text = cell.pin(output).function
        if text is None:
            raise DatasheetError(f"{library.name}: {name} {output} has no function")
        functions[output] = Function(text, model.inputs)
    body = []
    for levels in product((0, 1), repeat=len(model.inputs)):
        state = dict(zip(model.inputs, levels))
        body.append([*map(str, levels), *(str(functions[output](state))
                                          for output in model.outputs)])
    return table([*model.inputs, *model.outputs], body)


def flop_truth(name, library):
    cell = library.cell(name)
    found = cell.ff
    expected = {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B",
                "preset": "!SET_B", "states": ["IQ", "IQ_N"]}
    if found is None or any(found.get(key) != value for key, value in expected.items()):
        raise DatasheetError(f"{library.name}: {name} has no ff group of a D flop with "
                             f"SET_B and RESET_B")
    levels = {"H": "1", "L": "0"}
    both = [levels.get(found[key]) for key in ("clear_preset_var1", "clear_preset_var2")]
    if None in both:
        raise DatasheetError(f"{library.name}: {name} states no level for SET_B and "
                             f"RESET_B low together")
    body = [("rise", "0", "1", "1", "0", "1"),
            ("rise", "1", "1", "1", "1", "0"),
            ("no rise", "x", "1", "1", "Q", "Q_N"),
            ("x", "x", "0", "1", "1", "0"),
            ("x", "x", "1", "0", "0", "1"),
            ("x", "x", "0", "0", *both)]
    return table(("CLK", "D", "SET_B", "RESET_B", "Q", "Q_N"), body)


def pin_table(name, params, sources):
    first = sources.corners[0].name
    ours = {corner.name: sources.ours[corner.name].cell(name) for corner in sources.corners}
    supplies = [pin for pin in params["ports"] if pin in ours[first].supplies]
    signals = [pin for pin in params["ports"] if pin not in ours[first].supplies]
    signals.sort(key=lambda pin: ours[first].pin(pin).direction != "input")
    supply_rows = [[pin, ours[first].supplies[pin].removeprefix("primary_")]
                   for pin in supplies]
    if not signals:
        return table(["Pin", "Supply"], supply_rows)
    kit_cell = sources.kit[first].cell(KIT_NAMES[name])
    if all(ours[first].pin(pin).direction == "output" for pin in signals):
        return tie_pin_table(signals, ours, kit_cell, supply_rows, sources)
    body = []
    for pin in signals:
        direction = ours[first].pin(pin).direction
        if direction == "input":
            for cell in [ours[corner.name] for corner in sources.corners] + [kit_cell]:
                if cell.pin(pin).capacitance is None:
                    raise DatasheetError(f"{cell.library}: {cell.name} input {pin} has no "
                                         f"capacitance")
        cells = [pin, direction]
        cells += [ff(ours[corner.name].pin(pin).capacitance) for corner in sources.corners]
        cells.append(ff(kit_cell.pin(pin).capacitance))
        body.append(cells)
    body += [row + ["-"] * (len(sources.corners) + 1) for row in supply_rows]
    header = ["Pin", "Direction", *[f"{corner.name} fF" for corner in sources.corners],
              f"Kit {first} fF"]
    return table(header, body)


def tie_pin_table(signals, ours, kit_cell, supply_rows, sources):
    """Outputs of a cell without inputs, with their functions and load limits."""
    first = sources.corners[0].name
    body = []
    for pin in signals:
        cells = [pin, "output", ours[first].pin(pin).function or "-"]
        for cell in [ours[corner.name] for corner in sources.corners] + [kit_cell]:
            limit = cell.pin(pin).max_capacitance
            if limit is None:
                raise DatasheetError(f"{cell.library}: {cell.name} output {pin} has no "
                                     f"max_capacitance")
            cells.append(ff(limit))
        body.append(cells)
    body += [row + ["-"] * (len(sources.corners) + 2) for row in supply_rows]
    header = ["Pin", "Direction", "Function",
              *[f"Max load {corner.name} fF" for corner in sources.corners],
              f"Kit max load {first} fF"]
    return table(header, body)


def area_figures(name, sources):
    row = sources.rules.row
    height, site = row["height"] / 1000, row["site_width"] / 1000
    first = sources.corners[0].name
    area = sources.ours[first].cell(name).area
    for corner in sources.corners[1:]:
        if not math.isclose(sources.ours[corner.name].cell(name).area, area, rel_tol=1e-9):
            raise DatasheetError(f"{name}: the area differs between the corners")
    sites = area / height / site
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{name}: an area of {area} um2 is not a whole number of sites")
    kit_name = KIT_NAMES[name]
    kit_cell = sources.kit[first].cells.get(kit_name)
    if kit_cell is not None:
        kit_area, kit_source = kit_cell.area, "Liberty"
    elif kit_name in sources.kit_sizes:
        width, kit_height = sources.kit_sizes[kit_name]
        kit_area, kit_source = width * kit_height, "LEF"
    else:
        raise DatasheetError(f"{kit_name}: no area in the kit's Liberty or LEF")
    kit_sites = kit_area / KIT_ROW_HEIGHT / KIT_SITE_WIDTH
    body = [(name, str(round(sites)), f"{area / height:.2f}", f"{height:.2f}", f"{area:.2f}"),
            (kit_name, str(round(kit_sites)), f"{kit_area / KIT_ROW_HEIGHT:.2f}",
             f"{KIT_ROW_HEIGHT:.2f}", f"{kit_area:.2f}")]
    return {"table": table(("Cell", "Sites", "Width um", "Height um", "Area um2"), body),
            "ratio": area / kit_area, "kit_source": kit_source, "site": row["site"]}


# ============================================================================
# Plots
# ============================================================================

def draw_delays(name, model, sources, path):
    """Delay of the first arc against load at each corner, ours beside the kit's."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    arc = model.arcs[0]
    drawing, axes = pyplot.subplots(1, len(sources.corners), figsize=(10, 4), sharey=True)
    for axis, corner in zip(axes, sources.corners):
        ours_cell = sources.ours[corner.name].cell(name)
        kit_cell = sources.kit[corner.name].cell(KIT_NAMES[name])
        for edge, style in zip(arc.edges, ("-", "--")):
            table_name = f"cell_{edge}"
            ours_table = ours_cell.table(arc.related, arc.output, table_name, arc.timing_type)
            transition = middle_point(ours_table)["input_transition"]
            loads = [float(load) for load in ours_table.indices[1]]
            ours_ps = [ours_table.at(input_transition=transition, output_load=load) * 1000
                       for load in loads]
            kit_ps = [kit_at(kit_cell, f"{name} {arc.related} to {arc.output}", table_name,
                             arc.related, arc.output, arc.timing_type,
                             {"input_transition": transition, "output_load": load}) * 1000
                      for load in loads]
            axis.plot([load * 1000 for load in loads], ours_ps, "o" + style, label=f"{name} {edge}")
            axis.plot([load * 1000 for load in loads], kit_ps, "s" + style,
                      label=f"{KIT_NAMES[name]} {edge}")
        axis.set_title(f"{arc.related} to {arc.output} at {corner.name}, "
                       f"input transition {transition * 1000:g} ps")
        axis.set_xlabel("load fF")
        axis.grid(True)
    axes[0].set_ylabel("delay ps")
    axes[0].legend(fontsize="small")
    drawing.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.savefig(path, dpi=100)
    pyplot.close(drawing)


# ============================================================================
# Datasheet
# ============================================================================

def fill_paragraphs(text):
    """Prose blocks refilled to 79 columns; tables, lists, titles and comments kept."""
    blocks = []
    for block in re.split(r"\n{2,}", text.strip("\n")):
        lines = block.split("\n")
        kept = (lines[0].startswith(("=", "..", "- "))
                or (len(lines) == 2 and set(lines[1]) == {"="}))
        blocks.append(block if kept else textwrap.fill(" ".join(block.split()), 79,
                                                        break_long_words=False,
                                                        break_on_hyphens=False))
    return "\n\n".join(blocks) + "\n"


def not_measured(kind, tie=False):
    if kind == "supply":
        items = ["electrical figures, because the Liberty entry holds the area and the "
                 "supply pins only"]
    elif tie:
        items = ["the resistance of HI and LO to their rails, which no Liberty table holds",
                 "leakage at ff, sf and fs, where no Liberty is written",
                 "mismatch, because every figure is of the nominal devices"]
    else:
        items = ["timing and energy at ff, sf and fs, where no Liberty is written",
                 "mismatch, because every figure is of the nominal devices",
                 "current-source and noise models"]
    if kind == "flop":
        items += ["the least separation of the SET_B and RESET_B releases, which the kit states "
                  "as non_seq_setup_rising and non_seq_hold_rising arcs",
                  f"the shortest pulses at transitions other than {PULSE_EDGE_NS:g} ns"]
    lines = []
    for number, item in enumerate(items):
        end = "." if number == len(items) - 1 else ","
        lines.append(textwrap.fill(f"{item}{end}", 79, initial_indent="- ",
                                   subsequent_indent="  ", break_on_hyphens=False))
    return "\n".join(lines)


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def describe(params, model):
    """The cell's kind as the opening sentence names it, such as an inverter of drive 2."""
    kind = params["about"].split(",")[0].lower()
    article = "an" if kind[0] in "aeiou" else "a"
    return f"{article} {kind} of drive {model.drive}"


# sites of a fill cell, as the opening sentence names them
SITE_WORDS = {1: "one site", 2: "two sites", 4: "four sites", 8: "eight sites"}


def tie_cell(model):
    """A logic cell without inputs, whose outputs are constants."""
    return model.kind == "logic" and not model.inputs


def heading(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def point_text(point):
    parts = []
    if "input_transition" in point:
        parts.append(f"an input transition of {point['input_transition']:g} ns")
    if "output_load" in point:
        parts.append(f"a load of {point['output_load'] * 1000:g} fF")
    if "constrained_transition" in point:
        parts.append(f"a constrained pin transition of {point['constrained_transition']:g} ns")
    if "related_transition" in point:
        parts.append(f"a CLK transition of {point['related_transition']:g} ns")
    return " and ".join(parts)


def render_datasheet(name, sources, picture=None):
    """The datasheet text of one cell, and draws its delay picture if a path is given."""
    params = sources.params[name]
    model = cell_model(params)
    first = sources.corners[0].name
    context = {
        "name": name, "about": params["about"], "kind": model.kind, "drive": model.drive,
        "generator": params["generator"], "kit_name": KIT_NAMES[name],
        "corners": sources.corners, "names": sources.names, "heading": heading,
        "point_text": point_text, "pins": pin_table(name, params, sources),
        "area": area_figures(name, sources), "picture": picture and Path(picture).name,
        "not_measured": not_measured(model.kind, tie_cell(model)), "listing": listing,
        "description": describe(params, model), "tie": tie_cell(model),
        "sites": SITE_WORDS.get(params.get("sites"), str(params.get("sites"))),
        "timing": [],
    }
    if model.kind == "logic":
        context["truth"] = logic_truth(name, model, sources.ours[first])
    if model.kind == "flop":
        context["truth"] = flop_truth(name, sources.ours[first])
    if model.kind in ("logic", "flop"):
        context["leakage"] = leakage_table(name, model, sources)
    if model.arcs:
        context["timing"] = timing_tables(name, model, sources)
    if model.kind == "logic" and model.arcs:
        context["energy"] = energy_table(name, model, sources)
    if model.kind == "flop":
        if sources.margins is None or sources.values is None:
            raise DatasheetError(f"{name}: the margins report and the values file are needed")
        context["constraints"] = constraint_tables(name, model, sources)
        context["pulses"] = pulse_table(name, model, sources)
        context["fights"] = fight_states(name, model, sources)
        context["energy"], context["energy_run"] = flop_energy_table(sources)
        context["margins"] = margin_table(sources.margins)
        context["margin_figures"] = sources.margins
        context["pulse_edge"] = PULSE_EDGE_NS
    text = TEMPLATES.get_template("datasheet.rst.j2").render(**context)
    if picture is not None:
        draw_delays(name, model, sources, picture)
    return fill_paragraphs(text)


def write_datasheets(cells, sources, out):
    out = Path(out)
    texts = {}
    for name in cells:
        picture = out / f"{name}_delay.png" if cell_model(sources.params[name]).arcs else None
        texts[out / f"{name}.rst"] = render_datasheet(name, sources, picture)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(texts)
