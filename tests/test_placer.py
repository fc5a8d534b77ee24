# ----------------------------------------------------------------------------
# test_placer.py  Stages, finger counts, columns and flips
# ----------------------------------------------------------------------------

import pytest

from poise.devices import diffusion_run, side_clearance
from poise.logic import check_sides, draw_runs
from poise.netlist import parse_cdl
from poise.placer import (EXHAUSTIVE_FLIPS, Column, PlaceError, find_stages, finger_count,
                          orientations, place)
from poise.rules import GRID_NM

INVERTER = """\
.SUBCKT pomx_test A VGND VPWR Y
MN0 Y A VGND VGND {nfet} W={wn} L=0.15u
MP0 Y A VPWR VPWR {pfet} W={wp} L=0.15u
.ENDS pomx_test
"""

# The pfets are listed in reverse order to check that pairing ignores position.
BUFFER = """\
.SUBCKT pomx_test A VGND VPWR X
MN0 an A VGND VGND {nfet} W=0.65u L=0.15u
MN1 X an VGND VGND {nfet} W={wn_out} L=0.15u
MP1 X an VPWR VPWR {pfet} W=1u L=0.15u
MP0 an A VPWR VPWR {pfet} W=1u L=0.15u
.ENDS pomx_test
"""


def stages_of(rules, text, **sizes):
    return find_stages(rules, parse_cdl(text.format(**rules.devices, **sizes)))


def inverter(rules, wn="0.65u", wp="1u"):
    stage, = stages_of(rules, INVERTER, wn=wn, wp=wp)
    return stage


def buffer_text(rules, wn_out="0.65u"):
    return BUFFER.format(**rules.devices, wn_out=wn_out)


def without_line(text, name):
    return "".join(line for line in text.splitlines(keepends=True)
                   if not line.startswith(f"{name} "))


def failure(rules, text):
    with pytest.raises(PlaceError) as error:
        find_stages(rules, parse_cdl(text))
    return str(error.value)


def row_nets(placement, kind):
    return [getattr(column, kind) for column in placement.columns]


# ============================================================================
# Stages
# ============================================================================

def test_stages_in_netlist_order(rules):
    stages = stages_of(rules, BUFFER, wn_out="0.65u")
    assert [(stage.gate, stage.output, stage.nfet.name, stage.pfet.name) for stage in stages] \
        == [("A", "an", "MN0", "MP0"), ("an", "X", "MN1", "MP1")]


def test_nfet_without_partner_fails(rules):
    assert "MN1 has no pfet" in failure(rules, without_line(buffer_text(rules), "MP1"))


def test_pfet_without_partner_fails(rules):
    assert "MP1 has no nfet" in failure(rules, without_line(buffer_text(rules), "MN1"))


@pytest.mark.parametrize("old, new, name", [
    ("MN0 an A VGND VGND", "MN0 an A VPWR VGND", "MN0"),
    ("MP0 an A VPWR VPWR", "MP0 an A VGND VPWR", "MP0"),
])
def test_source_off_its_rail_fails(rules, old, new, name):
    text = buffer_text(rules).replace(old, new)
    assert f"{name} must have its source" in failure(rules, text)


def test_unknown_model_fails(rules):
    text = buffer_text(rules).replace(f"MN1 X an VGND VGND {rules.devices['nfet']}",
                                      "MN1 X an VGND VGND nokit_nfet")
    assert "unknown model nokit_nfet" in failure(rules, text)


# ============================================================================
# Finger counts
# ============================================================================

@pytest.mark.parametrize("wn, wp, max_n, max_p, fingers", [
    ("1.5u", "2.1u", 800, 2100, 2),
    ("1.5u", "2.1u", 1500, 700, 3),
    ("1.305u", "1.305u", 700, 2000, 3),
    ("5.335u", "5.335u", 1800, 1800, 11),
], ids=["n row limits", "p row limits", "grid", "past eight counts"])
def test_fewest_fingers(rules, wn, wp, max_n, max_p, fingers):
    assert finger_count(rules, inverter(rules, wn, wp), max_n, max_p) == fingers


def test_no_finger_count_fails(rules):
    # 5.045 um is 1009 grid steps, a prime, so no count that keeps min_w is on the grid.
    with pytest.raises(PlaceError, match="no finger count"):
        finger_count(rules, inverter(rules, "5.045u", "5.045u"), 1000, 1000)


# ============================================================================
# Columns
# ============================================================================

def test_inverter_columns(rules):
    placement = place(rules, [inverter(rules)], ["A"], (1,), (False,))
    assert placement.columns[0] == Column(pin="A")
    assert placement.columns[1] == Column("VGND", "VPWR")
    assert placement.columns[2] == Column("Y", "Y")
    assert placement.columns[-1] == Column()
    assert placement.width == 4
    assert {(run.kind, run.column) for run in placement.runs} == {("nfet", 1), ("pfet", 1)}


def test_shared_rail_strip(rules):
    stages = stages_of(rules, BUFFER, wn_out="0.65u")
    placement = place(rules, stages, ["A"], (1, 1), (True, False))
    assert row_nets(placement, "nfet")[1:4] == ["an", "VGND", "X"]
    assert row_nets(placement, "pfet")[1:4] == ["an", "VPWR", "X"]
    assert len(placement.runs) == 2


@pytest.mark.parametrize("wn_out, flips", [("0.65u", (False, False)), ("1.3u", (True, False))],
                         ids=["nets differ", "widths differ"])
def test_broken_diffusion(rules, wn_out, flips):
    stages = stages_of(rules, BUFFER, wn_out=wn_out)
    placement = place(rules, stages, ["A"], (1, 1), flips)
    first, second = sorted({run.column for run in placement.runs})
    assert second - first == 3
    assert placement.columns[first + 2] == Column()
    assert placement.columns[first + 1].nfet is not None
    assert placement.columns[second].nfet == "VGND"
    assert len(placement.runs) == 4


# ============================================================================
# Outer straps
# ============================================================================

def outer_inverter(rules, flips=(False,), inputs=("A",)):
    return place(rules, [inverter(rules, "1.3u", "2u")], list(inputs), (2,), flips, outer=True)


def side_gaps(rules, placement):
    devices = draw_runs(rules, placement)
    right = placement.width * rules.row["site_width"]
    return devices, min(device.x0 for device in devices), min(right - device.x1
                                                              for device in devices)


def test_outer_straps_on_side_columns(rules):
    placement = outer_inverter(rules)
    assert placement.columns == (Column("VGND", "VPWR", "A"), Column("Y", "Y"),
                                 Column("VGND", "VPWR"))
    assert placement.outer
    for run in placement.runs:
        assert run.items[0].outer and run.items[-1].outer
        assert not any(strip.outer for strip in run.items[2:-2:2])


def test_outer_straps_keep_half_spacing(rules):
    devices, left, right = side_gaps(rules, outer_inverter(rules))
    assert left == right == rules.rule["difftap.3"] // 2
    for device in devices:
        pitches = {after[0] - before[0] for before, after in zip(device.strips, device.strips[1:])}
        assert pitches == {rules.rule["licon.1"] + 2 * rules.rule["licon.11"]
                           + rules.devices["min_l"]}


def test_signal_strip_at_side_keeps_columns(rules):
    placement = outer_inverter(rules, flips=(True,))
    assert placement.columns[0] == Column(pin="A")
    assert placement.width == 5 and not placement.outer


def test_second_input_keeps_right_column(rules):
    placement = outer_inverter(rules, inputs=("A", "B"))
    assert placement.columns[0] == Column("VGND", "VPWR", "A")
    assert placement.columns[2] == Column("VGND", "VPWR")
    assert placement.columns[3] == Column(pin="B")
    assert all(not run.items[-1].outer for run in placement.runs)


def test_outer_strap_at_half_spacing_passes(rules):
    placement = outer_inverter(rules)
    devices, _, _ = side_gaps(rules, placement)
    check_sides(rules, devices, placement.width * rules.row["site_width"])


@pytest.mark.parametrize("side", ["left", "right"])
def test_outer_strap_one_step_too_close_fails(rules, side):
    placement = outer_inverter(rules)
    devices, _, _ = side_gaps(rules, placement)
    width = placement.width * rules.row["site_width"]
    if side == "left":
        devices = [diffusion_run(rules, run.kind, run.width, list(run.items),
                                 side_clearance(rules) - GRID_NM, column=rules.row["site_width"])
                   for run in placement.runs]
    else:
        width -= GRID_NM
    with pytest.raises(PlaceError, match=f"0.13 um from the {side} side, under half of "
                                         r"difftap.3 \(0.135 um\)"):
        check_sides(rules, devices, width)


# ============================================================================
# Orientations
# ============================================================================

def test_every_flip_of_odd_stages():
    # orientations reads only the number of stages.
    flips = orientations(["first", "second", "third"], (1, 2, 3))
    assert len(flips) == 4
    assert set(flips) == {(False, False, False), (True, False, False), (False, False, True),
                          (True, False, True)}


def test_flips_past_limit_unflipped():
    count = EXHAUSTIVE_FLIPS + 1
    assert orientations(["stage"] * count, (1,) * count) == [(False,) * count]
