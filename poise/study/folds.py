# ----------------------------------------------------------------------------
# folds.py  Margins of pomx_dfbbp_1 from DC sweeps of broken loops
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from poise.netlist import TEMPLATES
from poise.study.margins import (CASES, HOLD_NET, PORTS, WRITE_NET, MarginError, run_ngspice,
                                 split_netlist)
from poise.study.netedit import devices_gated, split_net

MASTER_BREAK = "mb_k"
SLAVE_BREAK = "sb_k"
GATE_INPUT = "sa_k"

# The loop input is swept in LOOP_STEP_V steps, and the source in the split net
# on a grid of FOLD_STEP_V around the bisection's margin.
LOOP_STEP_V = 0.005
FOLD_STEP_V = 0.002
FOLD_POINTS = 11
FOLD_MOVES = 3
SOURCE_STEP_V = 0.001
BUTTERFLY_STEP_V = 0.002
GAP_FLOOR_V = 1e-4


@dataclass(frozen=True)
class Sweep:
    about: str
    setup: list
    source: str
    start: float
    stop: float
    step: float
    file: str
    vectors: list


# ============================================================================
# Netlist
# ============================================================================

def broken_netlist(text):
    """The split flop with the keeper's input cut from mb and the sf gate's from sb."""
    text = split_netlist(text)
    keeper = devices_gated(text, "mb", drains={"ma", "xmf"})
    text = split_net(text, "mb", keeper, MASTER_BREAK, terminals=(2,))
    gate = devices_gated(text, "sb", drains={"sf", "xsf"})
    return split_net(text, "sb", gate, SLAVE_BREAK, terminals=(2,))


def render(netlist, header, vdd, case, sweeps, gate_input=False, deck="folds.sp"):
    # A held loop input sits at its stored level; in transparency mb follows D.
    if case.loop == "master":
        master_level, slave_level = (vdd if case.forced_high else 0), 0
    else:
        master_level, slave_level = (vdd if case.d_high else 0), (vdd if case.forced_high else 0)
    return TEMPLATES.get_template("study/folds.sp.j2").render(
        title=f", {case.name}", deck=deck, header=header, netlist=netlist, ports=PORTS,
        vdd=f"{vdd:g}", d_level=f"{vdd if case.d_high else 0:g}", write_net=WRITE_NET,
        hold_net=HOLD_NET, master_break=MASTER_BREAK, slave_break=SLAVE_BREAK,
        master_level=f"{master_level:g}", slave_level=f"{slave_level:g}",
        gate_input=GATE_INPUT if gate_input else None,
        sweeps=sweeps)


# ============================================================================
# Reading
# ============================================================================

def read_sweep(path, vectors):
    """Columns of a wrdata file, keyed by vector name, with the sweep first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MarginError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MarginError(f"{path}: empty")
    header = lines[0].split()
    if header[1:] != list(vectors):
        raise MarginError(f"{path}: columns {' '.join(header)}, not the sweep and "
                          f"{' '.join(vectors)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MarginError(f"{path} line {number}: unread {line!r}") from None
        if len(values) != len(header):
            raise MarginError(f"{path} line {number}: {len(values)} columns")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise MarginError(f"{path}: fewer than three points")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise MarginError(f"{path}: the sweep does not rise")
    return dict(zip(["sweep", *vectors], columns))


def crossing(xs, ys, level=0.0):
    """The first x where y crosses the level, interpolated."""
    for index in range(1, len(xs)):
        before, after = ys[index - 1] - level, ys[index] - level
        if before == 0:
            return xs[index - 1]
        if before * after < 0:
            return xs[index - 1] + (xs[index] - xs[index - 1]) * before / (before - after)
    if ys[-1] == level:
        return xs[-1]
    raise MarginError("no crossing")


def loop_excess(inputs, outputs, held_high):
    """How far the broken loop's output passes its input on the stored side.

    Oriented so that the stored state lies toward the end of the list, the
    largest excess after the deepest shortfall is positive while the stored
    state exists and reaches zero where it folds into the metastable point.
    """
    pairs = list(zip(inputs, outputs))
    if not held_high:
        pairs = [(-x, -y) for x, y in reversed(pairs)]
    excess = [y - x for x, y in pairs]
    deepest = min(range(len(excess)), key=lambda index: (excess[index], index))
    return max(excess[deepest:])


# ============================================================================
# Fold of the stored state
# ============================================================================

def fold_sweeps(case, vdd, centre):
    node = "mb" if case.loop == "master" else "sb"
    loop_source = "vmaster_loop" if case.loop == "master" else "vslave_loop"
    loop_net = MASTER_BREAK if case.loop == "master" else SLAVE_BREAK
    sweeps = []
    for index in range(FOLD_POINTS):
        value = centre + (index - FOLD_POINTS // 2) * FOLD_STEP_V
        if not 0 < value < vdd:
            raise MarginError(f"{case.name}: fold grid point {value:g} V lies outside the supply")
        sweeps.append(Sweep(
            about=f"{case.name}, source {value:.4f} V", file=f"{case.name}_{index:02d}.txt",
            setup=[f"alter {case.source} dc = {case.sign * value:.6f}"],
            source=loop_source, start=0, stop=round(vdd, 6), step=LOOP_STEP_V,
            vectors=[f"v(xdut.{loop_net})", f"v(xdut.{node})"]))
    return sweeps


def fold_from_files(case, vdd, centre, folder):
    """The source at which the stored state folds, interpolated on the grid."""
    node = "mb" if case.loop == "master" else "sb"
    loop_net = MASTER_BREAK if case.loop == "master" else SLAVE_BREAK
    values, excesses = [], []
    for index in range(FOLD_POINTS):
        vectors = [f"v(xdut.{loop_net})", f"v(xdut.{node})"]
        columns = read_sweep(Path(folder) / f"{case.name}_{index:02d}.txt", vectors)
        values.append(centre + (index - FOLD_POINTS // 2) * FOLD_STEP_V)
        excesses.append(loop_excess(columns[vectors[0]], columns[vectors[1]], case.forced_high))
    return fold_of(case, values, excesses)


def fold_of(case, values, excesses):
    """The zero of the excess along the source, which must be crossed once on the grid.

    A grid that lies wholly on one side raises FoldOutside with the direction
    in which the fold lies.
    """
    signs = [excess > 0 for excess in excesses]
    changes = sum(1 for a, b in zip(signs, signs[1:]) if a != b)
    # A write fails while the stored state exists, so its excess rises with the
    # source; a hold fails once it is gone, so its excess falls.
    rising = case.kind == "write"
    if changes == 0:
        raise FoldOutside(case.name, values, +1 if signs[0] != rising else -1)
    if changes != 1 or signs[0] == rising:
        raise MarginError(f"{case.name}: the stored state does not fold once between "
                          f"{values[0]:g} and {values[-1]:g} V")
    return crossing(values, excesses)


class FoldOutside(MarginError):
    def __init__(self, name, values, direction):
        side = "above" if direction > 0 else "below"
        super().__init__(f"{name}: the fold lies {side} {values[0]:g} to {values[-1]:g} V")
        self.direction = direction


def fold(netlist_text, header, vdd, case, centre, folder):
    """The margin of one case from the fold of its broken loop, to 0.1 mV.

    A grid that misses the fold is moved by its own span, at most
    FOLD_MOVES times.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "broken.spice").write_text(broken_netlist(netlist_text))
    span = (FOLD_POINTS - 1) * FOLD_STEP_V
    for move in range(FOLD_MOVES + 1):
        text = render("broken.spice", header, vdd, case, fold_sweeps(case, vdd, centre))
        output, log = run_ngspice(folder, "folds.sp", text)
        if f"poise end {FOLD_POINTS}" not in output:
            raise MarginError(f"{log}: the deck did not reach its end")
        try:
            return fold_from_files(case, vdd, centre, folder)
        except FoldOutside as outside:
            if move == FOLD_MOVES:
                raise MarginError(f"{folder}: {outside}") from None
            centre += outside.direction * span


# ============================================================================
# Second methods
# ============================================================================

def write_by_open_loop(netlist_text, header, vdd, case, folder):
    """The source at which ma meets mb with the keeper held at its stored input."""
    if case.kind != "write":
        raise MarginError(f"{case.name} is not a write")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "broken.spice").write_text(broken_netlist(netlist_text))
    start, stop = sorted((0, case.sign * vdd))
    sweep = Sweep(about=f"{case.name}, source swept with the keeper held", file="open_loop.txt",
                  setup=[], source=case.source, start=start, stop=stop, step=SOURCE_STEP_V,
                  vectors=["v(xdut.ma)", "v(xdut.mb)"])
    output, log = run_ngspice(folder, "open_loop.sp",
                              render("broken.spice", header, vdd, case, [sweep]))
    if "poise end 1" not in output:
        raise MarginError(f"{log}: the deck did not reach its end")
    columns = read_sweep(folder / "open_loop.txt", sweep.vectors)
    difference = [a - b for a, b in zip(columns["v(xdut.ma)"], columns["v(xdut.mb)"])]
    magnitudes = [abs(value) for value in columns["sweep"]]
    order = sorted(range(len(magnitudes)), key=lambda index: magnitudes[index])
    try:
        return crossing([magnitudes[i] for i in order], [difference[i] for i in order])
    except MarginError:
        raise MarginError(f"{case.name}: ma never meets mb in the open-loop sweep") from None


def largest_square(first, second):
    """Sides of the largest squares in the two lobes of a butterfly plot.

    first holds (x, y) of the gate from x to y; second holds (y, x) of the
    gate from y back to x. Each lobe's square has its diagonal along x = y, so
    its side is the largest distance between the curves along that diagonal,
    at equal x - y, over the square root of 2.
    """
    rotate = lambda x, y: ((x - y) / math.sqrt(2), (x + y) / math.sqrt(2))
    one = sorted(rotate(x, y) for x, y in first)
    two = sorted(rotate(x, y) for y, x in second)
    low = max(one[0][0], two[0][0])
    high = min(one[-1][0], two[-1][0])
    if high <= low:
        raise MarginError("the butterfly curves do not overlap")

    def along(curve, u):
        us = [point[0] for point in curve]
        for index in range(1, len(curve)):
            if us[index - 1] <= u <= us[index]:
                (u0, v0), (u1, v1) = curve[index - 1], curve[index]
                return v0 if u1 == u0 else v0 + (v1 - v0) * (u - u0) / (u1 - u0)
        raise MarginError("the butterfly curve is not single-valued")

    samples = 2000
    us = [min(high, low + (high - low) * index / samples) for index in range(samples + 1)]
    gaps = [along(one, u) - along(two, u) for u in us]

    # The curves cross at the two stored states and at the metastable point
    # between them; each lobe runs from the metastable crossing to its
    # neighbour, or to the end of the overlap.
    # gaps within GAP_FLOOR_V of zero, where the curves run together on a
    # rail, take no sign
    signed = [index for index, gap in enumerate(gaps) if abs(gap) > GAP_FLOOR_V]
    changes = [index for previous, index in zip(signed, signed[1:])
               if (gaps[previous] > 0) != (gaps[index] > 0)]
    if len(changes) % 2 == 0:
        raise MarginError(f"the butterfly curves cross {len(changes)} times, not an odd number")
    middle = len(changes) // 2
    start = changes[middle - 1] if middle > 0 else 0
    stop = changes[middle + 1] if middle + 1 < len(changes) else len(gaps)
    left = max(abs(gap) for gap in gaps[start:changes[middle]])
    right = max(abs(gap) for gap in gaps[changes[middle]:stop])
    return {"upper": left / math.sqrt(2), "lower": right / math.sqrt(2)}


def hold_by_butterfly(netlist_text, header, vdd, folder):
    """The slave's squares, from sb against sa and sf against sb."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The sb gate's input is cut from sa as well, so that neither sweep loads
    # the other gate's output through T4.
    text = broken_netlist(netlist_text)
    gate = devices_gated(text, "sa", drains={"sb", "xsb"})
    (folder / "broken.spice").write_text(split_net(text, "sa", gate, GATE_INPUT, terminals=(2,)))
    case = next(case for case in CASES if case.name == "hold1")
    sweeps = [
        Sweep(about="sb against sa", setup=[], source="vsa", start=0, stop=round(vdd, 6),
              step=BUTTERFLY_STEP_V, file="butterfly_sb.txt", vectors=["v(xdut.sb)"]),
        Sweep(about="sf against sb", setup=[], source="vslave_loop", start=0,
              stop=round(vdd, 6), step=BUTTERFLY_STEP_V, file="butterfly_sf.txt",
              vectors=["v(xdut.sf)"]),
    ]
    output, log = run_ngspice(folder, "butterfly.sp",
                              render("broken.spice", header, vdd, case, sweeps, gate_input=True))
    if "poise end 2" not in output:
        raise MarginError(f"{log}: the deck did not reach its end")
    sb = read_sweep(folder / "butterfly_sb.txt", ["v(xdut.sb)"])
    sf = read_sweep(folder / "butterfly_sf.txt", ["v(xdut.sf)"])
    first = list(zip(sb["sweep"], sb["v(xdut.sb)"]))
    second = list(zip(sf["sweep"], sf["v(xdut.sf)"]))
    squares = largest_square(first, second)
    # sa high with sb low lies at positive x - y, the lower lobe
    return {"hold1": squares["lower"], "hold0": squares["upper"]}
