# ----------------------------------------------------------------------------
# test_switchsim.py  Each logic cell's schematic against its Verilog
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from poise.switchsim import SwitchError, compare, read_results, switch_module

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

# cell, inputs, outputs and the levels a cell without inputs starts in
LOGIC = [
    ("pomx_inv_2", ["A"], ["Y"], None),
    ("pomx_buf_16", ["A"], ["X"], None),
    ("pomx_inv_8", ["A"], ["Y"], None),
    ("pomx_nand2_2", ["A", "B"], ["Y"], None),
    ("pomx_conb_1", [], ["HI", "LO"], {"HI": 1, "LO": 0}),
]


def files(cell):
    return CELLS / cell / f"{cell}.cdl", CELLS / cell / f"{cell}.v"


@pytest.mark.parametrize("cell, inputs, outputs, held", LOGIC, ids=[row[0] for row in LOGIC])
def test_schematic_agrees_with_verilog(tmp_path, cell, inputs, outputs, held):
    cdl, verilog = files(cell)
    results = compare(cdl, verilog, cell, inputs, outputs, tmp_path, held)
    assert len(results) == 2 ** len(inputs) * len(outputs)


def test_nor_schematic_fails_against_the_nand_model(tmp_path):
    # the pfets in series and the nfets in parallel make a NOR
    cdl, verilog = files("pomx_nand2_2")
    text = cdl.read_text()
    nor = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "MN0":
            line = line.replace(words[3], "VGND", 1) if words[3] != "VGND" else line
        if words and words[0] == "MP0":
            words[3] = "pu"
            line = " ".join(words)
        if words and words[0] == "MP1":
            words[1] = "pu"
            line = " ".join(words)
        nor.append(line)
    broken = tmp_path / "pomx_nand2_2.cdl"
    broken.write_text("\n".join(nor) + "\n")
    with pytest.raises(SwitchError, match="vectors differ, first Y at inputs"):
        compare(broken, verilog, "pomx_nand2_2", ["A", "B"], ["Y"], tmp_path / "run")


def test_garbled_schematic_fails(tmp_path):
    cdl, _ = files("pomx_inv_2")
    broken = tmp_path / "pomx_inv_2.cdl"
    broken.write_text(cdl.read_text().replace("MN0 Y A VGND VGND", "MN0 Y A"))
    with pytest.raises(SwitchError, match="is no transistor line"):
        switch_module(broken, "pomx_inv_2")
    with pytest.raises(SwitchError, match="no .SUBCKT pomx_inv_3"):
        switch_module(cdl, "pomx_inv_3")


def test_short_or_garbled_run_fails():
    line = "switchsim PASS Y 01 1 1"
    assert read_results(line, 1)
    with pytest.raises(SwitchError, match="printed 1 vectors, not 2"):
        read_results(line, 2)
    with pytest.raises(SwitchError, match="is garbled"):
        read_results("switchsim PASS Y", 1)
    with pytest.raises(SwitchError, match="schematic 0, Verilog 1"):
        read_results("switchsim FAIL Y 11 0 1", 1)
