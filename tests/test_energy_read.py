# ----------------------------------------------------------------------------
# test_energy_read.py  Switched-capacitance energy of the dividing flop
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "energy_read.py"
VDD = 1.8
RAMP_S = 100e-12
STEP_S = 50e-12
START_S = 1e-9
PERIOD_S = 2e-9
CYCLES = 4
STOP_S = START_S + CYCLES * PERIOD_S
END_S = STOP_S + 1e-9
INNER = ["clkn", "clkp", "dn", "ma", "mb", "xmb", "xmf", "sa", "sb", "sf", "xsb", "xsf", "qi", "qni"]
COLUMNS = (["v(clk)", "v(q)", "v(q_n)"] + [f"v(xdut.{net})" for net in INNER]
           + ["v(kit_q)", "v(clock_q)", "v(kit_clock_q)"])
MEAS_HEADER = "start_s stop_s cycles energy_fj clock_energy_fj kit_energy_fj kit_clock_energy_fj"
DECK = {"start_s": "1E-09", "stop_s": "9E-09", "cycles": "4",
        "energy_fj": "25.2", "clock_energy_fj": "9.3", "kit_energy_fj": "17.1", "kit_clock_energy_fj": "7.4"}

# two edges in each cycle, and one outside the window at each end
TWICE = [START_S - 0.5e-9] + [START_S + cycle * PERIOD_S + half for cycle in range(CYCLES)
                              for half in (0.5e-9, 1.5e-9)] + [STOP_S + 0.5e-9]
ONCE = [START_S + cycle * PERIOD_S + 0.7e-9 for cycle in range(CYCLES)]

CELLS = """\
* synthetic netlist
.subckt pomx_dfbbp_1 CLK D Q Q_N RESET_B SET_B VGND VPWR
C0 clkn VGND {clkn}
C1 ma VGND {ma}
C2 CLK clkn 1e-15
C3 D Q_N 5e-15
C4 Q VGND 1e-15
C5 CLK VGND 7e-15
C6 sb RESET_B 2e-15
{extra}
.ends pomx_dfbbp_1
.subckt pomx_inv_2 A VGND VPWR Y
C0 A VGND 0.5e-15
C1 Y VGND 3e-15
.ends pomx_inv_2
"""
NFET = "X0 ma clkn VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.5 l=0.15"

# clkn 2 + 1 fF twice a cycle, ma 3 fF once, Q 1 fF and Q_N none, each with
# four 0.5 fF loads once a cycle
SECOND_FJ = 3 * VDD ** 2 + 3 * VDD ** 2 / 2 + 3 * VDD ** 2 / 2 + 2 * VDD ** 2 / 2


# ============================================================================
# Synthetic run folder
# ============================================================================

def toggling(toggles, high=VDD):
    """A level from 0 V that moves between 0 and high on 100 ps ramps centered on each toggle."""
    def level(time):
        now = 0.0
        for toggle in toggles:
            target = 0.0 if now > 0 else high
            share = min(1.0, max(0.0, (time - toggle) / RAMP_S + 0.5))
            if share < 1:
                return now + share * (target - now)
            now = target
        return now
    return level


SIGNALS = {"v(clk)": toggling(TWICE), "v(xdut.clkn)": toggling(TWICE), "v(xdut.ma)": toggling(ONCE),
           "v(q)": toggling(ONCE), "v(q_n)": toggling(ONCE), "v(kit_q)": toggling(ONCE)}


def write_wave(folder, supply=VDD, outputs=None, **signals):
    levels = {column: toggling([]) for column in COLUMNS}
    levels.update(SIGNALS)
    levels.update(outputs or {})
    levels.update({f"v(xdut.{net})": level for net, level in signals.items()})
    lines = [" time              " + "".join(f"{name:18s}" for name in COLUMNS + ["v(dut_vpwr)"])]
    for index in range(int(round(END_S / STEP_S)) + 1):
        time = index * STEP_S
        values = [time] + [levels[column](time) for column in COLUMNS] + [supply]
        lines.append(" " + "  ".join(f"{value:.10e}" for value in values) + " ")
    (folder / "energy_wave.txt").write_text("\n".join(lines) + "\n")


def write_meas(folder, lines=1, **figures):
    values = dict(DECK, **figures)
    (folder / "energy_meas.txt").write_text(MEAS_HEADER + "\n" + (" ".join(values.values()) + "\n") * lines)


def write_cells(folder, clkn="2e-15", ma="3e-15", extra="", name="cells.spice"):
    (folder / name).write_text(CELLS.format(clkn=clkn, ma=ma, extra=extra))


def write_run(folder, **cells):
    write_wave(folder)
    write_meas(folder)
    write_cells(folder, **cells)


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), *options],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


# ============================================================================
# Sums
# ============================================================================

def test_switched_capacitance_sum(tmp_path):
    write_run(tmp_path)
    result = figures(run(tmp_path))
    assert result["second_energy_fj"] == pytest.approx(SECOND_FJ, abs=0.01)
    assert result["second_method_gap_pct"] == pytest.approx(abs(SECOND_FJ - 25.2) / 25.2 * 100, abs=0.01)


@pytest.mark.parametrize("clkn, ma, expected", [
    ("2e-15", "3e-15", SECOND_FJ),
    ("3e-15", "2e-15", SECOND_FJ + VDD ** 2 - VDD ** 2 / 2),
], ids=["larger_once", "larger_twice"])
def test_each_net_takes_its_own_transitions(tmp_path, clkn, ma, expected):
    write_run(tmp_path, clkn=clkn, ma=ma)
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(expected, abs=0.01)


def test_device_capacitance_is_added(tmp_path):
    write_run(tmp_path, extra=NFET)
    gate_ff = 8.325 * 0.5 * (0.15 - 2 * 0.00988) + 2 * 0.2449 * 0.5
    drain_ff = 1.35 * 0.1 + 0.0367 * (1.4 - 0.5) + 0.2382 * 0.5
    expected = SECOND_FJ + gate_ff * VDD ** 2 + drain_ff * VDD ** 2 / 2
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(expected, abs=0.01)


def test_pfet_capacitance_is_added(tmp_path):
    pfet = "X0 ma clkn VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.8 as=0.1 ps=1.4 w=0.64 l=0.15"
    write_run(tmp_path, extra=pfet)
    gate_ff = 8.163 * 0.64 * (0.15 + 2 * 0.003) + 2 * 0.0525 * 0.64
    drain_ff = 0.7408 * 0.2 + 0.0989 * (1.8 - 0.64) + 0.2392 * 0.64
    expected = SECOND_FJ + gate_ff * VDD ** 2 + drain_ff * VDD ** 2 / 2
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(expected, abs=0.01)


def test_quiet_and_clock_nets_add_nothing(tmp_path):
    write_run(tmp_path, extra="C9 CLK VPWR 9e-15\nC10 SET_B VGND 4e-15\nC11 D Q_N 6e-15")
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(SECOND_FJ, abs=0.01)


def test_input_tied_to_q_n_switches_with_it(tmp_path):
    write_run(tmp_path, extra="C9 D VGND 2e-15")
    expected = SECOND_FJ + 2 * VDD ** 2 / 2
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(expected, abs=0.01)


def test_supply_of_the_run_is_used(tmp_path):
    write_run(tmp_path)
    write_wave(tmp_path, supply=1.6)
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(SECOND_FJ * (1.6 / VDD) ** 2, abs=0.01)


def test_netlist_named_on_the_command_line(tmp_path):
    write_wave(tmp_path)
    write_meas(tmp_path)
    write_cells(tmp_path, ma="6e-15", name="other.spice")
    result = figures(run(tmp_path, "--netlist", str(tmp_path / "other.spice")))
    assert result["second_energy_fj"] == pytest.approx(SECOND_FJ + 3 * VDD ** 2 / 2, abs=0.01)


def test_gap_past_the_limit_is_printed(tmp_path):
    write_run(tmp_path)
    write_meas(tmp_path, energy_fj=f"{SECOND_FJ / 0.64!r}")
    assert figures(run(tmp_path))["second_method_gap_pct"] == pytest.approx(36.0, abs=0.01)


# ============================================================================
# Transitions
# ============================================================================

def bump(peak, at=START_S + 1e-9):
    """A level that rises to a peak and returns, once in the window."""
    return toggling([at, at + 0.3e-9], high=peak)


@pytest.mark.parametrize("peak, added", [(0.59 * VDD, 0), (0.61 * VDD, 2)], ids=["inside_band", "past_band"])
def test_partial_swing_counts_past_the_band(tmp_path, peak, added):
    write_run(tmp_path, extra="C9 xmb VGND 4e-15")
    write_wave(tmp_path, xmb=bump(peak))
    expected = SECOND_FJ + 4 * VDD ** 2 * added / CYCLES / 2
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(expected, abs=0.01)


def test_transitions_outside_the_window_are_left_out(tmp_path):
    write_run(tmp_path, extra="C9 xmb VGND 4e-15")
    write_wave(tmp_path, xmb=bump(VDD, at=START_S - 0.8e-9))
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(SECOND_FJ, abs=0.01)


# ============================================================================
# Flop states
# ============================================================================

@pytest.mark.parametrize("column, toggles, count, expected", [
    ("v(q)", ONCE[:-1], 3, 4),
    ("v(kit_q)", ONCE + [STOP_S - 0.2e-9], 5, 4),
    ("v(clock_q)", ONCE[:1], 1, 0),
    ("v(kit_clock_q)", ONCE[:2], 2, 0),
])
def test_q_that_changes_otherwise_fails(tmp_path, column, toggles, count, expected):
    write_run(tmp_path)
    write_wave(tmp_path, outputs={column: toggling(toggles)})
    fails(run(tmp_path), f"{column} changes {count} times in 4 cycles, expected {expected}")


def test_q_held_high_with_the_clock_alone_passes(tmp_path):
    write_run(tmp_path)
    write_wave(tmp_path, outputs={"v(clock_q)": toggling([START_S - 0.5e-9])})
    assert figures(run(tmp_path))["second_energy_fj"] == pytest.approx(SECOND_FJ, abs=0.01)


# ============================================================================
# Broken input
# ============================================================================

@pytest.mark.parametrize("name", ["energy_fj", "clock_energy_fj", "kit_energy_fj", "kit_clock_energy_fj"])
@pytest.mark.parametrize("value", ["-25.2", "0"])
def test_energy_of_the_wrong_sign_fails(tmp_path, name, value):
    write_run(tmp_path)
    write_meas(tmp_path, **{name: value})
    fails(run(tmp_path), f"{name} is {float(value):g} fJ, expected a positive energy drawn from the supply")


@pytest.mark.parametrize("name", ["energy_wave.txt", "energy_meas.txt"])
def test_spoiled_file_fails(tmp_path, spoil, name):
    write_run(tmp_path)
    message = spoil(tmp_path / name)
    fails(run(tmp_path), f"energy_read: {message}")


def test_spoiled_waveform_fails(tmp_path, spoil_wave):
    write_run(tmp_path)
    message = spoil_wave(tmp_path / "energy_wave.txt")
    fails(run(tmp_path), message)


@pytest.mark.parametrize("lines", [0, 2])
def test_other_than_one_line_of_figures_fails(tmp_path, lines):
    write_run(tmp_path)
    write_meas(tmp_path, lines=lines)
    fails(run(tmp_path), f"{lines} lines of figures, expected 1")


@pytest.mark.parametrize("figure, message", [
    ({"cycles": "3.5"}, "cycles is 3.5"),
    ({"cycles": "0"}, "cycles is 0"),
    ({"cycles": "nan"}, "cycles is nan"),
    ({"stop_s": "1E-09"}, "window 1e-09 to 1e-09 s, expected a start from 0 s and before the stop"),
    ({"start_s": "-1E-09"}, "window -1e-09 to 9e-09 s, expected a start from 0 s"),
    ({"stop_s": "2E-08"}, "window 1e-09 to 2e-08 s lies outside the waveform"),
])
def test_bad_deck_figure_fails(tmp_path, figure, message):
    write_run(tmp_path)
    write_meas(tmp_path, **figure)
    fails(run(tmp_path), message)


def test_zero_supply_fails(tmp_path):
    write_run(tmp_path)
    write_wave(tmp_path, supply=0.0)
    fails(run(tmp_path), "supply is 0 V")


def test_missing_netlist_fails(tmp_path):
    write_wave(tmp_path)
    write_meas(tmp_path)
    fails(run(tmp_path), "cells.spice: No such file or directory")


@pytest.mark.parametrize("extra, message", [
    ("C9 extra VGND 1e-15", "net extra of pomx_dfbbp_1 has no column in energy_wave.txt"),
    ("C9 ma VGND 1ff", "pomx_dfbbp_1 element c9 has a value that is not numeric"),
    ("R9 ma mb 100", "pomx_dfbbp_1 element r9 is neither a capacitor nor a kit transistor"),
    (NFET.replace("nfet_01v8", "nfet_01v8_lvt"),
     "device x0 is a sky130_fd_pr__nfet_01v8_lvt, which has no capacitance"),
    (NFET.replace(" as=0.1", ""), "pomx_dfbbp_1 device x0 has no as"),
], ids=["unknown_net", "garbled_value", "resistor", "other_model", "missing_size"])
def test_bad_netlist_fails(tmp_path, extra, message):
    write_run(tmp_path, extra=extra)
    fails(run(tmp_path), message)


def test_missing_load_cell_fails(tmp_path):
    write_run(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text().split(".subckt pomx_inv_2")[0])
    fails(run(tmp_path), "no subcircuit pomx_inv_2")


def test_unended_cell_fails(tmp_path):
    write_run(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist.read_text().split(".ends pomx_inv_2")[0])
    fails(run(tmp_path), "subcircuit pomx_inv_2 has no .ends")


def test_missing_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "no run folder" in result.stderr
