# ----------------------------------------------------------------------------
# verilog.py  Verilog models of the cells
# ----------------------------------------------------------------------------

import re

from poise.layout import SUPPLIES
from poise.netlist import TEMPLATES
from poise.rules import RuleError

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


def render_verilog(params):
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
    return template.render(**params, directions=directions, assigns=assigns)
