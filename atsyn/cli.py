"""The atsyn command: one subcommand for each step of the flow."""

import argparse
import importlib
import sys

from atsyn.errors import AtsynError

# subcommand: (module, help)
COMMANDS = {
    "rules": ("atsyn.rules", "read the rule table from the kit's DRC decks"),
    "measure": ("atsyn.measure", "measure the template figures from the kit's GDS"),
    "layout": ("atsyn.layout", "place and route a cell into its layout JSON"),
    "draw": ("atsyn.draw", "draw a cell's GDS from its layout JSON"),
    "lef": ("atsyn.views.lef", "write a cell's LEF from its GDS"),
    "cdl": ("atsyn.views.cdl", "write a cell's CDL from its netlist"),
    "verilog": ("atsyn.views.verilog", "write a cell's Verilog model from its function and the typical Liberty file"),
    "datasheet": ("atsyn.views.datasheet", "write a cell's datasheet from the Liberty files of both corners"),
    "qa": ("atsyn.qa", "check a drawn cell against the kit's template figures"),
    "char": ("atsyn.char.characterise", "characterise cells on their extracted netlists into a Liberty file"),
    "bisect": ("atsyn.char.bisection", "hold points of a flip-flop's setup and hold tables to a bisection of our own"),
    "mc": ("atsyn.mc.run", "run a bench on a netlist for a range of mismatch samples with our own draws"),
    "mc-report": ("atsyn.mc.report", "write the Monte Carlo report from run records of atsyn mc"),
    "mc-compare": ("atsyn.mc.compare", "compare a figure's sigma from atsyn mc with signoff's spec samples"),
    "compare": ("atsyn.study.compare", "set each central cell against its nearest kit cell, both extracted"),
    "report": ("atsyn.cells_report", "write reports/cells.md from the layout figures and check that missed goals are listed"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="atsyn")
    commands = parser.add_subparsers(dest="command", required=True)
    chosen = next((word for word in argv if not word.startswith("-")), None)
    module = None
    for name, (module_name, text) in COMMANDS.items():
        sub = commands.add_parser(name, help=text)
        if name == chosen:
            module = importlib.import_module(module_name)
            module.add_arguments(sub)
    args = parser.parse_args(argv)
    try:
        module.run(args)
    except AtsynError as error:
        print(f"atsyn {args.command}: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
