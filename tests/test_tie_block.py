# ----------------------------------------------------------------------------
# test_tie_block.py  Tie cells in the routed tie_block
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "block" / "tie_block" / "results" / "pomx" / "tie_block" / "base" / \
    "6_final.v"

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    pass


# ============================================================================
# Routed netlist
# ============================================================================

def instances(text):
    """(cell, instance, {pin: net}) of every cell instance of a netlist."""
    found = []
    body = text[text.index(";") + 1:] if "module" in text else text
    for cell, name, pins in INSTANCE.findall(body):
        if cell in ("input", "output", "wire", "module", "assign", "inout"):
            continue
        connections = dict(PIN.findall(pins))
        if not connections:
            raise NetlistError(f"{name}: no pin connections in {pins.strip()[:60]!r}")
        found.append((cell, name, connections))
    if not found:
        raise NetlistError("no cell instance")
    return found


def tie_of(text, instance, pin):
    """The tie cell output (HI or LO) that drives a pin of an instance."""
    cells = instances(text)
    target = [connections for cell, name, connections in cells if name == instance]
    if len(target) != 1:
        raise NetlistError(f"{len(target)} instances named {instance}")
    net = target[0].get(pin)
    if net is None:
        raise NetlistError(f"{instance} has no pin {pin}")
    drivers = [(name, tie) for cell, name, connections in cells if cell == "pomx_conb_1"
               for tie, tied in connections.items() if tie in ("HI", "LO") and tied == net]
    if len(drivers) != 1:
        raise NetlistError(f"{instance}.{pin} on {net} has {len(drivers)} tie drivers")
    return drivers[0][1]


# ============================================================================
# The routed block
# ============================================================================

@pytest.fixture(scope="module")
def routed():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST}: missing; run make tie-block first")
    return NETLIST.read_text()


def test_input_tied_high_by_conb(routed):
    assert tie_of(routed, "b_high", "B") == "HI"


def test_input_tied_low_by_conb(routed):
    assert tie_of(routed, "b_low", "B") == "LO"


def test_flop_inputs_tied_high(routed):
    assert tie_of(routed, "stage", "SET_B") == "HI"
    assert tie_of(routed, "stage", "RESET_B") == "HI"


def test_every_logic_cell_is_placed(routed):
    cells = {cell for cell, _, _ in instances(routed)}
    assert {"pomx_conb_1", "pomx_nand2_2", "pomx_inv_8", "pomx_inv_2", "pomx_buf_16",
            "pomx_dfbbp_1"} <= cells


# ============================================================================
# The reader on small netlists
# ============================================================================

SMALL = """module tie_block (A, Y);
  input A;
  output Y;
  wire one, zero;
  pomx_conb_1 tie0 (.HI(one), .LO(zero));
  pomx_nand2_2 b_high (.A(A), .B(one), .Y(Y));
  pomx_nand2_2 b_low (.A(A), .B(zero), .Y(Y));
endmodule
"""


@pytest.mark.parametrize("instance, tie", [("b_high", "HI"), ("b_low", "LO")])
def test_reader_finds_the_tie(instance, tie):
    assert tie_of(SMALL, instance, "B") == tie


def test_reader_refuses_an_input_with_no_tie():
    text = SMALL.replace(".B(one)", ".B(A)")
    with pytest.raises(NetlistError, match="0 tie drivers"):
        tie_of(text, "b_high", "B")


def test_reader_refuses_a_garbled_netlist():
    with pytest.raises(NetlistError, match="no cell instance"):
        instances("module tie_block (A);\n  input A;\nendmodule\n")
    with pytest.raises(NetlistError, match="no pin connections"):
        instances(SMALL.replace("(.HI(one), .LO(zero))", "(one, zero)"))
