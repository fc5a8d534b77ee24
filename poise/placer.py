# ----------------------------------------------------------------------------
# placer.py  Device order in the N and P rows, and pin columns
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

from poise.devices import Gate, Strip, diffusion_run
from poise.rules import GRID_NM, RuleError

GROUND = "VGND"
POWER = "VPWR"
RAILS = (GROUND, POWER)

# Orientation sets are tried in full up to this many odd-fingered stages.
EXHAUSTIVE_FLIPS = 8


class PlaceError(RuleError):
    pass


@dataclass(frozen=True)
class Stage:
    """An nfet and a pfet that share gate, drain and length, drawn in one column span."""
    gate: str
    output: str
    length: int
    nfet: object
    pfet: object


@dataclass(frozen=True)
class Column:
    nfet: str | None = None   # net of the N strip
    pfet: str | None = None   # net of the P strip
    pin: str | None = None    # input pin on a strap-free column


@dataclass(frozen=True)
class Run:
    kind: str
    column: int       # column of the first strip
    width: int        # finger width, nm
    items: tuple      # Strip and Gate, left to right


@dataclass(frozen=True)
class Placement:
    columns: tuple
    runs: tuple
    fingers: tuple
    flips: tuple

    @property
    def width(self):
        return len(self.columns)


# ============================================================================
# Stages
# ============================================================================

def find_stages(rules, subcircuit):
    """Pair every nfet with the pfet of the same gate, drain and length."""
    nfets = [device for device in subcircuit.transistors if device.model == rules.devices["nfet"]]
    pfets = [device for device in subcircuit.transistors if device.model == rules.devices["pfet"]]
    for device in subcircuit.transistors:
        if device not in nfets and device not in pfets:
            raise PlaceError(f"{subcircuit.name}: {device.name} has the unknown model {device.model}")
    for device in nfets:
        if device.source != GROUND or device.bulk != GROUND:
            raise PlaceError(f"{subcircuit.name}: {device.name} must have its source and body "
                             f"on {GROUND}")
    for device in pfets:
        if device.source != POWER or device.bulk != POWER:
            raise PlaceError(f"{subcircuit.name}: {device.name} must have its source and body "
                             f"on {POWER}")

    stages = []
    free = list(pfets)
    for nfet in nfets:
        partner = next((pfet for pfet in free if (pfet.gate, pfet.drain, pfet.length)
                        == (nfet.gate, nfet.drain, nfet.length)), None)
        if partner is None:
            raise PlaceError(f"{subcircuit.name}: {nfet.name} has no pfet of the same gate, "
                             f"drain and length")
        free.remove(partner)
        stages.append(Stage(nfet.gate, nfet.drain, nfet.length, nfet, partner))
    if free:
        raise PlaceError(f"{subcircuit.name}: {free[0].name} has no nfet of the same gate, "
                         f"drain and length")
    if not stages:
        raise PlaceError(f"{subcircuit.name}: no transistor to place")
    return stages


def finger_count(rules, stage, max_n, max_p):
    """The fewest equal fingers whose widths fit both rows and lie on the grid."""
    least = max(-(-stage.nfet.width // max_n), -(-stage.pfet.width // max_p), 1)
    most = min(stage.nfet.width, stage.pfet.width) // rules.devices["min_w"]
    for fingers in range(least, most + 1):
        widths = (stage.nfet.width / fingers, stage.pfet.width / fingers)
        if any(width % GRID_NM or width < rules.devices["min_w"] for width in widths):
            continue
        return fingers
    raise PlaceError(f"{stage.nfet.name}, {stage.pfet.name}: no finger count from {least} "
                     f"gives widths on the {GRID_NM} nm grid")


# ============================================================================
# Columns
# ============================================================================

def strip_step(rules, length):
    """Columns between the strips on either side of a gate of this length."""
    pitch = rules.row["site_width"]
    items = [Strip("a"), Gate("g", length), Strip("b")]
    device = diffusion_run(rules, "nfet", rules.devices["min_w"], items, column=pitch)
    return (device.strips[1][0] - device.strips[0][0]) // pitch


def strip_nets(source, drain, fingers, flipped):
    first, second = (drain, source) if flipped else (source, drain)
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def place(rules, stages, inputs, fingers, flips):
    """Columns and diffusion runs of the stages in their netlist order.

    The first input pin takes column 0, which no diffusion can use because of
    the half diffusion spacing at the cell side. A stage shares its first
    strip with the last strip of the stage before when both rows agree and the
    finger widths match; otherwise one empty column breaks the diffusion.
    """
    columns = {}
    runs = []
    open_runs = None
    previous = None
    column = 1

    for stage, count, flipped in zip(stages, fingers, flips):
        step = strip_step(rules, stage.length)
        widths = (stage.nfet.width // count, stage.pfet.width // count)
        nets = {
            "nfet": strip_nets(GROUND, stage.output, count, flipped),
            "pfet": strip_nets(POWER, stage.output, count, flipped),
        }
        shared = (previous is not None and previous[0] == widths
                  and previous[1] == (nets["nfet"][0], nets["pfet"][0]))
        if not shared:
            if open_runs is not None:
                runs.extend(open_runs.values())
                column += 2
            open_runs = {kind: [kind, column, width, [Strip(nets[kind][0])]]
                         for kind, width in zip(("nfet", "pfet"), widths)}
        for index in range(count):
            for kind, device in (("nfet", stage.nfet), ("pfet", stage.pfet)):
                open_runs[kind][3].append(Gate(stage.gate, stage.length, device.name))
                open_runs[kind][3].append(Strip(nets[kind][index + 1]))
        for index in range(count + 1):
            columns[column + index * step] = Column(nets["nfet"][index], nets["pfet"][index])
        column += count * step
        previous = (widths, (nets["nfet"][-1], nets["pfet"][-1]))
    runs.extend(open_runs.values())

    # pin columns: the first input at the left side, the others after the last strip
    if not inputs:
        raise PlaceError("a logic cell needs at least one input")
    pins = {0: inputs[0]}
    for offset, name in enumerate(inputs[1:], 1):
        pins[column + offset] = name
    total = column + max(len(inputs), 2)
    cells = []
    for index in range(total):
        strip = columns.get(index, Column())
        cells.append(Column(strip.nfet, strip.pfet, pins.get(index)))
    frozen = tuple(Run(kind, start, width, tuple(items)) for kind, start, width, items in runs)
    return Placement(tuple(cells), frozen, tuple(fingers), tuple(flips))


def orientations(stages, fingers):
    """Every flip set of the odd-fingered stages, or the unflipped set alone past the limit."""
    odd = [index for index, count in enumerate(fingers) if count % 2]
    if len(odd) > EXHAUSTIVE_FLIPS:
        return [tuple(False for _ in stages)]
    sets = []
    for choice in itertools.product((False, True), repeat=len(odd)):
        flips = [False] * len(stages)
        for index, flipped in zip(odd, choice):
            flips[index] = flipped
        sets.append(tuple(flips))
    return sets


def input_order(stages, inputs):
    """Inputs with the first stage's gate first, so it lands next to its gates."""
    first = stages[0].gate
    return [first] + [name for name in inputs if name != first] if first in inputs else list(inputs)
