"""wingspan command line"""

import argparse
import os
import shlex
import sys

from wingspan import kits


def parser():
    """The command line's parser, with every command and its options."""
    parser = argparse.ArgumentParser(prog="wingspan", description="Sizes amplifiers from gm/ID tables and proves them in ngspice.")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist_command = commands.add_parser("netlist", help="render cells/sky130/minsel.spice and input_stage.spice from "
                                          "blocks/r2r_opamp.toml and size cells/<kit>/miller.spice and folded_cascode.spice "
                                          "from their block files")
    netlist_command.add_argument("--cell", action="append", choices=["minsel", "input_stage", "miller", "folded_cascode"],
                                 help="a cell to write; default every cell")
    layout = commands.add_parser("layout", help="write layout/*.tcl and build build/layout/ with Magic")
    layout.add_argument("--tcl-only", action="store_true", help="write the Tcl and stop")
    margin = commands.add_parser("margin", help="check the VDS margins of the selector's loop at every corner and code and "
                                 "write reports/studies/minsel_margin.csv")
    margin.add_argument("--jobs", type=int, help="parallel ngspice runs; default one a core")
    study = commands.add_parser("study-minsel", help="run the selector wiring candidates of doc/studies/minsel through the minsel_dc bench")
    study.add_argument("--fallbacks", action="store_true", help="count the transient operating points of the bench and of "
                       "its .dc form over mismatch samples instead")
    study.add_argument("--samples", type=int, default=40, help="mismatch samples of --fallbacks")
    study.add_argument("--revision", help="count the fallbacks of this commit's bench and cell instead")
    stage = commands.add_parser("study-input-stage", help="run the input stage through the gm_stage bench at every corner "
                                "and code, and write reports/sizing/input_stage_sky130.csv")
    stage.add_argument("--supply", action="store_true", help="run the stage_op bench at every corner and code and write "
                       "the supply and branch currents into reports/studies/ instead")
    stage.add_argument("--trace", metavar="CELL", help="print the branch currents of this input stage netlist at tt and "
                       "ff_hot, code 0, instead")
    stage.add_argument("--sense-fraction", type=float, help="the selector's fraction of the tail that --trace feeds its bias at")
    stage.add_argument("--code", type=int, default=0, help="the bias code of --trace; default 0")
    stage.add_argument("--fault", action="store_true", help="run the committed stage with the selector_mirror_1to2 patch "
                       "at steps of 10 and 50 mV instead")
    stage.add_argument("--time", action="store_true", help="time one gm_stage run at tt pinned to two cores instead")
    stage.add_argument("--jobs", type=int, help="parallel ngspice runs; default one a core")
    tables = commands.add_parser("tables", help="build the gm/ID tables and check each against single ngspice .op runs")
    tables.add_argument("--kit", action="append", help="a kit (sky130, sg13g2); repeat it for several; default every kit")
    tables.add_argument("--corner", action="append", help="a corner of the kit; repeat it for several; default every corner")
    tables.add_argument("--device", action="append", help="a device key of the kit (nfet, pfet, ...); default every device")
    tables.add_argument("--jobs", type=int, help="parallel ngspice runs; default one a core")
    tables.add_argument("--force", action="store_true", help="rebuild tables whose inputs have not changed")
    tables.add_argument("--no-check", action="store_true", help="build only, without the .op comparison")
    tables.add_argument("--out", help="folder of the tables, their runs and checks; default build/tables")
    plot = commands.add_parser("plot-gmid", help="draw gm/ID against ID/W and gm/gds against gm/ID into build/plots")
    plot.add_argument("--kit", required=True)
    plot.add_argument("--corner", default="tt")
    plot.add_argument("--device", required=True, help="a device key (nfet, pfet, ...) or the model's name")
    plot.add_argument("--length", type=float, action="append", help="an L in um; repeat it; default a spread of the grid")
    plot.add_argument("--vds", type=float, help="VDS in volts; default half the supply")
    plot.add_argument("--vsb", type=float, default=0.0)
    size = commands.add_parser("size", help="size a block from the tables, write its netlist and record, and prove it in ngspice")
    size.add_argument("block", choices=["miller", "folded-cascode"])
    size.add_argument("--targets", help="a block file such as blocks/miller_sky130.toml; the options below override it")
    size.add_argument("--kit", help="sky130 or sg13g2")
    size.add_argument("--cl", help="load capacitance, in SPICE notation such as 2p")
    size.add_argument("--gbw", help="unity-gain frequency of the buffer's loop, such as 10meg")
    size.add_argument("--pm", help="phase margin in degrees")
    size.add_argument("--gain", help="DC gain in dB")
    size.add_argument("--cm", help="input common mode as a fraction of the supply")
    size.add_argument("--out", help="folder for the netlist, the sizing and the record; default build/sizing/<block>_<kit>")
    size.add_argument("--corner", action="append", help="a corner to prove; repeat it; default tt")
    size.add_argument("--every-corner", action="store_true", help="prove every corner of the block's corner set")
    size.add_argument("--cell", help="a committed netlist that must match the sizing, such as cells/sky130/miller.spice")
    size.add_argument("--report", action="store_true", help="also write reports/sizing/<block>_<kit>.csv")
    size.add_argument("--no-prove", action="store_true", help="size and write the netlist only")
    size.add_argument("--jobs", type=int, help="parallel ngspice runs; default one a core")
    relaxed = commands.add_parser("relaxed", help="size both sides of every pair of tests/cases/relaxed/pairs.toml without "
                                  "proof, write reports/sizing/relaxed.csv and compare the failing pairs with signoff/pending")
    relaxed.add_argument("--jobs", type=int, default=2, help="sizings at a time, each in its own process; default 2")
    relaxed.add_argument("--only", nargs="+", action="extend", metavar="KEY",
                         help="size only these pairs and write their table into the --out folder")
    relaxed.add_argument("--out", help="folder of the sizings, one folder a pair and side; default build/relaxed")
    passives_command = commands.add_parser("passives", help="record each resistor body's simulated value at -40, 27 and "
                                           "125 C beside its card into reports/passives/<kit>_temperature.csv")
    passives_command.add_argument("--kit", action="append", help="a kit; repeat it for several; default every kit")
    commands.add_parser("bench-sizing", help="time one sizing and its tt proof of each block and kit and write "
                        "reports/sizing/benchmark.md")
    commands.add_parser("ci-time", help="run .ci/run on a clean clone pinned to two cores and write reports/ci_time.md")
    bench = commands.add_parser("bench-tables", help="time one table build against a reference sweep and write reports/tables/benchmark.md")
    bench.add_argument("--kit", default="sky130")
    bench.add_argument("--corner", default="tt")
    return parser


def main(argv=None):
    arguments = parser().parse_args(argv)

    if arguments.command == "netlist":
        from wingspan import netlist
        from wingspan.sizing import SizingError
        cells = arguments.cell or ["minsel", "input_stage", "miller", "folded_cascode"]
        rail_to_rail = [cell for cell in cells if cell in netlist.CELLS]
        if rail_to_rail:
            try:
                netlist.write(cells=rail_to_rail)
            except (SizingError, kits.KitError) as error:
                print(f"netlist: {error}")
                return 1
        for block in ("miller", "folded_cascode"):
            if block in cells:
                try:
                    netlist.write_sized(block)
                except (SizingError, kits.KitError) as error:
                    print(f"netlist: {error}")
                    return 1
    elif arguments.command == "layout":
        from wingspan import layout
        layout.build(run_magic=not arguments.tcl_only)
    elif arguments.command == "margin":
        from wingspan import selector_margin
        return selector_margin.main(arguments.jobs)
    elif arguments.command == "study-minsel":
        from wingspan.studies import minsel
        if arguments.fallbacks:
            minsel.fallbacks(arguments.samples, revision=arguments.revision)
            return 0
        rows = minsel.run()
        if any(not row["err_pct"] for row in rows):
            return 1
    elif arguments.command == "study-input-stage":
        from wingspan.studies import input_stage
        if arguments.fault:
            input_stage.mirror_fault()
        elif arguments.supply:
            rows = input_stage.supply(arguments.jobs)
            if any(not row.get("simulated_ua") for row in rows):
                return 1
        elif arguments.trace:
            if arguments.sense_fraction is None:
                print("wingspan: --trace needs --sense-fraction", file=sys.stderr)
                return 2
            input_stage.trace(os.path.abspath(arguments.trace), arguments.sense_fraction, code=arguments.code)
        elif arguments.time:
            input_stage.time_one()
        else:
            rows = input_stage.run(arguments.jobs)
            if any(not row.get("simulated") for row in rows):
                return 1
    elif arguments.command == "tables":
        from wingspan.gmid import command
        return command.tables(arguments.kit or list(kits.KITS), arguments.corner, arguments.device, arguments.jobs,
                              arguments.force, not arguments.no_check, root=arguments.out)
    elif arguments.command == "plot-gmid":
        from wingspan.gmid import plot, TableError
        try:
            path = plot.plot(arguments.kit, arguments.corner, arguments.device, arguments.length, arguments.vds, arguments.vsb)
        except (TableError, kits.KitError) as error:
            print(f"plot-gmid: {error}")
            return 1
        print(f"plot-gmid: wrote {path}")
    elif arguments.command == "size":
        from wingspan.commands import size as size_command
        return size_command.size(arguments, argv if argv is not None else sys.argv[1:])
    elif arguments.command == "relaxed":
        from wingspan.commands import relaxed
        words = argv if argv is not None else sys.argv[1:]
        return relaxed.main(arguments.jobs, arguments.only, arguments.out, "wingspan " + shlex.join(words))
    elif arguments.command == "passives":
        from wingspan.gmid.check import listed_misses
        from wingspan.sizing import passives
        unlisted = []
        for kit_name in arguments.kit or list(kits.KITS):
            try:
                rows = passives.temperature_record(kit_name)
            except (passives.PassiveError, kits.KitError) as error:
                print(f"passives: {error}")
                return 1
            print(f"passives: wrote {passives.write_record(kit_name, rows)}")
            for row in rows:
                key = passives.record_key(row)
                listed = key in listed_misses()
                print(f"passives: {kit_name} {row['body']}: {row['simulated_change_125_pct']}% at 125 C against "
                      f"{row['card_change_125_pct']}% by its card, {row['verdict']}{' (listed miss)' if listed else ''}")
                if row["verdict"] != "pass" and not listed:
                    unlisted.append(key)
        if unlisted:
            print(f"passives: bodies that differ from their cards and are not listed in signoff/pending: {', '.join(unlisted)}")
            return 1
    elif arguments.command == "bench-sizing":
        from wingspan.commands import sizing_benchmark
        return sizing_benchmark.run()
    elif arguments.command == "ci-time":
        from wingspan import ci_time
        return ci_time.main()
    elif arguments.command == "bench-tables":
        from wingspan.gmid import benchmark
        return benchmark.run(arguments.kit, arguments.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
