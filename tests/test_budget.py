# ----------------------------------------------------------------------------
# test_budget.py  Projection of the whole library's CI time
# ----------------------------------------------------------------------------

import json

import pytest

from poise.study.budget import (BudgetError, char_factor, flop_counts, project, read_checks,
                                read_stages)

LOG = """stage install                      9 s
stage venv                        52 s
stage build                       33 s
stage characterise               600 s
stage constraint_check            60 s
stage flow_synth                   5 s
stage flow_route                 100 s
stage block_checks                20 s
stage pytest                     130 s
stage datasheets                  20 s
stage signoff_pomx_core          650 s
stage total                     1680 s
on 2 cores
"""

CHECKS = {"lock": 1, "drc": 10, "abutment": 40, "lvs": 2, "pex": 2, "lef": 5, "original": 3,
          "routed": 26, "logic": 47, "liberty": 3, "arcs": 55, "spec": 140, "rebuilt": 4,
          "goals": 0, "faults": 277}
CHAR = {"pomx_inv_2": (20.0, 0.0), "pomx_buf_16": (24.0, 0.0), "pomx_dfbbp_1": (160.0, 900.0)}


def test_stages_and_flow_sum(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    stages, cores = read_stages(log)
    assert cores == 2 and stages["block"] == 105 and stages["characterise"] == 600
    log.write_text(LOG.replace("stage block_checks", "stage block                    110 s\n"
                               "stage block_checks"))
    assert read_stages(log)[0]["block"] == 110


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("stage pytest                     130 s\n", ""), "no stage pytest"),
    (lambda text: text.replace("stage venv                        52 s",
                               "stage venv fifty s"), "garbled"),
    (lambda text: text.replace("on 2 cores\n", ""), "no core count"),
])
def test_broken_log_fails(tmp_path, change, message):
    log = tmp_path / "ci.log"
    log.write_text(change(LOG))
    with pytest.raises(BudgetError, match=message):
        read_stages(log)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"drc": {"status": "pass"}}}))
    with pytest.raises(BudgetError, match="not a signoff report"):
        read_checks(report)


def test_one_asynchronous_input_needs_fewer_runs():
    both, one = flop_counts(True, True), flop_counts(True, False)
    # 30 clock and pin runs, and eight side states a pin at five points
    assert both == (30 + 2 * 8 * 5, 2 * 20, 8 * 9 + 4)
    # four side states of SET_B alone, six tables of nine and three pulses
    assert one == (30 + 4 * 5, 20, 6 * 9 + 3)


def test_projection_sums_its_rows(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    stages, _ = read_stages(log)
    rows = project(stages, CHECKS, {"margins": 100.0, "divide": 300.0}, CHAR)
    by_name = {row[0]: row for row in rows}
    assert by_name["total"][2] == pytest.approx(sum(row[2] for row in rows[:-1]))
    assert by_name["build"][2] == 33 * 6
    # pomx_extra: no faults, and margins a quarter of the spec time for five flops
    extra = by_name["signoff_pomx_extra"][2]
    assert extra == pytest.approx(1 + (10 + 2 + 2 + 5 + 3 + 4 + 3) * 9 / 5 + 40 * 171 / 25
                                  + 26 + (47 + 55) * 5 + 140 * 0.25 * 5)
    assert by_name["characterise"][2] == pytest.approx(600 * char_factor(CHAR))


def test_check_without_a_projection_fails(tmp_path):
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    stages, _ = read_stages(log)
    with pytest.raises(BudgetError, match="no projection for the check timing"):
        project(stages, {**CHECKS, "timing": 5}, {"margins": 1.0}, CHAR)
    with pytest.raises(BudgetError, match="no check arcs"):
        project(stages, {key: value for key, value in CHECKS.items() if key != "arcs"},
                {"margins": 1.0}, CHAR)
