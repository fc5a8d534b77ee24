# ----------------------------------------------------------------------------
# test_waveform.py  Figures and crossings read from bench outputs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from waveform import ReadingError, crossings, read_figures  # noqa: E402

# pulse from 0 to 1.8 V and back, both edges between points
PULSE = [
    [0.0, 0.0],
    [1.0, 0.0],
    [2.0, 1.2],
    [3.0, 1.8],
    [4.0, 1.8],
    [5.0, 0.6],
    [6.0, 0.0],
]


def test_rise_and_fall_kept_apart():
    assert crossings(PULSE, 1, 0.9, "rise") == [pytest.approx(1.75)]
    assert crossings(PULSE, 1, 0.9, "fall") == [pytest.approx(4.75)]


def test_crossing_between_points_is_interpolated():
    assert crossings(PULSE, 1, 1.5, "rise") == [pytest.approx(2.5)]
    assert crossings(PULSE, 1, 0.3, "fall") == [pytest.approx(5.5)]


def test_crossings_in_order():
    wave = PULSE + [[7.0, 1.8], [8.0, 0.0]]
    assert crossings(wave, 1, 0.9, "rise") == [pytest.approx(1.75), pytest.approx(6.5)]
    assert crossings(wave, 1, 0.9, "fall") == [pytest.approx(4.75), pytest.approx(7.5)]


def test_point_on_threshold_counts_once():
    wave = [[0.0, 0.0], [1.0, 0.9], [2.0, 1.8]]
    assert crossings(wave, 1, 0.9, "rise") == [pytest.approx(1.0)]
    assert crossings(wave, 1, 0.9, "fall") == []


@pytest.mark.parametrize("threshold", [2.0, -0.1])
def test_threshold_never_reached_gives_none(threshold):
    assert crossings(PULSE, 1, threshold, "rise") == []
    assert crossings(PULSE, 1, threshold, "fall") == []


def test_unknown_direction_raises():
    with pytest.raises(ReadingError, match="direction"):
        crossings(PULSE, 1, 0.9, "up")


def test_figures_read_by_name(tmp_path):
    path = tmp_path / "meas.txt"
    path.write_text("start_s period_s\n1E-09 2E-09\n")
    assert read_figures(path, ["start_s", "period_s"]) == {"start_s": 1e-9, "period_s": 2e-9}


@pytest.mark.parametrize("lines", [0, 2])
def test_other_than_one_line_of_figures_raises(tmp_path, lines):
    path = tmp_path / "meas.txt"
    path.write_text("start_s period_s\n" + "1E-09 2E-09\n" * lines)
    with pytest.raises(ReadingError, match=f"{lines} lines of figures, expected 1"):
        read_figures(path, ["start_s", "period_s"])
