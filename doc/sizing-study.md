# Sizing study

## Fit report

The tables below were printed by `stile-sizer fit` in `make sizing`, run by `.ci/run` in a fresh clone of commit 8606d56. Each row gives the worst error, in decades, of the subthreshold law against the channel current of the table, over all tabled sizes of one device at one corner, with the size and the point where it occurs. The bound is 1 decade.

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

`stile-sizer tables --kit KIT` sweeps every device that the cells use, at every size the sizer may choose, at the six corners of the locked limits. On SKY130 these sizes are the model bins of the kit, each drawn at its least W and L, so that nfet_01v8 and pfet_01v8 have 48 sizes, nfet_01v8_lvt 40 and pfet_01v8_lvt 42. The SG13G2 models are not binned, so their valid range is tabled at W of 0.15, 0.3, 0.5, 1 and 3 um and L of 0.13, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um.

| axis | range | step |
|---|---|---|
| Vgs | -(VDD + 0.1 V) to VDD + 0.1 V | 10 mV from -0.2 to 0.2 V, 50 mV beyond |
| Vds | 0 to VDD + 0.1 V | 5 mV at first, rising to 100 mV from 0.4 V |
| Vsb | 0 to VDD | 0, 0.1, 0.2, 0.4, 0.6 and 0.9 V, then VDD |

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

## Device query

`stile_sizer.devices.current` gives the drain, gate or source current of a tabled size at a corner and at any Vgs, Vds and Vsb inside the table, and raises outside it. The channel current is the fitted law times a correction interpolated linearly from the logarithm of the table's ratio to the law. Where the table lies under its floor the correction is zero, so the law carries the current there. Above threshold the correction carries the table's own values, so on-state currents come from the table and never from the law. The junction, gate and GIDL parts of each terminal are interpolated from the table.

| check | figure | run |
|---|---|---|
| a subthreshold point off the full grid, nfet_01v8 0.42 by 0.15 um at tt, Vgs 0.055 V, Vds 0.65 V, Vsb 0.3 V | 0.14% above an operating point in its own deck | the operating-point decks of `test_the_full_table_agrees_with_a_second_simulation_off_its_grid`, run separately against the full table of `make sizing` |
| an on-state point off the full grid, same device, Vgs 0.975 V, Vds 0.45 V, Vsb 0.3 V | 0.82% below the operating point | the same run |
| the same two kinds of point off the coarse grid of the tiny table | 1.06% below in subthreshold, 2.2% below in strong inversion | the same decks against the tiny table, run while the grids were chosen |

The tests hold both points of the full grid to 2%.
