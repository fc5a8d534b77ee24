# ----------------------------------------------------------------------------
# test_margins.py  Net splits and the margin bisection's readers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from poise.study.margins import (CASES, RESOLUTION_V, SETTLE_V, MarginError, flipped, low_end,
                                 parse_margins, render_deck, smallest, split_netlist, steps_for)
from poise.study.netedit import (NetlistError, devices_between, devices_gated, nets,
                                 schematic_devices, schematic_map, split_net, widen)

CASES_DIR = Path(__file__).parent / "cases" / "margins"
LATCH = (CASES_DIR / "latch.spice").read_text()
ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# ============================================================================
# Net splitting
# ============================================================================

def test_split_moves_only_the_named_devices():
    gate = devices_between(LATCH, "dn", "ma")
    assert sorted(gate) == ["X2", "X3", "X4"]
    text = split_net(LATCH, "dn", gate, "dn_t")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["X2"][1] == "dn_t" and lines["X3"][3] == "dn_t" and lines["X4"][1] == "dn_t"
    assert lines["X0"][1] == "dn" and lines["X1"][1] == "dn"
    assert "C1 dn VGND 0.8f" in text
    assert "dn_t" in nets(text) and "dn" in nets(text)


def test_absent_net_fails_with_its_name():
    with pytest.raises(NetlistError, match="net dx is not in the netlist"):
        split_net(LATCH, "dx", ["X2"], "dn_t")
    with pytest.raises(NetlistError, match="net mx is not in the netlist"):
        devices_between(LATCH, "dn", "mx")


def test_device_name_matching_two_devices_fails():
    doubled = LATCH.replace("X9 ckb CK", "x2 ckb CK")
    with pytest.raises(NetlistError, match="device name X2 matches 2 devices"):
        split_net(doubled, "dn", ["X2"], "dn_t")


def test_absent_device_fails_with_its_name():
    with pytest.raises(NetlistError, match="device X42 is not in the netlist"):
        split_net(LATCH, "dn", ["X42"], "dn_t")


def test_device_off_the_net_fails():
    with pytest.raises(NetlistError, match="device X5 has no terminal on dn"):
        split_net(LATCH, "dn", ["X5"], "dn_t")


def test_new_net_that_exists_fails():
    with pytest.raises(NetlistError, match="net ma is already in the netlist"):
        split_net(LATCH, "dn", ["X2"], "ma")


def test_gated_devices():
    assert sorted(devices_gated(LATCH, "Q", drains={"ma"})) == ["X7", "X8"]
    with pytest.raises(NetlistError, match="no device has its gate on VPWR"):
        devices_gated(LATCH, "VPWR")


def test_widen_scales_width_and_areas():
    text = widen(LATCH, ["X8"], 1.1)
    line = next(line for line in text.splitlines() if line.startswith("X8 "))
    assert "w=0.462" in line and "ad=0.11" in line and "l=1" in line
    with pytest.raises(NetlistError, match="not positive"):
        widen(LATCH, ["X8"], 0)


def test_schematic_map_joins_fingers():
    mapping = schematic_map(schematic_devices((CASES_DIR / "latch.cdl").read_text()), LATCH)
    assert sorted(mapping["MPt"]) == ["X3", "X4"]
    assert mapping["MNk"] == ["X7"]


def test_schematic_map_with_an_unmatched_finger_fails():
    extra = LATCH.replace(".ends latch", "X11 Q D ma VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                          ".ends latch")
    with pytest.raises(NetlistError, match="extracted device X11 has no schematic device"):
        schematic_map(schematic_devices((CASES_DIR / "latch.cdl").read_text()), extra)


def test_flop_netlist_splits_at_both_gates():
    # the extracted netlist that make char writes before pytest runs
    text = split_netlist((ROOT / "build" / "extracted" / "pomx_dfbbp_1.spice").read_text())
    assert "dn_t1" in nets(text) and "sf_t4" in nets(text)


# ============================================================================
# Bisection output
# ============================================================================

def case(name):
    return next(case for case in CASES if case.name == name)


def good_output(margins=None):
    margins = margins or {"write1": 0.6934, "write0": 0.7699, "hold1": 0.9782, "hold0": 0.7927}
    lines = []
    for item in CASES:
        held = VDD if item.forced_high else 0.0
        away = VDD - held
        write = item.kind == "write"
        low, high = low_end(item, VDD), VDD
        lines.append(f"poise bracket {item.name} low {low:g} {away if write else held} "
                     f"{away if write else held}")
        lines.append(f"poise bracket {item.name} high {VDD:g} {held if write else away} "
                     f"{held if write else away}")
        for _ in range(steps_for(item, VDD)):
            mid = (low + high) / 2
            flips = mid < margins[item.name] if write else mid > margins[item.name]
            level = away if flips else held
            lines.append(f"poise step {item.name} {mid:.6g} {level} {level} {int(flips)}")
            if flips == write:
                low = mid
            else:
                high = mid
        lines.append(f"poise result {item.name} {low:.6g} {high:.6g}")
    lines.append(f"poise end {len(CASES)}")
    return "\n".join(lines) + "\n"


def test_good_output_reads():
    margins = parse_margins(good_output(), VDD)
    assert margins["write1"] == pytest.approx(0.6934, abs=RESOLUTION_V)
    assert margins["hold0"] == pytest.approx(0.7927, abs=RESOLUTION_V)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(f"poise end {len(CASES)}", ""), "did not reach its end"),
    (lambda text: text.replace("poise result hold0", "poise reslt hold0"), "unread line"),
    (lambda text: text.replace("poise result hold0", "poise result hold9"), "unknown case hold9"),
    (lambda text: text.replace("poise bracket write0 low", "poise bracket write0 lo"),
     "unread line"),
    (lambda text: "\n".join(line for line in text.splitlines()
                            if not line.startswith("poise bracket hold1 high")), "no high bracket"),
    (lambda text: "Error: no such vector final\n" + text, "no such vector"),
    (lambda text: text.replace("poise step write1 0.45 ", "poise step write1 0.45 x", 1),
     "unread line"),
])
def test_garbled_output_fails(change, message):
    with pytest.raises(MarginError, match=message):
        parse_margins(change(good_output()), VDD)


def test_bracket_that_does_not_hold_fails():
    # the write at the low end of the bracket leaves the loop at its stored level
    text = good_output().replace("poise bracket write1 low -0.9 0.0 0.0",
                                 f"poise bracket write1 low -0.9 {VDD} {VDD}")
    with pytest.raises(MarginError, match="write1: the bracket does not hold, the loop does not "
                                          "flip at -0.9 V"):
        parse_margins(text, VDD)


def test_write_that_needs_help_reads_negative():
    margins = parse_margins(good_output({"write1": 0.6934, "write0": -0.0512, "hold1": 0.9782,
                                         "hold0": 0.7927}), VDD)
    assert margins["write0"] == pytest.approx(-0.0512, abs=RESOLUTION_V)
    assert smallest(margins, "write") == ("write0", margins["write0"])


def test_deck_decision_against_levels_fails():
    lines = good_output().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("poise step hold1"))
    words = lines[index].split()
    words[-1] = str(1 - int(words[-1]))
    lines[index] = " ".join(words)
    with pytest.raises(MarginError, match="hold1: the deck's decision"):
        parse_margins("\n".join(lines), VDD)


def test_missing_step_fails():
    lines = [line for line in good_output().splitlines()]
    index = next(i for i, line in enumerate(lines) if line.startswith("poise step write0"))
    del lines[index]
    with pytest.raises(MarginError, match="write0: 11 steps, not 12"):
        parse_margins("\n".join(lines), VDD)


def test_moving_state_counts_as_flipped():
    write1 = case("write1")
    assert not flipped(write1, VDD, 1.60, 1.60 + SETTLE_V * 0.9)
    assert flipped(write1, VDD, 1.60, 1.60 + SETTLE_V * 1.1)
    assert flipped(write1, VDD, VDD / 2 - 0.001, VDD / 2 - 0.001)
    assert not flipped(case("hold1"), VDD, VDD / 2 - 0.001, VDD / 2 - 0.001)


@pytest.mark.parametrize("first, second", [(0.61, 0.72), (0.72, 0.61)])
def test_smaller_of_writing_zero_and_one(first, second):
    margins = {"write1": first, "write0": second, "hold1": 0.9, "hold0": 0.8}
    name, value = smallest(margins, "write")
    assert value == 0.61 and name == ("write1" if first < second else "write0")


@pytest.mark.parametrize("first, second", [(0.98, 0.79), (0.79, 0.98)])
def test_smaller_of_both_stored_values(first, second):
    margins = {"write1": 0.7, "write0": 0.7, "hold1": first, "hold0": second}
    name, value = smallest(margins, "hold")
    assert value == 0.79 and name == ("hold1" if first < second else "hold0")


def test_missing_margin_fails():
    with pytest.raises(MarginError, match="no margin of hold0"):
        smallest({"hold1": 0.9}, "hold")


def test_deck_names_both_split_nets():
    text = render_deck("split.spice", [".temp 25"], VDD)
    assert "Vwrite xdut.dn_t1 xdut.dn 0" in text
    assert "Vhold xdut.sf_t4 xdut.sf 0" in text
    assert text.count("while step < 12") == 2 and text.count("while step < 11") == 2
    assert "let lo = -0.9" in text


def test_decision_at_a_printed_threshold_stands():
    # the deck saw 10.000004 mV of drift and called it moving; six digits print 0.01
    lines = good_output().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("poise step hold0"))
    words = lines[index].split()
    words[3], words[4], words[5] = "0.5", str(0.5 + SETTLE_V), "1"
    lines[index] = " ".join(words)
    assert parse_margins("\n".join(lines), VDD)
