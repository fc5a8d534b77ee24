# ----------------------------------------------------------------------------
# layout.py  Row template, implants, labels and GDS output
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from poise.devices import Rect
from poise.rules import RuleError

SUPPLIES = ("VGND", "VPWR")


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)     # port name: [Rect on a pin layer]
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)   # signal port: INPUT or OUTPUT
    lef_class: str = "CORE"
    channel: tuple = ()     # N diffusion top and P diffusion bottom of a logic cell
    tracks: int = 0         # met1 trunk tracks in the channel
    choice: object = None       # the placer's choice, for logic cells
    search: dict = None         # arrangements and placements routed, seconds

    def add(self, shapes):
        self.shapes.extend(shapes)


# ============================================================================
# Row template
# ============================================================================

def new_cell(rules, name, sites, ports, lef_class="CORE"):
    if sites < 1:
        raise RuleError(f"{name}: a cell needs at least one site")
    cell = Cell(name, sites * rules.row["site_width"], rules.row["height"], ports=list(ports),
                lef_class=lef_class)
    add_rails(rules, cell)
    add_marker(rules, cell)
    return cell


def add_rails(rules, cell):
    width, height = cell.width, cell.height
    met1 = rules.rails["met1_width"] // 2
    li1 = rules.rails["li1_width"] // 2
    mcon = rules.rule["ct.1"]
    for net, y in (("VGND", 0), ("VPWR", height)):
        rail = Rect("met1", 0, y - met1, width, y + met1, net)
        cell.add([rail, Rect("li1", 0, y - li1, width, y + li1, net)])
        x = rules.row["column"]
        while x + mcon // 2 <= width:
            cell.add([Rect("mcon", x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2, net)])
            x += rules.row["site_width"]
        cell.pins[net] = [Rect("met1_pin", rail.x0, rail.y0, rail.x1, rail.y1, net)]
        cell.labels.append(Label("met1_label", net, rules.row["column"], y))


def add_marker(rules, cell):
    cell.add([Rect("areaid_sc", 0, 0, cell.width, cell.height)])


def add_wells(rules, cell, islands=(), holes=()):
    """Draw the nwell and the implant bands, with full-width implant islands.

    An island is (implant, y0, y1) and replaces the row's implant in that
    range, as a tie of the opposite type needs. Every band that results must
    meet the implant width rule, so the abutted rows stay clean. A hole is
    (x0, x1, top): an opening of the psdm band from the implant split up to
    top, around gate contacts below the P row.
    """
    width, height = cell.width, cell.height
    overhang = rules.wells["overhang"]
    split = rules.wells["implant_split"]
    cell.add([Rect("nwell", -overhang, rules.wells["nwell_bottom"], width + overhang,
                   height + overhang)])

    # implant bands, bottom to top
    bands = [["nsdm", -overhang, split], ["psdm", split, height + overhang]]
    for implant, low, high in sorted(islands, key=lambda island: island[1]):
        if low < -overhang or high > height + overhang or low >= high:
            raise RuleError(f"{cell.name}: implant island {low}..{high} lies outside the row")
        cut = []
        for kind, start, stop in bands:
            if stop <= low or start >= high:
                cut.append([kind, start, stop])
                continue
            if start < low:
                cut.append([kind, start, low])
            if stop > high:
                cut.append([kind, high, stop])
        cut.append([implant, low, high])
        bands = sorted(cut, key=lambda band: band[1])
    merged = []
    for band in bands:
        if merged and merged[-1][0] == band[0] and merged[-1][2] == band[1]:
            merged[-1][2] = band[2]
        else:
            merged.append(list(band))

    for kind, low, high in merged:
        rule = "nsd.1" if kind == "nsdm" else "psd.1"
        if high - low < rules.rule[rule]:
            raise RuleError(f"{cell.name}: {kind} band {low / 1000:g}..{high / 1000:g} um is "
                            f"narrower than {rule}")
        if kind == "psdm" and low == split and holes:
            cell.add(open_band(rules, cell, low, high, holes))
        else:
            cell.add([Rect(kind, 0, low, width, high)])
    return merged


def open_band(rules, cell, low, high, holes):
    """The psdm band as rectangles around its openings."""
    least = rules.rule["psd.1"]
    top = holes[0][2]
    if any(hole[2] != top for hole in holes) or not low < top <= high - least:
        raise RuleError(f"{cell.name}: psdm openings must share one top inside the band")
    shapes = [Rect("psdm", 0, top, cell.width, high)]
    edge = 0
    for x0, x1, _ in sorted(holes):
        if x0 - edge < least or x1 > cell.width - least:
            raise RuleError(f"{cell.name}: psdm opening at x = {x0 / 1000:g} um leaves psdm "
                            f"narrower than psd.1")
        shapes.append(Rect("psdm", edge, low, x0, top))
        edge = x1
    shapes.append(Rect("psdm", edge, low, cell.width, top))
    return shapes


# ============================================================================
# GDS
# ============================================================================

def write_gds(rules, cell, path):
    # A 1 nm database unit: the block flow's merge scales cells of other units.
    library = gdstk.Library(name="poise", unit=1e-6, precision=1e-9)
    top = library.new_cell(cell.name)
    for rect in cell.shapes + [pin for pins in cell.pins.values() for pin in pins]:
        layer, datatype = rules.layers[rect.layer]
        top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                layer=layer, datatype=datatype))
    for label in cell.labels:
        layer, texttype = rules.layers[label.layer]
        top.add(gdstk.Label(label.text, (label.x / 1000, label.y / 1000), layer=layer,
                            texttype=texttype))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
