# ----------------------------------------------------------------------------
# test_char_report.py  Report of a characterisation run
# ----------------------------------------------------------------------------

import json

import pytest

from poise.characterise.report import ReportError, deck_tries, render, run_figures

SIDE = {"related": "SET_B", "output": "Q", "edge": "rise", "group": "SET_B", "chosen": 1,
        "side": "CLK&!D&RESET_B&bit=0", "tied": [1], "rule": "the greatest sum",
        "states": [{"state": 0, "side": "!CLK&!D&RESET_B&bit=0", "sum_ns": 1.0,
                    "subset_ns": [0.2, 0.3, 0.2, 0.3], "second_ns": 0.25},
                   {"state": 1, "side": "CLK&!D&RESET_B&bit=0", "sum_ns": 1.2,
                    "subset_ns": [0.25, 0.35, 0.25, 0.35], "second_ns": 0.3}],
        "second": {"point": [2, 2], "chosen_ns": 0.3, "slowest": 1, "slowest_ns": 0.3,
                   "spread_ns": 0.05}}

LOG = """poise reference setup_rise.c0.r0 6.3e-10
poise try setup_rise.c0.r0 0 -250 6.5e-10 1.8 0 0
poise try setup_rise.c0.r0 1 750 6.5e-10 1.8 0 1
poise result setup_rise.c0.r0 244 245 2
poise end 1
"""


def write_run(folder, sides=True, log=LOG):
    result = {"cell": "pomx_dfbbp_1", "corner": {"name": "tt"}, "runs": 190, "decks": 6,
              "seconds": 80.0, "searches": 1, "search_seconds": 30.0}
    if sides:
        result["sides"] = [SIDE]
    (folder / "pomx_dfbbp_1.tt.json").write_text(json.dumps(result))
    if log is not None:
        deck = folder / "runs" / "tt" / "pomx_dfbbp_1.setup_rise"
        deck.mkdir(parents=True)
        (deck / "deck.log").write_text(log)


def test_run_counts_tries_and_references(tmp_path):
    write_run(tmp_path)
    rows = run_figures(tmp_path, ["pomx_dfbbp_1"], ["tt"])
    assert (rows[0]["tries"], rows[0]["references"], rows[0]["transients"]) == (2, 1, 190)


def test_report_names_the_chosen_state_and_the_spread(tmp_path):
    write_run(tmp_path)
    text = render(run_figures(tmp_path, ["pomx_dfbbp_1"], ["tt"]), "make char at abc1234")
    row = next(line for line in text.splitlines() if "SET_B to Q rise" in line)
    assert "CLK&!D&RESET_B&bit=0" in row and "the greatest sum" in row
    assert row.split()[-1] == "50.0"
    assert "from make char at abc1234" in text


def test_missing_result_fails(tmp_path):
    with pytest.raises(ReportError, match="no characterisation result"):
        run_figures(tmp_path, ["pomx_dfbbp_1"], ["tt"])


def test_searches_without_a_deck_log_fail(tmp_path):
    write_run(tmp_path, log=None)
    with pytest.raises(ReportError, match="no constraint deck log"):
        run_figures(tmp_path, ["pomx_dfbbp_1"], ["tt"])


def test_deck_log_without_its_end_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text(LOG.replace("poise end 1\n", ""))
    with pytest.raises(ReportError, match="did not reach its end"):
        deck_tries(log)


def test_garbled_result_fails(tmp_path):
    (tmp_path / "pomx_dfbbp_1.tt.json").write_text("{runs: 190")
    with pytest.raises(ReportError, match="not JSON"):
        run_figures(tmp_path, ["pomx_dfbbp_1"], ["tt"])
