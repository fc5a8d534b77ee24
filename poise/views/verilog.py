# ----------------------------------------------------------------------------
# verilog.py  Verilog models of the cells
# ----------------------------------------------------------------------------

from poise.netlist import TEMPLATES

MODELS = {
    "fill": "supply.v.j2",
    "tap": "supply.v.j2",
}


def render_verilog(params):
    template = TEMPLATES.get_template(MODELS[params["generator"]])
    return template.render(**params)
