import argparse
import sys
from pathlib import Path

from . import fit, kits, netlists, sizes, spice, tables


def build_netlists(args):
    for path in netlists.build(args.kit):
        print(f"wrote {path}")


def build_layouts(args):
    from . import layout

    for path in layout.build(args.kit):
        print(f"wrote {path}")


def build_tables(args):
    if args.tiny:
        generator = f"stile-sizer tables --kit {args.kit} --tiny"
        tables.build(args.kit, folder=args.out or tables.TINY, grid_name="tiny",
                     only=tables.tiny_sizes(args.kit), jobs=args.jobs, generator=generator)
    else:
        tables.build(args.kit, folder=args.out or tables.TABLES, jobs=args.jobs)


def fit_tables(args):
    fit.run(args.kit, folder=args.tables, jobs=args.jobs)


COMMANDS = {
    "netlists": (build_netlists, "render the cell netlists into build/netlists"),
    "layout": (build_layouts, "draw the cell layouts into build/gds"),
    "tables": (build_tables, "sweep every device of the kit at every corner into build/tables"),
    "fit": (fit_tables, "fit the subthreshold law to every table and print the report"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stile-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", default="sky130")
        if name in ("tables", "fit"):
            command.add_argument("--jobs", type=int, default=None, help="workers, by default one for each core")
        if name == "tables":
            command.add_argument("--tiny", action="store_true",
                                 help="a coarse grid of the test cells' sizes only, into tests/cases/tables")
            command.add_argument("--out", type=Path, default=None)
        if name == "fit":
            command.add_argument("--tables", type=Path, default=tables.TABLES)
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command][0](args)
    except (kits.KitError, sizes.SizesError, spice.SpiceError, tables.TableError, fit.FitError) as error:
        print(f"stile-sizer {args.command}: {error}", file=sys.stderr)
        return 1
    return 0
