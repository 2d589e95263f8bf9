import argparse
import shutil
import statistics
import time

from stile_sizer import ROOT, kits, netlists, solve, spice, tables, verify

RUNS = ROOT / "build" / "runs" / "benchmark"


def solve_once(kit, folder):
    start = time.perf_counter()
    solve.solve(kit, folder=folder, cells=("qsram9t",))
    return time.perf_counter() - start


def ngspice_once(kit, repeat):
    start = time.perf_counter()
    for corner in tables.corners(kit):
        run = RUNS / f"{repeat}" / corner.name
        run.mkdir(parents=True)
        netlist = run / "qsram9t.spice"
        netlist.write_text(netlists.render(kit, "qsram9t"))
        spice.run(verify.deck_body(corner.vdd, [netlist], cells=("qsram9t",)), kit, corner.process,
                  corner.temp, run / "ngspice")
    return time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(description="time one solve of every corner, state and bias of qsram9t "
                                                 "against one ngspice run of the same holds")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--tables", default=str(tables.TABLES))
    args = parser.parse_args()
    kit = kits.kit(args.kit)
    shutil.rmtree(RUNS, ignore_errors=True)

    # The first solve reads the tables and fits, so it is run once before the timed repeats.
    loading = solve_once(kit, args.tables)
    solved = [solve_once(kit, args.tables) for _ in range(args.repeats)]
    simulated = [ngspice_once(kit, repeat) for repeat in range(args.repeats)]

    print(f"solve, first with table loading: {loading:.2f} s")
    print(f"solve, {args.repeats} repeats: {', '.join(f'{value:.2f}' for value in solved)} s")
    print(f"ngspice, one thread, {args.repeats} repeats: {', '.join(f'{value:.2f}' for value in simulated)} s")
    print(f"median ratio ngspice over solve: {statistics.median(simulated) / statistics.median(solved):.1f}")


if __name__ == "__main__":
    main()
