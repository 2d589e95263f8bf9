import argparse
import sys
from pathlib import Path

from . import (ROOT, capacitance, cycle, extracted, fit, kits, mismatch, netlists, pelgrom, selection, sense, size,
               sizes, solve, spice, tables, verify)
from .files import write_atomic


def build_netlists(args):
    for path in netlists.build(args.kit):
        print(f"wrote {path}")


def build_layouts(args):
    from . import layout

    for path in layout.build(args.kit):
        print(f"wrote {path}")


def selected(args):
    return selection.sizes(args.kit, all_bins=args.all_bins, echo=lambda line: print(f"{args.command} {line}"))


def build_tables(args):
    if args.tiny:
        generator = f"stile-sizer tables --kit {args.kit.name} --tiny"
        folder, only = args.out or tables.TINY, tables.tiny_sizes(args.kit)
        tables.build(args.kit, folder=folder, grid_name="tiny", only=only, jobs=args.jobs, generator=generator)
    else:
        generator, folder, only = "stile-sizer tables", args.out or tables.TABLES, selected(args)
        tables.build(args.kit, folder=folder, only=only, jobs=args.jobs)

    # the node capacitances of the write transient, at the cycle's corner and supply
    if cycle.design_file(args.kit).is_file():
        capacitance.build(args.kit, cycle.corner(args.kit), folder, only, args.jobs, generator=generator)


def fit_tables(args):
    fit.run(args.kit, folder=args.tables, jobs=args.jobs)


def solve_holds(args):
    print(solve.report(solve.solve(args.kit, args.sizes, args.tables)))


def verify_holds(args):
    name = args.name or (args.sizes.name.removesuffix(".sizes.json") if args.sizes else "qsram9t")
    compared = verify.verify(args.kit, args.sizes, args.tables, args.jobs, name=name)
    print(verify.report(compared, name))
    drawn = None
    if args.extracted:
        drawn = extracted.layout(args.kit, args.extracted, args.sizes, verify.RUNS / name / "extracted")
    predicted = cycle.predict(args.kit, args.sizes, args.tables, drawn)
    simulated = verify.simulate_cycle(args.kit, args.sizes, verify.RUNS / name, extracted=args.extracted)
    rows = verify.compare_cycle(predicted, simulated)
    print(verify.cycle_report(rows, name, cycle.design(args.kit), simulated, extracted=args.extracted))
    if drawn is not None:
        print(f"node capacitances of the write at {cycle.corner(args.kit).name} and {cycle.design(args.kit).vdd:g} V")
        print("\n".join(cycle.capacitance_table(args.kit, drawn, args.sizes, args.tables)))
    passed, text = verify.verdict(compared, name, cycle=rows)
    print(text)
    return 0 if passed else 1


def measure_pelgrom(args):
    pelgrom.run(args.kit, folder=args.tables, jobs=args.jobs, sizes=selected(args))


def predict_mismatch(args):
    passed = mismatch.run(args.kit, args.sizes, args.tables, acceptance=args.acceptance, corners=args.corner)
    return 0 if passed else 1


def size_cell(args):
    drawn = extracted.load_view(args.kit, args.drawn)
    if args.check:
        target = size.RUNS / args.kit.name / f"{size.CELL}.sizes.json"
        size.run(args.kit, args.settings, args.tables, target, drawn=drawn)
        return size.compare(args.kit, target)
    size.run(args.kit, args.settings, args.tables, args.out, drawn=drawn)


def write_view(args):
    runs = ROOT / "build" / "runs" / "drawn" / args.kit.name
    drawn = extracted.layout(args.kit, args.extracted, runs=runs)
    target = args.out or extracted.view_path(args.kit)
    write_atomic(target, extracted.view_text(args.kit, drawn))
    print(f"wrote {target}")


def compare_lines(args):
    runs = ROOT / "build" / "runs" / "reference_line"
    lines = sense.line_capacitances(args.kit, runs / "lines", args.extracted, jobs=args.jobs)
    pairs = sense.net_capacitances(args.kit, runs / "nets", args.extracted, jobs=args.jobs)
    offsets = sense.nominal_offsets(args.kit, runs / "offset", args.extracted, jobs=args.jobs)
    lines_passed, lines_text = sense.judge_lines(lines, offsets)
    pairs_passed, pairs_text = sense.judge_pairs(pairs)
    print(lines_text)
    print()
    print(pairs_text)
    return 0 if lines_passed and pairs_passed else 1


def check_layout(args):
    from .layout import ring

    try:
        print(ring.report(ring.check(args.gds, args.cell)))
    except ring.RingError as error:
        print(f"stile-sizer check-layout: {args.gds}: {error}", file=sys.stderr)
        return 1


COMMANDS = {
    "netlists": (build_netlists, "render the cell netlists into build/netlists"),
    "layout": (build_layouts, "draw the cell layouts into build/gds"),
    "tables": (build_tables, "sweep the sizes the sizer may choose and the cells use at every corner into "
                             "build/tables"),
    "fit": (fit_tables, "fit the subthreshold law to every table and print the report"),
    "solve": (solve_holds, "solve the hold states of qsram9t and sram8t at every corner from the tables"),
    "verify": (verify_holds, "compare the solved hold states with ngspice transients at every corner"),
    "pelgrom": (measure_pelgrom, "measure sigma(VT) of the tabled sizes with the kit's mismatch and derive A_VT"),
    "mismatch": (predict_mismatch, "predict the worst held levels of 40 mismatch samples and run the Monte Carlo"),
    "reference-line": (compare_lines, "compare REF's capacitance with the RBL of a 16-cell column and each net of the "
                                      "amplifier with its mirror at every corner, and print the nominal offsets"),
    "check-layout": (check_layout, "hold that a closed substrate tap ring encloses the sense amplifier's input pair"),
    "size": (size_cell, "choose the bins of qsram9t's devices with optuna and write its sizes file"),
    "drawn": (write_view, "write the wiring and diffusion capacitances of the extracted qsram9t for the sizer"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stile-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, (_, text) in COMMANDS.items():
        command = commands.add_parser(name, help=text)
        if name == "check-layout":
            command.add_argument("gds", type=Path)
            command.add_argument("--cell", default="sense_amp")
            continue
        command.add_argument("--kit", default="sky130")
        if name == "reference-line":
            command.add_argument("--extracted", type=Path, default=sense.EXTRACTED,
                                 help="the folder of signoff extract's netlists of qsram9t and sense_amp")
        if name in ("tables", "fit", "verify", "pelgrom", "reference-line"):
            command.add_argument("--jobs", type=int, default=None, help="workers, by default one for each core")
        if name in ("solve", "verify", "mismatch"):
            command.add_argument("--sizes", type=Path, default=None,
                                 help="sizes of qsram9t, by default the committed ones")
            command.add_argument("--tables", type=Path, default=tables.TABLES)
        if name == "mismatch":
            command.add_argument("--acceptance", action="store_true",
                                 help="fail unless the transistor worst QB of 40 lies within 40 mV of the prediction")
            command.add_argument("--corner", action="append", default=None,
                                 help="a corner to predict at, repeated for more; by default every corner of the "
                                      "tables")
        if name == "verify":
            command.add_argument("--name", default=None, help="the case's name in signoff/pending")
            command.add_argument("--extracted", type=Path, default=None,
                                 help="signoff extract's netlist of the sized cell, on which the written level is "
                                      "predicted and simulated; by default the schematic's")
        if name == "tables":
            command.add_argument("--tiny", action="store_true",
                                 help="a coarse grid of the test cells' sizes only, into tests/cases/tables")
            command.add_argument("--out", type=Path, default=None)
        if name in ("fit", "size", "pelgrom"):
            command.add_argument("--tables", type=Path, default=tables.TABLES)
        if name in ("tables", "pelgrom"):
            command.add_argument("--all-bins", action="store_true",
                                 help="every bin of the kit, not only those the sizing settings allow and the "
                                      "cells and cases use")
        if name == "size":
            command.add_argument("--settings", type=Path, default=None,
                                 help="the sizing settings, by default cells/KIT/qsram9t.sizing.toml")
            command.add_argument("--out", type=Path, default=None, help="by default the committed sizes file")
            command.add_argument("--check", action="store_true",
                                 help="write into build/runs/size and fail unless it equals the committed file")
            command.add_argument("--drawn", type=Path, default=None,
                                 help="the drawn view whose wiring and diffusions the written level takes, by default "
                                      "cells/KIT/qsram9t.drawn.json")
        if name == "drawn":
            command.add_argument("--extracted", type=Path, default=extracted.NETLIST,
                                 help="signoff extract's netlist of the committed cell")
            command.add_argument("--out", type=Path, default=None, help="by default cells/KIT/qsram9t.drawn.json")
    args = parser.parse_args(argv)
    try:
        if "kit" in args:
            args.kit = kits.kit(args.kit)
        return COMMANDS[args.command][0](args) or 0
    except (kits.KitError, sizes.SizesError, spice.SpiceError, tables.TableError, fit.FitError, solve.SolveError,
            verify.VerifyError, size.SizeError, cycle.CycleError, extracted.ExtractedError, pelgrom.PelgromError,
            mismatch.MismatchError, sense.SenseError) as error:
        print(f"stile-sizer {args.command}: {error}", file=sys.stderr)
        return 1
