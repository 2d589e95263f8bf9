# Budget

Every figure is in single-core minutes, the user and system time of the stage and all that it started, as printed by `.ci/run`. The figures were measured on commit e1ea8c3, in a fresh clone with an empty HOME, on a machine with 8 cores. The whole run took 94 s of wall time.

## CI stages

| stage | core-minutes |
|---|---|
| system packages (apt) | 0.06 |
| Python environment (pip) | 0.45 |
| pytest | 0.72 |
| netlists and layouts | 0.01 |
| `signoff run signoff/qsram.toml`, whole | 1.63 |
| total | 2.88 |

## Sign-off by group

The whole run was split by running `signoff run --only` on the same clone, one group at a time. A run of the faults alone repeats the clean lvs and spec checks that the whole run shares with them, so its figure is larger than its share of the whole run.

| group | core-minutes | budget |
|---|---|---|
| drc, lvs and pex of qsram9t and sram8t | 0.16 | 10 |
| spec: hold, hold_one and leak at six corners, the 40-sample rows and the 0.6 V stretch row | 1.06 | 15 |
| faults: four planted faults, run alone | 1.57 | 15 |

The other lines of the architecture's budget, tables, fit, verification, mismatch acceptance, offset, column and pattern, belong to parts that are not built.
