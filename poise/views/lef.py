# ----------------------------------------------------------------------------
# lef.py  LEF abstracts of the cells and the site
# ----------------------------------------------------------------------------

from poise.layout import SUPPLIES
from poise.netlist import TEMPLATES

ROUTING = ("li1", "met1")
PIN_LAYERS = {"li1_pin": "li1", "met1_pin": "met1"}


def um(value):
    return f"{value / 1000:.3f}"


def render_site(rules):
    return TEMPLATES.get_template("site.lef.j2").render(
        site=rules.row["site"], width=rules.row["site_width"], height=rules.row["height"], um=um)


def render_lef(rules, cell):
    """Rails as ABUTMENT pins, signal pins on li1, every other wire as OBS."""
    pins = []
    for name in cell.ports:
        rects = cell.pins.get(name, [])
        layers = {}
        for rect in rects:
            layers.setdefault(PIN_LAYERS[rect.layer], []).append(rect)
        supply = name in SUPPLIES
        pins.append({
            "name": name,
            "direction": "INOUT" if supply else cell.directions[name],
            "use": {"VGND": "GROUND", "VPWR": "POWER"}.get(name, "SIGNAL"),
            "abutment": supply,
            "layers": sorted(layers.items()),
        })

    # obstructions: all drawn wiring that no pin covers
    covered = {(PIN_LAYERS[rect.layer], rect.x0, rect.y0, rect.x1, rect.y1)
               for rects in cell.pins.values() for rect in rects}
    obstructions = {}
    for rect in cell.shapes:
        if rect.layer not in ROUTING:
            continue
        if (rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) in covered:
            continue
        obstructions.setdefault(rect.layer, []).append(rect)
    for rects in obstructions.values():
        rects.sort(key=lambda rect: (rect.y0, rect.x0, rect.y1, rect.x1))

    return TEMPLATES.get_template("cell.lef.j2").render(
        name=cell.name, lef_class=cell.lef_class, width=cell.width, height=cell.height,
        site=rules.row["site"], pins=pins, obstructions=sorted(obstructions.items()), um=um)
