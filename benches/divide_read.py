# ----------------------------------------------------------------------------
# divide_read.py  Second count of the dividing cycles
# ----------------------------------------------------------------------------

import math
import sys

from waveform import DIRECTIONS, ReadingError, crossings, folder_parser, parse_folder, read_figures, read_wave

WAVE_FILE = "divide_wave.txt"
MEAS_FILE = "divide_meas.txt"
WAVE_HEADER = ["time", "v(clk)", "v(q)", "v(q_n)", "v(vpwr)"]
MEAS_HEADER = ["start_s", "period_s", "cycles", "cycles_failed"]

CLK, Q, Q_N, VPWR = 1, 2, 3, 4

# Refuse a run of no cycles, because it would agree with any waveform.
LEAST_COUNT = {"cycles": 1, "cycles_failed": 0}


# ============================================================================
# Files
# ============================================================================

def read_deck(path):
    """Start, period and cycle counts of the bench run."""
    figures = read_figures(path, MEAS_HEADER)

    if not 0 < figures["period_s"] < math.inf:
        raise ReadingError(f"{path}: period_s is {figures['period_s']:g}, expected a positive period")
    for name, least in LEAST_COUNT.items():
        value = figures[name]
        if not (value.is_integer() and value >= least):
            raise ReadingError(f"{path}: {name} is {value:g}, expected a whole number of at least {least}")
        figures[name] = int(value)
    if figures["cycles_failed"] > figures["cycles"]:
        raise ReadingError(f"{path}: cycles_failed is {figures['cycles_failed']}, "
                           f"more than the {figures['cycles']} cycles")
    return figures


# ============================================================================
# Cycles
# ============================================================================

def ways_between(edges, begin, end):
    """Directions of the crossings from begin up to end, in order."""
    inside = [(time, way) for way, times in edges.items() for time in times if begin <= time < end]
    return [way for _, way in sorted(inside)]


def read_divided(wave, start, cycles):
    """Cycles in which Q and Q_N each cross half the supply once, the right way."""
    supply = wave[0][VPWR]
    if not supply > 0:
        raise ReadingError(f"supply is {supply:g} V, expected a positive level")
    half = supply / 2

    clk_rises = [time for time in crossings(wave, CLK, half, "rise") if time >= start]
    if len(clk_rises) != cycles:
        raise ReadingError(f"CLK rises {len(clk_rises)} times through {half:g} V from {start:g} s, "
                           f"expected {cycles}")
    bounds = clk_rises + [math.inf]
    q = {way: crossings(wave, Q, half, way) for way in DIRECTIONS}
    q_n = {way: crossings(wave, Q_N, half, way) for way in DIRECTIONS}

    divided = 0
    for cycle in range(1, cycles + 1):
        begin, end = bounds[cycle - 1], bounds[cycle]
        q_way, q_n_way = ("rise", "fall") if cycle % 2 else ("fall", "rise")
        if ways_between(q, begin, end) == [q_way] and ways_between(q_n, begin, end) == [q_n_way]:
            divided += 1
    return divided


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    options = parse_folder(folder_parser("Dividing cycles counted again from the written waveform"), argv)
    folder = options.dir

    try:
        deck = read_deck(folder / MEAS_FILE)
        wave = read_wave(folder / WAVE_FILE, WAVE_HEADER)
        divided = read_divided(wave, deck["start_s"], deck["cycles"])
    except ReadingError as error:
        sys.exit(f"divide_read: {error}")

    deck_divided = deck["cycles"] - deck["cycles_failed"]
    print(f"read_cycles_divided = {divided}")
    print(f"cycles_disagree = {abs(deck_divided - divided)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
