# ----------------------------------------------------------------------------
# router.py  Channel router between the N and P rows
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from poise.devices import Rect, gate_contact, snap_up
from poise.placer import RAILS
from poise.rules import RuleError


class RouteError(RuleError):
    pass


@dataclass(frozen=True)
class GateLine:
    """Gate poly that enters the channel, from one row or from both."""
    x0: int
    x1: int
    net: str
    rows: frozenset


@dataclass(frozen=True)
class Segment:
    net: str
    left: int     # column
    right: int    # column


@dataclass
class Plan:
    heads: dict = field(default_factory=dict)       # column: net
    bars: list = field(default_factory=list)        # (net, x0, x1) poly at the contact level
    bottom: dict = field(default_factory=dict)      # column: net entering from the N side
    top: dict = field(default_factory=dict)         # column: net entering from the P side
    pins: set = field(default_factory=set)          # strap-free pin columns
    bridges: list = field(default_factory=list)     # (net, left column) li1 at the contact level
    segments: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)      # segment: track, 0 at the top
    count: int = 0

    def trunk_nets(self):
        return {segment.net for segment in self.segments}

    def vias(self):
        """(net, column, track) of every mcon between li1 and a trunk.

        One net's landings a track apart in one column are joined in met1 and
        take one mcon, because two would be closer than ct.2.
        """
        landings = {}
        for segment, track in self.tracks.items():
            for column in (segment.left, segment.right):
                landings.setdefault((segment.net, column), set()).add(track)
        found = []
        for (net, column), tracks in sorted(landings.items()):
            kept = None
            for track in sorted(tracks):
                if kept is None or track - kept > 1:
                    found.append((net, column, track))
                    kept = track
        return found


@dataclass(frozen=True)
class Frame:
    """Heights of one cell: diffusion edges, contact level and track centres."""
    n_top: int           # top of the N diffusion
    p_bottom: int        # bottom of the P diffusion
    contact: int         # lower edge of the gate contact licons
    track_y: tuple       # track centres, index 0 at the top


# ============================================================================
# Channel geometry
# ============================================================================

def column_x(rules, column):
    return rules.row["column"] + column * rules.row["site_width"]


def contact_offset(rules):
    """Gate licon bottom above the N diffusion top.

    A rail strap's li1 may end li.5 above its top licon, which lies licon.5c
    inside the diffusion, so the contact's li1 pad starts li.3 above that.
    """
    rule = rules.rule
    strap_top = rule["li.5"] - rule["licon.5c"]
    return max(rule["licon.14"], strap_top + rule["li.3"] + rule["li.5"])


def lowest_track_offset(rules):
    """Least height of the lowest track centre above the N diffusion top.

    A li1 that comes down from the P side to the lowest track must clear by
    li.3 the li1 pad of a contact in the same column.
    """
    rule = rules.rule
    pad_top = contact_offset(rules) + rule["licon.1"] + rule["li.5"]
    return pad_top + rule["li.3"] + rule["ct.1"] // 2


def highest_n_top(rules):
    """Highest N diffusion top: the contact licons keep licon.9 from the psdm band."""
    return (rules.wells["implant_split"] - rules.rule["licon.9"] - rules.rule["licon.1"]
            - contact_offset(rules))


def frame_for(rules, n_top, tracks):
    """Track centres on the block's met1 grid and the P diffusion edge above them."""
    pitch, offset = rules.row["track"], rules.row["track_offset"]
    least = n_top + lowest_track_offset(rules)
    lowest = offset + -(-(least - offset) // pitch) * pitch
    track_y = tuple(lowest + (tracks - 1 - index) * pitch for index in range(tracks))
    contact = n_top + contact_offset(rules)
    bounds = [
        n_top + rules.channel["min_height"],
        rules.wells["nwell_bottom"] + rules.rule["difftap.8"],
        contact + rules.rule["licon.1"] + rules.rule["licon.9"] + rules.rule["psd.5a"],
    ]
    # A li1 that rises to the top track must clear by li.3 a rail strap in
    # its column, whose li1 may reach li.5 below its lowest licon.
    if track_y:
        rule = rules.rule
        bounds.append(track_y[0] + rule["ct.1"] // 2 + rule["li.3"] + rule["li.5"]
                      - rule["licon.5c"])
    return Frame(n_top, snap_up(max(bounds)), contact, track_y)


# ============================================================================
# Gate contacts
# ============================================================================

def group_lines(lines):
    """Runs of neighbouring gate lines of one net, left to right."""
    groups = []
    for line in sorted(lines, key=lambda line: line.x0):
        if groups and groups[-1][-1].net == line.net:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def place_heads(rules, placement, lines, plan):
    """A gate contact for every group of gate lines, on a column whose N side is free.

    Every contact sits on one level above the N diffusion, where each gate
    line reaches. Its poly head and the bar to its gates keep poly.2 from
    the gate lines and bars of other nets, so a contact column lies between
    gates of its own net or beside an empty boundary.
    """
    rule = rules.rule
    spacing = rule["poly.2"]
    head = rule["licon.1"] // 2 + rule["licon.8"]
    npc = rule["licon.1"] // 2 + rule["licon.15"]
    width = placement.width * rules.row["site_width"]

    def clear(net, x0, x1):
        for line in lines:
            if line.net != net and line.x0 < x1 + spacing and line.x1 > x0 - spacing:
                return False
        for other, bar0, bar1 in plan.bars:
            if other != net and bar0 < x1 + spacing and bar1 > x0 - spacing:
                return False
        return True

    for group in group_lines(lines):
        net = group[0].net
        left, right = group[0].x0, group[-1].x1
        inside, outside = [], []
        for column, strips in enumerate(placement.columns):
            if strips.nfet is not None and strips.nfet not in RAILS:
                continue
            if (strips.pin is not None and strips.pin != net) or column in plan.heads:
                continue
            x = column_x(rules, column)
            if x - head < -(-spacing // 2) or x + head > width - -(-spacing // 2):
                continue
            if x - npc < -(-rule["npc.2"] // 2) or x + npc > width - -(-rule["npc.2"] // 2):
                continue
            if not clear(net, min(x - head, left), max(x + head, right)):
                continue
            if left <= x <= right:
                inside.append(column)
            else:
                outside.append((min(abs(x - left), abs(x - right)), column))
        if inside:
            chosen = inside
        elif outside:
            chosen = [min(outside)[1]]
        else:
            raise RouteError(f"no column can hold a gate contact of {net} near "
                             f"x = {left / 1000:g} um")
        for column in chosen:
            plan.heads[column] = net
        xs = [column_x(rules, column) for column in chosen]
        plan.bars.append((net, min(left, min(xs) - head), max(right, max(xs) + head)))


# ============================================================================
# Terminals and trunks
# ============================================================================

def collect_terminals(placement, plan):
    for column, strips in enumerate(placement.columns):
        if strips.pin is not None:
            plan.bottom[column] = plan.top[column] = strips.pin
            plan.pins.add(column)
        if strips.nfet is not None and strips.nfet not in RAILS:
            plan.bottom[column] = strips.nfet
        if column in plan.heads:
            plan.bottom[column] = plan.heads[column]
        if strips.pfet is not None and strips.pfet not in RAILS:
            plan.top[column] = strips.pfet


def net_columns(plan):
    nets = {}
    for side in (plan.bottom, plan.top):
        for column, net in side.items():
            nets.setdefault(net, set()).add(column)
    return {net: sorted(columns) for net, columns in sorted(nets.items())}


def split_nets(plan):
    """Straight columns, li1 bridges at the contact level, or dogleg trunk segments."""
    for net, columns in net_columns(plan).items():
        if len(columns) == 1:
            column = columns[0]
            if plan.bottom.get(column) == net and plan.top.get(column) == net:
                continue
            raise RouteError(f"net {net} reaches the channel at column {column} alone")
        consecutive = columns == list(range(columns[0], columns[-1] + 1))
        if consecutive and all(plan.bottom.get(column) == net for column in columns):
            plan.bridges.extend((net, column) for column in columns[:-1])
            continue
        for left, right in zip(columns, columns[1:]):
            plan.segments.append(Segment(net, left, right))


def constraints(plan):
    """Segment pairs (above, below) from columns with different nets on either side."""
    trunks = plan.trunk_nets()
    touching = {}
    for segment in plan.segments:
        for column in (segment.left, segment.right):
            touching.setdefault((segment.net, column), []).append(segment)
    pairs = set()
    for column, below in plan.bottom.items():
        above = plan.top.get(column)
        if above is None or above == below:
            continue
        if above not in trunks:
            raise RouteError(f"net {above} enters column {column} from the P side with no trunk")
        if below not in trunks:
            continue
        for upper in touching[(above, column)]:
            for lower in touching[(below, column)]:
                pairs.add((upper, lower))
    return pairs


def find_cycle(segments, pairs):
    below = {segment: [] for segment in segments}
    for upper, lower in pairs:
        below[upper].append(lower)
    state = {}

    def visit(segment, path):
        state[segment] = "open"
        for lower in below[segment]:
            if state.get(lower) == "open":
                return path + [segment, lower]
            if lower not in state:
                found = visit(lower, path + [segment])
                if found:
                    return found
        state[segment] = "done"
        return None

    for segment in segments:
        if segment not in state:
            found = visit(segment, [])
            if found:
                return found
    return None


def compatible(segment, others):
    for other in others:
        if other.net == segment.net:
            if segment.left < other.right and other.left < segment.right:
                return False
        elif not (segment.right < other.left or other.right < segment.left):
            return False
    return True


def assign_tracks(segments, pairs, max_tracks=None):
    """Left-edge track assignment from the top, honouring the vertical constraints.

    Two nets that meet in one column keep a free track between their trunks,
    because their met1 landing pads in that column would otherwise be closer
    than m1.2.
    """
    cycle = find_cycle(segments, pairs)
    if cycle:
        nets = " above ".join(f"{segment.net}" for segment in cycle)
        raise RouteError(f"vertical constraints form a cycle: {nets}; a dogleg cannot break it")
    above = {segment: [] for segment in segments}
    for upper, lower in pairs:
        above[lower].append(upper)

    tracks = {}
    track = 0
    while len(tracks) < len(segments):
        if max_tracks is not None and track >= max_tracks:
            raise RouteError(f"the channel holds {max_tracks} tracks and the nets need more")
        ready = [segment for segment in segments if segment not in tracks
                 and all(upper in tracks and tracks[upper] + 2 <= track
                         for upper in above[segment])]
        ready.sort(key=lambda segment: (segment.left, segment.right, segment.net))
        placed = []
        for segment in ready:
            if compatible(segment, placed):
                placed.append(segment)
                tracks[segment] = track
        track += 1
    return tracks, (max(tracks.values()) + 1 if tracks else 0)


def plan_channel(rules, placement, lines, max_tracks=None):
    plan = Plan()
    place_heads(rules, placement, lines, plan)
    collect_terminals(placement, plan)
    split_nets(plan)
    plan.tracks, plan.count = assign_tracks(plan.segments, constraints(plan), max_tracks)
    return plan


# ============================================================================
# Geometry
# ============================================================================

def draw_channel(rules, plan, placement, lines, frame, straps):
    """Shapes of the gate contacts, li1 verticals and bridges, met1 trunks and mcons.

    straps maps (row kind, column) to the li1 strap that the diffusion run
    drew on a signal strip.
    """
    rule = rules.rule
    shapes = []
    licon = rule["licon.1"]
    pad_low = frame.contact - rule["li.5"]
    pad_high = frame.contact + licon + rule["li.5"]
    half_li = rule["li.1"] // 2
    half_via = rule["ct.1"] // 2
    height = rules.row["height"]
    pin_low = rules.rails["li1_width"] // 2 + rule["li.3"]
    pin_high = height - pin_low

    # gate lines into the channel
    for line in lines:
        low = frame.n_top if "nfet" in line.rows else pad_low
        high = frame.p_bottom if "pfet" in line.rows else pad_high
        shapes.append(Rect("poly", line.x0, low, line.x1, high, line.net))

    # contact heads and bars
    npcs = []
    for column, net in sorted(plan.heads.items()):
        contact = gate_contact(rules, column_x(rules, column), frame.contact + licon // 2, net)
        npcs.extend(rect for rect in contact if rect.layer == "npc")
        shapes.extend(rect for rect in contact if rect.layer != "npc")
    for net, x0, x1 in plan.bars:
        shapes.append(Rect("poly", x0, pad_low, x1, pad_high, net))
    shapes.extend(merge_npc(rules, npcs))

    # li1 verticals
    track_y = frame.track_y
    reach = {}
    for segment, track in plan.tracks.items():
        for column in (segment.left, segment.right):
            reach.setdefault((segment.net, column), []).append(track_y[track])
    for column in sorted(set(plan.bottom) | set(plan.top)):
        x = column_x(rules, column)
        below, above = plan.bottom.get(column), plan.top.get(column)
        if column in plan.pins:
            shapes.append(Rect("li1", x - half_li, pin_low, x + half_li, pin_high, below))
            continue
        if below is not None:
            start = straps[("nfet", column)].y0 if ("nfet", column) in straps else pad_low
            if below == above:
                end = straps[("pfet", column)].y1
            elif (below, column) in reach:
                end = max(reach[(below, column)]) + half_via
            else:
                end = pad_high
            shapes.append(Rect("li1", x - half_li, start, x + half_li, end, below))
        if above is not None and above != below:
            start = min(reach[(above, column)]) - half_via
            shapes.append(Rect("li1", x - half_li, start, x + half_li,
                               straps[("pfet", column)].y1, above))

    # li1 bridges between neighbouring columns at the contact level
    for net, column in plan.bridges:
        shapes.append(Rect("li1", column_x(rules, column) - half_li, pad_low,
                           column_x(rules, column + 1) + half_li, pad_high, net))

    shapes.extend(draw_trunks(rules, plan, frame))

    # mcons where li1 meets a trunk
    for net, column, track in plan.vias():
        x, y = column_x(rules, column), track_y[track]
        shapes.append(Rect("mcon", x - half_via, y - half_via, x + half_via, y + half_via, net))
    return shapes


def draw_trunks(rules, plan, frame):
    """met1 of each trunk, with a landing pad of m1.4 and m1.5 at both ends."""
    rule = rules.rule
    half_via = rule["ct.1"] // 2
    pad_x = half_via + rule["m1.5"]
    pad_y = half_via + rule["m1.4"]
    half = rule["m1.1"] // 2
    shapes = []
    landings = {}
    for segment, track in sorted(plan.tracks.items(), key=lambda item: (item[1], item[0].left)):
        y = frame.track_y[track]
        left, right = column_x(rules, segment.left), column_x(rules, segment.right)
        shapes.append(Rect("met1", left - pad_x, y - half, right + pad_x, y + half, segment.net))
        for x, column in ((left, segment.left), (right, segment.right)):
            shapes.append(Rect("met1", x - pad_x, y - pad_y, x + pad_x, y + pad_y, segment.net))
            landings.setdefault((segment.net, column), set()).add(y)

    # One net's pads a track apart in one column are joined, as m1.2 forbids the gap.
    pitch = rules.row["track"]
    for (net, column), heights in sorted(landings.items()):
        x = column_x(rules, column)
        ordered = sorted(heights)
        for low, high in zip(ordered, ordered[1:]):
            if high - low == pitch:
                shapes.append(Rect("met1", x - pad_x, low, x + pad_x, high, net))
    return shapes


def merge_npc(rules, npcs):
    """npc heads closer than npc.2 are drawn as one rectangle."""
    merged = []
    for rect in sorted(npcs, key=lambda rect: rect.x0):
        if merged and rect.x0 - merged[-1].x1 < rules.rule["npc.2"]:
            last = merged[-1]
            merged[-1] = Rect("npc", last.x0, min(last.y0, rect.y0), max(last.x1, rect.x1),
                              max(last.y1, rect.y1))
        else:
            merged.append(rect)
    return merged


# ============================================================================
# Connectivity list
# ============================================================================

CONNECTED = ("poly", "licon", "li1", "mcon", "met1")


def write_connectivity(shapes, path):
    """One line a drawn shape with its net: layer, corners in um and net."""
    lines = []
    for rect in shapes:
        if rect.layer in CONNECTED and rect.net is not None:
            lines.append(f"{rect.layer} {rect.x0 / 1000:.3f} {rect.y0 / 1000:.3f} "
                         f"{rect.x1 / 1000:.3f} {rect.y1 / 1000:.3f} {rect.net}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))


def read_connectivity(path):
    rects = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 6 or fields[0] not in CONNECTED:
            raise RouteError(f"{path}:{number}: not a connectivity line: {line!r}")
        try:
            x0, y0, x1, y1 = (round(float(value) * 1000) for value in fields[1:5])
        except ValueError:
            raise RouteError(f"{path}:{number}: not a connectivity line: {line!r}") from None
        if x0 >= x1 or y0 >= y1:
            raise RouteError(f"{path}:{number}: empty rectangle")
        rects.append(Rect(fields[0], x0, y0, x1, y1, fields[5]))
    if not rects:
        raise RouteError(f"{path}: no shapes")
    return rects
