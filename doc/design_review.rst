Design review
=============

This table follows each finding of the design review of the architecture (R1 to R11), of the second review of the plan (S1 to S5), of the review of the sizing and read path (T1 to T9), of the review of the read path and periphery (U1 to U5), of the review of the amplifier's robustness (V1 to V5), of the review of the array's pattern (X1 to X5) and of the hold under mismatch at sf (H1) to the test or sign-off run that covers it, or to the part that is not built yet. Such a part has its row in ``signoff/pending``.

The third review graded T1 to T9 itself, and the first graded R11 as lesser. The other grades, U1 to U5, V1 to V5 and X1 to X5 among them, were assigned here from the failing case. A finding is serious where a row could pass, or a figure be wrong, without any check failing.

Figures are from the ``signoff run signoff/qsram.toml`` inside ``.ci/run`` on commit 3d1c87a, on the extracted cells, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Gated by QB, a p-channel M9 is diode-connected in hold '0', so the planted M4 swap cannot fail hold0_qb, and in hold '1' it conducts and cuts no leakage.
     - serious
     - M9 is gated by WWLB in the netlist template and the layout generator, so it is off in both hold states and on only while its row is written.
     - The faults m4_lvt_layout (caught by lvs), m4_lvt_short, M4 on nfet_01v8_lvt at 0.15 um (caught by hold0_qb at 0.519 of VDD at sf in the ``.ci/run`` of commit 3eb430f), and m4_lvt, the same device at the sized 0.18 um, which keeps the nominal QB at 0.772 of VDD at sf there and is caught by hold0_qb_mismatch. The study of the four forms of M9 is not built.
   * - R2
     - The default gmin and abstol read a 29 fA device as 1.23 pA and pull hold1_ratio toward 1.
     - serious
     - Both floors are set once for each kit, in ``[spice] options`` of ``signoff/qsram.toml`` and ``signoff/qsram_sg13g2.toml``, which the project's runner reads. Their values were lowered again under T3.
     - ``tests/test_floors.py`` and ``test_leakage_of_a_minimum_nfet``, as under T3.
   * - R3
     - A quasi-static node needs milliseconds to seconds to settle, and a fine fixed step would need about 1e9 points.
     - serious
     - The hold decks write with fine steps, then run to 10 s with a breakpoint at every tenth of each decade, so the step can grow. A node that moves by 1 mV or more over the last decade fails the run.
     - The settling tests of ``tests/test_benches.py``, and hold, hold_one and leak in every sign-off run. ``stile-sizer verify`` in ``make sizing`` holds its decks, which include the word-line, bitline and checkpoint sources of the hold benches, to the same rule at all six corners (48 rows for each cell, all settled in the ``.ci/run`` of commit 82f2310).
   * - R4
     - A cell read in the cycle after its write sees a lower level than a settled one.
     - serious
     - The access and column benches report the worse of a settled cell and one written a cycle earlier, and the pattern reads every bit right after its write and again after the array settles.
     - Not built: the access, column and pattern benches.
   * - R5
     - The subthreshold law extrapolated to the on state gives amperes, and a size between the kit's bins stops ngspice.
     - serious
     - On-state currents are interpolated in tables that reach Vgs = VDD, and sizes are the kit's bins as categorical choices.
     - ``test_the_full_table_agrees_with_a_second_simulation_off_its_grid`` in ``tests/test_devices.py`` (a subthreshold and an on-state point, each within 2% of an operating point in its own deck), ``test_a_point_outside_the_table_raises`` and ``test_an_unknown_kit_device_size_or_terminal_fails``. ``stile-sizer size`` chooses one tabled bin per device (``tests/test_size.py``), and ``stile-sizer verify`` in ``make sizing`` compares the write margins and the read current predicted from the on-state tables with ngspice at ss and 0.8 V, within 50 mV and 20%, for the sized cell and the ratio-held case.
   * - R6
     - Spec rows are simulated on the extracted netlist, so a Q-to-QB short in the schematic only is never simulated.
     - serious
     - Two faults, one in the layout only and one in template and generator together. The hold bench probes only QB and VV, so that it still runs when Q and QB are one net.
     - The faults q_qb_short_layout (caught by lvs) and q_qb_short (caught by hold0_qb at 0.108 of VDD at sf).
   * - R7
     - Two independent worst-of-40 values differ by about 0.67 σ(QB), so an exact model fails 40 mV for about one seed in seven.
     - serious
     - The prediction is the median worst of 40, and the solver repeats every transistor sample from its printed VT shifts.
     - ``stile-sizer mismatch --acceptance`` on ``tests/cases/qsram9t_mismatch.sizes.json`` in ``make sizing``, whose largest paired difference was 4.6 mV and whose transistor worst QB lay 3.4 mV from the predicted median worst (``.ci/run`` of commit 59ea412). ``test_model_error_is_the_largest_paired_difference`` and ``test_samples_carry_shifts_in_each_device_own_sense`` in ``tests/test_mismatch.py``. The row hold0_qb_mismatch runs 40 transistor samples of the extracted cell in every sign-off run.
   * - R8
     - Where QB barely spreads, a min-for-max swap still lands within 40 mV, and a section without mismatch gives A_VT = 0.
     - serious
     - The acceptance is undecided, and fails, unless the 40 samples span more than 80 mV. A_VT is held to the kit's vth0 mismatch term within a factor of 1.5. For nfet_01v8 that term is the slope times the factor of W and L by which the kit scales the whole delvto, up to 4.15.
     - The fault min_for_max, caught by ``make mismatch`` in every sign-off run. ``test_samples_that_barely_spread_are_undecided``, the selector's tests with unequal samples in both orders in ``tests/test_mismatch.py``, and ``test_a_deck_without_the_mismatch_section_is_caught`` and ``test_a_coefficient_just_past_the_factor_is_named`` in ``tests/test_pelgrom.py``. ``stile-sizer pelgrom`` in ``make sizing`` fails for a bin outside the factor.
   * - R9
     - The budget was in 8-core minutes and did not add up.
     - lesser
     - Budgets in single-core minutes, each measured and recorded with its run, replaced under T4.
     - ``doc/budget.md``, as under T4.
   * - R10
     - About 1e4 nodes and 1e5 time points of the extracted 8x8 array hold about 8 GB, so three corners at once exceed the machine's memory.
     - serious
     - The pattern deck saves only the nets its measures read, and the tiled blocks fall back to "c" extraction if it exceeds its line.
     - Not built: qsram8x8 and the pattern bench.
   * - R11
     - The SG13G2 mismatch sections are not named _mm, and "worst-case leakers" was the best case for a read '0'.
     - lesser
     - The kit class names the sections mos_tt_mismatch and their siblings. The column's worst case is a read '1' with the 15 other cells storing '0', against a read '0' with the 15 others storing '1'.
     - ``test_corners`` in ``tests/test_kits.py`` for the section names. The column bench is not built.
   * - S1
     - Nothing held a stored '1', while the optimiser would be rewarded for weakening it.
     - serious
     - The project's rows hold1_q and hold1_q_mismatch hold the settled hold-'1' Q at 0.65 of VDD or more, and the leak bench withholds its figures from a cell that has lost its state.
     - hold1_q and hold1_q_mismatch in every sign-off run (worst 0.998 of VDD at sf and 1.000 of 40 for the sized cell in the ``.ci/run`` of commit 0055a08), and ``test_leak_refuses_a_lost_state``. The solver predicts the settled hold-'1' Q beside hold-'0' QB, and ``stile-sizer verify`` compares both with ngspice at every corner on the committed cell and the ratio-held case. The optimiser holds the hold-'1' Q as it holds the hold-'0' QB, at 0.65 VDD plus 30 mV at every corner under both biases (``test_hold_verdict_takes_the_lowest_level_in_either_order``).
   * - S2
     - A write to another row leaves one write bitline at VSS, but every hold was sized with both at VDD.
     - serious
     - Each hold bench also holds its state with the high node's write bitline at VSS after the write.
     - hold0_qb_bitline_low and hold1_q_bitline_low (both worst 0.962 of VDD, at sf) in every sign-off run. The solver and ``stile-sizer verify`` take the same bias as a second bias of every state (for the committed cell 1.155 V predicted and simulated at sf, in the ``.ci/run`` of commit 82f2310). The write driver, which holds both write bitlines at VDD while WE is low, is not built.
   * - S3
     - The column and pattern benches sensed at different delays and swings, so every row could pass at a read point with half the margin.
     - serious
     - One VREF, a fraction of VDD, and one RWL-to-SAE delay for each supply, both design values of the sense amplifier, used by the offset, column and pattern benches.
     - ``benches/sense.inc`` sets VREF at 0.9 of VDD, the SAE delay at 1 ns for 1.2 V and 5 ns for 0.8 V, and the sampling time at 5 ns and 80 ns, once, and ``benches/offset.sp`` includes it. ``stile-sizer reference-line`` reads VREF from it. The column and pattern benches, which are to include it too, are not built.
   * - S4
     - The column's swing counted the whole difference between a read '1' and a read '0', while the amplifier sees at most half.
     - serious
     - rbl_swing_mv is the smaller of RBL less VREF for a read '1' and VREF less RBL for a read '0', with the leakers of R11.
     - Not built: the column bench.
   * - S5
     - The optimiser could reject a less leaky size only because a planted swap has no bin there.
     - serious
     - Planted faults set no constraint on the sizes and are not counted when the form of M9 is chosen. A fault the design cannot express or catch is listed in ``signoff/pending``.
     - The settings of ``stile-sizer size`` (``cells/sky130/qsram9t.sizing.toml``) hold no constraint from a planted fault. The study of the forms of M9 is not built.
   * - T1
     - The tables stopped short of the hold states' own operating points, so every hold solve would leave them.
     - serious
     - Every device is swept over Vgs from -(VDD + 0.3 V) to VDD + 0.3 V, Vds to VDD + 0.1 V and Vsb, with a solve of every state, bias and corner at ±5 σ on the committed table. The review's 0.1 V of gate room was widened to 0.2 V, since 5 σ from the kit's vth0 mismatch slopes reaches 142 mV for pfet_01v8_lvt at 0.42 by 0.35 um, and the solve at -5 σ left the table at 1.3 V. It was widened again to 0.3 V, since the kit's whole mismatch term of nfet_01v8 gives 277 mV at 0.42 by 0.15 um.
     - ``test_full_grid_spans_every_terminal_voltage_a_cell_can_give`` and ``test_tiny_tables_hold_the_test_cells_at_every_corner_and_match_the_deck_and_kit`` in ``tests/test_tables.py``, and ``test_the_hold_states_and_a_mismatch_room_lie_inside_the_tiny_table`` in ``tests/test_devices.py``, and ``test_every_hold_solves_inside_the_tiny_table_with_every_vt_shifted_five_sigma_of_the_slope`` in ``tests/test_solve.py``, which solves both states under both biases at every corner for qsram9t, sram8t and the ratio-held case with every device at +5 σ and at -5 σ of the kit's vth0 slope. ``test_every_hold_stays_inside_the_tiny_table_with_every_vt_shifted_five_sigma`` does the same at ±5 σ of the kit's whole term and fails when a solve leaves the table. At fs, sram8t with every device at +5 σ of the whole term keeps one root for both writes, which the solve reports. ``test_gate_room_holds_five_sigma_of_every_table_size`` in ``tests/test_pelgrom.py``.
   * - T2
     - A node relaxing at 0.1 pA moves under 1 mV per early decade, so the settling rule could accept it at the written level.
     - serious
     - The value is taken at 10 s and the last two checkpoints must agree within 1 mV. The hold and hold_one decks then rerun the same cells, and so the same mismatch sample, without a write and with the high node started at 0.65 of VDD, and the bench fails unless both runs end within 1 mV on the high node and VV. It also fails when the high node did not begin that run within 10 mV of 0.65 of VDD, since a rerun that starts where the write left it would agree by construction.
     - ``test_started_low_just_inside``, ``test_started_low_just_past``, ``test_start_gap_names_the_worst_node``, ``test_started_low_begins_within_ten_millivolts`` and ``test_missing_started_low_run_fails`` in ``tests/test_benches.py``, and hold and hold_one in every sign-off run, where the two runs end at most 0.0007 mV apart. In the 40 samples of hold0_qb_mismatch, whose QB spreads over 13 mV, they end at most 0.00001 mV apart, which shows that the rerun keeps the sample. The leak bench has no second run, because its cells and biases are those of the hold benches, which decide the levels at every corner. ``stile-sizer verify`` applies the same three conditions to each of its rows and reports a row that fails one as a miss, as ``test_a_node_moving_over_the_last_decade_is_undecided`` and ``test_an_undecided_simulation_misses`` in ``tests/test_verify.py`` show. The solver repeats the second run from a start at 0.65 of VDD and fails when the two roots differ by 1 mV or more (``test_two_stable_roots_in_one_basin_fail``).
   * - T3
     - A gmin of 1e-15 S adds 1.2 fA at 1.2 V, 4% of a minimum nfet_01v8 at tt and 7% of a long pfet_01v8_lvt at sf.
     - serious
     - gmin = 1e-18 and abstol = 1e-19 in ``[spice] options``. ngspice's transient stops below 1e-19 and 1e-20, so the floor tests lower both by 1000 for a DC point and by 10 for the hold benches.
     - ``test_leakage_of_a_minimum_nfet`` in ``tests/test_spice.py`` (29.13 fA at the project floors and with floors 1000 times lower, in a separate run of the test's deck), and ``tests/test_floors.py`` on hold, hold_one and leak at tt on the schematic, to 1 mV and 1%. ``test_the_smallest_off_current_moves_less_than_a_percent`` in ``tests/test_floors.py`` holds the off-state current of each device's longest minimum-width size, at ss and at sf with Vds = VDD, to 1% with floors 1000 times lower, on SKY130 and on SG13G2. The largest move was 0.011%, for pfet_01v8 at 0.42 by 8 um at ss, in a separate run of the test's decks.
   * - T4
     - On 2 cores with stages one after another the 60-minute limit held only with perfect packing, and the SG13G2 rows had no run.
     - serious
     - pytest runs with one worker per core, each ngspice run has one thread and its own folder, and the total is held to 80 core-minutes.
     - ``doc/budget.md``, from runs on 8 and on 2 cores. The SG13G2 configuration and its run are not built.
   * - T5
     - The input pair kicks tens of millivolts back onto a floating RBL when SAE rises, and neither bench saw it.
     - serious
     - The offset bench presents RBL as the column does and trims VREF, so the kick enters the mean of sense_offset.
     - ``benches/offset.sp`` precharges RBL, writes a '0' into a qsram9t whose read stack discharges RBL, loaded by the other 15 cells of the column as extracted instances, and releases REF with RBL. ``make reference-line`` holds REF within 1.5% of that RBL at every corner. The offset is REF less RBL at the pair's gates when SAE rises, so the kick that follows enters it. sense_offset gave a mean of 0.22 mV and a sigma of 4.12 mV over 40 extracted samples at tt in the ``.ci/run`` of commit 97a4425.
   * - T6
     - A long M9 may leave the written high node part-way when the write pulse ends.
     - lesser
     - The optimiser holds the level reached by the end of the write pulse at ss and 0.8 V, and verification compares it with ngspice.
     - The constraint written_level of ``stile-sizer size`` (``tests/test_size.py`` for its limit and its worse write), and the written-level rows of ``stile-sizer verify`` in ``make sizing``, within 50 mV, for the sized cell and for the ratio-held case, whose 4 um M9 left the node 19 to 32 mV below VDD at the end of the 20 ns pulse in ngspice (``.ci/run`` of commit 0055a08). The sized cell's written level is held on its extracted cell, as in X1. ``test_a_long_header_charges_the_written_node_more_slowly`` in ``tests/test_cycle.py``.
   * - T7
     - A search sized for 18 mV cannot bracket the half-width fault, so the fault would count as a crash.
     - lesser
     - The trim search covers ±VDD/2 and prints the bound reached.
     - The search of ``benches/offset.sp`` covers VREF ± VDD/2, its upper bound clipped at VDD, since REF's precharge device passes no higher level. ``test_just_past_the_upper_bound`` and ``test_just_past_the_lower_bound`` in ``tests/test_offset.py`` print the bound, and ``test_linear_trip_inside_the_window_closes_in_four_runs``, ``test_just_inside_the_upper_bound`` and ``test_saturated_end_is_halved_until_both_ends_read`` hold the 0.5 mV bracket and the count of runs that closes it. The fault pair_half_width was caught by sense_offset in the ``.ci/run`` of commit 97a4425, with mean ± 3σ from -3.87 to 24.53 mV.
   * - T8
     - The transistor worst of 40 spreads by about 0.48 σ(QB), so the 40 mV acceptance is reliable only near σ(QB) = 30 mV.
     - lesser
     - The ratio case is sized for σ(QB) near 30 mV and its predicted chance of a sampling failure is recorded.
     - ``tests/cases/qsram9t_mismatch.sizes.json``, predicted σ(QB) 31 mV, 40 transistor samples spanning 150 mV, predicted chance of a sampling failure 0.016 (``make sizing`` in the ``.ci/run`` of commit 59ea412).
   * - T9
     - 10,000 sets of 40 are 400,000 solves.
     - lesser
     - The median worst of 40 is the 1.72% quantile of one sample, from about 10,000 draws solved in one vectorised pass.
     - ``stile-sizer mismatch``, which solves 10,000 draws for each state from the nominal root in one batch, and ``test_median_worst_of_evenly_spread_levels``, ``test_share_is_the_median_of_the_lowest_of_forty`` and ``test_solved_levels_from_the_nominal_root_match_the_settled_ones`` in ``tests/test_mismatch.py``.
   * - U1
     - A deck with CMOS periphery stops at its first time point at the project's floors.
     - lesser
     - Such a deck starts with uic from a supply ramp written in the deck, every state is reached by a driven input, and the floors are never raised.
     - ``benches/offset.sp`` ramps VDD from 0 V with uic, writes its read cell through WWL and precharges RBL and REF through their devices, and runs at gmin 1e-18 and abstol 1e-19 from ``[spice] options``, in all 286 runs of the offset rows in the ``.ci/run`` of commit 97a4425. Each step fails the sample when its transient stops before the sampling instant. The column and pattern benches are not built.
   * - U2
     - A driven VREF against a floating RBL puts the whole kick into the offset, and no size of the pair meets 18 mV.
     - serious
     - VREF reaches the pair on a reference line REF, precharged to VREF and released with RBL, whose capacitance matches the extracted RBL of its column within 1.5% at every corner.
     - ``make reference-line`` in every ``.ci/run``, which compares REF with the RBL of a 16-cell column at the six corners (within 1.1% in the ``.ci/run`` of commit 97a4425), with the tests of ``tests/test_reference_line.py``. ``test_reference_line_cuts_the_kick_against_a_driven_vref`` in ``tests/test_sense_amp.py`` gave -1.75 mV with REF matched against -115.86 mV with VREF driven through its precharge device, on the schematic at tt, in a run of pytest in the clone of commit 97a4425. On the extracted netlists of that commit's ``.ci/run`` the same bench gave 0.54 mV against -52.38 mV. The column's own variant of REF is not built.
   * - U3
     - The offset bench counted the slew of a read, and the read stack's mismatch, as offset.
     - serious
     - The offset bench leaves RBL static at SAE, with RWL falling before SAE.
     - RWL is high for 0.15 ns at 1.2 V and 2 ns at 0.8 V and falls at least 0.85 ns before SAE in ``benches/offset.sp``, and the offset is taken against RBL's level at SAE in the same sample, so the read stack's mismatch moves RBL but not the offset. The slew is to be credited in the column's margins, whose bench is not built.
   * - U4
     - σ = 2 mV and a mean of -12 mV pass sense_offset, and a 15 mV read margin passes the swing row, while the latch sees 3 mV.
     - serious
     - The column bench finds each margin through its own amplifier with the offset bench's trim, and rbl_swing_mv is the smaller distance from the design VREF to the two trip points.
     - Not built: the column bench.
   * - U5
     - Both outputs reset high, so a latch that has not decided scores as a read '1'.
     - serious
     - A read is decided only when OUT and OUTB are complementary at the sampling instant, and an undecided read counts as wrong and fails a trim step.
     - A step of ``benches/offset.sp`` whose OUT and OUTB are not one above 0.9 of VDD and the other below 0.1 of VDD makes ngspice exit with status 1, which fails the sample (``test_undecided_latch_fails`` in ``tests/test_offset.py``). The column and pattern benches are not built.
   * - V1
     - With REF 4.9% under RBL at tt and 1.2 V, which a 5% check accepts, the nominal offset is about 11.3 mV, and with σ = 4.80 mV the mean plus 3σ is 25.7 mV against 18 mV.
     - serious
     - REF is held within 1.5% of RBL at every corner, and the nominal offset of each corner is printed beside the ratio.
     - ``stile-sizer reference-line`` in ``make reference-line`` of every ``.ci/run`` fails where REF lies beyond 1.5% of the RBL of a 16-cell column at any corner of the limits, and prints each corner's nominal offset beside the ratio. In the ``.ci/run`` of commit 97a4425 REF over RBL ran from 0.9890 to 0.9967 and the nominal offset from -0.35 to 0.78 mV. REF is loaded by M21, off devices of the cell's read kind, and by a comb of met1 and met2, and M21's width was set by the capacitance match. The row of the project's own sense_offset_nominal holds the nominal offset within ±3 mV at each of the six corners in ``signoff run``. ``test_reference_just_inside_the_match_passes``, ``test_reference_just_past_the_match_fails``, ``test_worst_corner_is_named_in_either_order``, ``test_a_corner_without_its_offset_fails`` and ``test_capacitances_against_a_hand_calculation`` in ``tests/test_reference_line.py``.
   * - V2
     - The offset bench loads RBL with one cell and a fixed 14.3 fF capacitor, matched to 15 extracted cells at one corner. The kit scales the junction capacitance of nfet_01v8 by 0.774 at sf and 1.217 at fs, which REF's load follows and the capacitor does not, so an offset held at every corner would carry up to about ±4 mV that no column has.
     - serious
     - The bench's RBL is loaded by the other 15 cells of the column as extracted instances, and REF is held against that RBL at every corner.
     - ``benches/offset.sp`` loads RBL with the other 15 cells of the column as instances of the extracted qsram9t with RWL low, and ``make reference-line`` compares REF with the same RBL at every corner. sense_offset_corners, a row of the project's own in ``signoff/qsram.toml``, holds sense_offset's limit over 40 samples at each of the six corners at 1.2 V. In the ``.ci/run`` of commit 97a4425 it was met, with mean ± 3σ from -13.12 mV at ff_hot to 13.38 mV at fs.
   * - V3
     - On the schematic at ss, 27 °C and 0.8 V, with reset devices of 2.1 by 0.15 um, OUT and OUTB are back above 0.9 of VDD 7 ns after SAE falls while DRBL and DREF still differ by 49 mV, and the next read carries an offset of 8.1 mV.
     - serious
     - Reset is judged on the pair's drains and the latch nodes, the trim search also runs on the second of two opposite reads, and the read's decision time and the trim's sampling time are separate values.
     - Not built: the two-read bench sense_cycle. The offset bench clocks SAE once. Listed as ``amplifier:sense_cycle``.
   * - V4
     - The tables and fits measured 12.34 core-minutes against a line of 12, and the offset bench's 80 samples 16.32 against 14, so the split of 100 core-minutes ends near 58 wall minutes on 2 cores.
     - lesser
     - The total is met by cutting cost: a batched trial of the optimiser, tables only of the bins that a sizer may choose, a trim search in fewer runs and a latch that decides faster at ss and 0.8 V. Serial stages are held to their wall time.
     - The batched trial, the tables of the selected sizes and the offset search by regula falsi, in the ``.ci/run`` of commit 6b4813a on 8 and on 2 cores, with every line against the split in ``doc/budget.md``. On 8 cores the tables and fits took 3.23 core-minutes and the offset bench's 80 runs 5.91, in a ``signoff sim`` in the run's clone, and on 2 cores the whole script took 14.95 wall minutes. The latch that decides faster at ss and 0.8 V is not built.
   * - V5
     - The pair's stack (dummy A A B B B B A A dummy) reads the same from either end, so every mirror maps A onto A, and DREF's drain trunk is about three times shorter than DRBL's.
     - serious
     - The pair is arranged so that a mirror maps A onto B, or both trunks are padded to equal length, and DRBL and DREF are held within 2% of each other at every corner.
     - Both trunks are padded. The pair keeps its one-column stack, centred on the cell's middle grid line, and its drains are joined by two met2 trunks that are images of each other and span the same rows. The latch, its reset devices and the buffers are drawn and wired as mirror images. ``stile-sizer reference-line`` fails where a net of DRBL, LRBL, BRBL or OUTB lies beyond 2% of its image at any corner, naming the pair. In the ``.ci/run`` of commit 97a4425 DRBL over DREF ran from 0.994 to 1.001, against 0.805 at tt on commit 690399f, and the worst pair was OUTB over OUT at 1.017. ``test_the_latch_halves_are_images_of_each_other`` in ``tests/test_sense_amp.py``, on the committed sizes and on a wider latch, the mirrored routes of ``tests/test_router.py``, and ``test_pair_just_inside_the_match_passes``, ``test_pair_just_past_the_match_fails``, ``test_two_pairs_that_miss_are_both_named``, ``test_missing_net_fails``, ``test_garbled_amplifier_fails`` and ``test_net_capacitances_against_a_hand_calculation`` in ``tests/test_reference_line.py``.
   * - X1
     - A write of '0' over a stored '1' in the extracted array at ss, 27 °C and 0.8 V with the 20 ns pulse leaves QB at about 0.82 of VDD when WWL falls, against the sizer's 799.3 mV, since the model and its verification saw only the schematic's capacitances.
     - serious
     - The written-level model and its verification take the extracted cell's capacitances, the optimiser is rerun with them, and the array write at ss is a row of the project's own at 0.9 of VDD.
     - ``stile-sizer verify --extracted`` in ``make sizing``: the committed cell's written level predicted from its extraction, 0.7970 V, against 0.7987 V from ngspice on the extracted cell, at least 0.77 V, with the 30 ns pulse (``.ci/run`` of commit 3eb430f). The sizer takes the drawn view ``cells/sky130/qsram9t.drawn.json``. ``tests/test_extracted.py`` for the reader, the diffusions and the written level with twice the capacitance on QB. The array row is not built, with qsram8x8, listed as ``qsram8x8:block``.
   * - X2
     - At ss a check of reads alone accepted a 20 ns maximum step that overstated the read margin by up to 17 mV, with every read right.
     - serious
     - A step or solver setting is accepted only against a 50 ps reference on a schedule with both overwrites and a read of each at ss, within 2 mV on the written level, 1 mV on RBL less REF and 1 ns on the decision time.
     - Not built, with the pattern bench, listed as ``qsram:spec:pattern_errors``.
   * - X3
     - The 50 ns cycle does not serve at ss, and a valid ss cycle at an accurate step costs about 20 core-minutes for three corners against a line of 14.
     - lesser
     - The column and pattern line is 25 core-minutes from a measured run at the ss cycle and the validated step, and a run that reaches a wrong read stops.
     - Not built, with the column and the pattern, listed as ``read_column16:block`` and ``qsram8x8:block``.
   * - X4
     - Parasitics of "c" for the tiled array would also drop the resistances of the cells and amplifiers on which the offset was balanced.
     - lesser
     - The lever is dropped.
     - Every cell of ``signoff/qsram.toml`` is extracted with "rc". No "c" setting is used.
   * - X5
     - A pattern of 128 reads that overwrites each bit once meets the coverage row and writes '0' over '1' on only 32 bits.
     - serious
     - The pattern writes the inverse data once before its first pass, prints its counts by data value and by fresh and settled read, and a row of the project's own holds bits_checked to 256 with 64 of each kind.
     - Not built, with the pattern bench, listed as ``qsram:spec:pattern_coverage``.
   * - H1
     - At sf the stored '0' rested on M9 barely outleaking M4, and 2 of 40 samples lost it.
     - serious
     - The sizer holds each state at its 3 σ adverse point.
     - hold0_qb_mismatch at six corners, ``stile-sizer mismatch`` and old_sizes.
