# ----------------------------------------------------------------------------
# test_rows.py  Split gates and rows placed on their own
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import CELLS_DIR, ROOT, RULE_TEXT, with_value
from poise import logic
from poise.cells import load_parameters
from poise.devices import Device, Rect, gate_contact, rect_gap
from poise.layout import write_gds
from poise.netlist import parse_cdl, render_cdl
from poise.placer import PlaceError, find_units, place_rows, row_sides, side_span, strip_step
from poise.router import (Frame, GateLine, RouteError, check_heads, check_split,
                          contact_offset, merge_npc, split_pairs, top_contact_offset)
from poise.rules import RuleError, load
from poise.views.lef import render_lef, render_site

CASES = Path(__file__).resolve().parent / "cases" / "rows"
FLOP = "pomx_dfbbp_1"
FLOP_INPUTS = ["CLK", "D", "RESET_B", "SET_B"]

# An inverter into a pass gate into an inverter, where a split pass gate
# lets the rows share a strip that the shared order breaks.
THROUGH = """\
.SUBCKT pomx_test A B C VGND VPWR Y Z
MN0 m A VGND VGND {nfet} W=0.42u L=0.15u
MP0 m A VPWR VPWR {pfet} W=0.42u L=0.15u
MN1 m B Y VGND {nfet} W=0.42u L=0.15u
MP1 m C Y VPWR {pfet} W=0.42u L=0.15u
MN2 Z Y VGND VGND {nfet} W=0.42u L=0.15u
MP2 Z Y VPWR VPWR {pfet} W=0.42u L=0.15u
.ENDS pomx_test
"""
THROUGH_INPUTS = ["A", "B", "C"]

# Clock phases made inside, as in the flop, so the pass gate brings no pin
# and a split lets it share the inverter's m strip in both rows.
SPLIT = """\
.SUBCKT pomx_test A CK VGND VPWR Z
MN0 ckn CK VGND VGND {nfet} W=0.42u L=0.15u
MP0 ckn CK VPWR VPWR {pfet} W=0.42u L=0.15u
MN1 ckp ckn VGND VGND {nfet} W=0.42u L=0.15u
MP1 ckp ckn VPWR VPWR {pfet} W=0.42u L=0.15u
MN2 m A VGND VGND {nfet} W=0.42u L=0.15u
MP2 m A VPWR VPWR {pfet} W=0.42u L=0.15u
MN3 m ckn Y VGND {nfet} W=0.42u L=0.15u
MP3 m ckp Y VPWR {pfet} W=0.42u L=0.15u
MN4 Z Y VGND VGND {nfet} W=0.42u L=0.15u
MP4 Z Y VPWR VPWR {pfet} W=0.42u L=0.15u
.ENDS pomx_test
"""
SPLIT_INPUTS = ["A", "CK"]
SINGLE = (1, 1)


def units_of(rules, text):
    return find_units(rules, parse_cdl(text.format(**rules.devices)))


def rows_only(monkeypatch, keep):
    """The search with the arrangements of one placer alone, rows or shared."""
    arrange_orders = logic.arrange_orders

    def only(*arguments, **keywords):
        if keywords.get("rows", False) != keep:
            return []
        return arrange_orders(*arguments, **keywords)
    monkeypatch.setattr(logic, "arrange_orders", only)


# ============================================================================
# Split columns
# ============================================================================

def split_column(rules, channel, x=1150, n_top=1000):
    """Poly, heads and npc of an N gate of a and a P gate of b at one x."""
    licon = rules.rule["licon.1"]
    pad = rules.rule["li.5"]
    contact = n_top + contact_offset(rules)
    p_bottom = n_top + channel
    top_contact = p_bottom - top_contact_offset(rules) - licon
    half = rules.devices["min_l"] // 2
    return [
        *gate_contact(rules, x, contact + licon // 2, "a"),
        *gate_contact(rules, x, top_contact + licon // 2, "b"),
        # each line ends at its own contact level
        Rect("poly", x - half, n_top, x + half, contact + licon + pad, "a"),
        Rect("poly", x - half, top_contact - pad, x + half, p_bottom, "b"),
    ]


def frame_of(rules, channel, n_top=1000):
    return Frame(n_top, n_top + channel, n_top + contact_offset(rules), ())


def split_lines(rules, x=1150):
    half = rules.devices["min_l"] // 2
    return [GateLine(x - half, x + half, "a", frozenset({"nfet"})),
            GateLine(x - half, x + half, "b", frozenset({"pfet"}))]


def test_split_heads_at_poly2_pass(rules):
    check_heads(rules, split_column(rules, rules.channel["split_min_height"]))


def test_split_heads_5nm_inside_poly2_fail(rules):
    with pytest.raises(RouteError, match="poly.2"):
        check_heads(rules, split_column(rules, rules.channel["split_min_height"] - 5))


def test_rule_file_split_minimum_leaves_poly2(rules):
    # the second minimum is the channel at which the two heads stand poly.2 apart
    shapes = split_column(rules, rules.channel["split_min_height"])
    heads = [rect for rect in shapes if rect.layer == "poly" and rect.width > 200]
    assert rect_gap(*heads) == rules.rule["poly.2"]


def test_split_column_at_its_minimum_passes(rules):
    check_split(rules, split_lines(rules), frame_of(rules, rules.channel["split_min_height"]))


def test_split_column_5nm_under_its_minimum_refused(rules):
    # finding 22
    least = rules.channel["split_min_height"]
    with pytest.raises(RouteError, match=f"needs a channel of {least / 1000:g} um, and this one "
                                         f"is {(least - 5) / 1000:g} um"):
        check_split(rules, split_lines(rules), frame_of(rules, least - 5))


def test_unsplit_column_needs_no_second_minimum(rules):
    line = split_lines(rules)[0]
    check_split(rules, [line, replace(line, rows=frozenset({"pfet"}))],
                frame_of(rules, rules.channel["min_height"]))


@pytest.mark.parametrize("channel, shapes", [(1250, 1), (3250, 2)], ids=["merged", "apart"])
def test_split_npc_merged_where_closer_than_npc2(rules, channel, shapes):
    npcs = [rect for rect in split_column(rules, channel) if rect.layer == "npc"]
    assert len(merge_npc(rules, npcs)) == shapes


def test_merged_npc_reaches_back(rules):
    # a rectangle grown by a later merge must absorb one before it
    npcs = [Rect("npc", 0, 0, 370, 370), Rect("npc", 500, 2000, 870, 2370),
            Rect("npc", 500, 400, 870, 1990)]
    assert len(merge_npc(rules, npcs)) == 1


def test_split_minimum_missing_fails(write_rules):
    with pytest.raises(RuleError, match="split_min_height"):
        load(write_rules(with_value(RULE_TEXT, "channel", "split_min_height", None)))


# ============================================================================
# Gates that must cross the channel
# ============================================================================

def device(kind, strips, gates):
    return Device(kind=kind, width=420, strips=strips, gates=gates)


def mid_run_gate(net_across):
    """An N gate between two signal strips inside its run, and a P gate over it."""
    n_row = device("nfet", [(460, "VGND", True), (920, "a", True), (1380, "b", True),
                            (1840, "VGND", True)],
                   [(690, "g", 150, "MN0"), (1150, "t", 150, "MN1"), (1610, "h", 150, "MN2")])
    p_row = device("pfet", [(920, "VPWR", True), (1380, "c", True)],
                   [(1150, net_across, 150, "MP1")])
    return [n_row, p_row]


def test_mid_run_gate_with_foreign_gate_across_refused(rules):
    # finding 24
    with pytest.raises(RouteError, match=r"MN1 \(t\) lies between the signal strips a and b "
                                         r"inside its run.*MP1 \(u\)"):
        logic.check_crossings(rules, mid_run_gate("u"))


def test_mid_run_gate_with_own_net_across_passes(rules):
    logic.check_crossings(rules, mid_run_gate("t"))


def test_gate_beside_a_run_end_may_be_split(rules):
    # the end strip leaves a bar to the break column beside it
    n_row = device("nfet", [(920, "a", True), (1380, "b", True)], [(1150, "t", 150, "MN1")])
    p_row = device("pfet", [(920, "VPWR", True), (1380, "c", True)], [(1150, "u", 150, "MP1")])
    logic.check_crossings(rules, [n_row, p_row])


# ============================================================================
# Row sides
# ============================================================================

def test_stack_rows_take_their_own_spans(rules):
    units = units_of(rules, (CASES / "pomx_rows.cdl").read_text())
    sides = row_sides(rules, units[1], 0, SINGLE)
    spans = {kind: side_span(rules, side) for kind, side in sides.items()}
    assert spans == {"nfet": strip_step(rules, 2000) + 1,
                     "pfet": strip_step(rules, 500) + strip_step(rules, 1000)}


@pytest.mark.parametrize("orientation", [0, 1, 2, 3])
def test_split_pass_gate_shares_its_columns(rules, orientation):
    units = units_of(rules, THROUGH)
    sides = row_sides(rules, units[1], orientation, SINGLE)
    assert [side.offset for side in sides.values()] == [0, 0]
    nets = {kind: (side.items[0].net, side.items[1].net, side.items[2].net)
            for kind, side in sides.items()}
    assert nets["nfet"][1] == "B" and nets["pfet"][1] == "C"
    ends = sorted({"m", "Y"})
    assert nets["nfet"][0] == ends[1 if orientation & 1 else 0]
    assert nets["pfet"][0] == ends[1 if orientation & 2 else 0]


def test_rows_keep_a_stage_on_one_line(rules):
    units = units_of(rules, THROUGH)
    placement = place_rows(rules, units, [0, 0, 3], THROUGH_INPUTS, [SINGLE] * 3)
    lines = logic.gate_lines(rules, logic.draw_runs(rules, placement))
    assert {line.net: line.rows for line in lines if line.net in ("A", "Y")} \
        == {"A": {"nfet", "pfet"}, "Y": {"nfet", "pfet"}}


def run_nets(placement):
    return sorted((run.kind, run.column, tuple(item.net for item in run.items))
                  for run in placement.runs)


def test_rows_join_through_a_split(rules):
    units = units_of(rules, SPLIT)
    placement = place_rows(rules, units, [0, 0, 0, 3, 3], SPLIT_INPUTS, [SINGLE] * 5)
    assert ("nfet", 7, ("VGND", "A", "m", "ckn", "Y")) in run_nets(placement)
    assert ("pfet", 7, ("VPWR", "A", "m", "ckp", "Y")) in run_nets(placement)


def test_neighbouring_pass_gate_breaks_both_rows(rules):
    units = units_of(rules, SPLIT)
    placement = place_rows(rules, units, [0, 0, 0, 4, 0], SPLIT_INPUTS, [SINGLE] * 5)
    assert ("nfet", 7, ("VGND", "A", "m")) in run_nets(placement)
    assert ("pfet", 7, ("VPWR", "A", "m")) in run_nets(placement)


# ============================================================================
# Search
# ============================================================================

def search_width(rules, units, inputs):
    return logic.search_units(rules, "pomx_test", units, inputs).placement.width


@pytest.fixture(scope="module")
def searched(rules):
    """The whole search and the shared orders alone, once for each case."""
    found = {}
    with pytest.MonkeyPatch.context() as patch:
        for name, text, inputs in (("through", THROUGH, THROUGH_INPUTS),
                                   ("split", SPLIT, SPLIT_INPUTS)):
            units = units_of(rules, text)
            choice = logic.search_units(rules, "pomx_test", units, inputs)
            found[name] = [choice]
        rows_only(patch, False)
        for name, text, inputs in (("through", THROUGH, THROUGH_INPUTS),
                                   ("split", SPLIT, SPLIT_INPUTS)):
            found[name].append(search_width(rules, units_of(rules, text), inputs))
    return found


@pytest.mark.parametrize("case", ["through", "split"])
def test_row_search_never_wider_than_shared(searched, case):
    choice, shared = searched[case]
    assert choice.placement.width <= shared


def test_split_saves_a_break(rules, searched):
    choice, shared = searched["split"]
    lines = logic.gate_lines(rules, logic.draw_runs(rules, choice.placement))
    assert choice.placement.rows and split_pairs(rules, lines)
    assert ("nfet", 7, ("VGND", "A", "m", "ckn", "Y")) in run_nets(choice.placement)
    assert choice.placement.width < shared


@pytest.mark.parametrize("first", [0, 1], ids=["narrower first", "narrower second"])
def test_least_of_unequal_arrangements_in_both_orders(rules, first):
    units = units_of(rules, SPLIT)
    found = [logic.route_units(rules, units, SPLIT_INPUTS, [SINGLE] * 5, orientations, 2, True,
                               True)
             for orientations in ([0, 0, 0, 3, 3], [0, 0, 0, 4, 0])]
    assert found[0][0].width < found[1][0].width
    offered = found if first == 0 else found[::-1]
    choice = logic.search(rules, "pomx_test", lambda max_n, max_p, top: offered, levels=(True,),
                          every_track=True)
    assert choice.placement == found[0][0]


def test_row_orders_one_past_the_limit_refused(rules):
    with pytest.raises(PlaceError, match=f"1 to {logic.ORDER_LIMIT} unit orders, "
                                         f"not {logic.ORDER_LIMIT + 1}"):
        logic.arrange_orders(rules, units_of(rules, THROUGH), THROUGH_INPUTS, [SINGLE] * 3,
                             limit=logic.ORDER_LIMIT + 1, rows=True)


def test_device_of_neither_row_named(rules):
    text = THROUGH.replace("MN2 Z Y VGND VGND {nfet}", "MN2 Z Y VGND VGND nokit_nfet")
    with pytest.raises(PlaceError, match="MN2 has the unknown model nokit_nfet"):
        units_of(rules, text)


def test_device_wider_than_its_row_named(rules):
    text = (CASES / "pomx_rows.cdl").read_text().replace("MN2 x m VGND VGND "
                                                         "sky130_fd_pr__nfet_01v8 W=0.42u",
                                                         "MN2 x m VGND VGND "
                                                         "sky130_fd_pr__nfet_01v8 W=3u")
    with pytest.raises(RouteError, match="MN2: W 3 um exceeds the row's"):
        logic.search_units(rules, "pomx_rows", units_of(rules, text), ["A", "B"])


# ============================================================================
# Tracks of the flop's channel
# ============================================================================

@pytest.fixture(scope="module")
def flop_units(rules):
    params = load_parameters(CELLS_DIR / FLOP / f"{FLOP}.toml")
    return find_units(rules, parse_cdl(render_cdl(params, rules)))


def flop_fingers(rules, units):
    return logic.unit_fingers(rules, units, 820, 820)


def test_flop_channel_holds_six_tracks(rules, flop_units):
    assert logic.channel_capacity(rules, flop_units, flop_fingers(rules, flop_units), True) == 6


def test_seventh_track_leaves_no_finger(rules, flop_units):
    # just past the capacity: a frame of seven tracks leaves the P row under
    # the widest single pfet finger
    widest = logic.finger_widths(rules, flop_units, flop_fingers(rules, flop_units))
    rooms = [logic.p_top(rules) - logic.frame_for(rules, n_top, 7, True).p_bottom
             for n_top in range(logic.n_bottom(rules) + widest["nfet"], 2000, 5)]
    assert max(rooms) < widest["pfet"]


def test_order_needing_a_seventh_track_refused(rules, flop_units, monkeypatch):
    # finding 23: this orientation set in rows of their own needs seven tracks
    fingers = flop_fingers(rules, flop_units)
    orientations = [0] * len(flop_units)
    orientations[6] = 4

    def unflipped(rules, units, inputs, fingers, top, rows, capacity, tally, outer):
        return logic.route_units(rules, units, inputs, fingers, orientations, 1, top, rows)
    monkeypatch.setattr(logic, "arrange", unflipped)
    results = logic.arrange_orders(rules, flop_units, FLOP_INPUTS, fingers, top=True, limit=1,
                                   rows=True)
    assert [str(result) for result in results] == [
        "the unit order 0 1 2 3 4 5 6 7 8 9 10 11 12 13 in rows of their own needs 7 tracks, "
        "and the channel holds 6 at these finger counts"]


# ============================================================================
# A gate net joined across columns
# ============================================================================

@pytest.fixture(scope="module")
def rows_cell(rules):
    params = {"name": "pomx_rows", "ports": ["A", "B", "VGND", "VPWR", "Y"]}
    return logic.place_netlist(rules, params, (CASES / "pomx_rows.cdl").read_text(), ["Y"])


def test_gate_net_in_two_columns(rules, rows_cell):
    placement = rows_cell.choice.placement
    lines = logic.gate_lines(rules, logic.draw_runs(rules, placement))
    centres = {line.rows: (line.x0 + line.x1) // 2 for line in lines if line.net == "m"}
    assert placement.rows
    assert centres[frozenset({"nfet"})] != centres[frozenset({"pfet"})]


def test_gate_net_in_two_columns_passes_lvs(rules, rows_cell, tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    text = (CASES / "pomx_rows.cdl").read_text()
    write_gds(rules, rows_cell, tmp_path / "pomx_rows.gds")
    (tmp_path / "pomx_rows.cdl").write_text(text)
    (tmp_path / "pomx_rows.lef").write_text(render_lef(rules, rows_cell))
    (tmp_path / "pomx_tall.site.lef").write_text(render_site(rules))
    shutil.copy(CASES / "rows.toml", tmp_path / "rows.toml")
    result = subprocess.run(["signoff", "extract", "rows.toml"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build" / "extracted" / "pomx_rows.spice").is_file()


# ============================================================================
# Placed cells read back
# ============================================================================

ROWS_PARAMS = {"name": "pomx_rows", "ports": ["A", "B", "VGND", "VPWR", "Y"]}


def place_case(rules, folder):
    return logic.place_netlist(rules, ROWS_PARAMS, (CASES / "pomx_rows.cdl").read_text(), ["Y"],
                               folder)


def test_placed_cell_read_back(rules, tmp_path, monkeypatch):
    first = place_case(rules, tmp_path)
    monkeypatch.setattr(logic, "search_units", lambda *arguments: pytest.fail("searched"))
    again = place_case(rules, tmp_path)
    assert again.shapes == first.shapes
    assert again.search == first.search


@pytest.mark.parametrize("spoil", ["key", "width", "order", "garbled"])
def test_spoiled_placement_is_searched_again(rules, tmp_path, monkeypatch, spoil):
    first = place_case(rules, tmp_path)
    path = tmp_path / "pomx_rows.json"
    text = path.read_text()
    data = json.loads(text)
    if spoil == "garbled":
        path.write_text(text[:len(text) // 2])
    else:
        data[spoil] = {"key": "0" * 64, "width": data["width"] + 1, "order": [9, 9]}[spoil]
        path.write_text(json.dumps(data))
    searched = []
    search_units = logic.search_units

    def counted(*arguments):
        searched.append(arguments[1])
        return search_units(*arguments)
    monkeypatch.setattr(logic, "search_units", counted)
    again = place_case(rules, tmp_path)
    assert searched == ["pomx_rows"]
    assert again.shapes == first.shapes
    assert json.loads(path.read_text())["key"] == json.loads(text)["key"]


def key_of(rules, text):
    return logic.placement_key(rules, parse_cdl(text), ["A", "B"], ["Y"])


def test_key_follows_the_rule_values_not_the_file(rules, write_rules):
    text = (CASES / "pomx_rows.cdl").read_text()
    key = key_of(rules, text)
    moved = load(write_rules(RULE_TEXT))
    assert moved.path != rules.path
    assert key_of(moved, text) == key
    changed = load(write_rules(with_value(RULE_TEXT, "rule", "poly.2", "0.22")))
    assert key_of(changed, text) != key


def test_key_follows_the_netlist_not_its_comments(rules):
    text = (CASES / "pomx_rows.cdl").read_text()
    key = key_of(rules, text)
    assert key_of(rules, "* read from another path\n" + text) == key
    assert key_of(rules, text.replace("L=2u", "L=1.5u")) != key


def test_key_of_a_cell_loaded_by_two_paths(rules, monkeypatch):
    # make views reads the parameter file by a relative path, the tests by an
    # absolute one, and the CDL's first line names the path it was read from
    monkeypatch.chdir(ROOT)
    texts = [render_cdl(load_parameters(folder / FLOP / f"{FLOP}.toml"), rules)
             for folder in (Path("cells"), CELLS_DIR)]
    assert texts[0] != texts[1]
    keys = {logic.placement_key(rules, parse_cdl(text), FLOP_INPUTS, ["Q", "Q_N"])
            for text in texts}
    assert len(keys) == 1
