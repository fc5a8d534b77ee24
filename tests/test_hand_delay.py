# ----------------------------------------------------------------------------
# test_hand_delay.py  Hand calculation of one pomx_inv_2 delay point
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from poise.characterise import deck
from poise.characterise.arcs import ArcError
from poise.characterise.grid import GridError
from poise.characterise.measure import NUMBER
from poise.views.liberty import LibertyError, read_liberty, table_value

CELL = "pomx_inv_2"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "lib" / "pomx_core__tt_025C_1v80.lib"
CASES = ROOT / "tests" / "cases" / "hand"
VDD = 1.8
TRANSITION_NS = 0.01
LOAD_PF = 0.24
SWEEP_STEP = 0.05
DC_FILE = "hand_dc.txt"
DC_HEADER = "v-sweep i(vn) i(vp)"
DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
MODELS = {"nfet": "nshort_model", "pfet": "pshort_model"}
MODEL_PARAMETERS = ("cjd", "mjd", "pbd", "cjswd", "mjswd", "pbswd", "cjswgd", "mjswgd", "pbswgd",
                    "cgdo", "permod")

# 10%: the hand figures are 1.9% and 1.4% short, and 2x or the other edge (1.8x) lies far out
BAND = 0.10


class HandError(Exception):
    pass


# ============================================================================
# Liberty point
# ============================================================================

def liberty_delays(path):
    """cell_fall and cell_rise of Y at the step input and the largest load."""
    try:
        text = path.read_text()
    except OSError:
        raise HandError(f"{path}: no Liberty file; run make char") from None
    timing = read_liberty(text).one("cell", CELL).one("pin", "Y").one("timing")
    return {edge: table_value(timing.one(f"cell_{edge}", "delay_template"), TRANSITION_NS, LOAD_PF)
            for edge in ("fall", "rise")}


# ============================================================================
# Extracted netlist
# ============================================================================

def number(text, where):
    if not NUMBER.fullmatch(text):
        raise HandError(f"{where}: {text!r} is not a number")
    return float(text)


def transistor(fields, where):
    """One finger, with the area and perimeter of its side on Y as ad and pd."""
    sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    if fields[1] == "Y":
        area, perimeter = "ad", "pd"
    elif fields[3] == "Y":
        area, perimeter = "as", "ps"
    else:
        raise HandError(f"{where}: {fields[0]} has no terminal on Y")
    missing = [key for key in (area, perimeter, "w") if key not in sizes]
    if missing:
        raise HandError(f"{where}: no {', '.join(missing)} on {fields[0]}")
    return {"lines": [" ".join(fields)], "name": fields[0].lower(), "drain": "Y",
            "ad": number(sizes[area], where), "pd": number(sizes[perimeter], where),
            "w": number(sizes["w"], where)}


def add_finger(device, finger):
    """Two fingers of one transistor in parallel, as one of their summed sizes."""
    device["lines"] += finger["lines"]
    for key in ("ad", "pd", "w"):
        device[key] += finger[key]


def extracted(path):
    """The two transistors, fingers summed, and the capacitors of the extracted cell."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise HandError(f"{path}: no extracted netlist; run make char") from None
    devices, capacitors = {}, []
    for line_number, line in enumerate(lines, 1):
        where = f"{path} line {line_number}"
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() == ".ends":
            continue
        if fields[0].lower() == ".subckt":
            if fields[1:] != [CELL, "A", "VGND", "VPWR", "Y"]:
                raise HandError(f"{where}: {line!r} is not the {CELL} subcircuit")
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in DEVICES:
            kind = DEVICES[fields[5]]
            finger = transistor(fields, where)
            if kind in devices:
                add_finger(devices[kind], finger)
            else:
                devices[kind] = finger
        elif fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append((fields[1], fields[2], number(fields[3], where)))
        else:
            raise HandError(f"{where}: {line!r} is not read")
    for kind in ("nfet", "pfet"):
        if kind not in devices:
            raise HandError(f"{path}: no {kind}")
        if devices[kind]["drain"] != "Y":
            raise HandError(f"{path}: the {kind} drain is {devices[kind]['drain']}, not Y")
    return devices, capacitors


def wiring_at_y(path, capacitors):
    """Capacitance from Y to the rails, and from A to Y."""
    at_y = [(a, b, value) for a, b, value in capacitors if "Y" in (a, b)]
    unknown = [f"{a} {b}" for a, b, _ in at_y if not {a, b} <= {"A", "Y", "VGND", "VPWR"}]
    if unknown:
        raise HandError(f"{path}: capacitors {', '.join(unknown)} join Y to an unknown node")
    rails = sum(value for a, b, value in at_y if "A" not in (a, b))
    miller = sum(value for a, b, value in at_y if "A" in (a, b))
    if rails <= 0 or miller <= 0:
        raise HandError(f"{path}: no extracted capacitance from Y to the rails and to A")
    return rails, miller


# ============================================================================
# ngspice run
# ============================================================================

def render_deck(devices, models):
    lines = "\n".join(line for kind in ("nfet", "pfet") for line in devices[kind]["lines"])
    parameters = " ".join(MODEL_PARAMETERS)
    nfet = f"m.xfall.{devices['nfet']['name']}.msky130_fd_pr__nfet_01v8"
    pfet = f"m.xrise.{devices['pfet']['name']}.msky130_fd_pr__pfet_01v8"
    return f"""\
* {CELL} transistor currents at tt_025C_1v80
* ----------------------------------------------------------------------------
* hand.sp  Generated by tests/test_hand_delay.py. Do not edit.
* ----------------------------------------------------------------------------

.lib {models} tt
.temp 25

* transistors of the extracted cell
.subckt devices A VGND VPWR Y
{lines}
.ends devices

* pull-down with A high and pull-up with A low, on one swept output
Vvpwr vpwr 0 {VDD}
Vout y 0 0
Vn nsource 0 0
Vp psource 0 {VDD}
Xfall vpwr nsource vpwr y devices
Xrise 0 0 psource y devices

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0 {VDD} {SWEEP_STEP}
wrdata {DC_FILE} i(vn) i(vp)
echo "hand model nfet"
showmod {nfet} : {parameters}
echo "hand model pfet"
showmod {pfet} : {parameters}
echo "hand end"
.endc

.end
"""


def run_deck(folder, text):
    if shutil.which("ngspice") is None:
        raise HandError("ngspice is not on PATH")
    spinit = deck.pdk_file(deck.SPINIT)
    (folder / "hand.sp").write_text(text)
    shutil.copyfile(spinit, folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / "hand.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise HandError(f"{folder / 'hand.log'}: ngspice exited with {result.returncode}")
    return result.stdout


def read_dc(path):
    """Output voltage, nfet current and pfet current at each sweep point."""
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise HandError(f"{path}: no DC output") from None
    header = " ".join(lines[0].split()) if lines else ""
    if header != DC_HEADER:
        raise HandError(f"{path} line 1: header {header!r}, expected {DC_HEADER!r}")
    points = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3 or not all(NUMBER.fullmatch(field) for field in fields):
            raise HandError(f"{path} line {line_number}: {line!r} is not three numbers")
        volts, pull_down, pull_up = (float(field) for field in fields)
        points.append((volts, pull_down, -pull_up))
    count = round(VDD / SWEEP_STEP) + 1
    if len(points) != count:
        raise HandError(f"{path}: {len(points)} sweep points, expected {count} from 0 to {VDD} V")
    for index, (volts, _, _) in enumerate(points):
        if abs(volts - index * SWEEP_STEP) > 1e-6:
            raise HandError(f"{path} line {index + 2}: sweep at {volts:g} V, "
                            f"expected {index * SWEEP_STEP:g} V")
    return points


def read_models(text):
    """Junction and overlap parameters that showmod printed for each transistor."""
    models, kind, ended = {}, None, False
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"ngspice line {line_number}"
        fields = line.split()
        if fields[:2] == ["hand", "model"] and len(fields) == 3 and fields[2] in MODELS:
            kind = fields[2]
            models[kind] = {}
        elif fields == ["hand", "end"]:
            kind, ended = None, True
        elif kind is None or not fields or fields[0].startswith("BSIM4"):
            continue
        elif fields[0] == "model":
            if len(fields) != 2 or not fields[1].split(":")[-1].startswith(MODELS[kind]):
                raise HandError(f"{where}: {line.strip()!r} is not the {kind} model")
        elif len(fields) == 2 and fields[0] in MODEL_PARAMETERS and fields[0] not in models[kind]:
            models[kind][fields[0]] = number(fields[1], f"{where}, {fields[0]} of the {kind}")
        else:
            raise HandError(f"{where}: {line.strip()!r} is not read")
    if not ended:
        raise HandError("ngspice output: the run did not reach its end line")
    for kind in MODELS:
        missing = [name for name in MODEL_PARAMETERS if name not in models.get(kind, {})]
        if missing:
            raise HandError(f"ngspice output: no {', '.join(missing)} of the {kind}")
    return models


# ============================================================================
# Hand calculation
# ============================================================================

def time_weighted_current(pairs):
    """Current over a swing, as the swing over the integral of dV / I.

    pairs holds (V, I) in order of V. C times the swing over this current is
    the time the swing takes, where a plain mean of I would not be.
    """
    if len(pairs) < 2:
        raise HandError(f"{len(pairs)} sweep points over the swing, too few to integrate")
    if any(current <= 0 for _, current in pairs):
        raise HandError("a transistor current over the swing is not positive")
    integral = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2
                   for (v0, i0), (v1, i1) in zip(pairs, pairs[1:]))
    return (pairs[-1][0] - pairs[0][0]) / integral


def drive(points, kind):
    """Currents of one transistor from the rail to half supply, with the gate at the rail."""
    if kind == "nfet":
        pairs = [(volts, current) for volts, current, _ in points if volts >= VDD / 2 - 1e-6]
    else:
        pairs = sorted((VDD - volts, current) for volts, _, current in points
                       if volts <= VDD / 2 + 1e-6)
    return {"rail": pairs[-1][1], "half": pairs[0][1],
            "endpoint_mean": (pairs[-1][1] + pairs[0][1]) / 2,
            "average": time_weighted_current(pairs)}


def depletion(zero_bias, grading, built_in, first, last):
    """Charge-equivalent junction capacitance over a reverse bias swing."""
    def charge(volts):
        return built_in / (1 - grading) * (1 + volts / built_in) ** (1 - grading)
    return zero_bias * (charge(last) - charge(first)) / (last - first)


def junction(device, model, first, last):
    """Drain junction capacitance over a reverse bias swing, in F.

    The netlist sizes are in um, as the kit's scale option reads them. With
    permod = 1 the drain perimeter includes the gate edge, which has its own
    sidewall parameters. The temperature coefficients are left out, which
    makes the figure under 0.5% high at 25 C against the models' 30 C.
    """
    width = device["w"] * 1e-6
    area = device["ad"] * 1e-12
    perimeter = device["pd"] * 1e-6 - (width if model["permod"] == 1 else 0)
    parts = ((model["cjd"] * area, model["mjd"], model["pbd"]),
             (model["cjswd"] * perimeter, model["mjswd"], model["pbswd"]),
             (model["cjswgd"] * width, model["mjswgd"], model["pbswgd"]))
    return sum(depletion(zero_bias, grading, built_in, first, last)
               for zero_bias, grading, built_in in parts)


def capacitance_parts(edge, devices, models, rails, miller):
    """Parts of the capacitance at Y over the swing from the rail to half supply."""
    start = VDD if edge == "fall" else 0
    overlap = sum(models[kind]["cgdo"] * devices[kind]["w"] * 1e-6 for kind in MODELS)
    return {
        "load": LOAD_PF * 1e-12,
        "wiring to rails": rails,
        "wiring A to Y, twice": 2 * miller,
        "gate-drain overlap, twice": 2 * overlap,
        "nfet drain junction": junction(devices["nfet"], models["nfet"], start, VDD / 2),
        "pfet drain junction": junction(devices["pfet"], models["pfet"], VDD - start, VDD / 2),
    }


def within(hand, liberty):
    return abs(hand / liberty - 1) <= BAND


# ============================================================================
# Run and figures
# ============================================================================

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    liberty = liberty_delays(LIBERTY)
    devices, capacitors = extracted(NETLIST)
    rails, miller = wiring_at_y(NETLIST, capacitors)
    output = run_deck(folder, render_deck(devices, deck.pdk_file(deck.MODELS)))
    models = read_models(output)
    points = read_dc(folder / DC_FILE)

    hand = {}
    for edge, kind in (("fall", "nfet"), ("rise", "pfet")):
        parts = capacitance_parts(edge, devices, models, rails, miller)
        current = drive(points, kind)
        total = sum(parts.values())
        hand[edge] = total * (VDD / 2) / current["average"] * 1e9
        print(f"\n{edge} of Y, {kind} with |Vgs| = {VDD} V")
        for name, value in parts.items():
            print(f"  {name:<28} {value * 1e15:10.3f} fF")
        print(f"  {'total':<28} {total * 1e15:10.3f} fF")
        print(f"  {'current at |Vds| = 1.8 V':<28} {current['rail'] * 1e3:10.4f} mA")
        print(f"  {'current at |Vds| = 0.9 V':<28} {current['half'] * 1e3:10.4f} mA")
        print(f"  {'mean of the two':<28} {current['endpoint_mean'] * 1e3:10.4f} mA")
        print(f"  {'time-weighted average':<28} {current['average'] * 1e3:10.4f} mA")
        print(f"  {'hand delay':<28} {hand[edge]:10.4f} ns")
        print(f"  {'Liberty cell_' + edge:<28} {liberty[edge]:10.4f} ns")
    return hand, liberty


# ============================================================================
# Hand delays against the Liberty
# ============================================================================

@pytest.mark.parametrize("edge, other", [("fall", "rise"), ("rise", "fall")])
def test_hand_delay_matches_liberty(figures, edge, other):
    hand, liberty = figures
    assert within(hand[edge], liberty[edge]), (
        f"hand {edge} {hand[edge]:.4f} ns, Liberty cell_{edge} {liberty[edge]:.4f} ns")
    assert not within(hand[edge], liberty[other]), (
        f"hand {edge} {hand[edge]:.4f} ns also matches cell_{other} {liberty[other]:.4f} ns")


def test_edges_differ_by_more_than_the_band(figures):
    _, liberty = figures
    assert not within(liberty["rise"], liberty["fall"])
    assert not within(liberty["fall"], liberty["rise"])


# ============================================================================
# Band limits
# ============================================================================

@pytest.mark.parametrize("ratio, inside", [
    (1 + BAND - 1e-6, True), (1 + BAND + 1e-6, False),
    (1 - BAND + 1e-6, True), (1 - BAND - 1e-6, False),
    (2.0, False), (0.5, False),
])
def test_band_limits(ratio, inside):
    assert within(0.372 * ratio, 0.372) is inside


# ============================================================================
# Readings of own inputs
# ============================================================================

def test_liberty_point_read():
    assert liberty_delays(CASES / "pomx_inv_2.lib") == {"fall": 0.372, "rise": 0.670}


def test_extracted_capacitance_read():
    devices, capacitors = extracted(CASES / "pomx_inv_2.spice")
    assert wiring_at_y(CASES, capacitors) == (pytest.approx(5e-16), pytest.approx(1e-16))
    assert (devices["nfet"]["w"], devices["pfet"]["w"]) == (1.3, 2.0)
    assert (devices["nfet"]["ad"], devices["pfet"]["pd"]) == (0.364, 4.56)


def test_fingers_are_summed_whichever_side_faces_y(tmp_path):
    text = (CASES / "pomx_inv_2.spice").read_text()
    old = "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.364 pd=3.16 as=0.364 ps=3.16 w=1.3 l=0.15"
    new = ("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.9 as=0.1 ps=1.1 w=0.65 l=0.15\n"
           "X2 VGND A Y VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.164 ps=1.26 w=0.65 l=0.15")
    assert old in text
    path = tmp_path / "pomx_inv_2.spice"
    path.write_text(text.replace(old, new))
    devices, _ = extracted(path)
    assert devices["nfet"]["w"] == pytest.approx(1.3)
    assert devices["nfet"]["ad"] == pytest.approx(0.364)
    assert devices["nfet"]["pd"] == pytest.approx(3.16)
    assert len(devices["nfet"]["lines"]) == 2


def synthetic_points(nfet=lambda volts: 4e-4 + 1e-4 * volts,
                     pfet=lambda volts: 2e-4 + 0.5e-4 * (VDD - volts)):
    count = round(VDD / SWEEP_STEP) + 1
    return [(index * SWEEP_STEP, nfet(index * SWEEP_STEP), pfet(index * SWEEP_STEP))
            for index in range(count)]


@pytest.mark.parametrize("kind, rail, half", [
    ("nfet", 4e-4 + 1.8e-4, 4e-4 + 0.9e-4),
    ("pfet", 2e-4 + 0.9e-4, 2e-4 + 0.45e-4),
])
def test_drive_reads_rail_and_half_supply(kind, rail, half):
    current = drive(synthetic_points(), kind)
    assert (current["rail"], current["half"]) == (pytest.approx(rail), pytest.approx(half))
    assert half < current["average"] < rail


def test_time_weighted_current_of_linear_current():
    pairs = [(index * 0.001, 1e-4 * (1 + index * 0.001)) for index in range(901)]
    assert time_weighted_current(pairs) == pytest.approx(1e-4 * 0.9 / 0.6418539, rel=1e-5)


@pytest.mark.parametrize("first, last", [(0.0, 0.9), (0.9, 0.0), (1.8, 0.9), (0.9, 1.8)])
def test_depletion_is_the_same_in_both_directions(first, last):
    assert depletion(1.0, 0.5, 0.7, first, last) == pytest.approx(
        depletion(1.0, 0.5, 0.7, last, first))
    assert depletion(1.0, 0.0, 0.7, first, last) == pytest.approx(1.0)
    assert depletion(1.0, 0.5, 0.7, first, last) < 1.0


def test_junction_lower_with_more_reverse_bias():
    device = {"w": 1.3, "ad": 0.364, "pd": 3.16}
    model = {"cjd": 1.35e-3, "mjd": 0.44, "pbd": 0.729, "cjswd": 3.67e-11, "mjswd": 0.3,
             "pbswd": 0.2, "cjswgd": 2.38e-10, "mjswgd": 0.8, "pbswgd": 0.956, "permod": 1}
    zero_bias = 1.35e-3 * 0.364e-12 + 3.67e-11 * 1.86e-6 + 2.38e-10 * 1.3e-6
    assert junction(device, model, 0.0, 1e-9) == pytest.approx(zero_bias, rel=1e-6)
    assert junction(device, model, 1.8, 0.9) < junction(device, model, 0.0, 0.9) < zero_bias


# ============================================================================
# Missing and garbled input
# ============================================================================

@pytest.mark.parametrize("reader, name, message", [
    (liberty_delays, "pomx_inv_2.lib", "no Liberty file"),
    (extracted, "pomx_inv_2.spice", "no extracted netlist"),
    (read_dc, DC_FILE, "no DC output"),
])
def test_missing_file_fails(tmp_path, reader, name, message):
    with pytest.raises(HandError, match=message):
        reader(tmp_path / name)


@pytest.mark.parametrize("old, new, error, message", [
    ('cell_rise ("delay_template")', 'cell_rose ("delay_template")', LibertyError,
     "0 groups cell_rise"),
    ('cell ("pomx_inv_2")', 'cell ("pomx_inv_4")', LibertyError, "0 groups cell pomx_inv_2"),
    ('"0.001, 0.01, 0.04, 0.1, 0.24"', '"0.001, 0.01, 0.04, 0.1, 0.2"', GridError,
     "past the grid"),
    ("0.372", "0.37x", LibertyError, "not a list of numbers"),
], ids=["no_rise", "no_cell", "short_load", "garbled"])
def test_spoiled_liberty_fails(tmp_path, old, new, error, message):
    path = tmp_path / "pomx_inv_2.lib"
    path.write_text((CASES / "pomx_inv_2.lib").read_text().replace(old, new, 1))
    with pytest.raises(error, match=message):
        liberty_delays(path)


@pytest.mark.parametrize("old, new, message", [
    ("Cw3 Y VPWR 3e-16", "Cw3 Y VPWR 3e-16x", "is not a number"),
    ("Cw1 A Y 1e-16\n", "", "no extracted capacitance"),
    ("Cw2 VGND Y 2e-16\nCw3 Y VPWR 3e-16\n", "", "no extracted capacitance"),
    ("Cw2 VGND Y", "Cw2 net7 Y", "join Y to an unknown node"),
    ("X0 Y A VGND", "X0 net3 A VGND", "X0 has no terminal on Y"),
    ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "no pfet"),
    ("X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8", "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt",
     "is not read"),
    (" w=2 l=0.15", " l=0.15", "no w on X1"),
    ("Cw4 VGND VPWR 5e-16", "Cw4 VGND VPWR 5e-16\n+ m=2", "is not read"),
    (".subckt pomx_inv_2", ".subckt pomx_inv_4", "is not the pomx_inv_2 subcircuit"),
], ids=["garbled", "no_miller", "no_rails", "unknown_node", "nfet_drain", "two_nfets",
        "other_device", "no_width", "continued", "other_cell"])
def test_spoiled_netlist_fails(tmp_path, old, new, message):
    text = (CASES / "pomx_inv_2.spice").read_text()
    assert old in text
    path = tmp_path / "pomx_inv_2.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(HandError, match=message):
        devices, capacitors = extracted(path)
        wiring_at_y(path, capacitors)


def write_dc(path, points):
    lines = [" v-sweep         i(vn)           i(vp)          "]
    lines += [f" {volts:.8e} {down: .8e} {-up: .8e} " for volts, down, up in points]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_synthetic_dc_read(tmp_path):
    points = read_dc(write_dc(tmp_path / DC_FILE, synthetic_points()))
    assert [value for point in points for value in point] == pytest.approx(
        [value for point in synthetic_points() for value in point])


@pytest.mark.parametrize("way, message", [
    ("garbled", "line 5: .* is not three numbers"),
    ("short_line", "line 5: .* is not three numbers"),
    ("header", "header 'v-sweep i(vp) i(vn)'"),
    ("empty", "header ''"),
    ("dropped", "36 sweep points, expected 37"),
    ("moved", "line 11: sweep at 0.5 V, expected 0.45 V"),
])
def test_spoiled_dc_output_fails(tmp_path, way, message):
    path = write_dc(tmp_path / DC_FILE, synthetic_points())
    lines = path.read_text().splitlines()
    if way == "garbled":
        lines[4] = lines[4].replace("e-04", "e-O4", 1)
    elif way == "short_line":
        lines[4] = " ".join(lines[4].split()[:2])
    elif way == "header":
        lines[0] = " v-sweep i(vp) i(vn)"
    elif way == "empty":
        lines = []
    elif way == "dropped":
        del lines[10]
    else:
        lines[10], lines[11] = lines[11], lines[10]
    path.write_text("\n".join(lines) + "\n")
    pattern = re.escape(message) if way in ("header", "empty") else message
    with pytest.raises(HandError, match=pattern):
        read_dc(path)


def test_current_that_is_not_positive_fails():
    points = synthetic_points(nfet=lambda volts: 1e-4 * (volts - 1.2))
    with pytest.raises(HandError, match="not positive"):
        drive(points, "nfet")


def test_too_few_points_fail():
    with pytest.raises(HandError, match="1 sweep points"):
        time_weighted_current([(0.9, 1e-4)])


MODEL_LINES = """\
hand model nfet
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xfall.x0:nshort_model

        cjd               0.00135
        mjd                  0.44
        pbd                 0.729
      cjswd           3.67354e-11
      mjswd                0.0009
      pbswd                   0.2
     cjswgd           2.38233e-10
     mjswgd                   0.8
     pbswgd               0.95578
       cgdo           2.44907e-10
     permod                     1

hand model pfet
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model xrise.x1:pshort_model

        cjd             0.0007408
        mjd               0.34629
        pbd                0.6587
      cjswd           9.92614e-11
      mjswd               0.29781
      pbswd                0.7418
     cjswgd           2.40056e-10
     mjswgd                0.9274
     pbswgd                1.4338
       cgdo           5.24893e-11
     permod                     1

hand end
"""


def test_model_parameters_read():
    models = read_models(MODEL_LINES)
    assert (models["nfet"]["cjd"], models["pfet"]["cjd"]) == (0.00135, 0.0007408)
    assert (models["nfet"]["cgdo"], models["pfet"]["permod"]) == (2.44907e-10, 1)


@pytest.mark.parametrize("old, new, message", [
    ("hand end\n", "", "did not reach its end line"),
    ("        mjd               0.34629\n", "", "no mjd of the pfet"),
    ("0.00135", "0.0O135", "cjd of the nfet"),
    ("0.729", "0.729 V", "is not read"),
    ("xrise.x1:pshort_model", "xrise.x1:nshort_model", "is not the pfet model"),
    ("     permod                     1\n\nhand model pfet",
     "     permod                     1\n     permod                     1\n\nhand model pfet",
     "is not read"),
], ids=["no_end", "missing", "garbled", "unit", "wrong_model", "repeated"])
def test_spoiled_model_parameters_fail(old, new, message):
    assert old in MODEL_LINES
    with pytest.raises(HandError, match=message):
        read_models(MODEL_LINES.replace(old, new, 1))


# ============================================================================
# Missing tools and kit
# ============================================================================

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError, match="ngspice is not on PATH"):
        run_deck(tmp_path, "* empty\n.end\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ArcError, match="no such file in the kit"):
        run_deck(tmp_path, "* empty\n.end\n")


def test_failed_ngspice_run_fails(tmp_path):
    devices, _ = extracted(CASES / "pomx_inv_2.spice")
    text = render_deck(devices, tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice")
    with pytest.raises(HandError, match="ngspice exited with"):
        run_deck(tmp_path, text)
