# ----------------------------------------------------------------------------
# constraints.py  Setup, hold, recovery, removal and pulse-width searches
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

from poise.characterise.arcs import ArcError
from poise.characterise.grid import CONSTRAINT_NS, SIDE_TRANSITION_NS, ramp_ns

# A pushout search passes while clock-to-Q stays within PUSHOUT of its value
# with the constrained edge far away; a kept-state search passes while Q and
# Q_N stay on their forced sides from the release until CLK has fallen.
PUSHOUT = 0.10
RAIL_SHARE = 0.10

# Offsets are whole ps, so a search ends on the least passing offset of the
# 1 ps grid whatever bracket it starts from. A search whose solved
# neighbours give an additive prediction (the neighbour above, the one
# beside, less the one on their diagonal) starts PREDICTED_PS either side of
# it, one with neighbours alone NEIGHBOUR_PS beyond their range, and the
# first of a table from its family's first bracket. A side that does not
# hold is moved out by the width, which doubles, at most EXPANSIONS times,
# and the failed or passed try becomes the other side of the bracket.
# Bisection stops at RESOLUTION_PS; TRIES bounds the tries of one search.
RESOLUTION_PS = 1
RESOLUTION_NS = RESOLUTION_PS / 1000
PREDICTED_PS = 8
NEIGHBOUR_PS = 32
EXPANSIONS = 8
TRIES = 40

# transient step cap; clock-to-Q moved by 1.3 ps from a 20 ps to a 10 ps cap
STEP_NS = 0.01

# Time before the searched edges: the start state is forced from 0 and
# released at LEAD_NS, then left for SETTLE_NS. The first ramp of the searched
# edges starts GAP_NS after that at every offset, so each try simulates no
# more quiet time than the state needs; a CLK pulse starts PULSE_LEAD_NS after
# it. OFFSET_FLOOR_NS bounds a search that runs away.
LEAD_NS = 0.1
SETTLE_NS = 1.0
GAP_NS = 0.5
PULSE_LEAD_NS = 1.0
OFFSET_FLOOR_NS = -3.0
WINDOW_NS = 2.5
KEEP_NS = 1.0
REMOVAL_HIGH_NS = 3.0
PULSE_START_NS = 0.5

# the searched value is the constraint, as Liberty defines it, in ps
FIRST_BRACKET = {
    "setup": (-250, 750), "hold": (-250, 750), "recovery": (-250, 750),
    "removal": (-250, 750), "pulse": (None, 1000),
}
REFERENCE_NS = 2.0


class ConstraintError(ArcError):
    pass


# ============================================================================
# Stimulus
# ============================================================================

@dataclass(frozen=True)
class Time:
    """A time of the form base + coef * offset + lead * the search's lead, in ns."""
    base: float
    coef: float = 0.0
    lead: float = 0.0

    def at(self, offset, lead=0.0):
        return self.base + self.coef * offset + self.lead * lead

    def shift(self, span):
        return Time(self.base + span, self.coef, self.lead)


def lead_at(forms, offset):
    """The greatest of the (constant, coefficient) forms at an offset, in ns."""
    return max(constant + coefficient * offset for constant, coefficient in forms) \
        if forms else 0.0


@dataclass
class Search:
    name: str
    arc: str               # setup_rise, hold_fall, recovery_SET_B, removal_RESET_B, pulse_CLK_high
    family: str            # setup, hold, recovery, removal, pulse
    criterion: str         # pushout, kept, captured
    constrained_ns: float
    related_ns: float
    sources: dict          # pin -> [(Time, level)]
    stop: Time
    measures: dict         # name -> ngspice meas arguments with Time placeholders
    expect: dict           # Q and Q_N after a pass
    neighbours: list = field(default_factory=list)
    predict: tuple = ()    # (above, beside, diagonal) indices of an additive prediction
    reference: bool = False
    lead: tuple = ()       # (constant, coefficient) forms whose greatest is the lead

    def lead_at(self, offset):
        return lead_at(self.lead, offset)

    def time_at(self, time, offset):
        return time.at(offset, self.lead_at(offset))


def ramp(pin_points, pin, start, level, transition):
    """A straight ramp from the pin's last level, starting at start (a Time)."""
    last = pin_points[pin][-1][1]
    if last == level:
        raise ConstraintError(f"{pin} is already at {level}")
    pin_points[pin].append((start, last))
    pin_points[pin].append((start.shift(ramp_ns(transition)), level))


def start_state(stored):
    """Levels and forcing edges that leave the flop holding the bit at READY."""
    force = "RESET_B" if stored == 0 else "SET_B"
    points = {"CLK": [(Time(0), 0)], "D": [(Time(0), stored)],
              "SET_B": [(Time(0), 1)], "RESET_B": [(Time(0), 1)]}
    points[force] = [(Time(0), 0)]
    ramp(points, force, Time(LEAD_NS), 1, SIDE_TRANSITION_NS)
    return points


READY_NS = LEAD_NS + ramp_ns(SIDE_TRANSITION_NS) + SETTLE_NS


def half(transition):
    return ramp_ns(transition) / 2


# ============================================================================
# Searches
# ============================================================================

def pushout_search(name, arc, family, data_ns, clock_ns, stored, d_level, moving, sign):
    """A search whose constrained edge moves against a fixed rising CLK at tc.

    The flop holds stored and D stands at d_level. moving is the pin that
    moves (D, SET_B or RESET_B) with its new level, and sign is -1 where its
    edge comes before CLK (setup, recovery) and +1 after (hold). Q must take
    the new D for a setup, and the old D for a hold or a recovery.
    """
    pin, level = moving
    points = start_state(stored)
    points["D"] = [(Time(0), d_level)]
    if pin in ("SET_B", "RESET_B"):
        # the asynchronous input holds the forced state until its release
        points[pin] = [(Time(0), 0)]
    # CLK crosses half the supply at tc, the earlier ramp starting GAP_NS after READY_NS
    tc = Time(READY_NS + GAP_NS, 0, 1)
    ramp(points, "CLK", tc.shift(-half(clock_ns)), 1, clock_ns)
    ramp(points, pin, Time(tc.base - half(data_ns), sign, 1), level, data_ns)
    captured = level if family == "setup" else d_level
    end = tc.shift(WINDOW_NS + half(clock_ns))
    measures = {
        "tcq": {"kind": "delay", "trig_at": tc.shift(-half(clock_ns)),
                "edge": "rise" if captured else "fall"},
        "q_end": {"kind": "level", "pin": "q", "at": end},
        "qn_end": {"kind": "level", "pin": "q_n", "at": end},
    }
    return Search(name, arc, family, "pushout", data_ns, clock_ns, points, end.shift(0.05),
                  measures, {"Q": captured, "Q_N": 1 - captured}, reference=True,
                  lead=((half(clock_ns), 0.0), (half(data_ns), -sign)))


def removal_search(name, arc, pin_ns, clock_ns, pin):
    """SET_B or RESET_B released after CLK rises, with D opposing the forced state."""
    forced = 1 if pin == "SET_B" else 0
    points = start_state(forced)
    points[pin] = [(Time(0), 0)]
    points["D"] = [(Time(0), 1 - forced)]
    tc = Time(READY_NS + GAP_NS, 0, 1)
    ramp(points, "CLK", tc.shift(-half(clock_ns)), 1, clock_ns)
    release = Time(tc.base, 1, 1)
    ramp(points, pin, release.shift(-half(pin_ns)), 1, pin_ns)
    # CLK stays high for a fixed time, so a release before CLK rises still
    # meets a whole clock pulse; the searched releases lie well inside it
    fall = tc.shift(REMOVAL_HIGH_NS)
    ramp(points, "CLK", fall.shift(-half(clock_ns)), 0, clock_ns)
    search = kept(name, arc, "removal", pin_ns, clock_ns, points, release, fall, forced)
    search.lead = ((half(clock_ns), 0.0), (half(pin_ns), -1.0))
    return search


def pulse_search(name, arc, pin, level, transition):
    """The shortest pulse of CLK high or low, or of SET_B or RESET_B low."""
    if pin == "CLK":
        # the flop must capture a D that opposes Q and hold it
        points = start_state(0)
        points["D"] = [(Time(0), 0)]
        if level == 1:
            ramp(points, "D", Time(READY_NS), 1, SIDE_TRANSITION_NS)
            start = READY_NS + PULSE_LEAD_NS
            ramp(points, "CLK", Time(start - half(transition)), 1, transition)
            ramp(points, "CLK", Time(start - half(transition), 1), 0, transition)
            end = Time(start + WINDOW_NS, 1)
        else:
            start = READY_NS + 0.5
            ramp(points, "CLK", Time(start - half(transition)), 1, transition)
            ramp(points, "D", Time(start + 0.5), 1, SIDE_TRANSITION_NS)
            low = start + PULSE_LEAD_NS
            ramp(points, "CLK", Time(low - half(transition)), 0, transition)
            ramp(points, "CLK", Time(low - half(transition), 1), 1, transition)
            end = Time(low + WINDOW_NS, 1)
        measures = {
            "q_end": {"kind": "level", "pin": "q", "at": end},
            "qn_end": {"kind": "level", "pin": "q_n", "at": end},
        }
        return Search(name, arc, "pulse", "captured", transition, transition, points,
                      end.shift(0.05), measures, {"Q": 1, "Q_N": 0})

    # SET_B or RESET_B low while CLK is high, with D opposing the forced state
    forced = 1 if pin == "SET_B" else 0
    points = start_state(1 - forced)
    points["D"] = [(Time(0), 1 - forced)]
    start = READY_NS + 0.5
    ramp(points, "CLK", Time(start - half(SIDE_TRANSITION_NS)), 1, SIDE_TRANSITION_NS)
    begin = start + PULSE_START_NS
    ramp(points, pin, Time(begin - half(transition)), 0, transition)
    release = Time(begin, 1)
    ramp(points, pin, release.shift(-half(transition)), 1, transition)
    fall = release.shift(half(transition) + KEEP_NS + half(SIDE_TRANSITION_NS))
    ramp(points, "CLK", fall.shift(-half(SIDE_TRANSITION_NS)), 0, SIDE_TRANSITION_NS)
    return kept(name, arc, "pulse", transition, SIDE_TRANSITION_NS, points, release, fall,
                forced)


def kept(name, arc, family, pin_ns, clock_ns, points, release, fall, forced):
    high, low = ("q", "q_n") if forced else ("q_n", "q")
    measures = {
        "high_min": {"kind": "min", "pin": high, "from": release, "to": fall},
        "low_max": {"kind": "max", "pin": low, "from": release, "to": fall},
        "high_end": {"kind": "level", "pin": high, "at": fall},
        "low_end": {"kind": "level", "pin": low, "at": fall},
    }
    return Search(name, arc, family, "kept", pin_ns, clock_ns, points, fall.shift(0.05),
                  measures, {"Q": forced, "Q_N": 1 - forced})


# ============================================================================
# Tables
# ============================================================================

SNAKE = [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]


def table_searches(arc, make):
    """The nine searches of one table in an order where each follows a neighbour,
    with an additive prediction wherever a neighbour above or below, one
    beside and the point on their diagonal are solved."""
    searches = []
    solved = {}
    for number, (row, column) in enumerate(SNAKE):
        search = make(f"{arc}.c{row}.r{column}", CONSTRAINT_NS[row], CONSTRAINT_NS[column])
        search.neighbours = [solved[key] for key in
                             ((row - 1, column), (row + 1, column), (row, column - 1),
                              (row, column + 1)) if key in solved]
        for other_row in (row - 1, row + 1):
            for other_column in (column - 1, column + 1):
                keys = ((other_row, column), (row, other_column), (other_row, other_column))
                if not search.predict and all(key in solved for key in keys):
                    search.predict = tuple(solved[key] for key in keys)
        solved[row, column] = number
        searches.append(search)
    return searches


def arc_tables(pins):
    """Every constraint table of a flop with the given asynchronous inputs."""
    tables = {}
    for edge, level in (("rise", 1), ("fall", 0)):
        tables[f"setup_{edge}"] = table_searches(
            f"setup_{edge}", lambda name, data, clock, level=level, edge=edge: pushout_search(
                name, f"setup_{edge}", "setup", data, clock, 1 - level, 1 - level,
                ("D", level), -1))
        tables[f"hold_{edge}"] = table_searches(
            f"hold_{edge}", lambda name, data, clock, level=level, edge=edge: pushout_search(
                name, f"hold_{edge}", "hold", data, clock, level, 1 - level, ("D", level), 1))
    for pin in pins:
        forced = 1 if pin == "SET_B" else 0
        tables[f"recovery_{pin}"] = table_searches(
            f"recovery_{pin}", lambda name, data, clock, pin=pin, forced=forced: pushout_search(
                name, f"recovery_{pin}", "recovery", data, clock, forced, 1 - forced, (pin, 1),
                -1))
        tables[f"removal_{pin}"] = table_searches(
            f"removal_{pin}", lambda name, data, clock, pin=pin: removal_search(
                name, f"removal_{pin}", data, clock, pin))
    return tables


def pulse_searches(pins):
    # Pulses are taken with the sharpest edges of the grid, because a pulse
    # can be no shorter than its own ramps and the middle ramp is 0.25 ns.
    transition = CONSTRAINT_NS[0]
    searches = [pulse_search("pulse_CLK_high", "pulse_CLK_high", "CLK", 1, transition),
                pulse_search("pulse_CLK_low", "pulse_CLK_low", "CLK", 0, transition)]
    for pin in pins:
        searches.append(pulse_search(f"pulse_{pin}_low", f"pulse_{pin}_low", pin, 0,
                                     transition))
    return searches


# ============================================================================
# Decisions
# ============================================================================

def passes(search, vdd, figures, reference):
    """Whether one try meets the search's criterion.

    A pushout try whose Q never crossed half the supply has a tcq of None,
    which fails rather than reading as zero.
    """
    if search.criterion == "pushout":
        tcq = figures["tcq"]
        if tcq is None or tcq <= 0:
            return False
        if reference is None or reference <= 0:
            raise ConstraintError(f"{search.name}: no reference clock-to-Q")
        levels = at_rails(vdd, figures["q_end"], search.expect["Q"]) and \
            at_rails(vdd, figures["qn_end"], search.expect["Q_N"])
        return tcq <= (1 + PUSHOUT) * reference and levels
    if search.criterion == "kept":
        return (figures["high_min"] > vdd / 2 and figures["low_max"] < vdd / 2
                and at_rails(vdd, figures["high_end"], 1) and at_rails(vdd, figures["low_end"], 0))
    if search.criterion == "captured":
        return at_rails(vdd, figures["q_end"], 1) and at_rails(vdd, figures["qn_end"], 0)
    raise ConstraintError(f"{search.name}: unknown criterion {search.criterion}")


def at_rails(vdd, value, level):
    return value > (1 - RAIL_SHARE) * vdd if level else value < RAIL_SHARE * vdd


def floor_ps(search):
    """The least offset whose edges stay in order, in whole ps: a pulse is at
    least its whole ramp."""
    if search.family == "pulse":
        return math.ceil((2 * half(search.constrained_ns) + 0.005) * 1000 - 1e-6)
    return math.ceil(OFFSET_FLOOR_NS * 1000 - 1e-6)


def floor(search):
    return floor_ps(search) / 1000


def seed(search, results):
    """The first bracket and width of a search in whole ps, from its solved
    neighbours (results in ps by search index) or its family's first bracket."""
    if search.predict:
        above, beside, diagonal = (results[index] for index in search.predict)
        guess = above + beside - diagonal
        return guess - PREDICTED_PS, guess + PREDICTED_PS, PREDICTED_PS
    if search.neighbours:
        values = [results[index] for index in search.neighbours]
        return min(values) - NEIGHBOUR_PS, max(values) + NEIGHBOUR_PS, NEIGHBOUR_PS
    low, high = FIRST_BRACKET[search.family]
    low = floor_ps(search) if low is None else low
    return low, high, (high - low) // 2


def replay(search, tries, vdd, reference, start):
    """The search's bracket in ps from its printed tries, checked step by step.

    tries lists (phase, offset in ps, figures, decision) in order, and start
    is the seed's (low, high, width). The replay makes every decision again
    from the figures and follows the same bracket, so a deck that moved its
    bracket wrongly or mis-read a level fails here.
    """
    low, high, width = start
    phase, expansions, offset, known = 0, 0, low, False
    for number, (printed_phase, printed_offset, figures, decision) in enumerate(tries):
        if printed_phase != phase or printed_offset != offset:
            raise ConstraintError(f"{search.name}: try {number} at {printed_offset:g} ps in "
                                  f"phase {printed_phase}, not {offset:g} ps in phase {phase}")
        passed = passes(search, vdd, figures, reference)
        if passed != decision:
            raise ConstraintError(f"{search.name}: the deck's decision at {offset:g} ps "
                                  f"differs from its figures")
        if phase == 0:
            if passed:
                if low - width < floor_ps(search):
                    raise ConstraintError(f"{search.name}: passes at {low:g} ps, and the "
                                          f"next step would pass the shortest that its edges "
                                          f"allow")
                expansions += 1
                high, known = low, True
                low -= width
                width *= 2
                offset = low
            elif known:
                phase = 2
            else:
                phase, offset = 1, high
        elif phase == 1:
            if passed:
                phase = 2
            else:
                expansions += 1
                low = high
                high += width
                width *= 2
                offset = high
        else:
            if passed:
                high = offset
            else:
                low = offset
        if expansions > EXPANSIONS:
            raise ConstraintError(f"{search.name}: the bracket does not hold after "
                                  f"{EXPANSIONS} expansions")
        if phase == 2:
            if high - low <= RESOLUTION_PS:
                if number != len(tries) - 1:
                    raise ConstraintError(f"{search.name}: tries run on past the resolution")
                return low, high
            offset = (low + high) // 2
    raise ConstraintError(f"{search.name}: the search stopped at {low:g} to {high:g} ps, "
                          f"wider than {RESOLUTION_PS:g} ps")


# ============================================================================
# Decks
# ============================================================================

PINS = ("CLK", "D", "SET_B", "RESET_B")
MEASURE_ORDER = {"pushout": ["tcq", "q_end", "qn_end"],
                 "kept": ["high_min", "low_max", "high_end", "low_end"],
                 "captured": ["q_end", "qn_end"]}


def seconds(time, variable="off"):
    """An ngspice expression in seconds for a Time of the offset and the lead."""
    if time.coef == 0 and time.lead == 0:
        return f"{time.base:.9g}e-9"
    terms = [f"{time.base:.9g}"]
    if time.coef:
        terms.append(f"{time.coef:g} * {variable}")
    if time.lead:
        terms.append(f"{time.lead:g} * lead")
    return f"({' + '.join(terms)}) * 1e-9"


def lead_lines(search):
    """lets that set the vector lead to the greatest of the search's forms."""
    if not search.lead:
        return ["let lead = 0"]
    (constant, coefficient), *others = search.lead
    lines = [f"let lead = {constant:.9g} + {coefficient:g} * off"]
    for constant, coefficient in others:
        lines += [f"if {constant:.9g} + {coefficient:g} * off gt lead",
                  f"  let lead = {constant:.9g} + {coefficient:g} * off", "end"]
    return lines


def source_lines(search, vdd):
    """lets that place every corner of every source, then the alter of each source."""
    lines = lead_lines(search)
    for pin in PINS:
        points = search.sources.get(pin)
        if points is None:
            raise ConstraintError(f"{search.name}: no points for {pin}")
        words = []
        for index, (time, level) in enumerate(points):
            vector = f"t_{pin.lower()}_{index}"
            lines.append(f"let {vector} = {seconds(time)}")
            words.append(f"$&{vector} {level * vdd:.6g}")
        lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(words)} ]")
    return lines


def measure_lines(search, vdd):
    # A measurement writes into its const vector, so each is set back to -1
    # first; one that fails then reads -1 rather than the last try's value.
    lines = [f"let {name} = -1" for name in MEASURE_ORDER[search.criterion]]
    for name in MEASURE_ORDER[search.criterion]:
        spec = search.measures[name]
        if spec["kind"] == "delay":
            lines.append(f"let t_trig = {seconds(spec['trig_at'])}")
            lines.append(f"meas tran {name} trig v(clk) val={vdd / 2:.6g} td=$&t_trig rise=1 "
                         f"targ v(q) val={vdd / 2:.6g} td=$&t_trig {spec['edge']}=1")
        elif spec["kind"] == "level":
            lines.append(f"let t_at = {seconds(spec['at'])}")
            lines.append(f"meas tran {name} find v({spec['pin']}) at=$&t_at")
        else:
            lines.append(f"let t_from = {seconds(spec['from'])}")
            lines.append(f"let t_to = {seconds(spec['to'])}")
            lines.append(f"meas tran {name} {spec['kind']} v({spec['pin']}) from=$&t_from "
                         f"to=$&t_to")
    return lines


def decision_line(search, vdd):
    high, low = (1 - RAIL_SHARE) * vdd, RAIL_SHARE * vdd
    if search.criterion == "pushout":
        q, qn = ("q_end gt", "qn_end lt") if search.expect["Q"] else ("q_end lt", "qn_end gt")
        q_level, qn_level = (high, low) if search.expect["Q"] else (low, high)
        return (f"let decision = (tcq gt 0) & (tcq le {1 + PUSHOUT:g} * reference) & "
                f"({q} {q_level:.6g}) & ({qn} {qn_level:.6g})")
    if search.criterion == "kept":
        return (f"let decision = (high_min gt {vdd / 2:.6g}) & (low_max lt {vdd / 2:.6g}) & "
                f"(high_end gt {high:.6g}) & (low_end lt {low:.6g})")
    return f"let decision = (q_end gt {high:.6g}) & (qn_end lt {low:.6g})"


def search_lines(index, search, vdd):
    """The control lines of one search: its reference, bracket and bisection,
    with offsets in whole ps in the vector off_ps and in ns in off."""
    lines = [f"* {search.name}"]
    if search.predict:
        above, beside, diagonal = search.predict
        lines += [f"let guess = results[{above}] + results[{beside}] - results[{diagonal}]",
                  f"let lo = guess - {PREDICTED_PS}", f"let hi = guess + {PREDICTED_PS}",
                  f"let width = {PREDICTED_PS}"]
    elif search.neighbours:
        first, *others = search.neighbours
        lines += [f"let lo = results[{first}] - {NEIGHBOUR_PS}",
                  f"let hi = results[{first}] + {NEIGHBOUR_PS}"]
        for other in others:
            lines += [f"if results[{other}] - {NEIGHBOUR_PS} lt lo",
                      f"  let lo = results[{other}] - {NEIGHBOUR_PS}", "end",
                      f"if results[{other}] + {NEIGHBOUR_PS} gt hi",
                      f"  let hi = results[{other}] + {NEIGHBOUR_PS}", "end"]
        lines.append(f"let width = {NEIGHBOUR_PS}")
    else:
        low, high, width = seed(search, {})
        lines += [f"let lo = {low}", f"let hi = {high}", f"let width = {width}"]
    measured = " ".join(f"$&{name}" for name in MEASURE_ORDER[search.criterion])
    step = f"{STEP_NS * 1e3:g}p"

    if search.reference:
        lines += [f"let off = {REFERENCE_NS:g}"]
        lines += source_lines(search, vdd)
        lines += [f"let t_stop = {seconds(search.stop)}", f"tran {step} $&t_stop"]
        lines += ["let tcq = -1"] + [line for line in measure_lines(search, vdd)
                                     if line.startswith(("let t_trig", "meas tran tcq"))]
        lines += ["let reference = tcq", f'echo "poise reference {search.name} $&reference"',
                  "destroy all"]

    lines += ["let phase = 0", "let expansions = 0", "let tries = 0", "let known = 0",
              "let off_ps = lo", f"while tries lt {TRIES}", "let tries = tries + 1",
              "let off = off_ps / 1000"]
    lines += source_lines(search, vdd)
    lines += [f"let t_stop = {seconds(search.stop)}", f"tran {step} $&t_stop"]
    lines += measure_lines(search, vdd)
    lines += [decision_line(search, vdd),
              f'echo "poise try {search.name} $&phase $&off_ps {measured} $&decision"',
              "destroy all",
              "if phase eq 0",
              "  if decision",
              f"    if lo - width lt {floor_ps(search)}",
              f'      echo "poise floor {search.name}"',
              "      break",
              "    end",
              "    let expansions = expansions + 1",
              "    let hi = lo",
              "    let known = 1",
              "    let lo = lo - width",
              "    let width = width * 2",
              "    let off_ps = lo",
              "  else",
              "    if known",
              "      let phase = 2",
              "    else",
              "      let phase = 1",
              "      let off_ps = hi",
              "    end",
              "  end",
              "else",
              "  if phase eq 1",
              "    if decision",
              "      let phase = 2",
              "    else",
              "      let expansions = expansions + 1",
              "      let lo = hi",
              "      let hi = hi + width",
              "      let width = width * 2",
              "      let off_ps = hi",
              "    end",
              "  else",
              "    if decision",
              "      let hi = off_ps",
              "    else",
              "      let lo = off_ps",
              "    end",
              "  end",
              "end",
              f"if expansions gt {EXPANSIONS}",
              "  break",
              "end",
              "if phase eq 2",
              f"  if hi - lo le {RESOLUTION_PS}",
              "    break",
              "  end",
              "  let off_ps = floor((lo + hi) / 2)",
              "end",
              "end",
              f"let results[{index}] = hi",
              f'echo "poise result {search.name} $&lo $&hi $&tries"']
    return lines


def render_deck(searches, corner, netlist, ports, models, title):
    """One ngspice deck that runs the searches in order, seeding each from its neighbours."""
    lines = [f"* pomx_dfbbp_1 constraint searches at {corner.liberty_name}, {title}",
             "* " + "-" * 76,
             f"* {title}.sp  Generated by poise (poise/characterise/constraints.py). Do not edit.",
             "* " + "-" * 76, "",
             f".lib {models} {corner.process}", f".include {netlist}", f".temp {corner.temp:g}", "",
             "* supply and device under test", f"Vvpwr vpwr 0 {corner.vdd:g}",
             f"Xdut {' '.join(ports)} pomx_dfbbp_1"]
    lines += [f"V{pin.lower()} {pin.lower()} 0 PWL(0 0 1n 0)" for pin in PINS]
    lines += ["Cload_q q 0 1f", "Cload_q_n q_n 0 1f", "", ".control", "set num_threads=1"]
    # Vectors made here, in the const plot, outlive each run's destroy.
    lines.append(f"let results = vector({len(searches)})")
    for name in ("lo", "hi", "width", "guess", "off", "off_ps", "lead", "phase", "expansions",
                 "tries", "known", "decision", "reference", "t_trig", "t_at", "t_from", "t_to",
                 "t_stop"):
        lines.append(f"let {name} = 0")
    for name in ("tcq", "q_end", "qn_end", "high_min", "low_max", "high_end", "low_end"):
        lines.append(f"let {name} = -1")
    corners = sorted({f"t_{pin.lower()}_{index}" for search in searches for pin in PINS
                      for index in range(len(search.sources[pin]))})
    lines += [f"let {name} = 0" for name in corners]
    for index, search in enumerate(searches):
        lines.append("")
        lines += search_lines(index, search, corner.vdd)
    lines += [f'echo "poise end {len(searches)}"', ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Output
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_searches(text, searches, vdd, source="ngspice"):
    """Each search's result in ns and its count of tries, replayed from its
    printed tries."""
    by_name = {search.name: search for search in searches}
    references, tries, results, floors, ended = {}, {}, {}, set(), None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source} line {number}"
        if line.startswith("Error") and "measure" not in line and "&" not in line:
            raise ConstraintError(f"{where}: {line}")
        if not line.startswith("poise "):
            continue
        words = line.split()
        kind = words[1]
        if kind == "end":
            if len(words) != 3 or not words[2].isdigit():
                raise ConstraintError(f"{where}: {line!r} is garbled")
            ended = int(words[2])
            continue
        if len(words) < 3 or words[2] not in by_name:
            raise ConstraintError(f"{where}: {line!r} names no search")
        search = by_name[words[2]]
        values = words[3:]
        if kind == "floor" and not values:
            floors.add(search.name)
            continue
        if not all(re.fullmatch(NUMBER, value) for value in values):
            raise ConstraintError(f"{where}: {line!r} holds a value that is not a number")
        numbers = [float(value) for value in values]
        if kind == "reference" and len(numbers) == 1:
            references[search.name] = numbers[0] * 1e9 if numbers[0] > 0 else None
        elif kind == "try" and len(numbers) == 3 + len(MEASURE_ORDER[search.criterion]):
            phase, offset, *figures, decision = numbers
            if not offset.is_integer():
                raise ConstraintError(f"{where}: {line!r} tries an offset off the ps grid")
            named = dict(zip(MEASURE_ORDER[search.criterion], figures))
            if "tcq" in named:
                named["tcq"] = named["tcq"] * 1e9 if named["tcq"] > 0 else None
            tries.setdefault(search.name, []).append((int(phase), offset, named, bool(decision)))
        elif kind == "result" and len(numbers) == 3:
            if search.name in results:
                raise ConstraintError(f"{where}: a second result of {search.name}")
            results[search.name] = tuple(numbers)
        else:
            raise ConstraintError(f"{where}: {line!r} is garbled")
    if ended != len(searches):
        raise ConstraintError(f"{source}: the deck did not reach its end")

    solved = {}
    values, counts = {}, {}
    for index, search in enumerate(searches):
        if search.name in floors:
            raise ConstraintError(f"{search.name}: passes at {floor(search):g} ns, the shortest "
                                  "that its edges allow")
        reference = references.get(search.name)
        if search.reference and reference is None:
            raise ConstraintError(f"{search.name}: Q never switched in the reference run")
        start = seed(search, solved)
        found = tries.get(search.name, [])
        low, high = replay(search, found, vdd, reference, start)
        if search.name not in results:
            raise ConstraintError(f"{source}: no result of {search.name}")
        printed = results[search.name]
        if printed[:2] != (low, high):
            raise ConstraintError(f"{search.name}: the deck's result {printed[1]:g} ps differs "
                                  f"from the replay's {high:g} ps")
        if printed[2] != len(found):
            raise ConstraintError(f"{search.name}: the deck counts {printed[2]:g} tries, and "
                                  f"printed {len(found)}")
        solved[index] = high
        values[search.name] = high / 1000
        counts[search.name] = len(found)
    return values, counts


# ============================================================================
# Plain sweep, the second method
# ============================================================================

SWEEP_STEP_NS = 0.005
SWEEP_SPAN_NS = 0.05
WAVES = ["v(clk)", "v(d)", "v(set_b)", "v(reset_b)", "v(q)", "v(q_n)"]


def sweep_offsets(centre):
    """Offsets on the SWEEP_STEP_NS grid within SWEEP_SPAN_NS of a bisection's result.

    The grid lies on whole steps rather than on the result, so the sweep does
    not start from the answer that it checks.
    """
    first = math.ceil((centre - SWEEP_SPAN_NS) / SWEEP_STEP_NS - 1e-9)
    last = math.floor((centre + SWEEP_SPAN_NS) / SWEEP_STEP_NS + 1e-9)
    return [round(index * SWEEP_STEP_NS, 6) for index in range(first, last + 1)]


def sweep_deck(search, offsets, corner, netlist, ports, models):
    """Transients at fixed offsets that write their waveforms, and no decision."""
    lines = [f"* pomx_dfbbp_1 {search.name} swept at {corner.liberty_name}",
             "* " + "-" * 76,
             "* sweep.sp  Generated by poise (poise/characterise/constraints.py). Do not edit.",
             "* " + "-" * 76, "",
             f".lib {models} {corner.process}", f".include {netlist}", f".temp {corner.temp:g}", "",
             "* supply and device under test", f"Vvpwr vpwr 0 {corner.vdd:g}",
             f"Xdut {' '.join(ports)} pomx_dfbbp_1"]
    lines += [f"V{pin.lower()} {pin.lower()} 0 PWL(0 0 1n 0)" for pin in PINS]
    lines += ["Cload_q q 0 1f", "Cload_q_n q_n 0 1f", "", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames", "let off = 0", "let lead = 0",
              "let t_stop = 0"]
    corners = sorted({f"t_{pin.lower()}_{index}" for pin in PINS
                      for index in range(len(search.sources[pin]))})
    lines += [f"let {name} = 0" for name in corners]
    runs = ([("reference", REFERENCE_NS)] if search.reference else []) + \
        [(f"sweep_{index:03d}", offset) for index, offset in enumerate(offsets)]
    step = f"{STEP_NS * 1e3:g}p"
    for name, offset in runs:
        lines += ["", f"* {name}", f"let off = {offset:.6g}"]
        lines += source_lines(search, corner.vdd)
        lines += [f"let t_stop = {seconds(search.stop)}", f"tran {step} $&t_stop",
                  f"wrdata {name}.txt {' '.join(WAVES)}", f'echo "poise wave {name} {offset:.6g}"',
                  "destroy all"]
    lines += [f'echo "poise end {len(runs)}"', ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def window_times(search, offset):
    """The times that the search's criterion reads, at one offset, in ns."""
    times = {}
    for name, spec in search.measures.items():
        for key in ("at", "from", "to", "trig_at"):
            if key in spec:
                times[f"{name}.{key}"] = search.time_at(spec[key], offset)
    return times
