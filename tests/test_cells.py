# ----------------------------------------------------------------------------
# test_cells.py  Tap and fill cells, wells and cell parameters
# ----------------------------------------------------------------------------

import pytest

from conftest import CELLS_DIR, RULE_TEXT, to_um, with_value, without_section
from poise.cells import build_fill, build_tap, load_parameters
from poise.layout import add_wells, new_cell
from poise.rules import GRID_NM, RuleError, load

BUILDERS = {"pomx_tap": build_tap, "pomx_fill_1": build_fill, "pomx_fill_4": build_fill}


def parameter_file(name):
    return CELLS_DIR / name / f"{name}.toml"


def layer(cell, name):
    return [rect for rect in cell.shapes if rect.layer == name]


def tap_rect(cell, net):
    rect, = [rect for rect in layer(cell, "tap") if rect.net == net]
    return rect


@pytest.fixture(params=list(BUILDERS))
def cell(rules, request):
    return BUILDERS[request.param](rules, load_parameters(parameter_file(request.param)))


@pytest.fixture
def tap(rules):
    return build_tap(rules, load_parameters(parameter_file("pomx_tap")))


# ============================================================================
# Row template
# ============================================================================

def test_width_in_sites(rules, cell):
    assert cell.width > 0 and cell.width % rules.row["site_width"] == 0
    assert cell.height == rules.row["height"]


def test_on_grid(cell):
    rects = cell.shapes + [pin for pins in cell.pins.values() for pin in pins]
    for rect in rects:
        assert all(value % GRID_NM == 0 for value in (rect.x0, rect.y0, rect.x1, rect.y1)), rect
    for label in cell.labels:
        assert label.x % GRID_NM == 0 and label.y % GRID_NM == 0, label


def test_rails(rules, cell):
    for net, y in (("VGND", 0), ("VPWR", cell.height)):
        rail, = [rect for rect in layer(cell, "met1") if rect.net == net]
        assert rail.height == rules.rails["met1_width"]
        assert rail.y0 + rail.y1 == 2 * y
        assert (rail.x0, rail.x1) == (0, cell.width)
        pin, = cell.pins[net]
        assert pin.layer == "met1_pin"
        assert (pin.x0, pin.y0, pin.x1, pin.y1) == (rail.x0, rail.y0, rail.x1, rail.y1)


def test_rail_mcons_on_columns(rules, cell):
    mcons = layer(cell, "mcon")
    assert len(mcons) == 2 * cell.width // rules.row["site_width"]
    for mcon in mcons:
        centre = (mcon.x0 + mcon.x1) // 2
        assert (centre - rules.row["column"]) % rules.row["site_width"] == 0
        assert mcon.y0 + mcon.y1 in (0, 2 * cell.height)


def test_marker_covers_outline(cell):
    marker, = layer(cell, "areaid_sc")
    assert (marker.x0, marker.y0, marker.x1, marker.y1) == (0, 0, cell.width, cell.height)


def test_nwell(rules, cell):
    overhang = rules.wells["overhang"]
    nwell, = layer(cell, "nwell")
    assert (nwell.x0, nwell.x1) == (-overhang, cell.width + overhang)
    assert (nwell.y0, nwell.y1) == (rules.wells["nwell_bottom"], cell.height + overhang)


def test_diffusion_clear_of_sides(rules, cell):
    margin = rules.rule["difftap.3"] / 2
    for rect in layer(cell, "diff") + layer(cell, "tap"):
        assert rect.x0 >= margin and cell.width - rect.x1 >= margin


# ============================================================================
# Tap
# ============================================================================

def test_ptap_below_nwell(rules, tap):
    nwell, = layer(tap, "nwell")
    assert nwell.y0 - tap_rect(tap, "VGND").y1 >= rules.rule["difftap.11"]


def test_ntap_inside_nwell(rules, tap):
    nwell, = layer(tap, "nwell")
    ntap = tap_rect(tap, "VPWR")
    margins = (ntap.x0 - nwell.x0, ntap.y0 - nwell.y0, nwell.x1 - ntap.x1, nwell.y1 - ntap.y1)
    assert min(margins) >= rules.rule["difftap.10"]


def test_tap_implant_bands(rules, tap):
    bands = sorted(layer(tap, "nsdm") + layer(tap, "psdm"), key=lambda rect: rect.y0)
    assert bands[0].y0 == -rules.wells["overhang"]
    assert bands[-1].y1 == tap.height + rules.wells["overhang"]
    for band in bands:
        assert band.height >= rules.rule["nsd.1" if band.layer == "nsdm" else "psd.1"], band
    for below, above in zip(bands, bands[1:]):
        assert below.y1 == above.y0 and below.layer != above.layer


def nwell_bottom_variant(tap, write_rules, distance):
    """Rules whose nwell edge lies the given distance above the tap's ptap."""
    bottom = tap_rect(tap, "VGND").y1 + distance
    return load(write_rules(with_value(RULE_TEXT, "wells", "nwell_bottom", to_um(bottom))))


def test_ptap_too_close_to_nwell_fails(rules, tap, write_rules):
    moved = nwell_bottom_variant(tap, write_rules, rules.rule["difftap.11"] - GRID_NM)
    with pytest.raises(RuleError, match="difftap.11"):
        build_tap(moved, load_parameters(parameter_file("pomx_tap")))


def test_ptap_at_difftap_11_passes(rules, tap, write_rules):
    moved = nwell_bottom_variant(tap, write_rules, rules.rule["difftap.11"])
    cell = build_tap(moved, load_parameters(parameter_file("pomx_tap")))
    nwell, = layer(cell, "nwell")
    assert nwell.y0 - tap_rect(cell, "VGND").y1 == rules.rule["difftap.11"]


# ============================================================================
# Wells and implant islands
# ============================================================================

@pytest.fixture
def row(rules):
    return new_cell(rules, "pomx_test", 1, ["VGND", "VPWR"])


def island_from(rules, low):
    """A psdm island from low up to one nsd.1 under the implant split."""
    return ("psdm", low, rules.wells["implant_split"] - rules.rule["nsd.1"])


def test_island_leaving_narrow_band_fails(rules, row):
    low = -rules.wells["overhang"] + rules.rule["nsd.1"] - GRID_NM
    with pytest.raises(RuleError, match="nsd.1"):
        add_wells(rules, row, [island_from(rules, low)])


def test_island_leaving_nsd_1_passes(rules, row):
    low = -rules.wells["overhang"] + rules.rule["nsd.1"]
    bands = add_wells(rules, row, [island_from(rules, low)])
    assert [band[0] for band in bands] == ["nsdm", "psdm", "nsdm", "psdm"]
    assert bands[0][2] - bands[0][1] == rules.rule["nsd.1"]


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_island_outside_row_fails(rules, row, edge):
    overhang = rules.wells["overhang"]
    if edge == "bottom":
        island = ("psdm", -overhang - GRID_NM, 1000)
    else:
        island = ("nsdm", 4000, row.height + overhang + GRID_NM)
    with pytest.raises(RuleError, match="outside"):
        add_wells(rules, row, [island])


# ============================================================================
# Parameters
# ============================================================================

def variant_writer(tmp_path, name):
    """Writes the real parameters of a cell with one value changed into tmp_path."""
    def write(key, value):
        path = tmp_path / f"{name}.toml"
        path.write_text(with_value(parameter_file(name).read_text(), None, key, value))
        return path
    return write


@pytest.fixture
def parameter_variant(tmp_path):
    return variant_writer(tmp_path, "pomx_tap")


def parameter_error(path):
    with pytest.raises(RuleError) as error:
        load_parameters(path)
    return str(error.value)


@pytest.mark.parametrize("name", list(BUILDERS))
def test_real_parameters_load(name):
    params = load_parameters(parameter_file(name))
    assert params["name"] == name
    assert params["ports"] == ["VGND", "VPWR"]


def test_missing_parameter_fails(parameter_variant):
    assert "missing key sites" in parameter_error(parameter_variant("sites", None))


def test_unknown_parameter_fails(parameter_variant):
    assert "unknown key drive" in parameter_error(parameter_variant("drive", "4"))


@pytest.mark.parametrize("key, value", [
    ("sites", '"1"'),
    ("sites", "true"),
    ("ports", '"VGND VPWR"'),
    ("about", "1"),
])
def test_wrong_parameter_type_fails(parameter_variant, key, value):
    assert f"{key} must be" in parameter_error(parameter_variant(key, value))


def test_unknown_generator_fails(parameter_variant):
    assert "unknown generator 'nand2'" in parameter_error(parameter_variant("generator", '"nand2"'))


def test_garbled_parameters_fail(parameter_variant):
    assert "not a valid parameter file" in parameter_error(parameter_variant("sites", ""))


def test_missing_parameter_file_fails(tmp_path):
    assert "pomx_absent.toml" in parameter_error(tmp_path / "pomx_absent.toml")


def test_outer_straps_off_unless_asked():
    assert load_parameters(parameter_file("pomx_inv_2"))["outer_straps"] is True
    assert load_parameters(parameter_file("pomx_buf_16"))["outer_straps"] is False


def test_outer_straps_wrong_type_fails(tmp_path):
    path = variant_writer(tmp_path, "pomx_inv_2")("outer_straps", '"yes"')
    assert "outer_straps must be a bool" in parameter_error(path)


def test_outer_straps_on_tap_fails(parameter_variant):
    assert "unknown key outer_straps" in parameter_error(parameter_variant("outer_straps", "true"))


# ============================================================================
# Flop parameters
# ============================================================================

@pytest.fixture
def flop_variant(tmp_path):
    return variant_writer(tmp_path, "pomx_dfbbp_1")


def test_flop_parameters_load():
    params = load_parameters(parameter_file("pomx_dfbbp_1"))
    assert params["generator"] == "flop"
    assert all(params[key] is True for key in ("set", "reset", "output_stage"))
    assert params["drive"] >= 1


@pytest.mark.parametrize("key, value", [
    ("set", "1"),
    ("set", '"true"'),
    ("reset", "0"),
    ("output_stage", '"yes"'),
    ("drive", "true"),
    ("drive", "1.5"),
    ("drive", '"1"'),
])
def test_wrong_flop_parameter_type_fails(flop_variant, key, value):
    assert f"{key} must be a" in parameter_error(flop_variant(key, value))


@pytest.mark.parametrize("drive", ["0", "-1"])
def test_flop_drive_below_one_fails(flop_variant, drive):
    assert "drive must be 1 or more" in parameter_error(flop_variant("drive", drive))


def test_flop_drive_two_loads(flop_variant):
    assert load_parameters(flop_variant("drive", "2"))["drive"] == 2


@pytest.mark.parametrize("key", ["drive", "set", "reset", "output_stage"])
def test_missing_flop_parameter_fails(flop_variant, key):
    assert f"missing key {key}" in parameter_error(flop_variant(key, None))


def test_flop_without_sizes_fails(tmp_path):
    path = tmp_path / "pomx_dfbbp_1.toml"
    path.write_text(without_section(parameter_file("pomx_dfbbp_1").read_text(), "size"))
    assert "missing key size" in parameter_error(path)


@pytest.mark.parametrize("key, value", [("sites", "1"), ("function", '{ Q = "D" }')])
def test_unknown_flop_parameter_fails(flop_variant, key, value):
    assert f"unknown key {key}" in parameter_error(flop_variant(key, value))
