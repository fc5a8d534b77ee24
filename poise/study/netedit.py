# ----------------------------------------------------------------------------
# netedit.py  Net splits and device changes on an extracted netlist
# ----------------------------------------------------------------------------

from poise.rules import RuleError

DEVICE_PREFIXES = ("X", "M")
TYPES = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}


class NetlistError(RuleError):
    pass


# ============================================================================
# Reading
# ============================================================================

def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_device(line):
    return line[:1].upper() in DEVICE_PREFIXES and len(line.split()) >= 6


def devices(text):
    """Each transistor as (name, drain, gate, source, body, model)."""
    found = []
    for line in logical_lines(text):
        if is_device(line):
            words = line.split()
            found.append((words[0], *words[1:6]))
    return found


def nets(text):
    """Every net that a device, a capacitor or the subcircuit's ports name."""
    names = set()
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            names.update(words[2:])
        elif is_device(line):
            names.update(words[1:5])
        elif words[0][:1].upper() in ("C", "R") and len(words) >= 4:
            names.update(words[1:3])
    return names


def one_device(text, name):
    matches = [device for device in devices(text) if device[0].lower() == name.lower()]
    if not matches:
        raise NetlistError(f"device {name} is not in the netlist")
    if len(matches) > 1:
        raise NetlistError(f"device name {name} matches {len(matches)} devices")
    return matches[0]


def devices_between(text, first, second, gates=None):
    """The devices whose drain and source are the two nets, in either order."""
    for net in (first, second):
        if net not in nets(text):
            raise NetlistError(f"net {net} is not in the netlist")
    found = [device[0] for device in devices(text)
             if {device[1], device[3]} == {first, second}
             and (gates is None or device[2] in gates)]
    if not found:
        raise NetlistError(f"no device lies between {first} and {second}")
    return found


def devices_gated(text, net, drains=None):
    """The devices whose gate is the net, and whose drain or source is one of the drains."""
    if net not in nets(text):
        raise NetlistError(f"net {net} is not in the netlist")
    found = [device[0] for device in devices(text) if device[2] == net
             and (drains is None or device[1] in drains or device[3] in drains)]
    if not found:
        raise NetlistError(f"no device has its gate on {net}")
    return found


# ============================================================================
# Changes
# ============================================================================

def split_net(text, net, names, new_net, terminals=(1, 3)):
    """Move the named devices' terminals on the net to a new net.

    terminals are word positions of the device line: 1 drain, 2 gate, 3 source.
    """
    if net not in nets(text):
        raise NetlistError(f"net {net} is not in the netlist")
    if new_net in nets(text):
        raise NetlistError(f"net {new_net} is already in the netlist")
    targets = {one_device(text, name)[0] for name in names}
    lines = []
    moved = set()
    for line in logical_lines(text):
        words = line.split()
        if is_device(line) and words[0] in targets:
            for position in terminals:
                if words[position] == net:
                    words[position] = new_net
                    moved.add(words[0])
            line = " ".join(words)
        lines.append(line)
    missed = sorted(targets - moved)
    if missed:
        raise NetlistError(f"device {missed[0]} has no terminal on {net}")
    return "\n".join(lines) + "\n"


def widen(text, names, factor):
    """Scale the width of the named devices, with their diffusion areas."""
    if factor <= 0:
        raise NetlistError(f"width factor {factor} is not positive")
    targets = {one_device(text, name)[0] for name in names}
    lines = []
    for line in logical_lines(text):
        words = line.split()
        if is_device(line) and words[0] in targets:
            widened = False
            for index, word in enumerate(words):
                key, _, value = word.partition("=")
                if key.lower() in ("w", "ad", "as") and value:
                    words[index] = f"{key}={float(value) * factor:.6g}"
                    widened = widened or key.lower() == "w"
            if not widened:
                raise NetlistError(f"device {words[0]} has no w")
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# ============================================================================
# Schematic devices
# ============================================================================

def signature(device, kind):
    name, drain, gate, source, body, model = device
    return kind, gate, frozenset((drain, source))


def schematic_map(schematic, extracted):
    """The extracted fingers of each schematic device, matched by type, gate and channel nets."""
    groups = {}
    for device in devices(extracted):
        kind = TYPES.get(device[5])
        if kind is None:
            raise NetlistError(f"device {device[0]} has model {device[5]}, not a core fet")
        groups.setdefault(signature(device, kind), []).append(device[0])
    mapping = {}
    seen = {}
    for device in devices(schematic):
        kind = TYPES.get(device[5])
        if kind is None:
            raise NetlistError(f"device {device[0]} has model {device[5]}, not a core fet")
        key = signature(device, kind)
        if key in seen:
            raise NetlistError(f"devices {seen[key]} and {device[0]} have the same nets")
        seen[key] = device[0]
        if key not in groups:
            raise NetlistError(f"device {device[0]} has no extracted finger")
        mapping[device[0]] = groups[key]
    unmatched = set(name for group in groups.values() for name in group) - \
        set(name for group in mapping.values() for name in group)
    if unmatched:
        raise NetlistError(f"extracted device {sorted(unmatched)[0]} has no schematic device")
    return mapping


def schematic_devices(cdl):
    """The CDL's transistors, named without the subcircuit prefix."""
    return "\n".join(line for line in logical_lines(cdl) if is_device(line))
