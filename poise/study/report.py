# ----------------------------------------------------------------------------
# report.py  Margin study of pomx_dfbbp_1 at 20 points
# ----------------------------------------------------------------------------

import argparse
import datetime
import os
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from poise.rules import RuleError
from poise.study.folds import fold, hold_by_butterfly, write_by_open_loop
from poise.study.margins import (CASES, BracketError, MarginError, margins_at, own_header,
                                 smallest)
from poise.study.netedit import NetlistError, schematic_devices, schematic_map, widen
from poise.study.variants import drawn_variant
from poise.views.rst import table

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.60, 1.95]
TEMPERATURES = [-40, 100]
WIDENING = 1.10
BOUNDS_MV = {"write": 100, "hold": 150}

# devices of each loop, by their schematic names
MASTER = ["MNd", "MPd", "MNt1", "MPt1", "MNmf0", "MNmf1", "MPmf0", "MPmf1",
          "MNmb0", "MNmb1", "MPmb0", "MPmb1"]
SLAVE = ["MNt3", "MPt3", "MNt4", "MPt4", "MNsb0", "MNsb1", "MPsb0", "MPsb1",
         "MNsf0", "MNsf1", "MPsf0", "MPsf1"]
KEEPER_PULL_UP = ["MPmf0", "MPmf1"]
KEEPER_FACTORS = [1, 2, 4, 6, 8, 12, 16]
KEEPER_WIDTH_UM = 0.42

# The second methods agree with the study within this share.
AGREEMENT = 0.10


@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: int

    @property
    def name(self):
        return f"{self.process}_{self.vdd:.2f}V_{self.temp}C".replace("-", "m")

    @property
    def label(self):
        return f"{self.process}, {self.vdd:.2f} V, {self.temp} C"


POINTS = [Point(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES
          for temp in TEMPERATURES]


# ============================================================================
# Runs
# ============================================================================

def pool(tasks, workers):
    """Run (key, function, arguments) tasks, one ngspice process each."""
    with ThreadPoolExecutor(max_workers=workers) as executor:
        futures = {key: executor.submit(function, *arguments) for key, function, arguments in tasks}
        return {key: future.result() for key, future in futures.items()}


def sweep_points(netlist, points, workers, out):
    tasks = [(point, margins_at, (netlist, own_header(point.process, point.temp), point.vdd,
                                  out / "points" / point.name)) for point in points]
    return pool(tasks, workers)


def worst(results, kind):
    """The point and case of the least margin of one kind over the points."""
    candidates = []
    for point, margins in results.items():
        name, value = smallest(margins, kind)
        candidates.append((value, point.name, point, name))
    if not candidates:
        raise MarginError(f"no point holds a {kind} margin")
    value, _, point, name = min(candidates)
    return point, name, value


def sensitivity(netlist, cdl, point, case, centre, devices, workers, out):
    """The fold's move for each device widened by WIDENING, in volts."""
    mapping = schematic_map(schematic_devices(cdl), netlist)
    header = own_header(point.process, point.temp)
    tasks = [("base", fold, (netlist, header, point.vdd, case, centre, out / case.name / "base"))]
    for device in devices:
        if device not in mapping:
            raise NetlistError(f"device {device} is not in the schematic")
        widened = widen(netlist, mapping[device], WIDENING)
        tasks.append((device, fold, (widened, header, point.vdd, case, centre,
                                     out / case.name / device)))
    folds = pool(tasks, workers)
    base = folds.pop("base")
    return base, {device: value - base for device, value in folds.items()}


def setting_device(changes):
    """The device whose widening moves the margin most, with its move."""
    if not changes:
        raise MarginError("no device was widened")
    device = max(changes, key=lambda key: (abs(changes[key]), key))
    return device, changes[device]


def write_margins(netlist, header, vdd, folder):
    """Both write cases, or None for a case whose write fails even aided by the source."""
    cases = [case for case in CASES if case.kind == "write"]
    try:
        return margins_at(netlist, header, vdd, folder, cases)
    except BracketError as error:
        if error.value >= 0:
            raise
        # run the other case alone, so that the table keeps it
        others = [case for case in cases if case.name != error.case]
        found = margins_at(netlist, header, vdd, Path(folder) / "other", others)
        found[error.case] = None
        return found


def keeper_sweep(params_path, points, workers, out):
    """Write margins of the flop redrawn with the keeper's pull-up widened.

    Each factor's cell is drawn and extracted as the fault's build would make
    it, because the extra fingers change the pull-up by more than a wider
    device line in the netlist does.
    """
    netlists = pool([(factor, drawn_variant,
                      (params_path, {"keeper_wp": KEEPER_WIDTH_UM * factor},
                       out / "keeper" / f"x{factor}" / "project"))
                     for factor in KEEPER_FACTORS], workers)
    tasks = []
    for factor in KEEPER_FACTORS:
        text, _ = netlists[factor]
        for point in points:
            tasks.append(((factor, point), write_margins,
                          (text, own_header(point.process, point.temp), point.vdd,
                           out / "keeper" / f"x{factor}" / point.name)))
    return pool(tasks, workers)


def keeper_factor(keeper, bound_mv=BOUNDS_MV["write"]):
    """The least factor at which a write at some point falls below the bound."""
    for factor in KEEPER_FACTORS:
        values = [value for (each, _), margins in keeper.items() if each == factor
                  for value in margins.values()]
        if any(value is None or value * 1000 < bound_mv for value in values):
            return factor
    return None


def agreement(study, second):
    return abs(second - study) / study


# ============================================================================
# Report
# ============================================================================

def millivolts(value, signed=False):
    # a change that rounds to zero is shown without a sign
    if round(value * 1000, 1) == 0:
        return "0.0"
    return f"{value * 1000:+.1f}" if signed else f"{value * 1000:.1f}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 79)


def describe_run(workers):
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MarginError("git describe failed, so the run cannot be named") from None
    return f"``make margins-report`` at {commit} on {datetime.date.today().isoformat()} " \
           f"with {workers} ngspice processes"


def render(run, results, worsts, sensitivities, keeper, methods, seconds):
    point_rows = []
    for point in POINTS:
        margins = results[point]
        point_rows.append((point.process, f"{point.vdd:.2f}", point.temp,
                           *[f"{margins[case.name] * 1000:.1f}" for case in CASES],
                           f"{smallest(margins, 'write')[1] * 1000:.1f}",
                           f"{smallest(margins, 'hold')[1] * 1000:.1f}"))
    worst_rows = [(kind, f"{value * 1000:.1f}", name, point.label, f"{BOUNDS_MV[kind]}")
                  for kind, (point, name, value) in worsts.items()]
    setting_rows = []
    for kind, (base, changes) in sensitivities.items():
        for device, change in sorted(changes.items(), key=lambda item: -abs(item[1])):
            setting_rows.append((kind, device, millivolts(change, signed=True)))
    keeper_points = sorted({point for _, point in keeper}, key=lambda point: POINTS.index(point))
    keeper_rows = []
    for factor in KEEPER_FACTORS:
        cells = [f"x{factor}", f"{KEEPER_WIDTH_UM * factor:.2f}"]
        for point in keeper_points:
            margins = keeper[factor, point]
            shown = [f"{margins[name] * 1000:.1f}" if margins[name] is not None else "fails"
                     for name in ("write0", "write1")]
            cells.append(" / ".join(shown))
        keeper_rows.append(cells)
    method_rows = [(name, f"{study * 1000:.1f}", f"{second * 1000:.1f}",
                    f"{agreement(study, second) * 100:.1f}")
                   for name, (study, second) in methods.items()]
    setting = {kind: max(changes.items(), key=lambda item: (abs(item[1]), item[0]))
               for kind, (base, changes) in sensitivities.items()}
    folds = {kind: base for kind, (base, changes) in sensitivities.items()}
    factor = keeper_factor(keeper)
    keeper_text = paragraph(
        f"The flop was redrawn and extracted with the master keeper's pfets "
        f"({', '.join(KEEPER_PULL_UP)}) widened by each factor, and the table gives writing 0 "
        f"and writing 1 at the sf points in mV. A negative figure is a write that needs the "
        f"source's help, and \"fails\" is a write that fails even with half the supply "
        f"aiding it. "
        + (f"The least factor that takes a write below the bound of {BOUNDS_MV['write']} mV "
           f"is {factor}, which the fault keeper_pullup_wide uses."
           if factor else f"No factor took a write below {BOUNDS_MV['write']} mV."))
    run_text = paragraph(f"Every figure below comes from {run} and the kit's combined "
                         f"models. The study took {seconds:.0f} s.")
    setting_text = paragraph(
        f"At the worst point of each margin every device of its loop was widened by 10% in "
        f"turn, and the margin was read again as the fold of the stored state, a DC sweep of "
        f"the loop cut at the keeper's input (write) or at the sf gate's input (hold), "
        f"interpolated to 0.1 mV. For the unchanged cell the fold lies at "
        f"{folds['write'] * 1000:.1f} mV (write) and {folds['hold'] * 1000:.1f} mV (hold), "
        f"{(folds['write'] - worsts['write'][2]) * 1000:.1f} mV and "
        f"{(folds['hold'] - worsts['hold'][2]) * 1000:.1f} mV above the bisection, which counts "
        f"a state that still drifts at the end of its window as flipped. The write margin is "
        f"set by {setting['write'][0]} ({millivolts(setting['write'][1], True)} mV) and the "
        f"hold margin by {setting['hold'][0]} ({millivolts(setting['hold'][1], True)} mV).")

    return f"""\
.. Generated by poise (poise/study/report.py) from the run named in section 1.
.. Do not edit.

Margins of pomx_dfbbp_1
=======================

The write margin is the largest DC voltage, in series between dn and T1
against the write, at which the master still flips from the opposite value
with CLK low. The hold margin is the largest DC voltage, in series between sf
and T4, that the slave survives with CLK low, T3 off and mb at the opposite
level. Each is the smaller of its two cases, found by bisection to 1 mV on a
copy of the netlist that ``signoff extract`` writes, with one net split for
the source. A case flips when its loop node ends past half the supply or is
still moving by 10 mV over the last 2 ns of a 10 ns transient.

1. Run
======

{run_text}

2. Margins at 20 points
=======================

The table gives each case at every process, supply and temperature, in mV.
The write margin must be at least 100 mV and the hold margin at least 150 mV.

{table(("Process", "VDD V", "Temp C", *[case.name for case in CASES], "write", "hold"),
       point_rows)}

The least margin of each kind and the point where it falls are below.

{table(("Margin", "mV", "Case", "Point", "Bound mV"), worst_rows)}

3. Setting devices
==================

{setting_text}

{table(("Margin", "Device", "Change mV"), setting_rows)}

4. Keeper pull-up
=================

{keeper_text}

{table(("Factor", "W um", *[point.label for point in keeper_points]), keeper_rows)}

5. Second methods
=================

One point of each margin was found again by a second method at its worst
point. The write margin was read from a DC sweep of the source with the loop
broken at mb, the keeper held at its stored input, where ma meets mb. The hold
margin was compared with the largest square between the butterfly curves of
the two slave gates (sb against sa, and sf against sb). Each must agree within
10%.

{table(("Figure", "Study mV", "Second mV", "Difference %"), method_rows)}
"""


def run_study(netlist_path, cdl_path, params_path, workers, out, report):
    start = time.monotonic()
    netlist = Path(netlist_path).read_text()
    cdl = Path(cdl_path).read_text()
    out = Path(out)

    results = sweep_points(netlist, POINTS, workers, out)
    worsts = {kind: worst(results, kind) for kind in ("write", "hold")}
    by_name = {case.name: case for case in CASES}

    sensitivities = {}
    for kind, devices in (("write", MASTER), ("hold", SLAVE)):
        point, name, value = worsts[kind]
        sensitivities[kind] = sensitivity(netlist, cdl, point, by_name[name], value, devices,
                                          workers, out / "sensitivity" / kind)

    sf_points = [point for point in POINTS if point.process == "sf"]
    keeper = keeper_sweep(params_path, sf_points, workers, out)

    point, name, value = worsts["write"]
    header = own_header(point.process, point.temp)
    open_loop = write_by_open_loop(netlist, header, point.vdd, by_name[name], out / "methods" / "write")
    point, name, value = worsts["hold"]
    squares = hold_by_butterfly(netlist, own_header(point.process, point.temp), point.vdd,
                                out / "methods" / "hold")
    methods = {f"write, {worsts['write'][1]}": (worsts["write"][2], open_loop),
               f"hold, {worsts['hold'][1]}": (worsts["hold"][2], squares[worsts["hold"][1]])}

    text = render(describe_run(workers), results, worsts, sensitivities, keeper, methods,
                  time.monotonic() - start)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(text)
    misses = [name for name, (study, second) in methods.items()
              if agreement(study, second) > AGREEMENT]
    return text, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.study.report")
    parser.add_argument("--netlist", default="build/extracted/pomx_dfbbp_1.spice")
    parser.add_argument("--cdl", default="cells/pomx_dfbbp_1/pomx_dfbbp_1.cdl")
    parser.add_argument("--params", default="cells/pomx_dfbbp_1/pomx_dfbbp_1.toml")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/margins")
    parser.add_argument("--report", default="doc/reports/margins.rst")
    arguments = parser.parse_args(argv)
    try:
        _, misses = run_study(arguments.netlist, arguments.cdl, arguments.params,
                              arguments.jobs, arguments.out, arguments.report)
    except (RuleError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(f"margins: wrote {arguments.report}")
    for name in misses:
        print(f"margins: second method of {name} differs by more than "
              f"{AGREEMENT * 100:.0f}%", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
