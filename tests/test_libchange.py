# ----------------------------------------------------------------------------
# test_libchange.py  Change between two Liberty files
# ----------------------------------------------------------------------------

import copy
from pathlib import Path

import numpy as np
import pytest

from poise.views.libchange import TIME_NS, changes, main
from poise.views.libdata import LibraryError, read_library

LIB = Path(__file__).resolve().parent.parent / "lib" / "pomx_core__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def library():
    return read_library(LIB)


def table(library, name):
    return library.cell("pomx_inv_2").table("A", "Y", name)


def moved(library, changes_by_name):
    new = copy.deepcopy(library)
    for name, (index, step) in changes_by_name.items():
        new.cell("pomx_inv_2").table("A", "Y", name).values[index] += step
    return new


def test_same_file_moves_nothing(library):
    rows = changes(library, library)
    assert rows and all(row["moved"] == 0 for row in rows)


@pytest.mark.parametrize("step, outside", [(TIME_NS * 0.95, False), (TIME_NS * 1.05, True)],
                         ids=["inside_2ps", "past_2ps"])
def test_small_time_figure_against_2_ps(library, step, outside):
    # the fastest slew of the inverter is short, so 5% of it is under 2 ps
    values = table(library, "rise_transition").values
    index = np.unravel_index(np.argmin(values), values.shape)
    assert 0.05 * values[index] < TIME_NS * 0.95
    rows = changes(library, moved(library, {"rise_transition": (index, step)}))
    assert (rows[0]["share"] > 1) is outside


@pytest.mark.parametrize("share, outside", [(0.049, False), (0.051, True)],
                         ids=["inside_5pct", "past_5pct"])
def test_large_time_figure_against_5_percent(library, share, outside):
    values = table(library, "cell_fall").values
    index = np.unravel_index(np.argmax(values), values.shape)
    assert 0.05 * values[index] > TIME_NS
    rows = changes(library, moved(library, {"cell_fall": (index, values[index] * share)}))
    assert (rows[0]["share"] > 1) is outside


@pytest.mark.parametrize("first, second", [(0.01, 0.02), (0.02, 0.01)])
def test_largest_change_first_in_either_order(library, first, second):
    new = moved(library, {"cell_rise": ((4, 4), first), "cell_fall": ((4, 4), second)})
    rows = changes(library, new)
    larger = "cell_rise" if first > second else "cell_fall"
    assert f"timing {larger} [4, 4]" in rows[0]["key"]


def test_dropped_arc_fails(library):
    new = copy.deepcopy(library)
    pin = new.cell("pomx_inv_2").pin("Y")
    pin.arcs = pin.arcs[1:] if len(pin.arcs) > 1 else []
    with pytest.raises(LibraryError, match="in one file alone"):
        changes(library, new)


def test_garbled_file_fails(tmp_path, capsys):
    broken = tmp_path / "broken.lib"
    broken.write_text(LIB.read_text()[:5000])
    assert main([str(LIB), str(broken)]) == 1
    assert "libchange:" in capsys.readouterr().err
