# ----------------------------------------------------------------------------
# test_logic.py  Channel height and finger widths of the logic cells
# ----------------------------------------------------------------------------

import pytest

from conftest import CELLS_DIR, RULE_TEXT, with_value
from poise.cells import build, load_parameters
from poise.logic import n_bottom, p_top
from poise.router import RouteError
from poise.rules import load

LOGIC_CELLS = ("pomx_inv_2", "pomx_buf_16", "pomx_inv_8", "pomx_nand2_2", "pomx_conb_1")


def parameters(name):
    return load_parameters(CELLS_DIR / name / f"{name}.toml")


def layer(cell, name):
    return [rect for rect in cell.shapes if rect.layer == name]


@pytest.fixture(params=LOGIC_CELLS)
def cell(rules, request):
    return build(rules, parameters(request.param))


# ============================================================================
# Channel
# ============================================================================

def test_channel_at_least_minimum(rules, cell):
    n_top, p_bottom = cell.channel
    assert p_bottom - n_top >= rules.channel["min_height"]


def test_channel_holds_nwell_edge(rules, cell):
    n_top, p_bottom = cell.channel
    assert n_top + rules.rule["difftap.9"] <= rules.wells["nwell_bottom"]
    assert p_bottom - rules.rule["difftap.8"] >= rules.wells["nwell_bottom"]


def test_inverter_channel_is_minimum(rules):
    cell = build(rules, parameters("pomx_inv_2"))
    n_top, p_bottom = cell.channel
    assert cell.tracks == 0
    assert p_bottom - n_top == rules.channel["min_height"]


def test_inverter_three_sites_two_fingers(rules):
    params = parameters("pomx_inv_2")
    cell = build(rules, params)
    assert cell.width == 3 * rules.row["site_width"]
    diffs = layer(cell, "diff")
    assert len(diffs) == 2
    totals = []
    for diff in diffs:
        gates = [poly for poly in layer(cell, "poly")
                 if poly.y0 < diff.y0 and poly.y1 > diff.y1 and diff.x0 < poly.x0 < diff.x1]
        assert len(gates) == 2
        assert {poly.width for poly in gates} == {round(params["size"]["l"] * 1000)}
        assert diff.x0 == cell.width - diff.x1 == rules.rule["difftap.3"] // 2
        totals.append(len(gates) * diff.height)
    assert sorted(totals) == [round(params["size"][key] * 1000) for key in ("wn", "wp")]


def test_inverter_pin_in_channel_on_first_column(rules):
    cell = build(rules, parameters("pomx_inv_2"))
    n_top, p_bottom = cell.channel
    centre = rules.row["column"]
    pins = cell.pins["A"]
    assert any(pin.x0 + pin.x1 == 2 * centre for pin in pins)
    assert all(n_top < pin.y0 and pin.y1 < p_bottom for pin in pins)


def test_inverter_without_outer_straps_keeps_four_sites(rules):
    cell = build(rules, {**parameters("pomx_inv_2"), "outer_straps": False})
    assert cell.width == 4 * rules.row["site_width"]


def test_buffer_channel_has_tracks(rules):
    cell = build(rules, parameters("pomx_buf_16"))
    assert cell.tracks == 2


# ============================================================================
# Fingers
# ============================================================================

def test_fingers_fit_rows(rules, cell):
    n_top, p_bottom = cell.channel
    for diff in layer(cell, "diff"):
        if diff.y1 <= n_top:
            assert diff.y1 == n_top and diff.y0 >= n_bottom(rules)
        else:
            assert diff.y0 == p_bottom and diff.y1 <= p_top(rules)


def test_channel_too_tall_for_fingers_fails(write_rules):
    # A minimum channel of 4 um leaves neither row room for a 0.42 um finger.
    rules = load(write_rules(with_value(RULE_TEXT, "channel", "min_height", "4.0")))
    with pytest.raises(RouteError, match="the channel cannot hold"):
        build(rules, parameters("pomx_inv_2"))
