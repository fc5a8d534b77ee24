# ----------------------------------------------------------------------------
# router.py  Channel router between the N and P rows
# ----------------------------------------------------------------------------

import bisect
from dataclasses import dataclass, field
from pathlib import Path

from poise.devices import Rect, gate_contact, rect_gap, snap_down, snap_up
from poise.placer import RAILS
from poise.rules import RuleError


# Head choices tried in all before a cell's gate contacts are given up.
HEAD_SEARCH_LIMIT = 200

# Columns beyond a gate group's edge that are searched for its contact. A
# bar to one further away nearly always crosses a gate of another net, and
# the search time grows with the columns scanned.
HEAD_REACH = 4


class RouteError(RuleError):
    pass


class HeadError(RouteError):
    """No column can hold a gate contact of a group; x is the group's left edge."""

    def __init__(self, message, x):
        super().__init__(message)
        self.x = x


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
    heads: dict = field(default_factory=dict)       # column: net, contacts above the N row
    bars: list = field(default_factory=list)        # (net, x0, x1) poly at that level
    top_heads: dict = field(default_factory=dict)   # column: net, contacts below the P row
    top_bars: list = field(default_factory=list)    # (net, x0, x1) poly at that level
    bottom: dict = field(default_factory=dict)      # column: net entering from the N side
    top: dict = field(default_factory=dict)         # column: net entering from the P side
    pins: set = field(default_factory=set)          # pin columns
    bridges: list = field(default_factory=list)     # (net, left column) li1 at the contact level
    shifted: dict = field(default_factory=dict)     # (level, column): x of a head off its column
    over: set = field(default_factory=set)          # (level, column) of heads over their own gate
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
    """Heights of one cell: diffusion edges, contact levels and track centres."""
    n_top: int           # top of the N diffusion
    p_bottom: int        # bottom of the P diffusion
    contact: int         # lower edge of the gate contact licons above the N row
    track_y: tuple       # track centres, index 0 at the top
    top_contact: int = 0  # lower edge of the contact licons below the P row, 0 for none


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


def top_contact_offset(rules):
    """Top contact licon top below the P diffusion bottom.

    The licon keeps licon.9 from the psdm that encloses the P diffusion by
    psd.5a, and its li1 pad keeps li.3 from a rail strap's li1 above it.
    """
    rule = rules.rule
    strap_bottom = rule["li.5"] - rule["licon.5c"]
    return max(rule["licon.9"] + rule["psd.5a"], strap_bottom + rule["li.3"] + rule["li.5"])


def highest_n_top(rules):
    """Highest N diffusion top: the contact licons keep licon.9 from the psdm band."""
    return (rules.wells["implant_split"] - rules.rule["licon.9"] - rules.rule["licon.1"]
            - contact_offset(rules))


def frame_for(rules, n_top, tracks, top=False):
    """Track centres on the block's met1 grid and the P diffusion edge above them.

    With top set, a second contact level lies between the top track and
    the P diffusion, as far above the top track as the first lies below
    the lowest.
    """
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
    if not top:
        return Frame(n_top, snap_up(max(bounds)), contact, track_y)
    rule = rules.rule
    below_pad = top_contact_offset(rules) + rule["licon.1"] + rule["li.5"]
    highest = track_y[0] if track_y else contact + rule["licon.1"] + rule["li.5"]
    bounds.append(highest + rule["ct.1"] // 2 + rule["li.3"] + below_pad)
    p_bottom = snap_up(max(bounds))
    return Frame(n_top, p_bottom, contact, track_y,
                 p_bottom - top_contact_offset(rules) - rule["licon.1"])


# ============================================================================
# Split columns
# ============================================================================

def split_pairs(rules, lines):
    """(N line, P line) pairs of different nets that stand closer than poly.2.

    Each is contacted from its own row, so its poly ends at its own level.
    """
    spacing = rules.rule["poly.2"]
    lower = [line for line in lines if line.rows == {"nfet"}]
    upper = [line for line in lines if line.rows == {"pfet"}]
    return [(low, high) for low in lower for high in upper
            if low.net != high.net and high.x0 < low.x1 + spacing and high.x1 > low.x0 - spacing]


def check_split(rules, lines, frame):
    """Stop on a split column in a channel under the rule file's second minimum."""
    pairs = split_pairs(rules, lines)
    least = rules.channel["split_min_height"]
    if pairs and frame.p_bottom - frame.n_top < least:
        low, high = pairs[0]
        raise RouteError(f"the split column of {low.net} and {high.net} at "
                         f"x = {low.x0 / 1000:g} um needs a channel of {least / 1000:g} um, "
                         f"and this one is {(frame.p_bottom - frame.n_top) / 1000:g} um")


# ============================================================================
# Gate contacts
# ============================================================================

def span(group):
    """Left and right edges of a group, whose long gate may reach past a short one."""
    return min(line.x0 for line in group), max(line.x1 for line in group)


def group_lines(lines):
    """Runs of neighbouring gate lines of one net, left to right."""
    groups = []
    for line in sorted(lines, key=lambda line: line.x0):
        if groups and groups[-1][-1].net == line.net:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def place_heads(rules, placement, lines, plan, limit=None, top=False, over=False):
    """A gate contact for every group of gate lines, on a column free of signal strips.

    Contacts sit above the N diffusion, where every N gate line reaches, or
    with top set also below the P diffusion, where every P gate line
    reaches. A line of one row is drawn to the level of its contact, and a
    line of both rows crosses both. A poly head and the bar to its gates
    keep poly.2 from the lines and bars of other nets at that level, so a
    contact column lies between gates of its own net, beside an empty
    boundary or beside a line that ends at the other level. A group takes
    every free column within its span, or else one column outside it:
    first one where no other net enters from the other side, which would
    add a vertical constraint, then the nearest, then above the N row. Where a choice leaves a later
    group with no column, the search goes back and takes the next one, up
    to limit choices in all.

    A side column is too close to the cell side for a head's npc. In a
    placement with outer straps its head is moved inboard to the side
    margin, as long as its li1 pad keeps li.3 from the li1 of the next
    column, and such a column is tried after every other column of the
    group. Other placements leave side columns without heads, so cells
    drawn before outer straps keep their layout.

    With over set, a head may also sit over a gate line of its own group,
    joined by a li1 jog at the pad level to the column on either side. Its
    pad lies closer than li.3 to the li1 of both columns beside the gate,
    so neither may hold a signal strip at that row or a pin of another net.
    Heads on neighbouring gates are closer than poly.2, so such contacts
    alternate between the levels. They are tried after the columns inside
    the group and before those outside it.
    """
    rule = rules.rule
    spacing = rule["poly.2"]
    head = rule["licon.1"] // 2 + rule["licon.8"]
    npc = rule["licon.1"] // 2 + rule["licon.15"]
    hole = rule["licon.1"] // 2 + rule["licon.9"]
    pitch = rules.row["site_width"]
    width = placement.width * pitch
    limit = HEAD_SEARCH_LIMIT if limit is None else limit
    groups = group_lines(lines)
    levels = {}
    sides = {"bottom": (plan.heads, plan.bars, "nfet"), "top": (plan.top_heads, plan.top_bars, "pfet")}

    def present(line, level):
        own_row = sides[level][2]
        return own_row in line.rows or levels.get(id(line)) == level

    # lines by left edge, to find the neighbours of a span
    ordered = sorted(lines, key=lambda line: line.x0)
    lefts = [line.x0 for line in ordered]
    longest = max((line.x1 - line.x0 for line in lines), default=0)

    def near(x0, x1):
        first = bisect.bisect_left(lefts, x0 - spacing - longest)
        last = bisect.bisect_left(lefts, x1 + spacing)
        return [line for line in ordered[first:last] if line.x1 > x0 - spacing]

    def clear(net, x0, x1, level):
        for line in near(x0, x1):
            if line.net != net and present(line, level):
                return False
        for other, bar0, bar1 in sides[level][1]:
            if other != net and bar0 < x1 + spacing and bar1 > x0 - spacing:
                return False
        return True

    def reaches(group, level):
        """Lines of the other row, which come to this level only for their contact.

        Such a line crosses the channel, so no line of another net may stand
        in its way in this level's row, as in a split column.
        """
        for line in group:
            if sides[level][2] in line.rows:
                continue
            for other in near(line.x0, line.x1):
                if other.net != line.net and sides[level][2] in other.rows:
                    return False
            for other, bar0, bar1 in sides[level][1]:
                if other != line.net and bar0 < line.x1 + spacing and bar1 > line.x0 - spacing:
                    return False
        return True

    reach = rule["licon.1"] // 2 + rule["li.3"] + rule["li.1"] // 2

    margins = {}
    for level in ("bottom", "top"):
        margin = max(head + -(-spacing // 2), npc + -(-rule["npc.2"] // 2))
        if level == "top":
            margin = max(margin, hole + rule["psd.1"])
        margins[level] = snap_up(margin)

    def side_margin(level):
        return margins[level]

    def head_x(column, level):
        """x of a head in this column, moved inboard from a side, or None where it cannot be."""
        x = column_x(rules, column)
        margin = side_margin(level)
        moved = min(max(x, margin), width - margin)
        if moved != x and (not placement.outer or pitch - abs(moved - x) < reach):
            return None
        return moved

    def free(column, level, net):
        """A column beside a gate whose pad level holds no li1 of another net."""
        if not 0 <= column < placement.width:
            return False
        strips = placement.columns[column]
        strip = strips.nfet if level == "bottom" else strips.pfet
        if strip is not None and strip not in RAILS:
            return False
        return strips.pin is None or strips.pin == net

    def over_gate(group, level):
        """(distance, crossed, upper, column, x) of each head over a gate line of the group."""
        net = group[0].net
        left, right = span(group)
        margin = side_margin(level)
        found = []
        for line in group:
            if not present(line, level):
                continue
            x = (line.x0 + line.x1) // 2
            if not margin <= x <= width - margin:
                continue
            nearest = (x - rules.row["column"]) // pitch
            if column_x(rules, nearest) == x:
                continue
            pair = (nearest, nearest + 1)
            if not all(free(column, level, net) for column in pair):
                continue
            if not clear(net, min(x - head, left), max(x + head, right), level):
                continue
            for column in pair:
                if column in sides[level][0]:
                    continue
                facing = facing_net(column, level)
                crossed = facing is not None and facing != net
                found.append((abs(x - column_x(rules, column)), crossed, level == "top",
                              column, x))
        return found

    def choices(group):
        net = group[0].net
        left, right = span(group)
        inside, outside, moved, over_heads = [], [], [], []
        for level in (("bottom", "top") if top else ("bottom",)):
            if not reaches(group, level):
                continue
            found = []
            first = max(0, left // pitch - HEAD_REACH)
            for column in range(first, min(placement.width, right // pitch + HEAD_REACH + 1)):
                strips = placement.columns[column]
                strip = strips.nfet if level == "bottom" else strips.pfet
                if strip is not None and strip not in RAILS:
                    continue
                if (strips.pin is not None and strips.pin != net) or column in sides[level][0]:
                    continue
                x = head_x(column, level)
                if x is None:
                    continue
                if not clear(net, min(x - head, left), max(x + head, right), level):
                    continue
                if x != column_x(rules, column):
                    moved.append((level, [column], None))
                elif left <= x <= right:
                    found.append(column)
                else:
                    facing = facing_net(column, level)
                    crossed = facing is not None and facing != net
                    outside.append((crossed, min(abs(x - left), abs(x - right)), level == "top",
                                    column))
            if found:
                inside.append((level, found, None))
            if over:
                over_heads.extend(over_gate(group, level))
        return (inside
                + [("top" if upper else "bottom", [column], x) for _, _, upper, column, x
                   in sorted(over_heads)]
                + [("top" if upper else "bottom", [column], None)
                   for _, _, upper, column in sorted(outside)]
                + moved)

    def facing_net(column, level):
        """The net that enters the column from the other side of the channel."""
        strips = placement.columns[column]
        if level == "bottom":
            if strips.pfet is not None and strips.pfet not in RAILS:
                return strips.pfet
            return plan.top_heads.get(column)
        if strips.nfet is not None and strips.nfet not in RAILS:
            return strips.nfet
        return plan.heads.get(column)

    tried = 0
    deepest = 0

    def assign(index):
        nonlocal tried, deepest
        if index == len(groups):
            return True
        deepest = max(deepest, index)
        group = groups[index]
        net = group[0].net
        for level, chosen, gate_x in choices(group):
            tried += 1
            if tried > limit:
                return False
            heads, bars, _ = sides[level]
            if gate_x is None:
                xs = [head_x(column, level) for column in chosen]
            else:
                xs = [gate_x]
                plan.over.add((level, chosen[0]))
            left, right = span(group)
            bars.append((net, min(left, min(xs) - head), max(right, max(xs) + head)))
            for column, x in zip(chosen, xs):
                heads[column] = net
                if x != column_x(rules, column):
                    plan.shifted[(level, column)] = x
            for line in group:
                levels[id(line)] = level
            if assign(index + 1):
                return True
            bars.pop()
            for column in chosen:
                del heads[column]
                plan.shifted.pop((level, column), None)
                plan.over.discard((level, column))
            for line in group:
                del levels[id(line)]
        return False

    if not assign(0):
        failed = groups[deepest]
        raise HeadError(f"no column can hold a gate contact of {failed[0].net} near "
                        f"x = {failed[0].x0 / 1000:g} um", failed[0].x0)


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
        if column in plan.top_heads:
            plan.top[column] = plan.top_heads[column]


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


def plan_channel(rules, placement, lines, max_tracks=None, top=False, over=False):
    plan = Plan()
    place_heads(rules, placement, lines, plan, top=top, over=over)
    collect_terminals(placement, plan)
    split_nets(plan)
    plan.tracks, plan.count = assign_tracks(plan.segments, constraints(plan), max_tracks)
    return plan


# ============================================================================
# Geometry
# ============================================================================

def line_levels(plan, lines):
    """The contact level of each gate line: the level of the bar that covers it."""
    found = {}
    for line in lines:
        for level, bars in (("bottom", plan.bars), ("top", plan.top_bars)):
            if any(net == line.net and x0 <= line.x0 and line.x1 <= x1 for net, x0, x1 in bars):
                found[line] = level
        if line not in found:
            raise RouteError(f"gate line of {line.net} at x = {line.x0 / 1000:g} um has no contact")
    return found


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
    top_low = frame.top_contact - rule["li.5"]
    top_high = frame.top_contact + licon + rule["li.5"]
    half_li = rule["li.1"] // 2
    half_via = rule["ct.1"] // 2
    height = rules.row["height"]
    pin_low = rules.rails["li1_width"] // 2 + rule["li.3"]
    pin_high = height - pin_low
    strap_reach = rule["li.5"] - rule["licon.5c"]
    if plan.top_heads and not frame.top_contact:
        raise RouteError("contacts below the P row need a frame with a second contact level")
    check_split(rules, lines, frame)

    # gate lines into the channel, each to the level of its contact
    levels = line_levels(plan, lines)
    for line in lines:
        level = levels[line]
        low = frame.n_top if "nfet" in line.rows else (pad_low if level == "bottom" else top_low)
        high = frame.p_bottom if "pfet" in line.rows else (pad_high if level == "bottom"
                                                          else top_high)
        shapes.append(Rect("poly", line.x0, low, line.x1, high, line.net))

    # contact heads and bars; npc closer than npc.2 is merged, in a split
    # column across both levels
    npcs = []
    for level, heads, bars, lowest in (("bottom", plan.heads, plan.bars, frame.contact),
                                       ("top", plan.top_heads, plan.top_bars, frame.top_contact)):
        for column, net in sorted(heads.items()):
            x = plan.shifted.get((level, column), column_x(rules, column))
            contact = gate_contact(rules, x, lowest + licon // 2, net)
            npcs.extend(rect for rect in contact if rect.layer == "npc")
            shapes.extend(rect for rect in contact if rect.layer != "npc")
        for net, x0, x1 in bars:
            shapes.append(Rect("poly", x0, lowest - rule["li.5"], x1,
                               lowest + licon + rule["li.5"], net))
    shapes.extend(merge_npc(rules, npcs))

    # jogs from heads over their gates
    for level, column in sorted(plan.over):
        net = (plan.heads if level == "bottom" else plan.top_heads)[column]
        low, high = (pad_low, pad_high) if level == "bottom" else (top_low, top_high)
        x = column_x(rules, column)
        pad = snap_down(plan.shifted[(level, column)] - licon // 2)
        shapes.append(Rect("li1", min(x - half_li, pad), low, max(x + half_li, pad + licon), high,
                           net))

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
            # A pin that shares its column with outer straps stays in the channel.
            strips = placement.columns[column]
            low = pin_low if strips.nfet is None else frame.n_top + strap_reach + rule["li.3"]
            high = pin_high if strips.pfet is None else frame.p_bottom - strap_reach - rule["li.3"]
            shapes.append(Rect("li1", x - half_li, low, x + half_li, high, below))
            continue
        upper_end = (straps[("pfet", column)].y1 if ("pfet", column) in straps else top_high)
        if below is not None:
            start = straps[("nfet", column)].y0 if ("nfet", column) in straps else pad_low
            if below == above:
                end = upper_end
            elif (below, column) in reach:
                end = max(reach[(below, column)]) + half_via
            else:
                end = pad_high
            shapes.append(Rect("li1", x - half_li, start, x + half_li, end, below))
        if above is not None and above != below:
            start = min(reach[(above, column)]) - half_via
            shapes.append(Rect("li1", x - half_li, start, x + half_li, upper_end, above))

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


def check_heads(rules, shapes):
    """Stop on a gate contact closer to another net than poly.2 in poly or li.3 in li1.

    A gate contact is a licon that lies on poly of its own net. Its head
    and pad are taken as gate_contact draws them around the licon.
    """
    rule = rules.rule
    poly = [rect for rect in shapes if rect.layer == "poly" and rect.net is not None]
    li1 = [rect for rect in shapes if rect.layer == "li1" and rect.net is not None]
    heads = []
    for licon in shapes:
        if licon.layer != "licon" or licon.net is None:
            continue
        if not any(rect.net == licon.net and rect.x0 <= licon.x0 and licon.x1 <= rect.x1
                   and rect.y0 <= licon.y0 and licon.y1 <= rect.y1 for rect in poly):
            continue
        heads.append((
            licon,
            Rect("poly", licon.x0 - rule["licon.8"], licon.y0 - rule["licon.8a"],
                 licon.x1 + rule["licon.8"], licon.y1 + rule["licon.8a"], licon.net),
            Rect("li1", licon.x0, licon.y0 - rule["li.5"], licon.x1, licon.y1 + rule["li.5"],
                 licon.net),
        ))

    def where(rect):
        return f"x = {(rect.x0 + rect.x1) / 2000:g} um"

    for licon, head, pad in heads:
        for shape, others, name in ((head, poly, "poly.2"), (pad, li1, "li.3")):
            spacing = rule[name]
            for other in others:
                if other.net != licon.net and rect_gap(shape, other) < spacing:
                    raise RouteError(f"the gate contact of {licon.net} at {where(licon)} is "
                                     f"closer than {name} ({spacing / 1000:g} um) to "
                                     f"{shape.layer} of {other.net} at {where(other)}")


def implant_holes(rules, plan, frame):
    """psdm openings around the contacts below the P row, as (x0, x1, top).

    Each opening keeps licon.9 around its licon and reaches down to the
    implant split. Openings closer than psd.1 are merged, so the psdm left
    between them stays wide enough.
    """
    rule = rules.rule
    half = rule["licon.1"] // 2 + rule["licon.9"]
    top = frame.top_contact + rule["licon.1"] + rule["licon.9"]
    holes = []
    for column in sorted(plan.top_heads):
        x = plan.shifted.get(("top", column), column_x(rules, column))
        if holes and x - half - holes[-1][1] < rule["psd.1"]:
            holes[-1] = (holes[-1][0], x + half, top)
        else:
            holes.append((x - half, x + half, top))
    return holes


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
    merged = sorted(npcs, key=lambda rect: (rect.x0, rect.y0))
    index = 0
    while index < len(merged):
        near = next((other for other in merged[index + 1:]
                     if rect_gap(merged[index], other) < rules.rule["npc.2"]), None)
        if near is None:
            index += 1
            continue
        first = merged[index]
        merged[index] = Rect("npc", min(first.x0, near.x0), min(first.y0, near.y0),
                             max(first.x1, near.x1), max(first.y1, near.y1))
        merged.remove(near)
        # a grown rectangle may now reach one that lies before it
        index = 0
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
