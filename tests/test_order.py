# ----------------------------------------------------------------------------
# test_order.py  Bounded search over unit orders
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from poise import logic
from poise.netlist import parse_cdl
from poise.placer import PlaceError, find_units

CASE = Path(__file__).resolve().parent / "cases" / "order" / "reorder.cdl"
INPUTS = ["A", "B", "C"]


def case_units(rules, order=None):
    units = find_units(rules, parse_cdl(CASE.read_text()))
    return units if order is None else [units[index] for index in order]


def widest_first(rules, units):
    return logic.search_units(rules, "pomx_test", units, INPUTS).placement.width


# ============================================================================
# Orders
# ============================================================================

def test_netlist_order_comes_first(rules):
    units = case_units(rules)
    orders = logic.unit_orders(units)
    assert orders[0] == (0, 1, 2)
    assert len(set(orders)) == len(orders)


def test_neighbours_share_a_diffusion_net(rules):
    units = case_units(rules)
    for order in logic.unit_orders(units)[1:]:
        for left, right in zip(order, order[1:]):
            assert logic.diffusion_nets(units[left]) & logic.diffusion_nets(units[right])


def test_search_stops_at_its_limit(rules, monkeypatch):
    units = case_units(rules)
    assert len(logic.unit_orders(units)) == 3
    monkeypatch.setattr(logic, "ORDER_LIMIT", 2)
    assert logic.unit_orders(units) == [(0, 1, 2), (1, 0, 2)]
    assert len(logic.arrange_orders(rules, units, INPUTS, [(1, 1)] * 3)) == 2


def test_one_past_the_limit_refused(rules):
    with pytest.raises(PlaceError, match=f"1 to {logic.ORDER_LIMIT} unit orders, "
                                         f"not {logic.ORDER_LIMIT + 1}"):
        logic.unit_orders(case_units(rules), logic.ORDER_LIMIT + 1)


# ============================================================================
# Search
# ============================================================================

def test_reordering_saves_a_break(rules, monkeypatch):
    units = case_units(rules)
    searched = widest_first(rules, units)
    monkeypatch.setattr(logic, "ORDER_LIMIT", 1)
    netlist = widest_first(rules, units)
    assert searched < netlist


def test_search_never_wider_than_netlist_order(rules, monkeypatch):
    for order in ((0, 1, 2), (1, 0, 2), (2, 0, 1), (0, 2, 1)):
        units = case_units(rules, order)
        searched = widest_first(rules, units)
        with monkeypatch.context() as patch:
            patch.setattr(logic, "ORDER_LIMIT", 1)
            netlist = widest_first(rules, units)
        assert searched <= netlist


def test_least_of_unequal_orders_in_both_orders(rules):
    # The netlist order and the order of the two inverters side by side score
    # apart, and the narrower one is found whichever is written first.
    scores = {}
    for order in ((0, 1, 2), (2, 0, 1)):
        results = logic.arrange_orders(rules, case_units(rules, order), INPUTS, [(1, 1)] * 3,
                                       top=True, limit=2)
        scores[order] = [(placement.width, plan.count) for placement, _, plan in results]
    assert scores[(0, 1, 2)][0] != scores[(2, 0, 1)][0]
    assert widest_first(rules, case_units(rules, (0, 1, 2))) == widest_first(
        rules, case_units(rules, (2, 0, 1))) == min(
        score[0] for scores_of_order in scores.values() for score in scores_of_order)
