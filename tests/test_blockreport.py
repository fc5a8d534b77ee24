# ----------------------------------------------------------------------------
# test_blockreport.py  Readers of the routed block's figures
# ----------------------------------------------------------------------------

import json
import re
from pathlib import Path

import pytest

from poise.blockreport import (ReportError, agreement, check_required, flow_metrics, lef_sizes,
                               parse_sta, placement, sdc_budget, stage_times, worst)

CASES = Path(__file__).parent / "cases" / "block"
CORNERS = ["tt", "ss"]

LEF = """\
SITE pomx_tall
  SIZE 0.460 BY 5.440 ;
END pomx_tall
MACRO pomx_inv_2
  SIZE 1.840 BY 5.440 ;
END pomx_inv_2
MACRO pomx_fill_1
  SIZE 0.460 BY 5.440 ;
END pomx_fill_1
"""

DEF = """\
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 pomx_tall 2300 5440 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 pomx_tall 2300 10880 FS DO 10 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - out00 pomx_inv_2 + PLACED ( 2300 5440 ) N ;
    - out01 pomx_inv_2 + PLACED ( 4140 5440 ) N ;
    - FILLER_0_0 pomx_fill_1 + SOURCE DIST + PLACED ( 6000 5440 ) N ;
END COMPONENTS
"""

TABLE = """\
poise table {corner} {check}
max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
{rows}
"""


def sta_text(slacks, registers="No paths found."):
    parts = []
    for corner in CORNERS:
        for check in ("setup", "hold"):
            rows = "\n".join(f"{name} (output)                          3.100    0.981    "
                             f"{slack:.3f} ({'MET' if slack >= 0 else 'VIOLATED'})"
                             for name, slack in slacks.items())
            parts.append(TABLE.format(corner=corner, check=check, rows=rows))
        parts.append(f"poise registers {corner}\n{registers}\n")
    return "".join(parts) + "poise end\n"


# ============================================================================
# OpenSTA output
# ============================================================================

def test_recorded_run():
    slacks, registers = parse_sta((CASES / "sta_counter16_core.txt").read_text(), CORNERS)
    assert worst(slacks["ss", "setup"]) == ("Q[15]", 1.612)
    assert worst(slacks["tt", "hold"]) == ("Q[1]", 1.529)
    assert worst(slacks["tt", "setup"])[1] > worst(slacks["ss", "setup"])[1]
    assert len(slacks["tt", "setup"]) == 16
    assert registers == {"tt": False, "ss": False}


@pytest.mark.parametrize("order", [["Q[0]", "Q[1]"], ["Q[1]", "Q[0]"]])
def test_worst_is_the_least_in_either_order(order):
    values = {"Q[0]": 0.250, "Q[1]": -0.125}
    slacks, _ = parse_sta(sta_text({name: values[name] for name in order}), CORNERS)
    assert worst(slacks["ss", "setup"]) == ("Q[1]", -0.125)


SDC = """create_clock -name clk -period 4.0000 [get_ports {CLK}]
set_clock_uncertainty 0.1000 clk
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {Q[0]}]
set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay [get_ports {Q[1]}]
"""


def test_recorded_required_times_match_the_sdc():
    required = {}
    parse_sta((CASES / "sta_counter16_core.txt").read_text(), CORNERS, required)
    assert required["ss", "setup"]["Q[15]"] == 3.1
    assert required["tt", "hold"]["Q[1]"] == -0.7
    check_required(required, sdc_budget(SDC))


@pytest.mark.parametrize("check, value, message", [
    ("setup", 3.102, "Q[0] is required at 3.102 ns, the SDC gives 3.100 ns"),
    ("hold", -0.9, "Q[0] is required at -0.900 ns, the SDC gives -0.700 ns"),
    ("setup", -0.7, "setup at ss"),
    ("hold", 3.1, "hold at ss"),
])
def test_required_time_off_the_sdc_fails(check, value, message):
    required = {("ss", "setup"): {"Q[0]": 3.1}, ("ss", "hold"): {"Q[0]": -0.7}}
    required["ss", check]["Q[0]"] = value
    with pytest.raises(ReportError, match=re.escape(message)):
        check_required(required, sdc_budget(SDC))


def test_sdc_with_two_output_delays_fails():
    with pytest.raises(ReportError, match="2 values of the output"):
        sdc_budget(SDC.replace("set_output_delay 0.8000 -clock [get_clocks {clk}] -add_delay "
                               "[get_ports {Q[1]}]", "set_output_delay 0.7000 -clock clk Q[1]"))
    with pytest.raises(ReportError, match="0 values of the period"):
        sdc_budget(SDC.replace("create_clock", "create_generated_clock"))


def test_timed_registers_are_read():
    text = sta_text({"Q[0]": 1.0}, "Startpoint: stage00\nEndpoint: stage01/D\n  0.5 slack (MET)")
    _, registers = parse_sta(text, CORNERS)
    assert registers == {"tt": True, "ss": True}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("poise end\n", ""), "did not reach its end"),
    (lambda text: text.replace("poise table ss hold", "poise table ss hld"), "no hold table at ss"),
    (lambda text: text.replace("2.000 (MET)", "2.000 (MET"), "unread line"),
    (lambda text: text.replace("2.000 (MET)", "2.000 (VIOLATED)"), "marked VIOLATED"),
    (lambda text: text.replace("No paths found.", "No path"), "register section at tt unread"),
    (lambda text: "Error 562: report_checks failed\n" + text, "Error 562"),
    (lambda text: text + "poise table tt setup\n", "a second section"),
])
def test_garbled_output_fails(change, message):
    with pytest.raises(ReportError, match=message):
        parse_sta(change(sta_text({"Q[0]": 2.0})), CORNERS)


def test_table_without_endpoints_fails():
    with pytest.raises(ReportError, match="no endpoint"):
        parse_sta(sta_text({}), CORNERS)


# ============================================================================
# Placement
# ============================================================================

def test_placement_counts_and_core():
    counts, areas, core = placement(DEF, lef_sizes(LEF, "MACRO"), lef_sizes(LEF, "SITE"))
    assert counts == {"pomx_inv_2": 2, "pomx_fill_1": 1}
    assert areas["pomx_inv_2"] == pytest.approx(2 * 1.84 * 5.44)
    assert core == pytest.approx(2 * 10 * 0.46 * 5.44)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("COMPONENTS 3 ;", "COMPONENTS 4 ;"), "4 declared"),
    (lambda text: text.replace("pomx_fill_1 +", "pomx_fill_4 +"), "no LEF size of pomx_fill_4"),
    (lambda text: text.replace("pomx_tall 2300 10880", "unithd 2300 10880"), "site unithd"),
    (lambda text: text.replace("ROW ", "RW "), "ROW missing"),
])
def test_garbled_placement_fails(change, message):
    with pytest.raises(ReportError, match=message):
        placement(change(DEF), lef_sizes(LEF, "MACRO"), lef_sizes(LEF, "SITE"))


def test_lef_without_size_fails():
    with pytest.raises(ReportError, match="pomx_inv_2 has no SIZE"):
        lef_sizes("MACRO pomx_inv_2\n  CLASS CORE ;\nEND pomx_inv_2\n", "MACRO")


# ============================================================================
# Flow figures
# ============================================================================

STAGES = "cores 2 of 8\n" + "".join(f"stage flow_{stage:<20} {seconds:5d} s\n" for stage, seconds in
                                    [("synth", 7), ("floorplan", 12), ("place", 13), ("cts", 7),
                                     ("route", 90), ("finish", 20)])


def test_stage_times():
    active, total, times = stage_times(STAGES)
    assert (active, total) == (2, 8)
    assert times["route"] == 90 and sum(times.values()) == 149


@pytest.mark.parametrize("text", [STAGES.replace("stage flow_route", "stage flow_rout"),
                                  STAGES.replace("cores 2 of 8\n", "")])
def test_stage_times_missing_fails(text):
    with pytest.raises(ReportError, match="missing"):
        stage_times(text)


METRICS = {"finish__timing__setup__ws": 1.608, "finish__timing__hold__ws": 1.529,
           "finish__design__core__area": 2 * 10 * 0.46 * 5.44,
           "finish__design__instance__utilization": 2 * 1.84 / (2 * 10 * 0.46)}


def test_flow_metrics_garbled_fails():
    with pytest.raises(ReportError, match="flow metrics"):
        flow_metrics("{\"finish__timing__setup__ws\": ")
    with pytest.raises(ReportError, match="finish__design__core__area missing"):
        flow_metrics(json.dumps({key: value for key, value in METRICS.items()
                                 if key != "finish__design__core__area"}))


def agreement_case(setup, utilisation):
    slacks = {("tt", "setup"): {"Q[0]": 2.1}, ("ss", "setup"): {"Q[0]": setup},
              ("tt", "hold"): {"Q[0]": 1.529}, ("ss", "hold"): {"Q[0]": 1.9}}
    counts, areas, core = placement(DEF, lef_sizes(LEF, "MACRO"), lef_sizes(LEF, "SITE"))
    metrics = dict(METRICS, **{"finish__design__instance__utilization": utilisation})
    return agreement(slacks, counts, areas, core, metrics)


def test_agreement_within_bounds():
    assert agreement_case(1.608 + 0.009, METRICS["finish__design__instance__utilization"]) == \
        pytest.approx(0.4)


def test_slack_just_past_agreement_fails():
    with pytest.raises(ReportError, match="worst setup slack 1.619 ns, the flow's 1.608 ns"):
        agreement_case(1.608 + 0.011, METRICS["finish__design__instance__utilization"])


def test_utilisation_just_past_agreement_fails():
    with pytest.raises(ReportError, match="utilisation"):
        agreement_case(1.608, 0.4 + 0.0011)


def test_register_endpoints_read_and_left_out_of_the_sdc_check():
    text = sta_text({"Q[0]": 2.0})
    text = text.replace("poise table tt setup\nmax_delay/setup group clk\n\n"
                        "                                     Required   Actual\n"
                        "Endpoint                                Delay    Delay    Slack\n"
                        "---------------------------------------------------------------\n",
                        "poise table tt setup\nmax_delay/setup group clk\n\n"
                        "                                     Required   Actual\n"
                        "Endpoint                                Delay    Delay    Slack\n"
                        "---------------------------------------------------------------\n"
                        "stage14/SET_B (pomx_dfbbp_1)            4.336    1.027    3.309 (MET)\n"
                        "stage15/D (pomx_dfbbp_1)                4.100    1.500    2.600 (MET)\n")
    required = {}
    slacks, _ = parse_sta(text, CORNERS, required)
    assert worst(slacks["tt", "setup"]) == ("Q[0]", 2.0)
    assert slacks["tt", "setup"]["stage15/D"] == 2.6
    assert "stage15/D" not in required["tt", "setup"]
