# ----------------------------------------------------------------------------
# libdata.py  Cells and tables of a Liberty file
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParser
from liberty.types import EscapedString

from poise.rules import RuleError


class LibraryError(RuleError):
    pass


# Template variables under the names that the datasheet asks for
VARIABLES = {
    "input_net_transition": "input_transition",
    "input_transition_time": "input_transition",
    "total_output_net_capacitance": "output_load",
    "constrained_pin_transition": "constrained_transition",
    "related_pin_transition": "related_transition",
}

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
ENERGY_TABLES = ("rise_power", "fall_power")

# units that every figure below is taken in
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}
LOAD_UNIT = (1.0, "pf")

# An index value this close to an end of its index counts as that end, so
# that 0.0100000000 in one file meets 0.01 in another.
INDEX_TOLERANCE = 1e-9


# ============================================================================
# Tables
# ============================================================================

@dataclass
class Table:
    where: str            # cell, arc and table, for messages
    variables: tuple      # names of VARIABLES, one an axis
    indices: tuple        # numpy arrays, one an axis
    values: np.ndarray

    def at(self, **point):
        return interpolate(self, point)


def axis_weights(where, variable, index, value):
    """The two index positions around a value and the weight of the upper one."""
    low, high = index[0], index[-1]
    scale = max(abs(low), abs(high), 1.0)
    if math.isclose(value, low, rel_tol=0, abs_tol=INDEX_TOLERANCE * scale):
        value = low
    if math.isclose(value, high, rel_tol=0, abs_tol=INDEX_TOLERANCE * scale):
        value = high
    if not low <= value <= high:
        raise LibraryError(f"{where}: {variable} {value:g} lies outside the index "
                           f"{low:g} to {high:g}, and no table is extrapolated")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(int(np.searchsorted(index, value, side="right")), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])


def interpolate(table, point):
    """The table's value at named index values, linear along each axis.

    Two axes give the bilinear form over the four grid values around the
    point. A value outside an index is refused.
    """
    if not table.variables:
        return float(table.values)
    if set(point) != set(table.variables):
        raise LibraryError(f"{table.where}: the point names {', '.join(sorted(point))}, "
                           f"but the table's axes are {', '.join(table.variables)}")
    spans = [axis_weights(table.where, variable, index, point[variable])
             for variable, index in zip(table.variables, table.indices)]
    if len(spans) == 1:
        lower, upper, weight = spans[0]
        return float((1 - weight) * table.values[lower] + weight * table.values[upper])
    (row_low, row_high, row_weight), (column_low, column_high, column_weight) = spans
    values = table.values
    return float((1 - row_weight) * (1 - column_weight) * values[row_low, column_low]
                 + (1 - row_weight) * column_weight * values[row_low, column_high]
                 + row_weight * (1 - column_weight) * values[row_high, column_low]
                 + row_weight * column_weight * values[row_high, column_high])


# ============================================================================
# Cells
# ============================================================================

@dataclass
class Arc:
    pin: str              # the pin whose group holds the timing
    related: str
    timing_type: str
    when: str
    tables: dict          # table name to Table


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None     # pF
    rise_capacitance: float = None
    fall_capacitance: float = None
    function: str = None
    max_capacitance: float = None   # pF, an output's load limit
    pulse_widths: dict = field(default_factory=dict)    # level to ns, as attributes
    arcs: list = field(default_factory=list)
    energies: list = field(default_factory=list)        # Arc, with power tables


@dataclass
class Cell:
    name: str
    library: str
    area: float
    leakage: float                # nW, the cell figure
    states: list                  # (when, nW)
    supplies: dict                # pg pin to pg_type
    pins: dict
    ff: dict = None

    def pin(self, name):
        if name not in self.pins:
            raise LibraryError(f"{self.library}: {self.name} has no pin {name}")
        return self.pins[name]

    def arc(self, related, pin, timing_type=None, kind="timing"):
        """The one arc from related to pin, of the given timing type if named."""
        arcs = self.pin(pin).arcs if kind == "timing" else self.pin(pin).energies
        found = [arc for arc in arcs if arc.related == related
                 and (timing_type is None or arc.timing_type == timing_type)]
        label = f"{self.name} {related} to {pin}" + (f" {timing_type}" if timing_type else "")
        if not found:
            raise LibraryError(f"{self.library}: {label} has no {kind} arc")
        if len(found) > 1:
            raise LibraryError(f"{self.library}: {label} has {len(found)} {kind} arcs, "
                               f"not one")
        return found[0]

    def table(self, related, pin, name, timing_type=None, kind="timing"):
        arc = self.arc(related, pin, timing_type, kind)
        if name not in arc.tables:
            label = f"{self.name} {related} to {pin}" + (f" {timing_type}" if timing_type else "")
            raise LibraryError(f"{self.library}: {label} has no {name} table")
        return arc.tables[name]

    def pulse_width(self, pin, level, related_transition):
        """Shortest pulse of a pin at a level in ns, as an attribute or a timing group.

        A min_pulse_width group gives the high pulse as its rise_constraint
        and the low pulse as its fall_constraint, over the pin's transition.
        """
        data = self.pin(pin)
        if level in data.pulse_widths:
            return data.pulse_widths[level]
        groups = [arc for arc in data.arcs
                  if arc.timing_type == "min_pulse_width" and arc.related == pin]
        name = "rise_constraint" if level == "high" else "fall_constraint"
        tables = [arc.tables[name] for arc in groups if name in arc.tables]
        if len(tables) != 1:
            raise LibraryError(f"{self.library}: {self.name} {pin} has {len(tables)} "
                               f"min_pulse_width {level} figures, not one")
        return tables[0].at(related_transition=related_transition)


@dataclass
class Library:
    name: str
    path: str
    voltage: float
    templates: dict
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise LibraryError(f"{self.name}: no cell {name}")
        return self.cells[name]


# ============================================================================
# Reading
# ============================================================================

def text(value):
    if isinstance(value, EscapedString):
        return value.value
    return None if value is None else str(value)


def number(value, where):
    try:
        result = float(text(value))
    except (TypeError, ValueError):
        raise LibraryError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise LibraryError(f"{where}: {value!r} is not a finite number")
    return result


def number_list(values, where):
    rows = []
    for entry in values:
        try:
            rows.append([float(item) for item in text(entry).replace("\\\n", "").split(",")])
        except ValueError:
            raise LibraryError(f"{where}: {text(entry)!r} is not a list of numbers") from None
    return rows


def single(group, key, where):
    found = group.get_attributes(key)
    if len(found) > 1:
        raise LibraryError(f"{where}: {key} is given {len(found)} times")
    return found[0] if found else None


def read_table(group, templates, where):
    template_name = text(group.args[0]) if group.args else None
    # Liberty's own template of a single value, which holds at every point
    if template_name == "scalar":
        rows = number_list(single(group, "values", where) or [], f"{where} values")
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibraryError(f"{where}: a scalar table holds {rows}, not one value")
        return Table(where, (), (), np.array(rows[0][0]))
    if template_name not in templates:
        raise LibraryError(f"{where}: no template {template_name}")
    template = templates[template_name]
    variables = []
    for key in ("variable_1", "variable_2"):
        variable = text(template.get(key))
        if variable is None:
            break
        if variable not in VARIABLES:
            raise LibraryError(f"{where}: template {template_name} has the variable "
                               f"{variable}, which the datasheet does not read")
        variables.append(VARIABLES[variable])
    indices = []
    for axis in range(1, len(variables) + 1):
        key = f"index_{axis}"
        source = group if group.get_attributes(key) else template
        rows = number_list(source.get_attributes(key)[0] if source.get_attributes(key) else [],
                           f"{where} {key}")
        if len(rows) != 1 or not rows[0]:
            raise LibraryError(f"{where}: no {key}")
        index = np.array(rows[0])
        if np.any(np.diff(index) <= 0):
            raise LibraryError(f"{where}: {key} does not rise")
        indices.append(index)
    values = single(group, "values", where)
    if values is None:
        raise LibraryError(f"{where}: no values")
    rows = number_list(values, f"{where} values")
    shape = tuple(len(index) for index in indices)
    if len(shape) == 1:
        array = np.array(rows[0] if len(rows) == 1 else [], dtype=float)
    elif all(len(row) == shape[1] for row in rows):
        array = np.array(rows, dtype=float)
    else:
        array = np.array([], dtype=float)
    if array.shape != shape:
        raise LibraryError(f"{where}: the values are not a "
                           f"{' by '.join(str(size) for size in shape)} table")
    return Table(where, tuple(variables), tuple(indices), array)


def read_arcs(cell_name, pin_name, pin_group, templates, kind, names):
    arcs = []
    for group in pin_group.get_groups(kind):
        related = text(group.get("related_pin"))
        # an input pin's own energy names no related pin
        if related is None and kind == "internal_power":
            related = pin_name
        if related is None:
            raise LibraryError(f"{cell_name} pin {pin_name}: one {kind} group has no related_pin")
        timing_type = text(group.get("timing_type")) or (
            "combinational" if kind == "timing" else "")
        label = f"{cell_name} {related} to {pin_name} {timing_type}".rstrip()
        tables = {}
        for table in group.groups:
            if table.group_name in names:
                if table.group_name in tables:
                    raise LibraryError(f"{label}: two {table.group_name} tables")
                tables[table.group_name] = read_table(table, templates,
                                                      f"{label} {table.group_name}")
        arcs.append(Arc(pin_name, related, timing_type, text(group.get("when")) or "", tables))
    return arcs


def read_cell(group, templates, library):
    name = text(group.args[0])
    where = f"{library}: {name}"
    area = number(single(group, "area", where), f"{where} area")
    states = [(text(state.get("when")) or "", number(state.get("value"), f"{where} leakage"))
              for state in group.get_groups("leakage_power")]
    leakage = single(group, "cell_leakage_power", where)
    supplies = {text(pg.args[0]): text(pg.get("pg_type")) for pg in group.get_groups("pg_pin")}
    pins = {}
    for pin_group in group.get_groups("pin"):
        pin_name = text(pin_group.args[0])
        label = f"{where} pin {pin_name}"
        pin = Pin(pin_name, text(single(pin_group, "direction", label)))
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            value = single(pin_group, key, label)
            if value is not None:
                setattr(pin, key, number(value, f"{label} {key}"))
        pin.function = text(single(pin_group, "function", label))
        for level in ("high", "low"):
            value = single(pin_group, f"min_pulse_width_{level}", label)
            if value is not None:
                pin.pulse_widths[level] = number(value, f"{label} min_pulse_width_{level}")
        pin.arcs = read_arcs(name, pin_name, pin_group, templates, "timing",
                             DELAY_TABLES + CONSTRAINT_TABLES)
        pin.energies = read_arcs(name, pin_name, pin_group, templates, "internal_power",
                                 ENERGY_TABLES)
        pins[pin_name] = pin
    ff = None
    if group.get_groups("ff"):
        ff_group = group.get_groups("ff")[0]
        ff = {key: text(ff_group.get(key)) for key in
              ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1",
               "clear_preset_var2")}
        ff["states"] = [text(arg) for arg in ff_group.args]
    return Cell(name, library, area,
                None if leakage is None else number(leakage, f"{where} cell_leakage_power"),
                states, supplies, pins, ff)


def check_units(top, path):
    for key, unit in UNITS.items():
        if text(top.get(key)) != unit:
            raise LibraryError(f"{path}: {key} is {text(top.get(key))}, not {unit}")
    load = top.get_attributes("capacitive_load_unit")
    try:
        found = (float(text(load[0][0])), text(load[0][1]).lower()) if len(load) == 1 \
            and len(load[0]) == 2 else None
    except (TypeError, ValueError):
        found = None
    if found != LOAD_UNIT:
        raise LibraryError(f"{path}: capacitive_load_unit is not 1 pf")


def read_library(path, cells=None):
    """The named cells of a Liberty file (every cell for None), with its templates."""
    path = Path(path)
    try:
        data = path.read_text()
    except OSError as error:
        raise LibraryError(f"{path}: {error.strerror}") from None
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: name in wanted)
    try:
        top = parser.parse_liberty(data)
    except Exception as error:      # the parser raises bare exceptions of every kind
        raise LibraryError(f"{path}: not read as Liberty ({error})") from None
    check_units(top, path)
    name = text(top.args[0]) if top.args else path.stem
    templates = {text(group.args[0]): group for kind in ("lu_table_template", "power_lut_template")
                 for group in top.get_groups(kind)}
    found = {}
    for group in top.get_groups("cell"):
        cell = read_cell(group, templates, name)
        found[cell.name] = cell
    voltage = number(top.get("nom_voltage"), f"{path} nom_voltage")
    return Library(name, str(path), voltage, templates, found)
