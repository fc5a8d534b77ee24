# ----------------------------------------------------------------------------
# verilog.py  Verilog models of the cells
# ----------------------------------------------------------------------------

import re

from poise.characterise.arcs import Function, cell_model
from poise.characterise.grid import CONSTRAINT_NS, LOADS_FF, TRANSITIONS_NS, middle
from poise.layout import SUPPLIES
from poise.netlist import TEMPLATES
from poise.rules import RuleError
from poise.views.liberty import (CLOCK, LibertyError, constraint_arcs, pulse_widths,
                                 table_value)

MODELS = {
    "fill": "supply.v.j2",
    "tap": "supply.v.j2",
    "logic": "logic.v.j2",
    "flop": "flop.v.j2",
}

# Outputs of the flop generator
FLOP_OUTPUTS = ("Q", "Q_N")

# Liberty function operators and their Verilog spelling
OPERATORS = {"!": "~", "*": "&", "&": "&", "+": "|", "|": "|", "^": "^"}

# Liberty constants of a tie cell's outputs
CONSTANTS = {"0": "1'b0", "1": "1'b1"}


def to_verilog(expression, inputs):
    """A Liberty function of the named inputs in Verilog syntax."""
    Function(expression, inputs)({pin: 0 for pin in inputs})
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!*&+|^()01])", expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise RuleError(f"cannot read the function {expression!r}")
    words = []
    for token in tokens:
        if token in OPERATORS:
            words.append(OPERATORS[token])
        elif token in "()":
            words.append(token)
        elif token in CONSTANTS:
            words.append(CONSTANTS[token])
        elif token in inputs:
            words.append(token)
        else:
            raise RuleError(f"the function {expression!r} names {token}, which is no input")
    text = " ".join(words)
    return text.replace("~ ", "~").replace("( ", "(").replace(" )", ")")


# ============================================================================
# Specify blocks
# ============================================================================

# Edge-sensitive paths of the flop, with the polarity of each output
ASYNC_PATHS = {
    ("SET_B", "Q"): "-", ("SET_B", "Q_N"): "+",
    ("RESET_B", "Q"): "+", ("RESET_B", "Q_N"): "-",
}


def delay(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def liberty_cell(params, library):
    cells = library.find("cell", params["name"])
    if len(cells) != 1:
        raise LibertyError(f"{params['name']} is not in the Liberty file")
    return cells[0]


def specify_paths(params, library):
    """Path delays from a Liberty's tables at the middle transition and load."""
    model = cell_model(params)
    if model.kind == "supply":
        return []
    cell = liberty_cell(params, library)
    transition = middle(TRANSITIONS_NS)
    load = middle(LOADS_FF) * model.drive * 1e-3
    paths = []
    for arc in model.arcs:
        pin = cell.one("pin", arc.output)
        timings = [timing for timing in pin.find("timing")
                   if timing.attributes.get("related_pin") == arc.related
                   and timing.attributes.get("timing_type") == arc.timing_type]
        if len(timings) != 1:
            raise LibertyError(f"{params['name']}: {len(timings)} {arc.timing_type} arcs from "
                               f"{arc.related} to {arc.output}, not one")
        values = [delay(table_value(timings[0].one(f"cell_{edge}"), transition, load))
                  for edge in arc.edges]
        if arc.timing_type == "combinational":
            polarity = {"positive_unate": "+", "negative_unate": "-"}.get(arc.sense, "")
            paths.append(f"({arc.related} {polarity}=> {arc.output}) = ({', '.join(values)});")
        elif arc.timing_type == "rising_edge":
            polarity = "+" if arc.output == "Q" else "-"
            paths.append(f"(posedge {arc.related} => ({arc.output} {polarity}: D)) = "
                         f"({', '.join(values)});")
        else:
            polarity = ASYNC_PATHS[(arc.related, arc.output)]
            paths.append(f"(negedge {arc.related} => ({arc.output} {polarity}: {arc.related})) = "
                         f"({values[0]});")
    return paths


# ============================================================================
# Timing checks
# ============================================================================

def constraint_limit(cell, arc, edge):
    """A constraint table's value at the middle data and clock transition."""
    name = f"{cell.args[0]}: {arc.pin} {arc.timing_type}"
    timings = [timing for timing in cell.one("pin", arc.pin).find("timing")
               if timing.attributes.get("related_pin") == CLOCK
               and timing.attributes.get("timing_type") == arc.timing_type]
    if len(timings) != 1:
        raise LibertyError(f"{name}: {len(timings)} groups against {CLOCK} in the Liberty, "
                           f"not one")
    tables = timings[0].find(f"{edge}_constraint")
    if len(tables) != 1:
        raise LibertyError(f"{name}: {len(tables)} {edge}_constraint tables, not one")
    try:
        return table_value(tables[0], middle(CONSTRAINT_NS), middle(CONSTRAINT_NS))
    except KeyError as error:
        raise LibertyError(f"{name} {edge}_constraint has no {error.args[0]}") from None
    except IndexError:
        raise LibertyError(f"{name} {edge}_constraint is shorter than its index") from None
    except RuleError as error:
        raise LibertyError(f"{name} {edge}_constraint: {error}") from None


def pulse_limit(cell, pin, level):
    name = f"min_pulse_width_{level}"
    text = cell.one("pin", pin).attributes.get(name)
    if text is None:
        raise LibertyError(f"{cell.args[0]}: {pin} has no {name} in the Liberty")
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{cell.args[0]}: {pin} {name} {text!r} is not a number") from None
    if not value > 0:
        raise LibertyError(f"{cell.args[0]}: {pin} {name} {text} is not positive")
    return value


def holds_constraints(cell, model):
    """Whether any input pin of the cell holds a constraint arc or pulse width."""
    for pin in model.inputs:
        group = cell.one("pin", pin)
        if group.find("timing") or any(name.startswith("min_pulse_width_")
                                       for name in group.attributes):
            return True
    return False


def timing_checks(params, library):
    """Timing checks from a Liberty's constraint tables, or none where it holds none.

    A Liberty that holds any constraint arc of the cell must hold all of them.
    """
    model = cell_model(params)
    arcs = constraint_arcs(model)
    if not arcs:
        return []
    cell = liberty_cell(params, library)
    if not holds_constraints(cell, model):
        return []

    # Setup and hold of D, recovery and removal of SET_B and RESET_B. Negative
    # limits are written as the Liberty holds them. Icarus Verilog parses the
    # checks but does not apply them, so the gate-level bench never sees them.
    limits = {(arc.pin, arc.timing_type, edge): delay(constraint_limit(cell, arc, edge))
              for arc in arcs for edge in arc.edges}
    checks = []
    for edge, event in (("rise", "posedge"), ("fall", "negedge")):
        checks.append(f"$setuphold(posedge {CLOCK}, {event} D, "
                      f"{limits[('D', 'setup_rising', edge)]}, "
                      f"{limits[('D', 'hold_rising', edge)]});")
    for arc in arcs:
        if arc.timing_type == "recovery_rising":
            checks.append(f"$recrem(posedge {arc.pin}, posedge {CLOCK}, "
                          f"{limits[(arc.pin, 'recovery_rising', 'rise')]}, "
                          f"{limits[(arc.pin, 'removal_rising', 'rise')]});")

    # Minimum pulse widths
    for width in pulse_widths(model):
        for level in width.levels:
            event = "posedge" if level == "high" else "negedge"
            checks.append(f"$width({event} {width.pin}, "
                          f"{delay(pulse_limit(cell, width.pin, level))});")
    return checks


def render_verilog(params, library=None):
    template = TEMPLATES.get_template(MODELS[params["generator"]])
    function = params.get("function", {})
    outputs = FLOP_OUTPUTS if params["generator"] == "flop" else function
    directions = {}
    for port in params["ports"]:
        if port in SUPPLIES:
            directions[port] = "inout"
        elif port in outputs:
            directions[port] = "output"
        else:
            directions[port] = "input"
    inputs = [port for port, kind in directions.items() if kind == "input"]
    assigns = [(output, to_verilog(expression, inputs)) for output, expression in function.items()]
    paths = specify_paths(params, library) if library is not None else []
    checks = timing_checks(params, library) if library is not None else []
    return template.render(**params, directions=directions, assigns=assigns, paths=paths,
                           checks=checks)
