# ----------------------------------------------------------------------------
# deck.py  ngspice decks of the characterisation
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from poise.characterise.arcs import ArcError, flop_nodes
from poise.characterise.grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW
from poise.netlist import TEMPLATES

# The kit's ngspice set-up, copied beside each deck as .spiceinit
SPINIT = "sky130A/libs.tech/ngspice/spinit"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"


def pdk_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ArcError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        raise ArcError(f"{path}: no such file in the kit")
    return path


def ns(value):
    return f"{value:.9g}n"


def node(pin):
    return {"VGND": "0", "VPWR": "vpwr"}.get(pin, pin.lower())


# ============================================================================
# Measurements
# ============================================================================

def meas_line(vector, measure, vdd):
    args = measure.args
    if measure.kind == "delay":
        level = DELAY_THRESHOLD * vdd
        return (f"meas tran {vector} trig v({node(args['trig'])}) val={level:.6g} "
                f"td={ns(args['from'])} {args['trig_edge']}=1 "
                f"targ v({node(args['targ'])}) val={level:.6g} "
                f"td={ns(args['from'])} {args['targ_edge']}=1")
    if measure.kind == "slew":
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        first, last = (low, high) if args["edge"] == "rise" else (high, low)
        pin = node(args["pin"])
        return (f"meas tran {vector} trig v({pin}) val={first:.6g} td={ns(args['from'])} "
                f"{args['edge']}=1 targ v({pin}) val={last:.6g} td={ns(args['from'])} "
                f"{args['edge']}=1")
    if measure.kind == "level":
        return f"meas tran {vector} find v({node(args['pin'])}) at={ns(args['at'])}"
    if measure.kind == "charge":
        return (f"meas tran {vector} integ i(v{node(args['pin'])}) "
                f"from={ns(args['from'])} to={ns(args['to'])}")
    if measure.kind == "energy":
        return f"meas tran {vector} integ i(vvpwr) from={ns(args['from'])} to={ns(args['to'])}"
    if measure.kind == "current":
        return f"meas tran {vector} avg i(vvpwr) from={ns(args['from'])} to={ns(args['to'])}"
    raise ArcError(f"unknown measurement kind {measure.kind!r}")


def unit_lines(unit, vdd):
    lines = []
    for index, measure in enumerate(unit.measures):
        lines.append(meas_line(f"m{index}", measure, vdd))
    for index, measure in enumerate(unit.measures):
        lines.append(f'echo "poise {unit.name} {measure.key} $&m{index}"')
    return lines


def pwl(points, vdd):
    return " ".join(f"{ns(time)} {level * vdd:.6g}" for time, level in points)


# ============================================================================
# Decks
# ============================================================================

def transient_deck(model, ports, corner, netlist, units, part, deck):
    lines = {unit.name: unit_lines(unit, corner.vdd) for unit in units}
    template = TEMPLATES.get_template("char/transient.sp.j2")
    return template.render(
        cell=model.name, corner=corner, part=part, deck=deck, models=pdk_file(MODELS),
        netlist=netlist, ports=[node(port) for port in ports],
        inputs=model.inputs, outputs=model.outputs, units=units, lines=lines,
        pwl=lambda points: pwl(points, corner.vdd), ns=ns)


def leakage_deck(corner, cells, netlists, deck):
    """One instance of each leakage state of each cell, on its own supply.

    cells lists (model, ports) pairs, and netlists their extracted netlists.
    A flop's latch nodes get the state's levels as guesses, so the solver
    settles in the bit that the state names.
    """
    states = []
    for model, ports in cells:
        for number, state in enumerate(model.leakage):
            index = len(states)
            levels = dict(state.levels)
            nodes, shown = [], []
            for port in ports:
                if port == "VGND":
                    nodes.append("0")
                elif port == "VPWR":
                    nodes.append(f"vp{index}")
                elif port in levels:
                    nodes.append("vhi" if levels[port] else "0")
                else:
                    nodes.append(f"{port.lower()}_{index}")
                    shown.append((port, f"{port.lower()}_{index}"))
            nodeset = []
            if model.kind == "flop":
                for net, level in flop_nodes(levels, state.stored).items():
                    nodeset.append(f"v(x{index}.{net})={level * corner.vdd:.6g}")
            states.append({"name": f"{model.name}.leak{number}", "cell": model.name,
                           "nodes": nodes, "shown": shown, "nodeset": nodeset})
    template = TEMPLATES.get_template("char/leakage.sp.j2")
    text = template.render(corner=corner, deck=deck, models=pdk_file(MODELS),
                           netlists=netlists, states=states)
    return states, text
