# ----------------------------------------------------------------------------
# test_steps.py  Strips shared between unequal finger widths
# ----------------------------------------------------------------------------

from dataclasses import replace

import pytest

from poise.devices import Gate, Rect, Strip, check_run, diffusion_run
from poise.placer import gate_slack, step_lows, step_need
from poise.rules import GRID_NM, RuleError

PITCH = 460
LENGTH = 150
WIDE = 650
NARROW = 420


def slot(column):
    return (column, column + 1, LENGTH)


def chain(widths):
    """Steps between every pair of neighbouring gates of the given widths."""
    return [(slot(index + 1), slot(index + 2)) for index in range(len(widths) - 1)]


def run(rules, widths, offsets, kind="nfet"):
    """One run of single gates on columns 1, 2, ..., drawn as the placer draws it."""
    items = [Strip("VGND")]
    for index, (width, offset) in enumerate(zip(widths, offsets)):
        items += [Gate(f"g{index}", LENGTH, width=width, offset=offset),
                  Strip(f"s{index}" if index < len(widths) - 1 else "VGND")]
    x0 = rules.row["column"] + PITCH - rules.rule["licon.1"] // 2 - rules.rule["licon.5a"]
    return diffusion_run(rules, kind, max(widths), items, x0=x0, column=PITCH)


def chained_offsets(rules, widths):
    found = step_lows(rules, {}, chain(widths))
    assert found is not None
    lows, _ = found
    return [lows.get(slot(index + 1), 0) for index in range(len(widths))]


def naive_offsets(rules, widths):
    """Each gate its least room left, then one step's need further right per step."""
    need = step_need(rules, slot(1), slot(2))
    first = -gate_slack(rules, LENGTH, 1)[0]
    return [first + index * need for index in range(len(widths))]


# ============================================================================
# One step
# ============================================================================

@pytest.mark.parametrize("widths", [(WIDE, NARROW), (NARROW, WIDE)], ids=["wide first", "narrow first"])
@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_step_meets_poly4_exactly(rules, widths, kind):
    device = run(rules, widths, chained_offsets(rules, widths), kind)
    check_run(rules, device)
    (left, right) = [(x0, x1) for x0, x1, _, _ in device.bands]
    assert right[0] - left[1] == rules.rule["poly.7"] + rules.rule["poly.4"]
    wide = [rect for rect in device.shapes if rect.layer == "diff"
            and rect.y1 - rect.y0 == WIDE]
    assert len(wide) == 1


@pytest.mark.parametrize("widths", [(WIDE, NARROW), (NARROW, WIDE)], ids=["wide first", "narrow first"])
def test_step_one_grid_step_too_close_fails(rules, widths):
    offsets = chained_offsets(rules, widths)
    offsets[1] -= GRID_NM
    with pytest.raises(RuleError, match="poly.4"):
        check_run(rules, run(rules, widths, offsets))


def test_equal_widths_need_no_offset(rules):
    assert step_lows(rules, {}, []) == ({}, {})
    device = run(rules, (WIDE, WIDE), (0, 0))
    check_run(rules, device)
    assert len([rect for rect in device.shapes if rect.layer == "diff"]) == 1


def test_licons_sit_in_the_narrower_band(rules):
    device = run(rules, (WIDE, NARROW), chained_offsets(rules, (WIDE, NARROW)))
    shared = [rect for rect in device.shapes if rect.layer == "licon" and rect.net == "s0"]
    top = max(rect.y1 for rect in device.shapes if rect.layer == "diff")
    assert shared and min(rect.y0 for rect in shared) >= top - NARROW


# ============================================================================
# Steps in a row
# ============================================================================

def test_two_steps_in_a_row_fit(rules):
    widths = (WIDE, NARROW, WIDE)
    offsets = chained_offsets(rules, widths)
    assert offsets[0] < offsets[1] < offsets[2]
    check_run(rules, run(rules, widths, offsets))


@pytest.mark.parametrize("widths", [(WIDE, NARROW, WIDE, NARROW), (NARROW, WIDE, NARROW, WIDE, NARROW)],
                         ids=["third step", "fourth step"])
def test_step_past_the_second_is_a_break(rules, widths):
    assert step_lows(rules, {}, chain(widths)) is None


@pytest.mark.parametrize("widths", [(WIDE, NARROW, WIDE, NARROW), (NARROW, WIDE, NARROW, WIDE, NARROW)],
                         ids=["third step", "fourth step"])
def test_step_past_the_second_drawn_without_a_break_fails(rules, widths):
    with pytest.raises(RuleError, match="licon.11"):
        check_run(rules, run(rules, widths, naive_offsets(rules, widths)))


def test_long_gate_step_needs_no_offset(rules):
    left, right = (1, 4, 1000), slot(4)
    need = step_need(rules, left, right)
    assert need <= 0
    assert step_lows(rules, {}, [(left, right)]) == ({}, {right: need})


def test_step_that_needs_no_offset_bounds_a_later_move(rules):
    # The long gate has moved right, so the short gate after it may move
    # left only as far as the first step allows.
    long, short, last = (1, 4, 1000), slot(4), slot(5)
    need = step_need(rules, long, short)
    room = gate_slack(rules, LENGTH, 1)[0]
    moved = -need - room + 2 * GRID_NM
    lows, bounds = step_lows(rules, {long: moved}, [(long, short)])
    assert bounds == {short: moved + need} and moved + need > -room
    later, _ = step_lows(rules, lows, [(short, last)], bounds)
    assert later[short] == moved + need
    assert later[last] == moved + need + step_need(rules, short, last)


# ============================================================================
# Other faults of a run
# ============================================================================

@pytest.mark.parametrize("widths", [(WIDE, NARROW), (NARROW, WIDE)], ids=["wide first", "narrow first"])
def test_short_diffusion_fails_poly7(rules, widths):
    device = run(rules, widths, chained_offsets(rules, widths))
    wide = next(rect for rect in device.shapes if rect.layer == "diff" and rect.y1 - rect.y0 == WIDE)
    if widths[0] == WIDE:
        shorter = replace(wide, x1=wide.x1 - GRID_NM)
    else:
        shorter = replace(wide, x0=wide.x0 + GRID_NM)
    device.shapes[device.shapes.index(wide)] = shorter
    with pytest.raises(RuleError, match="poly.7"):
        check_run(rules, device)


def test_gate_at_licon11_passes(rules):
    room = gate_slack(rules, LENGTH, 1)[1]
    check_run(rules, run(rules, (WIDE, WIDE), (room, 0)))


def test_gate_5nm_inside_licon11_fails(rules):
    room = gate_slack(rules, LENGTH, 1)[1]
    with pytest.raises(RuleError, match="licon.11"):
        check_run(rules, run(rules, (WIDE, WIDE), (room + GRID_NM, 0)))


def test_licon_on_the_gate_fails(rules):
    device = run(rules, (WIDE, WIDE), (0, 0))
    x0, _, y0, _ = device.bands[0]
    device.shapes.append(Rect("licon", x0 - 100, y0 + 100, x0 - 100 + rules.rule["licon.1"],
                              y0 + 100 + rules.rule["licon.1"], "VGND"))
    with pytest.raises(RuleError, match="licon.11"):
        check_run(rules, device)


def test_band_wider_than_run_fails(rules):
    items = [Strip("VGND"), Gate("g", LENGTH, width=WIDE), Strip("Y")]
    with pytest.raises(RuleError, match="exceeds"):
        diffusion_run(rules, "nfet", NARROW, items, column=PITCH)


def test_step_at_an_uncontacted_strip_fails(rules):
    items = [Strip("Y"), Gate("a", LENGTH, width=WIDE), Strip("x", contacted=False),
             Gate("b", LENGTH, width=NARROW), Strip("VGND")]
    with pytest.raises(RuleError, match="contacted"):
        diffusion_run(rules, "nfet", WIDE, items, column=PITCH)
