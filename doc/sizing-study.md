# Sizing study

## Fit report

The tables below were printed by `stile-sizer fit` in `make sizing`, run by `.ci/run` in a fresh clone of commit 8606d56, when every bin of both kits was tabled. `make sizing` now tables only the SKY130 sizes that are selected as described under device tables, and prints their report in each run. Each row gives the worst error, in decades, of the subthreshold law against the channel current of the table, over all tabled sizes of one device at one corner, with the size and the point where it occurs. The bound is 1 decade.

### SKY130

| device | corner | sizes | worst, decades | at W/L, um | at Vgs, Vds, Vsb, V |
|---|---|---|---|---|---|
| nfet_01v8 | tt | 48 | 0.196 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | tt | 40 | 0.177 | 5/0.15 | -0.18, 0.3, 0.9 |
| pfet_01v8 | tt | 48 | 0.424 | 5/2 | 0.95, 0.005, 0.6 |
| pfet_01v8_lvt | tt | 42 | 0.338 | 0.42/0.35 | -0.01, 1.2, 0 |
| nfet_01v8 | ss | 48 | 0.133 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | ss | 40 | 0.138 | 5/0.15 | -0.12, 0.3, 0.9 |
| pfet_01v8 | ss | 48 | 0.408 | 1/8 | 0.9, 0.005, 0.6 |
| pfet_01v8_lvt | ss | 42 | 0.288 | 3/0.35 | 0.1, 1.2, 0 |
| nfet_01v8 | ff | 48 | 0.291 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | ff | 40 | 0.241 | 5/0.15 | -0.25, 0.3, 0.9 |
| pfet_01v8 | ff | 48 | 0.633 | 7/0.15 | 0.1, 1.2, 0 |
| pfet_01v8_lvt | ff | 42 | 0.373 | 3/0.35 | -0.08, 1.2, 0 |
| nfet_01v8 | sf | 48 | 0.208 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | sf | 40 | 0.190 | 7/0.15 | -0.25, 0.2, 0.9 |
| pfet_01v8 | sf | 48 | 0.510 | 0.55/8 | 0.9, 0.005, 0.6 |
| pfet_01v8_lvt | sf | 42 | 0.279 | 3/0.35 | 0.1, 1.2, 0 |
| nfet_01v8 | fs | 48 | 0.182 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | fs | 40 | 0.161 | 5/0.15 | -0.13, 0.3, 0.9 |
| pfet_01v8 | fs | 48 | 0.468 | 1/0.15 | 0.1, 1.2, 0 |
| pfet_01v8_lvt | fs | 42 | 0.408 | 0.42/0.35 | -0.2, 1.1, 0.1 |
| nfet_01v8 | ff_hot | 48 | 0.290 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | ff_hot | 40 | 0.289 | 5/0.15 | -0.45, 0.3, 0.9 |
| pfet_01v8 | ff_hot | 48 | 0.509 | 7/0.15 | 0.1, 1.2, 0 |
| pfet_01v8_lvt | ff_hot | 42 | 0.331 | 3/0.35 | -0.17, 1.1, 0.1 |

The sizer's own corner sf_hot was added later. Its rows below were printed by the same command in the `.ci/run` of commit 0055a08.

| device | corner | sizes | worst, decades | at W/L, um | at Vgs, Vds, Vsb, V |
|---|---|---|---|---|---|
| nfet_01v8 | sf_hot | 48 | 0.195 | 5/0.15 | 0.1, 1.2, 0 |
| nfet_01v8_lvt | sf_hot | 40 | 0.232 | 5/0.15 | -0.4, 0.3, 0.9 |
| pfet_01v8 | sf_hot | 48 | 0.258 | 7/0.15 | 0.1, 1.2, 0 |
| pfet_01v8_lvt | sf_hot | 42 | 0.279 | 0.42/0.35 | 0.08, 1.2, 0 |

### SG13G2

| device | corner | sizes | worst, decades | at W/L, um | at Vgs, Vds, Vsb, V |
|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 40 | 0.265 | 3/1 | -0.2, 0.1, 0.9 |
| sg13_lv_pmos | tt | 40 | 0.191 | 1/0.13 | -0.2, 0.02, 0.2 |
| sg13_lv_nmos | ss | 40 | 0.268 | 3/1 | -0.2, 0.035, 0.4 |
| sg13_lv_pmos | ss | 40 | 0.064 | 3/8 | -0.1, 1.2, 0 |
| sg13_lv_nmos | ff | 40 | 0.193 | 3/0.13 | -0.1, 1.2, 0 |
| sg13_lv_pmos | ff | 40 | 0.109 | 0.3/0.13 | -0.2, 0.3, 0.9 |
| sg13_lv_nmos | sf | 40 | 0.279 | 3/1 | -0.2, 0.05, 0.6 |
| sg13_lv_pmos | sf | 40 | 0.090 | 0.3/0.13 | -0.16, 0.3, 0.9 |
| sg13_lv_nmos | fs | 40 | 0.192 | 3/0.13 | -0.1, 1.2, 0 |
| sg13_lv_pmos | fs | 40 | 0.174 | 3/0.18 | -0.2, 0.2, 0.1 |
| sg13_lv_nmos | ff_hot | 40 | 0.186 | 3/0.13 | -0.1, 1.2, 0 |
| sg13_lv_pmos | ff_hot | 40 | 0.078 | 0.3/0.13 | -0.2, 0.3, 0.9 |

The law holds best on the sizes that the cells use. On the minimum-width sizes of the committed tiny tables (nfet_01v8, nfet_01v8_lvt and pfet_01v8 at 0.42 by 0.15 um, pfet_01v8_lvt at 0.42 by 0.35 and 0.42 by 4 um), the worst error is 0.19 decades, for pfet_01v8_lvt at 0.42 by 0.35 um at tt, in the fit written into `tests/cases/tables`. The largest errors belong to short devices, whose DIBL weakens as Vds rises while the law has one DIBL coefficient, and to pfet_01v8 sizes whose off-state current lies under the floor, as described below.

## Device tables

`stile-sizer tables --kit KIT` sweeps the devices that the cells use at the six corners of the locked limits and, on SKY130, at the sizer's own corner sf_hot (sf, 85 °C, 1.2 V) of `cells/sky130/corners.toml`. On SKY130 the sizes are taken from the model bins of the kit, each drawn at its least W and L. nfet_01v8 and pfet_01v8 have 48 bins, nfet_01v8_lvt 40 and pfet_01v8_lvt 42. The SG13G2 models are not binned, so their valid range is tabled at W of 0.15, 0.3, 0.5, 1 and 3 um and L of 0.13, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, and these 40 sizes take the place of its bins.

By default the tables hold only the sizes below, as gathered by `stile_sizer/selection.py`.

| source | sizes |
|---|---|
| `[choices]` of `cells/KIT/qsram9t.sizing.toml` | for each instance, the bins of its device whose W and L do not exceed the instance's largest, as the sizer filters them |
| `cells/KIT/qsram9t.sizes.json` and `cells/KIT/sram8t.sizes.json` | the committed cells |
| `qsram9t_ratio_held`, `qsram9t_65393ef`, `qsram9t_mismatch` and `qsram9t_sky130` in `tests/cases` | the cases of verification, the mismatch acceptance and the tests |

A new case that is solved on the full tables is added to `USED` in `stile_sizer/selection.py`, since a size outside the tables stops `verify` and `mismatch` with a message that names the device, W and L. A kit without a sizing settings file has no sizer, so only its cells and cases are swept. SG13G2 has no settings, cells or cases yet, so nothing of it is selected, `make sizing` builds and fits no SG13G2 table, and the SG13G2 fits of the fit report are from an earlier run of every size. The flag `--all-bins` sweeps every bin of the kit. The node capacitances that the command measures at the cycle's corner take the same sizes.

| axis | range | step |
|---|---|---|
| Vgs | -(VDD + 0.3 V) to VDD + 0.3 V | 10 mV from -0.2 to 0.2 V, 50 mV beyond |
| Vds | 0 to VDD + 0.1 V | 5 mV at first, rising to 100 mV from 0.4 V |
| Vsb | 0 to VDD | 0, 0.1, 0.2, 0.4, 0.6 and 0.9 V, then VDD |

The gate axis reaches 0.3 V past the rails so that a device whose gate sits at a rail stays inside the table with its VT shifted by 5 σ. By the kit's own mismatch term, read as in the section on mismatch, 5 σ is 277 mV for nfet_01v8 at 0.42 by 0.15 um, the largest of any SKY130 bin, 109 mV for nfet_01v8_lvt and 117 mV for pfet_01v8 at the same size, and 142 mV for pfet_01v8_lvt at 0.42 by 0.35 um. With 0.1 V of room the solve of the committed cell at -5 σ left the table at Vgs = 1.3 V. The points added by the last widening lie outside the fitted region, and the fit report of SKY130 printed by the `.ci/run` of commit 59ea412 equals the one above, line for line.

One deck holds every size of one device at one corner. The source of every device is grounded and the body is stepped through Vsb, while the gate and drain follow two index sweeps through piecewise-linear sources, so that the grid can be uneven. The deck records the drain, gate and source currents of each device through its own zero-volt sources. Voltages and currents of p-channel devices are stored with their signs reversed, so that a positive Vgs turns either type on.

Each table is keyed by a hash of its whole deck, the init file of ngspice and every file of the kit's model folders, and a table whose key still matches is reused.

### Floors

SKY130 decks run at gmin = 1e-18 and abstol = 1e-19, the floors of `signoff/qsram.toml`. The PSP model of SG13G2, loaded through OSDI, leaves points of the many-device sweeps unconverged at any abstol below 1e-13, and ngspice then falls back to a transient operating point that can run for minutes. Its floors in `signoff/qsram_sg13g2.toml` are therefore gmin = 1e-18 and abstol = 1e-13. An operating point of sg13_lv_nmos and sg13_lv_pmos at 0.15 by 0.13 and 0.15 by 8 um gives the same off-state current to all printed digits at floors from 1e-12 to 1e-22. The tables at abstol 1e-13 agree with separate operating points at gmin 1e-21 and abstol 1e-16 to 0.06% or better for currents above 1e-14 A, and drift by up to 38% below it (sg13_lv_nmos at 0.15 by 8 um at ss and sg13_lv_pmos at 0.15 by 2 um at sf, 24 points each, in a comparison run made while the floors were chosen).

`test_the_smallest_off_current_moves_less_than_a_percent` holds the off-state current of each device's longest minimum-width size, at ss and sf with Vds = VDD, to 1% with both floors 1000 times lower. In a separate run of its decks the largest move was 0.011%, for pfet_01v8 at 0.42 by 8 um at ss, whose off-state current is 11.4 fA.

## Subthreshold law

`stile-sizer fit` fits, for each size and corner,

I = K (1 - exp(-Vds/vT)) exp((Vgs - VT + η Vds) / (n vT)),

with K = 100 nA times W/L, so that VT is the gate voltage at which the extrapolated law passes K. VT and n both follow the body effect, VT = VT0 + γ(√(φ + Vsb) - √φ) and n = 1 + (n0 - 1)√φ/√(φ + Vsb). The fitted parameters are VT0, γ, φ, n0 and η, by least squares on the logarithm of the current.

The law is fitted to the channel current, not to the drain current. The channel current is the source current less its value at Vds = 0, where the channel carries nothing and the source passes only its junction, gate and GIDL currents. At 27 °C a minimum nfet_01v8 has about 10 fA of drain junction current at 1.2 V, a third of its off-state current, and sg13_lv_nmos has GIDL currents of tens of picoamperes at negative Vgs, so a fit to the drain current misses by several decades.

The fitted region is the off state that a cell can reach. The gate lies between -(Vsb + 0.1 V) and 0.1 V, the drain and source lie between the rails (Vds + Vsb at most VDD), and the channel current lies above the kit's floor and above a tenth of the source's parasitic current. The floor is 1e-17 A on SKY130, 100 times abstol, and 1e-14 A on SG13G2. A size with fewer than 20 such points, such as pfet_01v8 of W 3 um and more at L of 2 um and more, whose off-state current stays under 1e-17 A, is fitted instead over weak inversion, up to 0.2 V below the gate voltage at which the table passes K at the largest Vds.

The bound of 1 decade is not an accuracy figure, since the query below corrects the law by the table wherever the table lies above its floor. The law alone carries the current only below that floor, where a factor of 3 does not move a node held by femtoamperes. The bound catches a law fitted to something other than a subthreshold channel, such as the junction or GIDL currents above, which miss by 3 to 6 decades.

The fit does not fix γ and φ of a long pfet_01v8 well, since its fitted region spans little of the body effect. Commit 5129342 computed the law with its arithmetic reordered, and its least-squares fit then gave, at sf, γ of 0.97 against 1.96 and φ of 3.0 against 0.66 for 0.42 by 0.5 um, among other sizes 0.5 um and longer, with the same worst error. The solver's levels of cells that lose a state at sf, which sit in the law's region below the floor, moved by up to 1.5 mV. The law is therefore computed in its original order for the fit, and the solver takes the same fitted values in its own arrangement of the law.

## Device query

`stile_sizer.devices.current` gives the drain, gate or source current of a tabled size at a corner and at any Vgs, Vds and Vsb inside the table, and raises outside it. The channel current is the fitted law times a correction interpolated linearly from the logarithm of the table's ratio to the law. Where the table lies under its floor the correction is zero, so the law carries the current there. Above threshold the correction carries the table's own values, so on-state currents come from the table and never from the law. The junction, gate and GIDL parts of each terminal are interpolated from the table.

| check | figure | run |
|---|---|---|
| a subthreshold point off the full grid, nfet_01v8 0.42 by 0.15 um at tt, Vgs 0.055 V, Vds 0.65 V, Vsb 0.3 V | 0.14% above an operating point in its own deck | the operating-point decks of `test_the_full_table_agrees_with_a_second_simulation_off_its_grid`, run separately against the full table of `make sizing` |
| an on-state point off the full grid, same device, Vgs 0.975 V, Vds 0.45 V, Vsb 0.3 V | 0.82% below the operating point | the same run |
| the same two kinds of point off the coarse grid of the tiny table | 1.06% below in subthreshold, 2.2% below in strong inversion | the same decks against the tiny table, run while the grids were chosen |

The tests hold both points of the full grid to 2%.

## Hold states

`stile-sizer solve --kit sky130 --sizes FILE` finds the steady state of every hold of qsram9t, with the sizes of FILE, and of sram8t, with its committed sizes, at the six corners. The cells are read from their rendered netlists, so one solver serves both. The unknowns are the internal nodes, Q, QB, VV and RN of qsram9t and Q, QB and RN of sram8t, and each device current is a query of the tables, with drain and source exchanged where the higher terminal is the tabled source.

Each state is held under two bitline biases. WWL and RWL are at VSS, WWLB and RBL at VDD in both.

| bias | WBL | WBLB |
|---|---|---|
| high | VDD | VDD |
| low, hold '0' | VDD | VSS |
| low, hold '1' | VSS | VDD |

Every state and bias is solved from three starts, which are the rows of one batch.

| start | initial nodes | purpose |
|---|---|---|
| written | high node and the other nodes at VDD, low node at VSS, then the high node released once the rest have settled | the cell at the end of its write |
| started | high node at 0.65 VDD while the rest settle, then released | the second run of the hold benches |
| opposite | the other state written into the cell under the same bias | a cell that stores a bit has a second root |

Every corner, state, bias and start of a cell is a row of one batch, so that a trial solves the seven corners together. The tables of every device, size and corner on one grid are layers of one store, and each row names its layer, so that one interpolation serves the whole batch. The Jacobian is taken from the tables' own slopes, the derivatives of the trilinear interpolation and of the fitted law, at the cost of one query.

Each row first holds its written node where the start leaves it while Newton solves the other nodes, settling them only where Newton fails, and then releases it. A row whose start is a written state, at the rails, is released by Newton as well. It is settled only where Newton does not converge in 20 iterations, or lands on an unstable root or on a root whose high node lies below its low node. A row started at 0.65 VDD is always settled, since only its trajectory tells whether that start lies in the state's basin, so a cell whose 0.65 VDD start leaves the basin fails the sizer as it fails the second run of the hold bench.

The settling takes backward-Euler steps with 1 fF on every node, from 1 ps up to 10^4 s, each step up to ten times the last that converged. A step is retried ten times shorter when its Newton solve has not brought the correction under 0.1 mV in six iterations. The settled point is then solved for KCL alone until the full Newton step is below 1 µV, and a root with a Jacobian eigenvalue above 1e-20 S is unstable. In every Newton solve a step that leaves a larger share of a free node's current unbalanced is halved, up to six times, and all six halvings are evaluated in one query.

The batch was held against the solve of commit 65393ef, which settled every row, corner by corner, from both of its stages. On the full tables, at the seven corners, for the committed sizes of 65393ef, the ratio-held case, the mismatch case and 130 sets of sizes drawn at random from the sizer's choices, the two gave the same held and lost states, levels within 5 nV and leakage within 0.001%. The write margins of the same cells were equal, the written levels within 6 µV and the read currents within 1e-9 of each other. These comparisons were run outside CI, by scripts that the repository does not hold. `tests/test_solve.py` and `tests/test_cycle.py` hold the batch to the figures that the solve of 65393ef printed on the tiny tables, kept in `tests/cases/hold_levels_65393ef.json`.

A state is held when the written cell settles with its high node above its low node and the cell written the other way settles at a root at least 1 mV away. Otherwise the state is lost. Its levels and leakage are printed, but no ratio is taken from it and verification does not compare them. The leakage is the current drawn from VDD and from each of WBL, WBLB and RBL that is held at VDD, as in the leak bench.

| failure | raised when |
|---|---|
| `LeftTablesError` | a device is queried outside its table |
| `NoRootError` | no time step converges, the settling needs more than 1000 steps, or the last Newton iteration does not converge |
| `TwoRootsError` | the written and started cells settle at two roots 1 mV or more apart, both holding the state |
| `SolveError` | the same, where one of the two has lost the state |
| `UnstableError` | a root that a start settles to is unstable |

Each message names the cell, corner, state, bias and start, and for a point outside the tables the instance and the device. `tests/test_solve.py` drives each failure with a small circuit of resistors, a current sink and cubic elements whose roots are known by hand, or, for a point outside the tables, with a shift of -0.5 V on M3. It also solves both states under both biases at every corner on the committed tiny tables with every device shifted by +5 σ and by -5 σ, for qsram9t, sram8t and the ratio-held case.

## Verification against ngspice

`stile-sizer verify --kit sky130 --sizes FILE` compares the holds at every corner and the write and read figures at 0.8 V with ngspice. For the holds it writes one deck per corner holding twelve cells, every state, bias and opposite write of qsram9t and sram8t, each with its own supply and bitline sources. The word lines, the data and left-low bitline drives and the checkpoints come from the include of the hold benches, so the verify decks and the benches share one copy of the waveforms. Each deck runs twice, written and then with every high node started at 0.65 VDD, with one ngspice thread and a run folder of its own. A row is decided only when both runs settle as the hold benches require, with the last decade under 1 mV, the started run beginning within 10 mV of 0.65 VDD and ending within 1 mV of the written run.

A row passes when Q, QB and VV each lie within 30 mV of the prediction and the leakage within a factor of 1.5 either way. A state that one side loses and the other keeps is a miss, and a row that ngspice leaves undecided is a miss. The command fails when a row misses and the case is not listed in `signoff/pending` as `sizer:verify:NAME`, and also when a listed case no longer misses.

The write and read figures of the section "Write and read at 0.8 V" pass when each write margin and written level lies within 50 mV of the prediction and the read current within 20%, and a miss is listed as for the holds. With `--extracted NETLIST`, the written level is predicted with the wiring and diffusions of that netlist and simulated on it, and the node capacitances are printed. `make sizing` gives the committed cell's extraction so, and runs the ratio-held case, which has no layout, on its schematic.

The tables below were printed by `make sizing` in a fresh clone with an empty HOME, those of the sized qsram9t in the `.ci/run` of commit 3eb430f, the write and read figures of the ratio-held case in the `.ci/run` of commit bc343e2, and the holds of the ratio-held case in the `.ci/run` of commit 0055a08, whose cell is the same. Levels are in volts, leakage in picoamperes.

### Sized qsram9t

| corner | state | bias | predicted Q, QB, VV (V) | simulated Q, QB, VV (V) | state | leakage, predicted (pA) | leakage, simulated (pA) | largest node difference (mV) | leakage factor |
|---|---|---|---|---|---|---|---|---|---|
| tt | '0' | high | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 1.239 | 1.239 | 0.01 (QB) | 1.000 |
| tt | '0' | low | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 1.231 | 1.231 | 0.01 (VV) | 1.000 |
| tt | '1' | high | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 0.1861 | 0.1869 | 0.00 (VV) | 1.004 |
| tt | '1' | low | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 0.309 | 0.3098 | 0.00 (Q) | 1.003 |
| ss | '0' | high | 0.000, 1.199, 1.199 | 0.000, 1.199, 1.199 | held/held | 0.2959 | 0.2959 | 0.02 (VV) | 1.000 |
| ss | '0' | low | 0.000, 1.199, 1.199 | 0.000, 1.199, 1.199 | held/held | 0.2861 | 0.286 | 0.02 (VV) | 1.000 |
| ss | '1' | high | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 0.1027 | 0.1039 | 0.01 (VV) | 1.012 |
| ss | '1' | low | 1.199, 0.000, 1.199 | 1.199, 0.000, 1.199 | held/held | 0.1757 | 0.1768 | 0.02 (VV) | 1.007 |
| ff | '0' | high | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 8.089 | 8.089 | 0.00 (QB) | 1.000 |
| ff | '0' | low | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 8.105 | 8.105 | 0.00 (VV) | 1.000 |
| ff | '1' | high | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 0.6065 | 0.6073 | 0.00 (VV) | 1.001 |
| ff | '1' | low | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 0.8277 | 0.8285 | 0.00 (Q) | 1.001 |
| sf | '0' | high | 0.000, 1.197, 1.197 | 0.000, 1.197, 1.197 | held/held | 1.777 | 1.777 | 0.02 (QB) | 1.000 |
| sf | '0' | low | 0.000, 1.195, 1.195 | 0.000, 1.195, 1.195 | held/held | 1.815 | 1.815 | 0.10 (QB) | 1.000 |
| sf | '1' | high | 1.197, 0.000, 1.197 | 1.197, 0.000, 1.197 | held/held | 0.4946 | 0.4956 | 0.01 (Q) | 1.002 |
| sf | '1' | low | 1.136, 0.000, 1.136 | 1.136, 0.000, 1.136 | held/held | 1.5 | 1.502 | 0.82 (VV) | 1.001 |
| fs | '0' | high | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 30.57 | 30.57 | 0.00 (QB) | 1.000 |
| fs | '0' | low | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 30.56 | 30.56 | 0.00 (QB) | 1.000 |
| fs | '1' | high | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 1.702 | 1.702 | 0.00 (VV) | 1.000 |
| fs | '1' | low | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 1.707 | 1.708 | 0.00 (VV) | 1.000 |
| ff_hot | '0' | high | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 326.3 | 326.3 | 0.01 (VV) | 1.000 |
| ff_hot | '0' | low | 0.000, 1.200, 1.200 | 0.000, 1.200, 1.200 | held/held | 327.3 | 327.3 | 0.01 (QB) | 1.000 |
| ff_hot | '1' | high | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 34.67 | 34.68 | 0.00 (Q) | 1.000 |
| ff_hot | '1' | low | 1.200, 0.000, 1.200 | 1.200, 0.000, 1.200 | held/held | 41.09 | 41.09 | 0.00 (Q) | 1.000 |
| sf_hot | '0' | high | 0.000, 1.197, 1.197 | 0.000, 1.197, 1.197 | held/held | 40.48 | 40.48 | 0.03 (QB) | 1.000 |
| sf_hot | '0' | low | 0.000, 1.196, 1.196 | 0.000, 1.196, 1.196 | held/held | 42.2 | 42.2 | 0.02 (QB) | 1.000 |
| sf_hot | '1' | high | 1.199, 0.000, 1.199 | 1.199, 0.000, 1.199 | held/held | 11.76 | 11.76 | 0.03 (VV) | 1.000 |
| sf_hot | '1' | low | 1.184, 0.000, 1.184 | 1.184, 0.000, 1.184 | held/held | 33.55 | 33.56 | 0.01 (VV) | 1.000 |

The 28 rows of sram8t in the same run agree within 0.005 mV and 0.1% in leakage. The solver gives a hold-'1' leakage ratio of qsram9t to sram8t of 0.0249 at tt, 0.0192 at ff_hot and 0.272 at sf_hot on the schematic, against 0.0196, 0.0199 and 0.297 for the extracted cells in sign-off. The written levels below are those of the extracted cell.

| figure | predicted | simulated | difference |
|---|---|---|---|
| write margin, write of '0' | 0.1947 V | 0.1904 V | +4.29 mV |
| write margin, write of '1' | 0.1889 V | 0.1783 V | +10.58 mV |
| read current | 1.465 uA | 1.475 uA | -0.68% |
| written level, write of '0' | 0.7970 V | 0.7987 V | -1.65 mV |
| written level, write of '1' | 0.8000 V | 0.8000 V | -0.00 mV |

### Ratio-held case

The case `tests/cases/qsram9t_ratio_held.sizes.json` has a 0.42 by 4 um M9 and every other device at its minimum. Its high node settles at 0.795 V at tt. At sf, where the p-channel devices are slow and the n-channel devices fast, M9 no longer holds VV against the pull-downs, both writes end at one root with Q and QB near 40 mV, and the cell stores nothing. The solver predicts the loss at sf and sf_hot and ngspice shows it.

| corner | state | bias | predicted Q, QB, VV (V) | simulated Q, QB, VV (V) | state | leakage, predicted (pA) | leakage, simulated (pA) | largest node difference (mV) | leakage factor |
|---|---|---|---|---|---|---|---|---|---|
| tt | '0' | high | 0.000, 0.795, 0.795 | 0.000, 0.795, 0.795 | held/held | 0.5938 | 0.5938 | 0.03 (VV) | 1.000 |
| tt | '0' | low | 0.000, 0.791, 0.791 | 0.000, 0.791, 0.791 | held/held | 0.5842 | 0.5842 | 0.04 (QB) | 1.000 |
| tt | '1' | high | 0.795, 0.000, 0.795 | 0.795, 0.000, 0.795 | held/held | 0.5913 | 0.5914 | 0.03 (VV) | 1.000 |
| tt | '1' | low | 0.791, 0.000, 0.791 | 0.791, 0.000, 0.791 | held/held | 0.5817 | 0.5818 | 0.04 (Q) | 1.000 |
| ss | '0' | high | 0.000, 0.844, 0.844 | 0.000, 0.844, 0.844 | held/held | 0.1041 | 0.1042 | 0.37 (QB) | 1.001 |
| ss | '0' | low | 0.000, 0.843, 0.843 | 0.000, 0.843, 0.843 | held/held | 0.09413 | 0.09419 | 0.36 (QB) | 1.001 |
| ss | '1' | high | 0.844, 0.000, 0.844 | 0.844, 0.000, 0.844 | held/held | 0.1041 | 0.1042 | 0.36 (Q) | 1.000 |
| ss | '1' | low | 0.843, 0.000, 0.843 | 0.843, 0.000, 0.843 | held/held | 0.09412 | 0.09416 | 0.37 (Q) | 1.000 |
| ff | '0' | high | 0.000, 0.822, 0.822 | 0.000, 0.822, 0.822 | held/held | 8.707 | 8.709 | 0.18 (QB) | 1.000 |
| ff | '0' | low | 0.000, 0.819, 0.819 | 0.000, 0.819, 0.819 | held/held | 8.702 | 8.704 | 0.16 (QB) | 1.000 |
| ff | '1' | high | 0.822, 0.000, 0.822 | 0.822, 0.000, 0.822 | held/held | 8.671 | 8.674 | 0.18 (Q) | 1.000 |
| ff | '1' | low | 0.819, 0.000, 0.819 | 0.819, 0.000, 0.819 | held/held | 8.666 | 8.668 | 0.16 (Q) | 1.000 |
| sf | '0' | high | 0.037, 0.037, 0.213 | 0.036, 0.036, 0.212 | lost/lost | 0.6999 | 0.7018 |  |  |
| sf | '0' | low | 0.068, 0.001, 0.200 | 0.066, 0.001, 0.200 | lost/lost | 0.4588 | 0.461 |  |  |
| sf | '1' | high | 0.037, 0.037, 0.213 | 0.036, 0.036, 0.212 | lost/lost | 0.6999 | 0.7018 |  |  |
| sf | '1' | low | 0.001, 0.068, 0.200 | 0.001, 0.066, 0.200 | lost/lost | 0.5196 | 0.5205 |  |  |
| fs | '0' | high | 0.000, 0.845, 0.845 | 0.000, 0.844, 0.844 | held/held | 36.98 | 37.01 | 0.81 (VV) | 1.001 |
| fs | '0' | low | 0.000, 0.845, 0.845 | 0.000, 0.844, 0.844 | held/held | 36.97 | 37 | 0.81 (QB) | 1.001 |
| fs | '1' | high | 0.845, 0.000, 0.845 | 0.844, 0.000, 0.844 | held/held | 36.98 | 37.01 | 0.81 (VV) | 1.001 |
| fs | '1' | low | 0.845, 0.000, 0.845 | 0.844, 0.000, 0.844 | held/held | 36.97 | 37 | 0.81 (VV) | 1.001 |
| ff_hot | '0' | high | 0.000, 0.723, 0.723 | 0.000, 0.722, 0.722 | held/held | 210.7 | 210.7 | 0.76 (QB) | 1.000 |
| ff_hot | '0' | low | 0.000, 0.719, 0.719 | 0.000, 0.718, 0.718 | held/held | 210.8 | 210.9 | 0.76 (QB) | 1.000 |
| ff_hot | '1' | high | 0.723, 0.000, 0.723 | 0.722, 0.000, 0.722 | held/held | 209.3 | 209.3 | 0.76 (Q) | 1.000 |
| ff_hot | '1' | low | 0.719, 0.000, 0.719 | 0.718, 0.000, 0.718 | held/held | 209.4 | 209.4 | 0.76 (Q) | 1.000 |
| sf_hot | '0' | high | 0.039, 0.039, 0.151 | 0.039, 0.039, 0.151 | lost/lost | 17.28 | 17.29 |  |  |
| sf_hot | '0' | low | 0.068, 0.000, 0.139 | 0.068, 0.000, 0.140 | lost/lost | 10.58 | 10.58 |  |  |
| sf_hot | '1' | high | 0.039, 0.039, 0.151 | 0.039, 0.039, 0.151 | lost/lost | 17.28 | 17.29 |  |  |
| sf_hot | '1' | low | 0.000, 0.068, 0.139 | 0.000, 0.068, 0.140 | lost/lost | 12.44 | 12.43 |  |  |

Its hold-'1' leakage at tt is 0.591 pA predicted and simulated, 0.079 times that of sram8t. Its 4 um M9 charges the written node slowly, so it also tests the written-level prediction, here on the schematic with the 30 ns pulse.

| figure | predicted | simulated | difference |
|---|---|---|---|
| write margin, write of '0' | 0.1370 V | 0.1308 V | +6.23 mV |
| write margin, write of '1' | 0.1370 V | 0.1299 V | +7.09 mV |
| read current | 6.568 nA | 6.656 nA | -1.33% |
| written level, write of '0' | 0.7992 V | 0.7932 V | +6.02 mV |
| written level, write of '1' | 0.7999 V | 0.7963 V | +3.53 mV |

### Speed

`benchmarks/solve_speed.py` times one solve of qsram9t at every corner, both states and both biases, against one ngspice run of the same holds, the qsram9t half of the verify decks run one after another on one thread. `benchmarks/trial_speed.py` times one trial of the optimiser on a candidate, the holds at the seven corners and the write and read figures at 0.8 V, against ngspice on the same candidate, the qsram9t half of the seven verify decks and the two decks of the write and read figures. It pins itself, and with it ngspice, to one core, and takes the median of five trials after a first one that reads the tables.

| benchmark | run | solve or trial | ngspice | ratio |
|---|---|---|---|---|
| solve, six corners | commit 82f2310, three repeats | 2.09 to 2.13 s | 23.42 to 24.41 s | 11.4 |
| trial, committed cell of trial 105 | commit 0055a08, pinned with taskset while a `.ci/run` shared the machine | 11.02 s | 48.67 s | 4.4 |
| solve, seven corners, batched | commit 5129342, pinned with taskset to one core, three repeats | 0.08 s each | 30.73 to 33.56 s | 406.7 |
| trial, committed cell of trial 324, batched | commit 5129342, pinned to one core, five repeats | 302 to 328 ms, median 318 ms | 44.20 s | 139.2 |

Both runs of commit 5129342 were made after that commit's `.ci/run`, while a second `.ci/run` of it used two other cores of the machine. The ratios do not count the tables, which serve every solve after them. A trial that fails the area or a hold stops early, so the 400 trials of `stile-sizer size --check` took 61.7 s in the 8-core `.ci/run` of commit 5129342, 0.15 s a trial, where 150 trials had taken 632 s in that of commit 0055a08, 4.2 s a trial.

## Write and read at 0.8 V

The array is written and read at 0.8 V, and its slowest corner there is ss at 27 °C. The cycle's design values are set once in `cells/sky130/cycle.toml` and stated in the datasheet. The sizer predicts three figures of qsram9t there from the tables, and `stile-sizer verify` measures each with ngspice. Each figure is taken for both writes, a '0' written into a cell that holds '1' through WBL and a '1' written into a cell that holds '0' through WBLB, and the worse of the two is the cell's.

| figure | definition | predicted by | ngspice run |
|---|---|---|---|
| write margin | the highest level of the written bitline at which the cell flips, with WWL at VDD and WWLB at VSS, from the old state | the old state as a DC root at every 10 mV level of the bitline, all levels in one batch from the root at VDD, the first level where it is lost solved again from the root of the level above and the sweep carried on from there while it holds, then six halvings of the step at which it is lost | the bitline ramped from VDD to VSS over 10 us, taken where Q crosses QB |
| read current | the current drawn from RBL at VDD with RWL at VDD, by a cell that holds '0' at its settled level under the hold bias | the root of hold '0' with RWL high, solved from the written state as a row of the hold solve is | an operating point from a node set of the state |
| written level | the level of the written high node when WWL begins to fall at the end of the write pulse, from the settled old state, on the extracted cell | backward-Euler steps with each node's capacitance, the devices' own from the tables and the wiring and diffusions of the drawn cell, each step's Newton solve started from the last step's slope and stopped at a correction under 1 mV | a transient of the extracted cell from the operating point of the old state, sampled at the same instant |

During the pulse WWL and WWLB switch together with edges of 0.1 ns, and the written bitline falls with WWL and returns once WWL is low. The written high node is charged through M9 and its pull-up, and M9 turns off when the pulse ends, so a weak header leaves the node part-way.

The written-level prediction needs the capacitance of Q, QB, VV and RN. `stile-sizer tables` measures the gate and drain capacitance of every tabled size at the cycle's corner and supply, each as the mean of six small-signal points with the gate at VSS, half of VDD and VDD and the drain at VSS and VDD. The devices' share of a node is the sum over the terminals on it, the source taken equal to the drain.

The drawn cell adds its wiring and the drain and source diffusions, which the schematic's devices are not given. The netlist of `signoff extract` is read as one net for each group of pieces that wire resistors join, named by its one piece whose name holds no '__', and each capacitor between two nets counts in full on both. Each extracted device is matched to its instance by its model, its gate and the two nets of its channel, and must have the instance's sizes. Its diffusions are measured at the cycle's corner by the same six points, the device with its drawn areas and perimeters against the same device without them. For other sizes the sizer scales each diffusion by the device's W over the drawn W and keeps the wiring as drawn. The overlap coupling between the word lines and the storage nodes is left out.

The committed cell's node capacitances, printed by `stile-sizer verify --extracted` in the `.ci/run` of commit ef3de40, are these.

| node | devices, fF | drawn wiring and diffusions, fF | extracted, fF |
|---|---|---|---|
| Q | 1.652 | 1.491 | 3.143 |
| QB | 1.900 | 1.719 | 3.619 |
| VV | 0.655 | 0.969 | 1.624 |
| RN | 0.535 | 0.340 | 0.875 |

The drawn cell nearly doubles Q and QB and more than doubles VV. On the cell of trial 324, committed before trial 319, ngspice wrote QB of the extracted cell to 0.690 V with the 20 ns pulse, against 0.7999 V predicted from the devices alone and 0.670 V with the drawn capacitances, in a run outside CI with the model that commit bc343e2 holds. The cell of trial 319 was written through pulses of other lengths with the same deck as verification on its extracted netlist, and predicted with the same model, in runs made outside CI on commit bc343e2 by a script that the repository does not hold.

| write pulse | predicted QB, write of '0' | ngspice QB, extracted cell | difference |
|---|---|---|---|
| 15 ns | 0.5171 V | 0.5511 V | -34.0 mV |
| 20 ns | 0.6400 V | 0.6770 V | -37.0 mV |
| 25 ns | 0.7482 V | 0.7721 V | -23.9 mV |
| 30 ns | 0.7924 V | 0.7971 V | -4.6 mV |

QB climbs at about 25 mV/ns in both, and the prediction trails ngspice by about 1.5 ns, so it lies low while the node climbs and meets ngspice once it settles. `tests/test_extracted.py` holds the reader to a hand sum of the capacitors of a small netlist, a drawn diffusion of 0.2 um² and 1.9 um to a hand estimate from the junction terms of nfet_01v8 at ss, and the written level with twice the devices' capacitance on QB to the time that a hand integral of QB's capacitance over its charging current gives from half of VDD to 0.9 VDD, within 20%, which also doubles.

The written-level deck integrates with gear. With the trapezoidal rule it stops within its first picoseconds at the project's floors, with a timestep too small on the branch of a word-line source.

## Optimiser

`stile-sizer size --kit sky130` chooses the bin of each of the nine devices with optuna's TPESampler, a fixed seed, one worker and a fixed number of trials, 400. The settings are in `cells/sky130/qsram9t.sizing.toml`. Every 10 trials the command prints the number of trials done, the best feasible objective so far and the elapsed time. Each device's choice is one categorical parameter over the tabled bins up to its largest W and L. Widths of 1 um, or 0.5 um lengths in both columns of the latch, take the cell past its area limit on their own, so the choices stop at 0.55 um wide and 0.5 um long, and M9 at 1.5 um long, since its length only stretches the header row. The first trial has every device at its smallest bin.

The objective is the larger of the predicted hold-'1' leakage ratios against sram8t at tt and ff_hot, with the bitlines high. Every constraint but the leakage has a margin equal to the tolerance within which verification holds its figure to ngspice, so that a prediction that meets its limit with margin meets it in ngspice too. With the leakage tolerance of 1.5 as its margin, no trial of 150 met the leakage constraint, the least violated reaching 0.354 against 0.333. Its margin is therefore 1.2, several times the 3% by which the extracted ratio has stood above the prediction (0.524 against 0.511 for the first sized cell at sf_hot).

| constraint | limit | margin | evaluated at |
|---|---|---|---|
| hold0, hold1 | the high node of each state at or above 0.65 VDD | 30 mV | every corner, both bitline biases |
| hold0_mismatch, hold1_mismatch | the high node at the state's adverse point at or above 0.65 VDD | 30 mV | every corner, bitlines high |
| leakage | hold-'1' leakage ratio against sram8t at most 0.5 | a factor of 1.2 | sf_hot, the sizer's own corner |
| area | the generator's area at most 1.35 times that of sram8t | none, the same function draws the cell | |
| write_margin | at least 0.1 VDD | 50 mV | ss, 27 °C, 0.8 V |
| read_current | at least 0.5 of sram8t's | 20% | ss, 27 °C, 0.8 V |
| written_level | at least 0.9 VDD | 50 mV | ss, 27 °C, 0.8 V |

A state that is lost, or that the solver cannot settle, counts as a high node at VSS. The area is evaluated first, and a trial whose cell is too large is solved no further. The adverse points are solved only for a trial that holds every state, and the write and read figures only for a trial that also holds them at the adverse points. A constraint that was not evaluated counts as unmet by one unit and is never named as binding. When no trial meets every constraint, the command fails and names the largest violation of the least violated trial. Planted faults set no constraint.

The corner sf_hot (sf, 85 °C, 1.2 V) is listed in `cells/sky130/corners.toml`, so that the tables, the fits, the solver, the sizer and verification all include it. It was added after the crossings below showed the first sized cell at 0.524 of sram8t there, and `signoff/qsram.toml` holds the row hold1_leakage_sf_hot to the limit of hold1_leakage at that corner.

### Mismatch at the adverse point

A held level is set by a ratio of off-currents, and at sf, where the n-channel devices leak most and the p-channel header least, a few tens of millivolts of VT mismatch on M4 or M9 can lose a stored '0' whose nominal level lies near the rail. The nominal level does not show how close the state is to that loss, so each state is also solved at an adverse point of its devices' mismatch. Each device's σ(VT) is the kit's own mismatch term at its bin, which `Sky130.vt_sigma` reads from the model files, so that the sizer depends on committed files and the kit alone.

Each device's VT is first shifted alone by 3 σ up and by 3 σ down, which gives 19 solves of each state at each corner. Half the difference of each pair of levels, divided by its σ, is that device's slope, and the slopes give the direction in which the level falls fastest. The joint adverse point lies 3 joint σ from the nominal along that direction, and the adverse level is the lowest of the level there and the 18 single shifts, which lie on the same sphere. For a level linear in the shifts, one sample in 740 lies beyond that point, so 40 samples at a corner pass it with a chance of 0.95. A row that no solve settles counts as a level at VSS. The number of σ is `mismatch_sigmas` of the settings.

Slopes taken at the nominal point, with steps of 1 σ, can point the wrong way. An off-current grows by a factor of about three for each σ of M4's VT, yet a level held near the rail barely moves until the state is nearly lost, so on the cell that the sizer chose with such slopes, trial 391 of that run, the step of M9 away from the rail dominated them and the cliff that M4 reaches was missed. The table compares the adverse levels of hold '0' at sf, as fractions of VDD, with the level that one sample in 740 lies under, the 0.13% quantile of 10,000 draws solved at sf with the sampler and the measured σ(VT) of `stile-sizer mismatch`. These runs were made outside CI on the working tree of this change, with the committed tables, by scripts that the repository does not hold.

| cell | slopes at 1 σ | steps of 3 σ | 0.13% quantile | draws under 0.65 of VDD |
|---|---|---|---|---|
| trial 319, the cell before | 0.000 | 0.000 | 0.000 | 8.65% |
| trial 391, chosen with slopes at 1 σ | 0.823 | 0.665 | 0.574 | 0.24% |
| trial 379, committed | 0.637 | 0.702 | 0.583 | 0.24% |

The steps of 3 σ find the cliff, but the adverse level still lies about 0.1 of VDD above the quantile, since the level falls faster than linearly towards the loss. The sizer's constraint therefore ranks the trials, and `stile-sizer mismatch` holds the committed cell to the prediction of the worst of 40 at every corner from 10,000 draws.

### Write pulse

The write pulse was set from the written-level constraint. At ss and 0.8 V a pfet_01v8 of 0.42 by 0.15 um carries 0.46 uA with its gate at VSS and 0.5 V across it, so the written node is charged slowly, and a longer pull-up, which cuts the hold-'1' leakage, charges it more slowly still. With a 10 ns pulse and the devices' capacitances alone, in runs made before sf_hot was added, the optimiser's best objective was 0.348 with seed 9 and 0.182 with seed 5. With 20 ns the same settings reached 0.026, and the pulse was 20 ns.

The drawn cell's capacitances move that trade. The study below was run with `stile-sizer size` on commit bc343e2 with the committed drawn view, the pulse set in the cycle design of the run alone, and a copy of the committed settings that changes the seed alone, outside CI by a script that the repository does not hold.

| write pulse | seed | best objective | at | trials that meet every constraint | written level, of at least 0.77 V |
|---|---|---|---|---|---|
| 20 ns | 9 | 0.1762 | ff_hot | 6 | 0.7998 V |
| 20 ns | 5 | 0.1760 | ff_hot | 5 | 0.7993 V |
| 20 ns | 21 | 0.1759 | ff_hot | 48 | 0.7997 V |
| 25 ns | 9 | 0.02364 | tt | 81 | 0.7717 V |
| 25 ns | 21 | 0.02761 | tt | 21 | 0.7760 V |
| 30 ns | 9 | 0.02135 | tt | 60 | 0.7933 V |

Sizes that reach the written level with the 20 ns pulse exist, but the best cell of each seed there has the QB pull-up M6 at 0.42 by 0.18 um rather than 0.25 um, and its off-current in hold '1' takes the leakage ratio to about 0.176, eight times that of the cell at 30 ns and within 12% of the stretch row's 0.2. At 25 ns the best cells keep the leakage cut but leave the written level within 2 to 6 mV of its limit with margin. The pulse is therefore lengthened to 30 ns rather than the cell given up for the pulse, and the datasheet, the sizer and verification take it from `cells/sky130/cycle.toml`. The 8 by 8 pattern, which is not built, is to take the same value.

### Drawn view

The sizer reads the drawn cell's wiring and diffusions from `cells/sky130/qsram9t.drawn.json`, which `stile-sizer drawn` writes from the netlist of `signoff extract` and which is committed. Reading the extraction of the day need not converge, since the drawn capacitances of two layouts differ by some hundredths of a femtofarad of wiring on a node, and such a difference moves the written-level constraint of every trial and with it the sampler's path. An earlier sizing alternated between two trials for five rounds in that way. The committed view is that of trial 379's own layout, and with it the sizer chooses trial 379 again, so the sizes and the view agree. It is written again by `make drawn` after a resizing.

### Seeds

Seed 9 is the committed one. Seeds 5 and 21 were run with `stile-sizer size --kit sky130 --settings FILE --out FILE` on the committed tables and drawn view, with a copy of the committed settings that changes the seed alone. No seed found a trial that meets every constraint within its first 200 trials.

| seed | best trial | objective | at | trials that meet every constraint |
|---|---|---|---|---|
| 9 | 379 | 0.02494 | tt | 2 |
| 5 | 378 | 0.1744 | ff_hot | 17 |
| 21 | 357 | 0.02308 | tt | 16 |

With the adverse points few trials are feasible, and the result hangs on the seed. Seed 5 reached an objective seven times that of seeds 9 and 21, with the QB pull-up M6 at 0.42 by 0.18 um, whose off-current in hold '1' the longer M6 of the other two cuts. All three share M1 and M4 at 0.42 by 0.18 um, M5 at 0.42 by 0.18 um and an M9 0.35 um long.

| seed | area, of sram8t (at most 1.35) | write margin (at least 0.13 V) | written level (at least 0.77 V) | hold '0' at 3 σ (at least 0.81 V) | hold-'1' leakage at sf_hot (at most 0.417) |
|---|---|---|---|---|---|
| 9 | 1.326 | 188.9 mV, write of '1' | 0.7970 V, write of '0' | 0.842 V at sf | 0.272 |
| 5 | 1.339 | 173.3 mV, write of '1' | 0.8000 V, write of '0' | 0.812 V at sf | 0.198 |
| 21 | 1.255 | 146.1 mV, write of '0' | 0.7942 V, write of '0' | 0.841 V at sf | 0.254 |

### Result

The committed sizes are trial 379 of 400 with seed 9. The sizes and the signed-off figures are in the datasheet. The predicted figures below were printed by `stile-sizer size --check` in the `.ci/run` of commit 3eb430f, which chose the same trial and wrote a file equal to the committed one.

| constraint | predicted | limit with margin | case |
|---|---|---|---|
| hold0 | 1.195 V | at least 0.81 V | sf, WBLB low |
| hold1 | 1.136 V | at least 0.81 V | sf, WBL low |
| hold0_mismatch | 0.842 V | at least 0.81 V | sf |
| hold1_mismatch | 0.852 V | at least 0.81 V | sf |
| leakage | 0.272 | at most 0.417 | sf_hot |
| area | 1.326 | at most 1.35 | |
| write_margin | 0.189 V | at least 0.13 V | write of '1' |
| read_current | 1.71 of sram8t | at least 0.625 | |
| written_level | 0.797 V | at least 0.77 V | write of '0' |

The objective is 0.0249, at tt. The area comes closest to its limit, then the written level and the hold of '0' at its adverse point. The cell before it, trial 319, held QB at 0.941 of VDD at sf nominally, and 2 of the 40 samples of hold0_qb_mismatch there lost the stored '0' in a `signoff sim signoff/qsram.toml hold --corner sf --samples 40` on its extracted cell. Trial 379 moves M3 and M4 from 0.25 to 0.18 um and widens M9 to 0.55 um, and its predicted QB at sf is 0.996 of VDD.

## Crossings

The specification's ranges allow crossings that its corners leave out. The sized cell's hold, hold_one and leak benches were run once at four of them with `signoff sim signoff/qsram.toml hold hold_one leak --corner P --at vdd=V --at temp=T --samples 0` on the extracted cells, outside CI, in the clone of the `.ci/run` of commit 3eb430f after that run. Levels are fractions of VDD.

| crossing | QB, hold '0', bitlines high / WBLB low | Q, hold '1', bitlines high / WBL low | hold1_ratio | hold1_ratio_same_size |
|---|---|---|---|---|
| ss, 27 °C, 0.8 V | 0.9994 / 0.9994 | 0.9999 / 0.9995 | 0.0920 | 1.457 |
| ff, 85 °C, 0.8 V | 0.9997 / 0.9997 | 1.0000 / 1.0000 | 0.0242 | 1.000 |
| sf, 85 °C, 1.2 V | 0.9975 / 0.9966 | 0.9987 / 0.9869 | 0.297 | 0.999 |
| fs, 85 °C, 1.2 V | 0.9997 / 0.9997 | 1.0000 / 1.0000 | 0.0257 | 1.000 |

Every state holds, and hold1_ratio stays under 0.5. At ss, 27 °C and 0.8 V the leak bench now gives its figures, and the cell leaks 1.46 times as much as sram8t_same, 0.036 pA against 0.025 pA. The first sized cell, before sf_hot was a corner of the sizer, gave 0.524 at sf and 85 °C, which is why that crossing is a corner of the sizer and a row of the project's own.

The sense amplifier's offset was run at four crossings by `make crossings` on commit 97a4425, and at the two at 0.8 V again on commit e3df848, and its figures are in the datasheet under sense_amp, Crossings. Each `signoff sim` of that target on commit 97a4425 also ran the row sense_offset_sigma_slow, which sets 0.8 V, at the crossing's process and temperature. At sf, 85 °C and 0.8 V, which is not one of the four, 24 of its 40 samples stopped undecided, 22 of them at the widened lower bound of the search as at ff, 85 °C and 0.8 V and two near the trip, and at fs, 85 °C and 0.8 V all 40 decided, with mean ± 3 sigma from -12.21 to 12.36 mV.

## Stretch rows

The stretch rows of the cell were printed by `signoff run signoff/qsram.toml` in the `.ci/run` of commit 3eb430f, on the extracted cells.

| row | limit | figure | state |
|---|---|---|---|
| hold1_leakage_stretch | at most 0.2 at tt and ff_hot | 0.0196 at tt, 0.0199 at ff_hot | met |
| hold0_qb_low_supply | at least 0.65 at 0.6 V | 0.99995 at ff, 0.998 at sf, 0.9997 at ff_hot, 1.1e-5 at fs, no value at tt and ss | unmet, in `signoff/pending` |
| read0_access | at most 2.0 | | not measured, the access bench is not built |

At 0.6 V the write of a '0' within the hold bench's 10 ns pulse fails at tt, ss and fs. At tt and ss the written run ends with QB near 0 V while the run started at 0.65 VDD holds QB near 0.6 V, so the hold bench decides no level. At fs both runs end with QB low. The cell of trial 319, with M3 0.25 um long, was written at tt and held at 0.99996 there. The sizer checks writes at 0.8 V only, and its write margin there is 0.178 V in ngspice.

## Mismatch

### Pelgrom coefficients

`stile-sizer pelgrom --kit sky130` measures σ(VT) of the sizes that the tables hold, chosen as described under device tables, and of every bin of the four devices with `--all-bins`. One deck for each device holds 100 instances of each of its sizes, loads the kit's tt_mm section at tt, 27 °C and 1.2 V with a fixed seed, and gives each instance a drain source of its own at a |Vds| of 0.1 V. The gate is swept from 0 to VDD in 20 mV steps, and the VT of an instance is the gate voltage at which it passes 100 nA per square, interpolated in log current. σ(VT) is the sample deviation of the 100 values and A_VT = σ(VT)·√(WL). The coefficients are written to `build/tables/sky130/pelgrom.json`, keyed like the tables by the decks and the kit's model files. A changed selection changes the decks, so the coefficients are measured again. `stile-sizer mismatch` accepts a file whose key matches the decks of the sizes it holds, and a device size that it lacks stops the prediction with a message that names the size.

Each A_VT is held within a factor of 1.5 of the kit's own term, the coefficient of the Gaussian draw in the delvto of the device's subcircuit at that W and L, which `Sky130.vt_sigma` reads from the model file. For nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt the term is the vth0 mismatch slope of the global parameters over √(WL). For nfet_01v8 the kit multiplies the whole delvto, its mismatch part included, by a factor of W and L that reaches 4.15 at 0.42 by 0.15 um, so the slope of 3.356 mV·um alone would put 20 of its 48 bins outside the factor of 1.5, the worst at 4.7 times. The check therefore takes the whole term, and the slope is given beside it.

The tables below are from `stile-sizer pelgrom` in the `.ci/run` of commit 59ea412, which measured every bin. Each entry is the measured A_VT over the kit's term, both in mV·um. Every bin lies within the factor, the ratios running from 0.86 to 1.13 for nfet_01v8, 0.89 to 1.19 for nfet_01v8_lvt, 0.87 to 1.13 for pfet_01v8 and 0.76 to 1.07 for pfet_01v8_lvt. With 100 instances σ(VT) carries a sampling error of about 7%. pfet_01v8_lvt lies lower on average, at 0.89 against 0.98 to 1.00 for the other three, a bias beyond the sampling error of its 42 bins that this study leaves unexplained.

#### nfet_01v8

The kit's slope is 3.356 mV·um.

| L, um | W 0.42 um | W 0.55 um | W 1 um | W 3 um | W 5 um | W 7 um |
|---|---|---|---|---|---|---|
| 0.15 | 15.78 / 13.92 | 11.92 / 11.27 | 7.34 / 7.91 | 6.22 / 5.60 | 5.33 / 5.18 | 4.38 / 5.01 |
| 0.18 | 11.37 / 12.18 | 10.00 / 9.98 | 6.57 / 7.17 | 4.66 / 5.22 | 5.28 / 4.87 | 4.48 / 4.72 |
| 0.25 | 10.53 / 9.94 | 7.44 / 8.31 | 5.74 / 6.20 | 4.56 / 4.71 | 3.83 / 4.43 | 4.81 / 4.32 |
| 0.5 | 7.15 / 7.37 | 6.47 / 6.38 | 5.48 / 5.05 | 3.55 / 4.08 | 4.17 / 3.89 | 3.60 / 3.81 |
| 1 | 5.58 / 6.21 | 5.68 / 5.50 | 4.50 / 4.52 | 3.83 / 3.77 | 3.64 / 3.63 | 3.72 / 3.57 |
| 2 | 5.75 / 5.67 | 4.51 / 5.09 | 3.66 / 4.27 | 3.70 / 3.63 | 2.99 / 3.50 | 3.57 / 3.45 |
| 4 | 5.67 / 5.41 | 4.48 / 4.89 | 3.95 / 4.15 | 3.67 / 3.55 | 3.50 / 3.44 | 3.03 / 3.39 |
| 8 | 5.26 / 5.28 | 4.96 / 4.79 | 4.14 / 4.08 | 3.52 / 3.52 | 3.00 / 3.40 | 3.45 / 3.36 |

#### nfet_01v8_lvt

The kit's slope is 5.456 mV·um.

| L, um | W 0.42 um | W 1 um | W 3 um | W 5 um | W 7 um |
|---|---|---|---|---|---|
| 0.15 | 5.61 / 5.46 | 5.65 / 5.46 | 4.98 / 5.46 | 5.82 / 5.46 | 5.77 / 5.46 |
| 0.18 | 5.28 / 5.46 | 4.97 / 5.46 | 5.37 / 5.46 | 6.19 / 5.46 | 5.47 / 5.46 |
| 0.25 | 5.87 / 5.46 | 5.48 / 5.46 | 4.86 / 5.46 | 5.29 / 5.46 | 5.64 / 5.46 |
| 0.5 | 5.91 / 5.46 | 5.42 / 5.46 | 5.37 / 5.46 | 5.46 / 5.46 | 5.72 / 5.46 |
| 1 | 5.48 / 5.46 | 6.51 / 5.46 | 5.82 / 5.46 | 5.35 / 5.46 | 5.63 / 5.46 |
| 2 | 5.55 / 5.46 | 5.26 / 5.46 | 5.58 / 5.46 | 5.66 / 5.46 | 5.31 / 5.46 |
| 4 | 4.95 / 5.46 | 5.30 / 5.46 | 5.28 / 5.46 | 5.24 / 5.46 | 5.20 / 5.46 |
| 8 | 5.28 / 5.46 | 5.96 / 5.46 | 5.04 / 5.46 | 4.96 / 5.46 | 4.93 / 5.46 |

#### pfet_01v8

The kit's slope is 5.856 mV·um.

| L, um | W 0.42 um | W 0.55 um | W 1 um | W 3 um | W 5 um | W 7 um |
|---|---|---|---|---|---|---|
| 0.15 | 5.60 / 5.86 | 5.65 / 5.86 | 5.52 / 5.86 | 5.20 / 5.86 | 5.17 / 5.86 | 5.78 / 5.86 |
| 0.18 | 5.07 / 5.86 | 6.14 / 5.86 | 5.97 / 5.86 | 5.58 / 5.86 | 5.41 / 5.86 | 5.41 / 5.86 |
| 0.25 | 5.68 / 5.86 | 5.71 / 5.86 | 5.70 / 5.86 | 5.33 / 5.86 | 5.20 / 5.86 | 5.97 / 5.86 |
| 0.5 | 5.77 / 5.86 | 5.46 / 5.86 | 6.34 / 5.86 | 5.41 / 5.86 | 5.68 / 5.86 | 5.89 / 5.86 |
| 1 | 5.45 / 5.86 | 5.55 / 5.86 | 6.15 / 5.86 | 6.63 / 5.86 | 5.88 / 5.86 | 6.20 / 5.86 |
| 2 | 5.96 / 5.86 | 5.86 / 5.86 | 5.77 / 5.86 | 6.31 / 5.86 | 6.00 / 5.86 | 6.51 / 5.86 |
| 4 | 6.27 / 5.86 | 5.72 / 5.86 | 5.97 / 5.86 | 5.97 / 5.86 | 5.94 / 5.86 | 5.76 / 5.86 |
| 8 | 5.80 / 5.86 | 5.66 / 5.86 | 5.49 / 5.86 | 6.39 / 5.86 | 6.10 / 5.86 | 5.53 / 5.86 |

#### pfet_01v8_lvt

The kit's slope is 10.89 mV·um.

| L, um | W 0.42 um | W 0.55 um | W 1 um | W 3 um | W 5 um | W 7 um |
|---|---|---|---|---|---|---|
| 0.35 | 9.52 / 10.89 | 9.44 / 10.89 | 10.14 / 10.89 | 9.33 / 10.89 | 8.73 / 10.89 | 10.01 / 10.89 |
| 0.5 | 11.62 / 10.89 | 10.53 / 10.89 | 9.63 / 10.89 | 9.44 / 10.89 | 10.59 / 10.89 | 9.23 / 10.89 |
| 1 | 10.50 / 10.89 | 10.80 / 10.89 | 9.01 / 10.89 | 9.70 / 10.89 | 8.27 / 10.89 | 10.11 / 10.89 |
| 1.5 | 10.42 / 10.89 | 10.16 / 10.89 | 9.75 / 10.89 | 10.13 / 10.89 | 10.32 / 10.89 | 9.51 / 10.89 |
| 2 | 9.87 / 10.89 | 8.88 / 10.89 | 9.26 / 10.89 | 9.23 / 10.89 | 8.43 / 10.89 | 9.78 / 10.89 |
| 4 | 10.86 / 10.89 | 8.40 / 10.89 | 9.41 / 10.89 | 10.44 / 10.89 | 8.43 / 10.89 | 10.49 / 10.89 |
| 8 | 9.88 / 10.89 | 9.35 / 10.89 | 9.17 / 10.89 | 10.47 / 10.89 | 9.73 / 10.89 | 9.94 / 10.89 |

### Prediction

`stile-sizer mismatch --kit sky130 --sizes FILE` draws 10,000 sets of VT shifts for the nine devices with seed 5, each from the σ(VT) of its device's bin, and solves the hold of each set with the tables of each corner, by default every corner of the tables, or of those named by `--corner`. Each draw starts Newton from the nominal held root, and a draw that does not converge there, or reaches an unstable root, is settled from the written start as the hold solve does. A draw that shifts a VT by more than the tables' 0.3 V of gate room would be set aside and counted at the low end, and none was. The worst of 40 samples has the median 1 - 0.5^(1/40), the 1.72% quantile of one sample, so that quantile of the 10,000 solved levels is the prediction. The chance that the worst of 40 lies more than 40 mV from it is computed from the same 10,000 levels and printed with the result.

At each corner the predicted median worst of 40 of each state is held to the least level of the locked row hold0_qb_mismatch, 0.65 of VDD, and the command fails where one lies under it. The chance that the worst of 40 lies under that level is printed beside it, from the share of the 10,000 levels under it. The rows of the committed cell below are from `make sizing` in the `.ci/run` of commit 3eb430f, as fractions of VDD. The other corners predict 0.9964 or more for both states.

| corner | hold '0', median worst of 40 | chance under 0.65 of VDD | hold '1', median worst of 40 | chance under 0.65 of VDD |
|---|---|---|---|---|
| sf | 0.9194 | 0.092 | 0.9135 | 0.039 |
| sf_hot | 0.9797 | 0.004 | 0.9816 | 0.004 |

At sf the committed cell is predicted to keep both states in 40 samples with a chance of about 0.87, since one draw in about 420 lets M4 pull QB under the limit. In the same run the 40 transistor samples of hold0_qb_mismatch at sf, on the extracted cell with the kit's mismatch, gave a worst QB of 0.928 of VDD, against the predicted median worst of 0.919. The cell before it, trial 319, predicted 0.3065 there for hold '0', with a chance of 0.97 that the worst of 40 lies under the limit. The planted fault old_sizes puts its sizes back, and `signoff run` runs `stile-sizer mismatch --corner sf` on it, which must fail.

The gate room of the tables was widened from 0.2 to 0.3 V for this, since 5 σ of nfet_01v8 at 0.42 by 0.15 um is 277 mV by the kit's whole term. In the `.ci/run` of commit 59ea412, on the wider tables, `stile-sizer size --check` wrote a file equal to the committed sizes. Each run of `stile-sizer mismatch` there, with its 20,000 solves, the transistor deck and the repeat of the 80 samples, took 48 s on one core.

### Acceptance

The prediction is held against a transistor-level Monte Carlo at tt with seed 3. One deck holds 40 cells writing '0' and 40 writing '1', each written and held for 10 s as the hold bench does and run again from the high node at 0.65 of VDD, with bitlines high. It prints the delvto of every device of every cell, and a nominal run prints the same without mismatch. The difference is the device's VT shift, taken with the opposite sign for a p-channel device, because delvto adds to the signed vth0. The solver then repeats every sample from its own shifts, so the largest paired difference measures the model's error apart from sampling. The acceptance is judged on hold '0'. A sample whose two runs do not agree, as the hold bench requires, fails it, and so do 40 samples that span no more than 80 mV, as undecided. Otherwise the transistor worst QB of 40 must lie within 40 mV of the predicted median worst. Hold '1' is judged the same way and printed beside it.

The acceptance runs on `tests/cases/qsram9t_mismatch.sizes.json`. In hold '0' QB follows VV, which is set by the off current of M9 into VV against that of M3 out of VV into Q, so QB moves by about 4 V for each volt of VT shift on M3 or M9. These sensitivities and the spreads of the candidate cases were found by solves outside CI, with each shift at 10 mV and with 2,000 draws of `stile-sizer mismatch`'s sampler. With every device at its minimum and M9 at 0.42 by 4 um, as in the ratio-held case of verification, σ(QB) was 118 mV. The case widens M3 and M6 to 3 by 0.15 um (σ(VT) 7.7 mV) and sets M9 at 1 by 1 um (9.0 mV), which leaves QB at 0.967 V with σ(QB) of 31 mV in the 10,000 draws of the table below. The other devices stay at 0.42 by 0.15 um.

The rows of the committed cell are from `make sizing` in the `.ci/run` of commit ef3de40, at tt, and those of the ratio case from the `.ci/run` of commit 5129342, which printed them exactly as the `.ci/run` of commit 59ea412 had. Levels are in V at 1.2 V.

| cell | state | predicted σ, mV | predicted median worst of 40 | transistor worst of 40 | solver worst on the transistor shifts | span, mV | largest paired difference, mV | chance of a sampling failure | result |
|---|---|---|---|---|---|---|---|---|---|
| qsram9t, committed | '0', QB | 0.21 | 1.1991 | 1.1993 | 1.1993 | 0.7 | 0.04 | 0 | printed, undecided by the span |
| qsram9t, committed | '1', Q | 0.02 | 1.1999 | 1.1999 | 1.1999 | 0.07 | 0.00 | 0 | printed, undecided by the span |
| ratio case | '0', QB | 31.33 | 0.9000 | 0.9034 | 0.9000 | 150.5 | 4.55 | 0.016 | passed, 3.4 mV apart |
| ratio case | '1', Q | 31.19 | 0.9009 | 0.8965 | 0.8931 | 149.4 | 4.29 | 0.028 | printed, 4.4 mV apart |

The ratio case passes on hold '0' with its transistor worst 3.4 mV from the prediction, and its hold '1' lies 4.4 mV from its own. At tt the sized cell holds both levels at the rail, so its 40 samples span 0.7 mV and 0.07 mV and its acceptance would be undecided. It is printed, not judged. The paired differences stay under 5 mV, which shows the error of the model to be small against the sampling spread that the 40 mV window allows for.

The shift given to the solver is delvto itself. `test_delvto_shift_is_the_constant_current_shift_of_either_channel` in `tests/test_mismatch.py` holds the shift in gate voltage at 100 nA per square within 10% of it for nfet_01v8 and pfet_01v8 at 0.42 by 0.15 um. In a run of the same deck outside CI, with four instances of each and seed 4, the ratio was 1.02 for nfet_01v8 and 0.93 for pfet_01v8, at 100, 10 and 1 nA per square alike.

The planted fault min_for_max takes the highest of the 40 levels as the worst. `signoff run` applies it to a copy and runs `make mismatch`, the acceptance of the ratio case, which must then fail. In the same `.ci/run` it failed, with the transistor worst QB of the faulted copy at 1.0539 V, 154 mV from the prediction.

## Sense amplifier

### Input pair

The pair was sized by calculation from the kit's mismatch term, not by the optimiser. Its offset budget is |mean| + 3σ at most 18 mV over 40 samples at tt. Each input device is four fingers of nfet_01v8_lvt at 2.2 by 0.64 um. The kit's term gives 4.60 mV for one finger, so the pair alone gives σ = √2 · 4.60 / √4 = 3.25 mV, which is the hand figure that `test_offset_sigma_against_a_hand_calculation` holds the schematic's 16-sample sigma to. The fingers are as wide as the ring allows within the pitch of qsram9t, and 0.64 um is the longest gate that keeps the finger pitch at two routing rows.

The latch's pull-downs M4 and M5 add to the pair's share. A 10 mV source in series with the gate of one device moved the nominal offset of the schematic at tt by 10.3 mV for M1, 4.0 mV for M4, 0.35 mV for M6 and M8 and less for the others, in runs of the offset bench on edited copies of the schematic that are not committed. With the kit's 6.30 mV for M4 at 3 by 0.25 um, the latch adds √2 · 0.40 · 6.30 = 3.56 mV, and the two together give 4.8 mV. The 40 extracted samples of sense_offset gave 4.80 mV in the `.ci/run` of commit 77bf57d, and 4.12 mV in that of commit 97a4425, whose latch is mirrored and whose bench loads RBL with the column's cells.

nfet_01v8 has the smaller term at this size, 3.45 mV for one finger. An earlier version with an nfet_01v8 pair of the same size gave σ = 3.37 mV over 40 extracted samples at tt. At ss and 0.8 V the kick of that pair brought its inputs down to about 0.5 V in the schematic's nominal waveform, where an nfet_01v8 pair conducts little, and 16 of its 40 samples there were undecided 40 ns after SAE. That version also had 0.42 um buffers, which were later found to fail on their own, so the share of each cause in those 16 samples was not separated. The low-threshold pair was kept for its larger current at that corner, at a cost of about 1.4 mV of sigma at tt.

### Symmetry of the wiring

On commit 690399f the router wired the latch's nets one after another, so the two halves of the latch were not mirror images, and the width of M21 had been set to cancel the result at tt. `stile-sizer reference-line` of this change, run on a copy of that commit's extraction, gives 12.08 fF on DRBL against 15.00 fF on DREF at tt, a ratio of 0.805, with LRBL over LREF at 0.961 and OUTB over OUT at 1.128. The nominal offset of each corner is given below before and after, the first from runs of the offset bench of this change, whose RBL carries the other 15 extracted cells, at a largest step of 50 ps on a copy of that commit's extraction, and the second from `make reference-line` in the `.ci/run` of commit 97a4425. Two corners lay beyond ±3 mV before.

| corner | nominal offset, commit 690399f, mV | nominal offset, commit 97a4425, mV |
|---|---|---|
| tt | -1.68 | 0.54 |
| ss | -0.71 | 0.72 |
| ff | -4.17 | -0.18 |
| sf | -4.96 | 0.24 |
| fs | 0.01 | 0.78 |
| ff_hot | -1.03 | -0.35 |

The generator now draws the REF half of the latch, its reset devices and its buffers, and mirrors them about the cell's middle grid line into the RBL half. The router routes each net of the REF half within that half and draws the image of the route as its partner, and routes VDD, VSS, TAIL and SAE together with their own images. Each latch node crosses the middle once to the gates of the other half, the one piece of the latch's wiring that is not mirrored. The pair keeps its one-column stack, now centred on the middle line, and its drains are joined by met2 trunks that are images of each other and span the same rows, so that DREF's is padded to the length of DRBL's. The dummy gates are contacted at both ends.

Two causes of offset outside the latch were found on the way, on states of the design that were not committed.

| state | nominal offset at tt, floating inputs | with RBL and REF held by sources |
|---|---|---|
| the schematic | | 0.003 mV |
| latch mirrored, M20 and M21 in the latch's rows | -33.72 mV, -39.59 to -28.35 mV over the corners | 31.39 mV |
| the same with every extracted resistor at 0.01 ohm | | 0.64 mV |
| the same with REF's coupling to every net but VSS moved to VSS | -23.23 mV | |
| REF's load and precharge above the pair, fed down a trunk that is the image of RBL's | 26.21 mV, REF 10.6% under RBL | 0.08 mV |

The offset with held inputs was found by bisecting REF's level with SAE clocked once, and the floating offset by the offset bench. With M20 and M21 in the latch's rows, REF ran about 30 um up to the pair past SAE's wiring and the latch's, and put 359 ohm of li1 between its load and the pair's gates, against 1.7 ohm between RBL's port and its gates. Shorting the resistors of any one other net left the held offset between 27 and 37 mV. The kick's current through that resistance and REF's 1.05 fF to SAE both enter the offset. REF's load and precharge were therefore moved above the pair, and REF reaches the gates down a met2 trunk on the column of M2's gate contacts whose image carries RBL down from its port.

### Reference line

REF is loaded as the column's RBL is, by the same two kinds of capacitance. One extracted cell of trial 379 adds 1.037 fF to RBL at tt, the wiring to other nets and the junction and overlap of its read device M8, which is off while RWL is low. REF's load is M21, six fingers of nfet_01v8 at M8's length of 0.15 um whose gates and sources lie on VSS and whose shared drains lie on REF, so that each finger is an off device of the cell's read kind, and a comb of met1 and met2 fingers laid alternately on REF and VSS over 4.6 um of the cell's height. The comb's capacitance does not move over the corners, as the column's wiring does not, and the kit scales the junctions of M21 with those of the cells.

The width of M21 was set by the capacitance match, in runs of `stile-sizer reference-line` on states that were not committed, and the committed width's row is from `make reference-line` in the `.ci/run` of commit 3eb430f. The first two rows are of the cell of trial 319, whose M8 was 0.42 by 0.18 um, with M21 at 0.18 um. With trial 379 M8 is 0.55 by 0.15 um, and the width of 10.8 um at 0.18 um left REF at 0.942 of RBL at tt and the nominal offsets between 11.65 and 12.84 mV in the `.ci/run` of commit dd2ad75.

| M21, total width and length | cell | REF / RBL at tt | REF / RBL over the six corners | nominal offset at tt | over the six corners |
|---|---|---|---|---|---|
| 5.04 by 0.18 um | trial 319 | 0.894 | 0.885 at fs to 0.909 at ff_hot | 26.21 mV | 24.88 to 27.73 mV |
| 19.2 by 0.18 um | trial 319 | 1.163 | 1.150 at sf to 1.178 at fs | -36.87 mV | -40.52 to -35.35 mV |
| 10.8 by 0.18 um | trial 379 | 0.942 | 0.939 at fs to 0.953 at ff_hot | 12.14 mV | 11.65 to 12.84 mV |
| 13.8 by 0.15 um | trial 379 | 1.012 | 1.011 at ss to 1.014 at ff_hot | -4.89 mV | -6.53 to -3.97 mV |
| 13.2 by 0.15 um | trial 379 | 1.003 | 1.001 at ss to 1.006 at ff_hot | -2.69 mV | -4.16 to -1.78 mV |
| 12.6 by 0.15 um, committed | trial 379 | 0.993 | 0.991 to 0.997 | -0.42 mV | -1.69 to 0.40 mV |

The nominal offset moves about 2.3 mV for each percent of REF against RBL, so 13.2 um, which matched the capacitance within 0.6% at every corner, still left the nominal offset past ±3 mV at ff, sf and ff_hot. The committed 12.6 um puts REF about 0.7% under RBL, and every nominal offset within ±1.7 mV.
