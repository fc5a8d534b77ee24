# ----------------------------------------------------------------------------
# tables.py  Liberty tables from the measured figures
# ----------------------------------------------------------------------------

from poise.characterise.grid import (
    TRANSITIONS_NS, LOADS_FF, loads_ff, middle)
from poise.characterise.units import SECOND_POINT, SETTLED, SUBSET_POINTS, side_groups
from poise.rules import RuleError

# Pin capacitance is taken at the middle transition and load of the grid.
CAPACITANCE_SLEW = TRANSITIONS_NS.index(middle(TRANSITIONS_NS))
CAPACITANCE_LOAD = LOADS_FF.index(middle(LOADS_FF))

# Output levels that a leakage state must show, as a share of the supply
LEVEL_SHARE = 0.1


class TableError(RuleError):
    pass


# ============================================================================
# Picking a worst case
# ============================================================================

def slowest(candidates):
    """The candidate of the greatest delay; the first of equal ones.

    Each candidate is a dict with at least a 'delay'. An empty list fails,
    because a table point with no simulated state cannot be read as zero.
    """
    if not candidates:
        raise TableError("no side state moved the output")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > best["delay"]:
            best = candidate
    return best


# ============================================================================
# Edges of one unit
# ============================================================================

def check_levels(unit, figures, tag, outputs, vdd):
    """Each output sits at its rail before the edge and has settled after it."""
    for output, before, after in outputs:
        for key, level, share in (("before", before, LEVEL_SHARE), ("after", after, SETTLED)):
            value = figures[f"{tag}.{output}.{key}"]
            target = level * vdd
            if abs(value - target) > share * vdd:
                moment = "before the edge" if key == "before" else "when the window closes"
                raise TableError(f"{unit.cell} {unit.name} {tag}: {output} is at {value:.4g} V "
                                 f"{moment}, not within {share:.0%} of {target:.4g} V")


def edge_energy(unit, figures, tag, vdd):
    """Supply energy of an edge in pJ, less the static power of its window."""
    measure = next(m for m in unit.measures if m.key == f"{tag}.energy")
    span = measure.args["to"] - measure.args["from"]
    supplied = -vdd * figures[f"{tag}.energy"]
    static = -vdd * figures[f"{tag}.static"]
    return (supplied - static * span * 1e-9) * 1e12


def edge_charge(unit, figures, tag, rising, vdd):
    """Input capacitance in pF from the charge that the source delivered."""
    charge = figures[f"{tag}.charge"]
    capacitance = (-charge if rising else charge) / vdd
    if capacitance <= 0:
        raise TableError(f"{unit.cell} {unit.name} {tag}: the input took a charge of "
                         f"{charge:.4g} C against its edge")
    return capacitance * 1e12


def edge_results(unit, figures, tag, moves, vdd):
    """Delay, slew and internal energy of each output that the edge moved."""
    check_levels(unit, figures, tag, moves, vdd)
    switching = [(output, after) for output, before, after in moves if before != after]
    if not switching:
        raise TableError(f"{unit.cell} {unit.name} {tag}: no output moves")
    energy = edge_energy(unit, figures, tag, vdd)
    load = unit.load * 1e-3
    internal = (energy - 0.5 * load * vdd ** 2 * len(switching)) / len(switching)
    results = {}
    for output, after in switching:
        results[output] = {
            "edge": "rise" if after else "fall",
            "delay": figures[f"{tag}.{output}.delay"] * 1e9,
            "slew": figures[f"{tag}.{output}.slew"] * 1e9,
            "energy": internal,
        }
    return results


# ============================================================================
# Tables
# ============================================================================

def grid_tables(entries, drive):
    """Five by five tables from (slew index, load index, result) entries.

    Each grid point must be filled exactly once; a point past the grid fails.
    """
    loads = loads_ff(drive)
    size = (len(TRANSITIONS_NS), len(loads))
    tables = {key: [[None] * size[1] for _ in range(size[0])]
              for key in ("delay", "slew", "energy", "state")}
    for slew, load, result in entries:
        if not (0 <= slew < size[0] and 0 <= load < size[1]):
            raise TableError(f"table point ({slew}, {load}) lies past the {size[0]} by "
                             f"{size[1]} grid")
        if tables["delay"][slew][load] is not None:
            raise TableError(f"table point ({slew}, {load}) is filled twice")
        for key in tables:
            tables[key][slew][load] = result[key]
    for slew in range(size[0]):
        for load in range(size[1]):
            if tables["delay"][slew][load] is None:
                raise TableError(f"table point ({slew}, {load}) was not simulated")
    return tables


def reduce_arcs(model, units, figures, vdd, choices=None):
    """Per arc and output edge, the slowest side state at each grid point.

    Without choices every side state must run at every point. With the
    choices of choose_states, every state of a chosen arc must run at the
    subset and second points, and elsewhere the states chosen for its group.
    """
    expected = expected_states(model, units, choices) if choices is not None else {}
    candidates = {}
    for unit in units:
        tags = unit.tags
        if tags["arc"] == "pins":
            continue
        for tag, moves, related in unit_edges(model, unit):
            for output, result in edge_results(unit, figures[unit.name], tag, moves, vdd).items():
                key = (related, output, result["edge"], tags["slew"], tags["load"])
                candidates.setdefault(key, []).append({**result, "state": tags.get("state", 0)})

    arcs = []
    for arc in model.arcs:
        tables = {}
        for edge in arc.edges:
            # Every side state that moves the output at one point must do so
            # at every point, so a lost unit cannot leave the faster state.
            states = {candidate["state"] for (related, output, moved, _, _), found
                      in candidates.items() if (related, output, moved) ==
                      (arc.related, arc.output, edge) for candidate in found}
            entries = []
            for slew in range(len(TRANSITIONS_NS)):
                for load in range(len(LOADS_FF)):
                    key = (arc.related, arc.output, edge, slew, load)
                    if key not in candidates:
                        raise TableError(f"{model.name} {arc.key} {edge}: point ({slew}, {load}) "
                                         f"was not simulated")
                    found = sorted(candidate["state"] for candidate in candidates[key])
                    wanted = sorted(expected.get((arc.related, arc.output, edge, slew, load),
                                                 states))
                    if found != wanted:
                        raise TableError(f"{model.name} {arc.key} {edge}: point ({slew}, {load}) "
                                         f"has side states {found}, not {wanted}")
                    entries.append((slew, load, slowest(candidates[key])))
            tables[edge] = grid_tables(entries, model.drive)
        arcs.append({"related": arc.related, "output": arc.output,
                     "timing_type": arc.timing_type, "sense": arc.sense, "tables": tables})
    return arcs


# ============================================================================
# Side states
# ============================================================================

# Sums of delay over the subset points that lie within this of the greatest
# are equal, and the lowest state index among them is chosen.
TIE_NS = 1e-4


def side_text(side):
    """A side state as a Liberty-like condition, with the stored bit named."""
    words = []
    for pin, level in side.items():
        if pin == "stored":
            if level is not None:
                words.append(f"bit={level}")
        else:
            words.append(pin if level else f"!{pin}")
    return "&".join(words) if words else "(none)"


def arc_units(model, units, arc, edge):
    """Units of a group with several side states that make this arc's edge,
    by the levels that the cell's function gives them."""
    groups = side_groups(units)
    found = []
    for unit in units:
        if unit.tags["arc"] not in groups:
            continue
        for tag, moves, related in unit_edges(model, unit):
            if related != arc.related:
                continue
            for output, before, after in moves:
                if output == arc.output and before != after and \
                        ("rise" if after else "fall") == edge:
                    found.append((unit, tag, moves))
    return found


def choose_states(model, units, figures, vdd):
    """The slowest side state of every arc that runs in several.

    The slowest is the state of the greatest sum of delays over the subset
    points; a sum within TIE_NS of the greatest ties, and the lowest state
    index among the tied is chosen. Every state is also read at the second
    point. A state whose edge is missing or wrong at a point fails with the
    arc's and the state's names.
    """
    choices = []
    for arc in model.arcs:
        for edge in arc.edges:
            found = arc_units(model, units, arc, edge)
            if not found:
                continue
            name = f"{model.name} {arc.related} to {arc.output} {edge}"
            delays, sides, groups = {}, {}, set()
            for unit, tag, moves in found:
                state = unit.tags["state"]
                point = (unit.tags["slew"], unit.tags["load"])
                sides[state] = side_text(unit.tags.get("side", {}))
                groups.add(unit.tags["arc"])
                if unit.name not in figures:
                    continue
                try:
                    result = edge_results(unit, figures[unit.name], tag, moves, vdd)
                except (TableError, KeyError) as error:
                    raise TableError(f"{name}, side state {sides[state]}: no reading at table "
                                     f"point {point}: {error}") from None
                if arc.output not in result:
                    raise TableError(f"{name}, side state {sides[state]}: no {edge} of "
                                     f"{arc.output} at table point {point}")
                delays[state, point] = result[arc.output]["delay"]
            states = sorted(sides)
            for state in states:
                for point in SUBSET_POINTS + (SECOND_POINT,):
                    if (state, point) not in delays:
                        raise TableError(f"{name}, side state {sides[state]}: not run at table "
                                         f"point {point}")
            sums = {state: sum(delays[state, point] for point in SUBSET_POINTS)
                    for state in states}
            greatest = max(sums.values())
            tied = [state for state in states if greatest - sums[state] <= TIE_NS]
            chosen = tied[0]
            second = {state: delays[state, SECOND_POINT] for state in states}
            slowest_second = max(states, key=lambda state: (second[state], -state))
            choices.append({
                "related": arc.related, "output": arc.output, "edge": edge,
                "group": groups.pop(), "chosen": chosen, "side": sides[chosen],
                "tied": tied,
                "rule": (f"the lowest state index of {len(tied)} tied" if len(tied) > 1
                         else "the greatest sum"),
                "states": [{"state": state, "side": sides[state],
                            "subset_ns": [round(delays[state, point], 6)
                                          for point in SUBSET_POINTS],
                            "sum_ns": round(sums[state], 6),
                            "second_ns": round(second[state], 6)} for state in states],
                "second": {"point": list(SECOND_POINT), "chosen_ns": round(second[chosen], 6),
                           "slowest": slowest_second,
                           "slowest_ns": round(second[slowest_second], 6),
                           "spread_ns": round(max(second.values()) - min(second.values()), 6)},
            })
    return choices


def chosen_states(choices):
    """The states chosen for each group, over all its arcs."""
    chosen = {}
    for choice in choices:
        chosen.setdefault(choice["group"], set()).add(choice["chosen"])
    return {group: sorted(states) for group, states in chosen.items()}


def expected_states(model, units, choices):
    """The side states that each table point of a chosen arc must hold."""
    chosen = chosen_states(choices)
    expected = {}
    for choice in choices:
        states = [entry["state"] for entry in choice["states"]]
        kept = [state for state in chosen[choice["group"]] if state in states]
        for slew in range(len(TRANSITIONS_NS)):
            for load in range(len(LOADS_FF)):
                probe = (slew, load) in SUBSET_POINTS + (SECOND_POINT,)
                expected[choice["related"], choice["output"], choice["edge"], slew, load] = \
                    states if probe else kept
    return expected


def unit_edges(model, unit):
    """The measured edges of a unit, as (tag, moves, related pin)."""
    result = []
    for tag, levels in unit.tags["levels"].items():
        charge = next(m for m in unit.measures if m.key == f"{tag}.charge")
        moves = [(output, before, after) for output, (before, after) in levels.items()]
        result.append((tag, moves, charge.args["pin"]))
    return result


# ============================================================================
# Pins and leakage
# ============================================================================

# Edges of the flop's pin units that give each input's capacitance and
# energy, as (when, rising tags, falling tags). The energy is the mean over
# the tags, and the capacitance comes from the first of each.
FLOP_PIN_EDGES = {
    "CLK": [(None, ("clk_rise", "clk_rise_one"), ("clk_fall", "clk_fall_one"))],
    "D": [("!CLK", ("d_rise_clk_low",), ("d_fall_clk_low",)),
          ("CLK", ("d_rise_clk_high",), ("d_fall_clk_high",))],
    "SET_B": [(None, ("set_rise",), ("set_fall",))],
    "RESET_B": [(None, ("reset_rise",), ("reset_fall",))],
}


def quiet_energy(unit, figures, tag, vdd):
    """Energy of an input edge that moves no output."""
    levels = unit.tags["levels"][tag]
    check_levels(unit, figures, tag, [(output, *pair) for output, pair in levels.items()], vdd)
    return edge_energy(unit, figures, tag, vdd)


def reduce_pins(model, units, figures, vdd):
    """Capacitance of every input, and the flop's input energies."""
    pins = {}
    if model.kind == "logic":
        for pin in model.inputs:
            unit = next((unit for unit in units if unit.tags["arc"].startswith(f"{pin}_")
                         and unit.tags.get("state") == 0
                         and unit.tags["slew"] == CAPACITANCE_SLEW
                         and unit.tags["load"] == CAPACITANCE_LOAD), None)
            if unit is None:
                raise TableError(f"{model.name}: no unit gives the capacitance of {pin}")
            pins[pin] = {
                "rise_capacitance": edge_charge(unit, figures[unit.name], "first", True, vdd),
                "fall_capacitance": edge_charge(unit, figures[unit.name], "second", False, vdd),
                "power": [],
            }
        return pins

    by_slew = {unit.tags["slew"]: unit for unit in units if unit.tags["arc"] == "pins"}
    if sorted(by_slew) != list(range(len(TRANSITIONS_NS))):
        raise TableError(f"{model.name}: the pin units do not cover every transition")
    for pin in model.inputs:
        edges = FLOP_PIN_EDGES[pin]
        unit = by_slew[CAPACITANCE_SLEW]
        _, rising, falling = edges[0]
        pins[pin] = {
            "rise_capacitance": edge_charge(unit, figures[unit.name], rising[0], True, vdd),
            "fall_capacitance": edge_charge(unit, figures[unit.name], falling[0], False, vdd),
            "power": [],
        }

        def mean_energy(slew, tags):
            unit = by_slew[slew]
            values = [quiet_energy(unit, figures[unit.name], tag, vdd) for tag in tags]
            return sum(values) / len(values)

        for when, rising, falling in edges:
            pins[pin]["power"].append({
                "when": when,
                "rise": [mean_energy(slew, rising) for slew in range(len(TRANSITIONS_NS))],
                "fall": [mean_energy(slew, falling) for slew in range(len(TRANSITIONS_NS))],
            })
    return pins


def reduce_leakage(model, states, figures, vdd):
    """Leakage power of every state in nW, with the outputs it must show."""
    leakage = []
    for number, state in enumerate(model.leakage):
        name = f"{model.name}.leak{number}"
        values = figures[name]
        for pin, level in state.outputs:
            if abs(values[pin] - level * vdd) > LEVEL_SHARE * vdd:
                raise TableError(f"{model.name} leakage state {state.when}: {pin} settled at "
                                 f"{values[pin]:.4g} V")
        leakage.append({"when": state.when, "power": values["power"] * 1e9,
                        "fight": state.fight})
    return leakage
