# ----------------------------------------------------------------------------
# test_datasheet.py  Liberty reading, interpolation and the datasheets
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil

import pytest

from conftest import ROOT
from poise.__main__ import main
from poise.characterise.arcs import cell_model
from poise.views.datasheet import (KIT_CELLS, DatasheetError, constraint_rows, delay_rows,
                                   lef_sizes, load_sources, read_margins, render_datasheet, worse,
                                   write_datasheets)
from poise.views.libdata import LibraryError, read_library
from poise.views.values import ValuesError, collect, read_values

CASES = ROOT / "tests" / "cases" / "datasheet"
TABLES = CASES / "tables.lib"
VALUES = CASES / "pomx_core_values.csv"
KIT_LEF = CASES / "kit.lef"
CELLS = list(KIT_CELLS)
FLOP = "pomx_dfbbp_1"
KIT_FLOP = KIT_CELLS[FLOP]

# Every kit table of the generated fixture is linear in each index, so the
# interpolation gives exactly base + slope_1 * index_1 + slope_2 * index_2.
TRANSITIONS = "0.0100000000, 0.5000000000, 1.5000000000"
LOADS = "0.0005000000, 0.0500000000, 2.0000000000"
SLOPE_TRANSITION = 0.5
SLOPE_LOAD = 4.0


# ============================================================================
# Kit fixture in the kit's layout
# ============================================================================

# the opening of every invented kit Liberty, up to its delay and power templates
KIT_HEAD = """library ("kit_fixture") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }"""


def grid(base, slope_1, slope_2, index_1, index_2):
    rows = []
    for first in map(float, index_1.split(",")):
        values = [base + slope_1 * first + slope_2 * second
                  for second in map(float, index_2.split(","))]
        rows.append('"' + ", ".join(f"{value:.10f}" for value in values) + '"')
    return ", \\\n                ".join(rows)


def delay_group(name, base, template="del_1_3_3"):
    return f"""
            {name} ("{template}") {{
                index_1 ("{TRANSITIONS}");
                index_2 ("{LOADS}");
                values ({grid(base, SLOPE_TRANSITION, SLOPE_LOAD, TRANSITIONS, LOADS)});
            }}"""


def arc(related, timing_type, edges, base):
    tables = "".join(delay_group(f"cell_{edge}", base + 0.05 * number)
                     + delay_group(f"{edge}_transition", base / 2 + 0.05 * number)
                     for number, edge in enumerate(edges))
    return f"""
        timing () {{
            related_pin : "{related}";
            timing_type : "{timing_type}";{tables}
        }}"""


def constraint(timing_type, edges, base):
    # variable_1 of vio_3_3_1 is the CLK transition
    tables = "".join(f"""
            {edge}_constraint ("vio_3_3_1") {{
                index_1 ("{TRANSITIONS}");
                index_2 ("{TRANSITIONS}");
                values ({grid(base + 0.02 * number, 0.1, 0.3, TRANSITIONS, TRANSITIONS)});
            }}""" for number, edge in enumerate(edges))
    return f"""
        timing () {{
            related_pin : "CLK";
            timing_type : "{timing_type}";{tables}
        }}"""


def pulse(pin, edges, base):
    tables = "".join(f"""
            {edge}_constraint ("constraint_3_0_1") {{
                index_1 ("{TRANSITIONS}");
                values ("{base:.4f}, {base + 0.5:.4f}, {base + 1.5:.4f}");
            }}""" for edge in edges)
    return f"""
        timing () {{
            related_pin : "{pin}";
            timing_type : "min_pulse_width";{tables}
        }}"""


def logic_cell(name, output, drive_base):
    return f"""
    cell ("{name}") {{
        area : {3.7536 if output == 'Y' else 27.5264};
        cell_leakage_power : 0.004;
        pin ("A") {{
            capacitance : 0.0045;
            direction : "input";
        }}
        pin ("{output}") {{
            direction : "output";
            function : "{'!A' if output == 'Y' else 'A'}";{arc("A", "combinational",
                                                             ("rise", "fall"), drive_base)}
            internal_power () {{
                related_pin : "A";{delay_group("rise_power", 0.07, "power_outputs_1")}{
                delay_group("fall_power", -0.06, "power_outputs_1")}
            }}
        }}
    }}"""


def kit_text():
    flop = f"""
    cell ("{KIT_FLOP}") {{
        area : 32.5312;
        cell_leakage_power : 0.0136;
        pin ("CLK") {{
            capacitance : 0.0018;
            direction : "input";{pulse("CLK", ("rise", "fall"), 0.2)}
        }}
        pin ("D") {{
            capacitance : 0.0016;
            direction : "input";{constraint("setup_rising", ("rise", "fall"), 0.1)}{
            constraint("hold_rising", ("rise", "fall"), -0.05)}
        }}
        pin ("SET_B") {{
            capacitance : 0.0034;
            direction : "input";{constraint("recovery_rising", ("rise",), 0.05)}{
            constraint("removal_rising", ("rise",), 0.1)}{pulse("SET_B", ("fall",), 0.25)}
        }}
        pin ("RESET_B") {{
            capacitance : 0.0016;
            direction : "input";{constraint("recovery_rising", ("rise",), 0.06)}{
            constraint("removal_rising", ("rise",), 0.11)}{pulse("RESET_B", ("fall",), 0.22)}
        }}
        pin ("Q") {{
            direction : "output";
            function : "IQ";{arc("CLK", "rising_edge", ("rise", "fall"), 0.5)}{
            arc("SET_B", "preset", ("rise", "fall"), 0.4)}{arc("RESET_B", "clear", ("fall",), 0.4)}
        }}
        pin ("Q_N") {{
            direction : "output";
            function : "IQ_N";{arc("CLK", "rising_edge", ("rise", "fall"), 0.45)}{
            arc("RESET_B", "preset", ("rise",), 0.4)}{arc("SET_B", "clear", ("rise", "fall"), 0.4)}
        }}
    }}"""
    return f"""/* Invented figures in the layout of the kit's Liberty, for the datasheet tests */
{KIT_HEAD}
    lu_table_template ("vio_3_3_1") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }}
    lu_table_template ("constraint_3_0_1") {{
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }}{logic_cell(KIT_CELLS["pomx_inv_2"], "Y", 0.1)}{logic_cell(KIT_CELLS["pomx_buf_16"], "X", 0.15)}{flop}
}}
"""


def drop_group(text, *anchors):
    """The text without the brace group that opens at the last anchor.

    Each anchor is searched after the one before, so a group can be named by
    its cell, pin and table.
    """
    position = -1
    for anchor in anchors:
        position = text.index(anchor, position + 1)
    start = text.rfind("\n", 0, position) + 1
    depth, cursor = 0, text.index("{", position)
    while True:
        if text[cursor] == "{":
            depth += 1
        elif text[cursor] == "}":
            depth -= 1
            if depth == 0:
                break
        cursor += 1
    return text[:start] + text[cursor + 2:]


@pytest.fixture
def files(tmp_path):
    """Copies of our Liberty, the margins report and the kit fixture, free to edit."""
    lib = tmp_path / "lib"
    lib.mkdir()
    for path in (ROOT / "lib").glob("pomx_core__*.lib"):
        shutil.copy(path, lib / path.name)
    (lib / "pomx_core.run").write_text("make char of the fixture\n")
    shutil.copy(ROOT / "doc" / "reports" / "margins.rst", tmp_path / "margins.rst")
    shutil.copy(VALUES, tmp_path / "values.csv")
    (tmp_path / "kit.lib").write_text(kit_text())
    return tmp_path


def sources_of(files, cells=CELLS):
    return load_sources(cells, "pomx_core", ["tt", "ss"], lib_dir=files / "lib",
                        cells_dir=ROOT / "cells", rules=ROOT / "rules" / "sky130_tall.toml",
                        margins=files / "margins.rst", values=files / "values.csv",
                        kit_liberty=str(files / "kit.lib"), kit_lef=KIT_LEF)


def edit_ours(files, edit):
    for path in (files / "lib").glob("*.lib"):
        path.write_text(edit(path.read_text()))


# ============================================================================
# Interpolation
# ============================================================================

def test_bilinear_matches_hand_interpolation():
    table = read_library(TABLES).cell("tables_flop").table("CLK", "Q", "cell_rise",
                                                           "rising_edge")
    # point 0.3 ns, 0.03 pF between 0.1 and 0.5 ns and 0.01 and 0.05 pF
    low_low, low_high, high_low, high_high = 0.40, 0.58, 0.52, 0.76
    transition_weight = (0.3 - 0.1) / (0.5 - 0.1)
    load_weight = (0.03 - 0.01) / (0.05 - 0.01)
    hand = ((1 - transition_weight) * (1 - load_weight) * low_low
            + (1 - transition_weight) * load_weight * low_high
            + transition_weight * (1 - load_weight) * high_low
            + transition_weight * load_weight * high_high)
    assert hand == pytest.approx(0.565)
    assert table.at(input_transition=0.3, output_load=0.03) == pytest.approx(hand, abs=1e-12)


def test_grid_points_and_index_ends_are_exact():
    table = read_library(TABLES).cell("tables_flop").table("CLK", "Q", "cell_rise",
                                                           "rising_edge")
    assert table.at(input_transition=0.1, output_load=0.01) == pytest.approx(0.40)
    assert table.at(input_transition=0.5, output_load=0.05) == pytest.approx(0.76)
    assert table.at(input_transition=0.01, output_load=0.001) == pytest.approx(0.30)


@pytest.mark.parametrize("point, variable", [
    ({"input_transition": 0.5 * 1.0001, "output_load": 0.01}, "input_transition"),
    ({"input_transition": 0.01 * 0.999, "output_load": 0.01}, "input_transition"),
    ({"input_transition": 0.1, "output_load": 0.05 * 1.0001}, "output_load"),
    ({"input_transition": 0.1, "output_load": 0.0}, "output_load"),
], ids=["transition_past", "transition_below", "load_past", "load_below"])
def test_point_past_the_index_fails(point, variable):
    table = read_library(TABLES).cell("tables_flop").table("CLK", "Q", "cell_rise",
                                                           "rising_edge")
    with pytest.raises(LibraryError, match=f"tables_flop CLK to Q rising_edge cell_rise: "
                                           f"{variable} .* outside the index"):
        table.at(**point)


def test_kit_constraint_table_is_read_by_variable():
    cell = read_library(TABLES).cell("tables_flop")
    kit_order = cell.table("CLK", "D", "rise_constraint", "setup_rising")
    our_order = cell.table("CLK", "D", "rise_constraint", "hold_rising")
    assert kit_order.variables == ("related_transition", "constrained_transition")
    assert our_order.variables == ("constrained_transition", "related_transition")

    # row is the CLK transition in the kit's table and D's in ours
    assert kit_order.at(constrained_transition=0.5, related_transition=0.01) == \
        pytest.approx(0.12)
    assert kit_order.at(constrained_transition=0.01, related_transition=0.5) == \
        pytest.approx(0.21)
    assert our_order.at(constrained_transition=0.15, related_transition=0.01) == \
        pytest.approx(0.21)
    assert our_order.at(constrained_transition=0.01, related_transition=0.15) == \
        pytest.approx(0.12)


def test_pulse_width_group_gives_high_as_rise_and_low_as_fall():
    cell = read_library(TABLES).cell("tables_flop")
    assert cell.pulse_width("CLK", "high", 0.01) == pytest.approx(0.2)
    assert cell.pulse_width("CLK", "low", 0.01) == pytest.approx(0.3)
    assert cell.pulse_width("CLK", "high", 1.0) == pytest.approx(1.6)
    with pytest.raises(LibraryError, match="outside the index"):
        cell.pulse_width("CLK", "low", 0.005)


def test_our_pulse_widths_are_attributes():
    cell = read_library(ROOT / "lib" / "pomx_core__tt_025C_1v80.lib").cell(FLOP)
    for pin, level in (("CLK", "high"), ("CLK", "low"), ("SET_B", "low"), ("RESET_B", "low")):
        assert cell.pulse_width(pin, level, 0.01) > 0


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tables.lib"
    path.write_text(TABLES.read_text().replace('"0.4500000000, 0.5200000000, 0.7600000000"',
                                               '"0.4500000000, 0.5200000000"'))
    with pytest.raises(LibraryError, match="tables_flop CLK to Q rising_edge cell_rise: the "
                                           "values are not a 3 by 3 table"):
        read_library(path)


# ============================================================================
# Worse edge
# ============================================================================

@pytest.mark.parametrize("rise, fall, edge", [(0.3, 0.2, "rise"), (0.2, 0.3, "fall")])
def test_worse_takes_the_larger_edge(rise, fall, edge):
    assert worse({"rise": rise, "fall": fall}) == (edge, max(rise, fall))


def set_table(cell, related, pin, name, timing_type, value):
    cell.table(related, pin, name, timing_type).values[...] = value


@pytest.mark.parametrize("ours, kit", [((0.3, 0.2), (0.1, 0.2)), ((0.2, 0.3), (0.2, 0.1))],
                         ids=["rise_worse", "fall_worse"])
def test_delay_ratio_takes_worse_edges(files, ours, kit):
    sources = sources_of(files, [FLOP])
    our_cell = sources.ours["tt"].cell(FLOP)
    kit_cell = sources.kit["tt"].cell(KIT_FLOP)
    for edge, our_value, kit_value in zip(("rise", "fall"), ours, kit):
        set_table(our_cell, "CLK", "Q", f"cell_{edge}", "rising_edge", our_value)
        set_table(kit_cell, "CLK", "Q", f"cell_{edge}", "rising_edge", kit_value)
    rows, _ = delay_rows(FLOP, cell_model(sources.params[FLOP]), sources.ours, sources.kit,
                         "tt")
    row = next(row for row in rows if row["label"] == "CLK to Q delay")
    assert row["ratio"] == pytest.approx(0.3 / 0.2)


@pytest.mark.parametrize("ours, kit", [((0.3, -0.1), (0.1, 0.2)), ((-0.1, 0.3), (0.2, 0.1))],
                         ids=["rise_worse", "fall_worse"])
def test_constraint_difference_takes_worse_edges(files, ours, kit):
    sources = sources_of(files, [FLOP])
    our_cell = sources.ours["tt"].cell(FLOP)
    kit_cell = sources.kit["tt"].cell(KIT_FLOP)
    for edge, our_value, kit_value in zip(("rise", "fall"), ours, kit):
        set_table(our_cell, "CLK", "D", f"{edge}_constraint", "setup_rising", our_value)
        set_table(kit_cell, "CLK", "D", f"{edge}_constraint", "setup_rising", kit_value)
    rows, point = constraint_rows(FLOP, cell_model(sources.params[FLOP]), sources.ours,
                                  sources.kit, "tt")
    row = next(row for row in rows if row["label"] == "setup of D")
    assert row["over"] == pytest.approx(0.3 - 0.2)
    assert point == {"constrained_transition": 0.15, "related_transition": 0.15}


# ============================================================================
# Missing pins, arcs and tables
# ============================================================================

OUR_FLOP = 'cell ("pomx_dfbbp_1")'


@pytest.mark.parametrize("anchors, message", [
    ((OUR_FLOP, 'pin ("D")'), "pomx_dfbbp_1 has no pin D"),
    ((OUR_FLOP, 'pin ("Q")', "timing ()"), "pomx_dfbbp_1 CLK to Q rising_edge has no timing arc"),
    ((OUR_FLOP, 'pin ("Q_N")', "cell_fall"),
     "pomx_dfbbp_1 CLK to Q_N rising_edge has no cell_fall table"),
    ((OUR_FLOP, 'pin ("SET_B")', "timing ()"),
     "pomx_dfbbp_1 CLK to SET_B recovery_rising has no timing arc"),
    ((OUR_FLOP, 'pin ("D")', "fall_constraint"),
     "pomx_dfbbp_1 CLK to D setup_rising has no fall_constraint table"),
    (('cell ("pomx_inv_2")', 'pin ("Y")', "cell_rise"),
     "pomx_inv_2 A to Y combinational has no cell_rise table"),
], ids=["pin", "arc", "table", "constraint_arc", "constraint_table", "logic_table"])
def test_our_liberty_lacking_a_part_stops_the_datasheet(files, anchors, message):
    edit_ours(files, lambda text: drop_group(text, *anchors))
    sources = sources_of(files)
    name = "pomx_inv_2" if "inv_2" in anchors[0] else FLOP
    with pytest.raises(LibraryError, match=re.escape(message)):
        render_datasheet(name, sources)


@pytest.mark.parametrize("anchors, message", [
    ((f'cell ("{KIT_FLOP}")', 'pin ("Q")', "timing ()"),
     f"{KIT_FLOP}, beside pomx_dfbbp_1 CLK to Q: kit_fixture: {KIT_FLOP} CLK to Q "
     f"rising_edge has no timing arc"),
    ((f'cell ("{KIT_FLOP}")', 'pin ("D")', "fall_constraint"),
     f"{KIT_FLOP}, beside pomx_dfbbp_1 CLK to D: kit_fixture: {KIT_FLOP} CLK to D "
     f"setup_rising has no fall_constraint table"),
    ((f'cell ("{KIT_FLOP}")', 'pin ("RESET_B")', "min_pulse_width"),
     f"{KIT_FLOP}, beside pomx_dfbbp_1 RESET_B low: kit_fixture: {KIT_FLOP} RESET_B has 0 "
     f"min_pulse_width low figures"),
], ids=["arc", "table", "pulse"])
def test_kit_liberty_lacking_a_part_stops_the_datasheet(files, anchors, message):
    kit = files / "kit.lib"
    if anchors[-1] == "min_pulse_width":
        kit.write_text(drop_group(kit.read_text(), *anchors[:-1], "timing ()", "timing ()",
                                  "timing ()"))
    else:
        kit.write_text(drop_group(kit.read_text(), *anchors))
    with pytest.raises(DatasheetError, match=re.escape(message)):
        render_datasheet(FLOP, sources_of(files))


def test_kit_without_the_cell_stops(files):
    kit = files / "kit.lib"
    kit.write_text(drop_group(kit.read_text(), f'cell ("{KIT_CELLS["pomx_inv_2"]}")'))
    with pytest.raises(LibraryError, match=f"no cell {KIT_CELLS['pomx_inv_2']}"):
        render_datasheet("pomx_inv_2", sources_of(files))


def test_missing_fight_state_stops(files):
    when = "!CLK&D&SET_B&!RESET_B&!Q&Q_N"
    state = re.compile(r"\n        leakage_power \(\) \{\n            when : \"" + re.escape(when)
                       + r"\";\n            value : [^;]+;\n        \}")
    edit_ours(files, lambda text: state.sub("", text, count=1))
    with pytest.raises(DatasheetError, match=re.escape(f"pomx_dfbbp_1 has 0 leakage states "
                                                       f"when {when}")):
        render_datasheet(FLOP, sources_of(files))


# ============================================================================
# Figures files
# ============================================================================

def test_fixture_values_read():
    run, figures = read_values(VALUES)
    assert "Fixture" in run
    assert figures[("energy", "tt")]["value"] == 61.5


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.split("\n", 1)[1], "first line must be a '#' line"),
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"),
     "the header is row,where,value,unit"),
    (lambda text: text.replace("energy,tt,61.5,fJ", "energy,tt,many,fJ"),
     "energy at tt is 'many', not a number"),
    (lambda text: text.replace("energy,tt,61.5,fJ,layout", "energy,tt,61.5,fJ"),
     "has 4 fields, not 5"),
    (lambda text: text + "energy,tt,60.0,fJ,layout\n", "energy at tt is given twice"),
], ids=["no_run_line", "header", "word", "short_row", "twice"])
def test_garbled_values_file_fails(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    path.write_text(edit(VALUES.read_text()))
    with pytest.raises(ValuesError, match=re.escape(message)):
        read_values(path)


@pytest.mark.parametrize("row, message", [
    ("kit_clock_energy,ss", "no row kit_clock_energy at ss, which the datasheet needs"),
    ("energy,tt", "no row energy at tt, which the datasheet needs"),
])
def test_missing_energy_figure_stops_the_datasheet(files, row, message):
    path = files / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(row + ",")))
    with pytest.raises(ValuesError, match=re.escape(message)):
        render_datasheet(FLOP, sources_of(files))


def test_energy_in_another_unit_stops(files):
    path = files / "values.csv"
    path.write_text(path.read_text().replace("clock_energy,tt,24.5,fJ", "clock_energy,tt,24.5,pJ"))
    with pytest.raises(ValuesError, match="clock_energy at tt is in pJ, not fJ"):
        render_datasheet(FLOP, sources_of(files))


def test_missing_values_file_stops(files):
    (files / "values.csv").unlink()
    with pytest.raises(ValuesError, match="values.csv: No such file"):
        sources_of(files)


def test_committed_margins_read():
    margins = read_margins(ROOT / "doc" / "reports" / "margins.rst")
    assert set(margins) == {"write", "hold"}
    for figures in margins.values():
        assert figures["mv"] >= figures["bound"]
        assert re.fullmatch(r"M[NP]\w+", figures["device"])


MARGINS_TEXT = (ROOT / "doc" / "reports" / "margins.rst").read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Bound mV", "Limit mV"), "0 tables headed Margin, mV, Case"),
    (lambda text: text.replace("Change mV", "Shift mV"), "0 tables headed Margin, Device"),
    (lambda text: re.sub(r"^write   (\d+)\.(\d)  write1", r"write   \1x\2  write1", text,
                         flags=re.MULTILINE), "the write margin is"),
    (lambda text: re.sub(r"^hold    \d+\.\d  hold0.*\n", "", text, flags=re.MULTILINE),
     "no least hold margin"),
    (lambda text: re.sub(r"^hold    M\w+ +[-+]?\d+\.\d\n", "", text, flags=re.MULTILINE),
     "no setting device of the hold margin"),
    (lambda text: re.sub(r"^(write   MNmf0 )  ", r"\1x ", text, flags=re.MULTILINE),
     "has text between the columns"),
    (lambda text: re.sub(r"^(hold    \d+\.\d  hold0).*$", r"\1", text, flags=re.MULTILINE),
     "the row hold"),
], ids=["bounds_table", "devices_table", "word", "no_hold", "no_hold_device", "between",
        "short_row"])
def test_garbled_margins_report_fails(tmp_path, edit, message):
    path = tmp_path / "margins.rst"
    text = edit(MARGINS_TEXT)
    assert text != MARGINS_TEXT
    path.write_text(text)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        read_margins(path)


def test_missing_margins_report_stops(files):
    (files / "margins.rst").unlink()
    with pytest.raises(DatasheetError, match="make margins-report writes it"):
        sources_of(files)


def test_collect_names_the_run(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("".join(
        VALUES.read_text().splitlines(keepends=True)[1:]))
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "PASS"}))
    out = tmp_path / "doc" / "pomx_core_values.csv"
    collect(run, "signoff/pomx_core.toml", out)
    first, rest = out.read_text().split("\n", 1)
    assert re.fullmatch(r"# Generated by poise \(poise/views/values\.py\) from signoff run "
                        r"signoff/pomx_core\.toml at \S+ on \d{4}-\d\d-\d\d, signoff 1\.6c, "
                        r"verdict PASS", first)
    assert rest == (run / "spec" / "values.csv").read_text()
    assert read_values(out)[1] == read_values(VALUES)[1]


def test_collect_refuses_a_run_older_than_the_last_commit(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("".join(
        VALUES.read_text().splitlines(keepends=True)[1:]))
    report = run / "report.json"
    report.write_text(json.dumps({"version": "1.6c", "verdict": "PASS"}))
    os.utime(report, (0, 0))
    with pytest.raises(ValuesError, match="older than the last commit"):
        collect(run, "signoff/pomx_core.toml", tmp_path / "out.csv")
    assert not (tmp_path / "out.csv").exists()


@pytest.mark.parametrize("broken", ["no_values", "no_report", "bad_header"])
def test_collect_refuses_a_broken_run(tmp_path, broken):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    if broken != "no_values":
        text = "".join(VALUES.read_text().splitlines(keepends=True)[1:])
        if broken == "bad_header":
            text = text.replace("row,where,value,unit,netlist", "row,value")
        (run / "spec" / "values.csv").write_text(text)
    if broken != "no_report":
        (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "PASS"}))
    with pytest.raises(ValuesError):
        collect(run, "signoff/pomx_core.toml", tmp_path / "out.csv")
    assert not (tmp_path / "out.csv").exists()


# ============================================================================
# Datasheets
# ============================================================================

def test_datasheets_render_every_central_cell(files, tmp_path):
    out = tmp_path / "datasheets"
    written = write_datasheets(CELLS, sources_of(files), out)
    assert sorted(path.name for path in written) == sorted(f"{name}.rst" for name in CELLS)
    for name in CELLS:
        text = (out / f"{name}.rst").read_text()
        assert text.startswith(".. Generated by poise (poise/views/datasheet.py)")
        assert f"\n{name}\n{'=' * len(name)}\n" in text
        numbers = [int(number) for number in re.findall(r"^(\d+)\. \w", text, re.MULTILINE)]
        assert numbers == list(range(1, len(numbers) + 1)) and numbers
        assert not re.search(r"/tmp/|/opt/|/work/|pytest-of", text)
        assert all(len(line) <= 90 for line in text.splitlines() if not line.startswith(".."))
    for name in ("pomx_inv_2", "pomx_buf_16", FLOP):
        assert (out / f"{name}_delay.png").stat().st_size > 0


def test_flop_datasheet_states_the_asynchronous_rules(files):
    text = render_datasheet(FLOP, sources_of(files))
    assert re.search(r"^x +x +0 +0 +1 +1$", text, re.MULTILINE)
    assert "Q and Q_N are both 1" in text
    assert "leaves the state undefined" in text
    flat = " ".join(text.split())
    assert "must therefore stay low for at least its own min_pulse_width_low" in flat
    assert "which the Verilog model does not show" in flat
    assert "CLK to Q can then be far longer than the delay tables give" in flat
    assert "MNmf0" in text and "MPsb1" in text
    assert "!CLK&!D&!SET_B&RESET_B&Q&!Q_N" in text


def test_kit_figures_are_read_at_our_middle_point(files):
    sources = sources_of(files, ["pomx_inv_2"])
    rows, point = delay_rows("pomx_inv_2", cell_model(sources.params["pomx_inv_2"]),
                             sources.ours, sources.kit, "tt")
    assert point == {"input_transition": 0.15, "output_load": pytest.approx(0.04)}
    expected = 0.1 + SLOPE_TRANSITION * 0.15 + SLOPE_LOAD * 0.04
    assert rows[0]["kit"]["rise"] == pytest.approx(expected)
    assert rows[0]["kit"]["fall"] == pytest.approx(expected + 0.05)


def test_datasheet_is_the_same_twice(files):
    sources = sources_of(files, ["pomx_inv_2"])
    assert render_datasheet("pomx_inv_2", sources) == render_datasheet("pomx_inv_2", sources)


def test_collect_command_names_its_run(tmp_path, monkeypatch):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN"}))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "energy,tt,239.2,fJ,layout\n")
    out = tmp_path / "values.csv"
    monkeypatch.chdir(ROOT)
    assert main(["collect", "--run-dir", str(run), "--out", str(out)]) == 0
    first, *rest = out.read_text().splitlines()
    assert first.startswith("# Generated by poise") and "verdict OPEN" in first
    assert rest[-1] == "energy,tt,239.2,fJ,layout"


def test_kit_lef_size_is_read_inside_its_own_macro(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text(KIT_LEF.read_text().replace("  SIZE 0.460 BY 2.720 ;\nEND sky130_fd_sc_hd__fill_1",
                                               "END sky130_fd_sc_hd__fill_1"))
    assert lef_sizes(KIT_LEF, ["sky130_fd_sc_hd__fill_1"]) == {"sky130_fd_sc_hd__fill_1": (0.46, 2.72)}
    with pytest.raises(DatasheetError, match="no SIZE of the macro sky130_fd_sc_hd__fill_1"):
        lef_sizes(lef, ["sky130_fd_sc_hd__fill_1"])


@pytest.mark.parametrize("text", [None, "", "make char\nmake char again\n"],
                         ids=["missing", "empty", "two lines"])
def test_liberty_run_line_must_be_one_line(files, text):
    path = files / "lib" / "pomx_core.run"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(DatasheetError, match="pomx_core.run"):
        sources_of(files)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ('leakage_power_unit : "1nW";', 'leakage_power_unit : "1uW";'),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(1.0000000000, "ff");'),
    ('capacitive_load_unit(1.0000000000, "pf");', 'capacitive_load_unit(one, "pf");'),
], ids=["ps", "uW", "fF", "garbled load unit"])
def test_liberty_in_other_units_is_refused(tmp_path, old, new):
    text = TABLES.read_text()
    assert old in text
    path = tmp_path / "units.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(LibraryError, match="unit"):
        read_library(path)


def margins_with(tmp_path, text):
    path = tmp_path / "margins.rst"
    path.write_text(text)
    return read_margins(path)


def test_setting_device_is_the_largest_change_in_either_order(tmp_path):
    first, second = "write   MNmf0   -27.7\n", "write   MPd     +4.0\n"
    assert first + second in MARGINS_TEXT
    swapped = MARGINS_TEXT.replace(first + second, second + first)
    for text in (MARGINS_TEXT, swapped):
        margins = margins_with(tmp_path, text)
        assert (margins["write"]["device"], margins["write"]["change"]) == ("MNmf0", -27.7)


def test_setting_devices_that_tie_stop(tmp_path):
    text = MARGINS_TEXT.replace("write   MPd     +4.0\n", "write   MPd     +27.7\n")
    assert text != MARGINS_TEXT
    with pytest.raises(DatasheetError, match="move the write margin equally"):
        margins_with(tmp_path, text)


def test_kit_input_without_capacitance_stops(files):
    path = files / "kit.lib"
    text = path.read_text()
    assert "            capacitance : 0.0016;\n" in text
    path.write_text(text.replace("            capacitance : 0.0016;\n", "", 1))
    with pytest.raises(DatasheetError, match="input D has no capacitance"):
        render_datasheet("pomx_dfbbp_1", sources_of(files))
