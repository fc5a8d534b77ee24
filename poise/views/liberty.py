# ----------------------------------------------------------------------------
# liberty.py  Liberty files from the characterisation results
# ----------------------------------------------------------------------------

import json
import math
import re
from collections import namedtuple
from pathlib import Path

from poise.characterise.arcs import cell_model
from poise.characterise.grid import (
    CONSTRAINT_NS, TRANSITIONS_NS, LOADS_FF, GridError, corner as find_corner, index_of)
from poise.netlist import TEMPLATES
from poise.rules import RuleError


class LibertyError(RuleError):
    pass


def num(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def area(value):
    """An area to the um2 precision of its sides, which six digits would round."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text or "0"


def row(values):
    return ", ".join(num(value) for value in values)


def table(rows):
    return ", \\\n                        ".join(f'"{row(values)}"' for values in rows)


def lef_size(path):
    """Width and height of a LEF macro, in um."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise LibertyError(f"{path}: no LEF, so the area is unknown") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    return float(match.group(1)), float(match.group(2))


def footprint(name):
    """The cell's name without its drive, such as pomx_inv."""
    return re.sub(r"_\d+$", "", name)


# ============================================================================
# Constraint arcs
# ============================================================================

CLOCK = "CLK"

# A constraint arc against the clock: the constrained pin, the Liberty timing
# type and the edges of the constrained pin that have a table
Constraint = namedtuple("Constraint", "pin timing_type edges")

# A pin's minimum pulse widths: the pin and the levels that are held
PulseWidth = namedtuple("PulseWidth", "pin levels")


def asynchronous_pins(model):
    return [pin for pin in ("SET_B", "RESET_B") if pin in model.inputs]


def constraint_arcs(model):
    """The constraint arcs that a cell's result and Liberty must hold."""
    if model.kind != "flop":
        return []
    arcs = [Constraint("D", "setup_rising", ("rise", "fall")),
            Constraint("D", "hold_rising", ("rise", "fall"))]
    for pin in asynchronous_pins(model):
        arcs += [Constraint(pin, "recovery_rising", ("rise",)),
                 Constraint(pin, "removal_rising", ("rise",))]
    return arcs


def pulse_widths(model):
    """The minimum pulse widths that a cell's result and Liberty must hold."""
    if model.kind != "flop":
        return []
    return [PulseWidth(CLOCK, ("high", "low"))] + [
        PulseWidth(pin, ("low",)) for pin in asynchronous_pins(model)]


# ============================================================================
# Reading the results
# ============================================================================

def load_result(path, model, corner):
    try:
        result = json.loads(Path(path).read_text())
    except OSError:
        raise LibertyError(f"{path}: no characterisation result; run make char") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not a result file ({error})") from None
    try:
        check_result(result, model, corner)
    except (KeyError, TypeError, AttributeError) as error:
        raise LibertyError(f"{path}: not a result file ({type(error).__name__} {error})") from None
    except RuleError as error:
        raise type(error)(f"{path}: {error}") from None
    return result


def is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def on_grid(values, grid):
    return (isinstance(values, list) and len(values) == len(grid)
            and all(is_number(value) and math.isclose(value, point, rel_tol=1e-6)
                    for value, point in zip(values, grid)))


def check_constraints(result, model):
    expected = {(arc.pin, arc.timing_type): arc for arc in constraint_arcs(model)}
    if not expected:
        if result.get("constraints") or result.get("pulses"):
            raise LibertyError(f"{model.name} has no constraint arcs or pulse widths, "
                               f"but the result holds some")
        return

    # Setup, hold, recovery and removal
    found = {}
    for entry in result.get("constraints", []):
        key = (entry["pin"], entry["timing_type"])
        name = " ".join(key)
        if key not in expected:
            raise LibertyError(f"{name} is no constraint arc of {model.name}")
        if key in found:
            raise LibertyError(f"{name} is given twice")
        found[key] = entry
        for field in ("related", "constrained_ns", "related_ns", "tables"):
            if field not in entry:
                raise LibertyError(f"{name} has no {field}")
        if entry["related"] != CLOCK:
            raise LibertyError(f"{name} is related to {entry['related']}, not {CLOCK}")
        for axis in ("constrained_ns", "related_ns"):
            if not on_grid(entry[axis], CONSTRAINT_NS):
                raise GridError(f"{name} {axis} {entry[axis]} is not the grid "
                                f"{row(CONSTRAINT_NS)}")
        tables = entry["tables"]
        for edge in expected[key].edges:
            if edge not in tables:
                raise LibertyError(f"{name} has no {edge} table")
        for edge in tables:
            if edge not in expected[key].edges:
                raise LibertyError(f"{name} holds a {edge} table, which it must not")
            rows = tables[edge]
            size = len(CONSTRAINT_NS)
            if (not isinstance(rows, list) or len(rows) != size
                    or any(not isinstance(values, list) or len(values) != size
                           for values in rows)):
                raise GridError(f"{name} {edge} is not a {size} by {size} table")
            if not all(is_number(value) for values in rows for value in values):
                raise LibertyError(f"{name} {edge} holds a value that is not a number")
    for key in expected:
        if key not in found:
            raise LibertyError(f"the constraint arc {' '.join(key)} is missing; run make char")

    # Minimum pulse widths
    widths = {width.pin: width for width in pulse_widths(model)}
    given = {}
    for entry in result.get("pulses", []):
        pin = entry["pin"]
        if pin not in widths:
            raise LibertyError(f"{pin} has no pulse width in {model.name}")
        if pin in given:
            raise LibertyError(f"the pulse widths of {pin} are given twice")
        given[pin] = entry
        keys = {f"{level}_ns" for level in widths[pin].levels}
        for key in entry:
            if key != "pin" and key not in keys:
                raise LibertyError(f"the pulse widths of {pin} hold {key}, which they must not")
        for key in sorted(keys):
            if key not in entry:
                raise LibertyError(f"the {pin} pulse width {key} is missing; run make char")
            if not is_number(entry[key]) or entry[key] <= 0:
                raise LibertyError(f"the {pin} pulse width {key} {entry[key]!r} is not "
                                   f"a positive number")
    for pin in widths:
        if pin not in given:
            raise LibertyError(f"the pulse widths of {pin} are missing; run make char")


def check_cell(result, model):
    """The result's arcs, input pins and leakage states are exactly the model's."""
    expected = {(arc.related, arc.output): arc for arc in model.arcs}
    found = set()
    for arc in result["arcs"]:
        key = (arc["related"], arc["output"])
        name = f"{key[0]} to {key[1]}"
        if key not in expected:
            raise LibertyError(f"{name} is no arc of {model.name}")
        if key in found:
            raise LibertyError(f"{name} is given twice")
        found.add(key)
        wanted = expected[key]
        if (arc["timing_type"], arc["sense"]) != (wanted.timing_type, wanted.sense):
            raise LibertyError(f"{name} is {arc['timing_type']} {arc['sense']}, not "
                               f"{wanted.timing_type} {wanted.sense}")
        if sorted(arc["tables"]) != sorted(wanted.edges):
            raise LibertyError(f"{name} has the edges {', '.join(sorted(arc['tables']))}, "
                               f"not {', '.join(sorted(wanted.edges))}")
    for related, output in expected:
        if (related, output) not in found:
            raise LibertyError(f"the arc {related} to {output} is missing; run make char")

    pins = result["pins"]
    if not isinstance(pins, dict) or sorted(pins) != sorted(model.inputs):
        raise LibertyError(f"the pins {', '.join(sorted(pins))} are not the inputs "
                           f"{', '.join(sorted(model.inputs)) or '(none)'} of {model.name}")

    whens = [state["when"] for state in result["leakage"]]
    if whens != [state.when for state in model.leakage]:
        raise LibertyError(f"the leakage states {whens} are not the {len(model.leakage)} "
                           f"states of {model.name}")


def check_result(result, model, corner):
    if result["cell"] != model.name or result["corner"]["name"] != corner.name:
        raise LibertyError(f"holds {result['cell']} at {result['corner']['name']}, "
                           f"not {model.name} at {corner.name}")
    index = result["index"]
    if index["transition_ns"] != list(TRANSITIONS_NS):
        raise GridError(f"the transitions {index['transition_ns']} are not the grid's")
    loads = [load * 1e-3 * result["drive"] for load in LOADS_FF]
    if len(index["load_pf"]) != len(loads) or any(
            abs(a - b) > 1e-9 for a, b in zip(index["load_pf"], loads)):
        raise GridError(f"the loads {index['load_pf']} are not the grid's")
    for arc in result["arcs"]:
        for edge, tables in arc["tables"].items():
            for key in ("delay", "slew", "energy"):
                rows = tables[key]
                if len(rows) != len(TRANSITIONS_NS) or any(len(values) != len(loads)
                                                           for values in rows):
                    raise GridError(f"{arc['related']} to {arc['output']} {edge} {key} "
                                    f"is not a {len(TRANSITIONS_NS)} by {len(loads)} table")
                if not all(is_number(value) for values in rows for value in values):
                    raise LibertyError(f"{arc['related']} to {arc['output']} {edge} {key} "
                                       f"holds a value that is not a number")
    for pin, data in result["pins"].items():
        figures = [data["rise_capacitance"], data["fall_capacitance"]]
        figures += [value for power in data["power"] for value in power["rise"] + power["fall"]]
        if not all(is_number(value) for value in figures):
            raise LibertyError(f"pin {pin} holds a value that is not a number")
    if not result["leakage"] or not all(is_number(state["power"]) for state in result["leakage"]):
        raise LibertyError("the leakage states are missing or not numbers")
    check_cell(result, model)
    check_constraints(result, model)


# ============================================================================
# Cells
# ============================================================================

def cell_entry(params, corner, char_dir, lef_path):
    name = params["name"]
    width, height = lef_size(lef_path)
    entry = {"name": name, "area": round(width * height, 6), "footprint": footprint(name),
             "leakage": [], "inputs": [], "outputs": [], "ff": None}
    model = cell_model(params)
    if model.kind == "supply":
        return entry

    result = load_result(Path(char_dir) / f"{name}.{corner.name}.json", model, corner)
    entry["leakage"] = result["leakage"]
    entry["leakage_mean"] = sum(state["power"] for state in result["leakage"]) / len(
        result["leakage"])
    if model.kind == "flop":
        entry["ff"] = model.flop

    constraints = {(arc["pin"], arc["timing_type"]): arc
                   for arc in result.get("constraints", [])}
    pulses = {pulse["pin"]: pulse for pulse in result.get("pulses", [])}
    for pin in model.inputs:
        data = result["pins"][pin]
        checks = []
        for arc in constraint_arcs(model):
            if arc.pin != pin:
                continue
            found = constraints[(arc.pin, arc.timing_type)]
            checks.append({"related": found["related"], "timing_type": arc.timing_type,
                           "constrained_ns": found["constrained_ns"],
                           "related_ns": found["related_ns"],
                           "edges": [{"name": edge, "rows": found["tables"][edge]}
                                     for edge in arc.edges]})
        widths = {level: pulses[pin][f"{level}_ns"]
                  for width in pulse_widths(model) if width.pin == pin
                  for level in width.levels}
        entry["inputs"].append({
            "name": pin, "clock": model.kind == "flop" and pin == CLOCK,
            "rise_capacitance": data["rise_capacitance"],
            "fall_capacitance": data["fall_capacitance"],
            "capacitance": (data["rise_capacitance"] + data["fall_capacitance"]) / 2,
            "power": data["power"], "pulse_widths": widths, "constraints": checks,
        })
    loads = result["index"]["load_pf"]
    for output in model.outputs:
        arcs = []
        for arc in result["arcs"]:
            if arc["output"] != output:
                continue
            edges = [{"name": edge, **arc["tables"][edge]} for edge in ("rise", "fall")
                     if edge in arc["tables"]]
            arcs.append({"related": arc["related"], "sense": arc["sense"],
                         "timing_type": arc["timing_type"], "edges": edges})
        entry["outputs"].append({"name": output, "function": model.function[output],
                                 "max_capacitance": loads[-1], "loads": loads, "arcs": arcs})
    return entry


def render_liberty(library, corner_name, cells, char_dir, cells_dir="cells"):
    """The Liberty file of a library at one corner, from the result files."""
    corner = find_corner(corner_name)
    entries = [cell_entry(params, corner, char_dir,
                          Path(cells_dir) / params["name"] / f"{params['name']}.lef")
               for params in cells]
    template = TEMPLATES.get_template("liberty.lib.j2")
    return template.render(
        library=f"{library}__{corner.liberty_name}",
        file=f"{library}__{corner.liberty_name}.lib",
        about=f"Liberty of the {library} cells at {corner.process}, "
              f"{corner.vdd:.2f} V, {corner.temp:g} C",
        sources=f"{char_dir}/*.{corner.name}.json",
        corner={"vdd": corner.vdd, "temp": corner.temp, "liberty": corner.liberty_name},
        max_transition=TRANSITIONS_NS[-1], transitions=TRANSITIONS_NS,
        constraint_transitions=CONSTRAINT_NS,
        base_loads=[load * 1e-3 for load in LOADS_FF],
        cells=entries, num=num, area=area, row=row, table=table)


# ============================================================================
# Reading a Liberty file
# ============================================================================

LIBERTY_TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}():;,])|(\\\n)'
                           r'|([^\s{}():;,"]+))', re.DOTALL)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind, *args):
        return [group for group in self.groups
                if group.kind == kind and (not args or group.args == list(args))]

    def one(self, kind, *args):
        found = self.find(kind, *args)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {', '.join(self.args)}: {len(found)} groups "
                               f"{kind} {', '.join(args)}, not one")
        return found[0]


def liberty_tokens(text):
    tokens, position = [], 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        comment, string, mark, _, word = match.groups()
        if string is not None:
            tokens.append(("string", string[1:-1]))
        elif mark is not None:
            tokens.append((mark, mark))
        elif word is not None:
            tokens.append(("word", word))
    return tokens


def read_liberty(text):
    """The top group of a Liberty file, with its attributes and groups."""
    tokens = liberty_tokens(text)
    position = 0

    def peek():
        if position >= len(tokens):
            raise LibertyError("the file ends inside a group or statement")
        return tokens[position]

    def expect(kind):
        nonlocal position
        found = peek()
        if found[0] != kind:
            raise LibertyError(f"expected {kind!r}, found {found[1]!r}")
        position += 1
        return found[1]

    def statements(group):
        nonlocal position
        while position < len(tokens) and tokens[position][0] != "}":
            name = expect("word")
            if peek()[0] == ":":
                position += 1
                kind, value = peek()
                if kind not in ("word", "string"):
                    raise LibertyError(f"{name} has no value")
                position += 1
                expect(";")
                group.attributes[name] = value
                continue
            expect("(")
            args = []
            while peek()[0] != ")":
                if peek()[0] in ("word", "string"):
                    args.append(peek()[1])
                elif peek()[0] != ",":
                    raise LibertyError(f"unexpected {peek()[1]!r} in {name}")
                position += 1
            expect(")")
            if position < len(tokens) and tokens[position][0] == "{":
                position += 1
                child = Group(name, args)
                statements(child)
                expect("}")
                group.groups.append(child)
            else:
                expect(";")
                group.attributes.setdefault(name, args)

    top = Group("file", [])
    statements(top)
    if position != len(tokens):
        raise LibertyError(f"unexpected {tokens[position][1]!r} at the top level")
    libraries = top.find("library")
    if len(libraries) != 1:
        raise LibertyError("the file holds no single library group")
    return libraries[0]


def numbers(text):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise LibertyError(f"{text!r} is not a list of numbers") from None


def table_value(group, first, second):
    """The value of a table group at the given index values, which must be grid points."""
    index_1 = numbers(group.attributes["index_1"][0])
    index_2 = numbers(group.attributes["index_2"][0])
    rows = [numbers(text) for text in group.attributes["values"]]
    return rows[index_of("index_1", index_1, first)][index_of("index_2", index_2, second)]
