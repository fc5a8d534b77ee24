# ----------------------------------------------------------------------------
# margins.py  Write and hold margins of pomx_dfbbp_1
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from poise.characterise.deck import MODELS, SPINIT, pdk_file
from poise.netlist import TEMPLATES
from poise.rules import RuleError
from poise.study.netedit import NetlistError, devices_between, split_net

PORTS = ["clk", "d", "q", "q_n", "reset_b", "set_b", "0", "vpwr"]
WRITE_NET = "dn_t1"
HOLD_NET = "sf_t4"

# Each transient starts with the loop forced to the stored value and released
# at RELEASE_NS. A state still moving by SETTLE_V over the last 2 ns of the
# window has no equilibrium on its own side, so it counts as flipped.
RELEASE_NS = 0.2
WINDOW_NS = 10.0
EARLY_NS = 8.0
SETTLE_V = 0.010
STEP_PS = 20
MAX_STEP_PS = 50
RESOLUTION_V = 0.001
PRINTED_V = 1e-5

# A write that fails with no source against it has a negative margin, so the
# write bracket reaches down to a source of half the supply aiding the write.
WRITE_AID = 0.5


class MarginError(NetlistError):
    pass


class BracketError(MarginError):
    """A bracket end where the loop does not do what the bisection needs."""

    def __init__(self, case, value, message):
        super().__init__(message)
        self.case = case
        self.value = value


# ============================================================================
# Cases
# ============================================================================

@dataclass(frozen=True)
class Case:
    name: str
    kind: str        # write: the largest source that still flips; hold: that does not
    about: str
    source: str      # vwrite or vhold
    sign: int        # the source's sense against the write or the hold
    loop: str        # master or slave
    node: str        # the loop node that is forced and read
    forced_high: bool
    d_high: bool


CASES = [
    Case("write1", "write", "writing 1 into a master that holds 0", "vwrite", -1,
         "master", "mb", True, False),
    Case("write0", "write", "writing 0 into a master that holds 1", "vwrite", 1,
         "master", "mb", False, True),
    Case("hold1", "hold", "slave holding 1, master at the opposite level", "vhold", -1,
         "slave", "sb", False, False),
    Case("hold0", "hold", "slave holding 0, master at the opposite level", "vhold", 1,
         "slave", "sb", True, True),
]


def flipped(case, vdd, final, early):
    """Whether the loop left the state that it was forced to."""
    moving = abs(final - early) > SETTLE_V
    across = final < vdd / 2 if case.forced_high else final > vdd / 2
    return moving or across


def undecided(vdd, final, early):
    """Whether the printed levels lie too near a threshold to decide again.

    ngspice prints six significant digits, so a level within PRINTED_V of a
    threshold may have fallen on either side of it in the deck.
    """
    return (abs(abs(final - early) - SETTLE_V) < PRINTED_V
            or abs(final - vdd / 2) < PRINTED_V)


def low_end(case, vdd):
    """The bracket's low end: a write may need help from the source, a hold may not."""
    return -vdd * WRITE_AID if case.kind == "write" else 0.0


def steps_for(case, vdd):
    return math.ceil(math.log2((vdd - low_end(case, vdd)) / RESOLUTION_V))


# ============================================================================
# Netlist and deck
# ============================================================================

def split_netlist(text):
    """The flop with dn split at T1 and sf split at T4."""
    t1 = devices_between(text, "dn", "ma")
    t4 = devices_between(text, "sf", "sa")
    text = split_net(text, "dn", t1, WRITE_NET)
    return split_net(text, "sf", t4, HOLD_NET)


def own_header(process, temp):
    return [f".lib {pdk_file(MODELS)} {process}", f".temp {temp}"]


def render_deck(netlist, header, vdd, cases=CASES, title="", deck="margins.sp"):
    rendered = []
    for case in cases:
        forced = vdd if case.forced_high else 0
        across = f"final lt {vdd / 2:g}" if case.forced_high else f"final gt {vdd / 2:g}"
        rendered.append({
            "name": case.name, "kind": case.kind, "about": case.about,
            "source": case.source, "sign": case.sign, "loop": case.loop, "node": case.node,
            "forced": f"{forced:g}", "d_level": f"{vdd if case.d_high else 0:g}",
            "across": across, "low": f"{low_end(case, vdd):g}",
            "low_value": low_end(case, vdd), "steps": steps_for(case, vdd),
        })
    return TEMPLATES.get_template("study/margins.sp.j2").render(
        title=title, deck=deck, header=header, netlist=netlist, ports=PORTS, vdd=f"{vdd:g}",
        vdd_value=vdd,
        write_net=WRITE_NET, hold_net=HOLD_NET, release_ns=RELEASE_NS, window_ns=WINDOW_NS,
        early_ns=EARLY_NS, step_ps=STEP_PS, max_step_ps=MAX_STEP_PS, settle_v=SETTLE_V,
        cases=rendered)


# ============================================================================
# Output
# ============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BRACKET = re.compile(rf"poise bracket (\w+) (low|high) ({NUMBER}) ({NUMBER}) ({NUMBER})")
STEP = re.compile(rf"poise step (\w+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
RESULT = re.compile(rf"poise result (\w+) ({NUMBER}) ({NUMBER})")
END = re.compile(r"poise end (\d+)")


def parse_margins(text, vdd, cases=CASES, source="ngspice"):
    """Each case's margin in volts, checked against its bracket and its steps."""
    by_name = {case.name: case for case in cases}
    brackets, steps, results, ends = {}, {}, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{source} line {number}"
        if re.match(r"(Error|error)\b", line) or "could not" in line:
            raise MarginError(f"{where}: {line}")
        if not line.startswith("poise "):
            continue
        for pattern in (BRACKET, STEP, RESULT, END):
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise MarginError(f"{where}: unread line {line!r}")
        if pattern is END:
            ends.append(int(match.group(1)))
            continue
        name = match.group(1)
        if name not in by_name:
            raise MarginError(f"{where}: unknown case {name}")
        if pattern is BRACKET:
            brackets[name, match.group(2)] = tuple(float(value) for value in match.groups()[2:])
        elif pattern is STEP:
            steps.setdefault(name, []).append(tuple(float(value) for value in match.groups()[1:]))
        else:
            if name in results:
                raise MarginError(f"{where}: a second result of {name}")
            results[name] = (float(match.group(2)), float(match.group(3)))
    if ends != [len(cases)]:
        raise MarginError(f"{source}: the deck did not reach its end")

    margins = {}
    for case in cases:
        for end, wants_flip in (("low", case.kind == "write"), ("high", case.kind == "hold")):
            # the low end of a write lies below zero, where the source aids it
            if (case.name, end) not in brackets:
                raise MarginError(f"{source}: no {end} bracket of {case.name}")
            value, final, early = brackets[case.name, end]
            if flipped(case, vdd, final, early) != wants_flip:
                state = "flips" if not wants_flip else "does not flip"
                raise BracketError(case.name, value, f"{case.name}: the bracket does not hold, "
                                                     f"the loop {state} at {value:g} V")
        if case.name not in results:
            raise MarginError(f"{source}: no result of {case.name}")
        low, high = results[case.name]
        for mid, final, early, decision in steps.get(case.name, []):
            if bool(decision) != flipped(case, vdd, final, early) and \
                    not undecided(vdd, final, early):
                raise MarginError(f"{case.name}: the deck's decision at {mid:g} V differs "
                                  "from its levels")
        if len(steps.get(case.name, [])) != steps_for(case, vdd):
            raise MarginError(f"{case.name}: {len(steps.get(case.name, []))} steps, "
                              f"not {steps_for(case, vdd)}")
        if not 0 <= high - low <= RESOLUTION_V:
            raise MarginError(f"{case.name}: bracket {low:g} to {high:g} V is not within "
                              f"{RESOLUTION_V * 1000:g} mV")
        margins[case.name] = low
    return margins


def smallest(margins, kind, cases=CASES):
    """The least margin of one kind, with its case."""
    names = [case.name for case in cases if case.kind == kind]
    missing = [name for name in names if name not in margins]
    if missing:
        raise MarginError(f"no margin of {missing[0]}")
    name = min(names, key=lambda key: (margins[key], key))
    return name, margins[name]


# ============================================================================
# Runs
# ============================================================================

def run_ngspice(folder, deck_name, text):
    if shutil.which("ngspice") is None:
        raise MarginError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    shutil.copyfile(pdk_file(SPINIT), folder / ".spiceinit")
    log = folder / (Path(deck_name).stem + ".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MarginError(f"{log}: ngspice exited with {done.returncode}")
    return log.read_text(errors="replace"), log


def margins_at(netlist_text, header, vdd, folder, cases=CASES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "split.spice").write_text(split_netlist(netlist_text))
    text = render_deck("split.spice", header, vdd, cases)
    output, log = run_ngspice(folder, "margins.sp", text)
    return parse_margins(output, vdd, cases, source=str(log))


# ============================================================================
# Command bench
# ============================================================================

def bench(arguments):
    """The bench of the rows write_margin and hold_margin, run by signoff."""
    environment = {}
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise MarginError(f"{key} is not set")
        environment[key] = os.environ[key]
    netlist = Path(environment["SIGNOFF_NETLIST"])
    header = Path(environment["SIGNOFF_HEADER"])
    for path in (netlist, header):
        if not path.is_file():
            raise MarginError(f"{path}: missing")
    vdd = float(environment["SIGNOFF_VDD"])
    margins = margins_at(netlist.read_text(), [f".include {header}"], vdd,
                         environment["SIGNOFF_DIR"])
    for case in CASES:
        print(f"{case.name}_mv = {margins[case.name] * 1000:.1f}")
    for kind in ("write", "hold"):
        name, value = smallest(margins, kind)
        print(f"{kind}_mv = {value * 1000:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.study.margins")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="the margins bench under signoff")
    command.set_defaults(run=bench)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except RuleError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
