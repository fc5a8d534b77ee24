# ----------------------------------------------------------------------------
# truth_levels.py  Second reading of one truth-table row
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

WAVE_FILE = "truth_wave.txt"
ROWS_FILE = "truth_rows.txt"
WAVE_HEADER = ["time", "v(q)", "v(q_n)"]
ROWS_HEADER = ["row", "sample_s", "q_want", "q_n_want", "q_v", "q_n_v", "failed"]

# Share of the supply within which a level counts as its rail
RAIL_SHARE = 0.1

# The deck samples a linearized copy of the same waveform, so both readings of
# a settled level agree to well under a millivolt.
TOLERANCE_V = 0.010


class LevelsError(Exception):
    pass


# ============================================================================
# Files
# ============================================================================

def read_table(path, header):
    """Numeric rows of a whitespace table whose first line is the header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LevelsError(f"{path}: {error.strerror}") from None
    if not lines:
        raise LevelsError(f"{path}: empty file")
    if lines[0].split() != header:
        raise LevelsError(f"{path} line 1: header {lines[0].strip()!r}, expected {' '.join(header)!r}")

    table = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise LevelsError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            table.append([float(field) for field in fields])
        except ValueError:
            raise LevelsError(f"{path} line {number}: {line.strip()!r} is not numeric") from None
    return table


def read_wave(path):
    wave = read_table(path, WAVE_HEADER)
    if not wave:
        raise LevelsError(f"{path}: no waveform points")
    for (before, *_), (after, *_) in zip(wave, wave[1:]):
        if after < before:
            raise LevelsError(f"{path}: time falls from {before:g} to {after:g} s")
    return wave


def read_row(path, row):
    for record in read_table(path, ROWS_HEADER):
        if record[0] == row:
            values = dict(zip(ROWS_HEADER, record))
            for key in ("q_want", "q_n_want", "failed"):
                if values[key] not in (0, 1):
                    raise LevelsError(f"{path}: row {row} has {key} {values[key]:g}, expected 0 or 1")
            return values
    raise LevelsError(f"{path}: no row {row}")


# ============================================================================
# Levels
# ============================================================================

def level_at(wave, time, column):
    """Linear interpolation of one column at a time inside the waveform."""
    first, last = wave[0][0], wave[-1][0]
    if not first <= time <= last:
        raise LevelsError(f"sample time {time:g} s lies outside the waveform, {first:g} to {last:g} s")
    for before, after in zip(wave, wave[1:]):
        if before[0] <= time <= after[0]:
            span = after[0] - before[0]
            if span == 0:
                return after[column]
            share = (time - before[0]) / span
            return before[column] + share * (after[column] - before[column])
    return wave[-1][column]


def off_rail(level, want, vdd):
    """True when a level is not within the rail share of the rail it should be at."""
    if want:
        return level < (1 - RAIL_SHARE) * vdd
    return level > RAIL_SHARE * vdd


# ============================================================================
# Command
# ============================================================================

def arguments(argv):
    parser = argparse.ArgumentParser(description="Levels of Q and Q_N at one row of the truth bench")
    parser.add_argument("--row", type=int, default=2, help="row of the truth bench (default 2)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the deck (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in volts (default $SIGNOFF_VDD)")
    options = parser.parse_args(argv)
    if options.dir is None:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    if options.vdd is None:
        parser.error("no supply: give --vdd or set SIGNOFF_VDD")
    return options


def main(argv=None):
    options = arguments(argv)
    folder = Path(options.dir)

    try:
        row = read_row(folder / ROWS_FILE, options.row)
        wave = read_wave(folder / WAVE_FILE)
        q_v = level_at(wave, row["sample_s"], 1)
        qn_v = level_at(wave, row["sample_s"], 2)
    except LevelsError as error:
        sys.exit(f"truth_levels: {error}")

    failed = off_rail(q_v, row["q_want"], options.vdd) or off_rail(qn_v, row["q_n_want"], options.vdd)
    apart = max(abs(q_v - row["q_v"]), abs(qn_v - row["q_n_v"]))
    disagree = failed != bool(row["failed"]) or apart > TOLERANCE_V

    print(f"levels_q_v = {q_v:.4f}")
    print(f"levels_qn_v = {qn_v:.4f}")
    print(f"levels_failed = {int(failed)}")
    print(f"levels_disagree = {int(disagree)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
