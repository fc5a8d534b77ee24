# ----------------------------------------------------------------------------
# blockreport.py  Figures of the routed block from OpenSTA and DEF
# ----------------------------------------------------------------------------

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

from poise.rules import RuleError
from poise.views.rst import table

CORNERS = {
    "tt": "lib/pomx_core__tt_025C_1v80.lib",
    "ss": "lib/pomx_core__ss_100C_1v60.lib",
}
CHECKS = {"setup": "max", "hold": "min"}
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# The flow's own final report and this OpenSTA run read the same SPEF, so
# their worst slacks may differ only by the flow's rounding.
SLACK_AGREEMENT_NS = 0.01
UTILISATION_AGREEMENT = 0.001
TIMEOUT_S = 600

# an endpoint is an output port, or a cell pin named with its cell in parentheses
ENDPOINT = re.compile(r"^(\S+) \(([\w ]+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+"
                      r"(-?\d+\.\d+) \((MET|VIOLATED)\)$")


class ReportError(RuleError):
    pass


# ============================================================================
# OpenSTA
# ============================================================================

def sta_script(results, libraries, design):
    lines = [f"define_corners {' '.join(libraries)}"]
    lines += [f"read_liberty -corner {corner} {path}" for corner, path in libraries.items()]
    lines += [f"read_verilog {results / '6_final.v'}", f"link_design {design}"]
    lines += [f"read_spef -corner {corner} {results / '6_final.spef'}" for corner in libraries]
    lines.append(f"read_sdc {results / '6_final.sdc'}")
    for corner in libraries:
        for check, delay in CHECKS.items():
            lines.append(f'puts "poise table {corner} {check}"')
            lines.append(f"report_checks -path_delay {delay} -scenes {corner} -format end "
                         "-group_path_count 10000 -endpoint_path_count 1 -digits 3")
        lines.append(f'puts "poise registers {corner}"')
        lines.append(f"report_checks -path_delay min_max -scenes {corner} "
                     "-to [get_pins -hierarchical */D] -digits 3")
    lines.append('puts "poise end"')
    return "\n".join(lines) + "\nexit\n"


def parse_sta(text, corners, required_times=None):
    """Endpoint slacks of each corner and check, and whether any D pin is timed.

    required_times, when given, is filled with each endpoint's required time.
    """
    required_times = {} if required_times is None else required_times
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.rstrip()
        marker = re.fullmatch(r"poise (table|registers) (\S+)(?: (\S+))?", line)
        if marker:
            kind, corner, check = marker.groups()
            current = (kind, corner, check)
            if current in sections:
                raise ReportError(f"OpenSTA: a second section {' '.join(filter(None, current))}")
            sections[current] = []
            continue
        if line == "poise end":
            current = "end"
            continue
        if re.match(r"(Error|Warning)\b", line):
            raise ReportError(f"OpenSTA: {line}")
        if current is not None and current != "end":
            sections[current].append(line)
    if current != "end":
        raise ReportError("OpenSTA: the run did not reach its end")

    slacks = {}
    registers = {}
    for corner in corners:
        for check in CHECKS:
            body = sections.get(("table", corner, check))
            if body is None:
                raise ReportError(f"OpenSTA: no {check} table at {corner}")
            requireds = {}
            slacks[corner, check] = endpoint_slacks(body, f"{check} at {corner}", requireds)
            required_times[corner, check] = requireds
        body = sections.get(("registers", corner, None))
        if body is None:
            raise ReportError(f"OpenSTA: no register section at {corner}")
        text = "\n".join(body).strip()
        if text == "No paths found.":
            registers[corner] = False
        elif "Endpoint:" in text and "slack" in text:
            registers[corner] = True
        else:
            raise ReportError(f"OpenSTA: register section at {corner} unread: {text[:80]!r}")
    return slacks, registers


def endpoint_slacks(lines, where, requireds=None):
    requireds = {} if requireds is None else requireds
    slacks = {}
    table = False
    for line in lines:
        if not line.strip() or line.startswith(("max_delay/setup", "min_delay/hold")):
            continue
        if line.strip().startswith(("Required", "Endpoint")) or set(line.strip()) == {"-"}:
            table = True
            continue
        match = ENDPOINT.fullmatch(line.strip())
        if not match:
            raise ReportError(f"OpenSTA {where}: unread line {line!r}")
        name, kind, required, _, slack, verdict = match.groups()
        if (float(slack) < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"OpenSTA {where}: slack {slack} marked {verdict}")
        slacks[name] = float(slack)
        if kind == "output":
            requireds[name] = float(required)
    if not table or not slacks:
        raise ReportError(f"OpenSTA {where}: no endpoint")
    return slacks


def worst(slacks):
    name = min(slacks, key=lambda key: (slacks[key], key))
    return name, slacks[name]


def run_sta(results, libraries, design, work):
    sta = shutil.which("sta")
    if sta is None:
        raise ReportError("sta: not found")
    work.mkdir(parents=True, exist_ok=True)
    script = work / "report.tcl"
    script.write_text(sta_script(results, libraries, design))
    try:
        done = subprocess.run([sta, "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"sta: no end within {TIMEOUT_S} s") from None
    (work / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReportError(f"sta: exit {done.returncode}, see {work / 'sta.log'}")
    required_times = {}
    slacks, registers = parse_sta(done.stdout + done.stderr, libraries, required_times)
    return slacks, registers, required_times


def sdc_budget(text):
    """Period, uncertainty and output delay of a single-clock SDC, in ns."""
    figures = {}
    for key, pattern in (("period", r"create_clock .*-period (\S+)"),
                         ("uncertainty", r"set_clock_uncertainty (\S+)"),
                         ("output", r"set_output_delay (\S+)")):
        values = {float(value) for value in re.findall(pattern, text)}
        if len(values) != 1:
            raise ReportError(f"SDC: {len(values)} values of the {key}, not one")
        figures[key] = values.pop()
    return figures


def check_required(required_times, budget):
    """The output ports' required times against those that the SDC alone gives.

    Register endpoints take their required times from the clock tree and the
    Liberty's constraints, so only output ports are held to the SDC here.

    An output port is captured by the ideal clock at the port, so its setup
    check must end at the period less the uncertainty and the output delay,
    and its hold check at the uncertainty less the output delay.
    """
    expected = {"setup": budget["period"] - budget["uncertainty"] - budget["output"],
                "hold": budget["uncertainty"] - budget["output"]}
    for (corner, check), requireds in required_times.items():
        for name, required in requireds.items():
            if abs(required - expected[check]) > 0.0015:
                raise ReportError(f"{check} at {corner}: {name} is required at {required:.3f} ns, "
                                  f"the SDC gives {expected[check]:.3f} ns")


# ============================================================================
# Placement
# ============================================================================

def lef_sizes(lef_text, kind):
    """Width and height of each MACRO or SITE of a LEF file."""
    sizes = {}
    for name, body in re.findall(rf"^{kind} (\S+)$(.*?)^END \1$", lef_text, re.MULTILINE | re.DOTALL):
        size = re.search(r"SIZE (\d+\.\d+) BY (\d+\.\d+) ;", body)
        if not size:
            raise ReportError(f"LEF: {kind} {name} has no SIZE")
        sizes[name] = (float(size.group(1)), float(size.group(2)))
    if not sizes:
        raise ReportError(f"LEF: no {kind}")
    return sizes


def placement(def_text, macros, sites):
    """Cell counts and areas by type, and the core area from the rows."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.MULTILINE)
    components = re.search(r"^COMPONENTS (\d+) ;$(.*?)^END COMPONENTS$", def_text,
                           re.MULTILINE | re.DOTALL)
    rows = re.findall(r"^ROW \S+ (\S+) -?\d+ -?\d+ \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+) ;",
                      def_text, re.MULTILINE)
    if not units or not components or not rows:
        raise ReportError("DEF: UNITS, COMPONENTS or ROW missing")
    scale = int(units.group(1))

    counts = {}
    for match in re.finditer(r"^\s*- (\S+) (\S+)", components.group(2), re.MULTILINE):
        counts[match.group(2)] = counts.get(match.group(2), 0) + 1
    if sum(counts.values()) != int(components.group(1)):
        raise ReportError(f"DEF: {sum(counts.values())} components read, "
                          f"{components.group(1)} declared")
    unknown = sorted(set(counts) - set(macros))
    if unknown:
        raise ReportError(f"DEF: no LEF size of {', '.join(unknown)}")

    core = 0.0
    for site, across, down, step, _ in rows:
        if site not in sites:
            raise ReportError(f"DEF: row of site {site}, which the LEF lacks")
        core += int(across) * int(down) * int(step) / scale * sites[site][1]
    areas = {name: count * macros[name][0] * macros[name][1] for name, count in counts.items()}
    return counts, areas, core


# ============================================================================
# Flow figures
# ============================================================================

def stage_times(text):
    cores = re.search(r"^cores (\d+) of (\d+)$", text, re.MULTILINE)
    times = dict(re.findall(r"^stage flow_(\w+)\s+(\d+) s$", text, re.MULTILINE))
    missing = [stage for stage in STAGES if stage not in times]
    if not cores or missing:
        raise ReportError(f"stage times: {'cores line' if not cores else ', '.join(missing)} missing")
    return int(cores.group(1)), int(cores.group(2)), {stage: int(times[stage]) for stage in STAGES}


def flow_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"flow metrics: {error}") from None
    keys = ["finish__timing__setup__ws", "finish__timing__hold__ws",
            "finish__design__core__area", "finish__design__instance__utilization"]
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ReportError(f"flow metrics: {', '.join(missing)} missing")
    return {key: float(metrics[key]) for key in keys}


def agreement(slacks, counts, areas, core, metrics):
    """The figures against the flow's own final report."""
    for check in CHECKS:
        least = min(worst(slacks[corner, c])[1] for corner, c in slacks if c == check)
        flow = metrics[f"finish__timing__{check}__ws"]
        if abs(least - flow) > SLACK_AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {least:.3f} ns, the flow's {flow:.3f} ns")
    if abs(core - metrics["finish__design__core__area"]) > 0.01:
        raise ReportError(f"core area {core:.2f} um2, the flow's "
                          f"{metrics['finish__design__core__area']:.2f} um2")
    used = sum(area for name, area in areas.items() if "fill" not in name) / core
    if abs(used - metrics["finish__design__instance__utilization"]) > UTILISATION_AGREEMENT:
        raise ReportError(f"utilisation {used:.4f}, the flow's "
                          f"{metrics['finish__design__instance__utilization']:.4f}")
    return used


# ============================================================================
# Report
# ============================================================================

def render(run, counts, areas, core, used, slacks, registers, times, cores):
    cell_rows = [(name, counts[name], f"{areas[name]:.2f}") for name in sorted(counts)]
    cell_rows.append(("total", sum(counts.values()), f"{sum(areas.values()):.2f}"))
    slack_rows = []
    for corner in CORNERS:
        for check in CHECKS:
            endpoint, slack = worst(slacks[corner, check])
            slack_rows.append((corner, check, f"{slack:.3f}", endpoint, len(slacks[corner, check])))
    time_rows = [(stage, times[stage]) for stage in STAGES] + [("total", sum(times.values()))]
    timed = [corner for corner, timed in registers.items() if timed]
    if timed:
        figures = []
        for corner in timed:
            for check in CHECKS:
                data = {name: slack for name, slack in slacks[corner, check].items()
                        if name.endswith("/D")}
                if data:
                    endpoint, slack = worst(data)
                    figures.append(f"{check} {slack:.3f} ns at {corner} ({endpoint})")
        registers_text = (f"Paths that end at the D pins of the flip-flops are timed at "
                          f"{' and '.join(timed)}. The worst register-to-register slacks are "
                          f"{', '.join(figures)}.")
    else:
        registers_text = (
            "No path ends at a D pin of a flip-flop at either corner, because the Liberty of "
            "pomx_dfbbp_1 holds no setup or hold arcs yet. Register-to-register setup and hold "
            "were therefore not checked, and the slacks above are those of the output ports "
            "alone.")
    registers_text = textwrap.fill(registers_text, 79)

    return f"""\
.. Generated by poise (poise/blockreport.py) from the run named in section 1.
.. Do not edit.

counter16_core
==============

counter16_core is a 16-bit Johnson counter of pomx_dfbbp_1, placed and routed on
the pomx_tall row by OpenROAD-flow-scripts. CLK, SET_B and RESET_B each pass
two pomx_inv_2 and fan out through pomx_buf_16, and every output Q is the
inverted Q_N of its stage.

1. Run
======

Every figure below comes from one run: ``make block`` and ``make block-report``
on {run['date']}, on {cores[0]} of {cores[1]} cores, with OpenROAD {run['openroad']} and
OpenSTA {run['sta']}. The clock period is {run['period']} ns.

2. Cells
========

The table counts the instances of the routed DEF by cell, with their area from
the library's LEF.

{table(("Cell", "Count", "Area um2"), cell_rows)}

The core is {core:.2f} um2 in {run['rows']} rows. The cells other than fill cover
{used * 100:.1f}% of it, as the flow's own final report gives.

3. Timing
=========

OpenSTA timed the routed netlist with the flow's SPEF and final SDC at each
corner's Liberty. The table gives the worst slack and its endpoint. Every
output port's required time equals the one worked from the SDC (the period
less the uncertainty and the output delay for setup, the uncertainty less the
output delay for hold), and the worst slacks equal the flow's own final
report within 10 ps.

{table(("Corner", "Check", "Worst slack ns", "Endpoint", "Endpoints"), slack_rows)}

{registers_text}

4. Flow time
============

The stages of the flow took the times below, in seconds.

{table(("Stage", "Seconds"), time_rows)}
"""


def tool_version(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        raise ReportError(f"{command[0]}: no version") from None
    words = (done.stdout + done.stderr).split()
    if done.returncode != 0 or not words:
        raise ReportError(f"{command[0]}: no version")
    return words[0]


def report(work, design, out, root=Path(".")):
    results = work / "results" / "pomx" / design / "base"
    libraries = {corner: root / path for corner, path in CORNERS.items()}
    for path in [results / "6_final.v", results / "6_final.spef", results / "6_final.sdc",
                 results / "6_final.def", work / "stages.txt", *libraries.values()]:
        if not path.is_file():
            raise ReportError(f"{path}: missing")
    metrics_path = work / "logs" / "pomx" / design / "base" / "6_report.json"
    lef_path = root / "build" / "platform" / "lef" / "pomx.lef"
    technology_path = root / "build" / "platform" / "lef" / "pomx_tall.tlef"
    for path in (metrics_path, lef_path, technology_path):
        if not path.is_file():
            raise ReportError(f"{path}: missing")

    slacks, registers, required_times = run_sta(results, libraries, design,
                                                root / "build" / "blockreport")
    check_required(required_times, sdc_budget((results / "6_final.sdc").read_text()))
    def_text = (results / "6_final.def").read_text()
    counts, areas, core = placement(def_text, lef_sizes(lef_path.read_text(), "MACRO"),
                                    lef_sizes(technology_path.read_text(), "SITE"))
    used = agreement(slacks, counts, areas, core, flow_metrics(metrics_path.read_text()))
    active, total, times = stage_times((work / "stages.txt").read_text())
    period = re.search(r"create_clock .*-period (\d+\.?\d*)", (results / "6_final.sdc").read_text())
    if not period:
        raise ReportError("6_final.sdc: no clock period")
    run = {
        "date": datetime.date.fromtimestamp(os.path.getmtime(results / "6_final.def")).isoformat(),
        "openroad": tool_version(["openroad", "-version"]),
        "sta": tool_version(["sta", "-version"]),
        "period": float(period.group(1)),
        "rows": len(re.findall(r"^ROW ", def_text, re.MULTILINE)),
    }
    text = render(run, counts, areas, core, used, slacks, registers, times, (active, total))
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.blockreport")
    parser.add_argument("--work", default="build/block/counter16_core")
    parser.add_argument("--design", default="counter16_core")
    parser.add_argument("--out", default="doc/reports/counter16_core.rst")
    arguments = parser.parse_args(argv)
    try:
        report(Path(arguments.work), arguments.design, arguments.out)
    except ReportError as error:
        print(f"blockreport: {error}", file=sys.stderr)
        return 1
    print(f"blockreport: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
