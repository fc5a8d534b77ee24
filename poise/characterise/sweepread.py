# ----------------------------------------------------------------------------
# sweepread.py  Constraint boundaries read from swept waveforms
# ----------------------------------------------------------------------------

import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from poise.characterise import constraints
from poise.characterise.arcs import ArcError
from poise.characterise.deck import MODELS, SPINIT, node, pdk_file
from poise.characterise.grid import corner as find_corner
from poise.characterise.runner import netlist_ports

# The reading agrees with the bisection when the two lie within AGREEMENT_NS;
# a sweep of 5 ps steps reads the boundary to its step.
AGREEMENT_NS = 0.010
HALF = 0.5
RAIL_SHARE = 0.1

# one search of each kind, at the middle grid point
CHECKED = ["setup_rise.c1.r1", "removal_SET_B.c1.r1"]

# Every pulse width is run at its width and this share shorter.
PULSES = ["pulse_CLK_high", "pulse_CLK_low", "pulse_SET_B_low", "pulse_RESET_B_low"]
SHORT_SHARE = 0.30


class SweepError(ArcError):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_wave(path, names):
    """Time and the named columns of a wrdata file, in ns and V."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines:
        raise SweepError(f"{path}: empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise SweepError(f"{path}: columns {' '.join(header)}, not time {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise SweepError(f"{path} line {number}: {len(words)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SweepError(f"{path} line {number}: unread {line!r}") from None
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2 or any(b < a for a, b in zip(columns[0], columns[0][1:])):
        raise SweepError(f"{path}: time does not run forward")
    wave = {name: column for name, column in zip(header, columns)}
    wave["time"] = [value * 1e9 for value in wave["time"]]
    return wave


def level_at(wave, name, time):
    times, values = wave["time"], wave[name]
    if not times[0] <= time <= times[-1]:
        raise SweepError(f"{name}: {time:g} ns lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= time:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return values[-1]


def crossing(wave, name, level, rising, after):
    """The first crossing of a level in one sense after a time, or None."""
    times, values = wave["time"], wave[name]
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        v0, v1 = values[index - 1], values[index]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            t0, t1 = times[index - 1], times[index]
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return None


def extreme(wave, name, start, end, highest):
    """The highest or lowest level over a span, its ends included."""
    inside = [value for time, value in zip(wave["time"], wave[name]) if start <= time <= end]
    inside += [level_at(wave, name, start), level_at(wave, name, end)]
    return max(inside) if highest else min(inside)


# ============================================================================
# Criteria
# ============================================================================

def clock_to_q(wave, vdd, clock_from, q_rises):
    """CLK rising to Q at half the supply, or None where Q never crosses."""
    clock = crossing(wave, "v(clk)", HALF * vdd, True, clock_from)
    if clock is None:
        raise SweepError("CLK never rises")
    q = crossing(wave, "v(q)", HALF * vdd, q_rises, clock_from)
    return None if q is None else q - clock


def pushout_holds(tcq, reference, bound=constraints.PUSHOUT):
    """Clock-to-Q within the bound of its reference; a Q that never switched fails."""
    if reference is None or reference <= 0:
        raise SweepError("no reference clock-to-Q")
    return tcq is not None and tcq > 0 and tcq <= (1 + bound) * reference


def state_kept(wave, vdd, forced, start, end):
    """Q and Q_N on their forced sides from start to end, and at their rails at end."""
    high, low = ("v(q)", "v(q_n)") if forced else ("v(q_n)", "v(q)")
    return (extreme(wave, high, start, end, False) > HALF * vdd
            and extreme(wave, low, start, end, True) < HALF * vdd
            and level_at(wave, high, end) > (1 - RAIL_SHARE) * vdd
            and level_at(wave, low, end) < RAIL_SHARE * vdd)


def at_rails(wave, vdd, time, q):
    q_level, qn_level = level_at(wave, "v(q)", time), level_at(wave, "v(q_n)", time)
    if q:
        return q_level > (1 - RAIL_SHARE) * vdd and qn_level < RAIL_SHARE * vdd
    return q_level < RAIL_SHARE * vdd and qn_level > (1 - RAIL_SHARE) * vdd


def sweep_passes(search, wave, vdd, offset, reference):
    """The search's criterion, read from one swept waveform."""
    times = constraints.window_times(search, offset)
    if search.criterion == "pushout":
        q_rises = bool(search.expect["Q"])
        tcq = clock_to_q(wave, vdd, times["tcq.trig_at"], q_rises)
        return pushout_holds(tcq, reference) and at_rails(wave, vdd, times["q_end.at"],
                                                          search.expect["Q"])
    if search.criterion == "kept":
        return state_kept(wave, vdd, search.expect["Q"], times["high_min.from"],
                          times["high_min.to"])
    return at_rails(wave, vdd, times["q_end.at"], 1)


def boundary(offsets, results):
    """The least offset from which every larger one passes, or a failure."""
    if len(offsets) != len(results) or not offsets:
        raise SweepError("the sweep holds no results")
    if not results[-1]:
        raise SweepError(f"the largest offset {offsets[-1]:g} ns fails, so the sweep holds no "
                         "boundary")
    if results[0]:
        raise SweepError(f"the least offset {offsets[0]:g} ns passes, so the sweep holds no "
                         "boundary")
    index = len(results) - 1
    while index > 0 and results[index - 1]:
        index -= 1
    return offsets[index]


# ============================================================================
# Runs
# ============================================================================

def find_search(name, pins=("SET_B", "RESET_B")):
    searches = [search for table in constraints.arc_tables(list(pins)).values()
                for search in table] + constraints.pulse_searches(list(pins))
    for search in searches:
        if search.name == name:
            return search
    raise SweepError(f"no search {name}")


def bisection_value(result, name):
    table, point = name.rsplit(".", 2)[0], name.split(".", 1)[1]
    arc, _, edge_or_pin = table.partition("_")
    row, column = int(point.split(".")[0][1:]), int(point.split(".")[1][1:])
    for group in result.get("constraints", []):
        family = group["timing_type"].split("_")[0]
        if family != arc:
            continue
        if arc in ("setup", "hold") and edge_or_pin in group["tables"]:
            return group["tables"][edge_or_pin][row][column]
        if group["pin"] == edge_or_pin:
            return group["tables"]["rise"][row][column]
    raise SweepError(f"the result holds no value of {name}")


def swept_waves(search, offsets, corner, netlist, folder):
    """Runs the search at fixed offsets in a fresh folder and reads each waveform."""
    ports, _ = netlist_ports(netlist, "pomx_dfbbp_1")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(pdk_file(SPINIT), folder / ".spiceinit")
    (folder / "sweep.sp").write_text(constraints.sweep_deck(
        search, offsets, corner, Path(netlist).resolve(), [node(port) for port in ports],
        pdk_file(MODELS)))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True,
                          text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    runs = len(offsets) + (1 if search.reference else 0)
    if done.returncode != 0 or f"poise end {runs}" not in done.stdout:
        raise SweepError(f"{folder / 'sweep.log'}: the sweep did not finish")
    reference = read_wave(folder / "reference.txt", constraints.WAVES) \
        if search.reference else None
    waves = [read_wave(folder / f"sweep_{index:03d}.txt", constraints.WAVES)
             for index in range(len(offsets))]
    return reference, waves


def run_sweep(name, corner_name, netlist, result_path, work):
    search = find_search(name)
    corner = find_corner(corner_name)
    centre = bisection_value(json.loads(Path(result_path).read_text()), name)
    offsets = constraints.sweep_offsets(centre)
    reference_wave, waves = swept_waves(search, offsets, corner, netlist,
                                        Path(work) / corner_name / name)
    reference = None
    if reference_wave is not None:
        trigger = constraints.window_times(search, constraints.REFERENCE_NS)["tcq.trig_at"]
        reference = clock_to_q(reference_wave, corner.vdd, trigger, bool(search.expect["Q"]))
    results = [sweep_passes(search, wave, corner.vdd, offset, reference)
               for wave, offset in zip(waves, offsets)]
    return centre, boundary(offsets, results), offsets, results


def pulse_value(result, name):
    pin, _, edge = name.removeprefix("pulse_").rpartition("_")
    for pulse in result.get("pulses", []):
        if pulse["pin"] == pin and f"{edge}_ns" in pulse:
            return pulse[f"{edge}_ns"]
    raise SweepError(f"the result holds no {edge} pulse of {pin}")


def run_pulse_check(name, corner_name, netlist, result_path, work):
    """A pulse at its Liberty width and SHORT_SHARE of it, read from the waveforms.

    The pulse must work at its width and fail when it is shorter by the
    share, which is the test that the sign-off applies to the other
    constraints.
    """
    search = find_search(name)
    corner = find_corner(corner_name)
    width = pulse_value(json.loads(Path(result_path).read_text()), name)
    offsets = [round(width * (1 - SHORT_SHARE), 6), width]
    _, waves = swept_waves(search, offsets, corner, netlist, Path(work) / corner_name / name)
    short, full = [sweep_passes(search, wave, corner.vdd, offset, None)
                   for wave, offset in zip(waves, offsets)]
    return width, full, short


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.characterise.sweepread")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="build/extracted/pomx_dfbbp_1.spice")
    parser.add_argument("--result", default="build/char/pomx_dfbbp_1.{corner}.json")
    parser.add_argument("--work", default="build/char/sweeps")
    parser.add_argument("--pulses", action="store_true",
                        help="run each pulse at its width and 30%% shorter instead")
    parser.add_argument("searches", nargs="*")
    arguments = parser.parse_args(argv)
    failed = False
    result = arguments.result.format(corner=arguments.corner)
    if arguments.pulses:
        for name in arguments.searches or PULSES:
            try:
                width, full, short = run_pulse_check(name, arguments.corner, arguments.netlist,
                                                     result, arguments.work)
            except (ArcError, OSError) as error:
                print(f"sweepread: {name}: {error}", file=sys.stderr)
                failed = True
                continue
            verdict = "holds" if full and not short else "DOES NOT HOLD"
            print(f"sweepread: {name} at {arguments.corner}: {width * 1000:.1f} ps "
                  f"{'works' if full else 'fails'}, {SHORT_SHARE:.0%} shorter "
                  f"{'works' if short else 'fails'}, {verdict}")
            failed = failed or not full or short
        return 1 if failed else 0
    for name in arguments.searches or CHECKED:
        try:
            centre, found, _, _ = run_sweep(name, arguments.corner, arguments.netlist, result,
                                            arguments.work)
        except (ArcError, OSError) as error:
            print(f"sweepread: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        gap = found - centre
        verdict = "agrees" if abs(gap) <= AGREEMENT_NS else "DISAGREES"
        print(f"sweepread: {name} at {arguments.corner}: bisection {centre * 1000:.1f} ps, "
              f"sweep {found * 1000:.1f} ps, {gap * 1000:+.1f} ps, {verdict}")
        failed = failed or abs(gap) > AGREEMENT_NS
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
