# ----------------------------------------------------------------------------
# test_comparison.py  The library beside the kit
# ----------------------------------------------------------------------------

import pytest

from poise.views.comparison import (CELLS, REASONS, ComparisonError, Figure, capacitance,
                                   reasons_for, render)
from poise.views.libdata import Cell, Pin


def figure(tt, ss, label="delay"):
    return Figure("pomx_test", label, "ps", {"tt": tt, "ss": ss}, "liberty")


# ============================================================================
# Behind the kit
# ============================================================================

@pytest.mark.parametrize("tt, ss, behind", [
    ((2.0, 1.0), (1.0, 2.0), True),
    ((1.0, 2.0), (2.0, 1.0), True),
    ((1.0, 2.0), (1.0, 2.0), False),
    ((2.0, 2.0), (1.0, 1.0), False),
], ids=["tt behind", "ss behind", "ahead at both", "equal at tt"])
def test_behind_at_either_corner(tt, ss, behind):
    assert figure(tt, ss).behind() is behind


def test_figure_behind_needs_a_reason():
    with pytest.raises(ComparisonError, match="pomx_test delay is behind"):
        reasons_for([figure((2.0, 1.0), (1.0, 1.0))], reasons={})


def test_reasons_only_for_figures_behind():
    figures = [figure((2.0, 1.0), (1.0, 1.0)), figure((1.0, 2.0), (1.0, 2.0), "area")]
    reasons = {("pomx_test", "delay"): "slow", ("pomx_test", "area"): "large"}
    assert [(item.label, reason) for item, reason in reasons_for(figures, reasons)] == \
        [("delay", "slow")]


def test_every_written_reason_names_a_central_cell():
    assert {cell for cell, _ in REASONS} <= set(CELLS)


def test_render_names_the_runs_and_the_figures(monkeypatch):
    monkeypatch.setattr("poise.views.comparison.REASONS", {("pomx_test", "delay"): "slow"})
    text = render([figure((2.0, 1.0), (1.0, 1.0))], ["tt", "ss"],
                  {"liberty": "make char at 0000000"})
    assert "make char at 0000000" in text
    assert "- pomx_test, delay: slow" in text
    assert "2.0" in text and "1.0" in text


def test_input_without_capacitance_stops():
    cell = Cell("kit_flop", "kit", 1.0, 0.0, [], {}, {"D": Pin("D", "input")})
    with pytest.raises(ComparisonError, match="kit_flop input D has no capacitance"):
        capacitance(cell, "D")
    cell.pins["D"].capacitance = 0.0016
    assert capacitance(cell, "D") == pytest.approx(1.6)


def test_further_library_continues_the_numbering(monkeypatch):
    from dataclasses import replace
    from poise.views.comparison import EXTRA, render_more
    item = figure((2.0, 1.0), (1.0, 1.0))
    subject = replace(EXTRA, written={(item.cell, item.label): "because of the row height"})
    text = render_more([item], ["tt", "ss"], {"liberty": "make char of the fixture"}, subject, 4)
    assert text.startswith("4. The pomx_extra cells beside the kit\n")
    assert "\n5. Where the pomx_extra cells are behind\n" in text
    assert f"- {item.cell}, {item.label}: because of the row height" in text
    assert "make char of the fixture" in text
