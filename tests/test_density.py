# ----------------------------------------------------------------------------
# test_density.py  Readers and column account of the density report
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from poise.devices import Gate, Strip
from poise.placer import Column, Placement, Run
from poise.placer import strip_step
from poise.study.density import (BEST_ACCOUNT, CELLS, DensityError, column_account, render,
                                 spec_figures, wire_loads)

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
energy,tt,230.5,fJ,layout
energy,ss,190.2,fJ,layout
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


# ============================================================================
# Column account
# ============================================================================

def account_placement(breaks=0, pin=None):
    gate = Gate("A", 150)
    first = Run("pfet", 1, 420, (Strip("VPWR"), gate, Strip("Y")))
    start = 3 + breaks
    second = Run("pfet", start, 420, (Strip("Y"), gate, Strip("VPWR"), gate, Strip("Z")))
    columns = [Column() for _ in range(start + 4)]
    for column in (1, 2, start, start + 1, start + 2):
        columns[column] = Column(pfet="Y")
    if pin is not None:
        columns[pin] = Column(pin="B")
    return Placement(tuple(columns), (first, second), (), ())


def test_column_account_adds_up(rules):
    account = column_account(rules, account_placement(breaks=2, pin=3), "pfet")
    assert account == {"gate_columns": 3, "widened": 0, "long": 0, "runs": 2, "breaks": 2,
                       "pin_breaks": 1, "sides": 2}


def test_column_account_of_a_missing_row_fails(rules):
    with pytest.raises(DensityError, match="no nfet run"):
        column_account(rules, account_placement(), "nfet")


def test_column_account_of_overlapping_runs_fails(rules):
    placement = account_placement()
    first, second = placement.runs
    with pytest.raises(DensityError, match="overlap"):
        column_account(rules, replace(placement, runs=(first, replace(second, column=2))), "pfet")


def test_column_account_of_a_run_past_the_cell_fails(rules):
    placement = account_placement()
    with pytest.raises(DensityError, match="outside"):
        column_account(rules, replace(placement, columns=placement.columns[:-2]), "pfet")


def test_column_account_of_a_run_ending_off_its_strips_fails(rules):
    placement = account_placement()
    columns = list(placement.columns)
    columns[5] = Column()
    with pytest.raises(DensityError, match="holds no pfet strip"):
        column_account(rules, replace(placement, columns=tuple(columns)), "pfet")


def keeper_placement(rules):
    """An N run with a 2 um keeper gate between two short gates."""
    short, keeper = Gate("A", 150), Gate("R", 2000)
    step = strip_step(rules, 2000)
    run = Run("nfet", 1, 420, (Strip("Y"), short, Strip("VGND"), keeper, Strip("m"), short,
                               Strip("VGND")))
    end = 1 + 2 + step
    columns = [Column() for _ in range(end + 2)]
    for column, net in ((1, "Y"), (2, "VGND"), (2 + step, "m"), (end, "VGND")):
        columns[column] = Column(nfet=net)
    return Placement(tuple(columns), (run,), (), ()), step


def test_column_account_shows_the_keeper(rules):
    # finding 25
    placement, step = keeper_placement(rules)
    account = column_account(rules, placement, "nfet")
    assert account["long"] == step
    assert account["gate_columns"] == step + 2


def test_spec_figures_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("230.5", "230x"))
    with pytest.raises(DensityError, match="energy at tt is '230x', not a number"):
        spec_figures(path)


# ============================================================================
# Report
# ============================================================================

def state(run, account=True, search=True, energy=True):
    figures = {"width_sites": 3, "area_um2": 7.5, "kit_ratio": 2.0, "channel_um": 1.15,
               "tracks": 6, "n_columns": 2, "p_columns": 2}
    if account:
        figures["account"] = {kind: {"gate_columns": 23, "widened": 0, "long": 5, "runs": 6,
                                     "breaks": 8, "pin_breaks": 3, "sides": 3}
                              for kind in ("nfet", "pfet")}
    if search:
        figures["search"] = {"arrangements": 20, "routed": 400,
                             "refused": [[52, 7, 6], [50, 8, 6]], "seconds": 27.0}
    spec = {"clock_to_q_rise.tt": 880.0, "clock_to_q_fall.tt": 790.0, "divide_fmax.tt": 0.97,
            "divide_fmax.ss": 0.65}
    if energy:
        spec["energy.tt"] = 230.5
    return {"cells": {name: figures for name in CELLS}, "spec": spec, "run": run,
            "wires_fF": {"clkn": 5.0, "clkp": 4.0, "ma": 3.0}}


def test_report_shows_the_keeper_columns_and_the_count():
    text = render([("first", state("run a", energy=False)), ("last", state("run b"))])
    assert "N               23 (5)" in text
    count = BEST_ACCOUNT["nfet"]
    assert f"N, section 4.1  {count['gate_columns']} ({count['long']})" in text
    assert "no bench" in text and "230.5" in text


def test_report_names_the_narrowest_refusal():
    # unequal refusals, in both orders
    for refused in ([[52, 7, 6], [50, 8, 6]], [[50, 8, 6], [52, 7, 6]]):
        last = state("run b")
        for figures in last["cells"].values():
            figures["search"] = {**figures["search"], "refused": refused}
        text = render([("first", state("run a")), ("last", last)])
        assert "the narrowest is 50 columns wide and needs 8 tracks where the channel holds 6" \
            in " ".join(text.split())


@pytest.mark.parametrize("missing, message", [
    ({"account": False}, "no column account of pomx_dfbbp_1"),
    ({"search": False}, "no search figures of pomx_inv_2"),
])
def test_report_without_a_part_of_the_last_state_fails(missing, message):
    with pytest.raises(DensityError, match=message):
        render([("first", state("run a")), ("last", state("run b", **missing))])


def test_report_of_one_state_fails():
    with pytest.raises(DensityError, match="at least two states"):
        render([("last", state("run b"))])
