# ----------------------------------------------------------------------------
# netlist.py  CDL schematics rendered from the cell templates
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import jinja2

from poise.rules import GRID_NM, RuleError

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("poise", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

SCALES = {"u": 1000, "n": 1}


class NetlistError(RuleError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int     # nm
    length: int    # nm


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    transistors: tuple


# ============================================================================
# Rendering
# ============================================================================

def um(value):
    return f"{value:g}"


class SizeTable(dict):
    """A cell's size table whose missing keys are named when the template reads them."""

    def __init__(self, values, source):
        super().__init__(values)
        self.source = source

    def __getitem__(self, key):
        # A RuleError passes through jinja2's lookup, which would turn a
        # KeyError into an undefined value that fails without the key's name.
        if key not in self:
            raise RuleError(f"{self.source}: missing key size.{key}")
        return super().__getitem__(key)


def template_sizes(name):
    """The size keys that a template names anywhere, in every branch of its options."""
    source = TEMPLATES.loader.get_source(TEMPLATES, name)[0]
    tree = TEMPLATES.parse(source)
    return {node.attr for node in tree.find_all(jinja2.nodes.Getattr)
            if isinstance(node.node, jinja2.nodes.Name) and node.node.name == "size"}


def render_cdl(params, rules=None):
    """The cell's CDL; every size key must be one that the template names."""
    template = TEMPLATES.get_template(params["template"])
    devices = rules.devices if rules is not None else {}
    if "size" not in params:
        return template.render(**params, devices=devices, um=um)
    size = SizeTable(params["size"], params.get("source", params["name"]))
    unknown = sorted(set(size) - template_sizes(params["template"]))
    if unknown:
        raise RuleError(f"{size.source}: unknown key size.{unknown[0]} for the template "
                        f"{params['template']}")
    return template.render(**{**params, "size": size}, devices=devices, um=um)


# ============================================================================
# Parsing
# ============================================================================

def to_nm(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unUN]?)", text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a length")
    number, suffix = match.groups()
    if not suffix:
        raise NetlistError(f"{where}: {text!r} needs a u or n suffix")
    value = float(number) * SCALES[suffix.lower()]
    nm = round(value)
    if abs(nm - value) > 1e-6 or nm % GRID_NM:
        raise NetlistError(f"{where}: {text} is off the {GRID_NM} nm grid")
    return nm


def logical_lines(text):
    """Lines with comments dropped and + continuations joined, with line numbers."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def parse_transistor(number, fields):
    where = f"line {number}"
    if len(fields) < 8:
        raise NetlistError(f"{where}: a transistor needs D G S B, a model, W and L")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        key = key.upper()
        if not equals or not value:
            raise NetlistError(f"{where}: {field!r} is not KEY=VALUE")
        if key not in ("W", "L"):
            raise NetlistError(f"{where}: unknown parameter {key}")
        if key in values:
            raise NetlistError(f"{where}: {key} given twice")
        values[key] = to_nm(value, f"{where} {name} {key}")
    return Transistor(name, model, drain, gate, source, bulk, values["W"], values["L"])


def parse_cdl(text):
    """The one subcircuit of a CDL file, with M transistors only."""
    subcircuit = None
    ended = False
    transistors = []
    for number, line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if subcircuit is not None:
                raise NetlistError(f"line {number}: a second .SUBCKT")
            if len(fields) < 2:
                raise NetlistError(f"line {number}: .SUBCKT has no name")
            subcircuit = (fields[1], tuple(fields[2:]))
        elif keyword == ".ENDS":
            if subcircuit is None or ended:
                raise NetlistError(f"line {number}: .ENDS without its .SUBCKT")
            if len(fields) > 1 and fields[1] != subcircuit[0]:
                raise NetlistError(f"line {number}: .ENDS {fields[1]} closes {subcircuit[0]}")
            ended = True
        elif keyword.startswith("M"):
            if subcircuit is None or ended:
                raise NetlistError(f"line {number}: transistor outside the .SUBCKT")
            transistors.append(parse_transistor(number, fields))
        else:
            raise NetlistError(f"line {number}: unsupported line {fields[0]!r}")
    if subcircuit is None:
        raise NetlistError("no .SUBCKT")
    if not ended:
        raise NetlistError(f"{subcircuit[0]}: no .ENDS")
    names = [transistor.name for transistor in transistors]
    for name in names:
        if names.count(name) > 1:
            raise NetlistError(f"{subcircuit[0]}: transistor {name} is named twice")
    ports = subcircuit[1]
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{subcircuit[0]}: a port is named twice")
    return Subcircuit(subcircuit[0], ports, tuple(transistors))
