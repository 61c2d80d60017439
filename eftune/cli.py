import argparse
import subprocess
import sys

from eftune import build as build_module
from eftune import pdk
from eftune import template as template_module
from eftune.cells import GENERATORS
from eftune.errors import InputError, ToolError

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


if __name__ == "__main__":
    sys.exit(main())
