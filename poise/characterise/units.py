# ----------------------------------------------------------------------------
# units.py  Transients of the characterisation and their measurements
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from poise.characterise.arcs import ArcError, Function, flop_levels
from poise.characterise.grid import (
    LOADS_FF, SIDE_TRANSITION_NS, TRANSITIONS_NS, loads_ff, ramp_ns)

# Time step cap of a transient by its load column, in ns. A 20 ps cap put
# the 20% to 80% time of 16 to 25 ps edges up to 9 ps high against a 0.5 ps
# cap, while 5 ps kept it within 0.5 ps; edges of 100 ps or more kept within
# 1.5 ps at 20 ps.
STEP_NS = (0.003, 0.005, 0.01, 0.02, 0.02)

# Window after a measured edge: the ramp, the cell's own latency and a settle
# time that grows with the load at drive 1, so every output is within 2% of
# its rail when the window closes. The level check of each window fails a
# point that has not settled.
LATENCY_NS = {"logic": 0.4, "flop": 1.2}
SETTLE_NS_PER_FF = 0.04
PIN_WINDOW_NS = 1.2
STATIC_SPAN_NS = 0.05
SETTLED = 0.02

# Quiet time before the first edge and after a state is set
LEAD_NS = 0.1
RELEASE_NS = 1.0

# Run past the last window, so a level read at its end lies inside the run
TAIL_NS = 0.05

# Side states of an arc that allows several: every state runs at the four
# corners of the table, the slowest of them there runs the whole table, and
# every state runs again at the middle point as the second reading, which is
# also the point of the pin capacitance (as (slew index, load index)).
SUBSET_POINTS = ((0, 0), (0, 4), (4, 0), (4, 4))
SECOND_POINT = (2, 2)


@dataclass
class Measure:
    key: str
    kind: str               # delay, slew, level, charge, energy, current
    args: dict


@dataclass
class Unit:
    name: str
    cell: str
    stop: float             # ns
    sources: dict           # pin -> [(time ns, level 0 or 1)]
    load: float             # fF on every output
    measures: list = field(default_factory=list)
    tags: dict = field(default_factory=dict)
    step: float = STEP_NS[-1]


# ============================================================================
# Stimulus
# ============================================================================

class Sequence:
    """Piecewise-linear inputs built edge by edge."""

    def __init__(self, levels):
        self.levels = dict(levels)
        self.points = {pin: [(0.0, level)] for pin, level in levels.items()}
        self.time = LEAD_NS

    def edge(self, pin, level, transition=SIDE_TRANSITION_NS, at=None):
        start = self.time if at is None else at
        if self.levels[pin] == level:
            raise ArcError(f"{pin} is already at {level}")
        self.points[pin].append((start, self.levels[pin]))
        self.points[pin].append((start + ramp_ns(transition), level))
        self.levels[pin] = level
        return start

    def wait(self, span):
        self.time += span
        return self.time


def window_ns(kind, transition, load_index):
    return ramp_ns(transition) + LATENCY_NS[kind] + SETTLE_NS_PER_FF * LOADS_FF[load_index]


def direction(level):
    return "rise" if level else "fall"


def edge_measures(unit, tag, start, end, related, related_level, moves):
    """Delay, slew, levels and energy of one measured edge.

    moves lists (output, level before, level after) for each output; those
    that switch get a delay and a slew, every one gets its level checked.
    """
    measures = unit.measures
    unit.tags.setdefault("levels", {})[tag] = {
        output: (before, after) for output, before, after in moves}
    for output, before, after in moves:
        measures.append(Measure(f"{tag}.{output}.before", "level", {"pin": output, "at": start}))
        measures.append(Measure(f"{tag}.{output}.after", "level", {"pin": output, "at": end}))
        if before == after:
            continue
        measures.append(Measure(f"{tag}.{output}.delay", "delay", {
            "trig": related, "trig_edge": direction(related_level),
            "targ": output, "targ_edge": direction(after), "from": start}))
        measures.append(Measure(f"{tag}.{output}.slew", "slew", {
            "pin": output, "edge": direction(after), "from": start}))
    measures.append(Measure(f"{tag}.energy", "energy", {"from": start, "to": end}))
    measures.append(Measure(f"{tag}.static", "current", {"from": end - STATIC_SPAN_NS, "to": end}))
    measures.append(Measure(f"{tag}.charge", "charge", {"pin": related, "from": start, "to": end}))


# ============================================================================
# Logic cells
# ============================================================================

def logic_units(model):
    functions = {output: Function(text, model.inputs) for output, text in model.function.items()}
    loads = loads_ff(model.drive)
    units = []
    for arc in model.arcs:
        for state_index, state in enumerate(arc.states):
            side = dict(state)
            for slew_index, transition in enumerate(TRANSITIONS_NS):
                for load_index, load in enumerate(loads):
                    name = f"{arc.key}.s{state_index}.t{slew_index}.l{load_index}"
                    sequence = Sequence({**side, arc.related: 0})
                    unit = Unit(name, model.name, 0.0, {}, load, tags={
                        "arc": arc.key, "state": state_index, "side": dict(side),
                        "slew": slew_index, "load": load_index}, step=STEP_NS[load_index])
                    window = window_ns("logic", transition, load_index)
                    for edge, level in (("first", 1), ("second", 0)):
                        before = {output: function({**side, arc.related: 1 - level})
                                  for output, function in functions.items()}
                        start = sequence.edge(arc.related, level, transition)
                        end = sequence.wait(window)
                        after = {output: function({**side, arc.related: level})
                                 for output, function in functions.items()}
                        moves = [(output, before[output], after[output]) for output in model.outputs]
                        edge_measures(unit, edge, start, end, arc.related, level, moves)
                    unit.sources = sequence.points
                    unit.stop = sequence.time + TAIL_NS
                    units.append(unit)
    return units


# ============================================================================
# Flip-flops
# ============================================================================

def flop_outputs(levels, stored):
    q, q_n = flop_levels(levels.get("SET_B", 1), levels.get("RESET_B", 1), stored)
    return {"Q": q, "Q_N": q_n}


def flop_start(model, levels, stored):
    """A sequence whose inputs hold levels, with the stored bit set.

    The bit is forced from time 0 by the asynchronous input that gives it, so
    the initial operating point already holds it, and released at the lead.
    A bit of None is forced by the levels themselves.
    """
    if stored is None:
        return Sequence(levels)
    force = "RESET_B" if stored == 0 else "SET_B"
    if force not in model.inputs:
        raise ArcError(f"{model.name}: no asynchronous input sets the bit to {stored}")
    if not levels[force]:
        return Sequence(levels)
    sequence = Sequence({**levels, force: 0})
    sequence.edge(force, 1)
    sequence.wait(RELEASE_NS)
    return sequence


def flop_units(model):
    loads = loads_ff(model.drive)
    pins = {pin: 1 for pin in model.inputs if pin in ("SET_B", "RESET_B")}
    units = []

    # Clock to Q: Q rises at the first CLK edge and falls at the second
    for slew_index, transition in enumerate(TRANSITIONS_NS):
        for load_index, load in enumerate(loads):
            name = f"CLK.t{slew_index}.l{load_index}"
            unit = Unit(name, model.name, 0.0, {}, load, tags={
                "arc": "CLK", "slew": slew_index, "load": load_index}, step=STEP_NS[load_index])
            window = window_ns("flop", transition, load_index)
            sequence = flop_start(model, {"CLK": 0, "D": 1, **pins}, 0)
            for edge, data in (("first", 1), ("second", 0)):
                if edge == "second":
                    sequence.edge("D", 0)
                    sequence.wait(0.2)
                    sequence.edge("CLK", 0)
                    sequence.wait(RELEASE_NS)
                before = flop_outputs(pins, 1 - data)
                start = sequence.edge("CLK", 1, transition)
                end = sequence.wait(window)
                after = flop_outputs(pins, data)
                moves = [(output, before[output], after[output]) for output in model.outputs]
                edge_measures(unit, edge, start, end, "CLK", 1, moves)
            unit.sources = sequence.points
            unit.stop = sequence.time + TAIL_NS
            units.append(unit)

    # Asserting edges of SET_B and RESET_B in every side state
    for pin in ("SET_B", "RESET_B"):
        if pin not in model.inputs:
            continue
        # The other asynchronous input, asserted, forces the bit, so both
        # bits of such a state are one unit.
        other = "RESET_B" if pin == "SET_B" else "SET_B"
        found = {}
        for arc in model.arcs:
            if arc.related == pin:
                for state in arc.states:
                    side = dict(state)
                    if not side.get(other, 1):
                        side["stored"] = None
                    found.setdefault(tuple(sorted(side.items())), side)
        states = list(found.values())
        for state_index, side in enumerate(states):
            for slew_index, transition in enumerate(TRANSITIONS_NS):
                for load_index, load in enumerate(loads):
                    name = f"{pin}.s{state_index}.t{slew_index}.l{load_index}"
                    unit = Unit(name, model.name, 0.0, {}, load, tags={
                        "arc": pin, "state": state_index, "side": dict(side),
                        "slew": slew_index, "load": load_index}, step=STEP_NS[load_index])
                    levels = {**pins, **{key: value for key, value in side.items()
                                         if key != "stored"}}
                    stored = side["stored"]
                    sequence = flop_start(model, levels, stored)
                    before = flop_outputs(levels, 0 if stored is None else stored)
                    start = sequence.edge(pin, 0, transition)
                    end = sequence.wait(window_ns("flop", transition, load_index))
                    after = flop_outputs({**levels, pin: 0}, 0 if stored is None else stored)
                    moves = [(output, before[output], after[output]) for output in model.outputs]
                    edge_measures(unit, "assert", start, end, pin, 0, moves)
                    unit.sources = sequence.points
                    unit.stop = sequence.time + TAIL_NS
                    units.append(unit)

    units.extend(flop_pin_units(model, pins))
    return units


def flop_pin_units(model, pins):
    """Input edges that move no output, for pin energy and capacitance.

    D is high whenever SET_B or RESET_B is asserted against it would make the
    keeper fight T1, so the asynchronous pins are stepped with D agreeing.
    """
    units = []
    for slew_index, transition in enumerate(TRANSITIONS_NS):
        unit = Unit(f"pins.t{slew_index}", model.name, 0.0, {}, loads_ff(model.drive)[0],
                    tags={"arc": "pins", "slew": slew_index}, step=STEP_NS[0])
        sequence = flop_start(model, {"CLK": 0, "D": 0, **pins}, 0)
        window = ramp_ns(transition) + PIN_WINDOW_NS
        steps = [("clk_rise", "CLK", 1), ("clk_fall", "CLK", 0),
                 ("d_rise_clk_low", "D", 1), ("d_fall_clk_low", "D", 0),
                 ("clk_rise_hold", "CLK", 1),
                 ("d_rise_clk_high", "D", 1), ("d_fall_clk_high", "D", 0),
                 ("clk_fall_hold", "CLK", 0)]
        if "RESET_B" in pins:
            steps += [("reset_fall", "RESET_B", 0), ("reset_rise", "RESET_B", 1)]
        held = {"Q": 0, "Q_N": 1}
        for tag, pin, level in steps:
            start = sequence.edge(pin, level, transition)
            end = sequence.wait(window)
            edge_measures(unit, tag, start, end, pin, level,
                          [(output, held[output], held[output]) for output in model.outputs])
        if "SET_B" in pins:
            sequence.edge("D", 1)
            sequence.wait(RELEASE_NS)
            sequence.edge("SET_B", 0)
            sequence.wait(RELEASE_NS)
            sequence.edge("SET_B", 1)
            sequence.wait(RELEASE_NS)
            held = {"Q": 1, "Q_N": 0}
            for tag, pin, level in (("set_fall", "SET_B", 0), ("set_rise", "SET_B", 1),
                                    ("clk_rise_one", "CLK", 1), ("clk_fall_one", "CLK", 0)):
                start = sequence.edge(pin, level, transition)
                end = sequence.wait(window)
                edge_measures(unit, tag, start, end, pin, level,
                              [(output, held[output], held[output]) for output in model.outputs])
        unit.sources = sequence.points
        unit.stop = sequence.time + TAIL_NS
        units.append(unit)
    return units


# ============================================================================
# Side states
# ============================================================================

def side_groups(units):
    """States of each group of units that runs in several side states.

    A group is a unit's arc tag: the toggled pin of a flop, whose units serve
    both outputs, or the arc key of a logic cell.
    """
    groups = {}
    for unit in units:
        if "state" in unit.tags:
            groups.setdefault(unit.tags["arc"], set()).add(unit.tags["state"])
    return {group: sorted(states) for group, states in groups.items() if len(states) > 1}


def probe_point(unit):
    return (unit.tags["slew"], unit.tags["load"]) in SUBSET_POINTS + (SECOND_POINT,)


def first_units(units):
    """The units that run before the side states are chosen, and the rest.

    The first are every unit of a group with one state, and every state of a
    group with several at the subset points and the second point.
    """
    groups = side_groups(units)
    first, rest = [], []
    for unit in units:
        if unit.tags["arc"] in groups and not probe_point(unit):
            rest.append(unit)
        else:
            first.append(unit)
    return first, rest


def chosen_units(rest, chosen):
    """The units of the rest whose state was chosen for their group."""
    return [unit for unit in rest if unit.tags["state"] in chosen.get(unit.tags["arc"], ())]


def cell_units(model):
    if model.kind == "logic":
        return logic_units(model)
    if model.kind == "flop":
        return flop_units(model)
    return []
