# ----------------------------------------------------------------------------
# test_gatesim.py  Gate-level simulation of counter16_core
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from poise import gatesim
from poise.gatesim import GateSimError, cell_models, read_summary, run_bench

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "counter16_core" / "counter16_core.v"
FAULT   = ROOT / "tests" / "cases" / "block" / "stages_exchanged.patch"
CHECKS  = 46
PASS    = f"counter16_core bench: PASS {CHECKS} checks"


def exchanged_netlist(folder):
    """A copy of the netlist with the fault patch applied."""
    copy = folder / NETLIST.relative_to(ROOT)
    copy.parent.mkdir(parents=True)
    shutil.copyfile(NETLIST, copy)
    result = subprocess.run(["patch", "--forward", "-p1", "-d", str(folder), "-i", str(FAULT)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return copy


def tool_folder(folder, vvp_script=None):
    """A PATH folder with the real iverilog and, if given, a stand-in vvp."""
    iverilog = shutil.which("iverilog")
    assert iverilog is not None, "iverilog is not on PATH"
    folder.mkdir()
    (folder / "iverilog").symlink_to(iverilog)
    if vvp_script is not None:
        vvp = folder / "vvp"
        vvp.write_text(f"#!/bin/sh\n{vvp_script}\n")
        vvp.chmod(0o755)
    return folder


def command_line(*arguments):
    return subprocess.run([sys.executable, "-m", "poise.gatesim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ============================================================================
# Runs of the bench
# ============================================================================

def test_source_netlist_passes(tmp_path):
    assert run_bench(NETLIST, cell_models(), tmp_path) == PASS
    assert (tmp_path / "vvp.log").read_text().startswith(PASS + "\n")


def test_exchanged_stages_fail(tmp_path):
    netlist = exchanged_netlist(tmp_path / "fault")
    with pytest.raises(GateSimError) as failure:
        run_bench(netlist, cell_models(), tmp_path / "work")
    message = str(failure.value)
    assert f"counter16_core bench: FAIL 3 of {CHECKS} checks" in message
    assert re.findall(r"\(count, edge (\d+)\)", message) == ["4", "20", "36"]


@pytest.mark.parametrize("driver", ["", "  assign Q = 16'bx;\n"], ids=["floating", "unknown"])
def test_unknown_outputs_fail(tmp_path, driver):
    netlist = tmp_path / "counter16_core.v"
    netlist.write_text("module counter16_core (CLK, SET_B, RESET_B, Q);\n"
                       "  input CLK, SET_B, RESET_B;\n"
                       "  output [15:0] Q;\n"
                       f"{driver}"
                       "endmodule\n")
    with pytest.raises(GateSimError, match=f"FAIL {CHECKS} of {CHECKS} checks"):
        run_bench(netlist, cell_models(), tmp_path)


def test_missing_netlist_fails(tmp_path):
    netlist = tmp_path / "counter16_core.v"
    with pytest.raises(GateSimError, match=re.escape(f"{netlist}: no such netlist")):
        run_bench(netlist, cell_models(), tmp_path)


def test_missing_model_fails(tmp_path):
    model = tmp_path / "pomx_dfbbp_2.v"
    with pytest.raises(GateSimError, match=re.escape(f"{model}: no such cell model")):
        run_bench(NETLIST, [*cell_models(), model], tmp_path)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GateSimError, match="iverilog is not on PATH"):
        run_bench(NETLIST, cell_models(), tmp_path)


def test_missing_vvp_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin")))
    with pytest.raises(GateSimError, match="vvp is not on PATH"):
        run_bench(NETLIST, cell_models(), tmp_path)


def test_compile_error_fails(tmp_path):
    netlist = tmp_path / "counter16_core.v"
    netlist.write_text("module counter16_core (CLK, SET_B, RESET_B, Q);\n")
    with pytest.raises(GateSimError, match=re.escape(f"{tmp_path / 'iverilog.log'}: iverilog exited with")):
        run_bench(netlist, cell_models(), tmp_path)


def test_failed_vvp_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin", f"echo '{PASS}'\nexit 3")))
    with pytest.raises(GateSimError, match=re.escape(f"{tmp_path / 'vvp.log'}: vvp exited with 3")):
        run_bench(NETLIST, cell_models(), tmp_path)


def test_vvp_time_out_fails(tmp_path, monkeypatch):
    sleep = shutil.which("sleep")
    monkeypatch.setenv("PATH", str(tool_folder(tmp_path / "bin", f"exec {sleep} 30")))
    monkeypatch.setattr(gatesim, "TIMEOUT_S", 1)
    with pytest.raises(GateSimError, match="vvp did not finish within 1 s"):
        run_bench(NETLIST, cell_models(), tmp_path)


def test_bench_without_summary_fails(tmp_path):
    bench = tmp_path / "counter16_core_tb.v"
    bench.write_text("module counter16_core_tb;\n"
                     "  wire [15:0] Q;\n"
                     "  counter16_core dut (.CLK(1'b0), .SET_B(1'b1), .RESET_B(1'b0), .Q(Q));\n"
                     "  initial #10 $finish;\n"
                     "endmodule\n")
    with pytest.raises(GateSimError, match="the bench printed no summary line"):
        run_bench(NETLIST, cell_models(), tmp_path, bench=bench)


# ============================================================================
# Reading the summary
# ============================================================================

FAILURE = ("counter16_core check 6 failed at 54.900 ns (count, edge 4): "
           "Q = 0000000000010111, expected 0000000000001111")
FINISH = "counter16_core_tb.v:98: $finish called at 454900 (1ps)"


def test_passing_summary_is_read():
    assert read_summary(f"{PASS}\n{FINISH}\n") == PASS


@pytest.mark.parametrize("text, message", [
    (f"{FINISH}\n",
     "vvp: the bench printed no summary line"),
    (f"FAIL\n{FINISH}\n",
     "vvp: the bench printed no summary line"),
    ("counter16_core bench: PASS\n",
     "vvp line 1: 'counter16_core bench: PASS' is garbled"),
    ("counter16_core bench: PASS forty checks\n",
     "vvp line 1: 'counter16_core bench: PASS forty checks' is garbled"),
    (f"{PASS}.\n",
     f"vvp line 1: '{PASS}.' is garbled"),
    (f" {PASS}\n",
     f"vvp line 1: ' {PASS}' is garbled"),
    (f"{PASS} {PASS}\n",
     f"vvp line 1: '{PASS} {PASS}' is garbled"),
    ("counter16_core bench: FAIL\n",
     "vvp line 1: 'counter16_core bench: FAIL' is garbled"),
    (f"{PASS}\n{PASS}\n",
     "vvp line 2: a second summary line, after line 1"),
    (f"{PASS}\ncounter16_core bench: FAIL 1 of {CHECKS} checks\n",
     "vvp line 2: a second summary line, after line 1"),
    ("counter16_core bench: PASS 0 checks\n",
     "vvp line 1: 'counter16_core bench: PASS 0 checks' checked nothing"),
    (f"{FAILURE}\ncounter16_core bench: FAIL 1 of {CHECKS} checks\n",
     f"vvp line 2: counter16_core bench: FAIL 1 of {CHECKS} checks\n{FAILURE}"),
    (f"{FAILURE}\n{PASS}\n",
     f"vvp line 2: '{PASS}' follows 1 failure lines"),
], ids=["missing", "bare_fail", "no_count", "count_in_words", "trailing_period", "indented",
        "two_on_one_line", "fail_without_count", "twice", "pass_then_fail", "zero_checks",
        "fail", "pass_after_failure"])
def test_bad_summary_fails(text, message):
    with pytest.raises(GateSimError, match=re.escape(message)):
        read_summary(text)


# ============================================================================
# Command line
# ============================================================================

def test_command_line_passes(tmp_path):
    result = command_line("--netlist", NETLIST, "--work", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == PASS + "\n"


def test_command_line_names_missing_netlist(tmp_path):
    netlist = tmp_path / "6_final.v"
    result = command_line("--netlist", netlist, "--work", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"gatesim: {netlist}: no such netlist" in result.stderr


def test_command_line_fails_on_exchanged_stages(tmp_path):
    netlist = exchanged_netlist(tmp_path / "fault")
    result = command_line("--netlist", netlist, "--work", tmp_path / "work")
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"counter16_core bench: FAIL 3 of {CHECKS} checks" in result.stderr
