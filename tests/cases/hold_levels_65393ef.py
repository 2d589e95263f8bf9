# Run on commit 65393ef, whose solve settled each corner's rows alone, to hold its figures on the tiny tables.
import json
import sys

from stile_sizer import ROOT, cycle, solve, tables

CASES = (("qsram9t", "tests/cases/qsram9t_65393ef.sizes.json", "sf"),
         ("qsram9t", "tests/cases/qsram9t_ratio_held.sizes.json", "tt"))


def main():
    corners = {corner.name: corner for corner in tables.corners("sky130")}
    holds, figures = [], []
    for cell, sizes_file, corner in CASES:
        path = sizes_file and ROOT / sizes_file
        for hold in solve.holds("sky130", cell, corners[corner], path, tables.TINY):
            holds.append({"sizes": sizes_file, "corner": corner, "state": hold.state, "bias": hold.bias,
                          "levels": hold.levels, "leakage": hold.leakage, "lost": hold.lost})
        figures.append({"sizes": sizes_file, **cycle.predict("sky130", path, tables.TINY)})
    data = {"generator": "tests/cases/hold_levels_65393ef.py, run on commit 65393ef", "holds": holds,
            "cycle": figures}
    json.dump(data, sys.stdout, indent=1)
    print()


if __name__ == "__main__":
    main()
