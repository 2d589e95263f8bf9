import argparse
import sys

from . import kits, netlists, sizes


def build_netlists(args):
    for path in netlists.build(args.kit):
        print(f"wrote {path}")


def build_layouts(args):
    from . import layout

    for path in layout.build(args.kit):
        print(f"wrote {path}")


COMMANDS = {
    "netlists": (build_netlists, "render the cell netlists into build/netlists"),
    "layout": (build_layouts, "draw the cell layouts into build/gds"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stile-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command][0](args)
    except (kits.KitError, sizes.SizesError) as error:
        print(f"stile-sizer {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
