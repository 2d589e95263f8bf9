# Review table

Each finding of the design review of the architecture is listed with the test or sign-off run that covers it, or with the part that is not built yet. A second table lists the cases of the second review of the plan.

## Design review

| id | finding | covered by |
|---|---|---|
| R1 | M9 gated by QB cannot catch the planted M4 fault | M9 is gated by WWLB in `cells/sky130/qsram9t.spice.j2` and in the layout generator. The faults `m4_lvt_layout` (lvs) and `m4_lvt` (spec:hold0_qb) run in every `signoff run`, and both are caught. With M4 as nfet_01v8_lvt the hand-sized cell holds QB at only 0.539 of VDD at sf. The study of the four forms of M9 is not built. |
| R2 | default gmin and abstol are as large as the leakage | `[spice] options` in `signoff/qsram.toml` is the one place where both floors are set, and `stile_sizer/spice.py` reads it. `tests/test_floors.py` lowers both by 1000 and holds the hold-'0' QB within 1 mV and each leakage within 1% at tt. The table point of this test comes with the device tables, which are not built. |
| R3 | quasi-static nodes need milliseconds to seconds to settle | `benches/hold.sp`, `benches/hold_one.sp` and `benches/leak.sp` run to 10 s with a breakpoint at every tenth of each decade, and `stile_sizer/benches.py` fails the run when a held node moves by 1 mV or more over the last decade. `tests/test_benches.py` covers the check. |
| R4 | reads right after a write see a lower level | not built: the access, column and pattern benches |
| R5 | write margin and read current from subthreshold tables | not built: device tables, fit and optimiser |
| R6 | a Q-to-QB short in the schematic only is never simulated | the faults `q_qb_short_layout` (lvs) and `q_qb_short` (spec:hold0_qb, template and generator together), both caught. With the short the cell holds QB at 0.108 to 0.541 of VDD. The hold bench probes only QB and VV, so that it still runs when Q and QB are one net, and the hold-'1' levels come from the separate bench `hold_one`. |
| R7 | the mismatch acceptance compares two independent extremes | not built: `stile-sizer mismatch`. The row hold0_qb_mismatch runs 40 transistor samples in every `signoff run`. |
| R8 | the min-for-max planted bug can pass on samples that barely spread | not built: the mismatch acceptance and its planted bug |
| R9 | the budget was in 8-core minutes | `docs/budget.md` records single-core minutes of each CI stage with the run that measured them |
| R10 | the 8x8 pattern on the extracted array | not built: qsram8x8 and the pattern bench |
| R11 | SG13G2 mismatch section names, and the column's worst case | the section names are read in `stile_sizer/kits.py` and tested in `tests/test_kits.py`. The column's worst case is not built. |

## Second review of the plan

Cases 1 and 2 were run on the extracted hand-sized cell in every corner. The other cases concern parts that are not built.

| case | finding | state |
|---|---|---|
| 1 | nothing required a stored '1' to survive | The project's rows hold1_q and hold1_q_mismatch hold the settled hold-'1' Q to at least 0.65 of VDD at every corner and over 40 samples. The leak bench withholds its figures when any cell no longer holds the state written to it. The optimiser, which must also hold this bound, is not built. |
| 2 | writes to other rows leave the high node's write bitline at VSS | The hold and hold_one benches also hold each state with the high node's write bitline at VSS after the write, in the rows hold0_qb_bitline_low and hold1_q_bitline_low. The write driver of qsram8x8 must hold WBL and WBLB at VDD whenever WE is low. It is not built. |
| 3 | VREF and the RWL-to-SAE delay were left to each bench | not built. The offset, column and pattern benches must use one VREF, given as a fraction of VDD, and one RWL-to-SAE delay for each supply, at every corner. |
| 4 | the read margin counted the whole difference between a read '1' and a read '0' | not built. The column bench must print the smaller of RBL minus VREF for a read '1' and VREF minus RBL for a read '0', with the same worst-case leakers. |
| 5 | sizes and the form of M9 were chosen partly to catch planted faults | not built. The optimiser takes no constraint from planted device swaps, and the form study does not count caught faults. A fault that a design cannot catch stays listed in `signoff/pending`. |
