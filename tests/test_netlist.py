# ----------------------------------------------------------------------------
# test_netlist.py  CDL reader
# ----------------------------------------------------------------------------

import pytest

from conftest import CELLS_DIR
from poise.netlist import NetlistError, parse_cdl

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
INVERTER = (CELLS_DIR / "pomx_inv_2" / "pomx_inv_2.cdl").read_text()
BUFFER = (CELLS_DIR / "pomx_buf_16" / "pomx_buf_16.cdl").read_text()


def devices(subcircuit):
    return [(device.name, device.model, device.drain, device.gate, device.source, device.bulk,
             device.width, device.length) for device in subcircuit.transistors]


def edited(old, new):
    assert old in INVERTER, old
    return INVERTER.replace(old, new)


# ============================================================================
# Committed netlists
# ============================================================================

def test_inverter():
    subcircuit = parse_cdl(INVERTER)
    assert subcircuit.name == "pomx_inv_2"
    assert subcircuit.ports == ("A", "VGND", "VPWR", "Y")
    assert devices(subcircuit) == [
        ("MN0", NFET, "Y", "A", "VGND", "VGND", 1300, 150),
        ("MP0", PFET, "Y", "A", "VPWR", "VPWR", 2000, 150),
    ]


def test_buffer():
    subcircuit = parse_cdl(BUFFER)
    assert subcircuit.name == "pomx_buf_16"
    assert subcircuit.ports == ("A", "VGND", "VPWR", "X")
    assert devices(subcircuit) == [
        ("MN0", NFET, "an", "A", "VGND", "VGND", 3900, 150),
        ("MP0", PFET, "an", "A", "VPWR", "VPWR", 6000, 150),
        ("MN1", NFET, "X", "an", "VGND", "VGND", 10400, 150),
        ("MP1", PFET, "X", "an", "VPWR", "VPWR", 16000, 150),
    ]


def test_continuation_joined():
    text = edited(" W=1.3u L=0.15u", "\n+ W=1.3u\n+ L=0.15u")
    nfet = parse_cdl(text).transistors[0]
    assert (nfet.name, nfet.width, nfet.length) == ("MN0", 1300, 150)


# ============================================================================
# Garbled netlists
# ============================================================================

@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT pomx_inv_2 A VGND VPWR Y\n", "", "SUBCKT"),
    (".ENDS pomx_inv_2\n", "", "no .ENDS"),
    (".ENDS pomx_inv_2", ".ENDS pomx_buf_16", "closes pomx_inv_2"),
    ("MN0 Y A VGND VGND", "MN0 Y A VGND", "needs D G S B"),
    ("W=1.3u", "W=1.3", "suffix"),
    ("W=1.3u", "W=1.302u", "off the 5 nm grid"),
    ("W=1.3u", "W=1.3u M=2", "unknown parameter M"),
    ("W=1.3u", "W=1.3u W=1.3u", "W given twice"),
    ("W=1.3u L=0.15u", "W=1.3u", "W and L"),
    ("MP0", "MN0", "MN0 is named twice"),
    (".ENDS", "X1 Y A VGND VPWR pomx_inv_2\n.ENDS", "unsupported line 'X1'"),
], ids=["no subckt", "no ends", "ends other cell", "too few fields", "no unit", "off grid",
        "unknown parameter", "w twice", "no l", "named twice", "instance"])
def test_garbled_fails(old, new, message):
    with pytest.raises(NetlistError, match=message):
        parse_cdl(edited(old, new))


def test_leading_continuation_fails():
    with pytest.raises(NetlistError, match="continuation"):
        parse_cdl("+ W=1.3u\n" + INVERTER)
