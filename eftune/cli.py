import argparse
import os
import subprocess
import sys

from eftune import build as build_module
from eftune import pdk
from eftune import template as template_module
from eftune.cells import GENERATORS
from eftune.errors import InputError, Interrupted, ToolError

CHECKS = "drc,abutment,lvs,pex,lef,original"


def cmd_template(args):
    template = template_module.load(args.template)
    print(template_module.show(template))
    return 0


def cmd_build(args):
    pdk.kit_root()
    mag, gds = build_module.build(args.cell, args.widths, args.out)
    print(f"{args.cell}: {mag} {gds}")
    return 0


def cmd_lef(args):
    from eftune.lef import write_lef

    pdk.kit_root()
    cells = args.cells or list(GENERATORS)
    for cell in cells:
        build_module.generator(cell)
    for path in write_lef(cells, template_module.load()):
        print(path)
    return 0


def cmd_check(args):
    pdk.kit_root()
    build_module.generator(args.cell)
    # signoff judges every cell of the configuration; its verdict is passed through as it is
    command = ["signoff", "run", "signoff/eftune.toml", "--only", CHECKS]
    try:
        return subprocess.run(command, cwd=build_module.ROOT).returncode
    except FileNotFoundError:
        raise InputError("signoff is not on PATH") from None


def cmd_extract(args):
    from eftune import extract
    from eftune.netlist import read_cdl

    pdk.kit_root()
    netlists = extract.extract_all(args.jobs)

    # every netlist passes the guard before any ngspice session reads it
    for cell, path in netlists.items():
        schematic = read_cdl(build_module.ROOT / "cells" / f"{cell}.cdl")
        summary = extract.guard(path, schematic.ports, has_devices=bool(schematic.devices))
        total = sum(summary.capacitance.values()) / 2 * 1e15
        nets = ", ".join(f"{net} {farads * 1e15:.2f} fF"
                         for net, farads in extract.heaviest_nets(summary.capacitance))
        print(f"{cell}: {path.relative_to(build_module.ROOT)}, {len(summary.devices)} devices, "
              f"{summary.capacitors} capacitors, {total:.2f} fF in all"
              + (f"; heaviest nets {nets}" if nets else ""))
    return 0


def cmd_measure(args):
    from eftune import measure

    return measure.command(args.cells, args.all, args.corners, args.schematic)


def cmd_steps(args):
    from eftune import steps

    return steps.command(args.cells, args.corner, args.steps)


def cmd_report(args):
    from eftune import measure

    measure.cell(args.cell)
    print(measure.write_report(args.cell, measure.corner_names(args.corners)))
    return 0


def cmd_views(args):
    from eftune import views

    return views.command(args.corners, views.check_out(args.out) if args.out else None,
                         force=args.force)


def cmd_reference(args):
    from eftune.characterise import reference

    method = reference.method_from(args.table_step, args.search_step, args.stop, args.stop_share,
                                   exact=args.name == "reference", options=args.options)
    return reference.command(args.cell, args.corners, args.name, method, args.report, args.today)


def cmd_widths(args):
    from eftune import widths as widths_module

    make, keys, band = build_module.generator(args.cell)
    template = template_module.load()
    path = build_module.ROOT / "cells" / f"{args.cell}.widths.toml"
    start = widths_module.load(path, keys, template, band)
    ranges = widths_module.drawable(keys, template, band)
    print(f"{args.cell}: W in um, now and the range the compiler can draw")
    for key in keys:
        least, widest = ranges[key]
        print(f"    {key:<10} {start[key] / 1000:6.3f}   {least / 1000:.3f} to {widest / 1000:.3f}")
    for knob, moved in widths_module.tune_table(path).items():
        low, high = widths_module.knob_range(moved, start, ranges)
        print(f"    knob {knob:<16} {low / 1000:+.3f} to {high / 1000:+.3f} ({', '.join(moved)})")
    return 0


def cmd_tune(args):
    from eftune import tune

    pdk.kit_root()
    return tune.command(args)


def cmd_block(args):
    from eftune import block

    return block.command(args)


def cmd_fmax(args):
    from eftune import fmax

    return fmax.command(args)


def parser():
    top = argparse.ArgumentParser(prog="eftune", description="SKY130 flip-flops, sized and drawn")
    commands = top.add_subparsers(dest="command", required=True)

    template = commands.add_parser("template", help="the 12-track template")
    template.add_argument("action", choices=["show"])
    template.add_argument("--template", default=template_module.DEFAULT, help="template file")
    template.set_defaults(run=cmd_template)

    build = commands.add_parser("build", help="draw a cell into build/mag and build/gds")
    build.add_argument("cell")
    build.add_argument("--widths", help="width vector, default cells/CELL.widths.toml")
    build.add_argument("--out", help="build folder, default build")
    build.set_defaults(run=cmd_build)

    lef = commands.add_parser("lef", help="LEF of built cells with Magic, and the site LEF")
    lef.add_argument("cells", nargs="*")
    lef.set_defaults(run=cmd_lef)

    check = commands.add_parser("check", help=f"signoff run --only {CHECKS}")
    check.add_argument("cell")
    check.set_defaults(run=cmd_check)

    extract = commands.add_parser("extract", help="signoff extract of every cell, once, "
                                  "into build/extracted, each netlist guarded")
    extract.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    extract.set_defaults(run=cmd_extract)

    measure = commands.add_parser("measure", help="figures from ngspice, one session per cell "
                                  "and corner, into build/measure/CELL/CORNER.json")
    measure.add_argument("cells", nargs="*")
    measure.add_argument("--all", action="store_true", help="every cell that has benches")
    measure.add_argument("--corner", "--corners", dest="corners",
                         help="a corner, or several joined by commas")
    measure.add_argument("--schematic", nargs="?", const="*", metavar="CELLS",
                         help="simulate cells/CELL.cdl instead of build/extracted/CELL.spice, "
                         "for every cell or for those given as --schematic=C1,C2")
    measure.set_defaults(run=cmd_measure)

    steps = commands.add_parser("steps", help="every bench at several simulator steps, "
                                "each figure beside its value at the finest")
    steps.add_argument("cells", nargs="*", help="default: every cell that has benches")
    steps.add_argument("--corner", default="tt_025C_1v80")
    steps.add_argument("--steps", default="1,2,5", help="steps in ps, joined by commas")
    steps.set_defaults(run=cmd_steps)

    report = commands.add_parser("report", help="runs/measure/CELL.md from the measured "
                                 "figures, beside the kit's flip-flop")
    report.add_argument("cell")
    report.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60")
    report.set_defaults(run=cmd_report)
    views = commands.add_parser("views", help="characterise every cell and write Liberty, "
                                "Verilog and datasheets into build/views")
    views.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60")
    views.add_argument("--out", help="folder for lib/, verilog/ and datasheets/, "
                       "default build/views; views writes the committed ones")
    views.add_argument("--force", action="store_true",
                       help="simulate every cell and corner, also those whose inputs are unchanged")
    views.set_defaults(run=cmd_views)

    reference = commands.add_parser("reference", help="fixed points of a flip-flop at a 1 ps step, "
                                    "or by a named method against them")
    reference.add_argument("cell")
    reference.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60")
    reference.add_argument("--name", default="reference",
                           help="the run's name; reference is the 1 ps method, any other name today's "
                                "method with the options below")
    reference.add_argument("--table-step", type=float, help="largest step of the tables in ps")
    reference.add_argument("--search-step", type=float, help="largest step of the searches in ps")
    reference.add_argument("--stop", type=float, help="a search's stop in ps")
    reference.add_argument("--stop-share", type=float, help="a search's stop as a share of its answer")
    reference.add_argument("--options", help="more words for the deck's .options line, such as trtol=1")
    reference.add_argument("--report", action="store_true", help="write runs/reference/CELL.md from the runs")
    reference.add_argument("--today", help="with --report, the commit whose Liberty is today's")
    reference.set_defaults(run=cmd_reference)

    widths = commands.add_parser("widths", help="each device's W and the range the compiler "
                                 "can draw, and each tuner knob's range")
    widths.add_argument("cell")
    widths.set_defaults(run=cmd_widths)

    tune = commands.add_parser("tune", help="search the knobs of cells/CELL.widths.toml for the "
                               "goal, each evaluation drawn, extracted and simulated; or keep one")
    tune.add_argument("cell")
    tune.add_argument("--goal", help="balance")
    tune.add_argument("--budget", type=int, help="evaluations, the starting design included")
    tune.add_argument("--seed", type=int, default=1, help="seed of the Sobol sample")
    tune.add_argument("--workers", type=int, default=1, help="evaluations at once")
    tune.add_argument("--keep", type=int, metavar="K",
                      help="write evaluation K's widths into cells/CELL.widths.toml and CELL.cdl")
    tune.set_defaults(run=cmd_tune)

    block = commands.add_parser("block", help="synthesise, place, route and stream a test "
                                "block into build/DESIGN")
    block.add_argument("design", help="johnson8")
    block.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1,
                       help="OpenROAD threads")
    block.set_defaults(run=cmd_block)

    fmax = commands.add_parser("fmax", help="the shortest clock period of a routed block from "
                               "ngspice on its extraction, beside OpenSTA's")
    fmax.add_argument("design", help="johnson8")
    fmax.add_argument("--corner", default="tt_025C_1v80")
    fmax.set_defaults(run=cmd_fmax)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except InputError as error:
        print(f"eftune: {error}", file=sys.stderr)
        return 2
    except ToolError as error:
        print(f"eftune: {error}", file=sys.stderr)
        return 1
    except Interrupted as error:
        print(f"eftune: {error}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("eftune: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
