# ----------------------------------------------------------------------------
# grid.py  Corners and table indices of the characterisation
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from poise.rules import RuleError


class GridError(RuleError):
    pass


# ============================================================================
# Corners
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float      # V
    temp: float     # C

    @property
    def liberty_name(self):
        """The kit's corner name, such as tt_025C_1v80."""
        temp = f"n{abs(round(self.temp)):02d}" if self.temp < 0 else f"{round(self.temp):03d}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25),
    "ss": Corner("ss", "ss", 1.60, 100),
}


def corner(name):
    if name not in CORNERS:
        raise GridError(f"no characterisation corner {name!r}; the corners are "
                        f"{', '.join(CORNERS)}")
    return CORNERS[name]


# ============================================================================
# Table indices
# ============================================================================

# Delay and slew tables: input transition in ns, and load in fF at drive 1
TRANSITIONS_NS = (0.01, 0.05, 0.15, 0.5, 1.5)
LOADS_FF = (0.5, 5.0, 20.0, 50.0, 120.0)

# Constraint tables: constrained and related pin transition in ns
CONSTRAINT_NS = (0.01, 0.15, 1.5)

# Thresholds of the kit: delay at half supply, slew from 20% to 80%
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# Transition of pins that only set a side state, and of the steps that set
# a flop's state before the measured edge
SIDE_TRANSITION_NS = 0.05


def loads_ff(drive):
    return tuple(load * drive for load in LOADS_FF)


def ramp_ns(transition):
    """Full length of a straight ramp whose 20% to 80% time is the transition."""
    return transition / (SLEW_HIGH - SLEW_LOW)


def index_of(axis, values, value):
    """Position of value on a table index, which it must lie on exactly."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise GridError(f"{axis}: {value!r} is not a number")
    for position, point in enumerate(values):
        if math.isclose(value, point, rel_tol=1e-6, abs_tol=1e-12):
            return position
    if value < values[0] or value > values[-1]:
        raise GridError(f"{axis}: {value:g} lies past the grid {values[0]:g} to {values[-1]:g}")
    raise GridError(f"{axis}: {value:g} is not a grid point of {', '.join(f'{v:g}' for v in values)}")


def middle(values):
    return values[len(values) // 2]
