# ----------------------------------------------------------------------------
# energy_read.py  Switched-capacitance energy of the dividing flop
# ----------------------------------------------------------------------------

import math
import sys
from collections import namedtuple
from pathlib import Path

from waveform import ReadingError, folder_parser, read_figures, read_wave

WAVE_FILE = "energy_wave.txt"
MEAS_FILE = "energy_meas.txt"
NETLIST_FILE = "cells.spice"
ENERGIES = ["energy_fj", "clock_energy_fj", "kit_energy_fj", "kit_clock_energy_fj"]
MEAS_HEADER = ["start_s", "stop_s", "cycles"] + ENERGIES

CELL = "pomx_dfbbp_1"
INNER_NETS = ["clkn", "clkp", "dn", "ma", "mb", "xmb", "xmf", "sa", "sb", "sf", "xsb", "xsf", "qi", "qni"]
WAVE_HEADER = (["time", "v(clk)", "v(q)", "v(q_n)"] + [f"v(xdut.{net})" for net in INNER_NETS]
               + ["v(kit_q)", "v(clock_q)", "v(kit_clock_q)", "v(dut_vpwr)"])
VPWR = WAVE_HEADER.index("v(dut_vpwr)")

# changes of Q in each cycle, dividing and with the clock alone
Q_CHANGES = {"v(q)": 1, "v(kit_q)": 1, "v(clock_q)": 0, "v(kit_clock_q)": 0}

# bench nodes of the flop's ports
PORT_NODES = {"clk": "v(clk)", "d": "v(q_n)", "q": "v(q)", "q_n": "v(q_n)"}
QUIET_PORTS = {"reset_b", "set_b", "vgnd", "vpwr"}

# CLK is charged from the clock chain's supply, not from the flop's own.
OTHER_SUPPLY = {"v(clk)"}

# four pomx_inv_2 on Q and on Q_N
LOAD_CELL = "pomx_inv_2"
LOAD_PIN = "a"
LOADS = {"v(q)": 4, "v(q_n)": 4}

# A net changes level when it leaves this band of the supply on the far side.
BAND = (0.4, 0.6)

# ============================================================================
# Device capacitance
# ============================================================================
# Figures of the kit's tt models at zero bias, in fF/um2, fF/um and um:
# oxide from toxe, the cut from dlc on each end of the channel, overlap from
# cgso on each side, junction from cjs, cjsws and cjswgs. The field sidewall
# is the perimeter less the gate edge, as in BSIM4 with permod 1.

Device = namedtuple("Device", "oxide length_cut overlap area sidewall gate_edge")

DEVICES = {
    "sky130_fd_pr__nfet_01v8": Device(8.325, 0.00988, 0.2449, 1.350, 0.0367, 0.2382),
    "sky130_fd_pr__pfet_01v8": Device(8.163, -0.0030, 0.0525, 0.7408, 0.0989, 0.2392),
}
DEVICE_SIZES = ("w", "l", "ad", "as", "pd", "ps")

Capacitor = namedtuple("Capacitor", "first second farad")
Transistor = namedtuple("Transistor", "drain gate source model sizes")


def gate_ff(device, sizes):
    return device.oxide * sizes["w"] * (sizes["l"] - 2 * device.length_cut) + 2 * device.overlap * sizes["w"]


def junction_ff(device, width, area, perimeter):
    return device.area * area + device.sidewall * max(perimeter - width, 0) + device.gate_edge * width


# ============================================================================
# Files
# ============================================================================

def read_deck(path):
    """Window, cycle count and the four energies that the deck printed."""
    figures = read_figures(path, MEAS_HEADER)

    if not (figures["cycles"].is_integer() and figures["cycles"] >= 1):
        raise ReadingError(f"{path}: cycles is {figures['cycles']:g}, expected a whole number of at least 1")
    if not 0 <= figures["start_s"] < figures["stop_s"] < math.inf:
        raise ReadingError(f"{path}: window {figures['start_s']:g} to {figures['stop_s']:g} s, "
                           f"expected a start from 0 s and before the stop")
    for name in ENERGIES:
        if not 0 < figures[name] < math.inf:
            raise ReadingError(f"{path}: {name} is {figures[name]:g} fJ, "
                               f"expected a positive energy drawn from the supply")
    return figures


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReadingError(f"{path}: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def read_cell(path, cell):
    """Capacitors and transistors of one subcircuit, with lowercase nets."""
    elements = []
    inside = False
    for line in logical_lines(path):
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
        elif inside and fields[0] == ".ends":
            return elements
        elif inside:
            elements.append(read_element(path, cell, fields))
    if inside:
        raise ReadingError(f"{path}: subcircuit {cell} has no .ends")
    raise ReadingError(f"{path}: no subcircuit {cell}")


def read_element(path, cell, fields):
    name = fields[0]
    try:
        if name.startswith("c") and len(fields) == 4:
            return Capacitor(fields[1], fields[2], float(fields[3]))
        if name.startswith("x") and len(fields) >= 6:
            model = fields[5]
            if model not in DEVICES:
                raise ReadingError(f"{path}: {cell} device {name} is a {model}, "
                                   f"which has no capacitance figures")
            sizes = dict(field.split("=", 1) for field in fields[6:])
            missing = [size for size in DEVICE_SIZES if size not in sizes]
            if missing:
                raise ReadingError(f"{path}: {cell} device {name} has no {', '.join(missing)}")
            return Transistor(fields[1], fields[2], fields[3], model,
                              {size: float(sizes[size]) for size in DEVICE_SIZES})
    except ValueError:
        raise ReadingError(f"{path}: {cell} element {name} has a value that is not numeric") from None
    raise ReadingError(f"{path}: {cell} element {name} is neither a capacitor nor a kit transistor")


# ============================================================================
# Capacitance
# ============================================================================

def node_capacitance(elements, node_of):
    """Capacitance in fF on each node, to ground and coupled, wiring and devices.

    node_of gives the node of a net, or None for a quiet one. A capacitor
    between two nets of one node is left out, and a coupling capacitor
    counts in full on both of its nodes.
    """
    total = {}

    def add(net, femtofarads):
        node = node_of(net)
        if node is not None:
            total[node] = total.get(node, 0.0) + femtofarads

    for element in elements:
        if isinstance(element, Capacitor):
            if node_of(element.first) != node_of(element.second):
                add(element.first, element.farad * 1e15)
                add(element.second, element.farad * 1e15)
            continue
        device = DEVICES[element.model]
        sizes = element.sizes
        add(element.gate, gate_ff(device, sizes))
        add(element.drain, junction_ff(device, sizes["w"], sizes["ad"], sizes["pd"]))
        add(element.source, junction_ff(device, sizes["w"], sizes["as"], sizes["ps"]))
    return total


def flop_node(net):
    if net in PORT_NODES:
        return PORT_NODES[net]
    if net in QUIET_PORTS:
        return None
    if net in INNER_NETS:
        return f"v(xdut.{net})"
    raise ReadingError(f"net {net} of {CELL} has no column in {WAVE_FILE}")


def load_pin_ff(elements):
    pin = node_capacitance(elements, lambda net: net).get(LOAD_PIN)
    if pin is None:
        raise ReadingError(f"{LOAD_CELL} has no capacitance on pin {LOAD_PIN.upper()}")
    return pin


# ============================================================================
# Transitions
# ============================================================================

def transitions(wave, column, supply, start, stop):
    """Changes of level inside the window, a change being a pass across the band."""
    low, high = BAND[0] * supply, BAND[1] * supply
    level = None
    count = 0
    for row in wave:
        if not start <= row[0] <= stop:
            continue
        value = row[column]
        side = "low" if value < low else "high" if value > high else None
        if side is None:
            continue
        if level is not None and side != level:
            count += 1
        level = side
    return count


def window_supply(wave, deck):
    """The supply level, once the window is known to lie inside the waveform."""
    supply = wave[0][VPWR]
    if not supply > 0:
        raise ReadingError(f"supply is {supply:g} V, expected a positive level")
    start, stop = deck["start_s"], deck["stop_s"]
    if not wave[0][0] <= start < stop <= wave[-1][0]:
        raise ReadingError(f"window {start:g} to {stop:g} s lies outside the waveform, "
                           f"{wave[0][0]:g} to {wave[-1][0]:g} s")
    return supply


def check_states(wave, deck):
    """Each flop's Q changes as its situation asks, or none of the energies holds."""
    supply = window_supply(wave, deck)
    cycles = int(deck["cycles"])
    for column, per_cycle in Q_CHANGES.items():
        count = transitions(wave, WAVE_HEADER.index(column), supply, deck["start_s"], deck["stop_s"])
        if count != per_cycle * cycles:
            raise ReadingError(f"{column} changes {count} times in {cycles} cycles, "
                               f"expected {per_cycle * cycles}")


def second_energy_fj(wave, capacitance, pin_ff, deck):
    """Sum of C * VDD^2 * transitions per cycle / 2 over the nodes that the flop drives."""
    supply = window_supply(wave, deck)
    start, stop = deck["start_s"], deck["stop_s"]

    energy = 0.0
    for node in sorted(set(capacitance) | set(LOADS)):
        if node in OTHER_SUPPLY:
            continue
        node_ff = capacitance.get(node, 0.0) + LOADS.get(node, 0) * pin_ff
        per_cycle = transitions(wave, WAVE_HEADER.index(node), supply, start, stop) / deck["cycles"]
        energy += node_ff * supply ** 2 * per_cycle / 2
    return energy


def gap_pct(second, deck):
    return abs(second - deck["energy_fj"]) / deck["energy_fj"] * 100


# ============================================================================
# Command
# ============================================================================

def parse(argv):
    parser = folder_parser("Energy of the dividing flop from its nets' capacitance and transitions")
    parser.add_argument("--netlist",
                        help=f"netlist that the deck simulated (default {NETLIST_FILE} in the run folder)")
    options = parser.parse_args(argv)
    if options.dir is None:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    options.dir = Path(options.dir)
    options.netlist = Path(options.netlist) if options.netlist else options.dir / NETLIST_FILE
    return options


def main(argv=None):
    options = parse(argv)
    folder = options.dir

    try:
        deck = read_deck(folder / MEAS_FILE)
        wave = read_wave(folder / WAVE_FILE, WAVE_HEADER)
        check_states(wave, deck)
        capacitance = node_capacitance(read_cell(options.netlist, CELL), flop_node)
        pin_ff = load_pin_ff(read_cell(options.netlist, LOAD_CELL))
        second = second_energy_fj(wave, capacitance, pin_ff, deck)
    except ReadingError as error:
        sys.exit(f"energy_read: {error}")

    print(f"second_energy_fj = {second:.2f}")
    print(f"second_method_gap_pct = {gap_pct(second, deck):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
