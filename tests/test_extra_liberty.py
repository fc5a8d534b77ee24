# ----------------------------------------------------------------------------
# test_extra_liberty.py  Tie, NAND2 and fill cells of the pomx_extra Liberty
# ----------------------------------------------------------------------------

import copy
import json
import re

import pytest

from conftest import ROOT
from poise.__main__ import main
from poise.characterise.arcs import ArcError, cell_model
from poise.characterise.deck import leakage_deck
from poise.characterise.grid import TRANSITIONS_NS, corner, loads_ff
from poise.characterise.runner import plan
from poise.characterise.tables import TableError, reduce_leakage, reduce_pins
from poise.characterise.units import cell_units, first_units
from poise.views.libdata import read_library
from poise.views.liberty import LibertyError, load_result, read_liberty, render_liberty
from poise.views.verilog import render_verilog, to_verilog

LIBRARY = "pomx_extra"
VDD = 1.8

# pomx_tall site and row, um
SITE_WIDTH = 0.46
ROW_HEIGHT = 5.44

TIE = {"name": "pomx_conb_1", "generator": "logic", "template": "inv.cdl.j2",
       "about": "Tie cell, HI and LO", "ports": ["HI", "LO", "VGND", "VPWR"], "drive": 1,
       "function": {"HI": "1", "LO": "0"}, "size": {"wn": 0.42, "wp": 0.42, "l": 0.15}}
NAND = {"name": "pomx_nand2_2", "generator": "logic", "template": "inv.cdl.j2",
        "about": "Two-input NAND, drive 2", "ports": ["A", "B", "VGND", "VPWR", "Y"],
        "drive": 2, "function": {"Y": "!(A&B)"}, "size": {"wn": 1.3, "wp": 2.0, "l": 0.15}}
INVERTER = {"name": "pomx_inv_8", "generator": "logic", "template": "inv.cdl.j2",
            "about": "Inverter, drive 8", "ports": ["A", "VGND", "VPWR", "Y"], "drive": 8,
            "function": {"Y": "!A"}, "size": {"wn": 5.2, "wp": 8.0, "l": 0.15}}
FILL = {"name": "pomx_fill_4", "generator": "fill", "template": "supply.cdl.j2",
        "about": "Fill of four sites", "ports": ["VGND", "VPWR"], "sites": 4}
CELLS = {"pomx_fill_4": (FILL, 4), "pomx_conb_1": (TIE, 3), "pomx_inv_8": (INVERTER, 8),
         "pomx_nand2_2": (NAND, 5)}


# ============================================================================
# Synthetic inputs
# ============================================================================

def ramp(base, drive):
    """A table that grows with transition and load, in ns or pJ."""
    return [[round(base + 0.2 * transition + 0.002 * load / drive, 6)
             for load in loads_ff(drive)] for transition in TRANSITIONS_NS]


def result_of(params, corner_name):
    """A result file of the shape that the characteriser writes, with made-up figures."""
    model = cell_model(params)
    found = corner(corner_name)
    arcs = []
    for number, arc in enumerate(model.arcs):
        tables = {edge: {"delay": ramp(0.05 + 0.01 * number, model.drive),
                         "slew": ramp(0.03, model.drive), "energy": ramp(0.002, model.drive),
                         "state": [[0] * 5 for _ in range(5)]} for edge in arc.edges}
        arcs.append({"related": arc.related, "output": arc.output,
                     "timing_type": arc.timing_type, "sense": arc.sense, "tables": tables})
    pins = {pin: {"rise_capacitance": 0.002 + 0.0001 * number,
                  "fall_capacitance": 0.0022 + 0.0001 * number, "power": []}
            for number, pin in enumerate(model.inputs)}
    leakage = [{"when": state.when, "power": 0.25 * (number + 1), "fight": False}
               for number, state in enumerate(model.leakage)]
    return {"generator": "poise (poise/characterise)", "cell": model.name,
            "corner": {"name": found.name, "process": found.process, "vdd": found.vdd,
                       "temp": found.temp, "liberty": found.liberty_name},
            "drive": model.drive,
            "index": {"transition_ns": list(TRANSITIONS_NS),
                      "load_pf": [load * 1e-3 for load in loads_ff(model.drive)]},
            "arcs": arcs, "pins": pins, "leakage": leakage, "runs": 25 * len(arcs),
            "decks": len(arcs) and 1, "seconds": 1.0}


def toml_text(params):
    lines = []
    for key, value in params.items():
        if key in ("name", "size", "function"):
            continue
        lines.append(f"{key} = {json.dumps(value)}")
    if "function" in params:
        lines.append("function = {" + ", ".join(f'{pin} = "{text}"' for pin, text
                                               in params["function"].items()) + "}")
    if "size" in params:
        lines.append("[size]")
        lines += [f"{key} = {value}" for key, value in params["size"].items()]
    return "\n".join(lines) + "\n"


@pytest.fixture
def folders(tmp_path):
    """Cell folders with parameters and a LEF size, and result files at tt and ss."""
    cells_dir, char_dir = tmp_path / "cells", tmp_path / "char"
    char_dir.mkdir()
    for name, (params, sites) in CELLS.items():
        folder = cells_dir / name
        folder.mkdir(parents=True)
        (folder / f"{name}.toml").write_text(toml_text(params))
        (folder / f"{name}.lef").write_text(
            f"MACRO {name}\n  SIZE {sites * SITE_WIDTH:.3f} BY {ROW_HEIGHT:.3f} ;\nEND {name}\n")
        if params["generator"] == "logic":
            for corner_name in ("tt", "ss"):
                (char_dir / f"{name}.{corner_name}.json").write_text(
                    json.dumps(result_of(params, corner_name), indent=1))
    return cells_dir, char_dir


def rendered(folders, cells=(FILL, TIE, INVERTER, NAND), corner_name="tt"):
    cells_dir, char_dir = folders
    text = render_liberty(LIBRARY, corner_name, list(cells), char_dir, cells_dir)
    return text, read_liberty(text)


# ============================================================================
# Tie cell
# ============================================================================

def test_tie_model_has_no_inputs_arcs_or_units():
    tie = cell_model(TIE)
    assert (tie.kind, tie.inputs, tie.outputs, tie.arcs) == ("logic", [], ["HI", "LO"], [])
    assert [(state.when, state.levels, state.outputs) for state in tie.leakage] == \
        [("", (), (("HI", 1), ("LO", 0)))]
    assert cell_units(tie) == []


def test_tie_plans_its_leakage_alone():
    tie = cell_model(TIE)
    jobs = plan({"pomx_conb_1": tie}, {"pomx_conb_1": ("x.spice", TIE["ports"], 2)},
                [corner("tt"), corner("ss")], 8)
    assert [(job.kind, job.cells) for job in jobs] == [("leakage", ["pomx_conb_1"])] * 2


def test_tie_leakage_deck_reads_both_outputs(monkeypatch, tmp_path):
    models = tmp_path / "sky130A" / "libs.tech" / "combined"
    models.mkdir(parents=True)
    (models / "sky130.lib.spice").write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    states, text = leakage_deck(corner("tt"), [(cell_model(TIE), TIE["ports"])],
                                ["pomx_conb_1.spice"], "deck.sp")
    assert states == [{"name": "pomx_conb_1.leak0", "cell": "pomx_conb_1",
                       "nodes": ["hi_0", "lo_0", "0", "vp0"],
                       "shown": [("HI", "hi_0"), ("LO", "lo_0")], "nodeset": []}]
    assert "X0 hi_0 lo_0 0 vp0 pomx_conb_1" in text


@pytest.mark.parametrize("pin, volts, passes", [
    ("HI", VDD * 0.9001, True), ("HI", VDD * 0.8999, False),
    ("LO", VDD * 0.0999, True), ("LO", VDD * 0.1001, False),
], ids=["high_within", "high_past", "low_within", "low_past"])
def test_tie_output_level_limits(pin, volts, passes):
    tie = cell_model(TIE)
    figures = {"pomx_conb_1.leak0": {"power": 2e-12, "HI": VDD, "LO": 0.0}}
    figures["pomx_conb_1.leak0"][pin] = volts
    if passes:
        assert reduce_leakage(tie, tie.leakage, figures, VDD) == \
            [{"when": "", "power": pytest.approx(2e-3), "fight": False}]
    else:
        with pytest.raises(TableError, match=f"leakage state : {pin} settled at"):
            reduce_leakage(tie, tie.leakage, figures, VDD)


def test_tie_has_no_pins_to_measure():
    assert reduce_pins(cell_model(TIE), [], {}, VDD) == {}


def test_tie_liberty_pins_functions_and_leakage(folders):
    _, library = rendered(folders)
    cell = library.one("cell", "pomx_conb_1")
    pins = {pin.args[0]: pin for pin in cell.find("pin")}
    assert sorted(pins) == ["HI", "LO"]
    for name, function in (("HI", "1"), ("LO", "0")):
        pin = pins[name]
        assert pin.attributes["direction"] == "output"
        assert pin.attributes["function"] == function
        assert pin.attributes["related_power_pin"] == "VPWR"
        assert pin.attributes["related_ground_pin"] == "VGND"
        assert float(pin.attributes["max_capacitance"]) == pytest.approx(0.12)
        assert pin.find("timing") == [] and pin.find("internal_power") == []
    assert "dont_use" not in cell.attributes and "dont_touch" not in cell.attributes
    assert cell.attributes["cell_footprint"] == "pomx_conb"
    (state,) = cell.find("leakage_power")
    assert "when" not in state.attributes
    assert float(state.attributes["value"]) == float(cell.attributes["cell_leakage_power"])
    assert float(cell.attributes["area"]) == pytest.approx(3 * SITE_WIDTH * ROW_HEIGHT)


def test_tie_liberty_reads_as_a_tie(folders):
    cells_dir, char_dir = folders
    path = cells_dir.parent / "extra.lib"
    path.write_text(rendered(folders)[0])
    cell = read_library(path, ["pomx_conb_1"]).cell("pomx_conb_1")
    assert {name: (pin.direction, pin.function, pin.arcs) for name, pin in cell.pins.items()} \
        == {"HI": ("output", "1", []), "LO": ("output", "0", [])}
    assert cell.states == [("", 0.25)] and cell.leakage == pytest.approx(0.25)


@pytest.mark.parametrize("function, message", [
    ("1&", "the function '1&' ends too soon"),
    ("A", "the function 'A' names A, which is no input"),
    ("2", "cannot read the function '2'"),
], ids=["cut_short", "names_an_input", "not_a_level"])
def test_garbled_tie_function_fails(function, message):
    with pytest.raises(ArcError, match=re.escape(message)):
        cell_model({**TIE, "function": {"HI": function, "LO": "0"}})


def test_tie_result_with_an_arc_fails(folders):
    _, char_dir = folders
    path = char_dir / "pomx_conb_1.tt.json"
    result = json.loads(path.read_text())
    result["arcs"] = result_of(INVERTER, "tt")["arcs"]
    result["arcs"][0]["output"] = "HI"
    path.write_text(json.dumps(result))
    with pytest.raises(LibertyError, match="A to HI is no arc of pomx_conb_1"):
        load_result(path, cell_model(TIE), corner("tt"))


# ============================================================================
# NAND2
# ============================================================================

def test_nand_model_arcs_and_leakage_states():
    nand = cell_model(NAND)
    assert [(arc.key, arc.sense, arc.states) for arc in nand.arcs] == [
        ("A_Y", "negative_unate", ((("B", 1),),)),
        ("B_Y", "negative_unate", ((("A", 1),),))]
    assert [(state.when, state.outputs) for state in nand.leakage] == [
        ("!A&!B", (("Y", 1),)), ("!A&B", (("Y", 1),)),
        ("A&!B", (("Y", 1),)), ("A&B", (("Y", 0),))]


def test_nand_units_hold_their_side_state():
    units = cell_units(cell_model(NAND))
    first, rest = first_units(units)
    assert len(first) == 50 and rest == []
    assert {(unit.tags["arc"], tuple(unit.tags["side"].items())) for unit in units} == {
        ("A_Y", (("B", 1),)), ("B_Y", (("A", 1),))}
    for unit in units:
        held = unit.tags["side"]
        for pin, level in held.items():
            assert unit.sources[pin] == [(0.0, level)]


def test_nand_liberty_two_arcs_and_four_states(folders):
    _, library = rendered(folders)
    cell = library.one("cell", "pomx_nand2_2")
    output = cell.one("pin", "Y")
    assert output.attributes["function"] == "!(A&B)"
    timings = output.find("timing")
    assert [(timing.attributes["related_pin"], timing.attributes["timing_sense"])
            for timing in timings] == [("A", "negative_unate"), ("B", "negative_unate")]
    for timing in timings:
        assert [group.kind for group in timing.groups] == [
            "cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert [power.attributes["related_pin"] for power in output.find("internal_power")] == \
        ["A", "B"]
    assert float(cell.one("pin", "A").attributes["capacitance"]) == pytest.approx(0.0021)
    assert float(cell.one("pin", "B").attributes["capacitance"]) == pytest.approx(0.0022)
    states = [(state.attributes["when"], float(state.attributes["value"]))
              for state in cell.find("leakage_power")]
    assert states == [("!A&!B", 0.25), ("!A&B", 0.5), ("A&!B", 0.75), ("A&B", 1.0)]
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.625)


def test_nand_arcs_are_not_exchanged(folders):
    _, library = rendered(folders)
    timings = library.one("cell", "pomx_nand2_2").one("pin", "Y").find("timing")
    first = [timing.one("cell_rise").attributes["values"][0] for timing in timings]
    assert first[0] != first[1]


def spoil(folders, name, edit):
    _, char_dir = folders
    path = char_dir / f"{name}.tt.json"
    result = json.loads(path.read_text())
    edit(result)
    path.write_text(json.dumps(result))
    return path


def drop_arc(result):
    result["arcs"] = [arc for arc in result["arcs"] if arc["related"] != "B"]


def repeat_arc(result):
    result["arcs"].append(copy.deepcopy(result["arcs"][0]))


def other_sense(result):
    result["arcs"][1]["sense"] = "positive_unate"


def drop_edge(result):
    del result["arcs"][0]["tables"]["rise"]


def drop_pin(result):
    del result["pins"]["B"]


def drop_state(result):
    del result["leakage"][3]


def exchange_states(result):
    result["leakage"][0], result["leakage"][3] = result["leakage"][3], result["leakage"][0]


@pytest.mark.parametrize("edit, message", [
    (drop_arc, "the arc B to Y is missing; run make char"),
    (repeat_arc, "A to Y is given twice"),
    (other_sense, "B to Y is combinational positive_unate, not combinational negative_unate"),
    (drop_edge, "A to Y has the edges fall, not fall, rise"),
    (drop_pin, "the pins A are not the inputs A, B of pomx_nand2_2"),
    (drop_state, "the leakage states ['!A&!B', '!A&B', 'A&!B'] are not the 4 states"),
    (exchange_states, "the leakage states ['A&B', '!A&B', 'A&!B', '!A&!B'] are not"),
], ids=["arc_missing", "arc_twice", "sense", "edge_missing", "pin_missing", "state_missing",
        "states_exchanged"])
def test_spoiled_nand_result_fails(folders, edit, message):
    path = spoil(folders, "pomx_nand2_2", edit)
    with pytest.raises(LibertyError, match=re.escape(message)):
        load_result(path, cell_model(NAND), corner("tt"))


def test_missing_nand_result_fails(folders):
    _, char_dir = folders
    (char_dir / "pomx_nand2_2.ss.json").unlink()
    with pytest.raises(LibertyError, match="pomx_nand2_2.ss.json: no characterisation result"):
        rendered(folders, corner_name="ss")


def test_garbled_nand_result_fails(folders):
    _, char_dir = folders
    path = char_dir / "pomx_nand2_2.tt.json"
    path.write_text(path.read_text()[:-200])
    with pytest.raises(LibertyError, match="not a result file"):
        rendered(folders)


# ============================================================================
# Fill and the library
# ============================================================================

def test_fill_has_area_and_supplies_only(folders):
    _, library = rendered(folders)
    cell = library.one("cell", "pomx_fill_4")
    assert float(cell.attributes["area"]) == pytest.approx(4 * SITE_WIDTH * ROW_HEIGHT)
    assert cell.attributes["cell_footprint"] == "pomx_fill"
    assert "cell_leakage_power" not in cell.attributes
    assert [group.kind for group in cell.groups] == ["pg_pin", "pg_pin"]


def test_fill_without_lef_fails(folders):
    cells_dir, _ = folders
    (cells_dir / "pomx_fill_4" / "pomx_fill_4.lef").unlink()
    with pytest.raises(LibertyError, match="no LEF, so the area is unknown"):
        rendered(folders)


def test_command_writes_the_extra_library(folders, capsys):
    cells_dir, char_dir = folders
    out = cells_dir.parent / "lib"
    assert main(["liberty", *CELLS, "--library", LIBRARY, "--corner", "tt", "--corner", "ss",
                 "--cells-dir", str(cells_dir), "--char", str(char_dir),
                 "--out", str(out)]) == 0
    for liberty_name in ("tt_025C_1v80", "ss_100C_1v60"):
        text = (out / f"{LIBRARY}__{liberty_name}.lib").read_text()
        assert text.startswith("/* Generated by poise")
        library = read_liberty(text)
        assert library.args == [f"{LIBRARY}__{liberty_name}"]
        assert [cell.args[0] for cell in library.find("cell")] == list(CELLS)


def test_command_stops_on_a_missing_result(folders, capsys):
    cells_dir, char_dir = folders
    (char_dir / "pomx_inv_8.ss.json").unlink()
    assert main(["liberty", *CELLS, "--library", LIBRARY, "--corner", "tt", "--corner", "ss",
                 "--cells-dir", str(cells_dir), "--char", str(char_dir),
                 "--out", str(cells_dir.parent / "lib")]) == 1
    assert "pomx_inv_8.ss.json: no characterisation result" in capsys.readouterr().err
    assert not (cells_dir.parent / "lib").exists()


# ============================================================================
# Verilog of the tie
# ============================================================================

def test_tie_verilog_assigns_constants():
    text = render_verilog({**TIE, "source": "cells/pomx_conb_1/pomx_conb_1.toml"})
    assert "  output HI;\n  output LO;\n" in text
    assert "  assign HI = 1'b1;\n  assign LO = 1'b0;\n" in text
    assert "specify" not in text


@pytest.mark.parametrize("function, message", [
    ("10", "cannot read the function '10'"),
    ("1&", "the function '1&' ends too soon"),
], ids=["two_levels", "cut_short"])
def test_garbled_tie_verilog_fails(function, message):
    with pytest.raises(ArcError, match=re.escape(message)):
        to_verilog(function, [])


# ============================================================================
# Committed files
# ============================================================================

@pytest.mark.parametrize("liberty_name", ["tt_025C_1v80", "ss_100C_1v60"])
def test_committed_extra_liberty_holds_the_four_cells(liberty_name):
    text = (ROOT / "lib" / f"{LIBRARY}__{liberty_name}.lib").read_text()
    library = read_liberty(text)
    assert library.args == [f"{LIBRARY}__{liberty_name}"]
    assert [cell.args[0] for cell in library.find("cell")] == list(CELLS)
    tie = library.one("cell", "pomx_conb_1")
    assert [(pin.args[0], pin.attributes["function"], pin.find("timing"))
            for pin in tie.find("pin")] == [("HI", "1", []), ("LO", "0", [])]
    output = library.one("cell", "pomx_nand2_2").one("pin", "Y")
    assert [timing.attributes["related_pin"] for timing in output.find("timing")] == ["A", "B"]
    assert len((ROOT / "lib" / f"{LIBRARY}.run").read_text().splitlines()) == 1
