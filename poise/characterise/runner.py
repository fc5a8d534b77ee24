# ----------------------------------------------------------------------------
# runner.py  Deck planning, the ngspice pool and the result files
# ----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from poise.characterise import constraints
from poise.characterise import deck as decks
from poise.characterise.arcs import ArcError, cell_model
from poise.characterise.grid import CONSTRAINT_NS, TRANSITIONS_NS, loads_ff
from poise.characterise.measure import parse_output
from poise.characterise.tables import (
    chosen_states, choose_states, reduce_arcs, reduce_leakage, reduce_pins)
from poise.characterise.units import cell_units, chosen_units, first_units

# Planning costs in seconds on one core: loading the models once, and one
# ns of transient on a flop of 40 devices, as measured on this project's
# extracted pomx_dfbbp_1.
LOAD_SECONDS = 9.0
SECONDS_PER_NS = 0.035
FLOP_DEVICES = 40

# tries of a constraint search, seeded or not, as seen on pomx_dfbbp_1
TRIES_PER_SEARCH = 9

# Decks are planned for this many workers whatever the pool's size. A unit's
# figures can move by a few percent with the units beside it in a deck (an
# energy of pomx_dfbbp_1 moved by 2% between a plan for 6 and one for 8), so
# the decks must not follow the machine.
PLAN_WORKERS = 8


@dataclass
class Job:
    corner: object
    name: str
    kind: str                           # transient, leakage or constraint
    cells: list                         # names of the cells it serves
    units: list = field(default_factory=list)
    states: list = field(default_factory=list)
    searches: list = field(default_factory=list)
    devices: int = FLOP_DEVICES
    text: str = ""
    expected: dict = field(default_factory=dict)
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)
    tries: dict = field(default_factory=dict)       # tries of each constraint search

    @property
    def cost(self):
        simulated = sum(unit.stop for unit in self.units)
        simulated += sum(search.stop.base for search in self.searches) * TRIES_PER_SEARCH
        return LOAD_SECONDS + simulated * SECONDS_PER_NS * self.devices / FLOP_DEVICES + 1.0


# ============================================================================
# Netlists
# ============================================================================

def netlist_ports(path, cell):
    """The ports of the cell's .subckt line in an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise ArcError(f"{path}: no extracted netlist; run signoff extract first") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:], sum(1 for other in text.splitlines()
                                   if other[:1].upper() in ("X", "M"))
    raise ArcError(f"{path}: no .subckt {cell}")


# ============================================================================
# Planning
# ============================================================================

def makespan(costs, workers):
    """Longest worker load when the largest job always goes to the idlest worker."""
    loads = [0.0] * max(1, workers)
    for cost in sorted(costs, reverse=True):
        loads[loads.index(min(loads))] += cost
    return max(loads)


def split(job):
    """Two jobs of about equal cost from one, keeping the unit order."""
    total = sum(unit.stop for unit in job.units)
    running, cut = 0.0, 1
    for index, unit in enumerate(job.units):
        running += unit.stop
        if running >= total / 2:
            cut = max(1, min(index + 1, len(job.units) - 1))
            break
    first = Job(job.corner, job.name, job.kind, job.cells, job.units[:cut], devices=job.devices)
    second = Job(job.corner, job.name, job.kind, job.cells, job.units[cut:], devices=job.devices)
    return first, second


def plan(models, netlists, corners, workers):
    """As few decks as keep the pool busy: a cell's deck is split while that
    shortens the estimated run.

    The decks hold the first units of each cell (units.first_units); the
    rest wait for the side states that choose_states picks from them.
    """
    jobs, order = [], {}
    for corner in corners:
        for name, model in models.items():
            units, _ = first_units(cell_units(model))
            order[name] = {unit.name: index for index, unit in enumerate(units)}
            if units:
                jobs.append(Job(corner, name, "transient", [name], units,
                                devices=netlists[name][2]))
        leaking = [name for name, model in models.items() if model.leakage]
        if leaking:
            jobs.append(Job(corner, "leakage", "leakage", leaking))

    # one deck a constraint table, whose searches seed each other in order
    searched = []
    for corner in corners:
        for name, model in models.items():
            if model.kind != "flop":
                continue
            pins = [pin for pin in ("SET_B", "RESET_B") if pin in model.inputs]
            tables = dict(constraints.arc_tables(pins))
            tables["pulses"] = constraints.pulse_searches(pins)
            for table, searches in tables.items():
                searched.append(Job(corner, f"{name}.{table}", "constraint", [name],
                                    searches=searches, devices=netlists[name][2]))

    # Two equal decks need both split before the estimate falls, so a split
    # that keeps the estimate is taken too, while the deck is worth two loads.
    while True:
        transients = [job for job in jobs if job.kind == "transient" and len(job.units) > 1]
        if not transients:
            break
        largest = max(transients, key=lambda job: job.cost)
        if largest.cost < 2 * LOAD_SECONDS:
            break
        trial = [job for job in jobs if job is not largest] + list(split(largest))
        if makespan([job.cost for job in trial], workers) > \
                makespan([job.cost for job in jobs], workers) + 0.5:
            break
        jobs = trial

    jobs += searched

    # Number the parts of each cell and corner in unit order.
    for corner in corners:
        for name in models:
            parts = [job for job in jobs if job.corner is corner and job.name == name
                     and job.kind == "transient"]
            parts.sort(key=lambda job: order[name][job.units[0].name])
            for number, job in enumerate(parts, 1):
                job.name = f"{name}.part{number}"
    return jobs


def chosen_jobs(corner, name, model, rest, choices, devices, first_parts):
    """Decks of the rest of a cell's units in the chosen side states, one a
    group, numbered after the cell's first parts."""
    chosen = chosen_states(choices)
    units = chosen_units(rest, chosen)
    jobs = []
    for group in sorted(chosen):
        grouped = [unit for unit in units if unit.tags["arc"] == group]
        if grouped:
            number = first_parts + len(jobs) + 1
            jobs.append(Job(corner, f"{name}.part{number}", "transient", [name], grouped,
                            devices=devices))
    return jobs


def render(job, models, netlists, folder):
    corner = job.corner
    deck_name = "deck.sp"
    if job.kind == "transient":
        cell = job.cells[0]
        path, ports, _ = netlists[cell]
        part = job.name.rpartition("part")[2]
        job.text = decks.transient_deck(models[cell], ports, corner, path, job.units,
                                        part, deck_name)
        job.expected = {unit.name: [m.key for m in unit.measures] for unit in job.units}
    elif job.kind == "constraint":
        cell = job.cells[0]
        path, ports, _ = netlists[cell]
        job.text = constraints.render_deck(job.searches, corner, path,
                                           [decks.node(port) for port in ports],
                                           decks.pdk_file(decks.MODELS), job.name)
    else:
        cells = [(models[cell], netlists[cell][1]) for cell in job.cells]
        paths = [netlists[cell][0] for cell in job.cells]
        states, job.text = decks.leakage_deck(corner, cells, paths, deck_name)
        job.states = states
        job.expected = {state["name"]: ["power"] + [pin for pin, _ in state["shown"]]
                        for state in states}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(job.text)
    shutil.copyfile(decks.pdk_file(decks.SPINIT), folder / ".spiceinit")


# ============================================================================
# Running
# ============================================================================

def run_deck(job, folder):
    if shutil.which("ngspice") is None:
        raise ArcError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "deck.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    job.seconds = time.monotonic() - start
    text = (folder / "deck.log").read_text(errors="replace")
    if result.returncode != 0:
        raise ArcError(f"{folder / 'deck.log'}: ngspice exited with {result.returncode}")
    if job.kind == "constraint":
        job.figures, job.tries = constraints.parse_searches(text, job.searches, job.corner.vdd,
                                                            source=str(folder / "deck.log"))
    else:
        job.figures = parse_output(text, job.expected, source=str(folder / "deck.log"))
    return job


def constraint_tables(found, model):
    """The Liberty constraint groups of a flop from its searches, in ns."""
    def table(arc):
        rows = []
        for row in range(len(CONSTRAINT_NS)):
            values = []
            for column in range(len(CONSTRAINT_NS)):
                key = f"{arc}.c{row}.r{column}"
                if key not in found:
                    raise ArcError(f"{model.name}: no search result {key}")
                values.append(round(found[key], 4))
            rows.append(values)
        return rows

    index = {"constrained_ns": list(CONSTRAINT_NS), "related_ns": list(CONSTRAINT_NS)}
    groups = []
    for family in ("setup", "hold"):
        groups.append({"pin": "D", "related": "CLK", "timing_type": f"{family}_rising", **index,
                       "tables": {"rise": table(f"{family}_rise"),
                                  "fall": table(f"{family}_fall")}})
    for pin in ("SET_B", "RESET_B"):
        if pin not in model.inputs:
            continue
        for family in ("recovery", "removal"):
            groups.append({"pin": pin, "related": "CLK", "timing_type": f"{family}_rising",
                           **index, "tables": {"rise": table(f"{family}_{pin}")}})
    return groups


def pulse_widths(found, model):
    def value(key):
        if key not in found:
            raise ArcError(f"{model.name}: no search result {key}")
        return round(found[key], 4)

    pulses = [{"pin": "CLK", "high_ns": value("pulse_CLK_high"),
               "low_ns": value("pulse_CLK_low")}]
    for pin in ("SET_B", "RESET_B"):
        if pin in model.inputs:
            pulses.append({"pin": pin, "low_ns": value(f"pulse_{pin}_low")})
    return pulses


def characterise(names, params, netlist_dir, corners, workers, out):
    """Characterise the named cells at the corners into out/char/CELL.CORNER.json."""
    models = {name: cell_model(params[name]) for name in names}
    netlists = {}
    for name, model in models.items():
        if model.kind == "supply":
            continue
        path = Path(netlist_dir) / f"{name}.spice"
        ports, devices = netlist_ports(path, name)
        if ports != params[name]["ports"]:
            raise ArcError(f"{path}: ports {' '.join(ports)} differ from the cell's "
                           f"{' '.join(params[name]['ports'])}")
        netlists[name] = (path.resolve(), ports, devices)
    models = {name: model for name, model in models.items() if name in netlists}

    jobs = plan(models, netlists, corners, PLAN_WORKERS)
    rest = {name: first_units(cell_units(model))[1] for name, model in models.items()}
    runs = Path(out) / "char" / "runs"
    folders = {}

    def prepare(job):
        folders[id(job)] = runs / job.corner.name / job.name
        render(job, models, netlists, folders[id(job)])

    for job in jobs:
        prepare(job)

    # A cell whose rest waits on its side states: the first parts still to run
    waiting = {}
    for job in jobs:
        if job.kind == "transient" and rest[job.cells[0]]:
            waiting.setdefault((job.corner.name, job.cells[0]), []).append(job)
    first = {key: list(parts) for key, parts in waiting.items()}
    choices = {}

    print(f"characterise: {len(jobs)} decks on {workers} workers, and the chosen side "
          f"states of {len(waiting)} cells and corners after their first decks")
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # The first decks of cells with side states go first, so their rest
        # can start while the long constraint decks run; then the longest.
        def priority(job):
            return (job.kind != "transient" or job.cells[0] not in rest
                    or not rest[job.cells[0]], -job.cost)
        running = {pool.submit(run_deck, job, folders[id(job)]): job
                   for job in sorted(jobs, key=priority)}
        done = 0
        while running:
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in sorted(finished, key=lambda future: running[future].name):
                job = future.result()
                del running[future]
                done += 1
                count = len(job.units) or len(job.states) or len(job.searches)
                print(f"characterise: {done} of {len(jobs)} decks done "
                      f"({job.corner.name} {job.name}, {count} "
                      f"{'searches' if job.searches else 'runs'}, {job.seconds:.0f} s)",
                      flush=True)
                key = (job.corner.name, job.cells[0]) if job.cells else None
                if key in waiting and job in waiting[key]:
                    waiting[key].remove(job)
                    if not waiting[key]:
                        name = job.cells[0]
                        parts = first[key]
                        units = [unit for part in parts for unit in part.units]
                        figures = {k: v for part in parts for k, v in part.figures.items()}
                        choices[key] = choose_states(models[name], units, figures,
                                                     job.corner.vdd)
                        added = chosen_jobs(job.corner, name, models[name], rest[name],
                                            choices[key], netlists[name][2], len(parts))
                        for extra in added:
                            prepare(extra)
                            jobs.append(extra)
                            running[pool.submit(run_deck, extra, folders[id(extra)])] = extra
    elapsed = time.monotonic() - start

    written = []
    for corner in corners:
        leakage = next((job for job in jobs if job.corner is corner and job.kind == "leakage"),
                       None)
        for name, model in models.items():
            parts = [job for job in jobs if job.corner is corner and job.kind == "transient"
                     and job.cells == [name]]
            units = [unit for job in parts for unit in job.units]
            figures = {key: value for job in parts for key, value in job.figures.items()}
            result = {
                "generator": "poise (poise/characterise)",
                "cell": name,
                "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                           "temp": corner.temp, "liberty": corner.liberty_name},
                "drive": model.drive,
                "index": {"transition_ns": list(TRANSITIONS_NS),
                          "load_pf": [load * 1e-3 for load in loads_ff(model.drive)]},
                "arcs": reduce_arcs(model, units, figures, corner.vdd,
                                    choices.get((corner.name, name))),
                "pins": reduce_pins(model, units, figures, corner.vdd),
                "leakage": reduce_leakage(model, model.leakage, leakage.figures, corner.vdd),
                "runs": len(units),
                "decks": len(parts),
                "seconds": round(sum(job.seconds for job in parts), 1),
            }
            if (corner.name, name) in choices:
                result["sides"] = choices[corner.name, name]
            searched = [job for job in jobs if job.corner is corner and job.kind == "constraint"
                        and job.cells == [name]]
            if searched:
                found = {key: value for job in searched for key, value in job.figures.items()}
                result["constraints"] = constraint_tables(found, model)
                result["pulses"] = pulse_widths(found, model)
                result["searches"] = len(found)
                result["search_seconds"] = round(sum(job.seconds for job in searched), 1)
                result["tries"] = {key: value for job in searched
                                   for key, value in job.tries.items()}
                result["references"] = sum(1 for job in searched for search in job.searches
                                            if search.reference)
            path = Path(out) / "char" / f"{name}.{corner.name}.json"
            path.write_text(json.dumps(result, indent=1) + "\n")
            written.append(path)
            print(f"characterise: {name} at {corner.name}, {len(units)} transients in "
                  f"{len(parts)} decks, {result['seconds']:.0f} s of ngspice")
    print(f"characterise: {len(written)} result files in {elapsed:.0f} s on {workers} workers")
    return written
