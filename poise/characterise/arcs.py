# ----------------------------------------------------------------------------
# arcs.py  Timing arcs, side states and leakage states of a cell
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from itertools import product

from poise.layout import SUPPLIES
from poise.rules import RuleError


class ArcError(RuleError):
    pass


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str        # combinational, rising_edge, preset, clear
    sense: str              # positive_unate, negative_unate, non_unate
    edges: tuple            # output edges that the arc has, "rise" and "fall"
    states: tuple = ()      # side states, each a tuple of (pin, level) pairs

    @property
    def key(self):
        return f"{self.related}_{self.output}"


@dataclass
class CellModel:
    name: str
    kind: str               # logic, flop or supply
    drive: int
    inputs: list
    outputs: list
    arcs: list = field(default_factory=list)
    leakage: list = field(default_factory=list)    # LeakageState
    function: dict = field(default_factory=dict)   # Liberty function of each output
    flop: dict = field(default_factory=dict)       # set and reset options


@dataclass(frozen=True)
class LeakageState:
    when: str
    levels: tuple           # (pin, level) of every input
    stored: int | None      # the flop's stored bit where no input forces it
    outputs: tuple          # (pin, level) that the state must show
    fight: bool = False     # the master keeper holds against T1


# ============================================================================
# Boolean functions
# ============================================================================

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!*&+|^()01])")


class Function:
    """A Liberty function, read by recursive descent."""

    def __init__(self, text, inputs):
        self.text = text
        tokens = TOKEN.findall(text)
        if "".join(tokens) != re.sub(r"\s+", "", text):
            raise ArcError(f"cannot read the function {text!r}")
        for token in tokens:
            if token[0].isalpha() or token[0] == "_":
                if token not in inputs:
                    raise ArcError(f"the function {text!r} names {token}, which is no input")
        self.tokens = tokens

    def __call__(self, levels):
        self.position = 0
        self.levels = levels
        value = self.either()
        if self.position != len(self.tokens):
            raise ArcError(f"cannot read the function {self.text!r}")
        return value

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ArcError(f"the function {self.text!r} ends too soon")
        self.position += 1
        return token

    def either(self):
        value = self.both()
        while self.peek() in ("+", "|"):
            self.take()
            value = self.both() | value
        return value

    def both(self):
        value = self.differ()
        while self.peek() in ("*", "&"):
            self.take()
            value = self.differ() & value
        return value

    def differ(self):
        value = self.factor()
        while self.peek() == "^":
            self.take()
            value = self.factor() ^ value
        return value

    def factor(self):
        token = self.take()
        if token == "!":
            return 1 - self.factor()
        if token == "(":
            value = self.either()
            if self.take() != ")":
                raise ArcError(f"unbalanced parentheses in {self.text!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in self.levels:
            return self.levels[token]
        raise ArcError(f"unexpected {token!r} in {self.text!r}")


def when_text(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


# ============================================================================
# Logic cells
# ============================================================================

def logic_model(params):
    ports = params["ports"]
    outputs = list(params["function"])
    inputs = [port for port in ports if port not in SUPPLIES and port not in outputs]
    model = CellModel(params["name"], "logic", params["drive"], inputs, outputs,
                      function=dict(params["function"]))
    functions = {output: Function(text, inputs) for output, text in params["function"].items()}

    # Every input toggled in every side state where it moves the output
    for output, function in functions.items():
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            states, senses = [], set()
            for values in product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = function({**side, pin: 0})
                high = function({**side, pin: 1})
                if low != high:
                    states.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            model.arcs.append(Arc(pin, output, "combinational", sense, ("rise", "fall"),
                                  tuple(states)))

    for values in product((0, 1), repeat=len(inputs)):
        levels = tuple(zip(inputs, values))
        shown = tuple((output, function(dict(levels))) for output, function in functions.items())
        model.leakage.append(LeakageState(when_text(levels), levels, None, shown))
    return model


# ============================================================================
# Flip-flops
# ============================================================================

def flop_levels(set_n, reset_n, stored):
    """Q and Q_N of the NAND latches; both asserted give Q = Q_N = 1."""
    q = (1 - set_n) | (reset_n & stored)
    q_n = (1 - reset_n) | (set_n & (1 - stored))
    return q, q_n


def flop_model(params):
    has_set, has_reset = params["set"], params["reset"]
    inputs = ["CLK", "D"] + (["SET_B"] if has_set else []) + (["RESET_B"] if has_reset else [])
    model = CellModel(params["name"], "flop", params["drive"], inputs, ["Q", "Q_N"],
                      function={"Q": "IQ", "Q_N": "IQ_N"},
                      flop={"set": has_set, "reset": has_reset})

    # CLK to both outputs; D and the stored bit are fixed by the edge
    model.arcs.append(Arc("CLK", "Q", "rising_edge", "non_unate", ("rise", "fall")))
    model.arcs.append(Arc("CLK", "Q_N", "rising_edge", "non_unate", ("rise", "fall")))

    # An asserting edge of SET_B or RESET_B, in every side state where it
    # moves the output: CLK, D, the other asynchronous input and the bit.
    asserting = []
    if has_set:
        asserting.append(("SET_B", "RESET_B" if has_reset else None))
    if has_reset:
        asserting.append(("RESET_B", "SET_B" if has_set else None))
    for pin, other in asserting:
        for output in ("Q", "Q_N"):
            states, edges = [], set()
            side_pins = ["CLK", "D"] + ([other] if other else [])
            for values in product((0, 1), repeat=len(side_pins) + 1):
                side = dict(zip(side_pins, values[:-1]))
                stored = values[-1]
                levels = {"SET_B": 1, "RESET_B": 1, **side}
                before = flop_levels(levels["SET_B"], levels["RESET_B"], stored)
                levels[pin] = 0
                after = flop_levels(levels["SET_B"], levels["RESET_B"], stored)
                index = 0 if output == "Q" else 1
                if before[index] != after[index]:
                    states.append(tuple(side.items()) + (("stored", stored),))
                    edges.add("rise" if after[index] else "fall")
            if len(edges) != 1:
                raise ArcError(f"{model.name}: {pin} moves {output} both ways")
            edge = edges.pop()
            kind = "preset" if edge == "rise" else "clear"
            sense = "negative_unate" if edge == "rise" else "positive_unate"
            model.arcs.append(Arc(pin, output, kind, sense, (edge,), tuple(states)))

    model.leakage = flop_leakage(inputs)
    return model


def flop_leakage(inputs):
    """Every input vector, with both stored bits where no input forces them."""
    states = []
    for values in product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, values))
        set_n, reset_n = levels.get("SET_B", 1), levels.get("RESET_B", 1)
        free = set_n and reset_n
        for stored in ((0, 1) if free else (None,)):
            q, q_n = flop_levels(set_n, reset_n, stored if free else 0)
            shown = (("Q", q), ("Q_N", q_n))
            # With CLK low the keeper holds ma against T1 wherever it opposes
            # dn: high under RESET_B (also with SET_B asserted) while D is 1,
            # low under SET_B alone while D is 0.
            fight = not levels["CLK"] and (
                (not reset_n and levels["D"]) or
                (not set_n and reset_n and not levels["D"]))
            when = when_text(tuple(levels.items()) + shown)
            states.append(LeakageState(when, tuple(levels.items()),
                                       stored if free else None, shown, bool(fight)))
    return states


def flop_nodes(levels, stored):
    """Levels of the latch nodes in a leakage state, as guesses for the solver."""
    set_n, reset_n = levels.get("SET_B", 1), levels.get("RESET_B", 1)
    q, _ = flop_levels(set_n, reset_n, 0 if stored is None else stored)
    master = q if levels["CLK"] else levels["D"]
    if not set_n:
        master = 1
    return {"ma": 1 - master, "mb": master, "sa": q if not levels["CLK"] else master}


# ============================================================================
# Cells
# ============================================================================

def cell_model(params):
    generator = params["generator"]
    if generator == "logic":
        return logic_model(params)
    if generator == "flop":
        return flop_model(params)
    if generator in ("tap", "fill"):
        return CellModel(params["name"], "supply", 0, [], [])
    raise ArcError(f"{params['name']}: no arcs for generator {generator!r}")
