# ----------------------------------------------------------------------------
# record.py  Recorded waveforms of the constraint criteria tests
# ----------------------------------------------------------------------------

"""Writes the waveform fixtures of tests/test_constraints.py.

Run from the project root after make char:
    .venv/bin/python tests/cases/constraints/record.py
"""

import shutil
import subprocess
from pathlib import Path

from poise.characterise import constraints
from poise.characterise.deck import MODELS, SPINIT, node, pdk_file
from poise.characterise.grid import corner as find_corner
from poise.characterise.runner import netlist_ports
from poise.characterise.sweepread import find_search

HERE = Path(__file__).parent
NETLIST = Path("build/extracted/pomx_dfbbp_1.spice")

# search, offsets in ns and the fixture names; the setup offsets lie either
# side of the pushout bound, and -0.2 ns brings D after CLK, so Q never moves
RECORDS = [
    ("setup_rise.c1.r1", [0.230, 0.235, -0.2], ["setup_230ps", "setup_235ps", "setup_late_d"]),
    ("removal_SET_B.c1.r1", [0.165, 0.175], ["removal_165ps", "removal_175ps"]),
]

# the start state takes the first 1.5 ns, which no criterion reads
KEEP_FROM_NS = 1.5


def trim(source, target):
    lines = source.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) * 1e9 >= KEEP_FROM_NS]
    header = "# Recorded by tests/cases/constraints/record.py from an ngspice run at tt.\n"
    target.write_text(header + "\n".join(kept) + "\n")


def main():
    corner = find_corner("tt")
    ports, _ = netlist_ports(NETLIST, "pomx_dfbbp_1")
    for name, offsets, files in RECORDS:
        search = find_search(name)
        folder = Path("build") / "records" / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(pdk_file(SPINIT), folder / ".spiceinit")
        (folder / "sweep.sp").write_text(constraints.sweep_deck(
            search, offsets, corner, NETLIST.resolve(), [node(port) for port in ports],
            pdk_file(MODELS)))
        subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, check=True,
                       capture_output=True)
        if search.reference:
            trim(folder / "reference.txt", HERE / f"{name.split('.')[0]}_reference.txt")
        for index, file in enumerate(files):
            trim(folder / f"sweep_{index:03d}.txt", HERE / f"{file}.txt")


if __name__ == "__main__":
    main()
