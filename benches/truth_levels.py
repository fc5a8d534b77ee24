# ----------------------------------------------------------------------------
# truth_levels.py  Second reading of one truth-table row
# ----------------------------------------------------------------------------

import os
import sys

from waveform import ReadingError, folder_parser, level_at, parse_folder, read_table, read_wave

WAVE_FILE = "truth_wave.txt"
ROWS_FILE = "truth_rows.txt"
WAVE_HEADER = ["time", "v(q)", "v(q_n)"]
ROWS_HEADER = ["row", "sample_s", "q_want", "q_n_want", "q_v", "q_n_v", "failed"]

# Share of the supply within which a level counts as its rail
RAIL_SHARE = 0.1

# The deck samples a linearized copy of the same waveform, so both readings of
# a settled level agree to well under a millivolt.
TOLERANCE_V = 0.010


# ============================================================================
# Files
# ============================================================================

def read_row(path, row):
    for record in read_table(path, ROWS_HEADER):
        if record[0] == row:
            values = dict(zip(ROWS_HEADER, record))
            for key in ("q_want", "q_n_want", "failed"):
                if values[key] not in (0, 1):
                    raise ReadingError(f"{path}: row {row} has {key} {values[key]:g}, expected 0 or 1")
            return values
    raise ReadingError(f"{path}: no row {row}")


# ============================================================================
# Levels
# ============================================================================

def off_rail(level, want, vdd):
    """True when a level is not within the rail share of the rail it should be at."""
    if want:
        return level < (1 - RAIL_SHARE) * vdd
    return level > RAIL_SHARE * vdd


# ============================================================================
# Command
# ============================================================================

def arguments(argv):
    parser = folder_parser("Levels of Q and Q_N at one row of the truth bench")
    parser.add_argument("--row", type=int, default=2, help="row of the truth bench (default 2)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in volts (default $SIGNOFF_VDD)")
    options = parse_folder(parser, argv)
    if options.vdd is None:
        parser.error("no supply: give --vdd or set SIGNOFF_VDD")
    return options


def main(argv=None):
    options = arguments(argv)
    folder = options.dir

    try:
        row = read_row(folder / ROWS_FILE, options.row)
        wave = read_wave(folder / WAVE_FILE, WAVE_HEADER)
        q_v = level_at(wave, row["sample_s"], 1)
        qn_v = level_at(wave, row["sample_s"], 2)
    except ReadingError as error:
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
