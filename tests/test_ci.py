# ----------------------------------------------------------------------------
# test_ci.py  Tool check of the CI script
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOLS = ("signoff", "magic", "netgen", "klayout", "ngspice", "openroad", "yosys", "sta", "iverilog",
         "vvp")


def run_tools(tmp_path, present, flow_home=None):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in present:
        stub = bin_dir / tool
        stub.write_text("#!/bin/sh\nexit 0\n")
        stub.chmod(0o755)

    # The script runs under its own copy of bash, so PATH holds the stubs alone.
    bash = shutil.which("bash")
    shutil.copy(bash, bin_dir / "bash")
    environment = dict(os.environ, PATH=str(bin_dir))
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    return subprocess.run([str(bin_dir / "bash"), str(ROOT / ".ci" / "tools")],
                          env=environment, capture_output=True, text=True)


def test_every_tool_present(tmp_path):
    result = run_tools(tmp_path, TOOLS)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("absent", TOOLS)
def test_missing_tool_is_named(tmp_path, absent):
    result = run_tools(tmp_path, [tool for tool in TOOLS if tool != absent])
    assert result.returncode != 0
    assert f"missing tool: {absent}" in result.stderr


def test_missing_flow_is_named(tmp_path):
    result = run_tools(tmp_path, TOOLS, flow_home=tmp_path / "noflow")
    assert result.returncode != 0
    assert "missing flow" in result.stderr


def test_unset_flow_home_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    result = run_tools(tmp_path, TOOLS)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr
