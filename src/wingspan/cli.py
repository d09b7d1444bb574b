"""wingspan command line"""

import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wingspan", description="Sizes amplifiers from gm/ID tables and proves them in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlist", help="render cells/sky130/*.spice from blocks/r2r_opamp.toml")
    layout = commands.add_parser("layout", help="write layout/*.tcl and build build/layout/ with Magic")
    layout.add_argument("--tcl-only", action="store_true", help="write the Tcl and stop")
    commands.add_parser("study-minsel", help="run the selector wiring candidates of doc/studies/minsel through the minsel_dc bench")
    arguments = parser.parse_args(argv)

    if arguments.command == "netlist":
        from wingspan import netlist
        netlist.write()
    elif arguments.command == "layout":
        from wingspan import layout
        layout.build(run_magic=not arguments.tcl_only)
    elif arguments.command == "study-minsel":
        from wingspan.studies import minsel
        rows = minsel.run()
        if any(not row["err_pct"] for row in rows):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
