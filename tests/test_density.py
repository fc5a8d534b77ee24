# ----------------------------------------------------------------------------
# test_density.py  Readers of the density report
# ----------------------------------------------------------------------------

import pytest

from poise.study.density import DensityError, spec_figures, wire_loads

NETLIST = """\
.subckt pomx_dfbbp_1 CLK D Q Q_N RESET_B SET_B VGND VPWR
C0 clkn VGND 1.5f
C1 clkp clkn 0.25f
C2 ma VGND 2e-15
C3 clkp VGND 3.0
.ends
"""


def test_wire_loads_count_coupling_on_both_nets():
    loads = wire_loads(NETLIST.replace("C3 clkp VGND 3.0\n", ""), ["clkn", "clkp", "ma"])
    assert loads == {"clkn": 1.75, "clkp": 0.25, "ma": 2.0}


def test_wire_load_in_farads_reads_as_femtofarads():
    loads = wire_loads(NETLIST, ["clkp"])
    assert loads["clkp"] == pytest.approx(0.25 + 3.0e15)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("2e-15", "2x"), "is not read"),
    (NETLIST.replace("C2 ma VGND 2e-15\n", ""), "no capacitor on ma"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(DensityError, match=message):
        wire_loads(text, ["clkn", "clkp", "ma"])


VALUES = """row,where,value,unit,netlist
clock_to_q_rise,tt,868.459,ps,layout
clock_to_q_rise,ss,1309.9,ps,layout
clock_to_q_fall,tt,794.768,ps,layout
clock_to_q_fall,ss,1226.1,ps,layout
divide_fmax,tt,0.98161,GHz,layout
divide_fmax,ss,0.66079,GHz,layout
divide_fmax,ff,1.3,GHz,layout
"""


def test_spec_figures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    figures = spec_figures(path)
    assert figures["divide_fmax.ss"] == 0.66079 and "divide_fmax.ff" not in figures


def test_spec_figures_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("divide_fmax,ss,0.66079,GHz,layout\n", ""))
    with pytest.raises(DensityError, match="no divide_fmax.ss"):
        spec_figures(path)
    with pytest.raises(DensityError, match="No such file"):
        spec_figures(tmp_path / "absent.csv")
