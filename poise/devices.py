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
    width: int = 0     # finger width where it differs from the run's, nm
    offset: int = 0    # move to the right of the centred place, nm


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
    bands: list = field(default_factory=list)    # (x0, x1, y0, y1) of each gate's channel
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

    A gate may carry its own finger width up to the run's width. The bands
    of an N run share their top edge and those of a P run their bottom
    edge, so each faces the channel. At a step between unequal widths the
    wider band ends poly.7 past its own gate and the strip's licons sit in
    the narrower band; the gates' offsets must keep poly.4 from the wider
    band, which check_run measures.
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
    bands = [gate.width or width for gate in items[1::2]]
    for gate, band in zip(items[1::2], bands):
        rules.check_device(gate.name or gate.net, band, gate.length)
        if band > width:
            raise RuleError(f"{gate.name or gate.net}: finger width {band / 1000:g} um exceeds "
                            f"the run's {width / 1000:g} um")
    for index, strip in enumerate(items[2:-2:2], 1):
        if bands[index - 1] != bands[index] and not strip.contacted:
            raise RuleError(f"the step at strip {strip.net} needs a contacted strip")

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
                # A span counts from the column of an outer strap, which itself
                # sits inboard of it, so the strips after it stay on the grid.
                base = centres[-1]
                if previous.outer:
                    base -= (base - column // 2) % column
                centre = max(centre, base + gate.span * column)
            if previous.contacted or aligned:
                shift = snap_down((centre - least) // 2)
                left, right = left + shift, right + shift
        else:
            centre = right + spacing // 2
        gate_edges.append((left + gate.offset, right + gate.offset))
        centres.append(centre)

    device = Device(kind=kind, width=width, y0=y0, y1=y0 + width)
    device.x0 = centres[0] - half - enclosure
    device.x1 = max(centres[-1] + half + enclosure, gate_edges[-1][1] + drain)
    if gate_edges[0][0] - device.x0 < drain:
        raise RuleError("the first strip is shorter than poly.7")

    def band_y(band):
        return (y0 + width - band, y0 + width) if kind == "nfet" else (y0, y0 + band)

    # diffusion, one band a gate where the widths differ
    if len(set(bands)) == 1:
        device.shapes.append(Rect("diff", device.x0, y0, device.x1, y0 + width))
    else:
        for index, band in enumerate(bands):
            low = device.x0 if index == 0 else centres[index] - half - enclosure
            high = device.x1 if index == len(bands) - 1 else centres[index + 1] + half + enclosure
            if index > 0 and bands[index - 1] < band:
                low = gate_edges[index][0] - drain
            if index < len(bands) - 1 and bands[index + 1] < band:
                high = gate_edges[index][1] + drain
            bottom, top = band_y(band)
            device.shapes.append(Rect("diff", low, bottom, high, top))

    # licon columns and li1 straps, in the narrower band at a step
    overhang = rules.rule["li.5"]
    for index, (strip, centre) in enumerate(zip(items[0::2], centres)):
        device.strips.append((centre, strip.net, strip.contacted))
        if not strip.contacted:
            continue
        beside = bands[max(index - 1, 0):index + 1]
        low, high = band_y(min(beside))
        rows = contact_column(rules, low, high, rules.rule["licon.5c"])
        if not rows:
            raise RuleError(f"a {kind} of W {min(beside) / 1000:g} um holds no licon")
        left = centre - half
        for row in rows:
            device.shapes.append(Rect("licon", left, row, left + licon, row + licon, strip.net))
        device.shapes.append(Rect("li1", left, rows[0] - overhang, left + licon,
                                  rows[-1] + licon + overhang, strip.net))

    # gates with their endcaps
    endcap = rules.rule["poly.8"]
    for gate, band, (left, right) in zip(items[1::2], bands, gate_edges):
        low, high = band_y(band)
        device.gates.append(((left + right) // 2, gate.net, gate.length, gate.name))
        device.bands.append((left, right, low, high))
        device.shapes.append(Rect("poly", left, low - endcap, right, high + endcap, gate.net))
    return device


def rect_gap(a, b):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def covered(target, rects):
    """Whether the union of rects covers the target rectangle."""
    xs = sorted({target.x0, target.x1} | {x for rect in rects for x in (rect.x0, rect.x1)
                                          if target.x0 < x < target.x1})
    ys = sorted({target.y0, target.y1} | {y for rect in rects for y in (rect.y0, rect.y1)
                                          if target.y0 < y < target.y1})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            if not any(rect.x0 <= x <= rect.x1 and rect.y0 <= y <= rect.y1 for rect in rects):
                return False
    return True


def check_run(rules, device):
    """Stop on a gate of a diffusion run that breaks licon.11, poly.7 or poly.4.

    poly.4 is measured from each gate's field poly to the bands that reach
    past its own band's rows, which are the wider bands beside a step.
    """
    rule = rules.rule
    diffs = [rect for rect in device.shapes if rect.layer == "diff"]
    licons = [rect for rect in device.shapes if rect.layer == "licon"]
    polys = [rect for rect in device.shapes if rect.layer == "poly"]
    for (x, net, _, name), (x0, x1, y0, y1), poly in zip(device.gates, device.bands, polys):
        gate = Rect("poly", x0, y0, x1, y1, net)
        label = f"{name or net} at x = {x / 1000:g} um"

        # licon to gate
        for licon in licons:
            if rect_gap(licon, gate) < rule["licon.11"]:
                raise RuleError(f"{label}: a diffusion licon lies "
                                f"{rect_gap(licon, gate) / 1000:g} um from the gate, under "
                                f"licon.11 ({rule['licon.11'] / 1000:g} um)")

        # diffusion past the gate
        for side in (Rect("diff", x0 - rule["poly.7"], y0, x0, y1),
                     Rect("diff", x1, y0, x1 + rule["poly.7"], y1)):
            if not covered(side, diffs):
                raise RuleError(f"{label}: the diffusion reaches less than poly.7 "
                                f"({rule['poly.7'] / 1000:g} um) past the gate")

        # field poly to a wider band
        fields = [Rect("poly", poly.x0, poly.y0, poly.x1, y0),
                  Rect("poly", poly.x0, y1, poly.x1, poly.y1)]
        for diff in diffs:
            if y0 <= diff.y0 and diff.y1 <= y1:
                continue
            for field in fields:
                distance = rect_gap(field, diff)
                if distance < rule["poly.4"]:
                    raise RuleError(f"{label}: its field poly lies {distance / 1000:g} um from "
                                    f"the diffusion of a wider band, under poly.4 "
                                    f"({rule['poly.4'] / 1000:g} um)")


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
