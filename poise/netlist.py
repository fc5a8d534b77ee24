# ----------------------------------------------------------------------------
# netlist.py  CDL schematics rendered from the cell templates
# ----------------------------------------------------------------------------

import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("poise", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render_cdl(params):
    template = TEMPLATES.get_template(params["template"])
    return template.render(**params)
