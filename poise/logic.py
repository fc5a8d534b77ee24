# ----------------------------------------------------------------------------
# logic.py  Logic cells from their CDL through placer and router
# ----------------------------------------------------------------------------

import hashlib
import json
import time
from dataclasses import dataclass, replace
from pathlib import Path

from poise.devices import Rect, check_run, diffusion_run, side_clearance
from poise.layout import SUPPLIES, Label, add_wells, new_cell
from poise.netlist import parse_cdl, render_cdl
from poise.placer import (RAILS, PlaceError, RoomError, find_stages, find_units, finger_count,
                          input_order, orientation_count, orientations, place, place_rows,
                          place_units)
from poise.router import (GateLine, HeadError, RouteError, check_heads, check_split, column_x,
                          draw_channel, frame_for, highest_n_top, implant_holes, plan_channel)
from poise.rules import GRID_NM, RuleError

# Tracks tried above the channel minimum before the search gives up.
TRACK_LIMIT = 16

# Passes of single-unit orientation changes in the arrangement of a general netlist.
ARRANGE_PASSES = 3

# Extra empty columns that one junction may take for gate contacts.
GAP_LIMIT = 2

# Unit orders routed for each finger set, the netlist order among them. Each
# order costs one arrangement, so the bound sets the flop's build time.
ORDER_LIMIT = 8

# Unit orders arranged again with each row placed on its own. Such an
# arrangement tries twice the orientations of a shared one.
ROW_ORDER_LIMIT = 2


# Modules whose code decides a placement; a placed cell is read back only
# where none of them has changed.
PLACING = ("devices", "logic", "placer", "router", "rules")


@dataclass(frozen=True)
class Choice:
    placement: object
    plan: object
    frame: object
    score: tuple
    top: bool = False     # contacts below the P row were allowed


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
        if run.items[0].outer:
            x0 = side_clearance(rules)
        if frame is None:
            y0 = 0
        elif run.kind == "nfet":
            y0 = frame.n_top - run.width
        else:
            y0 = frame.p_bottom
        device = diffusion_run(rules, run.kind, run.width, list(run.items), x0, y0,
                               column=rules.row["site_width"])
        check_run(rules, device)
        devices.append(device)
    return devices


def check_sides(rules, devices, width):
    """Stop on diffusion closer to a cell side than half of difftap.3.

    A flipped twin or any other row cell may abut on either side, so each
    cell keeps its own half of the spacing.
    """
    least = side_clearance(rules)
    for device in devices:
        for gap, side in ((device.x0, "left"), (width - device.x1, "right")):
            if gap < least:
                raise PlaceError(f"the {device.kind} diffusion at x = {device.x0 / 1000:g} to "
                                 f"{device.x1 / 1000:g} um lies {gap / 1000:g} um from the "
                                 f"{side} side, under half of difftap.3 "
                                 f"({least / 1000:g} um)")


def gate_lines(rules, devices):
    """Gate poly entering the channel; an nfet and pfet gate at one x share a line.

    Gates of one net may differ in length between the rows, as in a NAND
    whose N and P devices of one input differ, and then keep a line each.
    An N gate and a P gate of different nets at one x form a split column:
    each keeps a line of its own row, cut in the channel.
    """
    lines = {}
    for device in devices:
        for x, net, length, name in device.gates:
            key = (x - length // 2, x + length // 2, net)
            lines[key] = lines.get(key, frozenset()) | {device.kind}
    found = [GateLine(x0, x1, net, rows) for (x0, x1, net), rows in sorted(lines.items())]
    for index, line in enumerate(found):
        for other in found[index + 1:]:
            if other.x0 >= line.x1:
                break
            if other.net != line.net and line.rows & other.rows:
                raise RouteError(f"gates of {line.net} and {other.net} overlap at "
                                 f"x = {other.x0 / 1000:g} um")
    return found


def check_crossings(rules, devices):
    """Stop on a gate that must cross the channel and finds another net's gate across it.

    A gate in the middle of a run, with a signal strip on each side that is
    itself inside the run, can be contacted neither over itself nor beside
    it in its own row, because the strips' li1 passes that contact level.
    Its poly must cross the channel, so the other row may hold only a gate
    of the same net at its place, or none.
    """
    spacing = rules.rule["poly.2"]
    gates = {"nfet": [], "pfet": []}
    for device in devices:
        for gate in device.gates:
            gates[device.kind].append(gate)
    for device in devices:
        strips = device.strips
        other = "pfet" if device.kind == "nfet" else "nfet"
        for index, (x, net, length, name) in enumerate(device.gates):
            beside = (strips[index], strips[index + 1])
            inner = 0 < index and index + 2 < len(strips)
            if not inner or not all(strip[2] and strip[1] not in RAILS for strip in beside):
                continue
            for across, across_net, across_length, across_name in gates[other]:
                reach = (length + across_length) // 2 + spacing
                if across_net != net and abs(across - x) < reach:
                    raise RouteError(f"{name or net} ({net}) lies between the signal strips "
                                     f"{beside[0][1]} and {beside[1][1]} inside its run, so its "
                                     f"poly must cross the channel, and {across_name or across_net} "
                                     f"({across_net}) stands across it at x = {across / 1000:g} um")


# ============================================================================
# Search
# ============================================================================

def signal_diffusion(placement):
    """Finger width summed over the contacted strips of signal nets, in nm."""
    return sum(run.width for run in placement.runs for strip in run.items[0::2]
               if strip.contacted and strip.net not in RAILS)


def search(rules, name, candidates, levels=(False,), every_track=False):
    """The placement and channel of fewest columns, then fewest tracks.

    The N diffusion top is tried at every grid step. At each, the channel is
    taken one track taller until the route fits it, and the finger widths
    follow from the rows that the channel leaves. With every_track set the
    channel grows on until no finger fits, so that a narrower placement
    that needs more tracks is scored too. candidates(max_n, max_p,
    top) gives the routed placements for those rows, with gate contacts
    below the P row as well where top is set. The levels are tried in order
    and a later one only where no frame holds an earlier one. Among equal
    cells the one with the least diffusion on its signal strips is taken,
    as it loads its outputs least, and then the one whose N and P rows keep
    the most even room to the rails.

    A failed search names the last failure of a frame whose rows held the
    fingers, and only where there is none the last row too narrow for them,
    because the frames are tried from the tallest N row down.
    """
    low_n, high_p = n_bottom(rules), p_top(rules)
    min_w = rules.devices["min_w"]
    highest = min(highest_n_top(rules),
                  rules.wells["nwell_bottom"] - rules.rule["difftap.9"])
    best = None
    errors = []
    narrow = []

    for top in levels:
        if best is not None:
            break
        for n_top in range(highest, low_n + min_w - 1, -GRID_NM):
            for tracks in range(TRACK_LIMIT + 1):
                frame = frame_for(rules, n_top, tracks, top)
                max_n, max_p = n_top - low_n, high_p - frame.p_bottom
                if max_p < min_w:
                    break
                try:
                    found = candidates(max_n, max_p, top)
                except RoomError as error:
                    narrow.append(str(error))
                    break
                except PlaceError as error:
                    errors.append(str(error))
                    break
                fitted = None
                for result in found:
                    if isinstance(result, RuleError):
                        errors.append(str(result))
                        continue
                    placement, lines, plan = result
                    if plan.count > tracks:
                        continue
                    used = frame_for(rules, n_top, plan.count, bool(plan.top_heads))
                    try:
                        check_split(rules, lines, used)
                    except RouteError as error:
                        errors.append(str(error))
                        continue
                    widest_n = max(run.width for run in placement.runs if run.kind == "nfet")
                    widest_p = max(run.width for run in placement.runs if run.kind == "pfet")
                    room = ((n_top - low_n) - widest_n, (high_p - used.p_bottom) - widest_p)
                    score = (placement.width, plan.count, signal_diffusion(placement),
                             abs(room[0] - room[1]), n_top)
                    if fitted is None or score < fitted.score:
                        fitted = Choice(placement, plan, used, score, top)
                if fitted is not None and (best is None or fitted.score < best.score):
                    best = fitted
                if fitted is not None and not every_track:
                    break

    if best is None:
        reason = (errors or narrow or ["no finger width fits both rows"])[-1]
        raise RouteError(f"{name}: the channel cannot hold this netlist ({reason})")
    return best


def search_stages(rules, name, stages, inputs, outer=False, tally=None):
    """Inverting stages alone: every flip set of the odd-fingered stages is routed.

    With outer set, each flip set is also placed with outer straps, and the
    narrower placement wins as usual. tally counts the placements routed.
    """
    plans = {}
    tally = {} if tally is None else tally

    def candidates(max_n, max_p, top):
        fingers = tuple(finger_count(rules, stage, max_n, max_p) for stage in stages)
        found = []
        for flips in orientations(stages, fingers):
            for straps in ((False, True) if outer else (False,)):
                key = (fingers, flips, straps)
                if key not in plans:
                    tally["arrangements"] = tally.get("arrangements", 0) + 1
                    tally["routed"] = tally.get("routed", 0) + 1
                    placement = place(rules, stages, inputs, fingers, flips, straps)
                    devices = draw_runs(rules, placement)
                    lines = gate_lines(rules, devices)
                    try:
                        check_sides(rules, devices, placement.width * rules.row["site_width"])
                        plans[key] = (placement, lines, plan_channel(rules, placement, lines))
                    except RuleError as error:
                        plans[key] = error
                found.append(plans[key])
        return found

    return search(rules, name, candidates)


# ============================================================================
# Search over units
# ============================================================================

def device_fingers(rules, device, room):
    """The fewest equal fingers of one device whose width fits the row and lies on the grid."""
    least = max(-(-device.width // room), 1)
    for fingers in range(least, device.width // rules.devices["min_w"] + 1):
        width = device.width / fingers
        if width % GRID_NM == 0 and width >= rules.devices["min_w"]:
            return fingers
    raise RoomError(f"{device.name}: no finger count from {least} fits "
                    f"{room / 1000:g} um on the {GRID_NM} nm grid")


def unit_fingers(rules, units, max_n, max_p):
    """N and P finger counts of each unit: stages and pass gates split each row as it
    allows, the series nfets of a stack and the devices of a tie stay whole."""
    counts = []
    for unit in units:
        rooms = [max_n if device.model == rules.devices["nfet"] else max_p
                 for device in unit.devices]
        if unit.kind == "stack":
            # The series nfets stay one finger each; the parallel pfets share
            # one finger count, since their strips alternate.
            near, far, first, second = unit.devices
            for device in (near, far):
                if device.width > max_n:
                    raise RoomError(f"{device.name}: W {device.width / 1000:g} um exceeds the "
                                    f"row's {max_n / 1000:g} um, and a series nfet is one finger")
            if first.width != second.width:
                raise PlaceError(f"{first.name}, {second.name}: the parallel pfets of a stack "
                                 "must have one width")
            counts.append((1, device_fingers(rules, first, max_p)))
            continue
        if unit.kind == "tie":
            for device, room in zip(unit.devices, rooms):
                if device.width > room:
                    raise RoomError(f"{device.name}: W {device.width / 1000:g} um exceeds the "
                                    f"row's {room / 1000:g} um, and a tie device is one finger")
            counts.append((1, 1))
            continue
        found = {device.model: device_fingers(rules, device, room)
                 for device, room in zip(unit.devices, rooms)}
        counts.append((found[rules.devices["nfet"]], found[rules.devices["pfet"]]))
    return tuple(counts)


def route_units(rules, units, inputs, fingers, orientation, limit=GAP_LIMIT, top=False,
                rows=False, outer=False):
    """Placement, gate lines and channel plan, with a break column added where a head lacks room.

    A gate group with no column for its contact gets an extra empty column
    after its unit, then before it, up to limit at each junction; a group
    that still has none fails. With rows set, each row is placed on its own,
    and otherwise outer asks for outer straps.
    """
    gaps = {}
    while True:
        placement = place_placement(rules, units, orientation, inputs, fingers,
                                    tuple(gaps.items()), rows, outer)
        devices = draw_runs(rules, placement)
        check_crossings(rules, devices)
        lines = gate_lines(rules, devices)
        try:
            return placement, lines, plan_channel(rules, placement, lines, top=top, over=True)
        except HeadError as error:
            column = error.x // rules.row["site_width"]
            index = max(i for i, start in enumerate(placement.starts) if start <= column)
            for candidate in (index + 1, index):
                if 0 < candidate < len(units) and gaps.get(candidate, 0) < limit:
                    gaps[candidate] = gaps.get(candidate, 0) + 1
                    break
            else:
                raise


def place_placement(rules, units, orientation, inputs, fingers, gaps, rows, outer):
    if rows:
        return place_rows(rules, units, orientation, inputs, fingers, gaps)
    return place_units(rules, units, orientation, inputs, fingers, gaps, outer)


def arrange(rules, units, inputs, fingers, top=False, rows=False, capacity=None, tally=None,
            outer=False):
    """Orientations by passes of single changes, keeping each that narrows the cell or its channel.

    An arrangement within capacity tracks beats any that needs more. tally
    counts the arrangements and the placements routed.
    """
    def attempt(orientation):
        # one extra column at a junction often suffices and packs tighter
        found, failure = None, None
        for limit in sorted({min(1, GAP_LIMIT), GAP_LIMIT}):
            if tally is not None:
                tally["routed"] = tally.get("routed", 0) + 1
            try:
                placement, lines, plan = route_units(rules, units, inputs, fingers, orientation,
                                                     limit, top, rows, outer)
            except RouteError as error:
                failure = error
                continue
            over = capacity is not None and plan.count > capacity
            score = (over, placement.width, plan.count)
            if found is None or score < found[0]:
                found = (score, (placement, lines, plan))
        return found, (None if found else failure)

    if tally is not None:
        tally["arrangements"] = tally.get("arrangements", 0) + 1
    current = [0] * len(units)
    best, error = attempt(current)
    for _ in range(ARRANGE_PASSES):
        changed = False
        for index, unit in enumerate(units):
            for orientation in range(orientation_count(unit, rows)):
                if orientation == current[index]:
                    continue
                trial = current[:index] + [orientation] + current[index + 1:]
                result, _ = attempt(trial)
                if result is not None and (best is None or result[0] < best[0]):
                    best, current, changed = result, trial, True
        if not changed:
            break
    if best is None:
        raise error
    return best[1]


def diffusion_nets(unit):
    return {net for device in unit.devices for net in (device.drain, device.source)}


def unit_orders(units, limit=None):
    """Unit orders as index tuples, the netlist order first, at most limit of them.

    The others are found depth first, each unit placed after one with which
    it shares a source or drain net, since only such neighbours can share a
    strip.
    """
    limit = ORDER_LIMIT if limit is None else limit
    if not 1 <= limit <= ORDER_LIMIT:
        raise PlaceError(f"the order search routes 1 to {ORDER_LIMIT} unit orders, "
                         f"not {limit}")
    netlist = tuple(range(len(units)))
    nets = [diffusion_nets(unit) for unit in units]
    found = [netlist]

    # Pass gates share no rail, so a netlist may have few complete orders and
    # many dead prefixes. The prefixes are bounded too, to keep the walk short.
    steps = [limit * len(units) ** 2]

    def extend(prefix, left):
        steps[0] -= 1
        if len(found) == limit or steps[0] < 0:
            return
        if not left:
            if prefix != netlist:
                found.append(prefix)
            return
        for index in sorted(left):
            if prefix and not nets[prefix[-1]] & nets[index]:
                continue
            extend(prefix + (index,), left - {index})

    extend((), frozenset(netlist))
    return found


def finger_widths(rules, units, fingers):
    """The widest N and P finger of the units at these finger counts."""
    widest = {"nfet": 0, "pfet": 0}
    for unit, counts in zip(units, fingers):
        for device in unit.devices:
            kind = "nfet" if device.model == rules.devices["nfet"] else "pfet"
            count = 1 if unit.kind == "stack" and kind == "nfet" else counts[kind == "pfet"]
            widest[kind] = max(widest[kind], device.width // count)
    return widest


def channel_capacity(rules, units, fingers, top):
    """The most tracks at which some N diffusion top leaves both rows room for these fingers."""
    widest = finger_widths(rules, units, fingers)
    low_n, high_p = n_bottom(rules), p_top(rules)
    highest = min(highest_n_top(rules), rules.wells["nwell_bottom"] - rules.rule["difftap.9"])
    most = None
    for n_top in range(highest, low_n + widest["nfet"] - 1, -GRID_NM):
        for tracks in range(TRACK_LIMIT + 1):
            frame = frame_for(rules, n_top, tracks, top)
            if high_p - frame.p_bottom < widest["pfet"]:
                break
            most = tracks if most is None else max(most, tracks)
    return most


def arrange_orders(rules, units, inputs, fingers, top=False, limit=None, rows=False,
                   tally=None, outer=False):
    """One arrangement of each unit order; a failed order gives its error instead.

    An order whose best arrangement needs more tracks than the channel
    holds at these finger counts is refused with its count of tracks.
    """
    capacity = channel_capacity(rules, units, fingers, top)
    results = []
    for order in unit_orders(units, limit):
        ordered = [units[index] for index in order]
        try:
            placement, lines, plan = arrange(rules, ordered, inputs,
                                             tuple(fingers[index] for index in order), top,
                                             rows, capacity, tally, outer)
        except RouteError as error:
            results.append(error)
            continue
        placement = replace(placement, order=tuple(order))
        if capacity is None or plan.count > capacity:
            if tally is not None:
                tally.setdefault("refused", []).append([placement.width, plan.count, capacity])
            held = "no track" if capacity is None else f"{capacity}"
            results.append(RouteError(
                f"the unit order {' '.join(str(index) for index in order)} "
                f"{'in rows of their own ' if rows else ''}needs {plan.count} tracks, and the "
                f"channel holds {held} at these finger counts"))
            continue
        results.append((placement, lines, plan))
    return results


def search_units(rules, name, units, inputs, tally=None, outer=False):
    """Stacks and pass gates as well: one arrangement for each finger set and unit order.

    Each finger set is arranged in the shared order first, where both rows
    of a unit start together, and then, where a shared arrangement fits the
    channel, with each row placed on its own in the first ROW_ORDER_LIMIT
    unit orders, which both rows keep. Gate contacts below the P row as
    well as above the N row save columns and cost channel height, so
    contacts above the N row alone are tried only where no frame holds the
    first. The frame search scores every arrangement by columns and then by
    tracks, and the shared netlist order comes first, so neither a
    reordered cell nor rows of their own are ever wider. With outer set the
    shared orders are placed with outer straps, and rows of their own
    without.
    """
    arranged = {}

    def candidates(max_n, max_p, top):
        key = (unit_fingers(rules, units, max_n, max_p), top)
        if key not in arranged:
            shared = arrange_orders(rules, units, inputs, key[0], top, tally=tally, outer=outer)
            # Rows of their own add vertical constraints, so where no shared
            # arrangement fits the channel, none of theirs is tried.
            rows = []
            if any(not isinstance(result, RuleError) for result in shared):
                rows = arrange_orders(rules, units, inputs, key[0], top,
                                      min(ROW_ORDER_LIMIT, ORDER_LIMIT), rows=True, tally=tally)
            arranged[key] = shared + rows
        return arranged[key]

    return search(rules, name, candidates, levels=(True, False), every_track=True)


# ============================================================================
# Placed cells read back
# ============================================================================

def placement_key(rules, subcircuit, inputs, outputs, outer=False):
    """A digest of everything that decides a placement: the netlist, the ports, the
    rules and the generator's placing code.

    The netlist is taken as parsed, since the CDL's comments name the files
    it came from by the paths they were read from.
    """
    digest = hashlib.sha256()
    for module in PLACING:
        digest.update((Path(__file__).parent / f"{module}.py").read_bytes())
    values = {name: value for name, value in vars(rules).items() if name != "path"}
    digest.update(repr((subcircuit, tuple(inputs), tuple(outputs), values, outer)).encode())
    return digest.hexdigest()


def write_choice(path, key, choice, search):
    placement = choice.placement
    data = {
        "generator": "poise (poise/logic.py), read back where the key is unchanged",
        "key": key,
        "rows": placement.rows,
        "outer": placement.outer,
        "order": list(placement.order),
        "orientations": list(placement.flips),
        "fingers": [list(pair) for pair in placement.fingers],
        "gaps": [list(pair) for pair in placement.gaps],
        "top": choice.top,
        "n_top": choice.frame.n_top,
        "width": placement.width,
        "tracks": choice.plan.count,
        "score": list(choice.score),
        "search": search,
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def read_choice(rules, path, key, units, inputs):
    """The choice stored under this key, placed and routed again, with its search figures.

    Anything that does not read or route back as stored gives None, and the
    search runs instead.
    """
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError):
        return None
    if not isinstance(data, dict) or data.get("key") != key:
        return None
    try:
        ordered = [units[index] for index in data["order"]]
        placement = place_placement(rules, ordered, tuple(data["orientations"]), inputs,
                                    tuple(tuple(pair) for pair in data["fingers"]),
                                    tuple(tuple(pair) for pair in data["gaps"]), data["rows"],
                                    data["outer"])
        devices = draw_runs(rules, placement)
        check_crossings(rules, devices)
        lines = gate_lines(rules, devices)
        plan = plan_channel(rules, placement, lines, top=data["top"], over=True)
        frame = frame_for(rules, data["n_top"], plan.count, bool(plan.top_heads))
        check_split(rules, lines, frame)
        if (placement.width != data["width"] or plan.count != data["tracks"]
                or placement.outer != data["outer"]):
            return None
        choice = Choice(replace(placement, order=tuple(data["order"])), plan, frame,
                        tuple(data["score"]), data["top"])
        return choice, dict(data["search"])
    except (RuleError, KeyError, IndexError, TypeError, ValueError):
        return None


# ============================================================================
# Cell
# ============================================================================

def ports_and_directions(params, subcircuit, outputs):
    ports = list(params["ports"])
    if list(subcircuit.ports) != ports:
        raise PlaceError(f"{params['name']}: the CDL ports {' '.join(subcircuit.ports)} differ "
                         f"from the parameter ports {' '.join(ports)}")
    for port in outputs:
        if port not in ports or port in SUPPLIES:
            raise PlaceError(f"{params['name']}: function names {port}, which is not an output port")
    for supply in SUPPLIES:
        if supply not in ports:
            raise PlaceError(f"{params['name']}: no {supply} port")
    inputs = [port for port in ports if port not in SUPPLIES and port not in outputs]
    return inputs, outputs


def build_logic(rules, params, placements=None):
    return build_cell(rules, params, list(params["function"]), placements)


def build_cell(rules, params, outputs, placements=None):
    return place_netlist(rules, params, render_cdl(params, rules), outputs, placements)


def place_netlist(rules, params, text, outputs, placements=None):
    """The layout of a CDL netlist; params gives its name, ports and outer straps.

    With placements, a folder where a cell of stacks and pass gates is
    read back where its key is unchanged, and written after a search.
    """
    subcircuit = parse_cdl(text)
    if subcircuit.name != params["name"]:
        raise PlaceError(f"{params['name']}: the CDL defines {subcircuit.name}")
    inputs, outputs = ports_and_directions(params, subcircuit, outputs)
    units = find_units(rules, subcircuit)
    for port in inputs:
        if port not in {gate for unit in units for gate in unit.gates}:
            raise PlaceError(f"{params['name']}: input {port} drives no gate")
    start = time.perf_counter()
    tally = {}
    if all(unit.kind == "stage" for unit in units):
        stages = find_stages(rules, subcircuit)
        choice = search_stages(rules, params["name"], stages, input_order(stages, inputs),
                               params.get("outer_straps", False), tally)
        search = path = None
    else:
        outer = params.get("outer_straps", False)
        key = placement_key(rules, subcircuit, inputs, outputs, outer)
        path = Path(placements) / f"{params['name']}.json" if placements else None
        found = read_choice(rules, path, key, units, inputs) if path else None
        if found is None:
            choice = search_units(rules, params["name"], units, inputs, tally, outer)
            search = None
        else:
            choice, search = found
    if search is None:
        search = {"arrangements": tally.get("arrangements", 0), "routed": tally.get("routed", 0),
                  "refused": sorted(tally.get("refused", [])),
                  "seconds": round(time.perf_counter() - start, 1)}
        if path is not None:
            write_choice(path, key, choice, search)
    placement, plan, frame = choice.placement, choice.plan, choice.frame

    cell = new_cell(rules, params["name"], placement.width, params["ports"])
    add_wells(rules, cell, holes=implant_holes(rules, plan, frame))
    cell.directions = {**{port: "INPUT" for port in inputs},
                       **{port: "OUTPUT" for port in outputs}}

    # diffusion runs, with rail straps carried to their rails
    devices = draw_runs(rules, placement, frame)
    check_sides(rules, devices, cell.width)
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
    check_heads(rules, cell.shapes)
    cell.shapes = list(dict.fromkeys(cell.shapes))
    add_pins(rules, cell, inputs + outputs)
    cell.channel = (frame.n_top, frame.p_bottom)
    cell.tracks = plan.count
    cell.choice = choice
    cell.search = search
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
