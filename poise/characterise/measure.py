# ----------------------------------------------------------------------------
# measure.py  Reading the figures that ngspice printed
# ----------------------------------------------------------------------------

import math
import re

from poise.rules import RuleError

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(RuleError):
    pass


def parse_output(text, expected, source="ngspice"):
    """The figures of every poise line, checked against the expected names.

    expected maps each unit name to the measurement keys it must print.
    Each line reads 'poise UNIT KEY VALUE'. A value that ngspice could not
    make is printed empty, and stops the reading with the unit and key, as
    does a garbled, repeated, unknown or missing line, or a missing end.
    """
    figures = {unit: {} for unit in expected}
    ended = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("poise"):
            continue
        where = f"{source} line {number}"
        fields = line.split()
        if fields[0] != "poise":
            raise MeasureError(f"{where}: {line!r} is garbled")
        if len(fields) >= 2 and fields[1] == "end":
            if len(fields) != 3 or not fields[2].isdigit():
                raise MeasureError(f"{where}: {line!r} is garbled")
            ended = int(fields[2])
            continue
        if len(fields) < 3 or len(fields) > 4:
            raise MeasureError(f"{where}: {line!r} is garbled")
        unit, key = fields[1], fields[2]
        if unit not in expected or key not in expected[unit]:
            raise MeasureError(f"{where}: {unit} {key} was not asked for")
        if key in figures[unit]:
            raise MeasureError(f"{where}: {unit} {key} is printed twice")
        if len(fields) == 3:
            raise MeasureError(f"{where}: ngspice could not make {key} of {unit}")
        value = fields[3]
        if not NUMBER.fullmatch(value):
            raise MeasureError(f"{where}: {unit} {key} has the value {value!r}, not a number")
        figure = float(value)
        if not math.isfinite(figure):
            raise MeasureError(f"{where}: {unit} {key} is {value}")
        figures[unit][key] = figure

    for unit, keys in expected.items():
        missing = [key for key in keys if key not in figures[unit]]
        if missing:
            raise MeasureError(f"{source}: {unit} printed no {', '.join(missing)}")
    if ended is None:
        raise MeasureError(f"{source}: the run did not reach its end line")
    if ended != len(expected):
        raise MeasureError(f"{source}: the end line counts {ended} units, not {len(expected)}")
    return figures
