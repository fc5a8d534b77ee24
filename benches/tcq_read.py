# ----------------------------------------------------------------------------
# tcq_read.py  Second reading of the clock-to-Q delays
# ----------------------------------------------------------------------------

import math
import sys

from waveform import ReadingError, crossings, folder_parser, parse_folder, read_figures, read_wave

WAVE_FILE = "tcq_wave.txt"
MEAS_FILE = "tcq_meas.txt"
WAVE_HEADER = ["time", "v(clk)", "v(q)", "v(kit_q)", "v(vpwr)"]
MEAS_HEADER = ["q_rise_ps", "q_fall_ps", "kit_q_rise_ps", "kit_q_fall_ps"]

CLK, VPWR = 1, 4
OUTPUTS = {"q": 2, "kit_q": 3}


# ============================================================================
# Files
# ============================================================================

def read_deck(path):
    """The four delays that the deck measured, in picoseconds."""
    figures = read_figures(path, MEAS_HEADER)
    for name, value in figures.items():
        if not 0 < value < math.inf:
            raise ReadingError(f"{path}: {name} is {value:g}, expected a positive delay")
    return figures


# ============================================================================
# Delays
# ============================================================================

def first_after(wave, column, threshold, direction, start, name):
    times = [time for time in crossings(wave, column, threshold, direction) if time >= start]
    if not times:
        raise ReadingError(f"{name} does not {direction} through {threshold:g} V after {start:g} s")
    return times[0]


def read_delays(wave):
    """Clock-to-Q delays in picoseconds, from CLK at half the supply to Q at half."""
    supply = wave[0][VPWR]
    if not supply > 0:
        raise ReadingError(f"supply is {supply:g} V, expected a positive level")
    half = supply / 2

    clk_rises = crossings(wave, CLK, half, "rise")
    if len(clk_rises) < 2:
        raise ReadingError(f"CLK rises {len(clk_rises)} times through {half:g} V, expected at least 2")

    delays = {}
    for name, column in OUTPUTS.items():
        rise = first_after(wave, column, half, "rise", clk_rises[0], name.upper())
        fall = first_after(wave, column, half, "fall", clk_rises[1], name.upper())
        delays[f"{name}_rise_ps"] = (rise - clk_rises[0]) * 1e12
        delays[f"{name}_fall_ps"] = (fall - clk_rises[1]) * 1e12
    return delays


def reading_error_pct(read, deck):
    """Largest difference between the two readings, in percent of the deck figure."""
    return max(abs(read[name] - deck[name]) / deck[name] * 100 for name in MEAS_HEADER)


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    options = parse_folder(folder_parser("Clock-to-Q delays read again from the written waveform"), argv)
    folder = options.dir

    try:
        deck = read_deck(folder / MEAS_FILE)
        read = read_delays(read_wave(folder / WAVE_FILE, WAVE_HEADER))
    except ReadingError as error:
        sys.exit(f"tcq_read: {error}")

    for name in MEAS_HEADER:
        print(f"read_{name} = {read[name]:.2f}")
    print(f"reading_error_pct = {reading_error_pct(read, deck):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
