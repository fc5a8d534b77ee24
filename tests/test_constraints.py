# ----------------------------------------------------------------------------
# test_constraints.py  Constraint criteria, searches and their readers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from poise.characterise import constraints
from poise.characterise.constraints import (EXPANSIONS, NEIGHBOUR_PS, PREDICTED_PS,
                                            RESOLUTION_NS, ConstraintError, arc_tables,
                                            floor_ps, parse_searches, passes, pulse_searches,
                                            render_deck, replay, seed, sweep_offsets)
from poise.characterise.grid import corner
from poise.characterise.sweepread import (SweepError, boundary, clock_to_q, crossing, find_search,
                                          pushout_holds, read_wave, state_kept, sweep_passes)

CASES = Path(__file__).parent / "cases" / "constraints"
VDD = 1.8
SETUP = find_search("setup_rise.c1.r1")
REMOVAL = find_search("removal_SET_B.c1.r1")


def wave(name):
    return read_wave(CASES / f"{name}.txt", constraints.WAVES)


def reference():
    trigger = constraints.window_times(SETUP, constraints.REFERENCE_NS)["tcq.trig_at"]
    return clock_to_q(wave("setup_rise_reference"), VDD, trigger, True)


# ============================================================================
# Criteria on recorded waveforms
# ============================================================================

def test_setup_either_side_of_the_pushout_bound():
    assert sweep_passes(SETUP, wave("setup_235ps"), VDD, 0.235, reference())
    assert not sweep_passes(SETUP, wave("setup_230ps"), VDD, 0.230, reference())


def test_pushout_just_under_and_just_over_its_bound():
    trigger = constraints.window_times(SETUP, 0.235)["tcq.trig_at"]
    tcq = clock_to_q(wave("setup_235ps"), VDD, trigger, True)
    assert pushout_holds(tcq, tcq / 1.0999)
    assert not pushout_holds(tcq, tcq / 1.1001)


def test_q_that_never_switches_fails_rather_than_reading_zero():
    trigger = constraints.window_times(SETUP, -0.2)["tcq.trig_at"]
    assert clock_to_q(wave("setup_late_d"), VDD, trigger, True) is None
    assert not pushout_holds(None, reference())
    assert not sweep_passes(SETUP, wave("setup_late_d"), VDD, -0.2, reference())
    figures = {"tcq": None, "q_end": VDD, "qn_end": 0.0}
    assert not passes(SETUP, VDD, figures, reference())


def test_forced_state_lost_one_ps_before_clk_falls_fails():
    times = constraints.window_times(REMOVAL, 0.165)
    start = times["high_min.from"]
    lost = crossing(wave("removal_165ps"), "v(q)", VDD / 2, False, start)
    assert lost is not None
    assert not state_kept(wave("removal_165ps"), VDD, 1, start, lost + 0.001)
    assert not sweep_passes(REMOVAL, wave("removal_165ps"), VDD, 0.165, None)


def test_forced_state_kept_until_clk_falls_passes():
    assert sweep_passes(REMOVAL, wave("removal_175ps"), VDD, 0.175, None)


def test_kept_state_on_figures():
    good = {"high_min": 1.7, "low_max": 0.1, "high_end": 1.79, "low_end": 0.01}
    assert passes(REMOVAL, VDD, good, None)
    assert not passes(REMOVAL, VDD, {**good, "high_min": VDD / 2 - 0.001}, None)
    assert not passes(REMOVAL, VDD, {**good, "low_max": VDD / 2 + 0.001}, None)


def test_pushout_without_reference_fails():
    with pytest.raises(ConstraintError, match="no reference"):
        passes(SETUP, VDD, {"tcq": 0.7, "q_end": VDD, "qn_end": 0.0}, None)
    with pytest.raises(SweepError, match="no reference"):
        pushout_holds(0.7, None)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(clk)\n 0 0\n", "columns"),
    (" time " + " ".join(constraints.WAVES) + "\n 0 0 0 0 0 0\n", "6 columns"),
    (" time " + " ".join(constraints.WAVES) + "\n 0 0 0 0 0 0 x\n", "unread"),
    (" time " + " ".join(constraints.WAVES) + "\n 1e-9 0 0 0 0 0 0\n 0 0 0 0 0 0 0\n",
     "does not run forward"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        read_wave(path, constraints.WAVES)


# ============================================================================
# Sweep boundary
# ============================================================================

@pytest.mark.parametrize("results, found", [
    ([False, False, True, True], 0.010),
    ([False, True, False, True], 0.015),
])
def test_sweep_boundary(results, found):
    assert boundary([0.0, 0.005, 0.010, 0.015], results) == found


@pytest.mark.parametrize("results", [[True, True, True], [False, False, False]])
def test_sweep_without_a_boundary_fails(results):
    with pytest.raises(SweepError, match="holds no boundary"):
        boundary([0.0, 0.005, 0.010], results)


def test_sweep_grid_lies_on_whole_steps():
    offsets = sweep_offsets(0.2386)
    assert offsets[0] == pytest.approx(0.190) and offsets[-1] == pytest.approx(0.285)
    assert all(round(offset / 0.005, 6).is_integer() for offset in offsets)


# ============================================================================
# Searches
# ============================================================================

@pytest.mark.parametrize("first, second", [(200, 260), (260, 200)])
def test_seed_spans_unequal_neighbours_in_either_order(first, second):
    search = arc_tables(["SET_B", "RESET_B"])["setup_rise"][1]
    search.neighbours, search.predict = [0, 2], ()
    results = {0: first, 2: second}
    assert seed(search, results) == (200 - NEIGHBOUR_PS, 260 + NEIGHBOUR_PS, NEIGHBOUR_PS)


@pytest.mark.parametrize("above, beside", [(186, 109), (109, 186)])
def test_seed_of_an_additive_prediction(above, beside):
    # c1.r1 is fifth in the snake: above it c0.r1, beside it c1.r2, diagonal c0.r2
    search = arc_tables(["SET_B", "RESET_B"])["setup_rise"][4]
    assert search.predict == (1, 3, 2)
    results = {1: above, 3: beside, 2: 61}
    guess = above + beside - 61
    assert seed(search, results) == (guess - PREDICTED_PS, guess + PREDICTED_PS, PREDICTED_PS)


def test_snake_order_gives_each_search_a_solved_neighbour():
    for table in arc_tables(["SET_B", "RESET_B"]).values():
        assert not table[0].neighbours
        for index, search in enumerate(table[1:], 1):
            assert search.neighbours and max(search.neighbours) < index
        # four of the nine have a neighbour above, one beside and their diagonal
        assert [bool(search.predict) for search in table] == \
            [False, False, False, False, True, True, False, True, True]


def figures_for(search, passed):
    if search.criterion == "pushout":
        return {"tcq": 0.65 if passed else 0.75, "q_end": VDD if search.expect["Q"] else 0.0,
                "qn_end": 0.0 if search.expect["Q"] else VDD}
    return {"high_min": 1.7 if passed else 0.2, "low_max": 0.1, "high_end": 1.79,
            "low_end": 0.01}


def tries_for(search, boundary_ps, start):
    """The tries that a deck following the search rules would print: offsets
    in whole ps, passing at and above the boundary."""
    low, high, width = start
    phase, offset, known, tries = 0, low, False, []
    for _ in range(constraints.TRIES):
        passed = offset >= boundary_ps
        tries.append((phase, offset, figures_for(search, passed), passed))
        if phase == 0:
            if passed:
                high, known, low, width = low, True, low - width, width * 2
                offset = low
            elif known:
                phase = 2
            else:
                phase, offset = 1, high
        elif phase == 1:
            if passed:
                phase = 2
            else:
                low, high, width = high, high + width, width * 2
                offset = high
        else:
            if passed:
                high = offset
            else:
                low = offset
        if phase == 2:
            if high - low <= 1:
                break
            offset = (low + high) // 2
    return tries


def test_replay_of_a_good_search():
    low, high = replay(SETUP, tries_for(SETUP, 239, (150, 300, 75)), VDD, 0.63, (150, 300, 75))
    assert (low, high) == (238, 239)


@pytest.mark.parametrize("boundary, bracket_tries", [(149, 2), (301, 3)],
                         ids=["below", "above"])
def test_boundary_one_step_outside_the_seed_widens_and_is_found(boundary, bracket_tries):
    # the seed is 150 to 300 ps with a width of 8 ps, and the boundary lies
    # 1 ps past one end: one expansion, and the least passing ps is found
    start = (150, 300, 8)
    tries = tries_for(SETUP, boundary, start)
    assert sum(1 for phase, *_ in tries if phase < 2) == bracket_tries
    assert replay(SETUP, tries, VDD, 0.63, start) == (boundary - 1, boundary)


@pytest.mark.parametrize("boundary", [-10000, 10000], ids=["below", "above"])
def test_bracket_that_does_not_hold_fails_with_the_arc(boundary):
    start = (150, 300, 1)
    tries = tries_for(SETUP, boundary, start)[:EXPANSIONS + 2]
    with pytest.raises(ConstraintError, match=r"setup_rise\.c1\.r1: the bracket does not hold"):
        replay(SETUP, tries, VDD, 0.63, start)


def test_search_ends_on_the_grid_whatever_its_seed():
    found = {replay(SETUP, tries_for(SETUP, 239, start), VDD, 0.63, start)
             for start in ((150, 300, 75), (231, 247, 8), (100, 164, 32), (239, 240, 8))}
    assert found == {(238, 239)}


def test_decision_against_figures_fails():
    tries = tries_for(SETUP, 239, (150, 300, 75))
    phase, offset, figures, decision = tries[3]
    tries[3] = (phase, offset, figures, not decision)
    with pytest.raises(ConstraintError, match="decision"):
        replay(SETUP, tries, VDD, 0.63, (150, 300, 75))


def test_search_that_stops_early_fails():
    tries = tries_for(SETUP, 239, (150, 300, 75))[:-2]
    with pytest.raises(ConstraintError, match="wider than"):
        replay(SETUP, tries, VDD, 0.63, (150, 300, 75))


def test_search_past_the_floor_fails():
    start = (floor_ps(SETUP) + 4, floor_ps(SETUP) + 20, 8)
    tries = tries_for(SETUP, -10000, start)[:1]
    with pytest.raises(ConstraintError, match="shortest that its edges allow"):
        replay(SETUP, tries, VDD, 0.63, start)


def deck_output(searches, boundaries):
    lines, solved = [], {}
    for index, search in enumerate(searches):
        start = seed(search, solved)
        if search.reference:
            lines.append(f"poise reference {search.name} 6.3e-10")
        tries = tries_for(search, boundaries[index], start)
        for phase, offset, figures, passed in tries:
            values = []
            for name in constraints.MEASURE_ORDER[search.criterion]:
                value = figures[name]
                values.append(f"{value * 1e-9:.6g}" if name == "tcq" else f"{value:.6g}")
            lines.append(f"poise try {search.name} {phase} {offset} {' '.join(values)} "
                         f"{int(passed)}")
        low, high = replay(search, tries, VDD, 0.63, start)
        solved[index] = high
        lines.append(f"poise result {search.name} {low} {high} {len(tries)}")
    lines.append(f"poise end {len(searches)}")
    return "\n".join(lines) + "\n"


def test_parse_of_a_seeded_table():
    searches = arc_tables(["SET_B", "RESET_B"])["setup_rise"][:5]
    values, counts = parse_searches(deck_output(searches, [247, 190, 54, 109, 240]),
                                    searches, VDD)
    assert values["setup_rise.c0.r1"] == pytest.approx(0.190, abs=1e-9)
    assert values["setup_rise.c1.r1"] == pytest.approx(0.240, abs=1e-9)
    # the first from its 1000 ps bracket, the predicted one from 16 ps
    assert counts["setup_rise.c0.r0"] == 2 + 10
    assert counts["setup_rise.c1.r1"] == 2 + 4


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("poise end 3", ""), "did not reach its end"),
    (lambda text: text.replace("poise result setup_rise.c0.r2", "poise result setup_rise.c9"),
     "names no search"),
    (lambda text: text.replace("poise reference setup_rise.c0.r1 6.3e-10",
                               "poise reference setup_rise.c0.r1 -1"), "never switched"),
    (lambda text: text.replace("poise try setup_rise.c0.r0 0", "poise try setup_rise.c0.r0 x"),
     "not a number"),
    (lambda text: text.replace("poise try setup_rise.c0.r0 0 -250",
                               "poise try setup_rise.c0.r0 0 -250.5"), "off the ps grid"),
    (lambda text: "Error: no such vector lo\n" + text, "no such vector"),
    (lambda text: text.replace("poise end 3", "poise floor setup_rise.c0.r2\npoise end 3"),
     "shortest that its edges allow"),
])
def test_garbled_deck_output_fails(change, message):
    searches = arc_tables(["SET_B", "RESET_B"])["setup_rise"][:3]
    with pytest.raises(ConstraintError, match=message):
        parse_searches(change(deck_output(searches, [247, 190, 54])), searches, VDD)


def test_result_that_differs_from_the_replay_fails():
    searches = arc_tables(["SET_B", "RESET_B"])["setup_rise"][:1]
    text = deck_output(searches, [247])
    words = next(line for line in text.splitlines() if line.startswith("poise result")).split()
    text = text.replace(" ".join(words), " ".join(words[:4] + [str(int(words[4]) + 10),
                                                                words[5]]))
    with pytest.raises(ConstraintError, match="differs from the replay"):
        parse_searches(text, searches, VDD)


def test_count_of_tries_that_differs_from_the_printed_fails():
    searches = arc_tables(["SET_B", "RESET_B"])["setup_rise"][:1]
    text = deck_output(searches, [247])
    words = next(line for line in text.splitlines() if line.startswith("poise result")).split()
    text = text.replace(" ".join(words), " ".join(words[:5] + [str(int(words[5]) + 1)]))
    with pytest.raises(ConstraintError, match="counts 13 tries, and printed 12"):
        parse_searches(text, searches, VDD)


def test_deck_seeds_from_neighbours_and_predictions():
    searches = arc_tables(["SET_B", "RESET_B"])["hold_fall"]
    text = render_deck(searches, corner("tt"), "flop.spice", ["clk"], "models.spice", "hold_fall")
    # c1.r2 is fourth in the snake, with c0.r2 above it alone
    assert searches[3].neighbours == [2] and not searches[3].predict
    assert f"let lo = results[2] - {NEIGHBOUR_PS}" in text
    # c1.r1 is fifth: c0.r1 above, c1.r2 beside and c0.r2 on their diagonal
    assert "let guess = results[1] + results[3] - results[2]" in text
    assert text.count("while tries lt 40") == 9


def test_pulse_searches_cover_every_pin():
    names = [search.name for search in pulse_searches(["SET_B", "RESET_B"])]
    assert names == ["pulse_CLK_high", "pulse_CLK_low", "pulse_SET_B_low", "pulse_RESET_B_low"]


def test_pulse_width_is_read_by_pin_and_level():
    from poise.characterise.sweepread import pulse_value
    result = {"pulses": [{"pin": "CLK", "high_ns": 0.2332, "low_ns": 0.21},
                         {"pin": "SET_B", "low_ns": 0.4969}]}
    assert pulse_value(result, "pulse_CLK_high") == 0.2332
    assert pulse_value(result, "pulse_CLK_low") == 0.21
    assert pulse_value(result, "pulse_SET_B_low") == 0.4969
    with pytest.raises(SweepError, match="no low pulse of RESET_B"):
        pulse_value(result, "pulse_RESET_B_low")
