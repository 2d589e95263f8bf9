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

The sizes were chosen by `stile-sizer size --kit sky130`, trial 379 of 400 with seed 9, and are committed in `cells/sky130/qsram9t.sizes.json`. The sizer's written level took the wiring and diffusion capacitances of the drawn view `cells/sky130/qsram9t.drawn.json`.

| device | role | model | W (um) | L (um) |
|---|---|---|---|---|
| M1 | Q pull-down | nfet_01v8 | 0.42 | 0.18 |
| M2 | Q access | nfet_01v8 | 0.55 | 0.18 |
| M3 | Q pull-up | pfet_01v8 | 0.42 | 0.18 |
| M4 | QB pull-down | nfet_01v8 | 0.42 | 0.18 |
| M5 | QB access | nfet_01v8 | 0.42 | 0.18 |
| M6 | QB pull-up | pfet_01v8 | 0.42 | 0.25 |
| M7 | read buffer | nfet_01v8_lvt | 0.42 | 0.18 |
| M8 | read access | nfet_01v8 | 0.55 | 0.15 |
| M9 | supply header | pfet_01v8_lvt | 0.55 | 0.35 |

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

The cell is specified at 27 °C at every process corner and at 85 °C at ff, the temperatures of the specification. Hold levels, leakage and area are from `signoff run signoff/qsram.toml` in the `.ci/run` of commit 3eb430f, on the extracted cells. The hold levels are fractions of VDD and the worst over the six corners. The write and read figures are from `stile-sizer verify` in the same run, at ss, 27 °C and 0.8 V, with ngspice on the schematic, and the written level with ngspice on the extracted cell. The predicted median worst of 40 is from `stile-sizer mismatch` in the same run, which predicts it at every corner from 10,000 draws and fails where it lies under 0.65.

| figure | value | limit |
|---|---|---|
| hold-'0' QB, bitlines high / WBLB low | 0.998 / 0.996 at sf | at least 0.65 |
| hold-'1' Q, bitlines high / WBL low | 0.998 / 0.946 at sf | at least 0.65 |
| hold-'0' QB, worst of 40 mismatch samples at each of the six corners | 0.928 at sf, 0.995 or more at the others | at least 0.65 |
| hold-'1' Q, worst of 40 mismatch samples at tt | 1.000 | at least 0.65, the project's own row |
| hold-'0' QB and hold-'1' Q, median worst of 40 predicted by `stile-sizer mismatch` | 0.919 / 0.914 at sf, 0.996 or more at the other corners of the specification | at least 0.65 |
| hold1_ratio, hold-'1' leakage over sram8t, tt / ff_hot | 0.0196 / 0.0199 | at most 0.5, stretch 0.2 |
| hold1_ratio at sf and 85 °C | 0.297 | at most 0.5, the project's own row |
| hold1_ratio_same_size, over sram8t_same, tt / ff_hot | 1.135 / 1.000 | none |
| hold-'1' leakage at tt / ff_hot | 0.145 pA / 36.1 pA | none |
| area | 14.683 um², 1.326 of sram8t | goal at most 1.35 |
| write margin, the worse write | 0.178 V, writing '1' | the sizer's own, at least 0.1 VDD |
| read current, RBL and RWL at VDD, holding '0' | 1.48 uA | the sizer's own, at least 0.5 of sram8t's |
| written level on the extracted cell, the worse write | 0.799 V, writing '0' | the sizer's own, at least 0.9 VDD |

hold1_ratio compares the cell with the fixed minimum 8T reference, and hold1_ratio_same_size with an 8T cell that has the 9T cell's own M1 to M8. The first shows the cut of the sizes and the header together, the second the header's share alone. With the header of 0.55 by 0.35 um, which must supply QB against M4 over the mismatch at sf, the cell leaks 1.135 times as much as sram8t_same at tt and as much at ff_hot, so the cut against sram8t comes from the sizes of M1 to M8 and the header cuts nothing.

No figure is held below 27 °C. At sf and -40 °C the stored '1' with WBL at VSS falls within 10 s to 0.58 of VDD at 1.2 V and to 0.61 of VDD at 0.8 V, under the limit of 0.65 and still falling. At 0.8 V the write of a '0' there also leaves QB at 0.46 of VDD 0.1 ms after WWL falls, and QB takes about 1 s to pass 0.85 of VDD. At sf and 0 °C both states hold at 0.86 of VDD or more. These were run with `signoff sim signoff/qsram.toml hold hold_one --corner sf --at temp=-40,0 --at vdd=1.2,0.8 --samples 0` on the extracted cell of trial 379, outside CI.

## sram8t

sram8t is the conventional 8T reference, the same circuit without M9, with M3 and M6 on VDD. Every device is 0.42 by 0.15 um, M7 is nfet_01v8_lvt, and the cell is drawn by the same generator under the same rules. Its area is 11.072 um². Its sizes are fixed and are never changed to move a ratio.

## sram8t_same

sram8t_same is the 8T circuit with M1 to M8 at the sizes of qsram9t, which it reads from qsram9t's sizes file, drawn by the same generator. It serves only as the reference of hold1_ratio_same_size. Its area is 12.032 um², in the run of commit 3eb430f.

## sense_amp

sense_amp is the single-ended sense amplifier that sits below each column. It is a StrongARM latch clocked by SAE that compares RBL with a reference line REF. REF is precharged to VREF through M20 while PREB is low and is released with RBL, so it floats during the read as RBL does. REF is loaded as the column loads RBL, by off devices of the cell's read kind, M21, and by wiring, a comb of met1 and met2 fingers on REF and VSS. Its extracted capacitance is sized to that of the RBL of a 16-cell column at every corner, and the charge that the input pair kicks back when SAE rises is then common to both inputs. While SAE is low, M8 to M11 return the latch nodes and the drains of the pair to VDD within the reset time given under Read timing and reference, and a read started earlier can repeat the previous decision. Each latch node drives two inverters, so OUT and OUTB are both high while SAE is low, and after SAE rises OUT stays high for RBL above REF, a read '1', and falls for a read '0'.

The latch, its reset devices, the pair's drains and the output buffers are drawn as mirror images about the cell's middle grid line, the REF half on the left and the RBL half on the right, with mirrored wiring. Each latch node crosses the middle once to the gates of the other half, which is the only wiring of the latch that is not mirrored. The input pair M1 and M2 is a common-centroid group of four fingers each, stacked across the cell as dummy, A, A, B, B, B, B, A, A, dummy, where A is M1 on RBL and B is M2 on REF, centred on the middle line. The two dummy gates are tied to the pair's common source, which also lies on both their sides, so they carry no current. A closed substrate tap ring encloses the group. The drains are joined by two met2 trunks that are images of each other and of one length, so that DREF's is padded to DRBL's, whose contacts lie further apart. RBL comes down from its port on the top edge to the gates of M1 on a met2 trunk, and REF reaches the gates of M2 on the image of that trunk from its load and its precharge device, which lie above the pair. M20 has an n-well of its own, tied to VREF, so that no VDD wire runs past the latch to it.

The block is drawn to the pitch of qsram9t, 4.61 um, and is 49.68 um high. Its lower n-well runs 85 nm past each side, where the wells of neighbouring amplifiers merge, so signoff's area figure, taken over every layer, is 237.47 um². Every net is wired by the project's maze router on li1, met1 and met2.

### Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | VDD rail on met1 along the bottom edge, VSS rail along the top edge |
| RBL | input | read bitline of the column, on met2 at the top edge, at the x of the cell's RBL |
| VREF | input | level to which REF is precharged, on met2 at the top edge |
| PREB | input | precharge, active low, releases REF when high, on met2 at the top edge |
| SAE | input | sense enable, the latch resets while it is low, on met2 at the bottom edge |
| OUT, OUTB | output | read bit and its complement, both high while SAE is low, on met2 at the bottom edge at mirrored places |
| REF | internal | the reference line, labelled in the top cell |

### Read timing and reference

These design values are set once in `benches/sense.inc`, which the offset bench includes and the column and pattern benches are to include.

| parameter | 1.2 V | 0.8 V |
|---|---|---|
| VREF | 0.9 VDD, 1.08 V | 0.9 VDD, 0.72 V |
| SAE delay, RWL rising to SAE rising | 1 ns | 5 ns |
| sampling time, SAE rising to OUT and OUTB read | 5 ns | 80 ns |
| reset time, SAE and PREB low before a read | at least 4.3 ns | at least 137 ns |
| a decided read | one of OUT and OUTB above 0.9 VDD and the other below 0.1 VDD | same |

The sampling time at 0.8 V is long because at ss the latch regenerates with every device of its cross-coupled pair near threshold, and 40 ns left 3 of 40 samples undecided at a step close to the trip.

The reset time is the longest time, from the middle of SAE's fall, after which the latch nodes, the pair's drains and the outputs all stand above 0.9 VDD again, at ss and at sf, 27 °C, where the p-channel reset devices are slow. It is set by sf at both supplies, 4.27 ns at 1.2 V and 136.9 ns at 0.8 V, where ss needed 3.53 ns and 48.5 ns, and the drain DRBL after a read '1' is the last node back. A read started after that time, with RBL and REF released again, decided correctly in each case. These were run once on the extracted amplifier of commit 3eb430f and its column of 16 extracted cells, outside CI, with a deck of their own that reads each value once, largest steps of 20 ps at 1.2 V and 50 ps at 0.8 V, and no mismatch.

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
| M14, M18 and M15, M19 | output inverters | nfet_01v8 and pfet_01v8 | 1 | 0.15 |
| M20 | REF's precharge from VREF, body at VREF | pfet_01v8 | 1 | 0.15 |
| M21 | REF's load, six fingers of 2.1 um with shared drains on REF, gates and sources at VSS | nfet_01v8 | 12.6 | 0.15 |

The buffers' first inverters are 1 um wide because at 0.42 um the vth0 mismatch of nfet_01v8 left a first inverter at ss and 0.8 V unable to pull its output below half of VDD in one of 40 samples. The output inverters' pfet_01v8 devices are 1 um wide, so that each half of the buffer row is one island of one width.

### Reference line

REF's capacitance is compared with that of the RBL of a 16-cell column by `make reference-line`, at VREF and at the corners of the specification, with every cell storing '0' and M8 off. The column is 16 extracted qsram9t cells, a pfet_01v8 of 1 by 0.15 um standing for the column's precharge device, and the extracted amplifier's own RBL input, which is also the RBL of the offset bench. The nominal offset of each corner, from one run of the offset bench, is printed beside the ratio. The figures are from the `.ci/run` of commit 3eb430f.

| corner | RBL of the column, fF | REF, fF | REF / RBL | nominal offset, mV |
|---|---|---|---|---|
| tt | 32.38 | 32.16 | 0.9933 | -0.42 |
| ss | 32.65 | 32.36 | 0.9910 | 0.40 |
| ff | 32.21 | 32.05 | 0.9950 | -1.31 |
| sf | 31.68 | 31.55 | 0.9960 | -0.86 |
| fs | 33.08 | 32.79 | 0.9913 | 0.25 |
| ff_hot | 33.09 | 32.98 | 0.9967 | -1.69 |

One extracted cell adds 1.037 fF to RBL at tt, 0.982 fF at sf and 1.095 fF at fs. M21 follows the column's read access device M8, whose drain joins RBL, in its model and length.

### Matched nets

`make reference-line` also measures each net of the latch and its image in the extracted amplifier, held in reset and precharge with RBL and REF at VREF, at every corner. The check fails beyond 2%. The figures are from the `.ci/run` of commit 3eb430f, with the amplifier of commit 690399f, whose latch was wired net by net, beside them.

| nets | at tt, fF | ratio at tt | ratio over the six corners | ratio at tt, commit 690399f |
|---|---|---|---|---|
| DRBL, DREF | 14.45, 14.44 | 1.001 | 1.001 | 0.805 |
| LRBL, LREF | 19.27, 19.16 | 1.006 | 1.005 to 1.007 | 0.961 |
| BRBL, BREF | 4.54, 4.54 | 0.999 | 0.999 | 0.993 |
| OUTB, OUT | 6.25, 6.18 | 1.012 | 1.009 to 1.017 | 1.128 |

### Offset

The offset is REF less RBL at the gates of the pair at the instant SAE rises, at the level of REF's precharge where the decision flips. RBL is precharged, discharged a little through the read stack of a qsram9t storing '0' and left static before SAE, so the kick of the pair after SAE enters the offset, and the feedthrough of the two precharge devices, which the column's margins carry, does not. RBL is loaded by the other 15 cells of the column, instances of the extracted qsram9t written '1' with RWL low, so that its capacitance moves over the corners as the column's does. The trim search brackets the flip from 32 mV either side of VREF, and widens the bracket to VREF ± VDD/2 with the upper bound clipped at VDD where the flip lies outside. It then closes the bracket to 0.5 mV by regula falsi with the Illinois step on the imbalance of the latch, LREF less LRBL. The two ends are compared at the latest instant after SAE at which neither imbalance has reached VDD/2, and only the decisions move the bracket. Each estimate is placed so that the next run can close the bracket from its other side, and is drawn towards the middle as far as is needed to close within one run more than halving would take. A positive offset means that REF must stand above RBL for the latch to read '0'.

The bench solves with KLU at a largest step of 200 ps. At ss and 0.8 V REF has not settled to its precharge level when PREB rises. On the amplifier of commit 97a4425 it lay 27 mV under that level near the trip of sample 1 and 22 mV in sample 36, so near the trip REF at SAE moved 3.98 and 3.54 mV for each mV of the level, and the 0.5 mV bracket of the level left an offset there uncertain by up to about 1.0 mV. These were traced by rerunning the two samples' decks from `signoff sim` at levels 0.5 mV either side of their trips, and were not traced again on the amplifier of commit 3eb430f.

The figures are from `signoff run signoff/qsram.toml` in the `.ci/run` of commit 3eb430f, on the extracted amplifier, except where a row names another run.

| figure | value | limit |
|---|---|---|
| sense_offset, 40 samples at tt and 1.2 V | mean -0.19 mV, sigma 4.00 mV, mean ± 3 sigma from -12.18 to 11.80 mV | within ±18 mV |
| sense_offset_corners, 40 samples at each corner at 1.2 V | mean ± 3 sigma from -13.15 mV at ff_hot to 13.15 mV at fs, in the table below | within ±18 mV at each corner |
| sense_offset_nominal, one run at each corner at 1.2 V | -1.69 mV at ff_hot to 0.40 mV at ss | within ±3 mV at each corner |
| sense_offset_sigma_slow, 40 samples at ss and 0.8 V | 5.07 mV, with a mean of 3.07 mV | none, stretch |
| nominal offset at tt with REF released and with REF held at VREF through M20 during the read, the bench's parameter driven at 0 and 1, on the extracted netlists of the same run, outside CI | -0.43 mV and -51.01 mV | none |
| the same on the schematic, with a capacitor on the smaller line so that REF matches RBL, `test_reference_line_cuts_the_kick_against_a_driven_vref` in the clone of the same run | -2.10 mV and -105.02 mV | none |
| offset sigma at tt on the schematic, 16 samples, `test_offset_sigma_against_a_hand_calculation` in the same clone | 4.27 mV, against 3.25 mV for the pair alone from the hand calculation | none |

| corner | nominal offset, mV | mean, mV | sigma, mV | mean - 3 sigma, mV | mean + 3 sigma, mV |
|---|---|---|---|---|---|
| tt | -0.43 | -0.19 | 4.00 | -12.18 | 11.80 |
| ss | 0.40 | 0.55 | 4.11 | -11.78 | 12.88 |
| ff | -1.32 | -1.10 | 3.90 | -12.79 | 10.59 |
| sf | -0.86 | -0.62 | 3.95 | -12.48 | 11.25 |
| fs | 0.25 | 0.54 | 4.20 | -12.07 | 13.15 |
| ff_hot | -1.69 | -1.31 | 3.95 | -13.15 | 10.53 |

The difference between the two extracted runs of the fifth row, 50.6 mV, is the kick that the reference line cancels.

### Crossings

The bench was run once at four crossings of the specification's ranges, with 40 samples and one nominal run each, outside CI. The two at 0.8 V were run on the amplifier of commit e3df848 with `signoff sim signoff/qsram.toml offset --corner P --at vdd=0.8`. The two at 85 °C and 1.2 V were run by `make crossings` on commit 97a4425, whose amplifier was drawn to the pitch of 4.685 um with M21 of 10.8 by 0.18 um on RBL loaded by cells of trial 319, and were not run again.

| crossing | amplifier of | nominal offset, mV | samples decided | mean, mV | sigma, mV | mean ± 3 sigma, mV |
|---|---|---|---|---|---|---|
| ss, 27 °C, 0.8 V | e3df848 | 1.91 | 40 | 3.07 | 5.07 | -12.13 to 18.28 |
| ff, 85 °C, 0.8 V | e3df848 | undecided | 16 | 0.25 | 3.69 | -10.82 to 11.31, of 16 |
| sf, 85 °C, 1.2 V | 97a4425 | -0.38 | 40 | -0.54 | 4.14 | -12.97 to 11.89 |
| fs, 85 °C, 1.2 V | 97a4425 | 0.51 | 40 | 0.44 | 4.39 | -12.71 to 13.60 |

At ss and 0.8 V the band passes sense_offset's ±18 mV by 0.28 mV. At ff, 85 °C and 0.8 V the read pulse of 2 ns, which leaves RBL 37 mV above VREF at ss, leaves it near 0.50 V, about 220 mV under VREF, so the first bracket misses the trip, and 24 samples and the nominal run stopped undecided. Seventeen stopped at the widened lower bound, REF at 0.32 V, with OUT and OUTB both still high at the sampling instant, a level to which a column's read never sets REF, and seven and the nominal run at steps between 0.46 and 0.51 V, near their trip. Both are listed in `signoff/pending`.
