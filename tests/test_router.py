# ----------------------------------------------------------------------------
# test_router.py  Channel plan, cell geometry and connectivity list
# ----------------------------------------------------------------------------

import itertools

import pytest

from conftest import CELLS_DIR, PLACEMENTS
from poise.cells import build, load_parameters
from poise.devices import Rect, gate_contact
from poise.placer import Column, Placement
from poise.router import (CONNECTED, GateLine, HeadError, Plan, RouteError, Segment,
                          assign_tracks, column_x, place_heads, plan_channel, read_connectivity,
                          write_connectivity)

CONDUCTORS = ("poly", "li1", "met1", "licon", "mcon")
LOGIC_CELLS = tuple(sorted(
    path.stem for path in CELLS_DIR.glob("*/*.toml")
    if path.stem == path.parent.name and load_parameters(path)["generator"] in ("logic", "flop")))


def placement(*columns):
    return Placement(tuple(columns), (), (), ())


def route(rules, *columns):
    return plan_channel(rules, placement(*columns), [])


def track_of(plan, net):
    tracks = {track for segment, track in plan.tracks.items() if segment.net == net}
    assert len(tracks) == 1, tracks
    return tracks.pop()


def touching(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def shorts(shapes):
    """Pairs of rects of different nets that overlap or touch on one conducting layer."""
    found = []
    for layer in CONDUCTORS:
        rects = [rect for rect in shapes if rect.layer == layer]
        for a, b in itertools.combinations(rects, 2):
            if a.net != b.net and touching(a, b):
                found.append((a, b))
    return found


def inside(inner, outer):
    return (outer.x0 <= inner.x0 and outer.y0 <= inner.y0
            and inner.x1 <= outer.x1 and inner.y1 <= outer.y1)


@pytest.fixture(scope="module", params=LOGIC_CELLS)
def cell(rules, request):
    return build(rules, load_parameters(CELLS_DIR / request.param / f"{request.param}.toml"),
                 PLACEMENTS)


# ============================================================================
# Vertical constraints
# ============================================================================

@pytest.mark.parametrize("upper, lower", [("a", "b"), ("b", "a")])
def test_top_net_two_tracks_above(rules, upper, lower):
    # The lower net starts further left, so the left-edge order alone would put it on top.
    plan = route(rules, Column(nfet=lower), Column(pfet=upper), Column(nfet=lower, pfet=upper))
    assert track_of(plan, lower) - track_of(plan, upper) >= 2


def test_cycle_fails(rules):
    with pytest.raises(RouteError, match="cycle: a above b above a"):
        route(rules, Column(nfet="b", pfet="a"), Column(nfet="a", pfet="b"))


# ============================================================================
# Track count
# ============================================================================

MAX_TRACKS = 3


def crossing(count):
    return [Segment(f"n{index}", 0, 2) for index in range(count)]


def test_density_at_limit_fits():
    tracks, count = assign_tracks(crossing(MAX_TRACKS), set(), MAX_TRACKS)
    assert count == MAX_TRACKS
    assert sorted(tracks.values()) == list(range(MAX_TRACKS))


def test_density_past_limit_fails():
    with pytest.raises(RouteError, match=f"the channel holds {MAX_TRACKS} tracks"):
        assign_tracks(crossing(MAX_TRACKS + 1), set(), MAX_TRACKS)


# ============================================================================
# Left-edge packing
# ============================================================================

@pytest.mark.parametrize("nets", [("a", "b"), ("b", "a")], ids=["a left", "b left"])
@pytest.mark.parametrize("start, shared", [(2, False), (3, True), (4, True)],
                         ids=["same column", "next column", "one column between"])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed left first", "listed right first"])
def test_left_edge_packing(nets, start, shared, reverse):
    left = Segment(nets[0], 0, 2)
    right = Segment(nets[1], start, start + 2)
    segments = [right, left] if reverse else [left, right]
    tracks, count = assign_tracks(segments, set())
    assert tracks[left] == 0
    assert tracks[right] == (0 if shared else 1)
    assert count == (1 if shared else 2)


# ============================================================================
# Nets without trunks
# ============================================================================

@pytest.mark.parametrize("alone", [Column(nfet="a"), Column(pfet="a")],
                         ids=["n side", "p side"])
def test_net_in_one_column_alone_fails(rules, alone):
    with pytest.raises(RouteError, match="net a reaches the channel at column 1 alone"):
        route(rules, Column(), alone, Column())


def test_one_column_both_sides_needs_no_trunk(rules):
    plan = route(rules, Column(), Column(nfet="y", pfet="y"), Column())
    assert plan.segments == [] and plan.bridges == [] and plan.count == 0


def test_neighbouring_bottom_terminals_bridged(rules):
    plan = route(rules, Column(nfet="a"), Column(nfet="a"), Column(nfet="a"))
    assert plan.bridges == [("a", 0), ("a", 1)]
    assert plan.segments == [] and plan.count == 0


# ============================================================================
# Vias
# ============================================================================

@pytest.mark.parametrize("track, mcons", [(1, 1), (2, 2)], ids=["track apart", "two apart"])
def test_landings_in_one_column(track, mcons):
    plan = Plan(tracks={Segment("a", 0, 2): 0, Segment("a", 2, 4): track})
    assert len([via for via in plan.vias() if via[1] == 2]) == mcons
    assert ("a", 0, 0) in plan.vias() and ("a", 4, track) in plan.vias()


# ============================================================================
# Gate contacts
# ============================================================================

@pytest.mark.parametrize("x0, column", [(1250, 2), (1360, 3)], ids=["left nearer", "right nearer"])
def test_contact_on_nearest_column(rules, x0, column):
    line = GateLine(x0, x0 + rules.devices["min_l"], "g", frozenset({"nfet"}))
    assert column_x(rules, 2) < line.x0 and line.x1 < column_x(rules, 3)
    plan = Plan()
    place_heads(rules, placement(*[Column()] * 6), [line], plan)
    assert plan.heads == {column: "g"}


def gate_at(rules, column, net):
    """An N-row gate line halfway between a column and the next."""
    x = column_x(rules, column) + rules.row["site_width"] // 2
    half = rules.devices["min_l"] // 2
    return GateLine(x - half, x + half, net, frozenset({"nfet"}))


def blocked_columns():
    """Signal strips on columns 2, 5, 6 and 7, so the gates at 2.5 and 4.5 both want column 3."""
    strips = {2: "s2", 5: "s5", 6: "s6", 7: "s7"}
    return [Column(nfet=strips.get(index)) for index in range(8)]


def test_contact_search_goes_back(rules):
    # The nearest column of a (3) leaves b none, so a must take column 1.
    plan = Plan()
    place_heads(rules, placement(*blocked_columns()), [gate_at(rules, 2, "a"),
                                                       gate_at(rules, 4, "b")], plan)
    assert plan.heads == {1: "a", 4: "b"}


def test_contact_search_limit_fails(rules):
    with pytest.raises(HeadError, match="gate contact of b") as caught:
        place_heads(rules, placement(*blocked_columns()), [gate_at(rules, 2, "a"),
                                                           gate_at(rules, 4, "b")], Plan(), limit=1)
    assert caught.value.x == gate_at(rules, 4, "b").x0


def inverter_columns(rules, outer):
    """The two-finger inverter in three sites: outer rail straps, Y between them."""
    columns = (Column("VGND", "VPWR", "a"), Column("y", "y"), Column("VGND", "VPWR"))
    half = rules.devices["min_l"] // 2
    lines = [GateLine(x - half, x + half, "a", frozenset({"nfet", "pfet"}))
             for x in (475, 905)]
    return Placement(columns, (), (), (), outer=outer), lines


def test_side_head_moved_inboard(rules):
    rule = rules.rule
    placement, lines = inverter_columns(rules, outer=True)
    plan = Plan()
    place_heads(rules, placement, lines, plan)
    assert plan.heads == {0: "a"}
    x = plan.shifted[("bottom", 0)]
    shapes = gate_contact(rules, x, 2000, "a")
    npc, = [rect for rect in shapes if rect.layer == "npc"]
    pad, = [rect for rect in shapes if rect.layer == "li1"]
    assert npc.x0 >= -(-rule["npc.2"] // 2)
    assert pad.x1 + rule["li.3"] <= column_x(rules, 1) - rule["li.1"] // 2


def test_side_head_kept_without_outer_straps(rules):
    placement, lines = inverter_columns(rules, outer=False)
    with pytest.raises(HeadError, match="gate contact of a"):
        place_heads(rules, placement, lines, Plan())


def test_contact_with_no_column_fails(rules):
    columns = [Column(nfet=f"s{index}") for index in range(4)]
    with pytest.raises(HeadError, match="gate contact of a"):
        place_heads(rules, placement(*columns), [gate_at(rules, 1, "a")], Plan())


# ============================================================================
# Cell geometry
# ============================================================================

def test_logic_cells_found():
    assert {"pomx_inv_2", "pomx_buf_16"} <= set(LOGIC_CELLS)


@pytest.mark.parametrize("offset, found", [(100, True), (170, True), (175, False)],
                         ids=["overlap", "touch", "5 nm apart"])
def test_short_check(offset, found):
    shapes = [Rect("li1", 0, 0, 170, 500, "A"), Rect("li1", offset, 400, offset + 170, 900, "Y")]
    assert bool(shorts(shapes)) == found


def test_no_shorts(cell):
    assert shorts(cell.shapes) == []


def test_mcons_landed(cell):
    for mcon in [rect for rect in cell.shapes if rect.layer == "mcon"]:
        for layer in ("li1", "met1"):
            assert any(rect.layer == layer and rect.net == mcon.net and inside(mcon, rect)
                       for rect in cell.shapes), (layer, mcon)


# ============================================================================
# Connectivity list
# ============================================================================

def test_connectivity_round_trip(cell, tmp_path):
    path = tmp_path / "cell.conn"
    write_connectivity(cell.shapes, path)
    expected = [rect for rect in cell.shapes if rect.layer in CONNECTED and rect.net is not None]
    assert read_connectivity(path) == expected


@pytest.mark.parametrize("text, message", [
    ("li1 0.000 0.000 0.170 A\n", "not a connectivity line"),
    ("li1 0.000 0.000 0.17o 0.500 A\n", "not a connectivity line"),
    ("li1 0.170 0.000 0.170 0.500 A\n", "empty rectangle"),
    ("met2 0.000 0.000 0.170 0.500 A\n", "not a connectivity line: 'met2"),
    ("", "no shapes"),
], ids=["missing field", "garbled number", "empty rectangle", "unknown layer", "empty file"])
def test_bad_connectivity_fails(tmp_path, text, message):
    path = tmp_path / "cell.conn"
    path.write_text(text)
    with pytest.raises(RouteError, match=message):
        read_connectivity(path)
