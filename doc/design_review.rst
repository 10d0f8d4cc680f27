Design review
=============

The design was reviewed five times: the plan before any block was designed, the first transistor loop once it had landed, the revised plan that followed, the calibrated loop with its benches at every corner, and the analog macro's pins against the logic's ports. A second reading of the plan added three more cases. Each row gives the case that failed, its severity, what was changed or why nothing was, and the test or run that now covers it. Tests are pytest functions in ``tests/``, logic cases are the cocotb cases of ``benches/logic/cases.py``, and benches and rows are those of ``signoff/begsynth.toml`` and its limits file. Where a fix or its check is still open, the row says so, and the item stands in ``signoff/pending`` or in an open list of ``doc/failures.md``.

You can rerun one bench at one corner with ``signoff sim signoff/begsynth.toml BENCH --corner tt`` and one test with ``python3 -m pytest -q tests/FILE.py -k NAME``.

Review of the plan
------------------

The figures of these cases are computed from the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - C3 = C2 = 1.5 pF with R3 = 3 kohm loads the C2 node. The poles land at 7.1 and 79 MHz, the phase margin is 51.7 degrees at 3.0 MHz at typical (45 degrees at the worst corner), and a trim rule from R1 alone reads 11% low.
     - high
     - R1 is 7.3 kohm and R3 10.8 kohm of rppd, and C1 30 pF and C2 0.7 pF of cap_cmim (``blocks/lpf.spice``). No C3 capacitor is added, because the oscillator's own vtune load takes its place. C1 and C2 moved from the plan's 27 pF and 0.8 pF when the whole impedance left too little margin at fast over the 2.5 to 3.5 MHz window. The trim constant comes from the model's crossover (``model/trim.py``).
     - Rows bandwidth and phase_margin of the loop bench at every corner and channel, from the simulated filter impedance with the oscillator attached. The fault filter_c1_plates must fail phase_margin. Tests ``test_fit_recovers_elements`` and ``test_state_matrix_matches_impedance`` (``tests/test_model_filter.py``), ``test_whole_impedance_against_network`` and ``test_sampling_delay_costs_half_a_cycle`` (``tests/test_model_linear.py``).
   * - 2
     - Relock passes 1.5 us. The divider released on a reference edge starts one lock offset away, the kept modulator phase adds up to 0.24 ns, and a PFD left running in standby adds a 3.2 ns UP pulse.
     - high
     - C1 is raised (30 pF, row 1). The PFD and pump are held through standby and released together on a falling ref_clk edge (``rtl/sequencer.sv``). After an 8-cycle start-up wait, div_rst releases the divider on a reference edge with a start count (CTRL) chosen from its measured release latency. The hold leakage budget is 4 nA at 125 C.
     - Row relock of the loop bench at every corner and channel, after 100 us and after 10 ms of standby, with the measured hold leakage and the first divider edge of the standby probe. Row hold_leakage of the pump bench. Logic case standby_and_wake. Tests ``test_relock_grows_with_droop_and_wake_error`` and ``test_restarting_the_offset_costs_time`` (``tests/test_model_scenarios.py``).
   * - 3
     - The binary band search ends on a fixed side of the bracket, so a channel 10 MHz above a band's vmid frequency keeps the lower band and needs vctrl = 0.49 V, outside the control window.
     - high
     - The search counts the bracket's lower band at vhi and its upper neighbour at vlo for 1024 cycles each, and keeps the upper band when it lies less far above the channel than the lower band lies below it. The gain falls towards the top of every band, so this finds the band nearer vmid in voltage, which a comparison of the two bands at vmid missed at slow (``rtl/sequencer.sv``, ``model/bandsearch.py``).
     - Row lock_point of the loop bench, the worst distance of the lock point from vmid over 8.0 to 8.4 GHz in 2 MHz steps. ``test_rtl_check[band_search_keeps_nearer_side]``, ``test_rtl_check[band_search_compares_the_facing_taps]`` and ``test_rtl_check[band_search_first_edges_of_range]`` (``tests/test_rtl.py``), ``test_search_keeps_the_nearer_band``, ``test_nearer_band_in_both_orders``, ``test_tap_rule_keeps_the_band_nearer_in_voltage`` and ``test_tap_rule_asks_only_the_facing_taps`` (``tests/test_model_bandsearch.py``), ``test_channel_keeps_the_band_nearer_in_voltage`` (``tests/test_pump.py``). The fault logic_band_side, which keeps the band whose facing tap lies farther from the channel, must fail logic_bench.
   * - 4
     - The lock detector accepts up to 1/64 of error, so a loop pinned 20 MHz short stays locked.
     - high
     - Lock is declared when the free-running reference and divider counts stay within 1 for 4096 cycles, and loss when the difference has moved by 2 from the sample that declared lock (``rtl/lock_detector.sv``).
     - Logic case loss_of_lock, with the plant pinned 20 MHz short. ``test_rtl_check[no_lock_twenty_megahertz_short]`` and ``test_rtl_check[lost_when_pinned_short]`` (``tests/test_rtl.py``).
   * - 5
     - The ratio's low end, 0.14 x 3.2 ns = 0.448 ns, is already under 0.45 ns, and reset-overlap mismatch and switch injection add 20 to 60 ps.
     - medium
     - Each pump unit has its own offset sink of 3/16 of the unit (``blocks/pump.spice``), for 0.60 ns, held to a ratio of 0.16 to 0.215 over corners and mismatch.
     - Rows lock_offset and lock_offset_mismatch (8 samples) of the pump bench, which prints each term of the offset. The fault pump_offset_resistor must fail lock_offset. Tests ``test_zero_crossing_and_terms`` and ``test_cycle_catches_doubled_current_and_swapped_edges`` (``tests/test_pump.py``).
   * - 6
     - Nothing raises the CMOS mod_in of cell 2 and p0 to the first cell's CML levels, so odd moduli are lost and no NINT 13 channel can lock.
     - high
     - New leaf cmos2cml, with its delay counted in the modulus sampling window (``blocks/cmos2cml.spice``, ``blocks/mmd.spice``). The word p0..p2 is held in a program register in ``blocks/retimer.spice`` that loads on the program-load strobe, so it has a whole cycle to settle.
     - Rows divider_count (every modulus from 8 to 15), divider_toggle (12 and 13 alternating), divider_word_setup and divider_register_margin of the divider run at every corner. The divider run of the present netlists counts the alternation within 0.0006 periods at every corner (schematic). The transistor run of the lock bench checks each period against the modulator's word (``test_judge_finds_one_wrong_period`` in ``tests/test_loopruns.py``).
   * - 7
     - Varactor gates at vmid put the C-V step 0.2 to 0.5 V off the window centre, so the gain can't be flat there, and gate to grounded bulk holds 1.25 V DC, beyond 1.32 V with the swing.
     - medium
     - Eight thick-oxide sg13_hv_nmos slices sit on levels a sixteenth of vcc apart. The lower five are on the substrate, and the upper three are in an isolated p-well with their bulk at vtune, free of body effect (``blocks/vco.spice``, row 12).
     - The oscillator bench prints the gain across the window of the middle bands (vco.kvco_mhz_per_v, vco.kvco_spread_pct) at every corner, and row vco_stress holds the thin-oxide devices with the swing. The spread over vmid plus or minus 0.4 V in band 3 is 7.7% at fast (oscillator bench, schematic), above the plan's 6%. No row judges the spread itself, and the bandwidth row judges its effect.
   * - 8
     - Band overlap falls to 19% at slow, because the bank LSB is 0.64 of the varactor swing at typical, cmim grows 10%, the window shrinks and Cox drops 4%.
     - high
     - The bank LSB is at most 0.55 of the varactor swing at typical. Bits 1 and 2 are trimmed 5 and 10% under their binary weight, because the wiring on each bank node does not scale with the bit (``blocks/vco.spice``).
     - Row band_overlap of the oscillator bench at every corner, and ``test_tuning_figures`` (``tests/test_vco_bench.py``).
   * - 9
     - The bandwidth error stack sums to 18% (21% with RC spread) against the 16.7% that 2.5 to 3.5 MHz allows, and a 4096-cycle count is 3.9%.
     - high
     - The gain is counted at vmid and at the tap on the lock side for 16384 cycles each, and the trim code is rounded to the nearest step (``rtl/sequencer.sv``). The stack is 15.3% around 2.95 MHz.
     - Row bandwidth of the loop bench at every corner and channel, after trim. Each lock case of the logic bench checks the trim code within one step of the model's, and logic case calibration_fails covers a code out of range. ``test_rtl_check[trim_code_follows_gain]`` and ``test_rtl_check[trim_out_of_range_fails]`` (``tests/test_rtl.py``), ``test_measured_gain_takes_the_lock_side`` and ``test_trim_code_known_answer`` (``tests/test_model_bandsearch.py``).
   * - 10
     - Each modulus step is two oscillator periods, so the MASH 1-1 noise is 6 dB above the first estimate and the total passes 2 ps at 3.5 MHz.
     - medium
     - The MASH term is kept as the largest jitter entry, the device sources are allocated -216 dB, and the typical bandwidth is held near 2.95 MHz.
     - Row jitter of the loop bench at typical, a model estimate from simulated device noise and sensitivities. ``test_mash_variance_against_closed_form`` and ``test_mash_density_against_closed_form`` (``tests/test_model_noise.py``) check the MASH term. The reference receiver, the pump's UP source and the divider below about 100 kHz still miss their allocations, which is open in ``doc/failures.md``.
   * - 11
     - A channel change across the integer boundary while locked, written as three separate registers, detunes the loop by 625 MHz after the first write.
     - medium
     - NINT and FRAC are double-buffered and commit together on the FRAC1 write (``rtl/registers.sv``), and every commit restarts the band search and trim (row 26).
     - Logic case integer_boundary, from 8.124 to 8.126 GHz with NINT and FRAC0 staged first and no loss of lock. ``test_rtl_check[channel_commits_on_last_word]`` (``tests/test_rtl.py``).

Review of the first transistor loop
-----------------------------------

The first landed design was read as netlists, benches and waveforms, with operating points run where a question needed them. The figures of these cases come from the schematics of that design.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The top lv varactor slice holds 1.59 V DC gate to channel at vtune 0.6 V at typical (1.91 V with the swing at fast) against 1.32 V, and gate tunnelling puts 11.6 nA (31.7 nA at fast) into vtune against the 4 nA hold budget.
     - high
     - Every slice is a thick-oxide sg13_hv_nmos at L 0.45 um (7.43 nm of oxide), and the three top slices sit in an isolated p-well (kit isolbox) with their bulk at vtune. No thin-oxide device touches the tank (``blocks/vco.spice``).
     - Rows vco_stress, vco_standby_stress and vco_leakage of the oscillator bench at every corner. The bench reads 0.010 to 0.012 nA into vtune at every corner and at most 1.265 V on a thin-oxide device, at fast (schematic). Tests ``test_stress_picks_the_worst_pair_and_run``, ``test_leak_picks_either_end`` and ``test_a_node_that_cannot_be_read_prints_nothing`` (``tests/test_vco_bench.py``). From the zero start Newton finds a false solution with the well's edge diode in breakdown, so the standby and lock benches solve their parts first and hold them while the whole operating point is found (``tools/standby.py``, ``tools/loopruns.py``).
   * - 13
     - The tank swings 0.11 to 0.28 V peak a side over bands and corners, current-limited and clamped by the DC-coupled pair's base-collector junction. div2 passes 0.2 of it, the divider run drove it with 0.8 V from 20 ohm, so division at the real swing was never measured, and outbuf gives 0.18 V differential peak-to-peak.
     - high
     - The core bases are AC-coupled through xc_cross and biased 0.83 V under vcc. The coil is 1.0 nH from a capacitance budget of each side (row 24), and the tail current follows the band code. div2 takes about 0.43 of the swing, and outbuf takes 0.6 of it into 250 ohm loads (``blocks/vco.spice``, ``blocks/coil.spice``, ``blocks/div2.spice``, ``blocks/outbuf.spice``).
     - Row out_swing of the oscillator bench at every corner, which also prints the tank swing (vco.swing_v). The divider run drives div2 through 20 ohm with the oscillator bench's lowest tank swing at each corner, at the top of the highest band (``benches/divider.sp``), and judges rows divider_count and divider_toggle. Those swings are copied into the deck, so they must follow any change of the oscillator. At slow above about 8.45 GHz the second divider cell makes runt pulses, so the run holds slow at 8.40 GHz, and that case is open in ``doc/failures.md``.
   * - 14
     - One en drives bias, refrx, vco and outbuf, and div2 and the divider have no enable or reset, so standby can't be built and the divider wakes with its start phase anywhere in 3.2 ns.
     - high
     - rf_en gates the RF tail bias (vbn_rf, from a second replica loop in ``blocks/bias.spice``) and enables the oscillator, div2, the divider and outbuf. div_rst parks div2 and the divider (``blocks/div2.spice``, ``blocks/mmd.spice``), and the sequencer releases it on a reference edge with the start count.
     - Rows standby_stress, standby_startup, standby_first_edge and standby_first_edge_delay of the standby bench, logic case standby_and_wake, ``test_rtl_check[standby_order_and_wake]`` (``tests/test_rtl.py``) and row relock. The standby bench gives every figure at every corner. At slow the first divider edge came 1.114 ns after R1 even with the least start count, so CTRL.start_edge can release div_rst on the falling ref_clk edge instead, and logic case wake_on_the_falling_edge and ``test_rtl_check[wake_on_the_falling_edge]`` check that release (standby runs, schematic).
   * - 15
     - With vbn off, cml2cmos holds 1.96 to 1.99 V across its thin-oxide sinks and comparator pair for the whole standby.
     - high
     - With rf_en low, thick-oxide switches (xmw_p, xmw_n) open the level shift, and the comparator gates and the output are pulled to ground (``blocks/cml2cmos.spice``).
     - Row standby_stress of the standby bench at every corner. The bench finds every thin-oxide device of the synth within 1.269 V with rf_en low at fast, 1.214 V at typical and 1.154 V at slow (schematic). Tests ``test_flattening_names_every_thin_oxide_device_with_its_nets``, ``test_the_worst_pair_is_found_in_either_order`` and ``test_a_missing_voltage_or_no_device_fails`` (``tests/test_standby.py``).
   * - 16
     - The div2 tails sit at 0.36 V VCE (base-collector forward by 0.33 to 0.46 V) at the clock crossing at every corner.
     - medium
     - The clock bases sit one VBE and 0.11 V under vcc, about 1.6 V, which leaves the tails about 0.6 V of VCE (``blocks/div2.spice``).
     - The divider run at the measured swing, rows divider_count and divider_toggle. No bench prints the tail VCE, which was read from operating points.
   * - 17
     - The coil's loss has no temperature coefficient, so Q stays 11 at 125 C instead of about 8.2.
     - medium
     - The series loss resistors r_p and r_n carry tc1 = 0.0035, the top metal's coefficient (``blocks/coil.spice``).
     - The oscillator bench at slow (125 C), through rows range_low, range_high, band_overlap and out_swing. No bench prints the coil's Q.
   * - 18
     - The lock decision's drift bound (50 ps over 256 cycles) passes steady frequency errors of 40 and 55 ppm, and its tests run at an average of 16 where the bench uses 64.
     - high
     - The decision bounds the slope of the 64-cycle moving means at 10 ppm (lock.drift_ppm, ``tools/lockcheck.py``).
     - ``test_drift_bound``, with 7, 13, 40 and 55 ppm of either sign under the bench channel's own modulator pattern, and ``test_bench_settings`` (hold 256, average 64), both in ``tests/test_lockcheck.py``. Rows lock_tt and lock_corners take the decision.
   * - 19
     - The correction check passes any rise of vtune, so a dead offset sink (0.9 ns UP pulses unbalanced) passes too, and the start error is 0.21 ns, not 0.3 ns, because it is taken against a fixed 0.6 ns.
     - high
     - The transistor run starts 0.3 ns later than the lock offset that the settling run measured at the same corner, and its change of vtune over the ten cycles must lie between 2/3 and 3/2 of the model's from the same start (``tools/loopruns.py``).
     - Row model_agreement of the lock bench, with ``test_correction_check``, ``test_correction_check_refuses``, ``test_place_reference_known_answer`` and ``test_place_reference_error_sign`` (``tests/test_loopruns.py``). model_agreement is not met. The ten cycles agree within 20.2%, 12.3% and 33.9% at typical, slow and fast, but the settling run differs by 116.8%, 29.9% and 112.3% (clean-clone ``.ci/run``, schematic with the stand-in), which is open in ``doc/failures.md`` and stands in ``signoff/pending``.
   * - 20
     - The settling run's vtune load is the typical 0.44 pF at every corner, the fast count margin rests on a chosen 100 ps co-simulation delay, and the bench's own measurements (lock voltage, band pick, edge placement, final decision) have no tests.
     - medium
     - The lock bench measures the running oscillator's vtune load at the corner's lock voltage and takes the d_cosim delay from the clock-to-output delay of the kit's sg13g2_dfrbp_1 at the corner, and prints both (lock.vtune_load_pf, lock.cosim_delay_ps).
     - ``test_lock_voltage_known_answer``, ``test_pick_band_keeps_the_nearer``, ``test_place_reference_known_answer``, ``test_predict_edges_known_answer``, ``test_check_placement``, ``test_decide`` and their refusal tests (``tests/test_loopruns.py``). The load and flop measurements are ngspice runs of the bench with no test of their own.

Review of the revised plan
--------------------------

The revised plan (standby enables, divider reset, program-load strobe, AC-coupled core, rated varactor, coil budget and swing targets) was reviewed the same way, against the specification and the plan only. The figures of these cases are computed from the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At wake the PFD's hold is released by a ref_clk flop 0.2 to 0.5 ns after R1, so it misses R1, holds DN for 2.6 ns (0.96 pC) and pairs every divider edge with the next reference edge. Relock takes about 1.76 us.
     - high
     - hold and offset_en change on the falling ref_clk edge, and at wake hold is released half a reference cycle after div_rst, before R1 (``rtl/sequencer.sv``). The pump and the PFD share hold.
     - ``test_rtl_check[standby_order_and_wake]`` (``tests/test_rtl.py``) checks that hold falls on the falling edge half a period after div_rst. Logic case standby_and_wake checks the wake order, the standby bench prints the PFD's UP pulse at R1 (standby.up_pulse_ns), and row relock releases the pump on the falling edge. The UP pulse at R1 is 0.940, 1.628 and 0.708 ns at typical, slow and fast, so R1 pairs with the first divider edge (standby runs, schematic).
   * - 22
     - p0..p2 load only on the program-load strobe, which div_rst stops, so the first cycle after release runs on the last word. The first edge lands 0.73 ns early to 0.24 ns late (1.46 ns early from a cleared register) against a 0.3 ns window.
     - high
     - The program register in ``blocks/retimer.spice`` is transparent while div_rst is high, so it follows the start count, and the strobe is gated by div_rst, so no rf_en or div_rst edge clocks the modulator.
     - Rows standby_first_edge and standby_first_edge_delay of the standby bench and divider_release of the divider run. Logic case standby_and_wake checks the start count on p in standby. Tests ``test_release_finds_r0_r1_and_the_first_edge``, ``test_release_on_the_falling_edge_pairs_with_the_rising_edge_after_hold``, ``test_release_choice_takes_the_falling_edge_only_where_the_rising_one_cannot_reach`` and ``test_start_count_puts_the_edge_nearest_the_offset`` (``tests/test_standby.py``). With the release edge and start count chosen per corner (the falling edge and 14 at typical, the falling edge and 12 at slow, the rising edge and 11 at fast) the first divider edge comes 0.5925, 0.6399 and 0.5748 ns after R1, inside the 0.3 to 0.9 ns row (clean-clone ``.ci/run``, standby runs, schematic).
   * - 23
     - A rated varactor needs more area (sg13_hv_nmos has 7.43 nm of oxide against 2.24 nm) and loads vtune more. Keeping R3 C3 at 4.8 ns does not hold the margin, because 1.2 pF with 4 kohm gives 54.2 degrees at 2.95 MHz.
     - high
     - The oscillator's vtune load with the hv slices stays near C2/2. The filter adds no C3 and keeps R3 at 10.8 kohm, and C1 and C2 are 30 pF and 0.7 pF for margin over the whole window (``blocks/lpf.spice``). Bandwidth and margin come from the simulated impedance of the filter with the oscillator attached, including the RC branch of the varactor gates (``model/filter.py``).
     - Rows bandwidth and phase_margin of the loop bench at every corner and channel. The oscillator bench reads the vtune load by AC (vco.vtune_pf) at 0.29 to 0.37 pF over vmid plus or minus 0.4 V at every corner (schematic). The fault filter_c1_plates must fail phase_margin.
   * - 24
     - Twice the inductance with half the padding drops the top band to 7.9 GHz, because 0.42 pF a side of bank, varactor, core and loads can't halve, and Q at 125 C is 8.2, not 8.5.
     - medium
     - The coil is 1.0 nH, chosen with the core current from the capacitance budget of each side that heads ``blocks/vco.spice`` (pad, bank, varactor, core and wiring, coil, div2 and outbuf inputs).
     - Rows range_low, range_high and band_overlap of the oscillator bench at every corner, and ``test_tuning_figures`` (``tests/test_vco_bench.py``).
   * - 25
     - A channel word written in standby crosses to the divider clock at the first 100 us refresh and is applied with the old band and trim. From 8.0 to 8.4 GHz that needs 1.78 V more on vtune (2.0 V at slow), past the window.
     - medium
     - The sequencer takes the committed word only when a calibration begins, so a refresh runs on the word in use with its band and trim. A word committed in standby is applied at wake with a new band search and trim (``rtl/sequencer.sv``).
     - Logic case channel_in_standby. It locks at 8.0 GHz, writes 8.4 GHz in standby, checks that the refreshes run on the old word and band with no calibration, and then locks at 8.4 GHz after wake.

Second reading of the plan
--------------------------

A second reading of the plan and the specification raised the cases below. Each was worked through with the block figures of the design at the time.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A channel change that keeps NINT keeps the band and trim. From a lock at 8.125 GHz near vmid, a FRAC write for 8.4 GHz needs 275 MHz more, while band 4 spans 8.078 to 8.354 GHz over the whole window at typical (oscillator fit of the lock bench), so the loop can't lock. A smaller move locks outside vmid plus or minus 0.4 V with a stale trim and no flag.
     - high
     - Every committed change of the NINT and FRAC word restarts the band search and gain trim, one written during standby included (``rtl/registers.sv``, ``rtl/sequencer.sv``).
     - Logic case frac_change. It locks at 8.125 GHz, writes FRAC0 alone with no effect on the loop, then commits 8.4 GHz with FRAC1 while locked and checks band, trim code, lock and frequency there. Logic case channel_in_standby covers a word written in standby (row 25).
   * - 27
     - The modulator runs on the divider clock, whose single periods are the modulus times the divide-by-2 period: 11 x 246 ps = 2.71 ns at 8.12 GHz, and about 2.5 ns with a high band during the search. A flow constrained to 3.2 ns can show positive slack and still corrupt the fraction.
     - high
     - The modulator and the divider-side count now run on the program-load strobe, which has the same single periods (``rtl/synth_logic.sv``, ``rtl/word_crossing.sv``). The flow must constrain the strobe to its shortest single period, about 2.5 ns, and keep 3.2 ns for ref_clk only.
     - Open. The flow is not built, so rows flow_routing, flow_setup and flow_hold and this rule (flow_divider_clock) stand in ``signoff/pending``.
   * - 28
     - Relock is judged after 100 us of standby, but no maximum standby is set. After 10 ms at slow the 4 nA leakage budget alone moves the filter by about 1.4 V, to a rail, and the oscillator wakes far off frequency. The gate leakage of the lv varactor (row 12) made this worse.
     - high
     - In standby the sequencer wakes every 31250 reference cycles (100 us) and runs the loop closed for 1024 cycles on the word in use, with no calibration (state REFRESH in ``rtl/sequencer.sv``). The thick-oxide varactor removed the gate leakage (row 12).
     - Logic case long_standby, 10 ms of standby on the slow plant (``tests/cases/plant_slow.json``), checks a refresh every 100 us, no calibration, band and code kept, the filter voltage restored at wake, and relock. Row relock of the loop bench includes a 10 ms standby at every corner and channel. Tests ``test_long_standby_refreshes`` (``tests/test_model_scenarios.py``) and ``test_refreshes_counts_wakes_and_longest_hold`` (``tests/test_logic.py``).

Review of the calibrated loop
-----------------------------

The calibrated loop (model, pump, loop, lock, standby and logic benches at every corner) was read as netlists, benches and run folders of a clean-clone sign-off, with the model replayed from the runs' own files and short transistor runs where a question needed one. Rows 29, 30, 37 and 38 are repaired by the model and sign-off work that follows this one, so they say only what stands today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The settling run releases hold 0.28 ns after a divider edge and 0.72 ns before the next reference edge. The transistor PFD pairs the divider edge first and the model pairs the reference edge first, which alone makes step_error_pct 116.8% at typical.
     - high
     - The settling run now releases hold on the falling ref_clk edge before 20 ns, and the model's preset start takes the same release (``tools/loopruns.py``). The pump bench measures the PFD's blind time after hold with divider edges 0.2 to 1.0 ns after the release and prints pfd_blind_ns (stretch row pfd_blind; ``PumpMeasure.blind_time``, tests ``test_blind_time_lies_between_the_latest_miss_and_the_earliest_edge``, ``test_edges_read_at_the_pins_in_both_orders`` and ``test_edges_refuse_a_missing_release_or_column`` in ``tests/test_pump.py``). The model's step and the lock bench's edge pairing do not take the blind time yet.
     - Open. The preset start's comparison, now start_error_pct, reads 9.9 to 24.6%. Row model_agreement stands in ``signoff/pending`` with its figures.
   * - 30
     - step_error_pct is the worst cycle-by-cycle difference over a pull-in from a preset start, and the ten cycles start both runs at one absolute phase, so it measures alignment and the lock offset rather than a response to a phase step.
     - high
     - The settling run steps its reference by +0.15 ns once its lock decision holds and by -0.15 ns 600 ns later, and the model starts from the run's own state at each step and takes the same step. step_error_pct is the worst of both steps and the ten cycles, which start each run from its own lock plus 0.3 ns (``tools/loopruns.py`` step_response_error, tests in ``tests/test_loopruns.py``).
     - Open. The steps read 11.4 to 27.4% and the ten cycles 30.0 to 48.6% in the clean-clone runs with the divider's regulator (40.1 to 50.2% before it). The lock bench draws the first step beside the model (``loopruns.plot_step``, tests ``test_step_plot_is_written_with_the_error_of_its_records`` and ``test_step_plot_refuses_records_that_cannot_be_compared``), and ``doc/plots/phase_step_tt.png`` is that of the second clean-clone run. Row model_agreement stands in ``signoff/pending``.
   * - 31
     - Each charge-curve point was the first cycle after a 60 ns hold with the bench switch still ramping, so the in-band floors, the pump gain behind the trim and the model's lock offset followed a measurement error of 35 to 80 fC a point.
     - high
     - Each point now runs ten cycles at its phase after a 400 ns hold, with the bench switch off from the third cycle, and the curve is the mean of cycles 7 to 10 (``tools/pumpmeasure.py``, steady). The folded term comes from 240 cycles of the transistor PFD, pump and filter driven with the bit-exact MASH 1-1 edges of the 8.2 GHz channel, fitted with four cycles of linear memory and the nonlinear terms of the cycle and the one before, and driven with the whole sequence (``model/phasenoise.py``, fold_cycles). The trim constant follows the steady-state gain (``model/trim.py``, ``rtl/sequencer.sv``).
     - Rows fold_margin and fold_settle of the loop bench at every corner, and the in-band and Banerjee rows printed on and off. Tests ``test_folding_of_a_linear_run_is_nothing``, ``test_folding_of_a_quadratic_run_against_closed_form``, ``test_folding_catches_a_factor_of_two``, ``test_folding_refuses_a_swapped_sign``, ``test_folding_of_the_mash_sequence_matches_the_curve``, ``test_linear_memory_folds_nothing``, ``test_loop_gain_sets_the_timing_of_the_folded_charge`` and the refusals (``tests/test_model_noise.py``), ``test_settled_mean_of_a_settling_block`` and the steady tests (``tests/test_pump.py``).
   * - 32
     - In steady state the charge slope with the offset on fell across the spread, 385 to 322 uA at typical and 392 to 247 uA at slow, so the offset lowered the in-band floor by 3.3 dB at typical and raised it by 12 dB at slow.
     - high
     - The dump switch's gate now falls in time (a 12 um latch with 32 um pull-downs in the up level shifter), a 320 um cascode holds the up sources' drain, the output switch is 32 um, and the PFD's reset no longer grows with the phase (up on the lower device of the coincidence stack, 66 fF on rst). Across the spread the slope now moves by 1 to 4% at typical, 6 to 17% at slow and 8 to 10% at fast (``doc/failures.md``).
     - Row fold_margin (device floor less folded term, offset on, at least 6 dB), which is not met and stands in ``signoff/pending`` with its figures and the attempts in ``doc/failures.md``. Rows lock_offset, lock_offset_mismatch, ref_spur and pump_stress of the pump bench.
   * - 33
     - At every wake the comparator gates of cml2cmos reached 1.60, 1.50 and 1.34 V for 1 to 3 ns, because the level shifter opened before the sinks were up, and the standby row judged DC points only.
     - high
     - A clamp held from a node that a copy of the sink current pulls down keeps the comparator gates low until the sinks carry current, and a pmos on rf_en sets it again at once when rf_en falls (``blocks/cml2cmos.spice``). fo1 now rests low in standby.
     - Row standby_stress, now printed for the DC points, the rf_en fall run and the rf_en rise run of the standby bench. Tests ``test_a_nanosecond_excursion_is_found_on_its_device_in_either_order``, ``test_the_transient_window_leaves_out_what_lies_outside_it``, ``test_coarse_samples_a_missing_node_or_a_garbled_file_fail`` and the fall-run tests (``tests/test_standby.py``). cml2cmos stays within 1.30 V. The running divider's keeper nodes took the row to 1.386, 1.401 and 1.469 V (clean-clone run), so the CMOS cells and the retimer now run from their own regulator (``blocks/divreg.spice``) at about 1.09, 1.12 and 1.06 V, and the row reads 1.277 and 1.316 V at typical and fast (standby runs build/sim/sb_tt_u and sb_fast_u in the regulator's work tree, schematic). At slow the divider stays within 1.310 V, but the pump's lowb at the fall run's start, 1.401 V, keeps the row in ``signoff/pending``: bleeds that held it down cost the charge curve its linearity and were taken back (``doc/failures.md``).
   * - 34
     - div2's first cycle after release depended on the tank's phase, so the first divider edge had two positions 0.32 ns apart and the bench measured one phase.
     - high
     - div2's reset pull is removed by a CML flop clocked by the tank, so the first divide-by-2 cycle is a whole one at every phase (``blocks/div2.spice``). The probe's rerun on a short first cycle is gone, and a short first cycle now fails the run.
     - Row standby_first_edge, printed for the wake and for four probes a quarter tank cycle apart at every corner. The relock model takes the probe farthest from the lock offset (``tools/plantmeasure.py``, first_edge). Tests ``test_the_probes_release_at_four_tank_phases``, ``test_a_short_first_cycle_fails_the_probe_without_a_rerun``, ``test_phase_offsets_put_each_latency_on_the_wake_release`` and ``test_worst_offset_is_the_one_farthest_from_the_lock_offset`` (``tests/test_standby.py``).
   * - 35
     - The divider run drove one swing a corner, below the least at slow and under the largest at fast, at 8.4 GHz where slow's top band reaches 8.53 GHz, and the cml2cmos tail sat in triode.
     - medium
     - The divider run drives the corner's least and largest tank swing at the top band's upper end (``benches/divider.sp``). The second CMOS cell's latches were made fast enough for 8.532 GHz at slow (``blocks/mmd_cell.spice``). The comparator's shift resistor is 6.3 kohm, which lifts the pair node to about 0.14 V.
     - Rows divider_count and divider_toggle at both swings and every corner. The tail headroom is only part of what was asked (``doc/failures.md``).
   * - 36
     - The core's VCE against BVceo rested on a comment, the vtune load had no bound, the least tank swing was printed for one band only, and several reasons beside devices were false.
     - medium
     - The oscillator bench measures the breakdown of a core device on its own 2.1 kohm base feed and prints the margin, prints the tank swing of every band at both window ends and the vtune load at five points, and the false reasons are corrected (``benches/vco.sp``, ``blocks/vco.spice``, ``blocks/outbuf.spice``, ``blocks/bias.spice``).
     - Rows vco_tank_swing and vco_vtune_load (band from ``tools/vtune_band.py``, with ``tests/test_vtune_band.py``) are met. Row vco_breakdown is not met and stands in ``signoff/pending`` with its figures.
   * - 37
     - The clean-clone sign-off took 62 minutes and about 355 CPU-minutes, so a 2-core machine could not finish it inside CI's 120 minutes.
     - high
     - The C1 fault is judged on a short filter bench (``benches/filter.py``, row filter_margin). The divider and oscillator decks keep only the vectors they read, and the divider run stops after its last edge with a 5 ps largest step; the standby transients hold their start through conductances that end at time zero instead of .ic; the lock bench solves each seed deck once and shares fit points with its band search; the noise seeds start from the fallback that converges at slow. Every trial, kept or not, is in ``doc/failures.md`` with its figures.
     - Open. A clean-clone ``.ci/run`` took 32 minutes and 208 minutes of CPU, against 30 and 200. With the divider's regulator one took 27 minutes and 153 minutes of CPU and the next, with the same simulations and figures, 44 minutes and 241, so the machine's speed varies by 1.6 to 1.9 times and ci_time stands in ``signoff/pending`` with both. The lock bench's figures changed with its reference steps, and the other figures of the README's table follow the later runs. ``.ci/run`` prints its wall time and CPU at its end.
   * - 38
     - The oscillator bench printed 0.010 to 0.012 nA into vtune while the loop bench's plant took 2.2 to 3.8 nA, the current of its own 10 Gohm convergence shunts.
     - medium
     - Not repaired yet.
     - Open, with the model and sign-off work that follows.
   * - 39
     - The pump's thin-oxide stress was 1.3175 V at fast against 1.32 V, from the dn inverter's overshoot.
     - medium
     - Not repaired. An input logic rail 35 mV under vdd with 8 kohm and 10 fF on the up and dn pins reached 1.267 V at fast, but left the standby bench's reference-path operating point failing at typical, so the pump was taken back to its form before it. Pin filters with inner plates reached 1.298 V but slowed the dn steering and broke before make, and were taken back too (``doc/failures.md``). Park devices now hold the PFD's evaluate stacks in hold (``blocks/pfd.spice``).
     - Row pump_stress of the pump bench at every corner (met, 1.314 V at fast); the 50 mV margin stands in ``signoff/pending`` as pump_stress_margin.

Review of the macro against the logic
-------------------------------------

The pins of ``blocks/synth.spice`` were read port by port against the ports of ``rtl/synth_logic.sv``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - synth had no ref_clk pin. The logic runs on ref_clk, so it could not be connected to the macro at any corner, and no bench put the macro and the logic together, so nothing compared the two.
     - high
     - The receiver drives the PFD's net, ref_pfd, and through a two-inverter buffer on vdd the pin ref_clk (``blocks/refrx.spice``, ``blocks/synth.spice``), so the logic's load never reaches the PFD's edge. Every transient deck with the receiver loads ref_clk with the logic's clock input (``benches/logic_clock.spice``), and the wake's logic stand-in is clocked through it.
     - Test ``test_every_analog_side_port_of_the_logic_is_a_pin_of_synth`` (``tests/test_macro_pins.py``). Rows lock_offset and lock_offset_mismatch of the pump bench and standby_first_edge of the standby bench at every corner, from runs with ref_clk loaded.
