# ----------------------------------------------------------------------------
# placer.py  Device order in the N and P rows, and pin columns
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, replace

from poise.devices import Gate, Strip, diffusion_run, side_clearance
from poise.rules import GRID_NM, RuleError

GROUND = "VGND"
POWER = "VPWR"
RAILS = (GROUND, POWER)

# Orientation sets are tried in full up to this many odd-fingered stages.
EXHAUSTIVE_FLIPS = 8


class PlaceError(RuleError):
    pass


class RoomError(PlaceError):
    """A device that no finger count fits into the row that a frame leaves."""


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
    starts: tuple = ()    # first column of each unit
    outer: bool = False   # outer straps on a side column
    order: tuple = ()     # unit indices in netlist order, left to right
    gaps: tuple = ()      # (unit, extra empty columns before it)
    rows: bool = False    # each row placed on its own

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

STEPS = {}
SLACKS = {}


def run_key(rules):
    """The values that place a gate between two strips, for the two caches below."""
    rule = rules.rule
    return (rules.row["site_width"], rules.devices["min_w"], rules.devices["min_l"],
            rule["licon.1"], rule["licon.11"], rule["licon.5a"], rule["licon.5c"],
            rule["poly.7"], rule["poly.2"], rule["poly.8"])


def strip_step(rules, length):
    """Columns between the strips on either side of a gate of this length."""
    key = (run_key(rules), length)
    if key not in STEPS:
        STEPS[key] = measure_step(rules, length)
    return STEPS[key]


def measure_step(rules, length):
    pitch = rules.row["site_width"]
    items = [Strip("a"), Gate("g", length), Strip("b")]
    device = diffusion_run(rules, "nfet", rules.devices["min_w"], items, column=pitch)
    return (device.strips[1][0] - device.strips[0][0]) // pitch


def outer_fits(rules, length):
    """Whether an outer strap and the strip on the next column hold a gate of this length."""
    pitch = rules.row["site_width"]
    items = [Strip("a", outer=True), Gate("g", length), Strip("b")]
    device = diffusion_run(rules, "nfet", rules.devices["min_w"], items,
                           x0=side_clearance(rules), column=pitch)
    return device.strips[1][0] <= rules.row["column"] + pitch


def strip_nets(source, drain, fingers, flipped):
    first, second = (drain, source) if flipped else (source, drain)
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def place(rules, stages, inputs, fingers, flips, outer=False):
    """Columns and diffusion runs of the stages in their netlist order.

    The first input pin takes column 0, which no diffusion can use because of
    the half diffusion spacing at the cell side. A stage shares its first
    strip with the last strip of the stage before when both rows agree and the
    finger widths match; otherwise one empty column breaks the diffusion.

    With outer set, rail strips that begin or end the cell move onto its
    side columns as outer straps, inboard far enough for side_clearance.
    The left one shares column 0 with the first input, whose pin is then
    drawn in the channel alone. The right one is used only where no other
    input needs a column after the last strip.
    """
    columns = {}
    runs = []
    open_runs = None
    previous = None
    rails = {"nfet": GROUND, "pfet": POWER}
    left = outer and not flips[0] and outer_fits(rules, stages[0].length)
    column = 0 if left else 1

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
            edge = left and column == 0
            open_runs = {kind: [kind, column, width, [Strip(nets[kind][0], outer=edge)]]
                         for kind, width in zip(("nfet", "pfet"), widths)}
        for index in range(count):
            for kind, device in (("nfet", stage.nfet), ("pfet", stage.pfet)):
                open_runs[kind][3].append(Gate(stage.gate, stage.length, device.name))
                open_runs[kind][3].append(Strip(nets[kind][index + 1]))
        for index in range(count + 1):
            columns[column + index * step] = Column(nets["nfet"][index], nets["pfet"][index])
        column += count * step
        previous = (widths, (nets["nfet"][-1], nets["pfet"][-1]))
    if not inputs:
        raise PlaceError("a logic cell needs at least one input")

    # right outer strap
    right = (outer and len(inputs) == 1 and outer_fits(rules, stages[-1].length)
             and all(run[3][-1].net == rails[kind] for kind, run in open_runs.items()))
    if right:
        for run in open_runs.values():
            run[3][-1] = Strip(run[3][-1].net, outer=True)
    runs.extend(open_runs.values())

    # pin columns: the first input at the left side, the others after the last strip
    pins = {0: inputs[0]}
    for offset, name in enumerate(inputs[1:], 1):
        pins[column + offset] = name
    total = column + 1 if right else column + max(len(inputs), 2)
    cells = []
    for index in range(total):
        strip = columns.get(index, Column())
        cells.append(Column(strip.nfet, strip.pfet, pins.get(index)))
    frozen = tuple(Run(kind, start, width, tuple(items)) for kind, start, width, items in runs)
    return Placement(tuple(cells), frozen, tuple(fingers), tuple(flips), outer=left or right)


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


# ============================================================================
# Units of a general netlist
# ============================================================================

@dataclass(frozen=True)
class Unit:
    """Devices drawn together: an inverting stage, a NAND stack, a pass gate or a tie."""
    kind: str         # stage, stack, pass or tie
    devices: tuple    # in netlist order

    @property
    def gates(self):
        return tuple(dict.fromkeys(device.gate for device in self.devices))


@dataclass(frozen=True)
class Side:
    """One row of a unit in one orientation: its first strip's column and its items."""
    offset: int
    items: tuple
    width: int


def kinds(rules, devices):
    names = {rules.devices["nfet"]: "n", rules.devices["pfet"]: "p"}
    return "".join(names.get(device.model, "?") for device in devices)


def is_stage(rules, devices):
    """An nfet and a pfet of one gate and drain, sources on their rails; lengths may differ."""
    if sorted(kinds(rules, devices)) != ["n", "p"]:
        return False
    nfet, pfet = sorted(devices, key=lambda device: kinds(rules, [device]))
    return ((nfet.gate, nfet.drain) == (pfet.gate, pfet.drain)
            and (nfet.source, pfet.source) == (GROUND, POWER))


def is_pass(rules, devices):
    if sorted(kinds(rules, devices)) != ["n", "p"]:
        return False
    first, second = devices
    ends = {first.drain, first.source}
    return (first.gate != second.gate and ends == {second.drain, second.source}
            and len(ends) == 2 and not ends & set(RAILS))


def is_tie(rules, devices):
    """An nfet from VGND and a pfet from VPWR, each gate on the other device's drain."""
    if sorted(kinds(rules, devices)) != ["n", "p"]:
        return False
    nfet, pfet = sorted(devices, key=lambda device: kinds(rules, [device]))
    return ((nfet.source, pfet.source) == (GROUND, POWER)
            and (nfet.gate, pfet.gate) == (pfet.drain, nfet.drain)
            and nfet.drain != pfet.drain and not {nfet.drain, pfet.drain} & set(RAILS))


def is_stack(rules, devices, subcircuit):
    """Two series nfets from the output to VGND, then two pfets from the output to VPWR."""
    if kinds(rules, devices) != "nnpp":
        return False
    near, far, first, second = devices
    inner = near.source
    touching = [device for device in subcircuit.transistors
                if inner in (device.drain, device.source, device.gate)]
    return (far.drain == inner and far.source == GROUND and inner not in subcircuit.ports
            and len(touching) == 2 and first.drain == second.drain == near.drain
            and first.source == second.source == POWER
            and (first.gate, second.gate) == (near.gate, far.gate))


def find_units(rules, subcircuit):
    """Units in netlist order; every device must belong to one."""
    devices = list(subcircuit.transistors)
    for device in devices:
        if kinds(rules, [device]) == "?":
            raise PlaceError(f"{subcircuit.name}: {device.name} has the unknown model {device.model}")
        if device.bulk != (GROUND if kinds(rules, [device]) == "n" else POWER):
            raise PlaceError(f"{subcircuit.name}: {device.name} must have its body on its rail")
    units = []
    index = 0
    while index < len(devices):
        if is_stack(rules, devices[index:index + 4], subcircuit):
            units.append(Unit("stack", tuple(devices[index:index + 4])))
            index += 4
        elif index + 2 <= len(devices) and is_stage(rules, devices[index:index + 2]):
            units.append(Unit("stage", tuple(devices[index:index + 2])))
            index += 2
        elif index + 2 <= len(devices) and is_pass(rules, devices[index:index + 2]):
            units.append(Unit("pass", tuple(devices[index:index + 2])))
            index += 2
        elif index + 2 <= len(devices) and is_tie(rules, devices[index:index + 2]):
            units.append(Unit("tie", tuple(devices[index:index + 2])))
            index += 2
        else:
            raise PlaceError(f"{subcircuit.name}: {devices[index].name} starts no inverting "
                             f"stage, NAND stack, pass gate or tie")
    if not units:
        raise PlaceError(f"{subcircuit.name}: no transistor to place")
    return units


def orientation_count(unit, rows=False):
    """Orientations of a unit: in rows of their own each row may be mirrored apart."""
    if unit.kind == "tie":
        return 2
    if rows:
        return 8 if unit.kind == "pass" else 4
    return 4 if unit.kind == "pass" else 2


def fingered(first, second, fingers, device, span=0):
    """Strips alternating from first to second, with the device's gate between each pair."""
    items = [Strip(first)]
    for index in range(fingers):
        items += [Gate(device.gate, device.length, device.name, span),
                  Strip(second if index % 2 == 0 else first)]
    return items


def unit_sides(rules, unit, orientation, fingers=(1, 1), rows=False):
    """The N and P sides of a unit; orientation 1 mirrors a stage or stack.

    fingers gives the N and P finger counts, which a stage and a pass gate
    may choose apart. A pass gate's N and P devices take neighbouring gate
    columns and meet on a strip of one of their ends: bit 0 picks which
    end, bit 1 puts the P device first. With rows set, the sides come from
    row_sides.
    """
    if rows:
        return row_sides(rules, unit, orientation, fingers)
    nfet, pfet = sorted(unit.devices[:2], key=lambda device: kinds(rules, [device]))
    counts = {"nfet": fingers[0], "pfet": fingers[1]}
    if unit.kind == "stage":
        flipped = bool(orientation)
        span = max(strip_step(rules, nfet.length), strip_step(rules, pfet.length))
        sides = {}
        for kind, device, rail in (("nfet", nfet, GROUND), ("pfet", pfet, POWER)):
            first, second = (device.drain, rail) if flipped else (rail, device.drain)
            items = fingered(first, second, counts[kind], device, span)
            sides[kind] = Side(0, tuple(items), device.width // counts[kind])
        return sides

    if unit.kind == "stack":
        if fingers[0] != 1:
            raise PlaceError(f"{unit.devices[0].name}: the series nfets of a NAND stack are "
                             "drawn as one finger each")
        near, far, first, second = unit.devices
        spans = [max(strip_step(rules, near.length), strip_step(rules, first.length)),
                 max(strip_step(rules, far.length), strip_step(rules, second.length))]
        nitems = [Strip(near.drain), Gate(near.gate, near.length, near.name, spans[0]),
                  Strip(near.source, contacted=False),
                  Gate(far.gate, far.length, far.name, spans[1]), Strip(GROUND)]
        # each further pair of pfet fingers repeats the pattern beyond the
        # nfets' columns, at the pfets' own strip steps
        pitems = [Strip(POWER)]
        for index in range(fingers[1]):
            first_span, second_span = spans if index == 0 else (0, 0)
            pitems += [Gate(first.gate, first.length, first.name, first_span),
                       Strip(first.drain),
                       Gate(second.gate, second.length, second.name, second_span),
                       Strip(POWER)]
        if orientation:
            nitems, pitems = mirror(nitems), mirror(pitems)
        return {"nfet": Side(0, tuple(nitems), near.width),
                "pfet": Side(0, tuple(pitems), first.width // fingers[1])}

    if unit.kind == "tie":
        return tie_sides(rules, unit, orientation, fingers)

    # pass gate: the first device ends on the meeting strip, where the second begins
    ends = sorted({nfet.drain, nfet.source})
    meet, other = (ends[1], ends[0]) if orientation & 1 else (ends[0], ends[1])
    first, second = (pfet, nfet) if orientation & 2 else (nfet, pfet)
    lead = counts[kinds(rules, [first]) + "fet"]
    start = other if lead % 2 else meet
    sides = {}
    for device, offset, begin, end in ((first, 0, start, other if start == meet else meet),
                                       (second, lead, meet, other)):
        kind = kinds(rules, [device]) + "fet"
        items = fingered(begin, end, counts[kind], device)
        sides[kind] = Side(offset, tuple(items), device.width // counts[kind])
    return sides


def tie_sides(rules, unit, orientation, fingers):
    """A tie's devices in neighbouring columns, each from its rail to its drain.

    The column where one ends and the other begins holds both drains, so
    no gate column is split. Orientation 1 puts the P device first.
    """
    if tuple(fingers) != (1, 1):
        raise PlaceError(f"{unit.devices[0].name}: the devices of a tie are drawn as one "
                         "finger each")
    nfet, pfet = sorted(unit.devices, key=lambda device: kinds(rules, [device]))
    order = ((pfet, POWER), (nfet, GROUND)) if orientation else ((nfet, GROUND), (pfet, POWER))
    sides = {}
    offset = 0
    for position, (device, rail) in enumerate(order):
        ends = [rail, device.drain] if position == 0 else [device.drain, rail]
        items = (Strip(ends[0]), Gate(device.gate, device.length, device.name), Strip(ends[1]))
        sides[kinds(rules, [device]) + "fet"] = Side(offset, items, device.width)
        offset += strip_step(rules, device.length)
    return sides


def split_sides(rules, unit, ends, fingers):
    """A pass gate's N and P devices in the same columns, each from the end that ends picks."""
    nfet, pfet = sorted(unit.devices[:2], key=lambda device: kinds(rules, [device]))
    nets = sorted({nfet.drain, nfet.source})
    sides = {}
    for device, first, count in ((nfet, ends[0], fingers[0]), (pfet, ends[1], fingers[1])):
        begin, end = (nets[1], nets[0]) if first else (nets[0], nets[1])
        items = fingered(begin, end, count, device)
        sides[kinds(rules, [device]) + "fet"] = Side(0, tuple(items), device.width // count)
    return sides


def row_sides(rules, unit, orientation, fingers):
    """The sides of a unit whose rows are placed on their own.

    Bit 0 mirrors the N side and bit 1 the P side. A stage keeps one span
    for both gates, since they share a line. A stack's rows take their own
    gate spans, so the short P gates need not stand under the long keeper.
    A pass gate is split in orientations 0 to 3 and takes neighbouring
    columns, as unit_sides draws them, in 4 to 7.
    """
    if unit.kind == "pass":
        if orientation >= 4:
            return unit_sides(rules, unit, orientation - 4, fingers)
        return split_sides(rules, unit, (orientation & 1, orientation & 2), fingers)
    if unit.kind == "tie":
        return tie_sides(rules, unit, orientation, fingers)
    sides = unit_sides(rules, unit, 0, fingers)
    found = {}
    for kind, bit in (("nfet", 1), ("pfet", 2)):
        items = list(sides[kind].items)
        if unit.kind == "stack":
            items = [replace(item, span=0) if isinstance(item, Gate) else item for item in items]
        if orientation & bit:
            items = mirror(items)
        found[kind] = replace(sides[kind], items=tuple(items))
    return found


def mirror(items):
    """Items right to left; a gate's span stays with it."""
    return list(reversed(items))


def side_span(rules, side):
    """Columns from the unit's first column to this side's last strip."""
    span = side.offset
    for gate in side.items[1::2]:
        span += max(gate.span, strip_step(rules, gate.length))
    return span


# ============================================================================
# Columns of a general netlist
# ============================================================================

def gate_slack(rules, length, span):
    """How far a gate centred between its strips may move left and right before licon.11."""
    key = (run_key(rules), length, span)
    if key not in SLACKS:
        SLACKS[key] = measure_slack(rules, length, span)
    return SLACKS[key]


def measure_slack(rules, length, span):
    pitch = rules.row["site_width"]
    items = [Strip("a"), Gate("g", length, span=span), Strip("b")]
    device = diffusion_run(rules, "nfet", rules.devices["min_w"], items, column=pitch)
    (first, _, _), (second, _, _) = device.strips
    x0, x1, _, _ = device.bands[0]
    reach = rules.rule["licon.1"] // 2 + rules.rule["licon.11"]
    return x0 - (first + reach), (second - reach) - x1


def step_need(rules, left, right):
    """Least offset of the right gate over the left one at a step between unequal widths.

    Each slot is (first column, last column, length). The wider band must
    reach poly.7 past its gate and stop poly.4 short of the other gate.
    """
    reach = rules.rule["licon.1"] // 2 + rules.rule["licon.11"]
    gap = 2 * reach + gate_slack(rules, left[2], left[1] - left[0])[1] \
        + gate_slack(rules, right[2], right[1] - right[0])[0]
    return rules.rule["poly.7"] + rules.rule["poly.4"] - gap


def step_lows(rules, lows, steps, floors=None):
    """Least offsets of the gates right of each step, or None where one leaves its slack.

    steps lists (left slot, right slot) pairs. The offsets of a chain of
    steps add up, so a chain longer than the gates' slack is refused and
    the placer breaks the diffusion there instead. A step that needs no
    offset still bounds its right gate, which a later step must not move
    left past that bound; floors holds those bounds. Returns the offsets
    and the new bounds.
    """
    floors = {} if floors is None else floors
    found, bounds = {}, {}
    for left, right in steps:
        need = step_need(rules, left, right)
        room_left, room_right = gate_slack(rules, right[2], right[1] - right[0])
        if need <= 0:
            least = found.get(left, lows.get(left, 0)) + need
            if least <= 0:
                bounds[right] = max(least, bounds.get(right, least))
                continue
        else:
            floor = max([-gate_slack(rules, left[2], left[1] - left[0])[0]]
                        + [bound[left] for bound in (floors, bounds) if left in bound])
            base = found.get(left, lows.get(left, floor))
            found[left] = base
            least = base + need
        least = max(-room_left, least, found.get(right, -room_left))
        if least > room_right:
            return None
        found[right] = least

    # a gate moved by one row's step keeps the bound of the other row's
    for slot, bound in bounds.items():
        if slot in found and found[slot] < bound:
            return None
    return found, bounds


def with_offsets(rules, runs, lows):
    """Runs whose gates in a chain of steps take their least offsets."""
    placed = []
    for kind, start, width, items in runs:
        column = start
        moved = [items[0]]
        for gate, strip in zip(items[1::2], items[2::2]):
            after = column + max(gate.span, strip_step(rules, gate.length))
            offset = lows.get((column, after, gate.length), 0)
            moved += [replace(gate, offset=offset), strip]
            column = after
        placed.append(Run(kind, start, width, tuple(moved)))
    return tuple(placed)


def gate_widths(sides):
    """The sides with each gate carrying its side's finger width, for steps between widths."""
    return {kind: replace(side, items=tuple(replace(item, width=side.width)
                                            if isinstance(item, Gate) else item
                                            for item in side.items))
            for kind, side in sides.items()}


def lay_side(rules, kind, side, column, strips):
    """Enter a side's contacted strips from this column in strips, and give the
    row's end: its last strip's column, net and finger width and its last gate's slot."""
    slot = None
    for position, item in enumerate(side.items):
        if position % 2:
            after = column + max(item.span, strip_step(rules, item.length))
            slot = (column, after, item.length)
            column = after
            continue
        if item.contacted:
            strips.setdefault(column, {})[kind] = item.net
    return column, side.items[-1].net, side.width, slot


def place_units(rules, units, orientations, inputs, fingers, gaps=(), outer=False):
    """Columns and diffusion runs of the units in netlist order.

    A unit shares its first strips with the unit before when both rows end
    on the same column with the same nets. Finger widths may differ there
    while the gates' offsets allow the step (step_lows), so a third step in
    a row is a break. Otherwise one empty column breaks the diffusion, and
    gaps maps a unit to the extra empty columns before it. An input takes
    the break column before the first unit whose gate it is, and the first
    unit's input takes column 0.

    With outer set, rail strips that begin or end the cell on a side column
    become outer straps, as in place. The first unit then starts on column
    0, which its input nearest the side shares, and a cell whose inputs
    are all pinned ends on its last strip.
    """
    strips = {}
    runs = []
    open_runs = {}
    ends = {}
    pins = {}
    starts = []
    lows = {}
    floors = {}
    end = None
    left = False
    gaps = dict(gaps)

    for index, (unit, orientation) in enumerate(zip(units, orientations)):
        sides = gate_widths(unit_sides(rules, unit, orientation, fingers[index]))
        new = [net for net in unit.gates if net in inputs and net not in pins.values()]
        joinable = (end is not None and not new and not gaps.get(index)
                    and set(sides) == set(ends)
                    and all(side.offset == 0 and ends[kind][:2] == (end, side.items[0].net)
                            for kind, side in sides.items()))
        found = None
        if joinable:
            steps = []
            for kind, side in sides.items():
                gate = side.items[1]
                if ends[kind][2] != side.width:
                    after = end + max(gate.span, strip_step(rules, gate.length))
                    steps.append((ends[kind][3], (end, after, gate.length)))
            found = step_lows(rules, lows, steps, floors)
        if found is not None:
            lows.update(found[0])
            for slot, bound in found[1].items():
                floors[slot] = max(bound, floors.get(slot, bound))
            start = end
            for kind, side in sides.items():
                open_runs[kind][2] = max(open_runs[kind][2], side.width)
                open_runs[kind][3].extend(side.items[1:])
        else:
            runs.extend(open_runs.values())
            start = 1 if end is None else end + 2 + gaps.get(index, 0)
            if outer and end is None and outer_side(rules, sides, "first"):
                left = True
                start = 0
                sides = {kind: as_outer(side) if side.offset == 0 else side
                         for kind, side in sides.items()}
            open_runs = {kind: [kind, start + side.offset, side.width, list(side.items)]
                         for kind, side in sides.items()}
            ends = {}
        starts.append(start)
        if new and left and index == 0:
            nearest = [side.items[1].net for side in sides.values() if side.offset == 0]
            pins[0] = next((net for net in nearest if net in new), new[0])
        elif new:
            pins[start - 1] = new[0]
        for kind, side in sides.items():
            ends[kind] = lay_side(rules, kind, side, start + side.offset, strips)
        end = start + max(side_span(rules, side) for side in sides.values())

    # right outer straps, where no input is left for a column after the last strip
    right = False
    if outer and all(net in pins.values() for net in inputs):
        last = {kind: Side(0, tuple(run[3][-2:]), run[2]) for kind, run in open_runs.items()
                if ends[kind][0] == end}
        right = outer_side(rules, last, "last")
        if right:
            for kind in last:
                open_runs[kind][3][-1] = replace(open_runs[kind][3][-1], outer=True)
    runs.extend(open_runs.values())
    return Placement(unit_columns(strips, pins, inputs, end, right),
                     with_offsets(rules, runs, lows), tuple(fingers), tuple(orientations),
                     tuple(starts), outer=left or right,
                     gaps=tuple(sorted(gaps.items())))


def outer_side(rules, sides, end):
    """Whether every side that reaches the cell side there ends on its rail, with room
    for an outer strap beside its gate."""
    rails = {"nfet": GROUND, "pfet": POWER}
    reaching = {kind: side for kind, side in sides.items() if end == "last" or side.offset == 0}
    if not reaching:
        return False
    for kind, side in reaching.items():
        strip, gate = (side.items[0], side.items[1]) if end == "first" else \
            (side.items[-1], side.items[-2])
        if strip.net != rails[kind] or not outer_fits(rules, gate.length):
            return False
    return True


def as_outer(side):
    """The side with its first strip as an outer strap."""
    return replace(side, items=(replace(side.items[0], outer=True),) + side.items[1:])


def unit_columns(strips, pins, inputs, end, right=False):
    """The columns up to one past the last strip, with the inputs that no unit
    pinned on the columns after it, or up to the last strip where it is an
    outer strap."""
    extra = [net for net in inputs if net not in pins.values()]
    for offset, name in enumerate(extra, 1):
        pins[end + offset] = name
    columns = []
    for index in range(end + 1 if right else end + max(len(extra) + 1, 2)):
        found = strips.get(index, {})
        columns.append(Column(found.get("nfet"), found.get("pfet"), pins.get(index)))
    return tuple(columns)


# ============================================================================
# Rows placed on their own
# ============================================================================

def place_rows(rules, units, orientations, inputs, fingers, gaps=()):
    """Columns and diffusion runs of the units, each row joining on its own.

    A row's side of a unit shares its first strip with that row's last
    strip where the nets and the step of finger widths allow, and otherwise
    follows one empty column later. An inverting stage keeps its N and P
    gates on one line and a pass gate in neighbouring columns keeps its two
    halves together, so both rows start such a unit at one column. A stack
    or a split pass gate starts in each row where that row allows. A unit
    that brings a new input starts both rows after one empty column, which
    holds the pin, and gaps maps a unit to extra empty columns before it.
    """
    strips = {}
    runs = []
    open_runs = {}
    ends = {}
    pins = {}
    starts = []
    lows, floors = {}, {}
    gaps = dict(gaps)

    for index, (unit, orientation) in enumerate(zip(units, orientations)):
        sides = gate_widths(unit_sides(rules, unit, orientation, fingers[index], rows=True))
        new = [net for net in unit.gates if net in inputs and net not in pins.values()]
        gap = gaps.get(index, 0)

        def joined(kind, side, start):
            """The step offsets of a join at start, or None where the row breaks."""
            end = ends.get(kind)
            column = start + side.offset
            if end is None or new or gap or end[0] != column or end[1] != side.items[0].net:
                return None
            gate = side.items[1]
            steps = []
            if end[2] != side.width:
                after = column + max(gate.span, strip_step(rules, gate.length))
                steps.append((end[3], (column, after, gate.length)))
            found = step_lows(rules, lows, steps, floors)
            if found is not None and any(slot in lows and lows[slot] != offset
                                         for slot, offset in found[0].items()):
                return None
            return found

        def least(kind, side):
            """The first unit column at which this row's side may start after a break."""
            end = ends.get(kind)
            first = 1 + gap if end is None else end[0] + 2 + gap
            # the pin column before the unit must stay empty in both rows
            return first if new else first - side.offset

        together = unit.kind == "stage" or bool(new) or any(side.offset for side in sides.values())
        chosen = {}
        if together:
            options = sorted({least(kind, side) for kind, side in sides.items()}
                             | {ends[kind][0] - side.offset for kind, side in sides.items()
                                if kind in ends})
            for start in options:
                trial = {}
                for kind, side in sides.items():
                    found = joined(kind, side, start)
                    if found is None and start < least(kind, side):
                        break
                    trial[kind] = (start, found)
                else:
                    chosen = trial
                    break
        else:
            for kind, side in sides.items():
                start = ends[kind][0] if kind in ends else least(kind, side)
                found = joined(kind, side, start)
                chosen[kind] = (start, found) if found is not None else (least(kind, side), None)

        for kind, side in sides.items():
            start, found = chosen[kind]
            column = start + side.offset
            if found is not None:
                lows.update(found[0])
                for slot, bound in found[1].items():
                    floors[slot] = max(bound, floors.get(slot, bound))
                open_runs[kind][2] = max(open_runs[kind][2], side.width)
                open_runs[kind][3].extend(side.items[1:])
            else:
                if kind in open_runs:
                    runs.append(open_runs[kind])
                open_runs[kind] = [kind, column, side.width, list(side.items)]
            ends[kind] = lay_side(rules, kind, side, column, strips)
        start = min(start for start, _ in chosen.values())
        starts.append(start)
        if new:
            pins[start - 1] = new[0]
    runs.extend(open_runs.values())
    end = max(found[0] for found in ends.values())
    return Placement(unit_columns(strips, pins, inputs, end), with_offsets(rules, runs, lows),
                     tuple(fingers), tuple(orientations), tuple(starts),
                     gaps=tuple(sorted(gaps.items())), rows=True)
