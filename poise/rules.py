# ----------------------------------------------------------------------------
# rules.py  Loader of the row template and design rules
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

GRID_NM = 5

LENGTH = "length"
NAME = "name"
LAYER = "layer"
AREA = "area"

# ============================================================================
# Schema
# ============================================================================

RULE_NAMES = (
    "nwell.1", "nwell.2a",
    "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.9",
    "difftap.10", "difftap.11",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8",
    "licon.8a", "licon.9", "licon.11", "licon.13", "licon.14", "licon.15",
    "npc.1", "npc.2", "npc.4",
    "li.1", "li.3", "li.5",
    "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5",
    "nsd.1", "nsd.2", "nsd.5a", "nsd.5b",
    "psd.1", "psd.2", "psd.5a", "psd.5b",
)

LAYER_NAMES = (
    "nwell", "nwell_label", "pwell_label", "diff", "tap", "poly", "licon",
    "npc", "li1", "li1_label", "li1_pin", "mcon", "met1", "met1_label",
    "met1_pin", "nsdm", "psdm", "areaid_sc",
)

SCHEMA = {
    "row": {
        "site": NAME, "height": LENGTH, "site_width": LENGTH, "track": LENGTH,
        "track_offset": LENGTH, "column": LENGTH,
    },
    "rails": {"met1_width": LENGTH, "li1_width": LENGTH},
    "wells": {"nwell_bottom": LENGTH, "implant_split": LENGTH, "overhang": LENGTH},
    "devices": {"nfet": NAME, "pfet": NAME, "min_w": LENGTH, "min_l": LENGTH},
    "layers": {name: LAYER for name in LAYER_NAMES},
    "channel": {"min_height": LENGTH, "split_min_height": LENGTH},
    "rule": {name: LENGTH for name in RULE_NAMES},
    "area": {"li.6": AREA, "m1.6": AREA, "nsd.10a": AREA, "psd.10b": AREA},
}

# Drawn sizes that a periphery rule bounds from below
MINIMUMS = {
    ("rails", "met1_width"): ("rule", "m1.1"),
    ("rails", "li1_width"): ("rule", "li.1"),
    ("devices", "min_w"): ("rule", "difftap.2"),
    ("devices", "min_l"): ("rule", "poly.1a"),
    ("row", "track"): ("rule", "m1.1"),
}


class RuleError(Exception):
    pass


# ============================================================================
# Loading
# ============================================================================

def to_nm(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{key} must be a length in um, not {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise RuleError(f"{key} = {value} is off the {GRID_NM} nm grid")
    if nm < 0:
        raise RuleError(f"{key} = {value} is negative")
    return nm


def convert(kind, value, key):
    if kind == LENGTH:
        return to_nm(value, key)
    if kind == NAME:
        if not isinstance(value, str) or not value:
            raise RuleError(f"{key} must be a name, not {value!r}")
        return value
    if kind == LAYER:
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and 0 <= v < 256 for v in value)):
            raise RuleError(f"{key} must be [layer, datatype], not {value!r}")
        return tuple(value)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise RuleError(f"{key} must be an area in um2, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Rules:
    path: str
    row: dict
    rails: dict
    wells: dict
    devices: dict
    layers: dict
    channel: dict
    rule: dict
    area: dict

    def check_device(self, key, w_nm, l_nm):
        """Stop on a device width or length under the library's minimum."""
        if w_nm % GRID_NM or l_nm % GRID_NM:
            raise RuleError(f"{key}: W {w_nm} nm or L {l_nm} nm is off the {GRID_NM} nm grid")
        if w_nm < self.devices["min_w"]:
            raise RuleError(f"{key}: W {w_nm / 1000:g} um is under devices.min_w "
                            f"{self.devices['min_w'] / 1000:g} um")
        if l_nm < self.devices["min_l"]:
            raise RuleError(f"{key}: L {l_nm / 1000:g} um is under devices.min_l "
                            f"{self.devices['min_l'] / 1000:g} um")


def parse(text, path="<rules>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a valid rule file ({error})") from None

    for section in data:
        if section not in SCHEMA:
            raise RuleError(f"{path}: unknown section [{section}]")
    tables = {}
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise RuleError(f"{path}: missing section [{section}]")
        for key in table:
            if key not in keys:
                raise RuleError(f"{path}: unknown key {section}.{key}")
        values = {}
        for key, kind in keys.items():
            if key not in table:
                raise RuleError(f"{path}: missing key {section}.{key}")
            values[key] = convert(kind, table[key], f"{path}: {section}.{key}")
        tables[section] = values

    for (section, key), (rule_section, rule_key) in MINIMUMS.items():
        if tables[section][key] < tables[rule_section][rule_key]:
            raise RuleError(f"{path}: {section}.{key} = {tables[section][key] / 1000:g} is under "
                            f"{rule_key} = {tables[rule_section][rule_key] / 1000:g}")

    row = tables["row"]
    if row["height"] % row["track"]:
        raise RuleError(f"{path}: row.height is not a whole number of tracks")
    return Rules(path=str(path), **tables)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule file ({error.strerror})") from None
    return parse(text, path)
