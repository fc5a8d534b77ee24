# ----------------------------------------------------------------------------
# libchange.py  Figure by figure change between two Liberty files
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from poise.views.libdata import LibraryError, read_library

# A figure holds when it moved by at most 5% of its old value, or a time by
# at most 2 ps, the bounds of signoff's arcs check.
SHARE = 0.05
TIME_NS = 0.002
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")


# ============================================================================
# Figures
# ============================================================================

def figures(library):
    """Every number of the cells as (key, value, is a time)."""
    found = {}
    for cell in library.cells.values():
        found[f"{cell.name} area"] = (cell.area, False)
        if cell.leakage is not None:
            found[f"{cell.name} cell_leakage_power"] = (cell.leakage, False)
        for when, value in cell.states:
            found[f"{cell.name} leakage when {when}"] = (value, False)
        for pin in cell.pins.values():
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                value = getattr(pin, key)
                if value is not None:
                    found[f"{cell.name} {pin.name} {key}"] = (value, False)
            for level, value in pin.pulse_widths.items():
                found[f"{cell.name} {pin.name} min_pulse_width_{level}"] = (value, True)
            for kind, arcs in (("timing", pin.arcs), ("power", pin.energies)):
                for arc in arcs:
                    label = f"{cell.name} {arc.related} to {pin.name} {arc.timing_type}"
                    if arc.when:
                        label += f" when {arc.when}"
                    for name, table in arc.tables.items():
                        for index, value in np.ndenumerate(np.atleast_1d(table.values)):
                            key = f"{label} {kind} {name} {list(index)}"
                            if key in found:
                                raise LibraryError(f"{library.path}: {key} is given twice")
                            found[key] = (float(value), name in TIME_TABLES)
    return found


def changes(old, new):
    """Each figure's change, largest share of its bound first.

    A figure that one file has and the other has not fails, because a
    dropped table point or arc would otherwise read as unchanged.
    """
    before, after = figures(old), figures(new)
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise LibraryError(f"{len(missing)} figures are in one file alone, first "
                           f"{missing[0]}")
    rows = []
    for key, (value, is_time) in before.items():
        moved = abs(after[key][0] - value)
        bounds = [SHARE * abs(value)] + ([TIME_NS] if is_time else [])
        bound = max(bounds)
        share = moved / bound if bound > 0 else (0.0 if moved == 0 else float("inf"))
        rows.append({"key": key, "old": value, "new": after[key][0], "moved": moved,
                     "time": is_time, "share": share})
    rows.sort(key=lambda row: (-row["share"], row["key"]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m poise.views.libchange")
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--top", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        rows = changes(read_library(args.old), read_library(args.new))
    except LibraryError as error:
        print(f"libchange: {error}", file=sys.stderr)
        return 1
    outside = [row for row in rows if row["share"] > 1]
    relative = max(rows, key=lambda row: row["moved"] / abs(row["old"]) if row["old"] else 0)
    timed = [row for row in rows if row["time"]]
    print(f"libchange: {len(rows)} figures, {len(outside)} outside 5% or 2 ps")
    if timed:
        largest = max(timed, key=lambda row: row["moved"])
        print(f"libchange: largest time change {largest['moved'] * 1000:.2f} ps "
              f"({largest['key']}, {largest['old']:.5g} to {largest['new']:.5g} ns)")
    if relative["old"]:
        print(f"libchange: largest relative change "
              f"{relative['moved'] / abs(relative['old']):.2%} ({relative['key']}, "
              f"{relative['old']:.5g} to {relative['new']:.5g})")
    for row in rows[:args.top]:
        print(f"  {row['share']:6.2f} of its bound  {row['key']}  {row['old']:.6g} to "
              f"{row['new']:.6g}")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
