# Datasheet

## qsram9t

qsram9t is a 9T quasi-static RAM cell on SKY130. Its cross-coupled pair is fed from a virtual supply VV through the header M9, a pfet_01v8_lvt gated by WWLB, which is off in both hold states and on while the cell's row is written. Each stored level is therefore set by a ratio of off-currents, and the hold-'1' leakage is cut by the sizes of all nine devices. Writes use WWL with the differential pair WBL and WBLB, and reads use RWL with the single-ended RBL through M7 and M8.

### Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | supply and ground, with the cell's own n-well and substrate taps |
| WWL | input | write word line, active high |
| WWLB | input | complement of WWL, gate of M9 |
| RWL | input | read word line, active high |
| WBL, WBLB | inout | write bitlines, both at VDD whenever the column is not written |
| RBL | inout | read bitline, precharged to VDD, pulled low by a stored '0' |
| Q, QB, VV | internal | labelled in the top cell for the benches |

### Sizes

The sizes were chosen by `stile-sizer size --kit sky130`, trial 319 of 400 with seed 9, and are committed in `cells/sky130/qsram9t.sizes.json`. The sizer's written level took the wiring and diffusion capacitances of the drawn view `cells/sky130/qsram9t.drawn.json`.

| device | role | model | W (um) | L (um) |
|---|---|---|---|---|
| M1 | Q pull-down | nfet_01v8 | 0.42 | 0.18 |
| M2 | Q access | nfet_01v8 | 0.55 | 0.18 |
| M3 | Q pull-up | pfet_01v8 | 0.42 | 0.25 |
| M4 | QB pull-down | nfet_01v8 | 0.42 | 0.25 |
| M5 | QB access | nfet_01v8 | 0.42 | 0.18 |
| M6 | QB pull-up | pfet_01v8 | 0.42 | 0.25 |
| M7 | read buffer | nfet_01v8_lvt | 0.42 | 0.18 |
| M8 | read access | nfet_01v8 | 0.42 | 0.18 |
| M9 | supply header | pfet_01v8_lvt | 0.42 | 0.35 |

### Write cycle at 0.8 V

The array's write and read at 0.8 V are checked at ss and 27 °C. The write pulse below is the design value that the sizer's written-level constraint and the verification runs use.

| parameter | value |
|---|---|
| supply | 0.8 V |
| write pulse, WWL at VDD between its edges | 30 ns |
| rise and fall of WWL, WWLB and the written bitline | 0.1 ns, WWL and WWLB switching together |
| written bitline | falls with WWL, returns to VDD once WWL is low |
| written level | the written high node's level when WWL begins to fall, on the extracted cell |

### Figures

Hold levels, leakage and area are from `signoff run signoff/qsram.toml` in the `.ci/run` of commit bc343e2, on the extracted cells. The hold levels are fractions of VDD and the worst over the six corners. The write and read figures are from `stile-sizer verify` in the same run, at ss, 27 °C and 0.8 V, with ngspice on the schematic, and the written level with ngspice on the extracted cell. The predicted median worst of 40 is from `stile-sizer mismatch` in the same run, whose 40-sample transistor Monte Carlo of the schematic gave 0.9998 and 0.9999.

| figure | value | limit |
|---|---|---|
| hold-'0' QB, bitlines high / WBLB low | 0.941 / 0.937 at sf | at least 0.65 |
| hold-'1' Q, bitlines high / WBL low | 0.998 / 0.951 at sf | at least 0.65 |
| hold-'0' QB and hold-'1' Q, worst of 40 mismatch samples at tt | 0.999 / 1.000 | at least 0.65 |
| hold-'0' QB and hold-'1' Q, median worst of 40 predicted by `stile-sizer mismatch` at tt | 0.9998 / 0.9999 | none |
| hold1_ratio, hold-'1' leakage over sram8t, tt / ff_hot | 0.0123 / 0.0183 | at most 0.5, stretch 0.2 |
| hold1_ratio at sf and 85 °C | 0.164 | at most 0.5, the project's own row |
| hold1_ratio_same_size, over sram8t_same, tt / ff_hot | 0.890 / 0.999 | none |
| hold-'1' leakage at tt / ff_hot | 0.091 pA / 33.1 pA | none |
| area | 14.617 um², 1.320 of sram8t | goal at most 1.35 |
| write margin, the worse write | 0.178 V, writing '1' | the sizer's own, at least 0.1 VDD |
| read current, RBL and RWL at VDD, holding '0' | 1.10 uA | the sizer's own, at least 0.5 of sram8t's |
| written level on the extracted cell, the worse write | 0.797 V, writing '0' | the sizer's own, at least 0.9 VDD |

hold1_ratio compares the cell with the fixed minimum 8T reference, and hold1_ratio_same_size with an 8T cell that has the 9T cell's own M1 to M8. The first shows the cut of the sizes and the header together, the second the header's share alone. With the header of 0.42 by 0.35 um that the optimiser chose, the header cuts 11% of the same-size cell's leakage at tt and nothing at ff_hot, where the cell leaks 0.89 and 0.999 times as much as sram8t_same.

## sram8t

sram8t is the conventional 8T reference, the same circuit without M9, with M3 and M6 on VDD. Every device is 0.42 by 0.15 um, M7 is nfet_01v8_lvt, and the cell is drawn by the same generator under the same rules. Its area is 11.072 um². Its sizes are fixed and are never changed to move a ratio.

## sram8t_same

sram8t_same is the 8T circuit with M1 to M8 at the sizes of qsram9t, which it reads from qsram9t's sizes file, drawn by the same generator. It serves only as the reference of hold1_ratio_same_size. Its area is 12.228 um², in the run of commit bc343e2.

## sense_amp

sense_amp is the single-ended sense amplifier that sits below each column. It is a StrongARM latch clocked by SAE that compares RBL with a reference line REF. REF is precharged to VREF through M20 while PREB is low and is released with RBL, so it floats during the read as RBL does. Its load, the MOS capacitor M21 with REF's own wiring, is sized so that REF's extracted capacitance matches that of the RBL of a 16-cell column, and the charge that the input pair kicks back when SAE rises is then common to both inputs. While SAE is low, M8 to M11 hold the latch nodes and the drains of the pair at VDD. Each latch node drives two inverters, so OUT and OUTB are both high while SAE is low, and after SAE rises OUT stays high for RBL above REF, a read '1', and falls for a read '0'.

The input pair M1 and M2 is a common-centroid group of four fingers each, stacked across the cell as dummy, A, A, B, B, B, B, A, A, dummy, where A is M1 on RBL and B is M2 on REF. The two dummy gates are tied to the pair's common source, which also lies on both their sides, so they carry no current. A closed substrate tap ring encloses the group. The block is drawn to the pitch of qsram9t, 4.61 um, and is 37.72 um high. Its n-well runs 85 nm past each side, where the wells of neighbouring amplifiers merge, so signoff's area figure, taken over every layer, is 180.30 um². Every net is wired by the project's maze router on li1, met1 and met2, and RBL is brought out on met2 at the x of the cell's RBL.

### Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | VDD rail on met1 along the bottom edge, VSS rail along the top edge |
| RBL | input | read bitline of the column, on met2 at the top edge |
| VREF | input | level to which REF is precharged, on met2 at the bottom edge |
| PREB | input | precharge, active low, releases REF when high |
| SAE | input | sense enable, the latch resets while it is low |
| OUT, OUTB | output | read bit and its complement, both high while SAE is low |
| REF | internal | the reference line, labelled in the top cell |

### Read timing and reference

These design values are set once in `benches/sense.inc`, which the offset bench includes and the column and pattern benches are to include.

| parameter | 1.2 V | 0.8 V |
|---|---|---|
| VREF | 0.9 VDD, 1.08 V | 0.9 VDD, 0.72 V |
| SAE delay, RWL rising to SAE rising | 1 ns | 5 ns |
| sampling time, SAE rising to OUT and OUTB read | 5 ns | 80 ns |
| a decided read | one of OUT and OUTB above 0.9 VDD and the other below 0.1 VDD | same |

The sampling time at 0.8 V is long because at ss the latch regenerates with every device of its cross-coupled pair near threshold, and 40 ns left 3 of 40 samples undecided at a step close to the trip.

### Sizes

The sizes are committed in `cells/sky130/sense_amp.sizes.json`.

| device | role | model | W (um) | L (um) |
|---|---|---|---|---|
| M1, M2 | input pair on RBL and REF, four fingers of 2.2 um each | nfet_01v8_lvt | 8.8 | 0.64 |
| M3 | tail, two fingers | nfet_01v8 | 4 | 0.15 |
| M4, M5 | latch pull-downs | nfet_01v8_lvt | 3 | 0.25 |
| M6, M7 | latch pull-ups | pfet_01v8_lvt | 2 | 0.35 |
| M8 to M11 | reset of the latch nodes and the pair's drains | pfet_01v8 | 0.42 | 0.15 |
| M12, M16 and M13, M17 | first inverters of the output buffers | nfet_01v8 and pfet_01v8 | 1 | 0.15 |
| M14, M18 and M15, M19 | output inverters | nfet_01v8 and pfet_01v8 | 1 and 1.68 | 0.15 |
| M20 | REF's precharge from VREF | pfet_01v8 | 1 | 0.15 |
| M21 | REF's load capacitor, source, drain and body at VSS | nfet_01v8 | 1.28 | 1 |

The buffers' first inverters are 1 um wide because at 0.42 um the vth0 mismatch of nfet_01v8 left a first inverter at ss and 0.8 V unable to pull its output below half of VDD in one of 40 samples.

### Reference line

REF's capacitance is compared with that of the RBL of a 16-cell column by `make reference-line`, at VREF and at the corners of the specification, with every cell storing '0' and M8 off. The column is 16 extracted qsram9t cells, a pfet_01v8 of 1 by 0.15 um standing for the column's precharge device, and the extracted amplifier's own RBL input. The figures are from the `.ci/run` of commit bc343e2.

| corner | RBL of the column, fF | REF, fF | REF / RBL |
|---|---|---|---|
| tt | 29.48 | 28.87 | 0.979 |
| ss | 29.63 | 28.61 | 0.966 |
| ff | 29.35 | 29.20 | 0.995 |
| sf | 28.87 | 29.05 | 1.006 |
| fs | 30.05 | 28.73 | 0.956 |
| ff_hot | 30.10 | 29.96 | 0.995 |

One extracted cell adds 0.939 fF to RBL at tt, so the other 15 cells of the column are 14.09 fF, against the 14.3 fF that the offset bench puts on RBL, which was matched to the cell of trial 324.

### Offset

The offset is REF less RBL at the gates of the pair at the instant SAE rises, at the level of REF's precharge where the decision flips. RBL is precharged, discharged a little through the read stack of a qsram9t storing '0' and left static before SAE, so the kick of the pair after SAE enters the offset, and the feedthrough of the two precharge devices, which the column's margins carry, does not. The trim search brackets the flip from 32 mV either side of VREF, and widens the bracket to VREF ± VDD/2 with the upper bound clipped at VDD where the flip lies outside. It then closes the bracket to 0.5 mV by regula falsi with the Illinois step on the imbalance of the latch, LREF less LRBL. The two ends are compared at the latest instant after SAE at which neither imbalance has reached VDD/2, and only the decisions move the bracket. Each estimate is placed so that the next run can close the bracket from its other side, and is drawn towards the middle as far as is needed to close within one run more than halving would take. A positive offset means that REF must stand above RBL for the latch to read '0'.

In the `.ci/run` of commit 6b4813a a sample took 3 to 7 runs of the transient at tt, 6.2 on average, and 4 to 10 at ss and 0.8 V, 6.6 on average, where halving took 9 to 11 on commit 9b25095. The bench solves with KLU. At ss and 0.8 V REF has not settled to its precharge level when PREB rises, so near the trip REF at SAE moves 2.3 to 4.4 mV for each mV of that level in the samples traced, and the 0.5 mV bracket of the level leaves an offset there uncertain by up to about 1.1 mV. Run by `signoff sim signoff/qsram.toml offset` on commits 9b25095 and a493867, the two searches gave offsets up to 0.38 mV apart at tt and up to 1.40 mV apart at ss, 0.40 mV on average.

The first two rows are from `signoff run signoff/qsram.toml` in the `.ci/run` of commit 6b4813a, on the extracted amplifier. The nominal and kick figures are from runs of the same bench on commit 5129342, whose amplifier is the same and whose RBL held the read stack of the cell of trial 324, as named.

| figure | value | limit |
|---|---|---|
| sense_offset, 40 samples at tt and 1.2 V | mean -0.39 mV, sigma 4.79 mV, mean ± 3 sigma from -14.77 to 13.99 mV | within ±18 mV |
| sense_offset_sigma_slow, 40 samples at ss and 0.8 V | 6.10 mV | none, stretch |
| nominal offset at the six corners at 1.2 V, `signoff sim signoff/qsram.toml offset --samples 0` | -3.82 mV at fs to 3.80 mV at ff_hot, -0.42 mV at tt | none |
| nominal offset at tt with REF released and with REF held at VREF through M20 during the read, the bench's parameter driven at 0 and 1, extracted | -0.42 mV and -53.89 mV | none |
| the same on the schematic, with the bench's column set so that RBL matches the schematic's REF, `test_reference_line_cuts_the_kick_against_a_driven_vref` | 9.00 mV and -39.20 mV | none |
| offset sigma at tt on the schematic, 16 samples, `test_offset_sigma_against_a_hand_calculation` | 4.01 mV, against 3.25 mV for the pair alone from the hand calculation | none |

The difference between the two runs of the fourth row, 53.5 mV, is the kick that the reference line cancels. The planted fault pair_half_width, M1 at half width in the template and the generator, moved sense_offset to a band from -4.85 to 31.91 mV in the `.ci/run` of commit 6b4813a.

