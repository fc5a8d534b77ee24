# ----------------------------------------------------------------------------
# access.py  LEF reader, pin access and cell-side clearance
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple

from poise.devices import Rect, snap_up
from poise.rules import GRID_NM, RuleError
from poise.views.lef import ROUTING, um

NUMBER = re.compile(r"-?\d+(\.\d+)?")
HEADER = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR")
BLOCKS = ("MACRO", "PIN", "OBS", "END")
PIN_VALUES = {
    "DIRECTION": ("INPUT", "OUTPUT", "INOUT"),
    "USE":       ("SIGNAL", "POWER", "GROUND"),
    "SHAPE":     ("ABUTMENT",),
}

# spacing rule and rail width of each routing layer
SIDE_RULES = {
    "li1":  ("li.3", "li1_width"),
    "met1": ("m1.2", "met1_width"),
}


class LefError(RuleError):
    pass


class AccessError(RuleError):
    pass


class ClearanceError(RuleError):
    pass


@dataclass
class Pin:
    name: str
    direction: str | None = None
    use: str | None = None
    shape: str | None = None
    layers: dict = field(default_factory=dict)          # layer: [Rect]


@dataclass
class Macro:
    name: str
    lef_class: str | None = None
    site: str | None = None
    width: int | None = None
    height: int | None = None
    pins: dict = field(default_factory=dict)            # name: Pin
    obstructions: dict = field(default_factory=dict)    # layer: [Rect]


class AccessPoint(NamedTuple):
    y: int    # met1 track centre
    x: int    # mcon centre


# ============================================================================
# Reader
# ============================================================================

class Reader:
    """Line reader of the LEF subset that poise/views/lef.py writes."""

    def __init__(self, text, path):
        self.path = path
        self.lines = []
        for number, line in enumerate(text.splitlines(), 1):
            tokens = line.split("#", 1)[0].split()
            if tokens:
                self.lines.append((number, tokens))
        self.end = max(1, len(text.splitlines()))
        self.index = 0

    def error(self, number, message):
        return LefError(f"{self.path}:{number}: {message}")

    def next(self, block, opened):
        if self.index == len(self.lines):
            raise self.error(opened, f"{block} has no END before the end of the file")
        self.index += 1
        return self.lines[self.index - 1]

    def stray(self, number, tokens, block, opened):
        """Error for a statement that does not belong in the open block."""
        statement = " ".join(tokens)
        if tokens[0] in BLOCKS:
            return self.error(opened, f"{block} has no END before '{statement}' at line {number}")
        return self.error(number, f"cannot read '{statement}' in {block}")

    def arguments(self, number, tokens, count=None):
        if len(tokens) < 3 or tokens[-1] != ";" or ";" in tokens[:-1]:
            statement = " ".join(tokens)
            raise self.error(number, f"'{statement}' is not one statement closed by ' ;'")
        values = tokens[1:-1]
        if count is not None and len(values) != count:
            raise self.error(number, f"{tokens[0]} takes {count} values, not {len(values)}")
        return values

    def length(self, number, token):
        if not NUMBER.fullmatch(token):
            raise self.error(number, f"'{token}' is not a length in um")
        nm = Decimal(token) * 1000
        if nm != nm.to_integral_value() or nm % GRID_NM:
            raise self.error(number, f"{token} is off the {GRID_NM} nm grid")
        return int(nm)

    def named(self, number, tokens):
        if len(tokens) != 2:
            raise self.error(number, f"{tokens[0]} takes one name, not '{' '.join(tokens)}'")
        return tokens[1]

    def read(self):
        macros = {}
        closed = False
        while self.index < len(self.lines):
            number, tokens = self.lines[self.index]
            self.index += 1
            if closed:
                raise self.error(number, "text after END LIBRARY")
            if tokens[0] in HEADER:
                self.arguments(number, tokens, 1)
            elif tokens[0] == "MACRO":
                name = self.named(number, tokens)
                if name in macros:
                    raise self.error(number, f"second MACRO {name}")
                macros[name] = self.read_macro(number, name)
            elif tokens == ["END", "LIBRARY"]:
                closed = True
            else:
                raise self.error(number, f"cannot read '{' '.join(tokens)}'")

        if not closed:
            raise self.error(self.end, "no END LIBRARY")
        if not macros:
            raise self.error(self.end, "no MACRO")
        return macros

    def read_macro(self, opened, name):
        macro = Macro(name)
        block = f"MACRO {name}"
        while True:
            number, tokens = self.next(block, opened)
            keyword = tokens[0]
            if keyword == "SIZE":
                width, by, height = self.arguments(number, tokens, 3)
                if by != "BY":
                    raise self.error(number, "SIZE must read SIZE width BY height")
                if macro.width is not None:
                    raise self.error(number, "second SIZE")
                macro.width = self.length(number, width)
                macro.height = self.length(number, height)
                if macro.width <= 0 or macro.height <= 0:
                    raise self.error(number, "SIZE must be positive")
            elif keyword in ("CLASS", "SYMMETRY"):
                values = self.arguments(number, tokens)
                if keyword == "CLASS":
                    macro.lef_class = " ".join(values)
            elif keyword == "FOREIGN":
                self.arguments(number, tokens, 1)
            elif keyword == "SITE":
                macro.site, = self.arguments(number, tokens, 1)
            elif keyword == "ORIGIN":
                x, y = self.arguments(number, tokens, 2)
                if self.length(number, x) or self.length(number, y):
                    raise self.error(number, "only ORIGIN 0 0 is read")
            elif keyword == "PIN":
                pin = self.named(number, tokens)
                if pin in macro.pins:
                    raise self.error(number, f"second PIN {pin}")
                macro.pins[pin] = self.read_pin(number, pin)
            elif tokens == ["OBS"]:
                self.read_layers(number, "OBS", macro.obstructions, None)
            elif tokens == ["END", name]:
                break
            else:
                raise self.stray(number, tokens, block, opened)

        if macro.width is None:
            raise self.error(opened, f"MACRO {name} has no SIZE")
        return macro

    def read_pin(self, opened, name):
        pin = Pin(name)
        block = f"PIN {name}"
        while True:
            number, tokens = self.next(block, opened)
            keyword = tokens[0]
            if keyword in PIN_VALUES:
                value, = self.arguments(number, tokens, 1)
                if value not in PIN_VALUES[keyword]:
                    raise self.error(number, f"unknown {keyword} {value}")
                if getattr(pin, keyword.lower()) is not None:
                    raise self.error(number, f"second {keyword}")
                setattr(pin, keyword.lower(), value)
            elif tokens == ["PORT"]:
                self.read_layers(number, f"PORT of PIN {name}", pin.layers, name)
            elif tokens == ["END", name]:
                break
            else:
                raise self.stray(number, tokens, block, opened)

        for keyword in ("DIRECTION", "USE"):
            if getattr(pin, keyword.lower()) is None:
                raise self.error(opened, f"PIN {name} has no {keyword}")
        return pin

    def read_layers(self, opened, block, layers, net):
        layer = None
        while True:
            number, tokens = self.next(block, opened)
            keyword = tokens[0]
            if keyword == "LAYER":
                layer, = self.arguments(number, tokens, 1)
                if layer not in ROUTING:
                    raise self.error(number, f"unknown layer {layer}")
                layers.setdefault(layer, [])
            elif keyword == "RECT":
                x0, y0, x1, y1 = (self.length(number, token)
                                  for token in self.arguments(number, tokens, 4))
                if layer is None:
                    raise self.error(number, "RECT before any LAYER")
                if x0 >= x1 or y0 >= y1:
                    raise self.error(number, "RECT must run from the lower left to the upper right")
                layers[layer].append(Rect(layer, x0, y0, x1, y1, net))
            elif tokens == ["END"]:
                return
            else:
                raise self.stray(number, tokens, block, opened)


def parse_lef(text, path="<lef>"):
    """Macros of a LEF text by name."""
    return Reader(text, path).read()


def read_lef(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"{path}: cannot read the LEF file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise LefError(f"{path}: the LEF file is not text") from None
    return parse_lef(text, path)


# ============================================================================
# Pin access
# ============================================================================

def track_centres(rules, height):
    return list(range(rules.row["track_offset"], height, rules.row["track"]))


def signal_pins(macro):
    return [pin for pin in macro.pins.values() if pin.use == "SIGNAL"]


def spaced(first, second, space):
    """True when two rects are at least space apart, measured corner to corner."""
    dx = max(0, second.x0 - first.x1, first.x0 - second.x1)
    dy = max(0, second.y0 - first.y1, first.y0 - second.y1)
    return dx * dx + dy * dy >= space * space


def access_points(macro, rules):
    """Track and mcon centres at which met1 can reach each signal pin's li1.

    The landing is the mcon grown by m1.5 in x and m1.4 in y, as the L1M1_PR
    via of the sky130hd technology LEF draws it.
    """
    mcon = rules.rule["ct.1"] / 2
    reach_x = mcon + rules.rule["m1.5"]
    reach_y = mcon + rules.rule["m1.4"]
    space = rules.rule["m1.2"]

    found = {}
    for pin in signal_pins(macro):
        others = list(macro.obstructions.get("met1", []))
        for other in macro.pins.values():
            if other is not pin:
                others += other.layers.get("met1", [])

        points = set()
        for y in track_centres(rules, macro.height):
            for rect in pin.layers.get("li1", []):
                if rect.y0 > y - mcon or rect.y1 < y + mcon:
                    continue
                low = max(rect.x0 + mcon, reach_x)
                high = min(rect.x1 - mcon, macro.width - reach_x)
                for x in range(snap_up(math.ceil(low)), math.floor(high) + 1, GRID_NM):
                    landing = Rect("met1", x - reach_x, y - reach_y, x + reach_x, y + reach_y)
                    if all(spaced(landing, other, space) for other in others):
                        points.add(AccessPoint(y, x))
        found[pin.name] = sorted(points)
    return found


def check_access(macro, rules):
    """Access points of every signal pin, or an error for a pin without one."""
    found = access_points(macro, rules)
    for name, points in found.items():
        if not points:
            raise AccessError(
                f"{macro.name}: signal pin {name} has no met1 track on which an mcon fits "
                f"inside one of its li1 rects with a landing m1.2 clear of other met1")
    return found


# ============================================================================
# Cell-side clearance
# ============================================================================

def check_sides(macro, rules):
    """Stop on signal li1 or met1 within half its spacing rule of a cell side.

    Rail pieces, whose y extent lies inside the rail band at the bottom or top
    edge, are not judged because they abut the next cell by design.
    """
    judged = [rect for pin in signal_pins(macro) for rects in pin.layers.values()
              for rect in rects]
    judged += [rect for rects in macro.obstructions.values() for rect in rects]

    for rect in judged:
        spacing, rail = SIDE_RULES[rect.layer]
        half = rules.rule[spacing] / 2
        band = rules.rails[rail] / 2
        if any(edge - band <= rect.y0 and rect.y1 <= edge + band
               for edge in (0, macro.height)):
            continue

        if rect.x0 < half:
            side = "left"
        elif rect.x1 > macro.width - half:
            side = "right"
        else:
            continue
        owner = f"pin {rect.net}" if rect.net else "OBS"
        raise ClearanceError(
            f"{macro.name}: {rect.layer} rect {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} "
            f"{um(rect.y1)} of {owner} is closer than {spacing} / 2 = {um(half)} um "
            f"to the {side} side")
