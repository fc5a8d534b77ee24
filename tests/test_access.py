# ----------------------------------------------------------------------------
# test_access.py  LEF reader, pin access and cell-side clearance
# ----------------------------------------------------------------------------

import math

import pytest

from conftest import CELLS_DIR
from poise.devices import Rect, snap_up
from poise.rules import GRID_NM, RuleError
from poise.views.access import (AccessError, AccessPoint, ClearanceError, LefError,
                                access_points, check_access, check_sides, read_lef,
                                track_centres)
from poise.views.lef import um

CELL_NAMES = sorted(path.name for path in CELLS_DIR.iterdir() if path.is_dir())
LEF_FILES = [CELLS_DIR / name / f"{name}.lef" for name in CELL_NAMES]
LEF_IDS = [path.name for path in LEF_FILES]

CASE = "pomx_case"
SITES = 4
LOWER = 5     # track index of the single-track cases
UPPER = 6
COLUMN = 2    # pin column of the cases


# ============================================================================
# Small cases
# ============================================================================

def width(rules):
    return SITES * rules.row["site_width"]


def track(rules, index):
    return rules.row["track_offset"] + index * rules.row["track"]


def column(rules, index):
    return rules.row["column"] + index * rules.row["site_width"]


def mcon(rules, x, y):
    half = rules.rule["ct.1"] // 2
    return (x - half, y - half, x + half, y + half)


def landing(rules, x, y):
    x0, y0, x1, y1 = mcon(rules, x, y)
    grow_x, grow_y = rules.rule["m1.5"], rules.rule["m1.4"]
    return (x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def pin_column(rules, bottom, top, x=None):
    """li1 of one pin column, one mcon wide, from y bottom to y top."""
    x0, _, x1, _ = mcon(rules, column(rules, COLUMN) if x is None else x, 0)
    return (x0, bottom, x1, top)


def layer_lines(layers, indent):
    lines = []
    for layer, rects in layers.items():
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {' '.join(um(value) for value in rect)} ;" for rect in rects]
    return lines


def macro_text(rules, pins=None, obstructions=None):
    """LEF text of one macro in the form poise writes, with its met1 rails.

    pins holds the rects of each signal pin by layer, obstructions the OBS
    rects by layer, and every rect is (x0, y0, x1, y1) in nm.
    """
    right, height = width(rules), rules.row["height"]
    half = rules.rails["met1_width"] // 2
    ports = {name: ("INPUT", "SIGNAL", layers) for name, layers in (pins or {}).items()}
    ports["VGND"] = ("INOUT", "GROUND", {"met1": [(0, -half, right, half)]})
    ports["VPWR"] = ("INOUT", "POWER", {"met1": [(0, height - half, right, height + half)]})

    lines = ["VERSION 5.7 ;", "", f"MACRO {CASE}", "  CLASS CORE ;",
             f"  SIZE {um(right)} BY {um(height)} ;", f"  SITE {rules.row['site']} ;"]
    for name, (direction, use, layers) in ports.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                  "    PORT", *layer_lines(layers, "      "), "    END", f"  END {name}"]
    if obstructions:
        lines += ["  OBS", *layer_lines(obstructions, "    "), "  END"]
    lines += [f"END {CASE}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def write_lef(tmp_path):
    """Writes a LEF text into tmp_path and returns its path."""
    def write(text):
        path = tmp_path / f"{CASE}.lef"
        path.write_text(text)
        return path
    return write


@pytest.fixture
def case(rules, write_lef):
    """The macro of a small case, written as LEF and read back."""
    def build(pins=None, obstructions=None):
        return read_lef(write_lef(macro_text(rules, pins, obstructions)))[CASE]
    return build


def tracks_of(points):
    return sorted({point.y for point in points})


# ============================================================================
# Committed LEF files
# ============================================================================

def test_every_cell_has_lef():
    assert LEF_FILES
    for path in LEF_FILES:
        assert path.is_file(), path


@pytest.mark.parametrize("path", LEF_FILES, ids=LEF_IDS)
def test_committed_access(rules, path):
    for macro in read_lef(path).values():
        tracks = track_centres(rules, macro.height)
        for name, points in check_access(macro, rules).items():
            assert points, name
            for point in points:
                assert point.y in tracks and point.x % GRID_NM == 0, (name, point)


@pytest.mark.parametrize("path", LEF_FILES, ids=LEF_IDS)
def test_committed_sides(rules, path):
    for macro in read_lef(path).values():
        check_sides(macro, rules)


def test_inverter_input_reached_on_first_column(rules):
    macro = read_lef(CELLS_DIR / "pomx_inv_2" / "pomx_inv_2.lef")["pomx_inv_2"]
    assert macro.width == 3 * rules.row["site_width"]
    points = check_access(macro, rules)["A"]
    assert rules.row["column"] in {point.x for point in points}


# ============================================================================
# Reader
# ============================================================================

def lef_error(path):
    with pytest.raises(RuleError) as error:
        read_lef(path)
    assert isinstance(error.value, LefError)
    return str(error.value)


def line_number(text, line):
    return text.splitlines().index(line) + 1


def test_reads_macro(rules, case):
    pin = pin_column(rules, track(rules, LOWER), track(rules, UPPER))
    strap = landing(rules, column(rules, 0), track(rules, UPPER))
    macro = case({"A": {"li1": [pin]}}, {"met1": [strap]})
    assert (macro.width, macro.height) == (width(rules), rules.row["height"])
    assert (macro.site, macro.lef_class) == (rules.row["site"], "CORE")
    assert list(macro.pins) == ["A", "VGND", "VPWR"]
    assert (macro.pins["A"].direction, macro.pins["A"].use) == ("INPUT", "SIGNAL")
    assert macro.pins["A"].layers == {"li1": [Rect("li1", *pin, "A")]}
    assert macro.pins["VGND"].use == "GROUND"
    assert macro.obstructions == {"met1": [Rect("met1", *strap)]}


def test_missing_file_fails(tmp_path):
    path = tmp_path / f"{CASE}.lef"
    assert str(path) in lef_error(path)


@pytest.mark.parametrize("line, message", [
    ("RECT 0.145 1.785 0.315 ;", "takes 4 values"),
    ("RECT 0.145 1.785 0.315 1.9s5 ;", "not a length"),
    ("RECT 0.145 1.785 0.315 1.955", "closed by"),
    ("RECT 0.145 1.785 0.3151 1.955 ;", "off the"),
    ("RECT 0.315 1.785 0.145 1.955 ;", "lower left"),
])
def test_garbled_rect_fails(rules, write_lef, line, message):
    text = macro_text(rules, {"A": {"li1": [pin_column(rules, 0, track(rules, LOWER))]}})
    first = next(line for line in text.splitlines() if line.split()[:1] == ["RECT"])
    number = line_number(text, first)
    path = write_lef(text.replace(first, f"        {line}", 1))
    error = lef_error(path)
    assert error.startswith(f"{path}:{number}: ") and message in error


@pytest.mark.parametrize("original, line, message", [
    ("    DIRECTION INPUT ;", "    DIRECTON INPUT ;", "cannot read"),
    ("    USE SIGNAL ;", "    USE SIGNL ;", "unknown USE"),
    ("    USE SIGNAL ;", "    USE SIGNAL ; SHAPE ABUTMENT ;", "closed by"),
    ("      LAYER li1 ;", "      LAYER met2 ;", "unknown layer"),
])
def test_garbled_line_fails(rules, write_lef, original, line, message):
    text = macro_text(rules, {"A": {"li1": [pin_column(rules, 0, track(rules, LOWER))]}})
    number = line_number(text, original)
    path = write_lef(text.replace(original, line, 1))
    error = lef_error(path)
    assert error.startswith(f"{path}:{number}: ") and message in error


@pytest.mark.parametrize("opening, closing", [
    ("  PIN A", "  END A"),
    ("  OBS", "  END"),
    (f"MACRO {CASE}", f"END {CASE}"),
])
def test_unterminated_block_fails(rules, write_lef, opening, closing):
    text = macro_text(rules, {"A": {"li1": [pin_column(rules, 0, track(rules, LOWER))]}},
                      {"li1": [pin_column(rules, 0, track(rules, LOWER), column(rules, 0))]})
    lines = text.splitlines()
    number = line_number(text, opening)
    del lines[lines.index(closing, number)]
    path = write_lef("\n".join(lines) + "\n")
    error = lef_error(path)
    assert error.startswith(f"{path}:{number}: ") and "has no END" in error


def test_truncated_pin_fails(rules, write_lef):
    text = macro_text(rules, {"A": {"li1": [pin_column(rules, 0, track(rules, LOWER))]}})
    lines = text.splitlines()
    path = write_lef("\n".join(lines[:lines.index("  END A")]) + "\n")
    error = lef_error(path)
    assert error.startswith(f"{path}:{line_number(text, '  PIN A')}: ")
    assert "end of the file" in error


def test_macro_without_size_fails(rules, write_lef):
    text = macro_text(rules)
    size = next(line for line in text.splitlines() if "SIZE" in line)
    path = write_lef(text.replace(size + "\n", ""))
    error = lef_error(path)
    assert error.startswith(f"{path}:{line_number(text, f'MACRO {CASE}')}: ")
    assert "no SIZE" in error


# ============================================================================
# Pin access
# ============================================================================

def access_error(macro, rules):
    with pytest.raises(AccessError, match=r"signal pin A\b") as error:
        check_access(macro, rules)
    return error


def single_track_pin(rules):
    """Pin A, whose li1 holds the mcon of track LOWER and no other."""
    _, y0, _, y1 = mcon(rules, 0, track(rules, LOWER))
    return {"A": {"li1": [pin_column(rules, y0, y1)]}}


@pytest.mark.parametrize("short", ["bottom", "top"])
def test_pin_short_of_track_fails(rules, case, short):
    _, y0, _, y1 = mcon(rules, 0, track(rules, LOWER))
    if short == "bottom":
        y0 += GRID_NM
    else:
        y1 -= GRID_NM
    access_error(case({"A": {"li1": [pin_column(rules, y0, y1)]}}), rules)


def test_pin_short_of_both_tracks_fails(rules, case):
    _, y0, _, _ = mcon(rules, 0, track(rules, LOWER))
    _, _, _, y1 = mcon(rules, 0, track(rules, UPPER))
    pin = pin_column(rules, y0 + GRID_NM, y1 - GRID_NM)
    access_error(case({"A": {"li1": [pin]}}), rules)


@pytest.mark.parametrize("short, served", [
    (None, [LOWER, UPPER]),
    ("top", [LOWER]),
    ("bottom", [UPPER]),
])
def test_pin_reaching_mcon_passes(rules, case, short, served):
    _, y0, _, _ = mcon(rules, 0, track(rules, LOWER))
    _, _, _, y1 = mcon(rules, 0, track(rules, UPPER))
    if short == "bottom":
        y0 += GRID_NM
    elif short == "top":
        y1 -= GRID_NM
    found = check_access(case({"A": {"li1": [pin_column(rules, y0, y1)]}}), rules)
    assert tracks_of(found["A"]) == [track(rules, index) for index in served]
    assert {point.x for point in found["A"]} == {column(rules, COLUMN)}


def test_mcon_across_two_rects_fails(rules, case):
    y = track(rules, LOWER)
    x0, y0, x1, y1 = mcon(rules, column(rules, COLUMN), y)
    access_error(case({"A": {"li1": [(x0, y0, x1, y), (x0, y, x1, y1)]}}), rules)


@pytest.mark.parametrize("reversed_order", [False, True])
def test_reaching_rect_found_in_either_order(rules, case, reversed_order):
    _, y0, _, y1 = mcon(rules, 0, track(rules, LOWER))
    short = pin_column(rules, y0 + GRID_NM, y1)
    reaching = pin_column(rules, y0, y1, column(rules, 0))
    rects = [reaching, short] if reversed_order else [short, reaching]
    found = check_access(case({"A": {"li1": rects}}), rules)
    assert found["A"] == [AccessPoint(track(rules, LOWER), column(rules, 0))]


def obstruction_beside(rules, box, side, gap):
    """A met1 rect of width m1.1 at the given gap from one side of a box."""
    x0, y0, x1, y1 = box
    size = rules.rule["m1.1"]
    return {
        "above": (x0, y1 + gap, x1, y1 + gap + size),
        "below": (x0, y0 - gap - size, x1, y0 - gap),
        "right": (x1 + gap, y0, x1 + gap + size, y1),
        "left":  (x0 - gap - size, y0, x0 - gap, y1),
    }[side]


@pytest.mark.parametrize("side", ["above", "below", "right", "left"])
def test_landing_near_obstruction_fails(rules, case, side):
    box = landing(rules, column(rules, COLUMN), track(rules, LOWER))
    block = obstruction_beside(rules, box, side, rules.rule["m1.2"] - GRID_NM)
    access_error(case(single_track_pin(rules), {"met1": [block]}), rules)


@pytest.mark.parametrize("side", ["above", "below", "right", "left"])
def test_landing_at_m1_2_passes(rules, case, side):
    box = landing(rules, column(rules, COLUMN), track(rules, LOWER))
    block = obstruction_beside(rules, box, side, rules.rule["m1.2"])
    found = check_access(case(single_track_pin(rules), {"met1": [block]}), rules)
    assert found["A"] == [AccessPoint(track(rules, LOWER), column(rules, COLUMN))]


@pytest.mark.parametrize("blocked, served", [(LOWER, UPPER), (UPPER, LOWER)])
def test_obstruction_blocks_one_track(rules, case, blocked, served):
    _, y0, _, _ = mcon(rules, 0, track(rules, LOWER))
    _, _, _, y1 = mcon(rules, 0, track(rules, UPPER))
    box = landing(rules, column(rules, COLUMN), track(rules, blocked))
    side = "below" if blocked == LOWER else "above"
    block = obstruction_beside(rules, box, side, rules.rule["m1.2"] - GRID_NM)
    found = check_access(case({"A": {"li1": [pin_column(rules, y0, y1)]}},
                              {"met1": [block]}), rules)
    assert tracks_of(found["A"]) == [track(rules, served)]


@pytest.mark.parametrize("step, passes", [(0, True), (-GRID_NM, False)])
def test_corner_spacing_is_euclidean(rules, case, step, passes):
    space = rules.rule["m1.2"]
    offset = snap_up(math.ceil(space / math.sqrt(2))) + step
    assert (2 * offset * offset >= space * space) == passes
    _, _, x1, y1 = landing(rules, column(rules, COLUMN), track(rules, LOWER))
    size = rules.rule["m1.1"]
    block = (x1 + offset, y1 + offset, x1 + offset + size, y1 + offset + size)
    macro = case(single_track_pin(rules), {"met1": [block]})
    assert bool(access_points(macro, rules)["A"]) == passes


@pytest.mark.parametrize("owner, passes", [("A", True), ("B", False)])
def test_met1_of_other_pin_blocks(rules, case, owner, passes):
    pins = single_track_pin(rules)
    pins["B"] = {}
    strap = landing(rules, column(rules, COLUMN), track(rules, LOWER))
    pins[owner] = {**pins[owner], "met1": [strap]}
    assert bool(access_points(case(pins), rules)["A"]) == passes


@pytest.mark.parametrize("rail", ["VGND", "VPWR"])
def test_rail_blocks_outer_track(rules, case, rail):
    last = rules.row["height"] // rules.row["track"] - 1
    outer, inner = (0, 1) if rail == "VGND" else (last, last - 1)
    _, outer_y0, _, outer_y1 = mcon(rules, 0, track(rules, outer))
    _, inner_y0, _, inner_y1 = mcon(rules, 0, track(rules, inner))
    pin = pin_column(rules, min(outer_y0, inner_y0), max(outer_y1, inner_y1))
    found = check_access(case({"A": {"li1": [pin]}}), rules)
    assert tracks_of(found["A"]) == [track(rules, inner)]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("step, passes", [(0, True), (GRID_NM, False)])
def test_landing_inside_cell(rules, case, side, step, passes):
    reach = landing(rules, 0, 0)[2]
    x = reach - step if side == "left" else width(rules) - reach + step
    _, y0, _, y1 = mcon(rules, 0, track(rules, LOWER))
    macro = case({"A": {"li1": [pin_column(rules, y0, y1, x)]}})
    assert access_points(macro, rules)["A"] == ([AccessPoint(track(rules, LOWER), x)]
                                                if passes else [])


# ============================================================================
# Cell-side clearance
# ============================================================================

SIDE_RULES = {"li1": "li.3", "met1": "m1.2"}
MINIMUM_WIDTHS = {"li1": "li.1", "met1": "m1.1"}


def side_rect(rules, layer, side, step):
    """A rect whose left or right edge lies step inside half the spacing rule."""
    half = rules.rule[SIDE_RULES[layer]] // 2
    size = rules.rule[MINIMUM_WIDTHS[layer]]
    _, y0, _, y1 = mcon(rules, 0, track(rules, LOWER))
    if side == "left":
        return (half - step, y0, half - step + size, y1)
    return (width(rules) - half + step - size, y0, width(rules) - half + step, y1)


def side_case(case, layer, holder, rect):
    if holder == "pin":
        return case({"A": {layer: [rect]}})
    return case(obstructions={layer: [rect]})


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("holder", ["pin", "obs"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_rect_inside_half_spacing_fails(rules, case, layer, holder, side):
    rect = side_rect(rules, layer, side, GRID_NM)
    macro = side_case(case, layer, holder, rect)
    with pytest.raises(ClearanceError, match=rf"{CASE}: {layer} rect .* {side} side"):
        check_sides(macro, rules)


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("holder", ["pin", "obs"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_rect_at_half_spacing_passes(rules, case, layer, holder, side):
    rect = side_rect(rules, layer, side, 0)
    check_sides(side_case(case, layer, holder, rect), rules)


@pytest.mark.parametrize("reversed_order", [False, True])
def test_every_rect_is_judged(rules, case, reversed_order):
    near = side_rect(rules, "li1", "right", GRID_NM)
    clear = side_rect(rules, "li1", "left", 0)
    rects = [near, clear] if reversed_order else [clear, near]
    with pytest.raises(ClearanceError, match=" ".join(um(value) for value in near)):
        check_sides(case(obstructions={"li1": rects}), rules)


RAIL_WIDTHS = {"li1": "li1_width", "met1": "met1_width"}


def rail_rect(rules, layer, edge, step):
    half = rules.rails[RAIL_WIDTHS[layer]] // 2
    y = 0 if edge == "bottom" else rules.row["height"]
    return (0, y - half + step, width(rules), y + half + step)


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_rail_piece_passes(rules, case, layer, edge):
    check_sides(case(obstructions={layer: [rail_rect(rules, layer, edge, 0)]}), rules)


@pytest.mark.parametrize("layer", ["li1", "met1"])
@pytest.mark.parametrize("edge", ["bottom", "top"])
@pytest.mark.parametrize("step", [-GRID_NM, GRID_NM])
def test_rect_outside_rail_band_fails(rules, case, layer, edge, step):
    macro = case(obstructions={layer: [rail_rect(rules, layer, edge, step)]})
    with pytest.raises(ClearanceError, match=rf"{layer} rect .* left side"):
        check_sides(macro, rules)
