import argparse
import sys
from pathlib import Path

from . import fit, kits, netlists, sizes, solve, spice, tables, verify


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


def solve_holds(args):
    print(solve.report(solve.solve(args.kit, args.sizes, args.tables)))


def verify_holds(args):
    name = args.name or (args.sizes.name.removesuffix(".sizes.json") if args.sizes else "qsram9t")
    compared = verify.verify(args.kit, args.sizes, args.tables, args.jobs, name=name)
    print(verify.report(compared, name))
    passed, text = verify.verdict(compared, name)
    print(text)
    return 0 if passed else 1


COMMANDS = {
    "netlists": (build_netlists, "render the cell netlists into build/netlists"),
    "layout": (build_layouts, "draw the cell layouts into build/gds"),
    "tables": (build_tables, "sweep every device of the kit at every corner into build/tables"),
    "fit": (fit_tables, "fit the subthreshold law to every table and print the report"),
    "solve": (solve_holds, "solve the hold states of qsram9t and sram8t at every corner from the tables"),
    "verify": (verify_holds, "compare the solved hold states with ngspice transients at every corner"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stile-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("--kit", default="sky130")
        if name in ("tables", "fit", "verify"):
            command.add_argument("--jobs", type=int, default=None, help="workers, by default one for each core")
        if name in ("solve", "verify"):
            command.add_argument("--sizes", type=Path, default=None,
                                 help="sizes of qsram9t, by default the committed ones")
            command.add_argument("--tables", type=Path, default=tables.TABLES)
        if name == "verify":
            command.add_argument("--name", default=None, help="the case's name in signoff/pending")
        if name == "tables":
            command.add_argument("--tiny", action="store_true",
                                 help="a coarse grid of the test cells' sizes only, into tests/cases/tables")
            command.add_argument("--out", type=Path, default=None)
        if name == "fit":
            command.add_argument("--tables", type=Path, default=tables.TABLES)
    args = parser.parse_args(argv)
    try:
        return COMMANDS[args.command][0](args) or 0
    except (kits.KitError, sizes.SizesError, spice.SpiceError, tables.TableError, fit.FitError, solve.SolveError,
            verify.VerifyError) as error:
        print(f"stile-sizer {args.command}: {error}", file=sys.stderr)
        return 1
