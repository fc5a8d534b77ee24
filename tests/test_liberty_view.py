# ----------------------------------------------------------------------------
# test_liberty_view.py  Result files, Liberty text and specify paths
# ----------------------------------------------------------------------------

import copy
import json
import math
import re
import tomllib

import pytest

from conftest import CELLS_DIR, ROOT
from poise.cells import load_parameters
from poise.characterise.grid import GridError, corner
from poise.views.liberty import (LibertyError, load_result, read_liberty, render_liberty,
                                 table_value)
from poise.views.verilog import specify_paths

LIBRARY = "pomx_core"
CHAR_DIR = ROOT / "build" / "char"
RESULT = CHAR_DIR / "pomx_inv_2.tt.json"
CENTRAL = tomllib.loads((ROOT / "signoff" / "pomx_core.toml").read_text())["library"]["cells"]

# Middle point of the tables that the specify blocks take, load at drive 1
MIDDLE_NS = 0.15
MIDDLE_PF = 0.02

# Verilog path: related pin, output and the delays in ns
PATH = re.compile(r"\((?:posedge |negedge )?(\w+) [-+]?=> \(?(\w+)(?: [-+]: \w+\))?\) = "
                  r"\(([^)]*)\);")


def parameters(name):
    return load_parameters(CELLS_DIR / name / f"{name}.toml")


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
    result = load_result(write_result(), "pomx_inv_2", corner("tt"))
    assert result["arcs"][0]["related"] == "A"


def test_missing_result_fails(tmp_path):
    with pytest.raises(LibertyError, match="no characterisation result; run make char"):
        load_result(tmp_path / RESULT.name, "pomx_inv_2", corner("tt"))


def test_garbled_result_fails(write_result):
    path = write_result(text=lambda result: json.dumps(result)[:-40])
    with pytest.raises(LibertyError, match="not a result file"):
        load_result(path, "pomx_inv_2", corner("tt"))


@pytest.mark.parametrize("key, value, held", [
    ("cell", "pomx_buf_16", "pomx_buf_16 at tt"),
    ("corner", {"name": "ss"}, "pomx_inv_2 at ss"),
], ids=["other_cell", "other_corner"])
def test_result_of_other_cell_or_corner_fails(write_result, key, value, held):
    path = write_result(lambda result: result.update({key: value}))
    with pytest.raises(LibertyError, match=f"holds {held}, not pomx_inv_2 at tt"):
        load_result(path, "pomx_inv_2", corner("tt"))


def value_more(rows):
    rows[2].append(rows[2][-1])


def row_more(rows):
    rows.append(list(rows[-1]))


@pytest.mark.parametrize("spoil", [value_more, row_more], ids=["row_too_long", "extra_row"])
@pytest.mark.parametrize("table", ["delay", "slew", "energy"])
def test_table_of_wrong_size_fails(write_result, spoil, table):
    path = write_result(lambda result: spoil(result["arcs"][0]["tables"]["fall"][table]))
    with pytest.raises(GridError, match=f"A to Y fall {table} is not a 5 by 5 table"):
        load_result(path, "pomx_inv_2", corner("tt"))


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
        load_result(write_result(text=text), "pomx_inv_2", corner("tt"))


@pytest.mark.parametrize("spoil, message", [
    (drop_slew, "not a result file"),
    (word_in_table, "A to Y rise delay holds a value that is not a number"),
    (word_in_leakage, "the leakage states are missing or not numbers"),
], ids=["table_missing", "word_in_table", "word_in_leakage"])
def test_result_with_bad_figure_fails(write_result, spoil, message):
    with pytest.raises(LibertyError, match=message):
        load_result(write_result(spoil), "pomx_inv_2", corner("tt"))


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
