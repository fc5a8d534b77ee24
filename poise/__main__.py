# ----------------------------------------------------------------------------
# __main__.py  Command line of the cell generator
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from poise import cells, rules as rule_file
from poise.layout import write_gds
from poise.netlist import render_cdl
from poise.router import write_connectivity
from poise.rules import RuleError
from poise.characterise.grid import corner as find_corner
from poise.characterise.runner import characterise
from poise.flow import PlatformError, assemble
from poise.views.datasheet import load_sources, write_datasheets
from poise.views.lef import render_lef, render_site
from poise.views.liberty import read_liberty, render_liberty
from poise.views.values import collect
from poise.views.verilog import render_verilog


def build(arguments):
    # Every cell is generated before anything is written, so a bad rule or
    # parameter leaves the build folder as it was.
    rules = rule_file.load(arguments.rules)
    out = Path(arguments.out)
    library = None
    if arguments.liberty and arguments.only != "layout":
        try:
            library = read_liberty(Path(arguments.liberty).read_text())
        except OSError as error:
            raise RuleError(f"{arguments.liberty}: {error.strerror}") from None
    outputs = {out / "views" / f"{rules.row['site']}.site.lef": render_site(rules)}
    layouts = []
    for name in arguments.cells:
        params = cells.load_parameters(Path(arguments.cells_dir) / name / f"{name}.toml")
        cell = cells.build(rules, params, arguments.placements)
        views = out / "views" / name
        outputs[views / f"{name}.lef"] = render_lef(rules, cell)
        if arguments.only != "layout":
            outputs[views / f"{name}.cdl"] = render_cdl(params, rules)
            outputs[views / f"{name}.v"] = render_verilog(params, library)
        layouts.append((cell, out / "gds" / f"{name}.gds"))

    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for cell, path in layouts:
        write_gds(rules, cell, path)
        write_connectivity(cell.shapes, path.with_suffix(".conn"))
    print(f"poise: built {len(layouts)} cells into {out}")


def load_cells(arguments):
    return {name: cells.load_parameters(Path(arguments.cells_dir) / name / f"{name}.toml")
            for name in arguments.cells}


def run_characterise(arguments):
    params = load_cells(arguments)
    corners = [find_corner(name) for name in arguments.corner]
    workers = arguments.jobs or os.cpu_count() or 1
    Path(arguments.out, "char").mkdir(parents=True, exist_ok=True)
    characterise(arguments.cells, params, arguments.netlists, corners, workers, arguments.out)


def run_liberty(arguments):
    # Every corner is rendered before any is written, so a missing result
    # leaves no file of the library behind.
    params = load_cells(arguments)
    texts = {}
    for name in arguments.corner:
        corner = find_corner(name)
        path = Path(arguments.out) / f"{arguments.library}__{corner.liberty_name}.lib"
        texts[path] = render_liberty(arguments.library, name, list(params.values()),
                                     arguments.char, arguments.cells_dir)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"poise: wrote {path}")


def run_platform(arguments):
    out = assemble(arguments.out, arguments.flow_home, Path.cwd(), arguments.cells,
                   arguments.library, arguments.corner)
    print(f"poise: assembled the platform in {out}")


def run_datasheets(arguments):
    sources = load_sources(arguments.cells, arguments.library, arguments.corner,
                           lib_dir=arguments.lib_dir, cells_dir=arguments.cells_dir,
                           rules=arguments.rules, margins=arguments.margins,
                           values=arguments.values, kit_liberty=arguments.kit_liberty,
                           kit_lef=arguments.kit_lef)
    for path in write_datasheets(arguments.cells, sources, arguments.out):
        print(f"poise: wrote {path}")


def run_collect(arguments):
    run = collect(arguments.run_dir, arguments.config, arguments.out)
    print(f"poise: wrote {arguments.out} from {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="poise")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="layout and views of the named cells")
    command.add_argument("cells", nargs="+")
    command.add_argument("--rules", default="rules/sky130_tall.toml")
    command.add_argument("--cells-dir", default="cells")
    command.add_argument("--out", default="build")
    command.add_argument("--only", choices=["layout"],
                         help="write GDS, the connectivity list and LEF alone")
    command.add_argument("--liberty", help="Liberty whose tables give the specify blocks")
    command.add_argument("--placements", default="build/placements",
                         help="folder of placed cells, read back where their inputs are unchanged")
    command.set_defaults(run=build)

    command = commands.add_parser("characterise", help="ngspice runs of the named cells")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", action="append", required=True)
    command.add_argument("--cells-dir", default="cells")
    command.add_argument("--netlists", default="build/extracted")
    command.add_argument("--out", default="build")
    command.add_argument("--jobs", type=int, default=0, help="ngspice processes at once")
    command.set_defaults(run=run_characterise)

    command = commands.add_parser("liberty", help="Liberty files from the results")
    command.add_argument("cells", nargs="+")
    command.add_argument("--library", required=True)
    command.add_argument("--corner", action="append", required=True)
    command.add_argument("--cells-dir", default="cells")
    command.add_argument("--char", default="build/char")
    command.add_argument("--out", default="build/lib")
    command.set_defaults(run=run_liberty)

    command = commands.add_parser("platform", help="the block flow's platform folder")
    command.add_argument("cells", nargs="+")
    command.add_argument("--library", action="append", required=True)
    command.add_argument("--corner", action="append", required=True,
                         help="Liberty corner name, such as tt_025C_1v80")
    command.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    command.add_argument("--out", default="build/platform")
    command.set_defaults(run=run_platform)

    command = commands.add_parser("datasheets", help="datasheets from the committed views")
    command.add_argument("cells", nargs="+")
    command.add_argument("--library", required=True)
    command.add_argument("--corner", action="append", required=True)
    command.add_argument("--lib-dir", default="lib")
    command.add_argument("--cells-dir", default="cells")
    command.add_argument("--rules", default="rules/sky130_tall.toml")
    command.add_argument("--margins", default="doc/reports/margins.rst")
    command.add_argument("--values", default="doc/reports/pomx_core_values.csv")
    command.add_argument("--kit-liberty",
                         help="kit Liberty with {corner} for the corner name; "
                              "the kit under PDK_ROOT by default")
    command.add_argument("--kit-lef", help="kit LEF; the kit's under PDK_ROOT by default")
    command.add_argument("--out", default="build/datasheets")
    command.set_defaults(run=run_datasheets)

    command = commands.add_parser("collect", help="the committed copy of a run's spec values")
    command.add_argument("--run-dir", default="build/signoff/pomx_core")
    command.add_argument("--config", default="signoff/pomx_core.toml")
    command.add_argument("--out", default="doc/reports/pomx_core_values.csv")
    command.set_defaults(run=run_collect)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (RuleError, PlatformError) as error:
        print(f"poise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
