# ----------------------------------------------------------------------------
# liberty.py  Liberty files from the characterisation results
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

from poise.characterise.arcs import cell_model
from poise.characterise.grid import (
    TRANSITIONS_NS, LOADS_FF, GridError, corner as find_corner, index_of)
from poise.netlist import TEMPLATES
from poise.rules import RuleError


class LibertyError(RuleError):
    pass


def num(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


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
# Reading the results
# ============================================================================

def load_result(path, cell, corner):
    try:
        result = json.loads(Path(path).read_text())
    except OSError:
        raise LibertyError(f"{path}: no characterisation result; run make char") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not a result file ({error})") from None
    try:
        check_result(result, cell, corner)
    except (KeyError, TypeError, AttributeError) as error:
        raise LibertyError(f"{path}: not a result file ({type(error).__name__} {error})") from None
    except RuleError as error:
        raise type(error)(f"{path}: {error}") from None
    return result


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_result(result, cell, corner):
    if result["cell"] != cell or result["corner"]["name"] != corner.name:
        raise LibertyError(f"holds {result['cell']} at {result['corner']['name']}, "
                           f"not {cell} at {corner.name}")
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

    result = load_result(Path(char_dir) / f"{name}.{corner.name}.json", name, corner)
    entry["leakage"] = result["leakage"]
    entry["leakage_mean"] = sum(state["power"] for state in result["leakage"]) / len(
        result["leakage"])
    if model.kind == "flop":
        entry["ff"] = model.flop

    for pin in model.inputs:
        data = result["pins"][pin]
        entry["inputs"].append({
            "name": pin, "clock": model.kind == "flop" and pin == "CLK",
            "rise_capacitance": data["rise_capacitance"],
            "fall_capacitance": data["fall_capacitance"],
            "capacitance": (data["rise_capacitance"] + data["fall_capacitance"]) / 2,
            "power": data["power"],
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
        base_loads=[load * 1e-3 for load in LOADS_FF],
        cells=entries, num=num, row=row, table=table)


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
