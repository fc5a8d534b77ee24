# ----------------------------------------------------------------------------
# devices.py  Fingered MOSFETs, gate contacts and well ties
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from poise.rules import GRID_NM, RuleError

# ============================================================================
# Shapes
# ============================================================================

@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def snap_down(value):
    return value - value % GRID_NM


def snap_up(value):
    return value + (-value) % GRID_NM


def centred(low, high, size):
    """Lower edge of a span of the given size centred in low..high, on the grid."""
    return snap_down(low + (high - low - size) // 2)


def contact_column(rules, low, high, enclosure):
    """Lower edges of the licons that fit in low..high with the given end enclosure."""
    size = rules.rule["licon.1"]
    pitch = size + rules.rule["licon.2"]
    room = high - low - 2 * enclosure
    if room < size:
        return []
    count = (room - size) // pitch + 1
    span = size + (count - 1) * pitch
    first = centred(low, high, span)
    return [first + index * pitch for index in range(count)]


# ============================================================================
# Diffusion runs
# ============================================================================

@dataclass(frozen=True)
class Gate:
    net: str
    length: int
    name: str = ""
    span: int = 0      # least columns between the strips on either side, 0 for the rules' least


@dataclass(frozen=True)
class Strip:
    net: str
    contacted: bool = True
    outer: bool = False    # an outer rail strap, inboard of its column


@dataclass
class Device:
    kind: str
    width: int
    shapes: list = field(default_factory=list)
    strips: list = field(default_factory=list)   # (x centre, net, contacted)
    gates: list = field(default_factory=list)    # (x centre, net, length, name)
    x0: int = 0
    x1: int = 0
    y0: int = 0
    y1: int = 0


def side_clearance(rules):
    """Least distance of diffusion from a cell side, half of difftap.3."""
    return snap_up(-(-rules.rule["difftap.3"] // 2))


def on_column(value, column):
    """The first column centre, column / 2 + k * column, at or right of value."""
    if not column:
        return value
    offset = column // 2
    return offset + -(-(value - offset) // column) * column


def diffusion_run(rules, kind, width, items, x0=0, y0=0, column=None):
    """One diffusion of strips and gates, left to right, sharing every strip.

    items alternates Strip and Gate and starts and ends with a Strip. x0 is
    the leftmost place for the diffusion edge. With a column pitch, every
    strip is centred on column / 2 + k * column, the uncontacted ones of a
    series stack too, so that the gates of an N and a P row line up. An
    end strip marked outer leaves the grid and takes its least place
    instead, which is x0 on the left and the contacted pitch on the right.
    """
    if kind not in ("nfet", "pfet"):
        raise RuleError(f"unknown device kind {kind!r}")
    if not items or len(items) % 2 == 0:
        raise RuleError("a diffusion run needs strips on both sides of every gate")
    for index, item in enumerate(items):
        expected = Strip if index % 2 == 0 else Gate
        if not isinstance(item, expected):
            raise RuleError(f"item {index} of a diffusion run must be a {expected.__name__}")
    for end in (items[0], items[-1]):
        if not end.contacted:
            raise RuleError("the outer strips of a diffusion run must be contacted")
    if any(strip.outer for strip in items[2:-2:2]):
        raise RuleError("only the end strips of a diffusion run may be outer straps")
    for gate in items[1::2]:
        rules.check_device(gate.name or gate.net, width, gate.length)

    licon = rules.rule["licon.1"]
    half = licon // 2
    to_gate = rules.rule["licon.11"]
    enclosure = rules.rule["licon.5a"]
    drain = rules.rule["poly.7"]
    spacing = rules.rule["poly.2"]

    # strip centres and gate edges, left to right
    first = snap_up(x0 + enclosure + half)
    centres = [first if items[0].outer else on_column(first, column)]
    gate_edges = []
    for index in range(1, len(items), 2):
        gate, strip = items[index], items[index + 1]
        previous = items[index - 1]
        aligned = column is not None
        if previous.contacted or aligned:
            left = centres[-1] + half + to_gate
        else:
            left = gate_edges[-1][1] + spacing
        right = left + gate.length
        if strip.outer:
            centre = right + to_gate + half
        elif strip.contacted or aligned:
            least = right + to_gate + half
            centre = on_column(least, column)
            if aligned:
                centre = max(centre, centres[-1] + gate.span * column)
            if previous.contacted or aligned:
                shift = snap_down((centre - least) // 2)
                left, right = left + shift, right + shift
        else:
            centre = right + spacing // 2
        gate_edges.append((left, right))
        centres.append(centre)

    device = Device(kind=kind, width=width, y0=y0, y1=y0 + width)
    device.x0 = centres[0] - half - enclosure
    device.x1 = max(centres[-1] + half + enclosure, gate_edges[-1][1] + drain)
    if gate_edges[0][0] - device.x0 < drain:
        raise RuleError("the first strip is shorter than poly.7")

    # diffusion
    device.shapes.append(Rect("diff", device.x0, y0, device.x1, y0 + width))

    # licon columns and li1 straps
    rows = contact_column(rules, y0, y0 + width, rules.rule["licon.5c"])
    if not rows:
        raise RuleError(f"a {kind} of W {width / 1000:g} um holds no licon")
    overhang = rules.rule["li.5"]
    for strip, centre in zip(items[0::2], centres):
        device.strips.append((centre, strip.net, strip.contacted))
        if not strip.contacted:
            continue
        left = centre - half
        for row in rows:
            device.shapes.append(Rect("licon", left, row, left + licon, row + licon, strip.net))
        device.shapes.append(Rect("li1", left, rows[0] - overhang, left + licon,
                                  rows[-1] + licon + overhang, strip.net))

    # gates with their endcaps
    endcap = rules.rule["poly.8"]
    for gate, (left, right) in zip(items[1::2], gate_edges):
        device.gates.append(((left + right) // 2, gate.net, gate.length, gate.name))
        device.shapes.append(Rect("poly", left, y0 - endcap, right, y0 + width + endcap,
                                  gate.net))
    return device


def fet(rules, kind, width, length, fingers, gate, source, drain, x0=0, y0=0, column=None,
        name=""):
    """A fingered transistor whose fingers share every inner strip."""
    if fingers < 1:
        raise RuleError(f"{name or gate}: a transistor needs at least one finger")
    items = [Strip(source)]
    for finger in range(fingers):
        items.append(Gate(gate, length, name))
        items.append(Strip(drain if finger % 2 == 0 else source))
    return diffusion_run(rules, kind, width, items, x0, y0, column)


# ============================================================================
# Gate contacts
# ============================================================================

def gate_contact(rules, x, y, net):
    """A poly head with its licon, npc and li1 pad, centred at x, y."""
    licon = rules.rule["licon.1"]
    half = licon // 2
    left, bottom = snap_down(x - half), snap_down(y - half)
    side = rules.rule["licon.8"]
    end = rules.rule["licon.8a"]
    npc = rules.rule["licon.15"]
    pad = rules.rule["li.5"]
    return [
        Rect("licon", left, bottom, left + licon, bottom + licon, net),
        Rect("poly", left - side, bottom - end, left + licon + side, bottom + licon + end, net),
        Rect("npc", left - npc, bottom - npc, left + licon + npc, bottom + licon + npc),
        Rect("li1", left, bottom - pad, left + licon, bottom + licon + pad, net),
    ]


# ============================================================================
# Well and substrate ties
# ============================================================================

def tie(rules, kind, x0, y0, x1, y1, net):
    """A contacted tap: ptap to the substrate or ntap to the nwell.

    The licons sit in a column with the tap's end enclosure (licon.7) above
    and below, so the tap may be as narrow as one licon.
    """
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"unknown tie kind {kind!r}")
    licon = rules.rule["licon.1"]
    if x1 - x0 < max(licon, rules.rule["difftap.1"]):
        raise RuleError(f"a {kind} of width {(x1 - x0) / 1000:g} um holds no licon")
    rows = contact_column(rules, y0, y1, rules.rule["licon.7"])
    if not rows:
        raise RuleError(f"a {kind} of height {(y1 - y0) / 1000:g} um holds no licon")
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = rules.rule["psd.5b" if kind == "ptap" else "nsd.5b"]
    left = centred(x0, x1, licon)
    pad = rules.rule["li.5"]
    shapes = [
        Rect("tap", x0, y0, x1, y1, net),
        Rect(implant, x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure),
    ]
    for row in rows:
        shapes.append(Rect("licon", left, row, left + licon, row + licon, net))
    shapes.append(Rect("li1", left, rows[0] - pad, left + licon, rows[-1] + licon + pad, net))
    return shapes
