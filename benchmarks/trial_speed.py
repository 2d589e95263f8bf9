import argparse
import os
import shutil
import statistics
import time

from stile_sizer import ROOT, extracted, kits, netlists, size, sizes, spice, tables, verify

RUNS = ROOT / "build" / "runs" / "benchmark_trial"


def picked_of(kit, sizes_file):
    return {name: (size_of["w"], size_of["l"]) for name, size_of in sizes.load(kit, size.CELL, sizes_file).items()}


def ngspice_once(kit, sizes_file):
    """The holds of every corner and the write and read figures of the candidate, one ngspice run after another."""
    start = time.perf_counter()
    for corner in tables.corners(kit):
        run = RUNS / corner.name
        run.mkdir(parents=True)
        netlist = run / "qsram9t.spice"
        netlist.write_text(netlists.render(kit, "qsram9t", sizes_file))
        spice.run(verify.deck_body(corner.vdd, [netlist], cells=("qsram9t",)), kit, corner.process,
                  corner.temp, run / "ngspice")
    verify.simulate_cycle(kit, sizes_file, RUNS)
    return time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(description="time one optimiser trial of a candidate against one ngspice "
                                                 "evaluation of the same candidate")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--sizes", default=None, help="the candidate, by default the committed qsram9t")
    parser.add_argument("--tables", default=str(tables.TABLES))
    parser.add_argument("--repeats", type=int, default=5, help="timed trials, of which the median is taken")
    args = parser.parse_args()
    kit = kits.kit(args.kit)
    shutil.rmtree(RUNS, ignore_errors=True)

    # Both sides run on the first core this process may use, ngspice inheriting the pin.
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})

    # The sizer's setup solves the reference cell and reads the tables, which every trial then shares.
    sizer = size.Sizer(kit, size.load_setting(kit), args.tables, extracted.load_view(kit))
    picked = picked_of(kit, args.sizes)
    sizer.evaluate(picked)
    trials = []
    for _ in range(args.repeats):
        start = time.perf_counter()
        evaluation = sizer.evaluate(picked)
        trials.append(time.perf_counter() - start)
    if not size.feasible(evaluation):
        print("the candidate fails a constraint, so the trial stopped before its write and read figures")
    trial = statistics.median(trials)
    simulated = ngspice_once(kit, args.sizes)

    print(f"core {core}")
    print(f"optimiser trial, {args.repeats} repeats: {', '.join(f'{value * 1000:.0f}' for value in trials)} ms")
    print(f"ngspice, one thread, holds at every corner and the write and read runs: {simulated:.2f} s")
    print(f"ratio ngspice over the median trial: {simulated / trial:.1f}")


if __name__ == "__main__":
    main()
