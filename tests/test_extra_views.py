# ----------------------------------------------------------------------------
# test_extra_views.py  Datasheets and kit comparison of the pomx_extra cells
# ----------------------------------------------------------------------------

import json
import re
from dataclasses import replace

import pytest

from conftest import ROOT
from test_datasheet import KIT_HEAD
from test_extra_liberty import CELLS, FILL, INVERTER, NAND, TIE, folders, result_of  # noqa: F401
from poise.__main__ import main as poise_main
from poise.characterise.arcs import cell_model
from poise.views.comparison import (EXTRA, EXTRA_CELLS, SUBJECTS, ComparisonError,
                                    cell_figures, energy_figures, main, reasons_for, render)
from poise.views.datasheet import (EXTRA_KIT_CELLS, DatasheetError, load_sources,
                                   render_datasheet)
from poise.views.libdata import LibraryError
from poise.views.liberty import render_liberty

LIBRARY = "pomx_extra"
TRANSITIONS = "0.0100000000, 0.5000000000, 1.5000000000"
LOADS = "0.0005000000, 0.0500000000, 2.0000000000"
KIT_LEAKAGE = 0.003


# ============================================================================
# Kit fixture
# ============================================================================

def grid(base):
    rows = []
    for transition in map(float, TRANSITIONS.split(",")):
        values = [base + 0.5 * transition + 4.0 * load for load in map(float, LOADS.split(","))]
        rows.append('"' + ", ".join(f"{value:.10f}" for value in values) + '"')
    return ", \\\n                ".join(rows)


def group(name, base, template="del_1_3_3"):
    return f"""
            {name} ("{template}") {{
                index_1 ("{TRANSITIONS}");
                index_2 ("{LOADS}");
                values ({grid(base)});
            }}"""


def kit_arc(related, base):
    return f"""
            timing () {{
                related_pin : "{related}";
                timing_sense : "negative_unate";
                timing_type : "combinational";{group("cell_rise", base)}{
                group("cell_fall", base + 0.01)}{group("rise_transition", base / 2)}{
                group("fall_transition", base / 2 + 0.01)}
            }}
            internal_power () {{
                related_pin : "{related}";{group("rise_power", 0.004, "power_outputs_1")}{
                group("fall_power", 0.003, "power_outputs_1")}
            }}"""


def kit_logic(name, inputs, function, base):
    pins = "".join(f"""
        pin ("{pin}") {{
            capacitance : 0.0044;
            direction : "input";
        }}""" for pin in inputs)
    arcs = "".join(kit_arc(pin, base + 0.01 * number) for number, pin in enumerate(inputs))
    return f"""
    cell ("{name}") {{
        area : 6.256;
        cell_leakage_power : {KIT_LEAKAGE};{pins}
        pin ("Y") {{
            direction : "output";
            function : "{function}";
            max_capacitance : 0.3;{arcs}
        }}
    }}"""


def kit_text():
    tie = f"""
    cell ("sky130_fd_sc_hd__conb_1") {{
        area : 3.7536;
        cell_leakage_power : {KIT_LEAKAGE};
        pin ("HI") {{
            direction : "output";
            function : "1";
            max_capacitance : 1.9038;
        }}
        pin ("LO") {{
            direction : "output";
            function : "0";
            max_capacitance : 2.0468;
        }}
    }}"""
    return f"""/* Invented figures in the layout of the kit's Liberty */
{KIT_HEAD}{tie}{kit_logic("sky130_fd_sc_hd__inv_8", ["A"], "!A", 0.1)}{
    kit_logic("sky130_fd_sc_hd__nand2_2", ["A", "B"], "!(A&B)", 0.12)}
}}
"""


@pytest.fixture
def library(folders):  # noqa: F811
    """Our pomx_extra Liberty from the synthetic results, with the kit fixture."""
    cells_dir, char_dir = folders
    root = cells_dir.parent
    lib = root / "lib"
    lib.mkdir()
    params = [params for params, _ in CELLS.values()]
    for corner_name, liberty_name in (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60")):
        (lib / f"{LIBRARY}__{liberty_name}.lib").write_text(
            render_liberty(LIBRARY, corner_name, params, char_dir, cells_dir))
    (lib / f"{LIBRARY}.run").write_text("make char of the fixture\n")
    (root / "kit.lib").write_text(kit_text())
    (root / "kit.lef").write_text("MACRO sky130_fd_sc_hd__fill_4\n  CLASS CORE SPACER ;\n"
                                  "  SIZE 1.840 BY 2.720 ;\nEND sky130_fd_sc_hd__fill_4\n")
    return root


def sources_of(root, cells=EXTRA_CELLS):
    return load_sources(list(cells), LIBRARY, ["tt", "ss"], lib_dir=root / "lib",
                        cells_dir=root / "cells", rules=ROOT / "rules" / "sky130_tall.toml",
                        kit_liberty=str(root / "kit.lib"), kit_lef=root / "kit.lef")


# ============================================================================
# Datasheets
# ============================================================================

def test_extra_cells_have_their_kit_cells():
    assert EXTRA_KIT_CELLS == {name: f"sky130_fd_sc_hd__{name.removeprefix('pomx_')}"
                               for name in EXTRA_CELLS}


def test_fill_datasheet_counts_its_sites(library):
    text = render_datasheet("pomx_fill_4", sources_of(library))
    assert "pomx_fill_4 fills four sites of the pomx_tall row." in text
    assert re.search(r"^pomx_fill_4 +4 +1\.84 +5\.44 +10\.01$", text, re.MULTILINE)
    assert re.search(r"^sky130_fd_sc_hd__fill_4 +4 +1\.84 +2\.72 +5\.00$", text, re.MULTILINE)
    assert "Timing" not in text


def test_tie_datasheet_has_functions_and_no_timing(library):
    text = render_datasheet("pomx_conb_1", sources_of(library))
    assert "pomx_conb_1 is the tie cell of the pomx_tall row." in text
    assert re.search(r"^HI +LO\n=+ +=+\n1 +0$", text, re.MULTILINE)
    assert re.search(r"^HI +output +1 +120\.00 +120\.00 +1903\.80$", text, re.MULTILINE)
    assert re.search(r"^LO +output +0 +120\.00 +120\.00 +2046\.80$", text, re.MULTILINE)
    assert "Timing" not in text and "_delay.png" not in text
    assert "No input switches the cell, so it has no internal energy." in text
    numbers = [int(number) for number in re.findall(r"^(\d+)\. \w", text, re.MULTILINE)]
    assert numbers == list(range(1, len(numbers) + 1))


def test_nand_datasheet_has_both_arcs(library):
    text = render_datasheet("pomx_nand2_2", sources_of(library))
    for related in ("A", "B"):
        assert re.search(rf"^{related} to Y delay ", text, re.MULTILINE)
        assert re.search(rf"^{related} to Y fall ", text, re.MULTILINE)


def test_datasheets_command_writes_the_extra_cells(library):
    out = library / "datasheets"
    assert poise_main(["datasheets", *EXTRA_CELLS, "--library", LIBRARY, "--corner", "tt",
                       "--corner", "ss", "--lib-dir", str(library / "lib"),
                       "--cells-dir", str(library / "cells"),
                       "--kit-liberty", str(library / "kit.lib"),
                       "--kit-lef", str(library / "kit.lef"), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(
        [f"{name}.rst" for name in EXTRA_CELLS]
        + ["pomx_inv_8_delay.png", "pomx_nand2_2_delay.png"])


def test_tie_without_its_kit_cell_stops(library):
    kit = library / "kit.lib"
    kit.write_text(kit.read_text().replace("sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__conb_0"))
    with pytest.raises(LibraryError, match="no cell sky130_fd_sc_hd__conb_1"):
        render_datasheet("pomx_conb_1", sources_of(library, ["pomx_conb_1"]))


def test_tie_output_without_limit_stops(library):
    kit = library / "kit.lib"
    kit.write_text(kit.read_text().replace("max_capacitance : 1.9038;", ""))
    with pytest.raises(DatasheetError, match="conb_1 output HI has no max_capacitance"):
        render_datasheet("pomx_conb_1", sources_of(library, ["pomx_conb_1"]))


def test_fill_missing_from_kit_lef_stops(library):
    (library / "kit.lef").write_text("END LIBRARY\n")
    with pytest.raises(DatasheetError, match="no SIZE of the macro sky130_fd_sc_hd__fill_4"):
        sources_of(library, ["pomx_fill_4"])


def test_missing_run_line_stops(library):
    (library / "lib" / f"{LIBRARY}.run").unlink()
    with pytest.raises(DatasheetError, match="pomx_extra.run"):
        sources_of(library)


def test_garbled_extra_liberty_stops(library):
    path = library / "lib" / f"{LIBRARY}__ss_100C_1v60.lib"
    path.write_text(path.read_text()[:-300])
    with pytest.raises(LibraryError, match="not read as Liberty"):
        sources_of(library)


# ============================================================================
# Kit comparison
# ============================================================================

def labels(name, sources):
    return [item.label for item in cell_figures(name, sources, detail=True)]


def test_figures_of_each_extra_cell(library):
    sources = sources_of(library)
    assert labels("pomx_fill_4", sources) == ["area"]
    assert labels("pomx_conb_1", sources) == ["area", "leakage, cell figure"]
    assert labels("pomx_inv_8", sources) == [
        "area", "A to Y delay", "A to Y transition", "A to Y energy",
        "input capacitance of A", "leakage, cell figure"]
    assert labels("pomx_nand2_2", sources) == [
        "area", "A to Y delay", "A to Y transition", "B to Y delay", "B to Y transition",
        "A to Y energy", "B to Y energy", "input capacitance of A", "input capacitance of B",
        "leakage, cell figure"]


def test_fill_area_comes_from_the_kit_lef(library):
    (area,) = cell_figures("pomx_fill_4", sources_of(library), detail=True)
    assert area.values["tt"] == (pytest.approx(4 * 0.46 * 5.44), pytest.approx(1.84 * 2.72))


def edit_energy(library, edge, base):
    """Our NAND2 result with the energy of one edge set to a flat value, rendered again."""
    cells_dir, char_dir = library / "cells", library / "char"
    for corner_name, liberty_name in (("tt", "tt_025C_1v80"), ("ss", "ss_100C_1v60")):
        path = char_dir / f"pomx_nand2_2.{corner_name}.json"
        result = json.loads(path.read_text())
        for arc in result["arcs"]:
            arc["tables"][edge]["energy"] = [[base] * 5 for _ in range(5)]
        path.write_text(json.dumps(result))
        (library / "lib" / f"{LIBRARY}__{liberty_name}.lib").write_text(render_liberty(
            LIBRARY, corner_name, [params for params, _ in CELLS.values()], char_dir, cells_dir))


@pytest.mark.parametrize("edge, base, expected", [
    ("rise", 0.09, 90.0), ("fall", 0.08, 80.0), ("rise", 0.0001, None),
], ids=["rise_larger", "fall_larger", "other_larger"])
def test_energy_takes_the_worse_edge(library, edge, base, expected):
    edit_energy(library, edge, base)
    sources = sources_of(library, ["pomx_nand2_2"])
    found = energy_figures("pomx_nand2_2", cell_model(NAND), sources, "tt")
    ours, kit = found["A to Y energy"]
    # the untouched edge keeps its ramp at 0.15 ns and 40 fF, 72 fJ
    untouched = (0.002 + 0.2 * 0.15 + 0.002 * 40 / 2) * 1000
    assert ours == pytest.approx(expected if expected is not None else untouched)
    # the kit's rise power of 4 fJ plus its slopes is above its fall power
    assert kit == pytest.approx((0.004 + 0.5 * 0.15 + 4.0 * 0.04) * 1000)


def test_figure_behind_without_a_reason_stops(library):
    sources = sources_of(library)
    figures = [item for name in EXTRA_CELLS for item in cell_figures(name, sources, True)]
    behind = [item for item in figures if item.behind()]
    assert ("pomx_fill_4", "area") in {(item.cell, item.label) for item in behind}
    with pytest.raises(ComparisonError, match="is behind the kit's and has no written reason"):
        reasons_for(figures, {})


def every_reason(sources):
    figures = [item for name in EXTRA_CELLS for item in cell_figures(name, sources, True)]
    return figures, {(item.cell, item.label): "because" for item in figures}


def test_extra_report_names_its_library(library):
    figures, written = every_reason(sources_of(library))
    text = render(figures, ["tt", "ss"], {"liberty": "make char of the fixture"},
                  replace(EXTRA, written=written))
    assert text.startswith(".. Generated by poise (poise/views/comparison.py)")
    assert "\nThe pomx_extra cells beside the kit\n===================================\n" in text
    assert "- pomx_fill_4, area: because" in text
    assert "signoff" not in text


def run_comparison(library):
    return main(["--library", LIBRARY, "--lib-dir", str(library / "lib"),
                 "--cells-dir", str(library / "cells"), "--kit-liberty", str(library / "kit.lib"),
                 "--kit-lef", str(library / "kit.lef"),
                 "--out", str(library / "comparison.rst")])


def test_comparison_command_writes_the_extra_report(library, monkeypatch):
    _, written = every_reason(sources_of(library))
    monkeypatch.setitem(SUBJECTS, LIBRARY, replace(EXTRA, written=written))
    assert run_comparison(library) == 0
    text = (library / "comparison.rst").read_text()
    assert "make char of the fixture, in lib/pomx_extra__tt_025C_1v80.lib and " \
           "lib/pomx_extra__ss_100C_1v60.lib" in text
    assert re.search(r"^pomx_nand2_2 +B to Y energy +fJ ", text, re.MULTILINE)


def test_comparison_command_stops_without_reasons(library, monkeypatch, capsys):
    monkeypatch.setitem(SUBJECTS, LIBRARY, replace(EXTRA, written={}))
    assert run_comparison(library) == 1
    assert "has no written reason" in capsys.readouterr().err
    assert not (library / "comparison.rst").exists()


def test_every_extra_reason_names_an_extra_cell():
    assert {cell for cell, _ in EXTRA.reasons} <= set(EXTRA_CELLS)
