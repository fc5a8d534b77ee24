# ----------------------------------------------------------------------------
# test_devices.py  Transistors, gate contacts and ties
# ----------------------------------------------------------------------------

import itertools
import math
from collections import namedtuple

import pytest

from poise.devices import Gate, Strip, diffusion_run, fet, gate_contact, tie
from poise.rules import GRID_NM, RuleError

COLUMN = 460
LARGE = (2000, 500)

Case = namedtuple("Case", "kind fingers size column")
CASES = [Case(*values) for values in itertools.product(
    ("nfet", "pfet"), range(1, 9), ("smallest", "large"), (None, COLUMN))]


def case_id(case):
    return f"{case.kind}-{case.fingers}f-{case.size}-{case.column or 'free'}"


def layer(shapes, name):
    return [rect for rect in shapes if rect.layer == name]


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def enclosure(outer, inner):
    """Left, bottom, right and top margins of inner within outer."""
    return (inner.x0 - outer.x0, inner.y0 - outer.y0,
            outer.x1 - inner.x1, outer.y1 - inner.y1)


def encloses_one_way(outer, inner, amount):
    left, bottom, right, top = enclosure(outer, inner)
    return min(left, right) >= amount or min(bottom, top) >= amount


def strip_licons(device, centre):
    return [rect for rect in layer(device.shapes, "licon") if rect.x0 + rect.x1 == 2 * centre]


@pytest.fixture(params=CASES, ids=case_id)
def case(request):
    return request.param


@pytest.fixture
def device(rules, case):
    if case.size == "smallest":
        width, length = rules.devices["min_w"], rules.devices["min_l"]
    else:
        width, length = LARGE
    return fet(rules, case.kind, width, length, case.fingers, "A", "S", "D", column=case.column)


# ============================================================================
# Fingered transistors
# ============================================================================

def test_on_grid(device):
    for rect in device.shapes:
        assert all(value % GRID_NM == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect


def test_one_shared_diffusion(device, case):
    assert len(layer(device.shapes, "diff")) == 1
    assert len(device.strips) == case.fingers + 1
    assert len(layer(device.shapes, "poly")) == case.fingers


def test_contacted_strips_have_licons_and_strap(device):
    for centre, net, contacted in device.strips:
        assert contacted
        licons = strip_licons(device, centre)
        straps = [rect for rect in layer(device.shapes, "li1") if rect.x0 + rect.x1 == 2 * centre]
        assert licons and len(straps) == 1
        assert {rect.net for rect in licons + straps} == {net}
        for licon in licons:
            assert min(enclosure(straps[0], licon)) >= 0


def test_licon_to_gate(rules, device):
    for licon, poly in itertools.product(layer(device.shapes, "licon"),
                                         layer(device.shapes, "poly")):
        assert gap(licon, poly) >= rules.rule["licon.11"]


def test_diffusion_encloses_licons(rules, device):
    diff, = layer(device.shapes, "diff")
    for licon in layer(device.shapes, "licon"):
        left, bottom, right, top = enclosure(diff, licon)
        assert min(left, right, bottom, top) >= rules.rule["licon.5a"]
        assert min(bottom, top) >= rules.rule["licon.5c"]


def test_poly_endcap(rules, device):
    diff, = layer(device.shapes, "diff")
    for poly in layer(device.shapes, "poly"):
        assert diff.y0 - poly.y0 >= rules.rule["poly.8"]
        assert poly.y1 - diff.y1 >= rules.rule["poly.8"]


def test_diffusion_past_outer_gates(rules, device):
    diff, = layer(device.shapes, "diff")
    polys = layer(device.shapes, "poly")
    assert min(poly.x0 for poly in polys) - diff.x0 >= rules.rule["poly.7"]
    assert diff.x1 - max(poly.x1 for poly in polys) >= rules.rule["poly.7"]


def test_poly_spacing(rules, device):
    for a, b in itertools.combinations(layer(device.shapes, "poly"), 2):
        assert gap(a, b) >= rules.rule["poly.2"]


def test_licon_spacing(rules, device):
    for a, b in itertools.combinations(layer(device.shapes, "licon"), 2):
        assert gap(a, b) >= rules.rule["licon.2"]


def test_li1_spacing(rules, device):
    for a, b in itertools.combinations(layer(device.shapes, "li1"), 2):
        if a.net != b.net:
            assert gap(a, b) >= rules.rule["li.3"]


@pytest.mark.parametrize("case", [case for case in CASES if case.column], ids=case_id)
def test_strips_on_column(device):
    for centre, _, _ in device.strips:
        assert centre % COLUMN == COLUMN // 2
        assert strip_licons(device, centre)


# ============================================================================
# Series stacks
# ============================================================================

def series_stack(rules, column, span=0):
    length = rules.devices["min_l"]
    items = [Strip("Y"), Gate("A", length, span=span), Strip("x1", contacted=False),
             Gate("B", length, span=span), Strip("VGND")]
    return diffusion_run(rules, "nfet", rules.devices["min_w"], items, column=column)


def test_series_stack_gates_at_poly_spacing(rules):
    device = series_stack(rules, None)
    first, second = sorted(layer(device.shapes, "poly"), key=lambda rect: rect.x0)
    assert second.x0 - first.x1 == rules.rule["poly.2"]
    assert not strip_licons(device, device.strips[1][0])
    assert not [rect for rect in device.shapes if rect.net == "x1"]


def test_series_stack_on_columns_keeps_the_gate_pitch(rules):
    # On columns the inner strip is centred on a column too, so the gates
    # line up with those of a row of contacted strips.
    device = series_stack(rules, COLUMN)
    first, second = sorted(layer(device.shapes, "poly"), key=lambda rect: rect.x0)
    assert second.x0 - first.x1 >= rules.rule["poly.2"]
    assert second.x0 - first.x0 == COLUMN
    assert [centre % COLUMN for centre, _, _ in device.strips] == [COLUMN // 2] * 3
    assert not strip_licons(device, device.strips[1][0])


def test_gate_span_widens_the_step(rules):
    device = series_stack(rules, COLUMN, span=3)
    centres = [centre for centre, _, _ in device.strips]
    assert [right - left for left, right in zip(centres, centres[1:])] == [3 * COLUMN] * 2
    gates = [x for x, _, _, _ in device.gates]
    assert [gate - left for gate, left in zip(gates, centres)] == [3 * COLUMN // 2] * 2


# ============================================================================
# Bad inputs
# ============================================================================

def test_width_under_minimum_fails(rules):
    with pytest.raises(RuleError, match="min_w"):
        fet(rules, "nfet", rules.devices["min_w"] - GRID_NM, rules.devices["min_l"], 1,
            "A", "VGND", "Y")


def test_zero_fingers_fails(rules):
    with pytest.raises(RuleError, match="finger"):
        fet(rules, "nfet", rules.devices["min_w"], rules.devices["min_l"], 0, "A", "VGND", "Y")


def test_even_item_list_fails(rules):
    items = [Strip("VGND"), Gate("A", rules.devices["min_l"])]
    with pytest.raises(RuleError):
        diffusion_run(rules, "nfet", rules.devices["min_w"], items)


def test_uncontacted_outer_strip_fails(rules):
    items = [Strip("VGND", contacted=False), Gate("A", rules.devices["min_l"]), Strip("Y")]
    with pytest.raises(RuleError, match="outer"):
        diffusion_run(rules, "nfet", rules.devices["min_w"], items)


def test_unknown_kind_fails(rules):
    with pytest.raises(RuleError, match="xfet"):
        fet(rules, "xfet", rules.devices["min_w"], rules.devices["min_l"], 1, "A", "VGND", "Y")


# ============================================================================
# Gate contacts
# ============================================================================

def test_gate_contact_enclosures(rules):
    shapes = gate_contact(rules, 690, 2720, "A")
    licon, = layer(shapes, "licon")
    poly, = layer(shapes, "poly")
    npc, = layer(shapes, "npc")
    li1, = layer(shapes, "li1")
    assert min(enclosure(poly, licon)) >= rules.rule["licon.8"]
    assert encloses_one_way(poly, licon, rules.rule["licon.8a"])
    assert min(enclosure(npc, licon)) >= rules.rule["licon.15"]
    assert min(enclosure(li1, licon)) >= 0
    assert encloses_one_way(li1, licon, rules.rule["li.5"])
    assert licon.width == licon.height == rules.rule["licon.1"]


# ============================================================================
# Ties
# ============================================================================

@pytest.mark.parametrize("kind, net, implant, rule", [("ptap", "VGND", "psdm", "psd.5b"),
                                                      ("ntap", "VPWR", "nsdm", "nsd.5b")])
def test_tie_enclosures(rules, kind, net, implant, rule):
    shapes = tie(rules, kind, 145, 315, 315, 2095, net)
    tap, = layer(shapes, "tap")
    well_implant, = layer(shapes, implant)
    licons = layer(shapes, "licon")
    assert licons
    for licon in licons:
        left, bottom, right, top = enclosure(tap, licon)
        assert min(left, right) >= 0
        assert min(bottom, top) >= rules.rule["licon.7"]
    assert min(enclosure(well_implant, tap)) == rules.rule[rule]


def test_smallest_tie_passes(rules):
    licon = rules.rule["licon.1"]
    tie(rules, "ptap", 0, 0, licon, licon + 2 * rules.rule["licon.7"], "VGND")


def test_narrow_tie_fails(rules):
    with pytest.raises(RuleError, match="width"):
        tie(rules, "ptap", 0, 0, rules.rule["licon.1"] - GRID_NM, 1000, "VGND")


def test_short_tie_fails(rules):
    height = rules.rule["licon.1"] + 2 * rules.rule["licon.7"] - GRID_NM
    with pytest.raises(RuleError, match="height"):
        tie(rules, "ntap", 0, 0, rules.rule["licon.1"], height, "VPWR")
