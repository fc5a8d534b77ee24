# ----------------------------------------------------------------------------
# switchsim.py  Cell schematics against their Verilog, switch by switch
# ----------------------------------------------------------------------------

import itertools
import re
import shutil
import subprocess
from pathlib import Path

from poise.layout import SUPPLIES
from poise.rules import RuleError

TIMEOUT_S = 60
SETTLE_NS = 5
RESULT = re.compile(r"^switchsim (PASS|FAIL) (\S+) (\S*) (\S+) (\S+)$")


class SwitchError(RuleError):
    pass


# ============================================================================
# Switch-level model of a CDL subcircuit
# ============================================================================

def switch_module(cdl, cell):
    """A Verilog module of the subcircuit's transistors as tranif switches."""
    lines = Path(cdl).read_text().splitlines()
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].upper() == ".ENDS" and inside:
            inside = False
        elif inside:
            if words[0][0].upper() != "M" or len(words) < 6 or "=" in "".join(words[1:6]):
                raise SwitchError(f"{cdl}: {line!r} is no transistor line")
            drain, gate, source, _, model = words[1:6]
            if "nfet" in model:
                kind = "tranif1"
            elif "pfet" in model:
                kind = "tranif0"
            else:
                raise SwitchError(f"{cdl}: {model} is no nfet or pfet")
            devices.append((kind, drain, gate, source))
    if ports is None:
        raise SwitchError(f"{cdl}: no .SUBCKT {cell}")
    if not devices:
        raise SwitchError(f"{cdl}: {cell} holds no transistor")
    nets = sorted({net for _, drain, gate, source in devices for net in (drain, gate, source)}
                  - set(ports))
    body = [f"module {cell}_switch ({', '.join(port for port in ports if port not in SUPPLIES)});"]
    body += [f"  inout {port};" for port in ports if port not in SUPPLIES]
    body += ["  supply1 VPWR;", "  supply0 VGND;"]
    body += [f"  wire {net};" for net in nets]
    body += [f"  {kind} ({drain}, {source}, {gate});" for kind, drain, gate, source in devices]
    return "\n".join(body + ["endmodule"]) + "\n", ports


# ============================================================================
# Bench
# ============================================================================

def bench(cell, ports, inputs, outputs, held=None):
    """Every input vector into the switch model and the Verilog model.

    held gives output levels that a cell with no inputs is started in; they
    are forced for the first nanosecond and then released to the switches.
    """
    signals = [port for port in ports if port not in SUPPLIES]
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"  reg drive_{pin};\n  wire {pin} = drive_{pin};" for pin in inputs]
    lines += [f"  wire switch_{pin}, model_{pin};" for pin in outputs]
    switch = ", ".join(f".{pin}({pin if pin in inputs else 'switch_' + pin})" for pin in signals)
    model = ", ".join(f".{pin}({pin if pin in inputs else 'model_' + pin})" for pin in signals)
    lines += [f"  {cell}_switch switch_cell ({switch});", f"  {cell} model_cell ({model});",
              "  initial begin"]
    if held:
        lines += [f"    force switch_{pin} = 1'b{level};" for pin, level in held.items()]
        lines += ["    #1;"] + [f"    release switch_{pin};" for pin in held]
    vectors = list(itertools.product((0, 1), repeat=len(inputs))) if inputs else [()]
    for vector in vectors:
        lines += [f"    drive_{pin} = 1'b{level};" for pin, level in zip(inputs, vector)]
        lines.append(f"    #{SETTLE_NS};")
        label = "".join(str(level) for level in vector)
        for pin in outputs:
            lines.append(f'    $display("switchsim %s {pin} {label} %b %b", '
                         f'(switch_{pin} === model_{pin} && switch_{pin} !== 1\'bx && '
                         f'switch_{pin} !== 1\'bz) ? "PASS" : "FAIL", switch_{pin}, '
                         f'model_{pin});')
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n", len(vectors) * len(outputs)


def read_results(text, expected):
    """The vectors of a run; a failed vector, a garbled line or a short run fails."""
    results = []
    for line in text.splitlines():
        if not line.startswith("switchsim"):
            continue
        found = RESULT.match(line.strip())
        if not found:
            raise SwitchError(f"{line!r} is garbled")
        results.append(found.groups())
    if len(results) != expected:
        raise SwitchError(f"the bench printed {len(results)} vectors, not {expected}")
    failed = [result for result in results if result[0] == "FAIL"]
    if failed:
        _, pin, vector, switch, model = failed[0]
        raise SwitchError(f"{len(failed)} vectors differ, first {pin} at inputs {vector or '-'}: "
                          f"schematic {switch}, Verilog {model}")
    return results


def compare(cdl, verilog, cell, inputs, outputs, work, held=None):
    """Run the bench in work with Icarus Verilog; every vector must agree."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SwitchError(f"{tool} is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    module, ports = switch_module(cdl, cell)
    text, expected = bench(cell, ports, inputs, outputs, held)
    (work / "switch.v").write_text(module)
    (work / "bench.v").write_text(text)
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(work / "bench.vvp"),
                               str(work / "bench.v"), str(work / "switch.v"), str(verilog)],
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise SwitchError(f"iverilog: {(compiled.stdout + compiled.stderr).strip()[:300]}")
    run = subprocess.run(["vvp", "-n", str(work / "bench.vvp")], capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    if run.returncode != 0:
        raise SwitchError(f"vvp exited with {run.returncode}")
    return read_results(run.stdout, expected)
