# ----------------------------------------------------------------------------
# test_heads.py  Gate contacts over their own gate lines
# ----------------------------------------------------------------------------

import pytest

from poise.devices import Rect, gate_contact
from poise.placer import Column, Placement
from poise.router import (Frame, GateLine, HeadError, Plan, RouteError, check_heads, column_x,
                          contact_offset, draw_channel, place_heads)

# Contact heights of two levels, far enough apart for poly.2
LOW = 2000
HIGH = 3000


def gate_at(rules, column, net):
    """An N-row gate line halfway between a column and the next."""
    x = column_x(rules, column) + rules.row["site_width"] // 2
    half = rules.devices["min_l"] // 2
    return GateLine(x - half, x + half, net, frozenset({"nfet"}))


def centre(line):
    return (line.x0 + line.x1) // 2


# ============================================================================
# Geometry check
# ============================================================================

def test_adjacent_heads_on_one_level_fail(rules):
    shapes = gate_contact(rules, 920, LOW, "a") + gate_contact(rules, 1380, LOW, "b")
    with pytest.raises(RouteError, match=r"of a at x = 0\.92 um .* poly\.2 .* of b"):
        check_heads(rules, shapes)


def test_adjacent_heads_on_alternating_levels_pass(rules):
    shapes = gate_contact(rules, 920, LOW, "a") + gate_contact(rules, 1380, HIGH, "b")
    check_heads(rules, shapes)


def head_pitch(rules):
    """Least centre distance of two heads on one level: poly.2 between their poly."""
    return rules.rule["licon.1"] + 2 * rules.rule["licon.8"] + rules.rule["poly.2"]


def test_heads_at_poly2_pass(rules):
    check_heads(rules, gate_contact(rules, 920, LOW, "a")
                + gate_contact(rules, 920 + head_pitch(rules), LOW, "b"))


def test_heads_5nm_inside_poly2_fail(rules):
    with pytest.raises(RouteError, match="poly.2"):
        check_heads(rules, gate_contact(rules, 920, LOW, "a")
                    + gate_contact(rules, 920 + head_pitch(rules) - 5, LOW, "b"))


def pad_and_strap(rules, gap):
    pad, = [rect for rect in gate_contact(rules, 1380, LOW, "g") if rect.layer == "li1"]
    strap = Rect("li1", pad.x1 + gap, 0, pad.x1 + gap + rules.rule["li.1"],
                 rules.row["height"], "s")
    return gate_contact(rules, 1380, LOW, "g") + [strap]


def test_pad_at_li3_passes(rules):
    check_heads(rules, pad_and_strap(rules, rules.rule["li.3"]))


def test_pad_5nm_inside_li3_fails(rules):
    with pytest.raises(RouteError, match="li.3"):
        check_heads(rules, pad_and_strap(rules, rules.rule["li.3"] - 5))


def test_pad_beside_signal_strap_fails(rules):
    x = 1380 + rules.row["site_width"] // 2
    half = rules.rule["li.1"] // 2
    strap = Rect("li1", x - half, 0, x + half, rules.row["height"], "s")
    pad, = [rect for rect in gate_contact(rules, 1380, LOW, "g") if rect.layer == "li1"]
    assert strap.x0 - pad.x1 == 60
    with pytest.raises(RouteError, match=r"of g at x = 1\.38 um .* li\.3 .* of s"):
        check_heads(rules, gate_contact(rules, 1380, LOW, "g") + [strap])


# ============================================================================
# Head choice
# ============================================================================

def squeezed(rules):
    """Gate g between gates of a and b, so no column beside it can hold a plain head.

    Column 2 holds a P signal strip and column 3 a supply strap, and neither
    has an N signal strip.
    """
    columns = (Column(), Column(nfet="VGND"), Column(pfet="p"), Column(nfet="VGND", pfet="VPWR"),
               Column(), Column(), Column())
    lines = [gate_at(rules, 1, "a"), gate_at(rules, 2, "g"), gate_at(rules, 3, "b")]
    return Placement(columns, (), (), ()), lines


def test_head_over_own_gate_chosen(rules):
    placement, lines = squeezed(rules)
    plan = Plan()
    place_heads(rules, placement, lines, plan, over=True)
    assert plan.heads == {1: "a", 3: "g", 4: "b"}
    assert plan.over == {("bottom", 3)}
    assert plan.shifted == {("bottom", 3): centre(lines[1])}


def test_head_over_own_gate_off_fails(rules):
    placement, lines = squeezed(rules)
    with pytest.raises(HeadError, match="gate contact of g"):
        place_heads(rules, placement, lines, Plan())


def test_head_over_gate_beside_signal_strip_refused(rules):
    placement, lines = squeezed(rules)
    columns = list(placement.columns)
    columns[2] = Column(nfet="s", pfet="p")
    with pytest.raises(HeadError, match="gate contact of g"):
        place_heads(rules, Placement(tuple(columns), (), (), ()), lines, Plan(), over=True)


def test_jog_joins_pad_and_column(rules):
    placement, lines = squeezed(rules)
    plan = Plan()
    place_heads(rules, placement, lines, plan, over=True)
    plan.bottom = dict(plan.heads)
    n_top = 1000
    frame = Frame(n_top, 4000, n_top + contact_offset(rules), ())
    shapes = draw_channel(rules, plan, placement, lines, frame, {})
    check_heads(rules, shapes)

    li1 = [rect for rect in shapes if rect.layer == "li1" and rect.net == "g"]
    pad, = [rect for rect in li1 if rect.x0 == centre(lines[1]) - rect.width // 2]
    riser, = [rect for rect in li1 if rect.x0 > pad.x1]
    jog = Rect("li1", pad.x0, pad.y0, riser.x1, pad.y1, "g")
    assert jog in shapes
    assert riser.y0 == pad.y0
