# ----------------------------------------------------------------------------
# test_rules.py  Rule file loader
# ----------------------------------------------------------------------------

import pytest

from conftest import RULE_TEXT, to_um, without_section
from poise.rules import GRID_NM, RuleError, load


def load_error(path):
    with pytest.raises(RuleError) as error:
        load(path)
    return str(error.value)


# ============================================================================
# Real rule file
# ============================================================================

def test_real_file_loads(rules):
    assert rules.row["site"] == "pomx_tall"
    assert rules.rule["li.1"] == 170
    assert rules.layers["met1"] == (68, 20)
    assert rules.area["m1.6"] == pytest.approx(0.083)


def test_real_lengths_on_grid(rules):
    for section in ("row", "rails", "wells", "channel", "rule"):
        for key, value in getattr(rules, section).items():
            if isinstance(value, int):
                assert value % GRID_NM == 0, f"{section}.{key}"


# ============================================================================
# Values
# ============================================================================

@pytest.mark.parametrize("section, key, value", [
    ("rule", "li.1", "0.172"),
    ("row", "height", "5.4401"),
    ("wells", "overhang", "0.191"),
])
def test_off_grid_fails(rule_variant, section, key, value):
    assert f"{section}.{key}" in load_error(rule_variant(section, key, value))


MINIMUM_CASES = [
    ("rails", "li1_width", "li.1"),
    ("rails", "met1_width", "m1.1"),
    ("devices", "min_w", "difftap.2"),
    ("devices", "min_l", "poly.1a"),
]


@pytest.mark.parametrize("section, key, rule", MINIMUM_CASES)
def test_drawn_size_under_minimum_fails(rules, rule_variant, section, key, rule):
    value = to_um(rules.rule[rule] - GRID_NM)
    assert f"{section}.{key}" in load_error(rule_variant(section, key, value))


@pytest.mark.parametrize("section, key, rule", MINIMUM_CASES)
def test_drawn_size_at_minimum_passes(rules, rule_variant, section, key, rule):
    loaded = load(rule_variant(section, key, to_um(rules.rule[rule])))
    assert getattr(loaded, section)[key] == rules.rule[rule]


def test_height_off_track_fails(rules, rule_variant):
    height = to_um(rules.row["height"] + GRID_NM)
    assert "row.height" in load_error(rule_variant("row", "height", height))


@pytest.mark.parametrize("section, key, value", [
    ("rails", "met1_width", '"0.48"'),
    ("row", "height", "true"),
    ("row", "site", "1"),
    ("layers", "met1", "[68]"),
    ("layers", "met1", "[68, 256]"),
    ("layers", "li1", '"67/20"'),
    ("area", "m1.6", "0"),
])
def test_wrong_type_fails(rule_variant, section, key, value):
    assert f"{section}.{key}" in load_error(rule_variant(section, key, value))


# ============================================================================
# Sections and keys
# ============================================================================

@pytest.mark.parametrize("section, key", [
    ("rails", "li1_width"),
    ("rule", "licon.11"),
    ("layers", "met1"),
    ("area", "li.6"),
])
def test_missing_key_fails(rule_variant, section, key):
    assert f"{section}.{key}" in load_error(rule_variant(section, key, None))


@pytest.mark.parametrize("section", ["channel", "rule", "area"])
def test_missing_section_fails(write_rules, section):
    assert f"[{section}]" in load_error(write_rules(without_section(RULE_TEXT, section)))


@pytest.mark.parametrize("section, key", [
    ("rails", "met2_width"),
    ("rule", "m2.1"),
])
def test_unknown_key_fails(rule_variant, section, key):
    assert f"{section}.{key}" in load_error(rule_variant(section, key, "0.14"))


def test_unknown_section_fails(write_rules):
    path = write_rules(RULE_TEXT + "\n[met2]\nwidth = 0.14\n")
    assert "[met2]" in load_error(path)


# ============================================================================
# Files
# ============================================================================

def test_garbled_file_fails(write_rules):
    path = write_rules(RULE_TEXT.replace("[rails]", "[rails", 1))
    assert "not a valid rule file" in load_error(path)


def test_repeated_key_fails(write_rules):
    path = write_rules(RULE_TEXT.replace("[rails]\n", "[rails]\nli1_width = 0.17\n", 1))
    assert "not a valid rule file" in load_error(path)


def test_missing_file_fails(tmp_path):
    assert "absent.toml" in load_error(tmp_path / "absent.toml")


# ============================================================================
# Device sizes
# ============================================================================

def test_device_width_under_minimum_fails(rules):
    with pytest.raises(RuleError, match="MN_pull.*min_w"):
        rules.check_device("MN_pull", rules.devices["min_w"] - GRID_NM, rules.devices["min_l"])


def test_device_length_under_minimum_fails(rules):
    with pytest.raises(RuleError, match="MP_load.*min_l"):
        rules.check_device("MP_load", rules.devices["min_w"], rules.devices["min_l"] - GRID_NM)


def test_device_at_minimum_passes(rules):
    rules.check_device("MN_pull", rules.devices["min_w"], rules.devices["min_l"])
