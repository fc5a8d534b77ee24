# ----------------------------------------------------------------------------
# verilog.py  Verilog models of the cells
# ----------------------------------------------------------------------------

import re

from poise.characterise.arcs import cell_model
from poise.characterise.grid import LOADS_FF, TRANSITIONS_NS, middle
from poise.layout import SUPPLIES
from poise.netlist import TEMPLATES
from poise.rules import RuleError
from poise.views.liberty import LibertyError, table_value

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


def to_verilog(expression, inputs):
    """A Liberty function of the named inputs in Verilog syntax."""
    tokens = re.findall(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!*&+|^()])", expression)
    if "".join(tokens) != re.sub(r"\s+", "", expression):
        raise RuleError(f"cannot read the function {expression!r}")
    words = []
    for token in tokens:
        if token in OPERATORS:
            words.append(OPERATORS[token])
        elif token in "()":
            words.append(token)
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
    return f"{value:.3f}"


def specify_paths(params, library):
    """Path delays from a Liberty's tables at the middle transition and load."""
    model = cell_model(params)
    if model.kind == "supply":
        return []
    cells = library.find("cell", params["name"])
    if len(cells) != 1:
        raise LibertyError(f"{params['name']} is not in the Liberty file")
    cell = cells[0]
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
    return template.render(**params, directions=directions, assigns=assigns, paths=paths)
