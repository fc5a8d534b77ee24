# ----------------------------------------------------------------------------
# test_truth_levels.py  Second reading of the truth bench's waveforms
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "truth_levels.py"
VDD = 1.8
SAMPLE_S = 7.8e-9
ROWS_HEADER = "row sample_s q_want q_n_want q_v q_n_v failed"
WAVE_HEADER = " time              v(q)              v(q_n)"


def write_rows(folder, q_want, qn_want, q_v, qn_v, failed, sample_s=SAMPLE_S):
    lines = [ROWS_HEADER,
             f"1 3.8E-09 0 1 0 {VDD} 0",
             f"2 {sample_s:g} {q_want} {qn_want} {q_v:g} {qn_v:g} {failed}"]
    (folder / "truth_rows.txt").write_text("\n".join(lines) + "\n")


def write_wave(folder, q_v, qn_v, start=0.0, stop=10e-9):
    """Levels that settle at q_v and qn_v from 5 ns on."""
    points = [(start, 0.0, VDD), (5e-9, q_v, qn_v), (stop, q_v, qn_v)]
    lines = [WAVE_HEADER] + [f" {time:.10e}  {q:.10e}  {qn:.10e} " for time, q, qn in points]
    (folder / "truth_wave.txt").write_text("\n".join(lines) + "\n")


def run(folder, *extra):
    command = [sys.executable, str(SCRIPT), "--dir", str(folder), "--vdd", str(VDD), "--row", "2", *extra]
    return subprocess.run(command, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def run_row(folder, q_want, qn_want, q_v, qn_v, deck_failed):
    write_rows(folder, q_want, qn_want, q_v, qn_v, deck_failed)
    write_wave(folder, q_v, qn_v)
    return figures(run(folder))


# ============================================================================
# Levels and verdicts
# ============================================================================

def test_both_high_row_agrees(tmp_path):
    result = run_row(tmp_path, 1, 1, VDD, VDD, 0)
    assert result == {"levels_q_v": VDD, "levels_qn_v": VDD, "levels_failed": 0, "levels_disagree": 0}


@pytest.mark.parametrize("q_want, q_v, qn_v", [(1, VDD, 0.0), (0, 0.0, VDD)])
def test_either_output_order_passes(tmp_path, q_want, q_v, qn_v):
    result = run_row(tmp_path, q_want, 1 - q_want, q_v, qn_v, 0)
    assert result["levels_q_v"] == pytest.approx(q_v, abs=1e-4)
    assert result["levels_qn_v"] == pytest.approx(qn_v, abs=1e-4)
    assert result["levels_failed"] == 0
    assert result["levels_disagree"] == 0


@pytest.mark.parametrize("q_want, level", [(1, 0.9 * VDD - 0.001), (0, 0.1 * VDD + 0.001)])
def test_just_past_limit_fails(tmp_path, q_want, level):
    other = 0.0 if q_want else VDD
    result = run_row(tmp_path, q_want, 1 - q_want, level, other, 1)
    assert result["levels_failed"] == 1
    assert result["levels_disagree"] == 0


@pytest.mark.parametrize("qn_want, level", [(1, 0.9 * VDD - 0.001), (0, 0.1 * VDD + 0.001)])
def test_just_past_limit_on_q_n_fails(tmp_path, qn_want, level):
    other = 0.0 if qn_want else VDD
    result = run_row(tmp_path, 1 - qn_want, qn_want, other, level, 1)
    assert result["levels_failed"] == 1
    assert result["levels_disagree"] == 0


@pytest.mark.parametrize("q_want, level", [(1, 0.9 * VDD + 0.001), (0, 0.1 * VDD - 0.001)])
def test_just_inside_limit_passes(tmp_path, q_want, level):
    other = 0.0 if q_want else VDD
    result = run_row(tmp_path, q_want, 1 - q_want, level, other, 0)
    assert result["levels_failed"] == 0
    assert result["levels_disagree"] == 0


def test_verdict_against_deck_disagrees(tmp_path):
    result = run_row(tmp_path, 1, 0, 0.9 * VDD - 0.001, 0.0, 0)
    assert result["levels_failed"] == 1
    assert result["levels_disagree"] == 1


def test_level_apart_from_deck_disagrees(tmp_path):
    write_rows(tmp_path, 1, 1, VDD - 0.05, VDD, 0)
    write_wave(tmp_path, VDD, VDD)
    result = figures(run(tmp_path))
    assert result["levels_failed"] == 0
    assert result["levels_disagree"] == 1


def test_level_between_points_is_interpolated(tmp_path):
    write_rows(tmp_path, 1, 0, 0.9, 0.9, 1, sample_s=2.5e-9)
    write_wave(tmp_path, VDD, 0.0)
    result = figures(run(tmp_path))
    assert result["levels_q_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["levels_qn_v"] == pytest.approx(0.9, abs=1e-4)
    assert result["levels_disagree"] == 0


# ============================================================================
# Broken input
# ============================================================================

@pytest.mark.parametrize("name", ["truth_wave.txt", "truth_rows.txt"])
def test_spoiled_file_exits(tmp_path, spoil, name):
    write_rows(tmp_path, 1, 1, VDD, VDD, 0)
    write_wave(tmp_path, VDD, VDD)
    message = spoil(tmp_path / name)
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"truth_levels: {message}" in result.stderr


@pytest.mark.parametrize("name, line, where", [
    ("truth_wave.txt", " 1.1e-08  1.8x  1.8\n", "line 5"),
    ("truth_rows.txt", "3 1.18E-08 1 0\n", "line 4"),
], ids=["garbled", "short"])
def test_bad_line_exits(tmp_path, name, line, where):
    write_rows(tmp_path, 1, 1, VDD, VDD, 0)
    write_wave(tmp_path, VDD, VDD)
    path = tmp_path / name
    path.write_text(path.read_text() + line)
    result = run(tmp_path)
    assert result.returncode != 0
    assert where in result.stderr


def test_empty_file_exits(tmp_path):
    write_rows(tmp_path, 1, 1, VDD, VDD, 0)
    (tmp_path / "truth_wave.txt").write_text("")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr


def test_waveform_without_points_exits(tmp_path):
    write_rows(tmp_path, 1, 1, VDD, VDD, 0)
    (tmp_path / "truth_wave.txt").write_text(WAVE_HEADER + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no waveform points" in result.stderr


@pytest.mark.parametrize("start, stop", [(0.0, 5e-9), (8e-9, 10e-9)])
def test_sample_outside_waveform_exits(tmp_path, start, stop):
    write_rows(tmp_path, 1, 1, VDD, VDD, 0)
    points = [(start, VDD, VDD), (stop, VDD, VDD)]
    lines = [WAVE_HEADER] + [f" {time:.10e}  {q:.10e}  {qn:.10e} " for time, q, qn in points]
    (tmp_path / "truth_wave.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "outside the waveform" in result.stderr


@pytest.mark.parametrize("key, value", [("q_want", 2), ("q_n_want", 0.5), ("failed", -1)])
def test_row_flag_other_than_0_or_1_exits(tmp_path, key, value):
    flags = dict({"q_want": 1, "q_n_want": 1, "failed": 0}, **{key: value})
    write_rows(tmp_path, flags["q_want"], flags["q_n_want"], VDD, VDD, flags["failed"])
    write_wave(tmp_path, VDD, VDD)
    result = run(tmp_path)
    assert result.returncode != 0
    assert f"row 2 has {key} {value:g}, expected 0 or 1" in result.stderr


def test_missing_row_exits(tmp_path):
    write_rows(tmp_path, 1, 1, VDD, VDD, 0)
    write_wave(tmp_path, VDD, VDD)
    result = run(tmp_path, "--row", "5")
    assert result.returncode != 0
    assert "no row 5" in result.stderr
