# ----------------------------------------------------------------------------
# test_characterise.py  Arcs, units, tables and deck plans of the characteriser
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from conftest import CELLS_DIR
from poise.cells import load_parameters
from poise.characterise.arcs import ArcError, cell_model, flop_levels
from poise.characterise.grid import GridError, TRANSITIONS_NS, corner, index_of
from poise.characterise.measure import MeasureError, parse_output
from poise.characterise.runner import chosen_jobs, makespan, netlist_ports, plan
from poise.characterise.tables import (
    TIE_NS, TableError, check_levels, choose_states, chosen_states, edge_charge, grid_tables,
    reduce_arcs, reduce_leakage, slowest)
from poise.characterise.units import (
    SECOND_POINT, SUBSET_POINTS, cell_units, chosen_units, first_units)

OUTPUT = Path(__file__).resolve().parent / "cases" / "char" / "inv_2_output.txt"
RECORDED = ("A_Y.s0.t0.l0", "A_Y.s0.t0.l1")
SLEW = "poise A_Y.s0.t0.l0 first.Y.slew"
END = "poise end"

FLOP = "pomx_dfbbp_1"
LOGIC = ("pomx_inv_2", "pomx_buf_16")
UNITS = {"pomx_inv_2": 25, "pomx_buf_16": 25, FLOP: 430}
VDD = 1.8


def parameters(name):
    return load_parameters(CELLS_DIR / name / f"{name}.toml")


def model(name):
    return cell_model(parameters(name))


def logic(function, inputs=("A", "B")):
    return cell_model({"name": "pomx_test_1", "generator": "logic", "drive": 1,
                       "ports": [*inputs, "VGND", "VPWR", "Y"], "function": {"Y": function}})


# ============================================================================
# Reading ngspice output
# ============================================================================

@pytest.fixture(scope="module")
def recorded_keys():
    units = cell_units(model("pomx_inv_2"))
    return {unit.name: [measure.key for measure in unit.measures]
            for unit in units if unit.name in RECORDED}


def spoiled(target, replacement):
    """The recorded output with the line that starts with target replaced,
    and the line number of that line."""
    lines = OUTPUT.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(target))
    lines[index:index + 1] = replacement
    return "\n".join(lines) + "\n", index + 1


def test_recorded_output_is_read(recorded_keys):
    figures = parse_output(OUTPUT.read_text(), recorded_keys)
    assert {unit: sorted(keys) for unit, keys in figures.items()} == \
        {unit: sorted(keys) for unit, keys in recorded_keys.items()}
    assert figures["A_Y.s0.t0.l0"]["first.Y.delay"] == 1.24489e-11
    assert figures["A_Y.s0.t0.l1"]["second.Y.after"] == 1.8


@pytest.mark.parametrize("target, replacement, message", [
    (SLEW, [],
     "ngspice: A_Y.s0.t0.l0 printed no first.Y.slew"),
    (SLEW, [f"{SLEW} 7.08181E-12 7.08181E-12"],
     f"{{at}}: '{SLEW} 7.08181E-12 7.08181E-12' is garbled"),
    (SLEW, ["poise A_Y.s0"],
     "{at}: 'poise A_Y.s0' is garbled"),
    (SLEW, ["poiseA_Y.s0.t0.l0 first.Y.slew 7.08181E-12"],
     "{at}: 'poiseA_Y.s0.t0.l0 first.Y.slew 7.08181E-12' is garbled"),
    (SLEW, [f"{SLEW} "],
     "{at}: ngspice could not make first.Y.slew of A_Y.s0.t0.l0"),
    (SLEW, [f"{SLEW} 7.08181E-12s"],
     "{at}: A_Y.s0.t0.l0 first.Y.slew has the value '7.08181E-12s', not a number"),
    (SLEW, [f"{SLEW} nan"],
     "{at}: A_Y.s0.t0.l0 first.Y.slew has the value 'nan', not a number"),
    (SLEW, [f"{SLEW} 1e999"],
     "{at}: A_Y.s0.t0.l0 first.Y.slew is 1e999"),
    (SLEW, [f"{SLEW} 7.08181E-12", f"{SLEW} 7.08181E-12"],
     "{after}: A_Y.s0.t0.l0 first.Y.slew is printed twice"),
    (SLEW, ["poise A_Y.s0.t0.l2 first.Y.slew 7.08181E-12"],
     "{at}: A_Y.s0.t0.l2 first.Y.slew was not asked for"),
    (SLEW, ["poise A_Y.s0.t0.l0 first.Q.slew 7.08181E-12"],
     "{at}: A_Y.s0.t0.l0 first.Q.slew was not asked for"),
    (END, [],
     "ngspice: the run did not reach its end line"),
    (END, ["poise end"],
     "{at}: 'poise end' is garbled"),
    (END, ["poise end two"],
     "{at}: 'poise end two' is garbled"),
    (END, ["poise end 25"],
     "ngspice: the end line counts 25 units, not 2"),
], ids=["missing", "field_too_many", "cut_short", "no_space", "empty", "non_numeric", "nan",
        "infinite", "repeated", "unit_not_asked", "key_not_asked", "no_end", "end_without_count",
        "end_count_garbled", "wrong_end_count"])
def test_spoiled_output_fails(recorded_keys, target, replacement, message):
    text, number = spoiled(target, replacement)
    message = message.format(at=f"ngspice line {number}", after=f"ngspice line {number + 1}")
    with pytest.raises(MeasureError, match=re.escape(message)):
        parse_output(text, recorded_keys)


# ============================================================================
# Worst side state
# ============================================================================

@pytest.mark.parametrize("delays, chosen", [((0.3, 0.2), 0), ((0.2, 0.3), 1)],
                         ids=["slower_first", "slower_second"])
def test_slowest_takes_greater_delay(delays, chosen):
    candidates = [{"delay": delay, "state": state} for state, delay in enumerate(delays)]
    assert slowest(candidates) is candidates[chosen]


def test_slowest_of_equal_delays_is_first():
    candidates = [{"delay": 0.2, "state": 0}, {"delay": 0.2, "state": 1}]
    assert slowest(candidates) is candidates[0]


def test_slowest_of_none_fails():
    with pytest.raises(TableError, match="no side state moved the output"):
        slowest([])


def edge_figures(unit, delay_ns):
    """Figures of a unit whose outputs sit at their rails, each moving one after delay_ns."""
    figures = {}
    for tag, outputs in unit.tags["levels"].items():
        for output, (before, after) in outputs.items():
            figures[f"{tag}.{output}.before"] = before * VDD
            figures[f"{tag}.{output}.after"] = after * VDD
            figures[f"{tag}.{output}.delay"] = delay_ns * 1e-9
            figures[f"{tag}.{output}.slew"] = 0.1e-9
        for key in ("energy", "static", "charge"):
            figures[f"{tag}.{key}"] = 0.0
    return figures


def xor_figures(units, offset):
    """Side state (slew + load + offset) % 2 is the slower at each point."""
    figures = {}
    for unit in units:
        tags = unit.tags
        slower = (tags["slew"] + tags["load"] + offset) % 2
        figures[unit.name] = edge_figures(unit, 0.3 if tags["state"] == slower else 0.2)
    return figures


@pytest.mark.parametrize("offset", [0, 1],
                         ids=["first_slower_at_even_points", "second_slower_at_even_points"])
def test_slower_side_state_is_kept_at_each_point(offset):
    xor = logic("A^B")
    units = cell_units(xor)
    arcs = reduce_arcs(xor, units, xor_figures(units, offset), VDD)
    states = [[(slew + load + offset) % 2 for load in range(5)] for slew in range(5)]
    assert len(arcs) == 2
    for arc in arcs:
        for edge in ("rise", "fall"):
            assert arc["tables"][edge]["state"] == states
            assert arc["tables"][edge]["delay"] == [[pytest.approx(0.3)] * 5] * 5


# ============================================================================
# Side states chosen on the subset points
# ============================================================================

def probe_figures(units, slower, delays=(0.3, 0.2)):
    """Figures of the probe units of the XOR, where side state slower is the
    slower at every point."""
    return {unit.name: edge_figures(unit, delays[0] if unit.tags["state"] == slower
                                    else delays[1]) for unit in units}


@pytest.mark.parametrize("slower", [0, 1], ids=["first_slower", "second_slower"])
def test_choice_takes_the_slower_state_in_either_order(slower):
    xor = logic("A^B")
    first, rest = first_units(cell_units(xor))
    assert len(first) == 2 * 2 * len(SUBSET_POINTS + (SECOND_POINT,))
    assert len(rest) == 2 * 2 * (25 - len(SUBSET_POINTS) - 1)
    choices = choose_states(xor, first, probe_figures(first, slower), VDD)
    assert len(choices) == 4
    for choice in choices:
        assert choice["chosen"] == slower
        assert choice["rule"] == "the greatest sum"
        assert choice["second"]["spread_ns"] == pytest.approx(0.1)
        assert choice["second"]["slowest"] == slower
    chosen = chosen_states(choices)
    assert chosen == {"A_Y": [slower], "B_Y": [slower]}
    kept = chosen_units(rest, chosen)
    assert {unit.tags["state"] for unit in kept} == {slower}
    assert len(kept) == len(rest) // 2


def test_tie_takes_the_lower_index_and_says_so():
    xor = logic("A^B")
    first, _ = first_units(cell_units(xor))
    # state 1 is slower by less than the tie margin
    figures = probe_figures(first, 1, delays=(0.3 + TIE_NS / 10, 0.3))
    for choice in choose_states(xor, first, figures, VDD):
        assert choice["chosen"] == 0 and choice["tied"] == [0, 1]
        assert choice["rule"] == "the lowest state index of 2 tied"


def test_state_without_an_edge_at_a_subset_point_fails_with_its_names():
    xor = logic("A^B")
    first, _ = first_units(cell_units(xor))
    figures = probe_figures(first, 0)
    unit = next(unit for unit in first if unit.name == "A_Y.s1.t4.l4")
    # Y stays where it was: its level after the first edge is the level before
    levels = unit.tags["levels"]["first"]["Y"]
    figures[unit.name]["first.Y.after"] = levels[0] * VDD
    with pytest.raises(TableError, match=re.escape(
            "pomx_test_1 A to Y fall, side state B: no reading at table point (4, 4)")):
        choose_states(xor, first, figures, VDD)


def test_state_not_run_at_a_subset_point_fails_with_its_names():
    xor = logic("A^B")
    first, _ = first_units(cell_units(xor))
    kept = [unit for unit in first if unit.name != "A_Y.s0.t0.l4"]
    with pytest.raises(TableError, match=re.escape(
            "pomx_test_1 A to Y rise, side state !B: not run at table point (0, 4)")):
        choose_states(xor, kept, probe_figures(kept, 0), VDD)


@pytest.mark.parametrize("slower", [0, 1], ids=["first_slower", "second_slower"])
def test_table_of_the_chosen_state(slower):
    xor = logic("A^B")
    first, rest = first_units(cell_units(xor))
    choices = choose_states(xor, first, probe_figures(first, slower), VDD)
    units = first + chosen_units(rest, chosen_states(choices))
    figures = probe_figures(units, slower)
    arcs = reduce_arcs(xor, units, figures, VDD, choices)
    for arc in arcs:
        for edge in ("rise", "fall"):
            assert arc["tables"][edge]["state"] == [[slower] * 5] * 5
            assert arc["tables"][edge]["delay"] == [[pytest.approx(0.3)] * 5] * 5
    # a chosen unit lost at a point that is no probe point fails
    lost = [unit for unit in units if unit.name != f"A_Y.s{slower}.t1.l1"]
    with pytest.raises(TableError, match=re.escape("A_Y rise: point (1, 1) was not simulated")):
        reduce_arcs(xor, lost, figures, VDD, choices)
    # and so does the other state lost at the second point
    lost = [unit for unit in units if unit.name != f"A_Y.s{1 - slower}.t2.l2"]
    with pytest.raises(TableError, match=re.escape(
            f"A_Y rise: point (2, 2) has side states [{slower}], not [0, 1]")):
        reduce_arcs(xor, lost, figures, VDD, choices)


def test_flop_runs_its_side_states_on_the_subset():
    flop = model(FLOP)
    first, rest = first_units(cell_units(flop))
    # CLK and the pin units, and 16 side states at five points
    assert len(first) == 25 + 5 + 16 * 5
    assert len(rest) == 16 * 20


def test_chosen_decks_one_a_group():
    xor = logic("A^B")
    first, rest = first_units(cell_units(xor))
    choices = choose_states(xor, first, probe_figures(first, 1), VDD)
    jobs = chosen_jobs(corner("tt"), "pomx_test_1", xor, rest, choices, 4, 2)
    assert [job.name for job in jobs] == ["pomx_test_1.part3", "pomx_test_1.part4"]
    assert [{unit.tags["arc"] for unit in job.units} for job in jobs] == [{"A_Y"}, {"B_Y"}]


def test_point_without_units_fails():
    xor = logic("A^B")
    units = [unit for unit in cell_units(xor) if not re.fullmatch(r"A_Y\.s\d\.t2\.l3", unit.name)]
    with pytest.raises(TableError, match=re.escape("A_Y rise: point (2, 3) was not simulated")):
        reduce_arcs(xor, units, xor_figures(units, 0), VDD)


@pytest.mark.parametrize("lost", [0, 1], ids=["first_state", "second_state"])
def test_side_state_lost_at_one_point_fails(lost):
    xor = logic("A^B")
    units = [unit for unit in cell_units(xor) if unit.name != f"A_Y.s{lost}.t2.l3"]
    with pytest.raises(TableError, match=re.escape(
            f"A_Y rise: point (2, 3) has side states [{1 - lost}], not [0, 1]")):
        reduce_arcs(xor, units, xor_figures(units, 0), VDD)


# ============================================================================
# Levels, charge and leakage
# ============================================================================

def inverter_unit():
    return next(unit for unit in cell_units(model("pomx_inv_2")) if unit.name == "A_Y.s0.t2.l2")


@pytest.mark.parametrize("key, share, passes", [
    ("after", 0.0199, True), ("after", 0.0201, False),
    ("before", 0.0999, True), ("before", 0.1001, False),
], ids=["settled", "not_settled", "at_rail", "off_rail"])
def test_output_level_limits(key, share, passes):
    unit = inverter_unit()
    figures = {"first.Y.before": VDD, "first.Y.after": 0.0}
    figures[f"first.Y.{key}"] = VDD - share * VDD if key == "before" else share * VDD
    moves = [("Y", 1, 0)]
    if passes:
        check_levels(unit, figures, "first", moves, VDD)
    else:
        with pytest.raises(TableError, match="Y is at"):
            check_levels(unit, figures, "first", moves, VDD)


@pytest.mark.parametrize("rising, charge", [(True, 1e-15), (False, -1e-15)],
                         ids=["rise", "fall"])
def test_charge_against_edge_fails(rising, charge):
    unit = inverter_unit()
    assert edge_charge(unit, {"first.charge": -charge}, "first", rising, VDD) == \
        pytest.approx(1e-15 / VDD * 1e12)
    with pytest.raises(TableError, match="against its edge"):
        edge_charge(unit, {"first.charge": charge}, "first", rising, VDD)


@pytest.mark.parametrize("level, passes", [(0.0999, True), (0.1001, False)],
                         ids=["within", "past"])
def test_leakage_output_level_limit(level, passes):
    # state 0 has A low, so Y must be high
    inverter = model("pomx_inv_2")
    figures = {f"pomx_inv_2.leak{number}": {"power": 1e-12, "Y": VDD * state.outputs[0][1]}
               for number, state in enumerate(inverter.leakage)}
    assert inverter.leakage[0].outputs == (("Y", 1),)
    figures["pomx_inv_2.leak0"]["Y"] = VDD - level * VDD
    if passes:
        assert len(reduce_leakage(inverter, inverter.leakage, figures, VDD)) == 2
    else:
        with pytest.raises(TableError, match="Y settled at"):
            reduce_leakage(inverter, inverter.leakage, figures, VDD)


# ============================================================================
# Table grid
# ============================================================================

@pytest.mark.parametrize("value", [1.5001, 0.00999], ids=["above", "below"])
def test_transition_past_grid_fails(value):
    with pytest.raises(GridError, match=f"{value:g} lies past the grid"):
        index_of("index_1", TRANSITIONS_NS, value)


def test_transition_between_points_fails():
    with pytest.raises(GridError, match="0.1 is not a grid point"):
        index_of("index_1", TRANSITIONS_NS, 0.1)


def test_grid_points_are_found():
    assert [index_of("index_1", TRANSITIONS_NS, value) for value in TRANSITIONS_NS] == \
        list(range(len(TRANSITIONS_NS)))


@pytest.mark.parametrize("value", ["0.15", None, True, float("nan"), float("inf")])
def test_transition_not_a_number_fails(value):
    with pytest.raises(GridError, match="is not a number"):
        index_of("index_1", TRANSITIONS_NS, value)


def grid_entries():
    return [(slew, load, {"delay": 0.1, "slew": 0.1, "energy": 0.0, "state": 0})
            for slew in range(5) for load in range(5)]


def test_full_grid_gives_tables():
    tables = grid_tables(grid_entries(), 1)
    assert tables["delay"] == [[0.1] * 5] * 5


@pytest.mark.parametrize("point", [(5, 0), (0, 5), (-1, 2)])
def test_point_past_grid_fails(point):
    entries = grid_entries() + [(*point, grid_entries()[0][2])]
    message = f"table point {point} lies past the 5 by 5 grid"
    with pytest.raises(TableError, match=re.escape(message)):
        grid_tables(entries, 1)


def test_point_filled_twice_fails():
    entries = grid_entries() + [grid_entries()[7]]
    with pytest.raises(TableError, match=re.escape("table point (1, 2) is filled twice")):
        grid_tables(entries, 1)


def test_point_missing_fails():
    entries = grid_entries()[:-1]
    with pytest.raises(TableError, match=re.escape("table point (4, 4) was not simulated")):
        grid_tables(entries, 1)


# ============================================================================
# Arcs and leakage states
# ============================================================================

@pytest.mark.parametrize("name, sense", [("pomx_inv_2", "negative_unate"),
                                         ("pomx_buf_16", "positive_unate")])
def test_logic_cell_sense(name, sense):
    arcs = model(name).arcs
    assert [(arc.related, arc.sense, arc.timing_type) for arc in arcs] == \
        [("A", sense, "combinational")]


def test_nand_has_one_side_state_each():
    arcs = {arc.related: arc for arc in logic("!(A&B)").arcs}
    assert arcs["A"].states == ((("B", 1),),)
    assert arcs["B"].states == ((("A", 1),),)
    assert {arc.sense for arc in arcs.values()} == {"negative_unate"}


def test_xor_arc_is_non_unate():
    arcs = {arc.related: arc for arc in logic("A^B").arcs}
    assert arcs["A"].sense == "non_unate"
    assert arcs["A"].states == ((("B", 0),), (("B", 1),))
    assert arcs["B"].states == ((("A", 0),), (("A", 1),))


@pytest.mark.parametrize("function, message", [
    ("!(A&", "the function '!(A&' ends too soon"),
    ("A $ B", "cannot read the function 'A $ B'"),
    ("A B", "cannot read the function 'A B'"),
    ("A&&B", "unexpected '&' in 'A&&B'"),
    ("!C", "the function '!C' names C, which is no input"),
], ids=["cut_short", "unknown_sign", "no_operator", "doubled_operator", "names_other_pin"])
def test_bad_function_fails(function, message):
    with pytest.raises(ArcError, match=re.escape(message)):
        logic(function)


def test_flop_arcs():
    arcs = model(FLOP).arcs
    assert {(arc.related, arc.output) for arc in arcs} == {
        (pin, output) for pin in ("CLK", "SET_B", "RESET_B") for output in ("Q", "Q_N")}


def test_flop_leakage_states():
    states = model(FLOP).leakage
    fights = [dict(state.levels) for state in states if state.fight]
    assert len(states) == 20
    # RESET_B's pull-up also fights T1 with SET_B asserted, because mf is
    # high whenever RESET_B is low.
    assert fights == [
        {"CLK": 0, "D": 0, "SET_B": 0, "RESET_B": 1},
        {"CLK": 0, "D": 1, "SET_B": 0, "RESET_B": 0},
        {"CLK": 0, "D": 1, "SET_B": 1, "RESET_B": 0},
    ]


@pytest.mark.parametrize("stored", [0, 1])
def test_both_asserted_give_both_outputs_high(stored):
    assert flop_levels(0, 0, stored) == (1, 1)


# ============================================================================
# Transient units
# ============================================================================

@pytest.fixture(scope="module", params=list(UNITS))
def units(request):
    return request.param, cell_units(model(request.param))


def test_unit_count(units):
    name, found = units
    assert len(found) == UNITS[name]


def test_source_points_rise_in_time(units):
    for unit in units[1]:
        for pin, points in unit.sources.items():
            times = [time for time, _ in points]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), \
                f"{unit.name} {pin}: {times}"


def test_unit_stops_after_last_window(units):
    for unit in units[1]:
        closing = max(measure.args.get(key, 0.0) for measure in unit.measures
                      for key in ("at", "from", "to"))
        assert unit.stop > closing, unit.name


# ============================================================================
# Deck planning
# ============================================================================

@pytest.mark.parametrize("costs", [(4.0, 1.0, 2.0), (1.0, 2.0, 4.0)],
                         ids=["largest_first", "largest_last"])
def test_makespan(costs):
    assert makespan(costs, 2) == 4.0
    assert makespan(costs, 1) == 7.0


@pytest.fixture(scope="module")
def cells():
    """Models and device counts, with the committed CDL in place of the extracted netlists."""
    names = (*LOGIC, FLOP)
    models = {name: model(name) for name in names}
    netlists = {}
    for name in names:
        path = CELLS_DIR / name / f"{name}.cdl"
        netlists[name] = (path, *netlist_ports(path, name))
    return models, netlists


def parts(jobs, name):
    found = [job for job in jobs if job.kind == "transient" and job.cells == [name]]
    return sorted(found, key=lambda job: int(job.name.rpartition("part")[2]))


@pytest.mark.parametrize("workers", [1, 2, 8, 64])
def test_plan_keeps_every_first_unit_once(cells, workers):
    models, netlists = cells
    jobs = plan(models, netlists, [corner("tt")], workers)
    for name, cell in models.items():
        units = [unit.name for unit in first_units(cell_units(cell))[0]]
        found = parts(jobs, name)
        assert 1 <= len(found) <= len(units)
        assert [unit.name for job in found for unit in job.units] == units


def test_plan_splits_costly_cell_to_single_units(cells):
    models, netlists = cells
    path, ports, _ = netlists["pomx_inv_2"]
    jobs = plan({"pomx_inv_2": models["pomx_inv_2"]}, {"pomx_inv_2": (path, ports, 10 ** 6)},
                [corner("tt")], 64)
    assert [len(job.units) for job in parts(jobs, "pomx_inv_2")] == [1] * 25


def test_fewer_decks_on_two_workers(cells):
    models, netlists = cells
    corners = [corner("tt"), corner("ss")]
    assert len(plan(models, netlists, corners, 2)) < len(plan(models, netlists, corners, 8))
