# ----------------------------------------------------------------------------
# test_tcq_read.py  Second reading of the clock-to-Q delays
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "tcq_read.py"
VDD = 1.8
RAMP_S = 100e-12
STEP_S = 37e-12
STOP_S = 9e-9
CLK_RISES = (3e-9, 7e-9)
CLK_FALLS = (5e-9,)
DELAYS = {"q_rise_ps": 868.459, "q_fall_ps": 794.768, "kit_q_rise_ps": 891.672, "kit_q_fall_ps": 601.752}
WAVE_HEADER = " time              v(clk)            v(q)              v(kit_q)          v(vpwr)          "
MEAS_HEADER = "q_rise_ps q_fall_ps kit_q_rise_ps kit_q_fall_ps"


# ============================================================================
# Synthetic run folder
# ============================================================================

def ramp(time, crossing):
    """Share of a rising 100 ps ramp centered on its crossing."""
    return min(1.0, max(0.0, (time - crossing) / RAMP_S + 0.5))


def level(time, rises, falls):
    return VDD * (sum(ramp(time, at) for at in rises) - sum(ramp(time, at) for at in falls))


def output(rise_ps, fall_ps):
    """Edges of a Q that rises after the first CLK rise and falls after the second."""
    if rise_ps is None:
        return (), ()
    falls = () if fall_ps is None else (CLK_RISES[1] + fall_ps * 1e-12,)
    return (CLK_RISES[0] + rise_ps * 1e-12,), falls


def write_wave(folder, delays=DELAYS, clk=(CLK_RISES, CLK_FALLS), vpwr=VDD):
    """Points every 37 ps, so the crossings fall between points."""
    q = output(delays["q_rise_ps"], delays["q_fall_ps"])
    kit_q = output(delays["kit_q_rise_ps"], delays["kit_q_fall_ps"])
    lines = [WAVE_HEADER]
    for index in range(int(STOP_S / STEP_S) + 1):
        time = index * STEP_S
        values = [time, level(time, *clk), level(time, *q), level(time, *kit_q), vpwr]
        lines.append(" " + "  ".join(f"{value:.10e}" for value in values) + " ")
    (folder / "tcq_wave.txt").write_text("\n".join(lines) + "\n")


def write_meas(folder, figures=DELAYS.values()):
    (folder / "tcq_meas.txt").write_text(MEAS_HEADER + "\n" + " ".join(f"{value}" for value in figures) + "\n")


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ============================================================================
# Readings
# ============================================================================

def test_delays_read_right(tmp_path):
    write_wave(tmp_path)
    write_meas(tmp_path)
    result = figures(run(tmp_path))
    for name, value in DELAYS.items():
        assert result[f"read_{name}"] == pytest.approx(value, abs=0.01)
    assert result["reading_error_pct"] == 0


def test_threshold_follows_supply_column(tmp_path):
    write_wave(tmp_path, vpwr=1.6)
    write_meas(tmp_path)
    result = figures(run(tmp_path))
    shift_ps = 2 * (0.5 - 0.8 / VDD) * RAMP_S * 1e12
    assert result["read_q_rise_ps"] == pytest.approx(DELAYS["q_rise_ps"], abs=0.01)
    assert result["read_q_fall_ps"] == pytest.approx(DELAYS["q_fall_ps"] + shift_ps, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1], ids=["read_above", "read_below"])
@pytest.mark.parametrize("position", range(4))
def test_reading_error_is_the_largest(tmp_path, position, sign):
    errors_pct = [1.0, -2.0, 3.0]
    errors_pct.insert(position, sign * 5.0)
    deck = [value / (1 + error / 100) for value, error in zip(DELAYS.values(), errors_pct)]
    write_wave(tmp_path)
    write_meas(tmp_path, deck)
    result = figures(run(tmp_path))
    assert result["reading_error_pct"] == pytest.approx(5.0, abs=0.001)


@pytest.mark.parametrize("name", ["q_rise_ps", "q_fall_ps"])
def test_q_just_after_clk_is_read(tmp_path, name):
    write_wave(tmp_path, dict(DELAYS, **{name: 10.0}))
    write_meas(tmp_path)
    assert figures(run(tmp_path))[f"read_{name}"] == pytest.approx(10.0, abs=0.01)


# ============================================================================
# Broken input
# ============================================================================

@pytest.mark.parametrize("name", ["tcq_wave.txt", "tcq_meas.txt"])
def test_spoiled_file_fails(tmp_path, spoil, name):
    write_wave(tmp_path)
    write_meas(tmp_path)
    message = spoil(tmp_path / name)
    fails(run(tmp_path), f"tcq_read: {message}")


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
@pytest.mark.parametrize("position", [0, 3])
def test_non_positive_deck_figure_fails(tmp_path, value, position):
    deck = list(DELAYS.values())
    deck[position] = value
    write_wave(tmp_path)
    write_meas(tmp_path, deck)
    fails(run(tmp_path), f"{list(DELAYS)[position]} is")


@pytest.mark.parametrize("text, message", [
    (MEAS_HEADER + "\n868.459 794.768 891.672\n", "3 fields, expected 4"),
    (MEAS_HEADER + "\n", "0 lines of figures"),
    ("", "empty file"),
], ids=["short", "no_figures", "empty"])
def test_missing_deck_figure_fails(tmp_path, text, message):
    write_wave(tmp_path)
    (tmp_path / "tcq_meas.txt").write_text(text)
    fails(run(tmp_path), message)


@pytest.mark.parametrize("rises, count", [((3e-9,), 1), ((), 0)])
def test_fewer_than_two_clk_rises_fails(tmp_path, rises, count):
    write_wave(tmp_path, clk=(rises, CLK_FALLS[:len(rises)]))
    write_meas(tmp_path)
    fails(run(tmp_path), f"CLK rises {count} times")


@pytest.mark.parametrize("name, message", [
    ("q_rise_ps", "Q does not rise"),
    ("q_fall_ps", "Q does not fall"),
    ("kit_q_rise_ps", "KIT_Q does not rise"),
    ("kit_q_fall_ps", "KIT_Q does not fall"),
])
def test_q_that_never_switches_fails(tmp_path, name, message):
    write_wave(tmp_path, dict(DELAYS, **{name: None}))
    write_meas(tmp_path)
    fails(run(tmp_path), message)


@pytest.mark.parametrize("name, message", [("q_rise_ps", "Q does not rise"), ("q_fall_ps", "Q does not fall")])
def test_q_just_before_clk_fails(tmp_path, name, message):
    write_wave(tmp_path, dict(DELAYS, **{name: -10.0}))
    write_meas(tmp_path)
    fails(run(tmp_path), message)


def test_spoiled_waveform_fails(tmp_path, spoil_wave):
    write_wave(tmp_path)
    write_meas(tmp_path)
    message = spoil_wave(tmp_path / "tcq_wave.txt")
    fails(run(tmp_path), message)


def test_zero_supply_fails(tmp_path):
    write_wave(tmp_path, vpwr=0.0)
    write_meas(tmp_path)
    fails(run(tmp_path), "supply is 0 V")
