# ----------------------------------------------------------------------------
# conftest.py  Shared fixtures and rule file variants
# ----------------------------------------------------------------------------

import errno
import os
import re
from pathlib import Path

import pytest

from poise import rules as rule_file
from poise.cells import build, load_parameters

ROOT = Path(__file__).resolve().parents[1]
RULE_FILE = ROOT / "rules" / "sky130_tall.toml"
RULE_TEXT = RULE_FILE.read_text()
CELLS_DIR = ROOT / "cells"

# Placed cells that make views wrote, read back where their inputs are unchanged
PLACEMENTS = ROOT / "build" / "placements"
FLOP = "pomx_dfbbp_1"


# ============================================================================
# Text edits of TOML files
# ============================================================================

def to_um(nm):
    return f"{nm / 1000:g}"


def section_span(lines, section):
    """Line range of a section body, or of the top level for None."""
    start = 0 if section is None else lines.index(f"[{section}]\n") + 1
    stop = next((index for index in range(start, len(lines)) if lines[index].startswith("[")),
                len(lines))
    return start, stop


def with_value(text, section, key, value):
    """The text with section.key set to a TOML value, or its line dropped for None.

    A key that the section does not hold is added at the top of the section.
    """
    lines = text.splitlines(keepends=True)
    start, stop = section_span(lines, section)
    pattern = re.compile(rf'^"?{re.escape(key)}"?\s*=')
    found = [index for index in range(start, stop) if pattern.match(lines[index])]
    assert len(found) <= 1, f"{key} occurs twice in [{section}]"
    name = f'"{key}"' if "." in key else key
    if value is None:
        assert found, f"no {key} in [{section}]"
        del lines[found[0]]
    elif found:
        lines[found[0]] = f"{name} = {value}\n"
    else:
        lines.insert(start, f"{name} = {value}\n")
    return "".join(lines)


def without_section(text, section):
    lines = text.splitlines(keepends=True)
    start, stop = section_span(lines, section)
    return "".join(lines[:start - 1] + lines[stop:])


# ============================================================================
# Fixtures
# ============================================================================

@pytest.fixture(scope="session")
def rules():
    return rule_file.load(RULE_FILE)


@pytest.fixture(scope="session")
def flop_cell(rules):
    """pomx_dfbbp_1 placed once a session, or read back from make views."""
    return build(rules, load_parameters(CELLS_DIR / FLOP / f"{FLOP}.toml"), PLACEMENTS)


@pytest.fixture
def write_rules(tmp_path):
    """Writes a rule file text into tmp_path and returns its path."""
    def write(text):
        path = tmp_path / RULE_FILE.name
        path.write_text(text)
        return path
    return write


@pytest.fixture
def rule_variant(write_rules):
    """The real rule file with one value changed, written into tmp_path."""
    def write(section, key, value):
        return write_rules(with_value(RULE_TEXT, section, key, value))
    return write


# ============================================================================
# Spoiled bench outputs
# ============================================================================

def spoiled(path, way):
    """Spoils a bench output file and returns the message its reader must give."""
    if way == "removed":
        path.unlink()
        return f"{path}: {os.strerror(errno.ENOENT)}"

    lines = path.read_text().splitlines()
    if way == "no_points":
        path.write_text(lines[0] + "\n")
        return f"{path}: no waveform points"
    if way == "time_falls":
        lines[10], lines[11] = lines[11], lines[10]
        path.write_text("\n".join(lines) + "\n")
        return "time falls"
    if way == "garbled":
        fields = lines[1].split()
        fields[1] += "x"
        lines[1] = " ".join(fields)
        message = f"{path} line 2: {lines[1]!r} is not numeric"
    else:
        fields = lines[0].split()
        expected = " ".join(fields)
        if way == "shortened":
            del fields[-1]
        else:
            # Exchange the third and fourth fields, or the last two of a
            # three-field header, so that two columns of one kind such as
            # v(q) and v(q_n) trade places in every bench file.
            third = min(len(fields), 4) - 2
            fields[third], fields[third + 1] = fields[third + 1], fields[third]
        lines[0] = " ".join(fields)
        message = f"{path} line 1: header {lines[0]!r}, expected {expected!r}"
    path.write_text("\n".join(lines) + "\n")
    return message


@pytest.fixture(params=["removed", "reordered", "shortened", "garbled"])
def spoil(request):
    """Spoils a bench output file in each fixed way in turn."""
    return lambda path: spoiled(path, request.param)


@pytest.fixture(params=["no_points", "time_falls"])
def spoil_wave(request):
    """Spoils a written waveform in each fixed way in turn."""
    return lambda path: spoiled(path, request.param)
