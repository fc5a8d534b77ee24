# ----------------------------------------------------------------------------
# test_folds.py  Broken-loop readings and the margin study's choices
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from poise.study.folds import (FoldOutside, crossing, fold_of, largest_square, loop_excess,
                               read_sweep)
from poise.study.margins import CASES, MarginError
from poise.study.report import (POINTS, agreement, keeper_factor, millivolts, setting_device,
                                worst)
from poise.study.variants import drawn_variant

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def case(name):
    return next(case for case in CASES if case.name == name)


def tanh_gate(threshold, gain=20.0):
    """An inverting gate of the given switching point, as a smooth curve."""
    return lambda x: VDD / 2 * (1 - math.tanh(gain * (x - threshold)))


# ============================================================================
# Loop excess and fold
# ============================================================================

def test_excess_of_a_loop_with_its_stored_state():
    # output passes its input above the metastable point: the stored state exists
    inputs = [index / 100 * VDD for index in range(101)]
    outputs = [VDD * 0.98 if x > 0.9 else 0.02 for x in inputs]
    assert loop_excess(inputs, outputs, held_high=True) > 0
    assert loop_excess([VDD - x for x in inputs][::-1],
                       [VDD - y for y in outputs][::-1], held_high=False) > 0


def test_excess_without_the_stored_state_is_negative():
    inputs = [index / 100 * VDD for index in range(101)]
    outputs = [0.02 + 0.5 * x for x in inputs]
    assert loop_excess(inputs, outputs, held_high=True) < 0


def test_fold_of_a_known_line():
    # excess = 16 (V - 0.2564): the fold lies at 256.4 mV
    values = [0.2464 + 0.002 * index for index in range(11)]
    excesses = [16 * (value - 0.2564) for value in values]
    assert fold_of(case("write1"), values, excesses) == pytest.approx(0.2564, abs=1e-7)
    falling = [-excess for excess in excesses]
    assert fold_of(case("hold0"), values, falling) == pytest.approx(0.2564, abs=1e-7)


@pytest.mark.parametrize("sign, direction", [(1, -1), (-1, 1)])
def test_fold_outside_the_grid_names_its_side(sign, direction):
    values = [0.1 + 0.002 * index for index in range(11)]
    with pytest.raises(FoldOutside) as error:
        fold_of(case("write1"), values, [sign * 0.5] * 11)
    assert error.value.direction == direction


def test_two_folds_on_the_grid_fail():
    values = [0.1 + 0.002 * index for index in range(5)]
    with pytest.raises(MarginError, match="does not fold once"):
        fold_of(case("write1"), values, [-1, 1, -1, 1, 1])


def test_fold_in_the_wrong_sense_fails():
    values = [0.1 + 0.002 * index for index in range(5)]
    with pytest.raises(MarginError, match="does not fold once"):
        fold_of(case("write1"), values, [1, 1, -1, -1, -1])


def test_crossing_interpolates():
    assert crossing([0.0, 1.0, 2.0], [1.0, 0.5, -0.5]) == pytest.approx(1.5)
    with pytest.raises(MarginError, match="no crossing"):
        crossing([0.0, 1.0], [1.0, 0.5])


# ============================================================================
# Sweep files
# ============================================================================

def test_sweep_file_reads(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(xdut.mb_k) v(xdut.mb)\n 0 0 1.8\n 0.9 0.9 0.9\n 1.8 1.8 0\n")
    columns = read_sweep(path, ["v(xdut.mb_k)", "v(xdut.mb)"])
    assert columns["v(xdut.mb)"] == [1.8, 0.9, 0.0]


@pytest.mark.parametrize("text, message", [
    (" v-sweep v(xdut.mb)\n 0 1.8\n 1 0.9\n 2 0\n", "columns"),
    (" v-sweep v(xdut.mb_k) v(xdut.mb)\n 0 0 1.8\n 1 x 0.9\n 2 2 0\n", "unread"),
    (" v-sweep v(xdut.mb_k) v(xdut.mb)\n 0 0 1.8\n 1 1\n 2 2 0\n", "2 columns"),
    (" v-sweep v(xdut.mb_k) v(xdut.mb)\n 0 0 1.8\n", "fewer than three"),
    (" v-sweep v(xdut.mb_k) v(xdut.mb)\n 0 0 1.8\n 2 2 0\n 1 1 0.9\n", "does not rise"),
    ("", "empty"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(MarginError, match=message):
        read_sweep(path, ["v(xdut.mb_k)", "v(xdut.mb)"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MarginError, match="No such file"):
        read_sweep(tmp_path / "absent.txt", ["v(xdut.mb)"])


# ============================================================================
# Butterfly
# ============================================================================

def butterfly(threshold_one, threshold_two, gain=200.0):
    xs = [index / 1000 * VDD for index in range(1001)]
    one, two = tanh_gate(threshold_one, gain), tanh_gate(threshold_two, gain)
    return [(x, one(x)) for x in xs], [(y, two(y)) for y in xs]


def test_square_of_sharp_symmetric_gates():
    # Sharp gates switching at half the supply leave square lobes of that side.
    first, second = butterfly(0.9, 0.9)
    squares = largest_square(first, second)
    assert squares["upper"] == pytest.approx(0.9, rel=0.03)
    assert squares["lower"] == pytest.approx(0.9, rel=0.03)


@pytest.mark.parametrize("one, two", [(0.7, 0.9), (0.9, 0.7)])
def test_squares_follow_the_switching_points(one, two):
    # The lobe on the stored-1 side (x high, y low) is bounded by the first
    # gate's switching point from below and the second's from above.
    first, second = butterfly(one, two)
    squares = largest_square(first, second)
    assert squares["lower"] == pytest.approx(min(VDD - one, two), rel=0.03)
    assert squares["upper"] == pytest.approx(min(one, VDD - two), rel=0.03)


def test_curves_that_do_not_overlap_fail():
    with pytest.raises(MarginError, match="do not overlap"):
        largest_square([(0, 1.8), (0.1, 1.7)], [(1.7, 0.0), (1.8, 0.1)])


# ============================================================================
# Worst point, setting device and agreement
# ============================================================================

@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_in_either_order(order):
    low = {"write1": 0.2535, "write0": 0.59, "hold1": 0.86, "hold0": 0.70}
    high = {"write1": 0.31, "write0": 0.62, "hold1": 0.84, "hold0": 0.58}
    points = [POINTS[0], POINTS[1]]
    results = dict(zip(points, [low, high] if order == 0 else [high, low]))
    point, name, value = worst(results, "write")
    assert (name, value) == ("write1", 0.2535) and results[point] is low
    point, name, value = worst(results, "hold")
    assert (name, value) == ("hold0", 0.58) and results[point] is high


@pytest.mark.parametrize("changes", [
    {"MNmf0": -0.0277, "MPd": 0.0040},
    {"MPd": 0.0040, "MNmf0": -0.0277},
])
def test_setting_device_is_the_largest_move_in_either_order(changes):
    assert setting_device(changes) == ("MNmf0", -0.0277)


def test_setting_device_takes_a_rise_over_a_smaller_fall():
    assert setting_device({"MPsb1": 0.0100, "MNsb1": -0.0019}) == ("MPsb1", 0.0100)
    with pytest.raises(MarginError, match="no device"):
        setting_device({})


def test_agreement_just_inside_and_past_ten_percent():
    assert agreement(0.2535, 0.2535 * 1.099) < 0.10
    assert agreement(0.2535, 0.2535 * 1.101) > 0.10
    assert agreement(0.2535, 0.2535 * 0.899) > 0.10


def test_millivolts_drops_the_sign_of_zero():
    assert millivolts(-0.00001, signed=True) == "0.0"
    assert millivolts(-0.0277, signed=True) == "-27.7"
    assert millivolts(0.0100, signed=True) == "+10.0"


# ============================================================================
# Keeper sweep
# ============================================================================

def sweep_of(values):
    """Keeper results from {factor: [write margins at two points]}."""
    keeper = {}
    for factor, margins in values.items():
        for index, margin in enumerate(margins):
            keeper[factor, POINTS[index]] = {"write0": margin, "write1": 0.8}
    return keeper


def test_keeper_factor_is_the_least_that_fails():
    keeper = sweep_of({1: [0.61, 0.65], 12: [0.24, 0.28], 16: [0.32, -0.021]})
    assert keeper_factor(keeper) == 16
    keeper = sweep_of({1: [0.61, 0.65], 12: [0.099, 0.28], 16: [0.32, -0.021]})
    assert keeper_factor(keeper) == 12


@pytest.mark.parametrize("margins", [[0.101, 0.099], [0.099, 0.101]])
def test_keeper_factor_just_past_the_bound_in_either_order(margins):
    assert keeper_factor(sweep_of({1: [0.6, 0.6], 12: margins})) == 12
    assert keeper_factor(sweep_of({1: [0.6, 0.6], 12: [0.101, 0.101]})) is None


def test_keeper_factor_counts_a_failed_write():
    assert keeper_factor(sweep_of({1: [0.6, 0.6], 8: [0.4, None]})) == 8


def test_variant_with_an_unknown_size_fails(tmp_path):
    with pytest.raises(MarginError, match="pomx_dfbbp_1: no size keeper_wx"):
        drawn_variant(ROOT / "cells" / "pomx_dfbbp_1" / "pomx_dfbbp_1.toml",
                      {"keeper_wx": 1.0}, tmp_path / "variant",
                      rules_path=ROOT / "rules" / "sky130_tall.toml")
