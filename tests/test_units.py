# ----------------------------------------------------------------------------
# test_units.py  General placer, gate lines and the flop search
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

import pytest

from conftest import CELLS_DIR
from poise import logic
from poise.cells import build, load_parameters
from poise.devices import Device
from poise.netlist import Subcircuit, Transistor, parse_cdl, render_cdl
from poise.placer import (Column, PlaceError, Unit, find_units, is_pass, is_stack, place_units,
                          side_span, step_need, strip_step, unit_sides)
from poise.router import HeadError, RouteError, group_lines, plan_channel, split_pairs
from poise.rules import RuleError
from poise.views.verilog import render_verilog

FLOP = "pomx_dfbbp_1"
FLOP_FILE = CELLS_DIR / FLOP / f"{FLOP}.toml"
FLOP_INPUTS = ["CLK", "D", "RESET_B", "SET_B"]

WIDTH = 420
LENGTH = 150
LONG = 2000
SINGLE = (1, 1)     # N and P fingers

MIXED = """\
.SUBCKT pomx_test A B CK CKN VGND VPWR Y
MP0 an A VPWR VPWR {pfet} W=0.42u L=0.15u
MN0 an A VGND VGND {nfet} W=0.42u L=0.15u
MN1 an CK m VGND {nfet} W=0.42u L=0.15u
MP1 an CKN m VPWR {pfet} W=0.42u L=0.15u
MN2 Y m x VGND {nfet} W=0.42u L=0.15u
MN3 x B VGND VGND {nfet} W=0.42u L=0.15u
MP2 Y m VPWR VPWR {pfet} W=0.42u L=0.15u
MP3 Y B VPWR VPWR {pfet} W=0.42u L=0.15u
.ENDS pomx_test
"""


# ============================================================================
# Netlist builders
# ============================================================================

def nfet(rules, name, drain, gate, source, width=WIDTH, length=LENGTH, bulk="VGND"):
    return Transistor(name, rules.devices["nfet"], drain, gate, source, bulk, width, length)


def pfet(rules, name, drain, gate, source, width=WIDTH, length=LENGTH, bulk="VPWR"):
    return Transistor(name, rules.devices["pfet"], drain, gate, source, bulk, width, length)


def stage(rules, name, output, gate, wn=WIDTH, wp=WIDTH):
    return [nfet(rules, f"MN{name}", output, gate, "VGND", wn),
            pfet(rules, f"MP{name}", output, gate, "VPWR", wp)]


def stack(rules, name, output, near, far, ln=LENGTH, lp=LENGTH, wn=WIDTH):
    inner = f"x{name}"
    return [nfet(rules, f"MN{name}0", output, near, inner, wn, ln),
            nfet(rules, f"MN{name}1", inner, far, "VGND", wn),
            pfet(rules, f"MP{name}0", output, near, "VPWR", length=lp),
            pfet(rules, f"MP{name}1", output, far, "VPWR")]


def pass_gate(rules, name, a, b, ngate, pgate, wn=WIDTH, wp=WIDTH):
    return [nfet(rules, f"MN{name}", a, ngate, b, wn),
            pfet(rules, f"MP{name}", a, pgate, b, wp)]


def subcircuit(devices, ports=()):
    return Subcircuit("pomx_test", tuple(ports) + ("VGND", "VPWR"), tuple(devices))


def units_of(rules, devices, ports=()):
    return find_units(rules, subcircuit(devices, ports))


def unit_failure(rules, devices, ports=()):
    with pytest.raises(PlaceError) as error:
        units_of(rules, devices, ports)
    return str(error.value)


def strip_nets(side):
    return [strip.net for strip in side.items[0::2]]


def gate_nets(side):
    return [gate.net for gate in side.items[1::2]]


def row_nets(placement, kind):
    return [getattr(column, kind) for column in placement.columns]


def uncontacted(plan, lines):
    """Gate lines that no contact bar of their own net covers."""
    bars = plan.bars + plan.top_bars
    return [line for line in lines
            if not any(net == line.net and x0 <= line.x0 and line.x1 <= x1 for net, x0, x1 in bars)]


def pins(placement):
    return {index: column.pin for index, column in enumerate(placement.columns) if column.pin}


# ============================================================================
# Units
# ============================================================================

def test_inverter_is_stage(rules):
    devices = stage(rules, "0", "Y", "A")
    assert units_of(rules, devices, ["A", "Y"]) == [Unit("stage", tuple(devices))]


def test_nand_is_stack(rules):
    devices = stack(rules, "0", "Y", "A", "B")
    assert units_of(rules, devices, ["A", "B", "Y"]) == [Unit("stack", tuple(devices))]


def test_pass_gate_found(rules):
    devices = pass_gate(rules, "0", "a", "b", "CK", "CKN")
    assert units_of(rules, devices, ["CK", "CKN"]) == [Unit("pass", tuple(devices))]


def test_units_in_netlist_order(rules):
    units = find_units(rules, parse_cdl(MIXED.format(**rules.devices)))
    assert [unit.kind for unit in units] == ["stage", "pass", "stack"]
    assert [device.name for device in units[0].devices] == ["MP0", "MN0"]
    assert units[2].gates == ("m", "B")


@pytest.mark.parametrize("devices", [
    lambda rules: [nfet(rules, "MN0", "Y", "A", "VGND")],
    lambda rules: [nfet(rules, "MN0", "a", "CK", "VGND"), pfet(rules, "MP0", "a", "CKN", "VGND")],
    lambda rules: [nfet(rules, "MN0", "a", "CK", "a"), pfet(rules, "MP0", "a", "CKN", "a")],
    lambda rules: [nfet(rules, "MN0", "a", "CK", "b"), pfet(rules, "MP0", "a", "CK", "b")],
], ids=["lone nfet", "pass to a rail", "pass ends shorted", "pass one gate"])
def test_device_starting_no_unit_fails(rules, devices):
    message = unit_failure(rules, devices(rules), ["A", "CK", "CKN"])
    assert "MN0 starts no inverting stage" in message


@pytest.mark.parametrize("change", ["inner port", "third device", "pfets swapped", "far off VGND"])
def test_not_a_stack(rules, change):
    devices = stack(rules, "0", "Y", "A", "B")
    ports = ["A", "B", "Y"]
    if change == "inner port":
        ports.append("x0")
    elif change == "third device":
        devices += stage(rules, "1", "Z", "x0")
    elif change == "pfets swapped":
        devices[2], devices[3] = devices[3], devices[2]
    else:
        devices[1] = nfet(rules, "MN01", "x0", "B", "VPWR")
    assert not is_stack(rules, devices[:4], subcircuit(devices, ports))


def test_broken_stack_fails(rules):
    devices = stack(rules, "0", "Y", "A", "B")
    assert "MN00 starts no" in unit_failure(rules, devices, ["A", "B", "Y", "x0"])


def test_pass_gate_in_either_order(rules):
    nmos, pmos = pass_gate(rules, "0", "a", "b", "CK", "CKN")
    assert is_pass(rules, [nmos, pmos]) and is_pass(rules, [pmos, nmos])


@pytest.mark.parametrize("index, rail", [(0, "VPWR"), (1, "VGND")], ids=["nfet", "pfet"])
def test_body_off_its_rail_fails(rules, index, rail):
    devices = stage(rules, "0", "Y", "A")
    devices[index] = replace(devices[index], bulk=rail)
    assert f"{devices[index].name} must have its body on its rail" in unit_failure(rules, devices)


def test_unknown_model_fails(rules):
    devices = stage(rules, "0", "Y", "A")
    devices[0] = Transistor("MN0", "nokit_nfet", "Y", "A", "VGND", "VGND", WIDTH, LENGTH)
    assert "MN0 has the unknown model nokit_nfet" in unit_failure(rules, devices)


def test_no_transistor_fails(rules):
    assert "no transistor to place" in unit_failure(rules, [])


# ============================================================================
# Unit sides
# ============================================================================

@pytest.mark.parametrize("orientation, n_nets, p_nets", [
    (0, ["VGND", "Y"], ["VPWR", "Y"]),
    (1, ["Y", "VGND"], ["Y", "VPWR"]),
])
def test_stage_sides(rules, orientation, n_nets, p_nets):
    unit, = units_of(rules, stage(rules, "0", "Y", "A"))
    sides = unit_sides(rules, unit, orientation)
    assert strip_nets(sides["nfet"]) == n_nets and strip_nets(sides["pfet"]) == p_nets
    assert sides["nfet"].offset == sides["pfet"].offset == 0


@pytest.mark.parametrize("orientation, nets", [(0, ["VGND", "Y", "VGND"]), (1, ["Y", "VGND", "Y"])])
def test_fingered_stage_sides(rules, orientation, nets):
    unit, = units_of(rules, stage(rules, "0", "Y", "A", wn=2 * WIDTH))
    sides = unit_sides(rules, unit, orientation, fingers=(2, 1))
    assert strip_nets(sides["nfet"]) == nets
    assert sides["nfet"].width == sides["pfet"].width == WIDTH
    assert len(strip_nets(sides["pfet"])) == 2


def test_stack_of_two_nfet_fingers_fails(rules):
    unit, = units_of(rules, stack(rules, "0", "Y", "A", "B"), ["A", "B", "Y"])
    with pytest.raises(PlaceError, match="MN00: the series nfets of a NAND stack are drawn as "
                                         "one finger each"):
        unit_sides(rules, unit, 0, fingers=(2, 1))


@pytest.mark.parametrize("orientation", [0, 1])
def test_stack_pfets_in_fingers(rules, orientation):
    unit, = units_of(rules, stack(rules, "0", "Y", "A", "B"), ["A", "B", "Y"])
    sides = unit_sides(rules, unit, orientation, fingers=(1, 3))
    assert strip_nets(sides["pfet"]) == ["VPWR", "Y", "VPWR", "Y", "VPWR", "Y", "VPWR"]
    gates = ["A", "B"] * 3
    assert gate_nets(sides["pfet"]) == (gates if orientation == 0 else gates[::-1])
    assert len(gate_nets(sides["nfet"])) == 2
    assert sides["pfet"].width == WIDTH // 3


@pytest.mark.parametrize("orientation, n_nets, gates", [
    (0, ["Y", "x0", "VGND"], ["A", "B"]),
    (1, ["VGND", "x0", "Y"], ["B", "A"]),
])
def test_stack_sides(rules, orientation, n_nets, gates):
    unit, = units_of(rules, stack(rules, "0", "Y", "A", "B"), ["A", "B", "Y"])
    sides = unit_sides(rules, unit, orientation)
    assert strip_nets(sides["nfet"]) == n_nets
    assert [strip.contacted for strip in sides["nfet"].items[0::2]] == [True, False, True]
    assert strip_nets(sides["pfet"]) == ["VPWR", "Y", "VPWR"]
    assert gate_nets(sides["nfet"]) == gate_nets(sides["pfet"]) == gates


@pytest.mark.parametrize("orientation, first, shared, other", [
    (0, "nfet", "a", "b"),
    (1, "nfet", "b", "a"),
    (2, "pfet", "a", "b"),
    (3, "pfet", "b", "a"),
])
def test_pass_gate_sides(rules, orientation, first, shared, other):
    unit, = units_of(rules, pass_gate(rules, "0", "a", "b", "CK", "CKN"), ["CK", "CKN"])
    sides = unit_sides(rules, unit, orientation)
    second = "pfet" if first == "nfet" else "nfet"
    assert (sides[first].offset, sides[second].offset) == (0, 1)
    assert strip_nets(sides[first]) == [other, shared]
    assert strip_nets(sides[second]) == [shared, other]


@pytest.mark.parametrize("orientation", range(4))
def test_pass_gate_shares_middle_column(rules, orientation):
    units = units_of(rules, pass_gate(rules, "0", "a", "b", "CK", "CKN"), ["CK", "CKN"])
    placement = place_units(rules, units, [orientation], ["CK", "CKN"], [SINGLE])
    left, middle, right = placement.columns[1:4]
    assert pins(placement) == {0: "CK", 4: "CKN"}
    assert middle.nfet == middle.pfet is not None
    assert (left.nfet is None) != (left.pfet is None)
    assert (right.nfet is None) != (right.pfet is None)


@pytest.mark.parametrize("fingers", [(2, 1), (1, 2), (2, 2), (3, 1)])
@pytest.mark.parametrize("orientation", [0, 3], ids=["n first", "p first"])
def test_fingered_pass_gate_meets_on_one_strip(rules, fingers, orientation):
    devices = pass_gate(rules, "0", "a", "b", "CK", "CKN", fingers[0] * WIDTH, fingers[1] * WIDTH)
    units = units_of(rules, devices, ["CK", "CKN"])
    placement = place_units(rules, units, [orientation], ["CK", "CKN"], [fingers])
    both = [column for column in placement.columns if column.nfet and column.pfet]
    assert len(both) == 1 and both[0].nfet == both[0].pfet
    sides = unit_sides(rules, units[0], orientation, fingers)
    lead = fingers[0] if orientation == 0 else fingers[1]
    assert sorted(side.offset for side in sides.values()) == [0, lead]


@pytest.mark.parametrize("ln, lp", [(LONG, LENGTH), (LENGTH, LONG)], ids=["n longer", "p longer"])
def test_stack_gate_spans_take_larger_step(rules, ln, lp):
    unit, = units_of(rules, stack(rules, "0", "Y", "A", "B", ln, lp), ["A", "B", "Y"])
    sides = unit_sides(rules, unit, 0)
    step = strip_step(rules, LONG)
    assert step > strip_step(rules, LENGTH)
    for side in sides.values():
        assert [gate.span for gate in side.items[1::2]] == [step, strip_step(rules, LENGTH)]
        assert side_span(rules, side) == step + strip_step(rules, LENGTH)


def test_mirrored_stack_keeps_spans(rules):
    unit, = units_of(rules, stack(rules, "0", "Y", "A", "B", LONG), ["A", "B", "Y"])
    side = unit_sides(rules, unit, 1)["pfet"]
    assert [(gate.net, gate.span) for gate in side.items[1::2]] \
        == [("B", strip_step(rules, LENGTH)), ("A", strip_step(rules, LONG))]


@pytest.mark.parametrize("ln, lp", [(LONG, LENGTH), (LENGTH, LONG)], ids=["n longer", "p longer"])
def test_stack_gates_of_one_input_centred(rules, ln, lp):
    units = units_of(rules, stack(rules, "0", "Y", "A", "B", ln, lp), ["A", "B", "Y"])
    placement = place_units(rules, units, [0], ["A", "B"], [SINGLE])
    lines = [line for line in logic.gate_lines(rules, logic.draw_runs(rules, placement))
             if line.net == "A"]
    assert len(lines) == 2
    assert lines[0].x0 + lines[0].x1 == lines[1].x0 + lines[1].x1


# ============================================================================
# Columns
# ============================================================================

def buffer(rules, wn_first=WIDTH, wn_second=WIDTH, second_gate="an"):
    return units_of(rules, stage(rules, "0", "an", "A", wn_first)
                    + stage(rules, "1", "X", second_gate, wn_second), ["A", "B", "X"])


def place_buffer(rules, orientations, inputs=("A",), gaps=(), **changes):
    return place_units(rules, buffer(rules, **changes), orientations, list(inputs),
                       [SINGLE, SINGLE], gaps)


def test_stages_share_rail_strip(rules):
    placement = place_buffer(rules, [1, 0])
    assert placement.starts == (1, 2)
    assert row_nets(placement, "nfet")[1:4] == ["an", "VGND", "X"]
    assert row_nets(placement, "pfet")[1:4] == ["an", "VPWR", "X"]
    assert len(placement.runs) == 2


@pytest.mark.parametrize("wn_first, wn_second", [(2 * WIDTH, WIDTH), (WIDTH, 2 * WIDTH)],
                         ids=["first wider", "second wider"])
def test_unequal_widths_share_with_a_step(rules, wn_first, wn_second):
    placement = place_buffer(rules, [1, 0], wn_first=wn_first, wn_second=wn_second)
    assert placement.starts == (1, 2)
    assert len(placement.runs) == 2
    nrun, = [run for run in placement.runs if run.kind == "nfet"]
    first, second = nrun.items[1::2]
    assert (first.width, second.width) == (wn_first, wn_second)
    assert second.offset - first.offset == step_need(rules, (1, 2, first.length),
                                                     (2, 3, second.length))


def test_different_nets_break(rules):
    placement = place_buffer(rules, [0, 0])
    assert placement.starts == (1, 4)
    assert placement.columns[3] == Column()


def test_new_input_breaks(rules):
    placement = place_buffer(rules, [1, 0], ["A", "B"], second_gate="B")
    assert placement.starts == (1, 4)
    assert placement.columns[3] == Column(pin="B")


@pytest.mark.parametrize("gap", [1, 2])
def test_gap_adds_columns(rules, gap):
    placement = place_buffer(rules, [1, 0], gaps=((1, gap),))
    assert placement.starts == (1, 4 + gap)
    assert all(column == Column() for column in placement.columns[3:4 + gap])
    assert len(placement.runs) == 4


def test_first_input_on_column_zero(rules):
    placement = place_buffer(rules, [0, 0])
    assert pins(placement) == {0: "A"}
    assert placement.columns[1].nfet == "VGND"


def test_input_on_break_before_its_unit(rules):
    placement = place_buffer(rules, [0, 0], ["A", "B"], second_gate="B")
    assert pins(placement) == {0: "A", 3: "B"}


def test_second_stack_input_after_last_strip(rules):
    units = units_of(rules, stack(rules, "0", "Y", "A", "B"), ["A", "B", "Y"])
    placement = place_units(rules, units, [0], ["A", "B"], [SINGLE])
    assert pins(placement) == {0: "A", 4: "B"}
    assert placement.width == 5


def test_unused_inputs_after_last_strip(rules):
    units = units_of(rules, stage(rules, "0", "Y", "A"), ["A", "Y"])
    placement = place_units(rules, units, [0], ["C", "A", "B"], [SINGLE])
    assert pins(placement) == {0: "A", 3: "C", 4: "B"}
    assert placement.width == 5


def test_starts_of_mixed_units(rules):
    units = find_units(rules, parse_cdl(MIXED.format(**rules.devices)))
    placement = place_units(rules, units, [0, 0, 0], ["A", "B", "CK", "CKN"], [SINGLE] * 3)
    assert placement.starts == (1, 4, 8)
    assert placement.flips == (0, 0, 0)


# ============================================================================
# Gate lines
# ============================================================================

def device(kind, *gates):
    return Device(kind=kind, width=WIDTH, gates=list(gates))


def test_one_line_for_both_rows(rules):
    lines = logic.gate_lines(rules, [device("nfet", (1000, "A", LENGTH, "MN0")),
                                     device("pfet", (1000, "A", LENGTH, "MP0"))])
    assert [(line.net, line.rows) for line in lines] == [("A", {"nfet", "pfet"})]


def test_same_net_lengths_kept_apart(rules):
    lines = logic.gate_lines(rules, [device("nfet", (2000, "A", LONG, "MN0")),
                                     device("pfet", (2000, "A", LENGTH, "MP0"))])
    assert [(line.x0, line.x1, line.rows) for line in lines] \
        == [(1000, 3000, {"nfet"}), (1925, 2075, {"pfet"})]
    assert len(group_lines(lines)) == 1


@pytest.mark.parametrize("x", [1500, 950, 2950], ids=["inside", "over left end", "over right end"])
def test_overlapping_nets_of_one_row_fail(rules, x):
    gates = [device("nfet", (2000, "A", LONG, "MN0")), device("nfet", (x, "B", LENGTH, "MN1"))]
    with pytest.raises(RouteError, match="gates of [AB] and [AB] overlap"):
        logic.gate_lines(rules, gates)


@pytest.mark.parametrize("x", [1500, 950, 2950], ids=["inside", "over left end", "over right end"])
def test_overlapping_nets_of_two_rows_split(rules, x):
    gates = [device("nfet", (2000, "A", LONG, "MN0")), device("pfet", (x, "B", LENGTH, "MP0"))]
    lines = logic.gate_lines(rules, gates)
    assert sorted((line.net, line.rows) for line in lines) == [("A", {"nfet"}), ("B", {"pfet"})]
    assert [(low.net, high.net) for low, high in split_pairs(rules, lines)] == [("A", "B")]


def test_apart_nets_pass(rules):
    lines = logic.gate_lines(rules, [device("nfet", (2000, "A", LONG, "MN0")),
                                     device("pfet", (3500, "B", LENGTH, "MP0"))])
    assert [line.net for line in lines] == ["A", "B"]


@pytest.mark.parametrize("first, second", [("nfet", "pfet"), ("pfet", "nfet")])
def test_split_gate_keeps_a_line_for_each_row(rules, first, second):
    gates = [device(first, (1000, "A", LENGTH, "M0")), device(second, (1000, "B", LENGTH, "M1"))]
    lines = logic.gate_lines(rules, gates)
    assert sorted((line.net, line.rows) for line in lines) == [("A", {first}), ("B", {second})]
    assert len(split_pairs(rules, lines)) == 1


# ============================================================================
# Fingers of units
# ============================================================================

@pytest.mark.parametrize("max_n, max_p, fingers", [(WIDTH, 2 * WIDTH, (2, 1)),
                                                   (2 * WIDTH, WIDTH, (1, 2))],
                         ids=["n row short", "p row short"])
def test_stage_rows_split_apart(rules, max_n, max_p, fingers):
    units = units_of(rules, stage(rules, "0", "Y", "A", 2 * WIDTH, 2 * WIDTH))
    assert logic.unit_fingers(rules, units, max_n, max_p) == (fingers,)


@pytest.mark.parametrize("max_n, max_p, fingers", [(WIDTH, 2 * WIDTH, (2, 1)),
                                                   (2 * WIDTH, WIDTH, (1, 2))],
                         ids=["n row short", "p row short"])
def test_pass_gate_rows_split_apart(rules, max_n, max_p, fingers):
    units = units_of(rules, pass_gate(rules, "t", "a", "b", "CK", "CKN", 2 * WIDTH, 2 * WIDTH))
    assert logic.unit_fingers(rules, units, max_n, max_p) == (fingers,)


def test_pass_gate_off_grid_fails(rules):
    # 5.045 um is 1009 grid steps, a prime, so no finger count keeps the grid.
    units = units_of(rules, pass_gate(rules, "t", "a", "b", "CK", "CKN", 5045))
    with pytest.raises(PlaceError, match="MNt: no finger count"):
        logic.unit_fingers(rules, units, 1000, 1000)


def test_stack_stays_one_finger(rules):
    units = units_of(rules, stack(rules, "0", "Y", "A", "B"), ["A", "B", "Y"])
    assert logic.unit_fingers(rules, units, 4 * WIDTH, 4 * WIDTH) == (SINGLE,)


def test_stack_wider_than_n_row_fails(rules):
    devices = [replace(device, width=2 * WIDTH) if device.name == "MN00" else device
               for device in stack(rules, "0", "Y", "A", "B")]
    with pytest.raises(PlaceError, match="MN00: W 0.84 um exceeds the row's 0.42 um"):
        logic.unit_fingers(rules, units_of(rules, devices, ["A", "B", "Y"]), WIDTH, 4 * WIDTH)


def test_stack_wider_than_p_row_takes_fingers(rules):
    devices = [replace(device, width=2 * WIDTH) if device.name.startswith("MP") else device
               for device in stack(rules, "0", "Y", "A", "B")]
    units = units_of(rules, devices, ["A", "B", "Y"])
    assert logic.unit_fingers(rules, units, 4 * WIDTH, WIDTH) == ((1, 2),)
    assert logic.unit_fingers(rules, units, 4 * WIDTH, 2 * WIDTH - 5) == ((1, 2),)
    assert logic.unit_fingers(rules, units, 4 * WIDTH, 2 * WIDTH) == (SINGLE,)


def test_stack_of_unequal_pfets_fails(rules):
    devices = [replace(device, width=2 * WIDTH) if device.name == "MP00" else device
               for device in stack(rules, "0", "Y", "A", "B")]
    with pytest.raises(PlaceError, match="MP00, MP01: the parallel pfets of a stack must have "
                                         "one width"):
        logic.unit_fingers(rules, units_of(rules, devices, ["A", "B", "Y"]), 4 * WIDTH, WIDTH)


def test_search_of_too_wide_stack_fails(rules):
    units = units_of(rules, stack(rules, "0", "Y", "A", "B", wn=5000), ["A", "B", "Y"])
    with pytest.raises(RouteError, match="the channel cannot hold .*MN00: W 5 um exceeds"):
        logic.search_units(rules, "pomx_test", units, ["A", "B"])


# ============================================================================
# Routing with gap columns
# ============================================================================

def latch_path(rules):
    """An inverter and two pass gates on one clock pair, whose second junction needs two gaps."""
    devices = (stage(rules, "0", "o0", "A") + pass_gate(rules, "1", "o1", "p1", "g", "h")
               + pass_gate(rules, "2", "o2", "p2", "g", "h"))
    return units_of(rules, devices, ["A", "g", "h"])


def test_gaps_let_heads_fit(rules):
    placement, lines, plan = logic.route_units(rules, latch_path(rules), ["A", "g", "h"],
                                               [SINGLE] * 3, [0, 0, 0], limit=2)
    assert placement.starts == (1, 4, 10)
    assert uncontacted(plan, lines) == []


def test_gap_limit_reached_fails(rules):
    with pytest.raises(HeadError, match="gate contact of h"):
        logic.route_units(rules, latch_path(rules), ["A", "g", "h"], [SINGLE] * 3, [0, 0, 0],
                          limit=1)


def test_arrange_without_gaps(rules, monkeypatch):
    # A buffer needs no gap, so a gap limit of 0 must still route it. Its
    # stages cannot share a rail strip, because the contact of an would then
    # have no column, so one empty column breaks them.
    monkeypatch.setattr(logic, "GAP_LIMIT", 0)
    placement, lines, plan = logic.arrange(rules, buffer(rules), ["A"], [SINGLE] * 2)
    assert placement.starts == (1, 4)


def test_stage_of_unequal_lengths_takes_the_longer_span(rules):
    unit = units_of(rules, [nfet(rules, "MN0", "Y", "A", "VGND", length=LONG),
                            pfet(rules, "MP0", "Y", "A", "VPWR")], ["A", "Y"])[0]
    sides = unit_sides(rules, unit, 0)
    step = strip_step(rules, LONG)
    assert unit.kind == "stage"
    assert [side_span(rules, side) for side in sides.values()] == [step, step]


def test_arrange_nothing_routes_fails(rules, monkeypatch):
    def refuse(*arguments, **keywords):
        raise RouteError("no channel")
    monkeypatch.setattr(logic, "plan_channel", refuse)
    with pytest.raises(RouteError, match="no channel"):
        logic.arrange(rules, buffer(rules), ["A"], [SINGLE] * 2)


def test_nand_alone_routes(rules):
    units = units_of(rules, stack(rules, "0", "Y", "A", "B"), ["A", "B", "Y"])
    choice = logic.search_units(rules, "pomx_test", units, ["A", "B"])
    assert choice.placement.starts == (1,)


def test_stage_netlist_keeps_stage_search(rules, monkeypatch):
    def refuse(*arguments):
        raise AssertionError("search_units called")
    monkeypatch.setattr(logic, "search_units", refuse)
    cell = build(rules, load_parameters(CELLS_DIR / "pomx_inv_2" / "pomx_inv_2.toml"))
    assert cell.width > 0


# ============================================================================
# Flop
# ============================================================================

@dataclass(frozen=True)
class Flop:
    params: dict
    cell: object
    units: list         # in the chosen order
    inputs: list
    choice: object      # the search's choice, read back or placed this session


@pytest.fixture(scope="module")
def flop(rules, flop_cell):
    params = load_parameters(FLOP_FILE)
    units = find_units(rules, parse_cdl(render_cdl(params, rules)))
    choice = flop_cell.choice
    return Flop(params, flop_cell, [units[index] for index in choice.placement.order],
                FLOP_INPUTS, choice)


def route_again(rules, flop, orientations=None, limit=logic.GAP_LIMIT):
    """The chosen order and fingers routed again, in the chosen orientations or others."""
    placement = flop.choice.placement
    return logic.route_units(rules, flop.units, flop.inputs, placement.fingers,
                             placement.flips if orientations is None else orientations,
                             limit, flop.choice.top, placement.rows)


def flop_params(**changes):
    params = load_parameters(FLOP_FILE)
    params.update(changes)
    for key, port in (("set", "SET_B"), ("reset", "RESET_B")):
        if not params[key]:
            params["ports"] = [name for name in params["ports"] if name != port]
    return params


def test_flop_units(rules):
    units = find_units(rules, parse_cdl(render_cdl(flop_params(), rules)))
    assert [unit.kind for unit in units] == (["stage"] * 3 + ["pass", "stack", "stack"]
                                             + ["pass"] * 2 + ["stack"] * 2 + ["stage"] * 4)


@pytest.mark.parametrize("set_b, reset_b, output_stage", [
    (True, True, False),
    (False, True, True),
    (True, False, True),
    (False, False, True),
], ids=["unbuffered", "reset only", "set only", "neither"])
def test_flop_variants_have_units(rules, set_b, reset_b, output_stage):
    params = flop_params(set=set_b, reset=reset_b, output_stage=output_stage)
    units = find_units(rules, parse_cdl(render_cdl(params, rules)))
    assert {unit.kind for unit in units} <= {"stage", "stack", "pass"}


def test_flop_search_routes(rules, flop):
    chosen = flop.choice.placement
    placer = logic.place_rows if chosen.rows else place_units
    placement = placer(rules, flop.units, chosen.flips, flop.inputs, chosen.fingers, chosen.gaps)
    devices = logic.draw_runs(rules, placement)
    logic.check_crossings(rules, devices)
    lines = logic.gate_lines(rules, devices)
    plan = plan_channel(rules, placement, lines, top=flop.choice.top, over=True)
    assert placement.width == chosen.width
    assert uncontacted(plan, lines) == []
    assert plan.count == flop.cell.tracks
    assert placement.width * rules.row["site_width"] == flop.cell.width
    assert list(placement.starts) == sorted(set(placement.starts))


def test_arrange_no_wider_than_unflipped(rules, flop):
    # The arrangement keeps an orientation change only where it narrows the
    # cell, so the unflipped order is as wide or fails to route.
    widths = []
    for limit in range(1, logic.GAP_LIMIT + 1):
        try:
            placement, _, _ = route_again(rules, flop, [0] * len(flop.units), limit)
        except RouteError:
            continue
        widths.append(placement.width)
    assert all(flop.choice.placement.width <= width for width in widths)


def test_unflipped_flop_without_gaps_fails(rules, flop):
    units = find_units(rules, parse_cdl(render_cdl(flop.params, rules)))
    fingers = logic.unit_fingers(rules, units, 820, 820)
    with pytest.raises(HeadError):
        logic.route_units(rules, units, flop.inputs, fingers, [0] * len(units), 0, top=False)


def test_flop_width_in_sites(rules, flop):
    assert flop.cell.width > 0 and flop.cell.width % rules.row["site_width"] == 0


def test_flop_ports_labelled(flop):
    assert sorted(label.text for label in flop.cell.labels) == sorted(flop.params["ports"])


def test_flop_directions(flop):
    assert flop.cell.directions == {**{port: "INPUT" for port in FLOP_INPUTS},
                                    "Q": "OUTPUT", "Q_N": "OUTPUT"}


def test_flop_verilog_outputs(flop):
    text = render_verilog(flop.params)
    for port in ("Q", "Q_N"):
        assert f"  output {port};" in text
    for port in FLOP_INPUTS:
        assert f"  input {port};" in text


def test_flop_verilog_without_set(rules):
    text = render_verilog(flop_params(set=False))
    assert "module pomx_dfbbp_1 (CLK, D, Q, Q_N, RESET_B, VGND, VPWR);" in text
    assert "input SET_B;" not in text
    assert "wire set_n = 1'b1;" in text


@pytest.mark.parametrize("key, port, ports", [
    ("set", "SET_B", None),
    ("reset", "RESET_B", None),
    ("set", "SET_B", ["CLK", "D", "Q", "Q_N", "RESET_B", "VGND", "VPWR"]),
], ids=["set false, SET_B listed", "reset false, RESET_B listed", "set true, SET_B missing"])
def test_flop_flags_disagree_with_ports(rules, key, port, ports):
    params = load_parameters(FLOP_FILE)
    if ports is None:
        params[key] = False
    else:
        params["ports"] = ports
    with pytest.raises(RuleError, match=f"{key} = .* disagrees with the ports"):
        build(rules, params)


def test_flop_without_output_port_fails(rules):
    params = load_parameters(FLOP_FILE)
    params["ports"] = [port for port in params["ports"] if port != "Q_N"]
    with pytest.raises(PlaceError, match="Q_N"):
        build(rules, params)


def test_flop_input_driving_no_gate_fails(rules):
    params = load_parameters(FLOP_FILE)
    params["ports"] = params["ports"] + ["SCE"]
    with pytest.raises(PlaceError, match="input SCE drives no gate"):
        build(rules, params)
