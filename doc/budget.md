# Budget

CI must end within 60 minutes on a machine that may have only 2 cores. Each stage runs its simulations in parallel, pytest through pytest-xdist with one worker per core, and every ngspice run has one thread and a run folder of its own. The budget is 88 core-minutes in all, in the lines of the last section.

## Measurement

The figures below come from `.ci/run` on commit 3d1c87a, in a fresh clone with an empty HOME. Core-minutes are the user and system time of a stage and everything it started. Wall minutes are its elapsed time. The machine has 8 cores. The same script was run a second time on the same commit under `taskset -c 0,1`, which leaves it 2 cores, so that `nproc` and the number of pytest workers were 2.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| system packages (apt) | 0.06 | 0.06 | 0.05 | 0.05 |
| Python environment (pip) | 0.37 | 0.38 | 0.37 | 0.38 |
| pytest | 0.79 | 0.21 | 0.64 | 0.48 |
| netlists and layouts | 0.01 | 0.01 | 0.01 | 0.01 |
| `signoff run signoff/qsram.toml`, whole | 1.44 | 0.27 | 1.43 | 0.82 |
| whole script | 2.67 | 0.94 | 2.49 | 1.74 |

## Device tables and fits

`make sizing` runs the tables and fits of both kits as four stages. The figures below come from `.ci/run` on commit 8606d56, in a fresh clone with an empty HOME, where no table could be reused, once with the machine's 8 cores and once under `taskset -c 0,1`. Core-minutes are the user and system time of a stage and everything it started.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| `stile-sizer tables --kit sky130`, 24 decks | 5.84 | 0.85 | 5.22 | 2.64 |
| `stile-sizer fit --kit sky130`, 1068 fits | 0.43 | 0.07 | 0.34 | 0.18 |
| `stile-sizer tables --kit ihp-sg13g2`, 12 decks | 2.22 | 0.45 | 1.69 | 0.86 |
| `stile-sizer fit --kit ihp-sg13g2`, 480 fits | 0.24 | 0.05 | 0.13 | 0.07 |
| pytest, with the tiny tables and one full table of nfet_01v8 at tt | 1.39 | 0.36 | 1.15 | 0.99 |
| whole script | 12.91 | 2.76 | 10.39 | 6.03 |

On 8 cores the ngspice runs alone took 5.43 core-minutes for SKY130 and 1.98 for SG13G2, as counted by `stile-sizer tables` itself.

## Solver and verification

`make sizing` also solves the hold states of the committed cell and verifies both cases against ngspice. The figures below come from `.ci/run` on commit 82f2310, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`. Every table was rebuilt in both runs.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| `stile-sizer tables --kit sky130` | 4.34 | 0.60 | 4.26 | 2.15 |
| `stile-sizer fit --kit sky130` | 0.31 | 0.05 | 0.24 | 0.13 |
| `stile-sizer tables --kit ihp-sg13g2` | 1.65 | 0.34 | 1.61 | 0.82 |
| `stile-sizer fit --kit ihp-sg13g2` | 0.18 | 0.03 | 0.13 | 0.07 |
| `stile-sizer solve --kit sky130`, both cells at six corners | 0.11 | 0.09 | 0.10 | 0.10 |
| `stile-sizer verify`, committed qsram9t, six decks | 0.63 | 0.21 | 0.57 | 0.32 |
| `stile-sizer verify`, ratio-held case, six decks | 0.60 | 0.20 | 0.56 | 0.31 |
| pytest, 176 tests | 1.46 | 0.52 | 1.30 | 0.69 |
| `signoff run signoff/qsram.toml`, whole | 1.38 | 0.31 | 1.44 | 0.85 |
| whole script | 11.05 | 2.71 | 10.60 | 5.85 |

## Optimiser and the write and read figures

`make sizing` also sizes qsram9t again with `stile-sizer size --check`, builds the seventh corner sf_hot and the capacitances of the write transient, and verifies the write and read figures at 0.8 V. The figures below come from `.ci/run` on commit 0055a08, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`. Every table was rebuilt in both runs.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| system packages (apt) | 0.05 | 0.06 | 0.04 | 0.04 |
| Python environment (pip) | 0.44 | 0.45 | 0.32 | 0.34 |
| pytest, 318 tests | 2.82 | 0.64 | 2.42 | 1.28 |
| `stile-sizer tables --kit sky130`, 28 decks and the capacitances | 6.19 | 1.00 | 6.75 | 3.49 |
| `stile-sizer fit --kit sky130` | 0.50 | 0.08 | 0.38 | 0.20 |
| `stile-sizer tables --kit ihp-sg13g2` | 2.39 | 0.47 | 1.89 | 0.98 |
| `stile-sizer fit --kit ihp-sg13g2` | 0.26 | 0.05 | 0.14 | 0.08 |
| `stile-sizer size --kit sky130 --check`, 150 trials | 10.63 | 10.61 | 9.86 | 9.86 |
| `stile-sizer solve --kit sky130`, both cells at seven corners | 0.20 | 0.18 | 0.24 | 0.24 |
| `stile-sizer verify`, sized qsram9t, seven decks and the write and read decks | 1.46 | 0.71 | 1.53 | 1.01 |
| `stile-sizer verify`, ratio-held case | 1.41 | 0.64 | 1.09 | 0.71 |
| netlists and layouts | 0.09 | 0.04 | 0.05 | 0.04 |
| `signoff run signoff/qsram.toml`, whole | 2.47 | 0.57 | 2.02 | 1.19 |
| whole script | 28.43 | 15.49 | 26.38 | 19.47 |

The optimiser runs its trials one after another, as its single worker requires, so its wall time does not shrink with cores. It takes 10.6 core-minutes, 4.2 s a trial.

## Mismatch

`make sizing` also measures the Pelgrom coefficients, predicts the worst held levels of 40 for the committed cell beside its transistor Monte Carlo, and runs `make mismatch`, the acceptance of the ratio case. `signoff run` runs `make mismatch` twice more, on a clean copy and on the copy with the fault min_for_max. The figures below come from `.ci/run` on commit 59ea412, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`. Every table and the coefficients were rebuilt in both runs.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| system packages (apt) | 0.05 | 0.05 | 0.04 | 0.04 |
| Python environment (pip) | 0.49 | 0.51 | 0.34 | 0.35 |
| pytest, 371 tests | 3.86 | 0.86 | 2.54 | 1.30 |
| `stile-sizer tables --kit sky130`, 28 decks and the capacitances | 8.67 | 1.41 | 5.99 | 3.03 |
| `stile-sizer fit --kit sky130` | 0.52 | 0.09 | 0.33 | 0.17 |
| `stile-sizer tables --kit ihp-sg13g2` | 2.91 | 0.61 | 1.91 | 1.02 |
| `stile-sizer fit --kit ihp-sg13g2` | 0.24 | 0.05 | 0.13 | 0.07 |
| `stile-sizer size --kit sky130 --check`, 150 trials | 10.88 | 10.86 | 9.88 | 9.88 |
| `stile-sizer solve --kit sky130` | 0.18 | 0.16 | 0.14 | 0.14 |
| `stile-sizer verify`, sized qsram9t | 1.50 | 0.74 | 0.89 | 0.62 |
| `stile-sizer verify`, ratio-held case | 1.38 | 0.59 | 0.95 | 0.63 |
| `stile-sizer pelgrom --kit sky130`, four decks of 178 bins | 3.07 | 0.99 | 2.65 | 1.34 |
| `stile-sizer mismatch --kit sky130`, sized qsram9t | 0.82 | 0.80 | 0.91 | 0.91 |
| `make mismatch`, the ratio case | 0.82 | 0.80 | 0.78 | 0.78 |
| netlists and layouts | 0.09 | 0.04 | 0.04 | 0.03 |
| `signoff run signoff/qsram.toml`, whole, five faults | 3.79 | 1.83 | 3.15 | 2.35 |
| whole script | 39.27 | 20.37 | 30.69 | 22.68 |

The prediction and the transistor run of `stile-sizer mismatch` each take one core, so their wall time does not shrink with cores.

## Sense amplifier

The sense amplifier adds tests to pytest, the stage `make reference-line`, `stile-sizer check-layout`, and to sign-off its four views, the 80 runs of the offset bench and three planted faults. The figures below come from `.ci/run` on commit 77bf57d, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| pytest, 466 tests | 6.91 | 1.00 | 7.12 | 3.63 |
| the stages of `make sizing`, unchanged | 27.40 | 16.07 | 27.54 | 20.33 |
| `make reference-line`: netlists, layouts, `signoff extract` of qsram9t and sense_amp, and `stile-sizer reference-line` at six corners | 0.65 | 0.16 | 0.71 | 0.38 |
| `stile-sizer check-layout` | 0.04 | 0.01 | 0.02 | 0.02 |
| `signoff run signoff/qsram.toml`, whole, eight faults | 21.14 | 5.27 | 22.90 | 12.30 |
| whole script | 56.63 | 22.97 | 58.82 | 37.21 |

The offset bench alone, its 80 runs at tt and at ss and 0.8 V, took 16.32 core-minutes and 2.93 wall minutes in a `signoff sim signoff/qsram.toml offset` on the work tree of the same commit, pinned to 6 cores. A run of the extracted amplifier at tt takes 9 to 11 transients of 19.5 ns, and one at ss and 0.8 V transients of 116.5 ns, most of them the 80 ns sampling time. On 2 cores the whole script ends in 37.21 minutes, within the 60 of CI, but its 58.82 core-minutes leave about 21 of the 80 for the column, the pattern and SG13G2.

## Batched trial

A trial of the optimiser solves every corner, state and bias of the holds in one batch, and `stile-sizer size --check` runs 400 trials. The figures below come from `.ci/run` on commit 5129342, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| system packages (apt) | 0.05 | 0.05 | 0.04 | 0.05 |
| Python environment (pip) | 0.34 | 0.35 | 0.31 | 0.33 |
| pytest, 480 tests | 6.41 | 0.98 | 4.05 | 2.08 |
| `stile-sizer tables --kit sky130` | 5.89 | 0.91 | 5.94 | 3.01 |
| `stile-sizer fit --kit sky130` | 0.34 | 0.06 | 0.33 | 0.17 |
| `stile-sizer tables --kit ihp-sg13g2` | 1.82 | 0.37 | 1.79 | 0.93 |
| `stile-sizer fit --kit ihp-sg13g2` | 0.17 | 0.04 | 0.13 | 0.07 |
| `stile-sizer size --kit sky130 --check`, 400 trials | 1.06 | 1.06 | 1.07 | 1.07 |
| `stile-sizer solve --kit sky130` | 0.04 | 0.04 | 0.04 | 0.04 |
| `stile-sizer verify`, sized qsram9t | 0.85 | 0.29 | 0.78 | 0.51 |
| `stile-sizer verify`, ratio-held case | 0.84 | 0.30 | 0.80 | 0.51 |
| `stile-sizer pelgrom --kit sky130` | 2.58 | 0.80 | 2.58 | 1.33 |
| `stile-sizer mismatch --kit sky130`, sized qsram9t | 0.53 | 0.54 | 0.64 | 0.64 |
| `make mismatch`, the ratio case | 0.41 | 0.41 | 0.41 | 0.41 |
| `make reference-line` | 0.55 | 0.15 | 0.51 | 0.28 |
| `stile-sizer check-layout` | 0.01 | 0.01 | 0.01 | 0.01 |
| `signoff run signoff/qsram.toml`, whole, eight faults | 17.45 | 4.19 | 16.61 | 9.11 |
| whole script | 39.39 | 10.59 | 36.06 | 20.54 |

The optimiser's line fell from 10.88 core-minutes and wall minutes for 150 trials, in the `.ci/run` of commit 59ea412, to 1.06 for 400 on 8 cores and 1.07 on 2. Its trials still run one after another, so its wall time is its core time on any number of cores, within the 1.5 wall minutes that a serial stage may take. The stages of the budget's line for the optimiser checks, verify, the Pelgrom coefficients and the mismatch of both kits, which SKY130 alone fills so far, took 6.31 core-minutes on 8 cores against a line of 10. On 2 cores the whole script ended in 20.54 minutes, where that of commit 77bf57d took 37.21.

## Written level on the extracted cell

`make sizing` now extracts qsram9t before its stages, and verify writes the committed cell through the 30 ns pulse on its extracted netlist. In the `.ci/run` of commit bc343e2, on 8 cores, the extraction took 0.03 core-minutes, `stile-sizer size --check` 1.22, the sized cell's verify 1.06 and the whole signoff run, with nine faults, 18.79. The whole script took 40.32 core-minutes and 11.15 wall minutes. The optimiser's 1.22 wall minutes leave 0.28 of the 1.5 that a serial stage may take. That commit was not run on 2 cores.

## Selected tables and the offset search in fewer runs

`stile-sizer tables` and `stile-sizer pelgrom` now hold only the selected sizes, 31 on SKY130 in place of 178, and `make sizing` builds no SG13G2 table, since SG13G2 has no sizing settings, cells or cases. The offset bench closes its bracket by regula falsi and solves with KLU. The figures below come from `.ci/run` on commit 6b4813a, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| system packages (apt) | 0.05 | 0.05 | 0.04 | 0.04 |
| Python environment (pip) | 0.42 | 0.43 | 0.31 | 0.32 |
| pytest, 533 tests | 7.25 | 1.16 | 5.58 | 2.89 |
| `make extracted`: netlists, layouts and `signoff extract` of qsram9t | 0.07 | 0.06 | 0.08 | 0.08 |
| `stile-sizer tables --kit sky130`, 28 decks and the capacitances | 3.16 | 0.51 | 3.14 | 1.63 |
| `stile-sizer fit --kit sky130` | 0.07 | 0.02 | 0.06 | 0.03 |
| `stile-sizer size --kit sky130 --check`, 400 trials | 1.30 | 1.30 | 1.21 | 1.21 |
| `stile-sizer solve --kit sky130` | 0.03 | 0.03 | 0.03 | 0.03 |
| `stile-sizer verify`, sized qsram9t on its extracted netlist | 1.32 | 0.71 | 1.17 | 0.85 |
| `stile-sizer verify`, ratio-held case | 0.99 | 0.34 | 0.84 | 0.55 |
| `stile-sizer pelgrom --kit sky130`, 31 sizes | 0.44 | 0.14 | 0.46 | 0.25 |
| `stile-sizer mismatch --kit sky130`, sized qsram9t | 0.53 | 0.53 | 0.49 | 0.49 |
| `make mismatch`, the ratio case | 0.43 | 0.43 | 0.49 | 0.49 |
| `make reference-line` | 0.63 | 0.17 | 0.63 | 0.36 |
| `stile-sizer check-layout` and its views | 0.04 | 0.04 | 0.04 | 0.04 |
| `signoff run signoff/qsram.toml`, whole, nine faults | 11.62 | 2.61 | 10.84 | 5.69 |
| whole script | 28.36 | 8.53 | 25.39 | 14.95 |

The tables and fits of both kits fell from 8.07 core-minutes in the `.ci/run` of commit 9b25095 on 8 cores to 3.23 on 8 cores and 3.20 on 2, the whole sign-off run from 19.45 to 11.62 and the whole script from 43.84 core-minutes and 12.79 wall minutes to 28.36 and 8.53. About 5.7 s of each SKY130 deck is the loading of the kit's models, so the 28 decks cost much the same with 4 to 10 sizes as they did with 40 to 48. A sample of the offset bench now takes 6.2 transients on average at tt and 6.6 at ss and 0.8 V, against 10.0 and 9.8 with halving. Its 80 runs took 5.91 core-minutes and 0.86 wall minutes in a `signoff sim signoff/qsram.toml offset` with 8 workers in the clone of the 8-core run, and 6.61 and 3.37 under `taskset -c 0,1` with 2 workers, against 13.65 core-minutes for the search by halving in the same command on commit 9b25095 with 8 workers. On 2 cores the whole script ended in 14.95 minutes. The optimiser's 1.30 wall minutes on 8 cores leave 0.20 of the 1.5 that a serial stage may take. 
The `.ci/run` of commit 8587d80 on 8 cores, whose code is that of 6b4813a, shows how much the stages of one commit vary on this machine. Each stage of more than 0.3 core-minutes took between 11% less and 32% more than in the run of 6b4813a, and the whole sign-off run took 14.27 core-minutes. Install and pytest took 8.14 core-minutes, over their line of 8, and the tables and fits 3.76.

## Offset at every corner on the column's cells

The offset bench now loads RBL with the other 15 cells of the column as extracted instances, sign-off runs it with 40 samples at each of the six corners at 1.2 V and once without mismatch at each, and `make reference-line` runs it once at each corner besides measuring the latch's nets. Its largest step was raised from 50 to 200 ps. The figures below come from `.ci/run` on commit 97a4425, in a fresh clone with an empty HOME, once with the machine's 8 cores and once under `taskset -c 0,1`.

| stage | core-minutes, 8 cores | wall minutes, 8 cores | core-minutes, 2 cores | wall minutes, 2 cores |
|---|---|---|---|---|
| system packages (apt) | 0.05 | 0.05 | 0.04 | 0.04 |
| Python environment (pip) | 0.31 | 0.32 | 0.32 | 0.34 |
| pytest, 552 tests | 7.19 | 1.07 | 6.00 | 3.03 |
| `make extracted`: netlists, layouts and `signoff extract` of qsram9t | 0.06 | 0.05 | 0.07 | 0.07 |
| `stile-sizer tables --kit sky130` | 2.61 | 0.43 | 2.87 | 1.46 |
| `stile-sizer fit --kit sky130` | 0.07 | 0.02 | 0.06 | 0.03 |
| `stile-sizer size --kit sky130 --check`, 400 trials | 1.23 | 1.23 | 1.16 | 1.16 |
| `stile-sizer solve --kit sky130` | 0.03 | 0.03 | 0.02 | 0.02 |
| `stile-sizer verify`, sized qsram9t on its extracted netlist | 1.34 | 0.65 | 1.16 | 0.87 |
| `stile-sizer verify`, ratio-held case | 0.93 | 0.33 | 0.82 | 0.55 |
| `stile-sizer pelgrom --kit sky130` | 0.44 | 0.15 | 0.44 | 0.23 |
| `stile-sizer mismatch --kit sky130`, sized qsram9t | 0.48 | 0.48 | 0.48 | 0.48 |
| `make mismatch`, the ratio case | 0.38 | 0.38 | 0.41 | 0.41 |
| `make reference-line`, with six runs of the offset bench and the latch's nets | 2.10 | 0.62 | 1.99 | 1.06 |
| `stile-sizer check-layout` and its views | 0.04 | 0.04 | 0.04 | 0.04 |
| `signoff run signoff/qsram.toml`, whole, nine faults | 28.47 | 5.95 | 29.95 | 15.90 |
| whole script | 45.72 | 11.80 | 45.83 | 25.70 |

The offset rows alone, 286 runs, took 24.61 core-minutes and 4.21 wall minutes in a `signoff sim signoff/qsram.toml offset -j 6` pinned to 6 cores in the clone of the same run, against 5.91 for 80 runs on commit 6b4813a and a line of 10 for the offset at seven corners and driven and for sense_cycle. The line is over, and is listed in `signoff/pending`. On sample 1 at tt, at the 50 ps step, one run of the bench took 2.0 s with the 14.3 fF capacitor on RBL and 8.2 s with the 15 cells, in 5 and 7 transients, so a transient costs about 2.9 times as much. The 200 ps step ran a sample 1.6 times faster at tt and 3.6 times faster at ss and 0.8 V. The whole script's 45.72 core-minutes lie within the 88 of the budget. On 2 cores the whole script ended in 25.70 minutes, within the 60 of CI. On 8 cores the checks of the line for the optimiser checks, verify, the Pelgrom coefficients and mismatch, from `size --check` to `check-layout` with `make reference-line` among them, took 6.97 against its 10, and install and pytest 7.55 against 8.

## Mismatch at every corner

The sizer now solves each hold at its adverse point for every trial that holds both states, `stile-sizer mismatch` predicts the worst of 40 at all seven corners of the tables, sign-off runs the 40 samples of hold0_qb_mismatch at each of the six corners, and the fault old_sizes runs the prediction at sf once more. The figures below come from the `.ci/run` of commit 3eb430f on 8 cores, in a fresh clone with an empty HOME. Two runs of the sizer outside CI, one core each, ran beside it from `stile-sizer verify` to `make reference-line`. It was not run on 2 cores.

| stage | core-minutes | wall minutes |
|---|---|---|
| install and pytest, 568 tests | 8.45 | 1.59 |
| `stile-sizer size --kit sky130 --check`, 400 trials | 1.19 | 1.19 |
| `stile-sizer mismatch --kit sky130`, sized qsram9t at seven corners | 0.79 | 0.79 |
| `make reference-line` | 3.22 | 1.03 |
| `signoff run signoff/qsram.toml`, whole, ten faults | 34.55 | 7.00 |
| whole script | 53.72 | 13.46 |

The optimiser's 1.19 wall minutes lie within the 1.5 that a serial stage may take. The whole script's 53.72 core-minutes lie within the 88 of the budget. Install and pytest stay over their line of 8 and are listed in `signoff/pending`.

## Against the budget

The lines are those of the budget split. The stages of the `.ci/run` of commit 6b4813a are given to the lines below, and the sign-off lines were split by running `signoff run --only` one group at a time and `signoff sim signoff/qsram.toml offset` with 8 workers, in the clone of the 8-core run. The planted faults are the rest of the whole sign-off run, since a run of the faults alone repeats the clean checks that the whole run shares with them.

| line | budget, core-minutes | measured, core-minutes, 8 cores | measured, core-minutes, 2 cores | measured by |
|---|---|---|---|---|
| install and pytest | 8 | 7.72 | 5.93 | system packages, Python environment and pytest |
| tables and fits of both kits, for the bins that the sizers may choose | 6 | 3.23 | 3.20 | `stile-sizer tables` and `stile-sizer fit` of SKY130; SG13G2 has no selected size |
| optimiser checks, verify, Pelgrom coefficients and mismatch of both kits | 10 | 5.68 | 5.33 | the extraction of qsram9t, `size --check`, `solve`, both `verify`, `pelgrom`, `mismatch`, `make mismatch`, `make reference-line` and `check-layout`, less their netlists and layouts, of SKY130 alone |
| layouts and netlists | 1 | 0.10 | 0.11 | the netlists and layouts of the stages above |
| signoff: DRC, LVS and extraction of the blocks | 6 | 0.18 | | `--only drc,lvs,pex`, on the four cells built |
| signoff: hold, leak, retention and access at their corners, the 40-sample hold row | 8 | 1.70 | | `--only spec`, 7.61 core-minutes, less the offset bench; retention and access are not built |
| signoff: offset at seven corners and driven, 40 samples each, and sense_cycle | 10 | 5.91 | 6.61 | the offset bench at tt and at ss and 0.8 V, 40 samples each; the other corners, the driven case and sense_cycle are not built |
| signoff: column and pattern at their corners | 25 | | | not built |
| signoff: planted faults | 8 | 3.83 | | the whole sign-off run's 11.62 less the three lines above it |
| SG13G2 schematic rows | 6 | | | not built |
