# ----------------------------------------------------------------------------
# test_divide_read.py  Second count of the dividing cycles
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

from waveform import level_at  # noqa: E402

SCRIPT = BENCHES / "divide_read.py"
VDD = 1.8
HALF = VDD / 2
START_S = 1e-9
PERIOD_S = 2e-9
CYCLES = 16
RAMP_S = 100e-12
TCQ_S = 300e-12
STOP_S = START_S + CYCLES * PERIOD_S + 0.1e-9
CLK_RISES = [START_S + RAMP_S + cycle * PERIOD_S for cycle in range(CYCLES)]
Q_EDGES = [(rise + TCQ_S, VDD * (cycle % 2)) for cycle, rise in enumerate(CLK_RISES, 1)]
QN_EDGES = [(time, VDD - level) for time, level in Q_EDGES]
DECK = ("1E-09", "2E-09", "16", "0")
WAVE_HEADER = " time              v(clk)            v(q)              v(q_n)            v(vpwr)          "
MEAS_HEADER = "start_s period_s cycles cycles_failed"


# ============================================================================
# Synthetic run folder
# ============================================================================

def corners(first, edges):
    """Corners of a level that moves to each (time, level) on a ramp centered on the time."""
    points = [[0.0, first]]
    for time, level in sorted(edges):
        points += [[time - RAMP_S / 2, points[-1][1]], [time + RAMP_S / 2, level]]
    return points + [[STOP_S, points[-1][1]]]


def write_wave(folder, q=Q_EDGES, q_n=QN_EDGES, q_first=0.0, vpwr=VDD):
    """Points at the corners of every signal alone, so the spacing is uneven."""
    clk = [(rise, VDD) for rise in CLK_RISES] + [(rise + PERIOD_S / 2, 0.0) for rise in CLK_RISES]
    signals = [corners(0.0, clk), corners(q_first, q), corners(VDD - q_first, q_n)]
    lines = [WAVE_HEADER]
    for time in sorted({time for signal in signals for time, _ in signal}):
        values = [time] + [level_at(signal, time, 1) for signal in signals] + [vpwr]
        lines.append(" " + "  ".join(f"{value:.10e}" for value in values) + " ")
    (folder / "divide_wave.txt").write_text("\n".join(lines) + "\n")


def write_meas(folder, figures=DECK, lines=1):
    (folder / "divide_meas.txt").write_text(MEAS_HEADER + "\n" + (" ".join(figures) + "\n") * lines)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: int(value) for name, value in pairs}


def read(folder, deck_failed="0", **wave):
    write_wave(folder, **wave)
    write_meas(folder, DECK[:3] + (deck_failed,))
    return figures(run(folder))


def fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def q_pulse(cycle, delay_s, level):
    """Q moves to a level and back to its own, a delay after the cycle's CLK rise."""
    time = CLK_RISES[cycle - 1] + delay_s
    return sorted(Q_EDGES + [(time, level), (time + RAMP_S, VDD * (cycle % 2))])


# ============================================================================
# Counts
# ============================================================================

def test_clean_divider_reads_every_cycle(tmp_path):
    assert read(tmp_path) == {"read_cycles_divided": 16, "cycles_disagree": 0}


def test_missed_toggle_agrees_with_deck(tmp_path):
    assert read(tmp_path, "1", q=Q_EDGES[:-1]) == {"read_cycles_divided": 15, "cycles_disagree": 0}


@pytest.mark.parametrize("deck_failed, q, divided", [
    ("0", Q_EDGES[:-1], 15),
    ("1", Q_EDGES, 16),
], ids=["deck_clean", "wave_clean"])
def test_counts_apart_disagree(tmp_path, deck_failed, q, divided):
    assert read(tmp_path, deck_failed, q=q) == {"read_cycles_divided": divided, "cycles_disagree": 1}


@pytest.mark.parametrize("q", [
    Q_EDGES[:-1] + [(Q_EDGES[-1][0], 0.0), (Q_EDGES[-1][0] + 3 * RAMP_S, VDD)],
    q_pulse(5, 3 * TCQ_S, 0.0),
], ids=["crosses_twice", "crosses_three_times"])
def test_glitch_does_not_divide(tmp_path, q):
    assert read(tmp_path, q=q)["read_cycles_divided"] == 15


def test_wrong_direction_does_not_divide(tmp_path):
    swapped = [(time, VDD - level) for time, level in Q_EDGES]
    assert read(tmp_path, q=swapped, q_n=Q_EDGES, q_first=VDD)["read_cycles_divided"] == 0


def test_qn_that_holds_does_not_divide(tmp_path):
    assert read(tmp_path, q_n=QN_EDGES[:-1])["read_cycles_divided"] == 15


@pytest.mark.parametrize("offset_v, divided", [(-0.001, 16), (0.001, 15)], ids=["under", "over"])
def test_q_pulse_near_half_supply(tmp_path, offset_v, divided):
    q = q_pulse(2, 2 * TCQ_S, HALF + offset_v)
    assert read(tmp_path, q=q)["read_cycles_divided"] == divided


def test_deck_failing_every_cycle_is_read(tmp_path):
    assert read(tmp_path, "16") == {"read_cycles_divided": 16, "cycles_disagree": 16}


def test_clk_rise_just_after_start_is_counted(tmp_path):
    write_wave(tmp_path)
    write_meas(tmp_path, (f"{CLK_RISES[0] - 1e-12!r}",) + DECK[1:])
    assert figures(run(tmp_path))["read_cycles_divided"] == 16


# ============================================================================
# Broken input
# ============================================================================

def test_clk_rise_just_before_start_fails(tmp_path):
    write_wave(tmp_path)
    write_meas(tmp_path, (f"{CLK_RISES[0] + 1e-12!r}",) + DECK[1:])
    fails(run(tmp_path), "CLK rises 15 times")


@pytest.mark.parametrize("cycles", ["15", "17"])
def test_other_clk_count_fails(tmp_path, cycles):
    write_wave(tmp_path)
    write_meas(tmp_path, DECK[:2] + (cycles, "0"))
    fails(run(tmp_path), f"CLK rises 16 times through 0.9 V from 1e-09 s, expected {cycles}")


@pytest.mark.parametrize("name", ["divide_wave.txt", "divide_meas.txt"])
def test_spoiled_file_fails(tmp_path, spoil, name):
    write_wave(tmp_path)
    write_meas(tmp_path)
    message = spoil(tmp_path / name)
    fails(run(tmp_path), f"divide_read: {message}")


@pytest.mark.parametrize("lines", [0, 2])
def test_other_than_one_line_of_figures_fails(tmp_path, lines):
    write_wave(tmp_path)
    write_meas(tmp_path, lines=lines)
    fails(run(tmp_path), f"{lines} lines of figures, expected 1")


@pytest.mark.parametrize("position, value, message", [
    (2, "16.5", "cycles is 16.5"),
    (2, "-16", "cycles is -16"),
    (2, "0", "cycles is 0"),
    (2, "nan", "cycles is nan"),
    (3, "0.5", "cycles_failed is 0.5"),
    (3, "-1", "cycles_failed is -1"),
    (3, "17", "cycles_failed is 17, more than the 16 cycles"),
    (1, "0", "period_s is 0"),
    (1, "-2E-09", "period_s is -2e-09"),
    (1, "nan", "period_s is nan"),
])
def test_bad_deck_figure_fails(tmp_path, position, value, message):
    deck = list(DECK)
    deck[position] = value
    write_wave(tmp_path)
    write_meas(tmp_path, deck)
    fails(run(tmp_path), message)


def test_spoiled_waveform_fails(tmp_path, spoil_wave):
    write_wave(tmp_path)
    write_meas(tmp_path)
    message = spoil_wave(tmp_path / "divide_wave.txt")
    fails(run(tmp_path), message)


def test_zero_supply_fails(tmp_path):
    write_wave(tmp_path, vpwr=0.0)
    write_meas(tmp_path)
    fails(run(tmp_path), "supply is 0 V")
