# ----------------------------------------------------------------------------
# waveform.py  Tables and waveforms written by the benches
# ----------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

DIRECTIONS = ("rise", "fall")


class ReadingError(Exception):
    pass


# ============================================================================
# Files
# ============================================================================

def read_table(path, header):
    """Numeric rows of a whitespace table whose first line is the header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReadingError(f"{path}: {error.strerror}") from None
    if not lines:
        raise ReadingError(f"{path}: empty file")
    if lines[0].split() != header:
        raise ReadingError(f"{path} line 1: header {lines[0].strip()!r}, expected {' '.join(header)!r}")

    table = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ReadingError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise ReadingError(f"{path} line {number}: {line.strip()!r} is not numeric") from None
    return table


def read_figures(path, header):
    """The single line of a measurement table, by field name."""
    table = read_table(path, header)
    if len(table) != 1:
        raise ReadingError(f"{path}: {len(table)} lines of figures, expected 1")
    return dict(zip(header, table[0]))


def read_wave(path, header):
    """A table whose first column is a time that never falls."""
    wave = read_table(path, header)
    if not wave:
        raise ReadingError(f"{path}: no waveform points")
    for (before, *_), (after, *_) in zip(wave, wave[1:]):
        if after < before:
            raise ReadingError(f"{path}: time falls from {before:g} to {after:g} s")
    return wave


# ============================================================================
# Readings
# ============================================================================

def level_at(wave, time, column):
    """Linear interpolation of one column at a time inside the waveform."""
    first, last = wave[0][0], wave[-1][0]
    if not first <= time <= last:
        raise ReadingError(f"sample time {time:g} s lies outside the waveform, {first:g} to {last:g} s")
    for before, after in zip(wave, wave[1:]):
        if before[0] <= time <= after[0]:
            span = after[0] - before[0]
            if span == 0:
                return after[column]
            share = (time - before[0]) / span
            return before[column] + share * (after[column] - before[column])
    return wave[-1][column]


def crossings(wave, column, threshold, direction):
    """Interpolated times at which a column passes the threshold, in order.

    A segment that starts below the threshold and ends at or above it is a
    rise, and the mirror of that is a fall.
    """
    if direction not in DIRECTIONS:
        raise ReadingError(f"direction {direction!r}, expected one of {', '.join(DIRECTIONS)}")
    sign = 1 if direction == "rise" else -1

    times = []
    for before, after in zip(wave, wave[1:]):
        start = sign * (before[column] - threshold)
        stop = sign * (after[column] - threshold)
        if start < 0 <= stop:
            share = start / (start - stop)
            times.append(before[0] + share * (after[0] - before[0]))
    return times


# ============================================================================
# Command line
# ============================================================================

def folder_parser(description):
    """A parser whose --dir is the deck's run folder, $SIGNOFF_DIR by default."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default $SIGNOFF_DIR)")
    return parser


def parse_folder(parser, argv):
    options = parser.parse_args(argv)
    if options.dir is None:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    options.dir = Path(options.dir)
    return options
