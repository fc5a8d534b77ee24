# ----------------------------------------------------------------------------
# cells.py  Generator parameters and the tap and fill cells
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

from poise.devices import Rect, centred, tie
from poise.layout import add_wells, new_cell
from poise.flop import build_flop
from poise.logic import build_logic
from poise.netlist import TEMPLATES
from poise.rules import RuleError

PARAMETERS = {
    "generator": str,
    "template": str,
    "ports": list,
    "about": str,
}

# Keys of each generator beyond the common ones
GENERATOR_KEYS = {
    "fill": {"sites": int},
    "tap": {"sites": int},
    "logic": {"drive": int, "function": dict, "size": dict},
    "flop": {"drive": int, "set": bool, "reset": bool, "output_stage": bool, "size": dict},
}

# Keys that a generator may be given, with their values where absent. Outer
# straps stay off unless a cell asks for them, so a cell already signed off
# and characterised keeps its drawn layout.
OPTIONAL_KEYS = {
    "logic": {"outer_straps": (bool, False)},
}


# ============================================================================
# Parameters
# ============================================================================

def load_parameters(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise RuleError(f"{path}: cannot read the cell parameters ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a valid parameter file ({error})") from None
    generator = data.get("generator")
    if generator is None:
        raise RuleError(f"{path}: missing key generator")
    if isinstance(generator, str) and generator not in GENERATORS:
        raise RuleError(f"{path}: unknown generator {generator!r}")
    schema = {**PARAMETERS, **GENERATOR_KEYS.get(generator, {})}
    optional = OPTIONAL_KEYS.get(generator, {})
    for key in data:
        if key not in schema and key not in optional:
            raise RuleError(f"{path}: unknown key {key}")
    for key, (kind, default) in optional.items():
        data.setdefault(key, default)
        if not isinstance(data[key], kind):
            raise RuleError(f"{path}: {key} must be a {kind.__name__}")
    for key, kind in schema.items():
        if key not in data:
            raise RuleError(f"{path}: missing key {key}")
        if not isinstance(data[key], kind) or (kind is not bool and isinstance(data[key], bool)):
            raise RuleError(f"{path}: {key} must be a {kind.__name__}")
    if "drive" in data and data["drive"] < 1:
        raise RuleError(f"{path}: drive must be 1 or more")
    if "size" in data:
        for key, value in data["size"].items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise RuleError(f"{path}: size.{key} must be a length in um")
    if "function" in data:
        for key, value in data["function"].items():
            if not isinstance(value, str) or not value:
                raise RuleError(f"{path}: function.{key} must be an expression")
    if data["template"] not in TEMPLATES.list_templates():
        raise RuleError(f"{path}: no template {data['template']!r} in poise/templates")
    data["name"] = path.stem
    data["source"] = str(path)
    return data


# ============================================================================
# Generators
# ============================================================================

def build_fill(rules, params):
    cell = new_cell(rules, params["name"], params["sites"], params["ports"], "CORE SPACER")
    add_wells(rules, cell)
    return cell


def build_tap(rules, params):
    """Substrate tie to VGND below the well edge, well tie to VPWR above it.

    Each tie is as tall as its implant island allows: the island keeps the
    row's own implant band at the cell edge and beside the well edge at
    least one implant width tall, so abutted and flipped rows stay clean.
    """
    cell = new_cell(rules, params["name"], params["sites"], params["ports"], "CORE WELLTAP")
    rule = rules.rule
    height = cell.height
    overhang = rules.wells["overhang"]
    split = rules.wells["implant_split"]
    nwell = rules.wells["nwell_bottom"]

    # tie extents
    ptap = (overhang + rule["psd.5b"], split - rule["nsd.1"] - rule["psd.5b"])
    ntap = (split + rule["psd.1"] + rule["nsd.5b"], height - overhang - rule["nsd.5b"])
    if nwell - ptap[1] < rule["difftap.11"]:
        raise RuleError(f"{cell.name}: the substrate tie is closer to the nwell than difftap.11")
    if ntap[0] - nwell < rule["difftap.10"]:
        raise RuleError(f"{cell.name}: the nwell encloses the well tie by less than difftap.10")
    licon = rule["licon.1"]
    left = centred(0, cell.width, licon)
    if left < rule["difftap.3"] - rule["difftap.3"] // 2:
        raise RuleError(f"{cell.name}: the tie lies closer to the cell side than half of difftap.3")

    # ties and their straps to the rails
    islands = []
    for kind, (low, high), net, rail in (("ptap", ptap, "VGND", 0), ("ntap", ntap, "VPWR", height)):
        shapes = tie(rules, kind, left, low, left + licon, high, net)
        implant = next(shape for shape in shapes if shape.layer in ("nsdm", "psdm"))
        islands.append((implant.layer, implant.y0, implant.y1))
        cell.add([shape for shape in shapes if shape.layer not in ("nsdm", "psdm", "li1")])
        strap = next(shape for shape in shapes if shape.layer == "li1")
        cell.add([Rect("li1", strap.x0, min(rail, strap.y0), strap.x1, max(rail, strap.y1), net)])
    add_wells(rules, cell, islands)
    return cell


GENERATORS = {
    "fill": build_fill,
    "tap": build_tap,
    "logic": build_logic,
    "flop": build_flop,
}


def build(rules, params, placements=None):
    """The cell's layout; placements is the folder of placed cells read back (logic cells)."""
    if params["generator"] in ("logic", "flop"):
        return GENERATORS[params["generator"]](rules, params, placements)
    return GENERATORS[params["generator"]](rules, params)
