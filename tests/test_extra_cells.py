# ----------------------------------------------------------------------------
# test_extra_cells.py  Fill, inverter, NAND2 and tie cells beside the kit
# ----------------------------------------------------------------------------

import json
import re

import pytest

from conftest import CELLS_DIR, ROOT, with_value
from poise.__main__ import main
from poise.cells import build, load_parameters
from poise.devices import Gate, Strip
from poise.netlist import parse_cdl
from poise.placer import RAILS, find_units
from poise.router import RouteError
from poise.rules import RuleError

SITES = {"pomx_fill_4": 4, "pomx_inv_8": 5, "pomx_nand2_2": 4, "pomx_conb_1": 3}
CELLS = tuple(SITES)
LOGIC = ("pomx_inv_8", "pomx_nand2_2", "pomx_conb_1")
VIEWS = ("cdl", "lef", "v")

# Kit cell, its LEF size in um and the area goal against it
KIT = {
    "pomx_inv_8":   ("sky130_fd_sc_hd__inv_8",   4.14, 2.72, 1.12),
    "pomx_nand2_2": ("sky130_fd_sc_hd__nand2_2", 2.30, 2.72, 1.61),
    "pomx_conb_1":  ("sky130_fd_sc_hd__conb_1",  1.38, 2.72, 2.01),
}

# Keys that every parameter file of a generator must hold
REQUIRED = {
    "fill":  ("generator", "template", "ports", "about", "sites"),
    "logic": ("generator", "template", "ports", "about", "drive", "function", "size"),
}

SIZE = re.compile(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", re.MULTILINE)


def parameter_file(name):
    return CELLS_DIR / name / f"{name}.toml"


def parameters(name):
    return load_parameters(parameter_file(name))


def lef_size(path):
    width, height = SIZE.search(path.read_text()).groups()
    return float(width), float(height)


def variant(tmp_path, name, section, key, value):
    path = tmp_path / f"{name}.toml"
    path.write_text(with_value(parameter_file(name).read_text(), section, key, value))
    return path


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    # The views name their parameter file by the path it was read from, so
    # the cells are built from the repository root as make views does, with
    # the specify blocks of the committed tt Liberty.
    out = tmp_path_factory.mktemp("extra")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        assert main(["build", *CELLS, "--out", str(out),
                     "--liberty", "lib/pomx_extra__tt_025C_1v80.lib",
                     "--placements", str(out / "placements")]) == 0
    return out


# ============================================================================
# Builds and widths
# ============================================================================

@pytest.mark.parametrize("name", CELLS)
def test_cell_builds_in_its_sites(rules, name):
    cell = build(rules, parameters(name))
    assert cell.width == SITES[name] * rules.row["site_width"]
    assert cell.height == rules.row["height"]


@pytest.mark.parametrize("name", CELLS)
def test_built_lef_size_in_sites(built, name):
    width, height = lef_size(built / "views" / name / f"{name}.lef")
    assert width == pytest.approx(SITES[name] * 0.46)
    assert height == pytest.approx(5.44)


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("name", CELLS)
def test_committed_view_is_rebuilt(built, name, view):
    rebuilt = built / "views" / name / f"{name}.{view}"
    assert rebuilt.read_text() == (CELLS_DIR / name / f"{name}.{view}").read_text()


@pytest.mark.parametrize("name", list(KIT))
def test_area_goal(built, name):
    kit, kit_width, kit_height, goal = KIT[name]
    width, height = lef_size(built / "views" / name / f"{name}.lef")
    assert (width, height) == lef_size(CELLS_DIR / name / f"{name}.lef")
    ratio = width * height / (kit_width * kit_height)
    assert ratio <= goal, f"{name} is {ratio:.3f} times the area of {kit}"


@pytest.mark.parametrize("name", LOGIC)
def test_licons_under_their_li1(rules, name):
    # Strips pushed off the column grid once left their licons partly
    # outside the li1 straps that the router draws on the grid.
    cell = build(rules, parameters(name))
    li1 = [rect for rect in cell.shapes if rect.layer == "li1"]
    for licon in (rect for rect in cell.shapes if rect.layer == "licon"):
        assert any(rect.net == licon.net and rect.x0 <= licon.x0 and licon.x1 <= rect.x1
                   and rect.y0 <= licon.y0 and licon.y1 <= rect.y1 for rect in li1), licon


def test_inverter_fingers(rules):
    cell = build(rules, parameters("pomx_inv_8"))
    runs = {run.kind: run for run in cell.choice.placement.runs}
    assert cell.choice.placement.fingers == (4,)
    assert (runs["nfet"].width, runs["pfet"].width) == (1300, 2000)


# ============================================================================
# NAND2 stack
# ============================================================================

def test_nand_stack_fingers(rules):
    cell = build(rules, parameters("pomx_nand2_2"))
    placement = cell.choice.placement
    assert placement.fingers == ((1, 1),)
    runs = {run.kind: run for run in placement.runs}
    assert len(placement.runs) == 2

    # series nfets, one finger each, joined by an uncontacted strip
    nitems = runs["nfet"].items
    assert runs["nfet"].width == 1300
    assert sorted(gate.name for gate in nitems[1::2]) == ["MN0", "MN1"]
    inner = nitems[2]
    assert isinstance(inner, Strip) and inner.net == "nb" and not inner.contacted
    assert {nitems[0].net, nitems[-1].net} == {"Y", "VGND"}

    # parallel pfets, one finger each
    pitems = runs["pfet"].items
    assert runs["pfet"].width == 2000
    assert sorted(gate.name for gate in pitems if isinstance(gate, Gate)) == ["MP0", "MP1"]


def test_nand_diffusion_heights(rules):
    cell = build(rules, parameters("pomx_nand2_2"))
    n_top, p_bottom = cell.channel
    heights = sorted(rect.height for rect in cell.shapes if rect.layer == "diff")
    assert heights == [1300, 2000]
    assert p_bottom - n_top >= rules.channel["min_height"]


def test_nand_without_outer_straps_names_the_contact(rules):
    # The search reports a failure of the roomiest frames, not the 0.42 um
    # row of the lowest N diffusion top that it tried last.
    params = {**parameters("pomx_nand2_2"), "outer_straps": False}
    with pytest.raises(RouteError, match="no column can hold a gate contact of A"):
        build(rules, params)


def test_nand_placement_read_back(rules, tmp_path):
    first = build(rules, parameters("pomx_nand2_2"), tmp_path)
    second = build(rules, parameters("pomx_nand2_2"), tmp_path)
    assert json.loads((tmp_path / "pomx_nand2_2.json").read_text())["outer"] is True
    assert second.choice.placement == first.choice.placement
    assert second.search == first.search


# ============================================================================
# Tie cell
# ============================================================================

def test_tie_devices(rules):
    subcircuit = parse_cdl(parameter_file("pomx_conb_1").with_suffix(".cdl").read_text())
    devices = {device.name: device for device in subcircuit.transistors}
    assert sorted(devices) == ["MN0", "MP0"]
    pfet, nfet = devices["MP0"], devices["MN0"]
    assert (pfet.model, pfet.source, pfet.drain, pfet.gate) == (rules.devices["pfet"], "VPWR",
                                                                "HI", "LO")
    assert (nfet.model, nfet.source, nfet.drain, nfet.gate) == (rules.devices["nfet"], "VGND",
                                                                "LO", "HI")
    assert [unit.kind for unit in find_units(rules, subcircuit)] == ["tie"]


def test_tie_gates_off_the_rails(rules):
    subcircuit = parse_cdl(parameter_file("pomx_conb_1").with_suffix(".cdl").read_text())
    assert all(device.gate not in RAILS for device in subcircuit.transistors)
    cell = build(rules, parameters("pomx_conb_1"))
    poly = {rect.net for rect in cell.shapes if rect.layer == "poly"}
    assert poly == {"HI", "LO"}


def test_tie_ports_and_function():
    params = parameters("pomx_conb_1")
    assert params["ports"] == sorted(params["ports"]) == ["HI", "LO", "VGND", "VPWR"]
    assert params["function"] == {"HI": "1", "LO": "0"}


def test_tie_has_no_input_pin(built):
    text = (built / "views" / "pomx_conb_1" / "pomx_conb_1.lef").read_text()
    assert "DIRECTION INPUT" not in text
    assert text.count("DIRECTION OUTPUT") == 2


# ============================================================================
# Parameter files
# ============================================================================

def required_keys():
    return [(name, key) for name in CELLS
            for key in REQUIRED[parameters(name)["generator"]]]


@pytest.mark.parametrize("name, key", required_keys())
def test_missing_key_fails(tmp_path, name, key):
    path = variant(tmp_path, name, None, key, None) if key != "size" else None
    if path is None:
        text = parameter_file(name).read_text()
        path = tmp_path / f"{name}.toml"
        path.write_text(text[:text.index("[size]")])
    with pytest.raises(RuleError, match=f"missing key {key}"):
        load_parameters(path)


@pytest.mark.parametrize("name", CELLS)
def test_unknown_key_fails(tmp_path, name):
    with pytest.raises(RuleError, match="unknown key width"):
        load_parameters(variant(tmp_path, name, None, "width", "3"))


@pytest.mark.parametrize("name", LOGIC)
def test_missing_size_key_fails(rules, tmp_path, name):
    with pytest.raises(RuleError, match=r"size\.wn"):
        build(rules, load_parameters(variant(tmp_path, name, "size", "wn", None)))


@pytest.mark.parametrize("name", LOGIC)
def test_unknown_size_key_fails(rules, tmp_path, name):
    with pytest.raises(RuleError, match=r"size\.wq"):
        build(rules, load_parameters(variant(tmp_path, name, "size", "wq", "1.0")))
