# Tiny device tables

The tables and fits under `sky130/` were written by `stile-sizer tables --kit sky130 --tiny` and
`stile-sizer fit --kit sky130 --tables tests/cases/tables`, and are committed unchanged. They hold the sizes of
qsram9t, sram8t and the ratio-held case `tests/cases/qsram9t_ratio_held.sizes.json` at the six corners of the
limits and the sizer's own corner sf_hot, on a coarse grid that spans the same voltages as the full tables. The
first command also writes the terminal capacitances of those sizes at the cycle's corner and supply
(`PROCESS_TEMP_VDDV.caps.json`). Rerun both commands after a change to the deck, the fit or the committed sizes.
