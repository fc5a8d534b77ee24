# ----------------------------------------------------------------------------
# __main__.py  Command line of the cell generator
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from poise import cells, rules as rule_file
from poise.layout import write_gds
from poise.netlist import render_cdl
from poise.router import write_connectivity
from poise.rules import RuleError
from poise.views.lef import render_lef, render_site
from poise.views.verilog import render_verilog


def build(arguments):
    # Every cell is generated before anything is written, so a bad rule or
    # parameter leaves the build folder as it was.
    rules = rule_file.load(arguments.rules)
    out = Path(arguments.out)
    outputs = {out / "views" / f"{rules.row['site']}.site.lef": render_site(rules)}
    layouts = []
    for name in arguments.cells:
        params = cells.load_parameters(Path(arguments.cells_dir) / name / f"{name}.toml")
        cell = cells.build(rules, params)
        views = out / "views" / name
        outputs[views / f"{name}.lef"] = render_lef(rules, cell)
        if arguments.only != "layout":
            outputs[views / f"{name}.cdl"] = render_cdl(params, rules)
            outputs[views / f"{name}.v"] = render_verilog(params)
        layouts.append((cell, out / "gds" / f"{name}.gds"))

    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    for cell, path in layouts:
        write_gds(rules, cell, path)
        write_connectivity(cell.shapes, path.with_suffix(".conn"))
    print(f"poise: built {len(layouts)} cells into {out}")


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
    arguments = parser.parse_args(argv)
    try:
        build(arguments)
    except RuleError as error:
        print(f"poise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
