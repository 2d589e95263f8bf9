# stile-sizer

stile-sizer sizes, draws and signs off a 9T quasi-static RAM cell on SKY130. The cell is an 8T cell whose cross-coupled pair is fed from a virtual supply VV through the header M9, a pfet_01v8_lvt gated by WWLB. M9 is off in both hold states, so each stored level is set by a ratio of off-currents. The project also draws a conventional 8T reference cell, sram8t, with the same generator and under the same rules, and measures the 9T cell against it.

## Blocks

| block | contents | state |
|---|---|---|
| qsram9t | the 9T cell, sized by `stile-sizer size` | drawn, extracted and signed off by `signoff` |
| sram8t | the 8T reference, every device 0.42 by 0.15 um | drawn, extracted and signed off by `signoff` |
| sram8t_same | the 8T circuit with M1 to M8 at qsram9t's sizes, which it reads from qsram9t's sizes file | drawn, extracted and signed off by `signoff` |
| sense_amp | StrongARM latch comparing RBL with the reference line REF, precharged to VREF and matched to the RBL of a 16-cell column | drawn by its own generator and router, extracted and signed off by `signoff` |
| read_column16 | 16 cells on one RBL with precharge and one sense_amp | not built |
| qsram8x8 | 8 by 8 array with precharge, write drivers and sense amplifiers | not built |

### Cell ports

| port | direction | notes |
|---|---|---|
| VDD, VSS | supply | each cell has its own substrate and n-well taps |
| WWL | input | write word line |
| WWLB | input | complement of WWL, gate of M9 (qsram9t only) |
| RWL | input | read word line |
| WBL, WBLB | inout | write bitlines |
| RBL | inout | single-ended read bitline |
| Q, QB, VV | internal | labelled in the top cell for the benches |

## Use

The machine needs ngspice 45, Magic, Netgen, KLayout, Python 3.11 or later, the kits sky130A and ihp-sg13g2 under `PDK_ROOT`, and the sign-off command `signoff`. The Python packages are installed into `build/venv` by the Makefile.

| command | what it does |
|---|---|
| `make` | sets up the Python environment, runs `make sizing`, builds every netlist and layout, and runs `signoff run signoff/qsram.toml` |
| `make sizing` | extracts qsram9t with `signoff extract`, sweeps the SKY130 devices at every corner into `build/tables`, at the bins that the sizing settings let the sizer choose and the sizes of the committed cells and test cases (`stile-sizer tables`, with `--all-bins` for every bin; SG13G2 has no sizing settings, cells or cases yet, so none of its sizes is selected), fits the subthreshold law to each table (`stile-sizer fit`), sizes qsram9t again and fails unless the result equals the committed sizes file (`stile-sizer size --check`), solves the hold states of qsram9t and sram8t (`stile-sizer solve`), compares the holds and the write and read figures at 0.8 V with ngspice for the committed cell, its written level on the extracted cell, and for the ratio-held case (`stile-sizer verify`), measures σ(VT) and A_VT of the same sizes with the kit's mismatch (`stile-sizer pelgrom`), predicts the worst held levels of 40 mismatch samples of the committed cell at every corner, failing where one lies under 0.65 VDD, beside a transistor Monte Carlo at tt (`stile-sizer mismatch`) and runs `make mismatch`, printing each report; this is the main job |
| `make mismatch` | holds the predicted worst QB of 40 at tt against a 40-sample transistor Monte Carlo for the case `tests/cases/qsram9t_mismatch.sizes.json`, and fails unless it lies within 40 mV with the samples spanning more than 80 mV |
| `make reference-line` | extracts qsram9t and sense_amp with `signoff extract` and compares REF's capacitance with RBL's of a 16-cell column at every corner of the limits (`stile-sizer reference-line`), failing beyond 1.5%, and prints each corner's nominal offset from the offset bench beside it. It also compares the capacitance of each of the amplifier's nets DRBL, LRBL, BRBL and OUTB with that of its mirror, failing beyond 2% |
| `make crossings` | runs the offset bench with its 40 samples and nominal run at four crossings of the specification's ranges, ss at 0.8 V, ff at 85 °C and 0.8 V, and sf and fs at 85 °C and 1.2 V, with `signoff sim`, printing each row's figure; CI does not run it |
| `make drawn` | extracts qsram9t and writes the wiring and diffusion capacitances that the sizer adds to each node, `cells/sky130/qsram9t.drawn.json` (`stile-sizer drawn`); it is run by hand after a resizing and committed |
| `make check-layout` | holds that a closed substrate tap ring encloses the sense amplifier's input pair and its dummies in `build/gds/sense_amp.gds` (`stile-sizer check-layout GDS`) |
| `make check` | runs pytest with one worker per core (`CORES`, by default what `nproc` gives), then `make sizing`, `make reference-line`, the build, `stile-sizer check-layout` and sign-off; this is the test command of CI |

Only a last line of `SIGNOFF PASS` from `signoff` means that the design is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, which is printed by CI.

Netlists are written to `build/netlists`, layouts to `build/gds`, and the sign-off report to `build/signoff/qsram/report.json`. A device table is rerun only when its deck or a file of the kit's models has changed. Its file, `build/tables/KIT/DEVICE/PROCESS_TEMP.npz`, holds the key of both, and the fit is written beside it as `PROCESS_TEMP.fit.json`. The terminal capacitances of the write transient, measured at the cycle's corner and supply, are written beside them as `PROCESS_TEMP_VDDV.caps.json`. The Pelgrom coefficients of a kit are written to `build/tables/KIT/pelgrom.json` and are also rerun only when their decks or the kit's models change. `stile-sizer size --kit sky130` writes `cells/sky130/qsram9t.sizes.json`, which is committed with the netlists and layout that it changes. The sizer reads the drawn cell's wiring and diffusions from the committed view `cells/sky130/qsram9t.drawn.json`, not from the extraction of the day, so that `size --check` depends on committed files alone.

## Layout of the repository

| path | holds |
|---|---|
| `stile_sizer/` | kits, ngspice runner, device tables, subthreshold fit, device query, hold-state solver, write and read figures, optimiser, their verification, Pelgrom coefficients and the mismatch prediction, netlists, layout generators with the sense amplifier's maze router and guard-ring check, the reference line's capacitance and the offset bench's runner, bench post-processing, command line |
| `benchmarks/` | the speed of a solve and of an optimiser trial against ngspice |
| `cells/sky130/` | netlist templates, the committed sizes files, the sizer's settings, its own corner and the write and read cycle at 0.8 V |
| `benches/` | ngspice decks for sign-off, the hold biases that `stile-sizer verify` shares with them, and the sense amplifier's VREF and read timing that its benches share |
| `signoff/` | the configurations, which also hold each kit's simulator floors, the copies of the locked limits, and the list of open items |
| `tests/` | pytest, with own inputs in `tests/cases` and planted bugs in `tests/faults` |
| `doc/` | the datasheet, the sizing study, the design review table and the budget |
