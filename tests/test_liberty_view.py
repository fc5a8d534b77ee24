# ----------------------------------------------------------------------------
# test_liberty_view.py  Result files, Liberty text and specify paths
# ----------------------------------------------------------------------------

import copy
import json
import math
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import CELLS_DIR, ROOT
from poise.cells import load_parameters
from poise.characterise.arcs import cell_model
from poise.characterise.grid import CONSTRAINT_NS, GridError, corner
from poise.views.liberty import (LibertyError, load_result, read_liberty, render_liberty,
                                 table_value)
from poise.views.verilog import render_verilog, specify_paths, timing_checks

LIBRARY = "pomx_core"
CHAR_DIR = ROOT / "build" / "char"
RESULT = CHAR_DIR / "pomx_inv_2.tt.json"
CASES = ROOT / "tests" / "cases" / "char"
FLOP = "pomx_dfbbp_1"
FLOP_RESULT = CASES / f"{FLOP}.tt.json"
CENTRAL = tomllib.loads((ROOT / "signoff" / "pomx_core.toml").read_text())["library"]["cells"]

# Middle point of the tables that the specify blocks take, load at drive 1
MIDDLE_NS = 0.15
MIDDLE_PF = 0.02

# Verilog path: related pin, output and the delays in ns
PATH = re.compile(r"\((?:posedge |negedge )?(\w+) [-+]?=> \(?(\w+)(?: [-+]: \w+\))?\) = "
                  r"\(([^)]*)\);")


def parameters(name):
    return load_parameters(CELLS_DIR / name / f"{name}.toml")


def model(name):
    return cell_model(parameters(name))


def liberty_path(corner_name):
    return ROOT / "lib" / f"{LIBRARY}__{corner(corner_name).liberty_name}.lib"


def lef_area(name):
    text = (CELLS_DIR / name / f"{name}.lef").read_text()
    width, height = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE).groups()
    return float(width) * float(height)


@pytest.fixture(scope="module")
def tt_library():
    return read_liberty(liberty_path("tt").read_text())


# ============================================================================
# Result files
# ============================================================================

@pytest.fixture(scope="module")
def inverter_result():
    assert RESULT.is_file(), f"{RESULT} is missing; make char writes it"
    return json.loads(RESULT.read_text())


@pytest.fixture
def write_result(tmp_path, inverter_result):
    """Writes the inverter's tt result, changed by edit, into tmp_path."""
    def write(edit=None, text=None):
        result = copy.deepcopy(inverter_result)
        if edit:
            edit(result)
        path = tmp_path / RESULT.name
        path.write_text(json.dumps(result, indent=1) if text is None else text(result))
        return path
    return write


def test_result_copy_loads(write_result):
    result = load_result(write_result(), model("pomx_inv_2"), corner("tt"))
    assert result["arcs"][0]["related"] == "A"


def test_missing_result_fails(tmp_path):
    with pytest.raises(LibertyError, match="no characterisation result; run make char"):
        load_result(tmp_path / RESULT.name, model("pomx_inv_2"), corner("tt"))


def test_garbled_result_fails(write_result):
    path = write_result(text=lambda result: json.dumps(result)[:-40])
    with pytest.raises(LibertyError, match="not a result file"):
        load_result(path, model("pomx_inv_2"), corner("tt"))


@pytest.mark.parametrize("key, value, held", [
    ("cell", "pomx_buf_16", "pomx_buf_16 at tt"),
    ("corner", {"name": "ss"}, "pomx_inv_2 at ss"),
], ids=["other_cell", "other_corner"])
def test_result_of_other_cell_or_corner_fails(write_result, key, value, held):
    path = write_result(lambda result: result.update({key: value}))
    with pytest.raises(LibertyError, match=f"holds {held}, not pomx_inv_2 at tt"):
        load_result(path, model("pomx_inv_2"), corner("tt"))


def value_more(rows):
    rows[2].append(rows[2][-1])


def row_more(rows):
    rows.append(list(rows[-1]))


@pytest.mark.parametrize("spoil", [value_more, row_more], ids=["row_too_long", "extra_row"])
@pytest.mark.parametrize("table", ["delay", "slew", "energy"])
def test_table_of_wrong_size_fails(write_result, spoil, table):
    path = write_result(lambda result: spoil(result["arcs"][0]["tables"]["fall"][table]))
    with pytest.raises(GridError, match=f"A to Y fall {table} is not a 5 by 5 table"):
        load_result(path, model("pomx_inv_2"), corner("tt"))


def drop_slew(result):
    del result["arcs"][0]["tables"]["fall"]["slew"]


def word_in_table(result):
    result["arcs"][0]["tables"]["rise"]["delay"][1][1] = "0.1"


def word_in_leakage(result):
    result["leakage"][0]["power"] = None


@pytest.mark.parametrize("text, message", [
    (lambda result: "[1, 2]", "not a result file"),
    (lambda result: json.dumps({"cell": "pomx_inv_2"}), "not a result file"),
], ids=["not_an_object", "keys_missing"])
def test_result_of_wrong_shape_fails(write_result, text, message):
    with pytest.raises(LibertyError, match=message):
        load_result(write_result(text=text), model("pomx_inv_2"), corner("tt"))


@pytest.mark.parametrize("spoil, message", [
    (drop_slew, "not a result file"),
    (word_in_table, "A to Y rise delay holds a value that is not a number"),
    (word_in_leakage, "the leakage states are missing or not numbers"),
], ids=["table_missing", "word_in_table", "word_in_leakage"])
def test_result_with_bad_figure_fails(write_result, spoil, message):
    with pytest.raises(LibertyError, match=message):
        load_result(write_result(spoil), model("pomx_inv_2"), corner("tt"))


# ============================================================================
# Reading Liberty
# ============================================================================

@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_committed_liberty_holds_every_central_cell(corner_name):
    library = read_liberty(liberty_path(corner_name).read_text())
    assert library.args == [f"{LIBRARY}__{corner(corner_name).liberty_name}"]
    assert [cell.args[0] for cell in library.find("cell")] == CENTRAL


CUTS = {
    "half": lambda text: text[:len(text) // 2],
    "attribute_without_value": lambda text: text[:text.index("area :") + len("area :")],
    "inside_values": lambda text: text[:text.index("\\\n") + 2],
    "last_brace": lambda text: text[:text.rindex("}")],
}


@pytest.mark.parametrize("cut", list(CUTS))
def test_truncated_liberty_fails(cut):
    text = CUTS[cut](liberty_path("tt").read_text())
    with pytest.raises(LibertyError):
        read_liberty(text)


def inverter_rise(library):
    timing = library.one("cell", "pomx_inv_2").one("pin", "Y").one("timing")
    return timing.one("cell_rise")


def test_table_value_at_grid_point(tt_library):
    group = inverter_rise(tt_library)
    row = group.attributes["values"][2]
    assert table_value(group, MIDDLE_NS, 2 * MIDDLE_PF) == float(row.split(",")[2])


@pytest.mark.parametrize("transition, load, message", [
    (1.5001, 0.04, "index_1: 1.5001 lies past the grid"),
    (0.00999, 0.04, "index_1: 0.00999 lies past the grid"),
    (0.15, 0.2401, "index_2: 0.2401 lies past the grid"),
    (0.15, 0.00099, "index_2: 0.00099 lies past the grid"),
], ids=["transition_above", "transition_below", "load_above", "load_below"])
def test_table_value_past_index_fails(tt_library, transition, load, message):
    with pytest.raises(GridError, match=message):
        table_value(inverter_rise(tt_library), transition, load)


# ============================================================================
# Writing Liberty
# ============================================================================

@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_rendered_liberty_reads_back_with_lef_area(corner_name):
    cells = [parameters(name) for name in CENTRAL]
    text = render_liberty(LIBRARY, corner_name, cells, CHAR_DIR, CELLS_DIR)
    library = read_liberty(text)
    for name in CENTRAL:
        area = float(library.one("cell", name).attributes["area"])
        assert area == pytest.approx(lef_area(name), abs=1e-6), name


# ============================================================================
# Specify paths
# ============================================================================

def middle_value(group, drive):
    """The table value at 0.15 ns and 20 fF times the drive, found without table_value."""
    index_1 = [float(value) for value in group.attributes["index_1"][0].split(",")]
    index_2 = [float(value) for value in group.attributes["index_2"][0].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
    slew = next(position for position, value in enumerate(index_1)
                if math.isclose(value, MIDDLE_NS))
    load = next(position for position, value in enumerate(index_2)
                if math.isclose(value, MIDDLE_PF * drive))
    return rows[slew][load]


@pytest.mark.parametrize("name, count", [("pomx_dfbbp_1", 6), ("pomx_inv_2", 1)])
def test_specify_paths_follow_tt_tables(tt_library, name, count):
    params = parameters(name)
    paths = specify_paths(params, tt_library)
    assert len(paths) == count
    cell = tt_library.one("cell", name)
    for path in paths:
        related, output, delays = PATH.fullmatch(path).groups()
        timings = [timing for timing in cell.one("pin", output).find("timing")
                   if timing.attributes["related_pin"] == related]
        assert len(timings) == 1, path
        tables = [group for edge in ("rise", "fall") for group in timings[0].find(f"cell_{edge}")]
        values = [float(value) for value in delays.split(",")]
        assert len(values) == len(tables), path
        for value, group in zip(values, tables):
            assert abs(value - middle_value(group, params["drive"])) <= 0.0005 + 1e-9, path


def test_inverter_path_is_negative(tt_library):
    paths = specify_paths(parameters("pomx_inv_2"), tt_library)
    assert paths[0].startswith("(A -=> Y) = (")


def test_liberty_without_cell_fails():
    library = read_liberty(liberty_path("tt").read_text())
    library.groups = [group for group in library.groups if group.args != ["pomx_inv_2"]]
    with pytest.raises(LibertyError, match="pomx_inv_2 is not in the Liberty file"):
        specify_paths(parameters("pomx_inv_2"), library)


# ============================================================================
# Constraint arcs in the result
# ============================================================================

# Constrained pin, timing type and edge of every constraint table of the flop
TABLES = [("D", "setup_rising", "rise"), ("D", "setup_rising", "fall"),
          ("D", "hold_rising", "rise"), ("D", "hold_rising", "fall"),
          ("SET_B", "recovery_rising", "rise"), ("SET_B", "removal_rising", "rise"),
          ("RESET_B", "recovery_rising", "rise"), ("RESET_B", "removal_rising", "rise")]

# Minimum pulse widths of the fixture in ns
PULSES = {("CLK", "high"): 0.21, ("CLK", "low"): 0.25,
          ("SET_B", "low"): 0.40, ("RESET_B", "low"): 0.38}


@pytest.fixture(scope="module")
def flop_result():
    return json.loads(FLOP_RESULT.read_text())


def fixture_rows(result, pin, timing_type, edge):
    found = [arc for arc in result["constraints"]
             if arc["pin"] == pin and arc["timing_type"] == timing_type]
    assert len(found) == 1, f"{pin} {timing_type}"
    return found[0]["tables"][edge]


@pytest.fixture
def write_flop(tmp_path, flop_result):
    """Writes the flop fixture, changed by edit, into tmp_path."""
    def write(edit):
        result = copy.deepcopy(flop_result)
        edit(result)
        path = tmp_path / FLOP_RESULT.name
        path.write_text(json.dumps(result, indent=1))
        return path
    return write


def test_flop_fixture_loads(flop_result):
    assert load_result(FLOP_RESULT, model(FLOP), corner("tt")) == flop_result


def test_fixture_tells_swaps_apart(flop_result):
    middle = len(CONSTRAINT_NS) // 2
    for pin, timing_type, edge in TABLES:
        rows = fixture_rows(flop_result, pin, timing_type, edge)
        assert rows != [list(column) for column in zip(*rows)], f"{pin} {timing_type} {edge}"
    for timing_type in ("setup_rising", "hold_rising"):
        rise, fall = (fixture_rows(flop_result, "D", timing_type, edge)[middle][middle]
                      for edge in ("rise", "fall"))
        assert rise != fall, timing_type
    for edge in ("rise", "fall"):
        setup, hold = (fixture_rows(flop_result, "D", timing_type, edge)[middle][middle]
                       for timing_type in ("setup_rising", "hold_rising"))
        assert setup != hold and setup != -hold, edge
    assert len(set(PULSES.values())) == len(PULSES)


def drop_arc(pin, timing_type):
    def spoil(result):
        result["constraints"] = [arc for arc in result["constraints"]
                                 if (arc["pin"], arc["timing_type"]) != (pin, timing_type)]
    return spoil


def arc_of(result, pin, timing_type):
    return next(arc for arc in result["constraints"]
                if (arc["pin"], arc["timing_type"]) == (pin, timing_type))


def edit_arc(pin, timing_type, change):
    return lambda result: change(arc_of(result, pin, timing_type))


def pulse_of(result, pin):
    return next(pulse for pulse in result["pulses"] if pulse["pin"] == pin)


SPOILS = {
    "no_constraints": (lambda result: result.pop("constraints"),
                       "the constraint arc D setup_rising is missing; run make char"),
    "no_pulses": (lambda result: result.pop("pulses"),
                  "the pulse widths of CLK are missing; run make char"),
    "arc_missing": (drop_arc("RESET_B", "removal_rising"),
                    "the constraint arc RESET_B removal_rising is missing"),
    "arc_twice": (lambda result: result["constraints"].append(result["constraints"][0]),
                  "D setup_rising is given twice"),
    "arc_unknown": (edit_arc("D", "hold_rising", lambda arc: arc.update(pin="CLK")),
                    "CLK hold_rising is no constraint arc of pomx_dfbbp_1"),
    "other_related": (edit_arc("SET_B", "recovery_rising",
                               lambda arc: arc.update(related="RESET_B")),
                      "SET_B recovery_rising is related to RESET_B, not CLK"),
    "table_missing": (edit_arc("D", "hold_rising", lambda arc: arc["tables"].pop("fall")),
                      "D hold_rising has no fall table"),
    "tables_missing": (edit_arc("D", "hold_rising", lambda arc: arc.pop("tables")),
                       "D hold_rising has no tables"),
    "table_extra": (edit_arc("SET_B", "removal_rising",
                             lambda arc: arc["tables"].update(fall=arc["tables"]["rise"])),
                    "SET_B removal_rising holds a fall table, which it must not"),
    "two_rows": (edit_arc("SET_B", "recovery_rising",
                          lambda arc: arc["tables"]["rise"].pop()),
                 "SET_B recovery_rising rise is not a 3 by 3 table"),
    "short_row": (edit_arc("D", "setup_rising", lambda arc: arc["tables"]["fall"][1].pop()),
                  "D setup_rising fall is not a 3 by 3 table"),
    "word_in_table": (edit_arc("D", "setup_rising",
                               lambda arc: arc["tables"]["fall"][2].__setitem__(0, "0.395")),
                      "D setup_rising fall holds a value that is not a number"),
    "null_in_table": (edit_arc("RESET_B", "removal_rising",
                               lambda arc: arc["tables"]["rise"][0].__setitem__(1, None)),
                      "RESET_B removal_rising rise holds a value that is not a number"),
    "nan_in_table": (edit_arc("D", "hold_rising",
                              lambda arc: arc["tables"]["rise"][1].__setitem__(1, math.nan)),
                     "D hold_rising rise holds a value that is not a number"),
    "constrained_index": (edit_arc("D", "setup_rising",
                                   lambda arc: arc.update(constrained_ns=[0.01, 0.5, 1.5])),
                          "D setup_rising constrained_ns [0.01, 0.5, 1.5] is not the grid "
                          "0.01, 0.15, 1.5"),
    "related_index": (edit_arc("D", "hold_rising",
                               lambda arc: arc.update(related_ns=[1.5, 0.15, 0.01])),
                      "D hold_rising related_ns [1.5, 0.15, 0.01] is not the grid "
                      "0.01, 0.15, 1.5"),
    "index_missing": (edit_arc("RESET_B", "recovery_rising",
                               lambda arc: arc.pop("related_ns")),
                      "RESET_B recovery_rising has no related_ns"),
    "pulse_level_missing": (lambda result: pulse_of(result, "CLK").pop("low_ns"),
                            "the CLK pulse width low_ns is missing"),
    "pulse_level_extra": (lambda result: pulse_of(result, "SET_B").update(high_ns=0.3),
                          "the pulse widths of SET_B hold high_ns, which they must not"),
    "pulse_negative": (lambda result: pulse_of(result, "RESET_B").update(low_ns=-0.38),
                       "the RESET_B pulse width low_ns -0.38 is not a positive number"),
    "pulse_word": (lambda result: pulse_of(result, "CLK").update(high_ns="0.21"),
                   "the CLK pulse width high_ns '0.21' is not a positive number"),
    "pulse_pin_missing": (lambda result: result["pulses"].remove(pulse_of(result, "RESET_B")),
                          "the pulse widths of RESET_B are missing"),
}


# Spoils that leave the grid, which GridError reports
OFF_GRID = ("two_rows", "short_row", "constrained_index", "related_index")


@pytest.mark.parametrize("spoil", list(SPOILS))
def test_flop_result_with_bad_constraint_fails(write_flop, spoil):
    edit, message = SPOILS[spoil]
    error = GridError if spoil in OFF_GRID else LibertyError
    with pytest.raises(error, match=re.escape(message)):
        load_result(write_flop(edit), model(FLOP), corner("tt"))


def test_logic_result_with_constraints_fails(write_result, flop_result):
    path = write_result(lambda result: result.update(constraints=flop_result["constraints"]))
    with pytest.raises(LibertyError, match="pomx_inv_2 has no constraint arcs or pulse widths"):
        load_result(path, model("pomx_inv_2"), corner("tt"))


# ============================================================================
# Constraint arcs in the Liberty
# ============================================================================

@pytest.fixture(scope="module")
def flop_library():
    return read_liberty(render_liberty(LIBRARY, "tt", [parameters(FLOP)], CASES, CELLS_DIR))


def constraint_group(library, pin, timing_type, edge):
    timings = [timing for timing in library.one("cell", FLOP).one("pin", pin).find("timing")
               if timing.attributes["timing_type"] == timing_type]
    assert len(timings) == 1, f"{pin} {timing_type}"
    assert timings[0].attributes["related_pin"] == "CLK"
    return timings[0].one(f"{edge}_constraint", "constraint_template")


def test_constraint_template(flop_library):
    template = flop_library.one("lu_table_template", "constraint_template")
    assert template.attributes["variable_1"] == "constrained_pin_transition"
    assert template.attributes["variable_2"] == "related_pin_transition"
    for index in ("index_1", "index_2"):
        assert [float(value) for value in template.attributes[index][0].split(",")] == \
            list(CONSTRAINT_NS)


@pytest.mark.parametrize("pin, timing_type, edge", TABLES)
def test_constraint_table_reads_back(flop_library, flop_result, pin, timing_type, edge):
    group = constraint_group(flop_library, pin, timing_type, edge)
    rows = fixture_rows(flop_result, pin, timing_type, edge)
    for first, constrained in enumerate(CONSTRAINT_NS):
        for second, related in enumerate(CONSTRAINT_NS):
            assert table_value(group, constrained, related) == rows[first][second], \
                f"{pin} {timing_type} {edge} at {constrained}, {related}"


def test_constraint_groups_of_every_pin(flop_library):
    cell = flop_library.one("cell", FLOP)
    kinds = {pin.args[0]: sorted(timing.attributes["timing_type"]
                                 for timing in pin.find("timing"))
             for pin in cell.find("pin") if pin.attributes["direction"] == "input"}
    assert kinds == {"CLK": [], "D": ["hold_rising", "setup_rising"],
                     "SET_B": ["recovery_rising", "removal_rising"],
                     "RESET_B": ["recovery_rising", "removal_rising"]}
    for pin in ("SET_B", "RESET_B"):
        for timing in cell.one("pin", pin).find("timing"):
            assert not timing.find("fall_constraint"), pin


def test_min_pulse_widths(flop_library):
    cell = flop_library.one("cell", FLOP)
    found = {(pin.args[0], name[len("min_pulse_width_"):]): float(value)
             for pin in cell.find("pin") for name, value in pin.attributes.items()
             if name.startswith("min_pulse_width_")}
    assert found == PULSES


def test_flop_without_constraints_writes_no_liberty(tmp_path, flop_result):
    result = copy.deepcopy(flop_result)
    del result["constraints"], result["pulses"]
    (tmp_path / FLOP_RESULT.name).write_text(json.dumps(result))
    with pytest.raises(LibertyError, match="the constraint arc D setup_rising is missing"):
        render_liberty(LIBRARY, "tt", [parameters(FLOP)], tmp_path, CELLS_DIR)


# ============================================================================
# Timing checks
# ============================================================================

CHECK = re.compile(r"\$(setuphold|recrem|width)\(((?:posedge|negedge) \w+), "
                   r"(?:((?:posedge|negedge) \w+), )?(-?\d+\.\d{3})(?:, (-?\d+\.\d{3}))?\);")


def middle_limit(group):
    """The table value at 0.15 ns data and clock transition, found without table_value."""
    index_1 = [float(value) for value in group.attributes["index_1"][0].split(",")]
    index_2 = [float(value) for value in group.attributes["index_2"][0].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in group.attributes["values"]]
    first = next(position for position, value in enumerate(index_1)
                 if math.isclose(value, MIDDLE_NS))
    second = next(position for position, value in enumerate(index_2)
                  if math.isclose(value, MIDDLE_NS))
    return rows[first][second]


def expected_checks(library):
    def limit(pin, timing_type, edge):
        return middle_limit(constraint_group(library, pin, timing_type, edge))

    def width(pin, level):
        return float(library.one("cell", FLOP).one("pin", pin).attributes[
            f"min_pulse_width_{level}"])

    return [
        ("setuphold", "posedge CLK", "posedge D",
         limit("D", "setup_rising", "rise"), limit("D", "hold_rising", "rise")),
        ("setuphold", "posedge CLK", "negedge D",
         limit("D", "setup_rising", "fall"), limit("D", "hold_rising", "fall")),
        ("recrem", "posedge SET_B", "posedge CLK",
         limit("SET_B", "recovery_rising", "rise"), limit("SET_B", "removal_rising", "rise")),
        ("recrem", "posedge RESET_B", "posedge CLK",
         limit("RESET_B", "recovery_rising", "rise"),
         limit("RESET_B", "removal_rising", "rise")),
        ("width", "posedge CLK", None, width("CLK", "high"), None),
        ("width", "negedge CLK", None, width("CLK", "low"), None),
        ("width", "negedge SET_B", None, width("SET_B", "low"), None),
        ("width", "negedge RESET_B", None, width("RESET_B", "low"), None),
    ]


def test_timing_checks_follow_liberty_middle(flop_library):
    checks = timing_checks(parameters(FLOP), flop_library)
    expected = expected_checks(flop_library)
    assert len(checks) == len(expected)
    for check, (task, reference, data, first, second) in zip(checks, expected):
        match = CHECK.fullmatch(check)
        assert match, check
        assert match.group(1, 2, 3) == (task, reference, data), check
        assert abs(float(match.group(4)) - first) <= 0.0005 + 1e-9, check
        if second is None:
            assert match.group(5) is None, check
        else:
            assert abs(float(match.group(5)) - second) <= 0.0005 + 1e-9, check


def test_timing_checks_equal_fixture_middle(flop_library, flop_result):
    checks = timing_checks(parameters(FLOP), flop_library)
    setup, hold = (fixture_rows(flop_result, "D", timing_type, "rise")[1][1]
                   for timing_type in ("setup_rising", "hold_rising"))
    assert hold < 0
    assert checks[0] == f"$setuphold(posedge CLK, posedge D, {setup:.3f}, {hold:.3f});"


def test_logic_cell_has_no_timing_checks(flop_library, tt_library):
    assert timing_checks(parameters("pomx_inv_2"), tt_library) == []
    assert "timing checks" not in render_verilog(parameters("pomx_inv_2"), tt_library)


def without_constraints(library):
    """A copy of the Liberty whose flop input pins hold no constraint groups."""
    library = copy.deepcopy(library)
    for pin in library.one("cell", FLOP).find("pin"):
        if pin.attributes["direction"] == "input":
            pin.groups = [group for group in pin.groups if group.kind != "timing"]
            pin.attributes = {name: value for name, value in pin.attributes.items()
                              if not name.startswith("min_pulse_width_")}
    return library


def test_liberty_without_constraints_gives_no_checks(flop_library):
    library = without_constraints(flop_library)
    assert specify_paths(parameters(FLOP), library) == specify_paths(parameters(FLOP),
                                                                     flop_library)
    assert timing_checks(parameters(FLOP), library) == []
    text = render_verilog(parameters(FLOP), library)
    assert "// no timing checks: the Liberty holds no constraint arcs" in text
    assert "(posedge CLK => (Q +: D))" in text
    assert not re.search(r"\$(setuphold|recrem|width)\b", text)


def test_liberty_with_constraints_has_no_such_comment(flop_library):
    text = render_verilog(parameters(FLOP), flop_library)
    assert "no timing checks" not in text
    assert len(re.findall(r"^    \$(?:setuphold|recrem|width)\(", text, re.MULTILINE)) == 8


def drop_timing(pin, timing_type):
    def spoil(cell):
        group = cell.one("pin", pin)
        group.groups = [timing for timing in group.groups
                        if timing.attributes.get("timing_type") != timing_type]
    return spoil


def drop_table(pin, timing_type, edge):
    def spoil(cell):
        for timing in cell.one("pin", pin).find("timing"):
            if timing.attributes["timing_type"] == timing_type:
                timing.groups = [table for table in timing.groups
                                 if table.kind != f"{edge}_constraint"]
    return spoil


def move_index(pin, timing_type, edge):
    def spoil(cell):
        for timing in cell.one("pin", pin).find("timing"):
            if timing.attributes["timing_type"] == timing_type:
                timing.one(f"{edge}_constraint").attributes["index_1"] = ["0.01, 0.5, 1.5"]
    return spoil


def drop_width(pin, level):
    return lambda cell: cell.one("pin", pin).attributes.pop(f"min_pulse_width_{level}")


@pytest.mark.parametrize("spoil, message", [
    (drop_timing("D", "hold_rising"),
     "pomx_dfbbp_1: D hold_rising: 0 groups against CLK in the Liberty, not one"),
    (drop_timing("RESET_B", "recovery_rising"),
     "pomx_dfbbp_1: RESET_B recovery_rising: 0 groups against CLK in the Liberty, not one"),
    (drop_table("D", "setup_rising", "fall"),
     "pomx_dfbbp_1: D setup_rising: 0 fall_constraint tables, not one"),
    (move_index("D", "hold_rising", "rise"),
     "pomx_dfbbp_1: D hold_rising rise_constraint: index_1: 0.15 is not a grid point"),
    (drop_width("CLK", "low"), "pomx_dfbbp_1: CLK has no min_pulse_width_low in the Liberty"),
    (drop_width("SET_B", "low"), "pomx_dfbbp_1: SET_B has no min_pulse_width_low in the Liberty"),
], ids=["hold", "recovery", "fall_table", "index", "clock_low", "set_low"])
def test_liberty_with_part_of_the_constraints_fails(flop_library, spoil, message):
    library = copy.deepcopy(flop_library)
    spoil(library.one("cell", FLOP))
    with pytest.raises(LibertyError, match=re.escape(message)):
        timing_checks(parameters(FLOP), library)


# ============================================================================
# Timing checks in Icarus Verilog
# ============================================================================

BENCH = """`timescale 1ns / 1ps
module bench;
  reg CLK = 0, D = 0, SET_B = 1, RESET_B = 1;
  wire Q, Q_N, VGND, VPWR;
  pomx_dfbbp_1 flop (.CLK(CLK), .D(D), .Q(Q), .Q_N(Q_N), .RESET_B(RESET_B), .SET_B(SET_B),
                     .VGND(VGND), .VPWR(VPWR));
  initial begin
    #5 D = 1;
    #5 CLK = 1;
    #5 $display("Q %b Q_N %b", Q, Q_N);
  end
endmodule
"""


def compile_flop(folder, text):
    iverilog = shutil.which("iverilog")
    assert iverilog is not None, "iverilog is not on PATH"
    (folder / "bench.v").write_text(BENCH)
    (folder / f"{FLOP}.v").write_text(text)
    return subprocess.run([iverilog, "-g2012", "-gspecify", "-s", "bench",
                           "-o", str(folder / "bench.vvp"), str(folder / "bench.v"),
                           str(folder / f"{FLOP}.v")], capture_output=True, text=True)


def test_timing_checks_compile(tmp_path, flop_library):
    text = render_verilog(parameters(FLOP), flop_library)
    assert re.search(r"\$setuphold\(posedge CLK, \w+ D, [\d.]+, -\d", text)
    result = compile_flop(tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr


def test_malformed_timing_check_does_not_compile(tmp_path, flop_library):
    text = render_verilog(parameters(FLOP), flop_library)
    broken = re.sub(r"(\$recrem\(posedge SET_B, posedge CLK, [-\d.]+), [-\d.]+\);", r"\1);",
                    text)
    assert broken != text
    assert compile_flop(tmp_path, broken).returncode != 0
