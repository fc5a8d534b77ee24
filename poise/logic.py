# ----------------------------------------------------------------------------
# logic.py  Logic cells from their CDL through placer and router
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from poise.devices import Rect, diffusion_run
from poise.layout import SUPPLIES, Label, add_wells, new_cell
from poise.netlist import parse_cdl, render_cdl
from poise.placer import (RAILS, PlaceError, finger_count, find_stages, input_order,
                          orientations, place)
from poise.router import (GateLine, RouteError, column_x, draw_channel, frame_for,
                          highest_n_top, plan_channel)
from poise.rules import GRID_NM

# Tracks tried above the channel minimum before the search gives up.
TRACK_LIMIT = 16


@dataclass(frozen=True)
class Choice:
    placement: object
    plan: object
    frame: object
    score: tuple


# ============================================================================
# Row limits
# ============================================================================

def n_bottom(rules):
    """Lowest N diffusion edge: a signal strap's li1 keeps li.3 from the VGND rail li1."""
    rule = rules.rule
    return rules.rails["li1_width"] // 2 + rule["li.3"] + rule["li.5"] - rule["licon.5c"]


def p_top(rules):
    return rules.row["height"] - n_bottom(rules)


# ============================================================================
# Runs and gate lines
# ============================================================================

def draw_runs(rules, placement, frame=None):
    """Diffusion runs at their columns, top of N and bottom of P on the channel edges."""
    devices = []
    for run in placement.runs:
        x0 = column_x(rules, run.column) - rules.rule["licon.1"] // 2 - rules.rule["licon.5a"]
        if frame is None:
            y0 = 0
        elif run.kind == "nfet":
            y0 = frame.n_top - run.width
        else:
            y0 = frame.p_bottom
        device = diffusion_run(rules, run.kind, run.width, list(run.items), x0, y0,
                               column=rules.row["site_width"])
        devices.append(device)
    return devices


def gate_lines(rules, devices):
    """Gate poly entering the channel; an nfet and pfet gate at one x share a line."""
    lines = {}
    for device in devices:
        for x, net, length, name in device.gates:
            key = (x - length // 2, x + length // 2)
            if key in lines and lines[key][0] != net:
                raise RouteError(f"{name}: gates of {lines[key][0]} and {net} meet at "
                                 f"x = {x / 1000:g} um; a split gate needs a second contact "
                                 f"level")
            rows = lines.get(key, (net, frozenset()))[1] | {device.kind}
            lines[key] = (net, rows)
    return [GateLine(x0, x1, net, frozenset(rows)) for (x0, x1), (net, rows) in sorted(lines.items())]


# ============================================================================
# Search
# ============================================================================

def search(rules, name, stages, inputs):
    """The placement and channel of fewest columns, then fewest tracks.

    The N diffusion top is tried at every grid step. At each, the channel is
    taken one track taller until the route fits it, and the finger widths
    follow from the rows that the channel leaves. Among equal cells the one
    whose N and P rows keep the most even room to the rails is taken.
    """
    low_n, high_p = n_bottom(rules), p_top(rules)
    min_w = rules.devices["min_w"]
    highest = min(highest_n_top(rules),
                  rules.wells["nwell_bottom"] - rules.rule["difftap.9"])
    plans = {}
    best = None
    errors = []

    for n_top in range(highest, low_n + min_w - 1, -GRID_NM):
        for tracks in range(TRACK_LIMIT + 1):
            frame = frame_for(rules, n_top, tracks)
            max_n, max_p = n_top - low_n, high_p - frame.p_bottom
            if max_p < min_w:
                break
            try:
                fingers = tuple(finger_count(rules, stage, max_n, max_p) for stage in stages)
            except PlaceError as error:
                errors.append(str(error))
                break
            fitted = None
            for flips in orientations(stages, fingers):
                key = (fingers, flips)
                if key not in plans:
                    placement = place(rules, stages, inputs, fingers, flips)
                    lines = gate_lines(rules, draw_runs(rules, placement))
                    try:
                        plans[key] = (placement, lines, plan_channel(rules, placement, lines))
                    except RouteError as error:
                        plans[key] = (placement, lines, error)
                placement, lines, plan = plans[key]
                if isinstance(plan, RouteError):
                    errors.append(str(plan))
                    continue
                if plan.count > tracks:
                    continue
                used = frame_for(rules, n_top, plan.count)
                widest_n = max(run.width for run in placement.runs if run.kind == "nfet")
                widest_p = max(run.width for run in placement.runs if run.kind == "pfet")
                room = ((n_top - low_n) - widest_n, (high_p - used.p_bottom) - widest_p)
                score = (placement.width, plan.count, abs(room[0] - room[1]), n_top)
                if fitted is None or score < fitted.score:
                    fitted = Choice(placement, plan, used, score)
            if fitted is not None:
                if best is None or fitted.score < best.score:
                    best = fitted
                break

    if best is None:
        reason = errors[-1] if errors else "no finger width fits both rows"
        raise RouteError(f"{name}: the channel cannot hold this netlist ({reason})")
    return best


# ============================================================================
# Cell
# ============================================================================

def ports_and_directions(params, subcircuit):
    ports = list(params["ports"])
    if list(subcircuit.ports) != ports:
        raise PlaceError(f"{params['name']}: the CDL ports {' '.join(subcircuit.ports)} differ "
                         f"from the parameter ports {' '.join(ports)}")
    outputs = list(params["function"])
    for port in outputs:
        if port not in ports or port in SUPPLIES:
            raise PlaceError(f"{params['name']}: function names {port}, which is not an output port")
    for supply in SUPPLIES:
        if supply not in ports:
            raise PlaceError(f"{params['name']}: no {supply} port")
    inputs = [port for port in ports if port not in SUPPLIES and port not in outputs]
    return inputs, outputs


def build_logic(rules, params):
    subcircuit = parse_cdl(render_cdl(params, rules))
    if subcircuit.name != params["name"]:
        raise PlaceError(f"{params['name']}: the CDL defines {subcircuit.name}")
    inputs, outputs = ports_and_directions(params, subcircuit)
    stages = find_stages(rules, subcircuit)
    for port in inputs:
        if port not in {stage.gate for stage in stages}:
            raise PlaceError(f"{params['name']}: input {port} drives no gate")
    choice = search(rules, params["name"], stages, input_order(stages, inputs))
    placement, plan, frame = choice.placement, choice.plan, choice.frame

    cell = new_cell(rules, params["name"], placement.width, params["ports"])
    add_wells(rules, cell)
    cell.directions = {**{port: "INPUT" for port in inputs},
                       **{port: "OUTPUT" for port in outputs}}

    # diffusion runs, with rail straps carried to their rails
    devices = draw_runs(rules, placement, frame)
    straps = {}
    for device in devices:
        for rect in device.shapes:
            if rect.layer != "li1":
                cell.add([rect])
                continue
            column = (rect.x0 + rect.x1) // 2 // rules.row["site_width"]
            if rect.net in RAILS:
                if device.kind == "nfet":
                    cell.add([Rect("li1", rect.x0, 0, rect.x1, rect.y1, rect.net)])
                else:
                    cell.add([Rect("li1", rect.x0, rect.y0, rect.x1, cell.height, rect.net)])
            else:
                straps[(device.kind, column)] = rect

    lines = gate_lines(rules, devices)
    cell.add(draw_channel(rules, plan, placement, lines, frame, straps))
    cell.shapes = list(dict.fromkeys(cell.shapes))
    add_pins(rules, cell, inputs + outputs)
    cell.channel = (frame.n_top, frame.p_bottom)
    cell.tracks = plan.count
    return cell


def add_pins(rules, cell, signals):
    """Every li1 shape of a signal port is its pin; the label sits on the tallest."""
    for port in signals:
        shapes = [rect for rect in cell.shapes if rect.layer == "li1" and rect.net == port]
        if not shapes:
            raise RouteError(f"{cell.name}: port {port} has no li1")
        cell.pins[port] = [Rect("li1_pin", rect.x0, rect.y0, rect.x1, rect.y1, port)
                           for rect in shapes]
        tallest = max(shapes, key=lambda rect: (rect.height, -rect.x0))
        x = (tallest.x0 + tallest.x1) // 2
        y = (tallest.y0 + tallest.y1) // 2
        cell.labels.append(Label("li1_label", port, x - x % GRID_NM, y - y % GRID_NM))
