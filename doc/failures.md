# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Modulator and its co-simulation

- **The co-simulated modulator stepped twice a clock.** adc_bridge gives X between its two thresholds, and in Verilog both 0 to X and X to 1 are rising edges. The wrapper now takes an input as 1 only when it is exactly 1, and the bridges use one threshold at vdd/2.
- **Registers stayed unknown after reset in the testbench.** rst_n was low from time zero, so the asynchronous branch never saw a falling edge, and no clock came during reset. The testbench now drives rst_n high, low and high again, and every deck holds rst_n low across at least one clock edge.
- **A relative path to the compiled modulator hung ngspice.** d_cosim opens the image from ngspice's working folder, printed "Unable to open input file" and then waited for ever. Every deck gives the absolute path.
- **The first co-simulation deck exercised only two moduli.** A fraction of one half gave p = 4 and 5 only, so p1 and p2 never moved. The deck uses a fraction that gives p = 3 to 6.

## Lock decision

- **A divider 100 ppm fast passed as locked.** Over 256 cycles the phase error ramps by only 82 ps, and the moving mean stayed inside the 50 ps window. The decision now also bounds the straight-line drift of the moving mean across the hold window (`lock.drift_ps`).
- **The drift fit was biased by the modulator pattern.** A fit to the raw phase errors read -91 and +72 ps for a drift of 81.6 ps. The fit now runs on the moving means.
- **A steady error of 40 or 55 ppm passed as locked.** The drift bound was 50 ps across the 256-cycle hold window, which a steady error reaches only at 61 ppm, and the tests ran at an average of 16 cycles where the bench uses 64. The decision now bounds the slope of the moving means at 10 ppm (`lock.drift_ppm`), and its tests run at the bench's hold of 256 cycles and average of 64 with 7 and 13 ppm of either sign, 40 and 55 ppm, under the bench channel's own modulator pattern.
- **The settling time came out half an average late.** The trailing 64-cycle mean was dated at its last cycle, 0.1 us after the middle of its span. Each mean is now dated at the middle of its span, and a 300 ns exponential settles within 0.1% of its analytic time.

## Lock bench

- **The settling run stopped at once with "timestep too small".** With uic every node started at zero while the supplies were already on, and the bandgap's output follower could not converge. The run now starts from the operating point, with the filter's initial conditions applied in it.
- **The whole transistor deck was far too slow for a settled run.** 100 ns of it took 1571 s of CPU at typical with the first versions of the blocks and 1264 s with the final ones (`make lock-cpu`, 2.4 ps steps), so 2 us of settling would take about seven hours. The lock bench uses two runs instead. The settling run keeps bias, refrx, pfd, pump and lpf on transistors and replaces the oscillator and dividers with a stand-in fitted to the oscillator run at that corner. The cycles run has every block on transistors and starts in lock.
- **Runs with XSPICE devices crawled.** An XSPICE device sets the transient truncation tolerance to 1, which forced tiny steps through every edge. The lock decks set `xtrtol=7`.
- **The whole deck's operating point failed once the final divider and pump were in**, with VBIC self-heating nodes at NaN from the first Newton steps and gmin and source stepping both giving up. The cycles deck shunts every node with 10 Gohm (`rshunt`) and sets a junction gmin of 1e-11 S, which draws 0.24 nA from the filter. The node shunt alone failed at fast, and a gmin of 1e-10 S failed at typical, so the operating point of this deck stays fragile.
- **The settling run failed at slow and fast.** At fast its operating point did not converge, and at slow it stopped at 15 ns with too small a time step in the reference receiver's bias device. With the same 10 Gohm node shunt the fast run goes through, and the slow one gets to 30 ns (see below).
- **The whole deck's operating point failed with initial conditions on the tank nodes.** The cycles run now sets initial conditions on the filter only, and the oscillator starts from numerical noise within about 3 ns.
- **The oscillator fit's operating point failed with the whole divider as load.** The fit deck loads div2 with a replica of the first divider cell's clock pair instead.
- **The filter's C3 counted 0.12 pF of oscillator load, but the oscillator presents 0.44 pF.** The varactors' coupling capacitors and well junctions load vtune more than the first estimate, so the 0.4 pF of C3 in total was passed before the filter added anything. The filter now adds no C3 capacitor, and R3 is 10.8 kohm to keep the 4.8 ns time constant. The loop bench now judges bandwidth and margin with the oscillator's own load.
- **At slow the bandgap core sat 22 mV from saturation.** The core pair's collectors follow vcc less a pmos |VGS|, which is 1.31 V at ss and 125 C, so at 2.375 V the large device's collector was only 22 mV above its base and the small device's 75 mV, and 25 mV less supply saturated the core. Every deck had to find the core through gmin stepping at slow, and the settling run's failures there named core devices. The mirror is now 10/2 um and the small device's collector resistor 30 kohm, which leaves 0.24 and 0.21 V at slow and 1.37 V of VCE at fast, under 1.4 V with the bases driven by the vbg follower. vbg moves by under 1 mV.
- **Above 90 C the HBTs' thermal nodes stopped the settling run at reference edges.** A deck of the bias and receiver alone showed it in 2 s of CPU: with the kit's self-heating on in any one HBT of the receiver, the run failed 30 ps after a corner of the reference source's edge with too small a time step, reported in whichever VBIC device was checked last, with the ss and the tt models alike from 90 C up. A sine or 300 ps edges from the source, or reltol 1e-4, let it through, but reltol 2e-4 and 3e-4 did not, so no tolerance is relied on. Self-heating is off in every HBT of the bias and of refrx. They heat by 3.3 K at most, which moves ref_clk by 0.03 ps at typical.
- **The reference started a whole swing away from its steady state.** The source sat at its low level for the operating point, so the receiver's coupling capacitors charged to it and the first edges drove the input bases above vcc for about 60 ns. The lock decks now hold the source at its mean until its first edge, as a reference that runs long before the loop starts.
- **At slow the settling deck had no operating point from a cold start.** Newton, gmin stepping and source stepping all fail once the pump is attached to the bias, although each converges alone, and the event-driven stand-in defeats Newton even from a converged starting guess. The run now builds its operating point in steps: the bias and receiver alone and the pump and filter alone, then every transistor block together from those with the stand-in's divider output held low as it starts, solved by a pseudo-transient of 1 us in 1 ns steps (ngspice's own fallback, in 100 ns steps, fails), and the settling run from that. With the first oscillator and divider the settling run at slow then locked 0.682 ns late, settled in 0.96 us and held within 6.3 ppm (schematic, oscillator and dividers fitted).
- **The settling run's oscillator load was the typical 0.44 pF at every corner, and its d_cosim ran with ngspice's default 1 ns delay**, so the stand-in divider ran the first nanosecond of every period on the old modulus. The bench now measures the running oscillator's vtune capacitance at the lock voltage of each corner (0.418 pF at typical) and gives d_cosim the clock-to-output delay of the kit's sg13g2_dfrbp_1 at that corner (217 ps at typical). The stand-in clocks the modulator from a strobe that follows its divider edge by the transistor divider's own strobe delay, and loads each word through a register on the divider edge.
- **The oscillator fit and the whole deck had no operating point with the first divider cell running.** At the operating point the AC-coupled clocks of div2 and of the first cell sit balanced, so both latches of each toggle loop are half open and the loops have no stable state. The fit deck, which had loaded div2 with a replica of the old cell's clock pair, now loads it with the first cell itself and its level converters, and both the fit deck and the cycles deck hold div_rst high for the operating point and release it at 0.1 ns, before the tank has started.
- **The whole deck's operating point converged or not on small changes of any block.** At fast it converged with the first bias and failed with the core's new collector resistor or with self-heating off in the receiver alone. The cycles deck now starts from nodesets of the bias and receiver, the pump and filter and the loaded oscillator, each solved alone.
- **The first ten cycles with the new divider corrected the wrong way (-6.7 mV).** The warm-up pass ran to 7.5 ns, whose last divider edge closed the start count's short period, so the loop was released before the divider edge ahead of it, the PFD paired that edge first and began with a 1 ns DN pulse. The warm-up runs to 10 ns again, and the placement refuses a release that comes before the divider edge ahead of the target.
- **The whole deck's operating point converged only by chance.** With rf_en high the balanced clocks of div2 and the divider leave their toggle loops without a stable state, and the operating point converged or failed with small changes of any block (it failed once at typical and once at fast). The cycles deck now computes it with the RF group off, as in standby, wakes it at 0.1 ns and releases div_rst at 8 ns, once vbn_rf has settled (7 ns at typical). This adds 8 ns to each pass. With the oscillator's previous version the operating point then converges at typical and fast in 10 to 20 s.
- **The bench replaced signoff's .spiceinit in its run folder**, which dropped ng_nomodcheck, norefvalue, numdgt and the source path. It now copies signoff's file and appends its own line.
- **The transistor run's start error was taken against a fixed 0.6 ns**, which left 0.21 ns at typical, where the loop locks 0.69 ns late. The run now comes after the settling run and starts 0.3 ns later than the lock offset that it measured at the same corner.
- **The correction check passed any rise of vtune**, so a dead offset sink with 0.9 ns UP pulses passed too. The model now runs the ten cycles from the same start, and the transistor run's change of vtune must lie between 2/3 and 3/2 of the model's.

- **The whole deck's operating point failed at typical and slow with the isolated-well varactor.** Plain Newton from the zero start lands in a false solution of the kit isolbox: its p-well edge diode (dinneredge_mod, bv 9.7 V, nbv 0.1) is driven about 9.9 V into breakdown behind its series resistance and vtune is pulled below ground (minimal deck: -2.36 V at 27 C, -2.64 V at 125 C, right at -40 C). The named dsub_mod diode is only the last device checked on a NaN solution. gmin stepping alone fixed typical but not slow, and nodesets of the bias and pump alone converged at slow for one trim code and not the next. The transistor run now starts from nodesets of three parts, each solved alone: the settling run's pseudo-transient seed of bias, receiver, PFD, pump and filter, and the RF group (bias, oscillator, coil, outbuf, div2, divider) with rf_en low, with vtune set at the lock voltage (benches/lock/seed_rf.sp, Runner.transistor_seed).
- **The settling run's comparison with the model read 155% at fast from the pairing alone.** The bench paired each reference edge with the nearest divider edge, the model with the edge its PFD pairs. When the first divider edge came 67 ps before the release, the PFD missed it in both runs and started with a 2.5 ns UP pulse, which the model recorded as +2.29 ns and the bench as -0.66 ns. The transistor edges are now paired as the model's PFD pairs them (tools/loopruns.pfd_phases), with the model's own reset pulse.
- **The transistor runs corrected far faster than the model after hold.** The pump's dn and offset sinks took 200 to 300 ns to reach their current after hold fell (offset 0 uA at 20 ns, 58 uA at 300 ns of 77 uA at typical), so both runs, released from hold, saw mostly up charge at first (fast: +301 mV in ten cycles against the model's +113 mV). Fixed in the pump (pump board 18:03): the sources stay biased in hold, and the offset reaches 77.9 uA 10 ns after hold.
- **The lock bench took 26 to 60 CPU minutes a corner.** KLU in the whole deck (12% a step), saving only the vectors each run reads (about 10%), 2.5 ns oscillator fit points measured over their last 1 ns (about 1.2 MHz above a 4 ns run at every point, so the gain does not move) and 5 ns vtune-load runs brought the part before the settling run from 390 to 246 s at typical.
- **The whole deck's operating point failed at slow and fast with the pump of 18:51.** Both nodeset choices failed in b7_slow and b6_fast, and "parts" now fails at typical too. Holding the same part voltages as .ic gave an operating point, but the transient then stopped at its first step, because the settling deck's bias (rf_en tied to en) had its RF outputs on while vbn_rf was held at 0, and the pump was solved with preset1 high, so its held preset switch pulled vctrl 78 mV towards vmid in the first 10 fs. The runner now has a third choice, tried first, with the two nodeset choices as fallbacks, that holds as .ic the bias and RF group solved with rf_en low, the pump and filter solved with preset off and vctrl at the lock voltage (seed_pump.sp takes {preset}), and the receiver and PFD from the settling deck's pseudo-transient (Runner._held_seeds). It converges at every corner with vctrl steady within 0.04 mV.
- **In the clean-clone run the ten cycles stopped at slow and at fast.** At slow the 21.5 ns warm-up pass held only two divider edges, because the first edge comes about 15 ns into the run there, and at fast the model's filter fit inside the lock bench missed the simulated impedance by 3.5%, from the held pump's negative conductance above 10 MHz (the loop bench had been mended for it, the lock bench's plant not). The warm-up runs 25 ns, and the plant's network takes the pump as its capacitance at 1 MHz as the loop bench does. With both, the bench ran through at fast (run /tmp/runs/lock_fast: locked, ten cycles counted right, +262.8 mV against the model's +250.8 mV).
- **At slow the reference could not be placed on the warm-up's last divider edge.** The settling run locked (-1.23 ppm), but the release for a reference edge placed on that edge came at 21.577 ns, before the divider edge at 21.714 ns ahead of it (run /tmp/runs/lock_slow). A placement needs the period before its divider edge to hold the offset, the start error, the receiver delay and half a period (3.13 ns at slow), and a modulus-12 period is 2.93 ns. The warm-up and the ten cycles are now one ngspice run that pauses at 25 ns: the bench predicts the coming divider edges from the moduli and the last period's rate, places the reference on the first edge whose period leaves room for the release, moves the reference pulse and the hold release inside the paused run and resumes it, and refuses the run if either lands elsewhere. At slow this placed the reference right and every period counted right (run build/cpu_lock/r3_slow). The one run also saves the 22 ns that the ten cycles spent simulating the warm-up again.
- **A settling run paused at 1 us and resumed stopped at slow** with too small a time step in xbias.xqsmall at 1.337 us (run build/cpu_lock/r3_slow), after "too many iterations" at the pause itself. The run also had the KLU solver, and its pause fell 0.6 ns after a reference source edge, on the receiver's output edge. The settling run now keeps the default solver and pauses only 0.25 ns after a source edge, before the receiver moves, where its steps are 50 to 100 ps. Paused at 1.003 us and 1.201 us and resumed, it ran through at every corner (runs build/lk1_tt, lk1_slow, lk1_fast). Which of the two changes mended it was not separated.
- **The ten cycles waited for the whole settling run, and the settling run for the warm-up.** The settling run took the stand-in's strobe delay from the warm-up, and the ten cycles took their start from the settling run's final lock offset, so the three runs followed one another (36 to 46 minutes a corner in the clean-clone run). The stand-in now clocks its modulator on its own divider's falling edge. Through the word register every strobe that leaves the word settled before the next one gives the same moduli, and at typical and fast the settling run gave the same offset, settling time and step errors as before. The settling run starts beside the warm-up and pauses at 1.0 us and then every 0.2 us until the 64-cycle mean of its phase error has stayed within 20 ps over the last 64 of them (tools/lockcheck.estimate_offset). The ten cycles start on that estimate while the settling run goes on to 2 us, and start_error_ns is still taken against the hold window's offset. The estimate stood at 1.201 us at typical and slow and at 1.003 us at fast, within 3, 9 and 1 ps of the final offsets, and the bench took 29, 30 and 33 minutes a corner with the machine fully loaded (runs build/lk1_tt, lk1_slow, lk1_fast).
- **At slow the new stand-in started the modulator's first word one divider period later.** The first word after the modulator's reset is unknown for one period in both stand-ins, and its period moved from the fifth to the sixth divider period, before the release at 20 ns. The loop then met the reference at another phase, and it settled in 0.852 us instead of 0.334 us, with 6.53 ppm of drift in the hold window instead of -1.23 ppm (run build/lk1_slow). At typical and fast the unknown period stays where it was.

- **At slow the ten cycles could not be placed: the oscillator ran at 8.082 and 8.198 GHz over the warm-up's last two periods.** The first divider edge came 14.3 ns into the warm-up, later than before, since div2's release is retimed on the tank and cml2cmos holds its comparator gates until its sinks are up, so the 25 ns pause held only three edges after the start count, and the first whole period still ran 1.4% slow while the tank grew (run build/sim/v_lock_slow, periods 3.217 and 3.171 ns). The warm-up now pauses at 30 ns.
- **The seeds of the whole deck failed at every corner once the merged blocks came together** (cycles_rf_seed at typical and slow, cycles_held_pump_seed at fast, all in the bias block's bandgap core xbias.xqsmall, in a clean-clone run). A seed run that fails is now run again with gmin at 1e-11, then with 10 Gohm on every node, then with both, then with 1 Gohm (`tools/simulator.py`, OP_FALLBACKS), and cycles_rf_seed converged at the first of these at slow.
- **The lock bench solved two seeds twice and sat through failed fallbacks it had already seen.** The settling run and the whole deck each solved the bias alone and the pump alone, with parameters that differ only in the release time, which no operating point reads. At fast both pump seeds failed plain and with gmin at 1e-11 before the 10 Gohm node shunt converged, and the held pump seed then failed the same two ways, so the clean-clone run spent 163 s of CPU on cycles_pump_seed and 130 s on the held seed's failures there. At typical and slow cycles_rf_seed failed plain only after 220 and 240 s of gmin stepping, source stepping and transient op, and converged with gmin at 1e-11 in 9 s. A seed deck is now solved once for the parameters that its netlist names, a deck made from the same seed file as one that converged starts with the option that converged there, and the RF seed starts with gmin at 1e-11. With gmin at 1e-11 the RF seed at fast converges in 11 s, and the floating CML tails of the RF group, which is off there, come out 0.09 V from the plain solution. In run build/sim/lk_fast_a the settling run gave the same figures as the clean-clone run, and the ten cycles counted every period right with start_error_ns 0.2535 against 0.2537, +162.7 against +163.0 mV of correction, 54.3 mW and 43.84% against 43.54% on the model. The pump seeds still fail twice at fast before the node shunt (88 s of CPU in build/sim/lk_fast_a). Starting them with the shunt at every corner would save that, but at typical and slow it moved floating middle nodes of the pump's switches by up to 1.2 V in the held seed, so it was not done. With these changes and the shared fit point below, the bench took 24.6, 21.3 and 29.7 CPU minutes at typical, slow and fast (runs build/sim/lk_tt_a, lk_slow_a and lk_fast_a) against 40.2, 39.5 and 49.8 in the clean-clone run. The machine carried less load than in that run, so the settling run and the ten cycles, which do the same work as before, took 0.68, 0.62 and 0.69 of their CPU there. Scaled by those shares, the bench would take about 36, 34 and 43 CPU minutes under the clean-clone run's load.
- **A point of the tuning curve lay 12.5 mV from a band-search tap.** The fit's five points and the band search's taps at vmid plus or minus vcc/8 fell 12.5 mV apart at typical (0.925 and 0.9375 V) and 3 mV apart at slow, so the oscillator was run twice at almost one voltage. A fit point within 15 mV of a point already measured on the same band now takes that point. With the clean-clone run's own points this moves the lock voltage by 0.1 mV and the gain near the channel by 0.04% at typical, and the trim code stays 24 (25 at slow). At fast the nearest tap is 28 mV away, which would move the gain by 0.8%, so it is not shared. In run build/sim/lk_tt_a the settling run held 0.7445 ns (0.7446 ns before), settled in the same 0.7784 us and ended with vtune 0.3 mV lower. Its drift over the hold window read +0.78 ppm against -1.08 ppm, because the slope of a line through 193 moving means of a locked loop moves with any small change of the stand-in's table. At slow (build/sim/lk_slow_a) the offset, settling time and vtune stayed as they were and the drift read 3.66 against 3.01 ppm. Every drift lies far inside the 10 ppm bound.
- **A longer largest step saved no CPU in either transistor deck.** Over the first 16 ns of the whole deck at fast, 2.4 ps steps took 131.7 s of CPU (6834 steps, 59 rejected) and 6 ps took 133.5 s (4545 steps, 997 rejected), because each longer step needs more Newton iterations and many are rejected. A truncation tolerance of 14 instead of 7 took 129.9 s at 2.4 ps with much the same steps and 137.2 s at 4 ps, and at 6 ps it stopped at 6.9 ns with too small a time step in the output buffer's tail device. Gear integration took 231 s (12258 steps). The settling deck at fast took 9097 steps over its first 300 ns with its 100 ps largest step and 8977 with 250 ps, at the same CPU, and the longer step moved the mean vtune over 250 to 300 ns by 1.7 mV. A print step five times longer gave the same steps in both decks. None of these was kept (decks in build/probe, from the clean-clone run's fast decks).
- **The settling run released hold 0.28 ns after a divider edge instead of on a falling ref_clk edge.** At typical the release at 20.0 ns came 0.72 ns before the next reference edge, so the PFD paired the divider edge at 19.725 ns first, and step_error_pct on the preset start read 116.7% (clean-clone run). The settling run now pauses at 14.05 ns, predicts the last falling ref_clk edge before 20 ns from the receiver's falls so far, and moves the hold and preset release onto it in the paused run. A run whose hold falls elsewhere is refused (`tools/loopruns.check_release`), and the model's preset start takes the same release. The release fell at 19.122, 19.295 and 18.999 ns at typical, slow and fast, and the preset start's comparison, now printed as start_error_pct, read 13.35%, 24.55% and 9.90% (runs build/sim/st_tt_a, st_slow_c and st_fast_c, schematic with the stand-in, against the model).
- **The preset start's comparison measured alignment after the release, not a step response.** The settling run now steps its reference source by +0.15 ns once its lock decision holds at a pause, and by -0.15 ns 600 ns later, by the same alteration of the source's delay in the paused run that places the transistor run's reference edge, and it ends 600 ns after the second step. The lock decision, offset, drift and levels come from the record before the first step. The model starts from the run's filter nodes (C1, vctrl, vtune) and moduli 64 cycles ahead of each step and takes the same step, and step_error_pct compares each run's phase less its own mean over those 64 cycles. Started at the run's own phase, the model read 29.4% and 30.3% at typical (build/sim/st_tt_a), because its lock lies 0.10 ns earlier (the charge curve's zero at 0.644 ns against the run's 0.747 ns) and it drifted towards it through the mean window and the step, so its first stepped cycle read -191.7 ps against the run's -150.0 ps. The model now starts as far from its own lock as the run is from its mean. On the same waveform this gives 12.9% and 11.9% at typical (the plant measured again at typical for the check), and the bench gives 11.4% and 12.3% at typical, 19.0% and 18.5% at slow and 22.4% and 27.4% at fast (build/sim/st_tt_c, st_slow_c, st_fast_c). At slow the error is spread over the whole window. Even before the step the modulator's pattern on the phase differs from the model's by up to 30 ps a cycle, and once that pattern is taken out, the run settles more slowly than the model, 20 to 28 ps behind it 10 to 20 cycles after the step. At fast most 10-cycle spans agree within 4 to 8% of the step, and the worst comes from single cycles, about every 37 cycles (cycles 77, 115, 153, 189 and 226 of the +0.15 ns step's record), where the run's divider edge comes 20 to 38 ps earlier than the model's. Their cause was not found. The settling run now ends 1.21 us after the pause at which its lock decision holds (1.604, 2.004 and 1.403 us at typical, slow and fast) and took 787, 826 and 719 s of CPU (636 s at typical in build/sim/st_tt_a, which did the same work on a less loaded machine) against 549, 516 and 598 s before (runs build/sim/lk_tt_a, lk_slow_a and lk_fast_a of the previous bench), and the whole bench took 28.9, 27.6 and 30.8 CPU minutes against 24.6, 21.3 and 29.7. At slow the lock decision holds only at 2.004 us, so its run grows most.
- **The settling run at slow stopped at 1.524 us with too small a time step in xbias.xqreplica** (run build/sim/st_slow_b), 40 ps after a reference source edge, after its new pause at 1.403 us for the lock decision. ngspice goes on to the next command after a failed transient, so the run still reached its next pauses, and the bench read a record that ended at 1.524 us as if it reached 1.806 and 2.008 us and measured vctrl and vtune as 0 V. A pause is now refused when the log shows a failed transient or the record stops short of it (`tools/loopruns.check_paused`). The lock decision is checked 0.4 us after the estimate's pause and then every 0.2 us, until 2.4 us at the latest, and with that schedule the slow run went through, locked at 2.004 us (build/sim/st_slow_c). Whether the pause itself caused the failure was not separated.
- **A clean-clone run timed out the divider run at typical after 10 minutes and the standby run at fast after 15 minutes**, with the time-outs set at one and a half times each bench's CPU on a lighter machine, because under the whole sign-off's load (about 10 runnable simulations on 8 cores) a bench gets less than one core (run /work/ci_D, 44 minutes and 280 CPU minutes, exit 1, against 32 minutes and 208 CPU minutes for the run before it with the same benches). The oscillator, divider and standby benches have 30 minutes again and the pump bench 20. No whole run has been made with them.
- **In two clean-clone runs the settling run locked at no corner, with 153 to 160 slips in its hold window.** The clones lay in folders named with a capital (/work/ci_A and /work/ci_B), and ngspice lowercases a model line, quoted strings too, so d_cosim looked for /work/ci_b/build/rtl/mash11_cosim.vvp, found nothing, and ran on with two warnings and no modulator, and the bench took the run for a loop that would not lock. In the first of the two the slow corner's settling run also stopped at 916.2 ns with a time step of 1.25e-22 s in xbias.xqreplica, on that same deck without a modulator. The lock decks now name a copy of the image beside them, with no folder (`Runner.image`), a model line whose image has capitals is refused, and a log that shows the image unopened or the co-simulator's counts mismatched fails the run (tests in `tests/test_loopruns.py`). Hand runs of the 916 ns deck stopped at the same point with a truncation tolerance of 14 and with itl4 at 100, and ran past it with gear integration and with abstol 1e-10 and vntol 5 uV (build/scr/settle_slow), but the deck had no modulator, so nothing was changed for it.
- **The ten cycles from each run's own lock read 40.3%, 41.5% and 50.2% at typical, slow and fast.** The model starts the same distance past its own lock (the charge curve's zero) as the transistor run is past the settling run's offset, 0.2565, 0.2721 and 0.2535 ns. It then corrects by +122.1, +116.8 and +114.6 mV against +171.3, +161.0 and +162.7 mV on transistors (runs build/sim/st_tt_a, st_slow_c and st_fast_c). From the transistor run's own phase it read 21.3%, 20.3% and 43.5% in the clean-clone run. The model's lock lies 0.10, 0.16 and 0.08 ns earlier than the settling run's (0.644, 0.542 and 0.661 ns against 0.747, 0.703 and 0.736 ns), so its start sits lower on the charge curve and it corrects about 30% less. The difference therefore comes from the lock offset that the model takes from the charge curve, which the steps take out.
- **The settling run at typical was refused with hold falling 22 ps after its release**, once ref_clk carried the logic's clock input (run build/sim/lock_tt_a). The run's largest step is 100 ps, and ngspice takes no time point at a release moved into the paused run, so it sampled the 50 ps fall 11 ps in and 89 ps past its end, and the crossing interpolated between those samples came 22 ps after the source's. The check now holds every sample of hold between the source's ramp started 20 ps early and 20 ps late (`tools/loopruns.check_release`), which bounds the fall as closely as its samples allow. The rerun at typical then passed it (build/sim/lock_tt_c).

In the clean-clone `.ci/run` (schematic, settling run with the stand-in) the loop locks at every corner. The settling run holds the divider edge 0.743, 0.754 and 0.734 ns after the reference edge at typical, slow and fast, settled in 0.724, 0.852 and 0.538 us with -0.24, 6.53 and -0.20 ppm of drift. The ten cycles started on the estimates 0.746, 0.762 and 0.735 ns, count every period right and correct a start about 0.25 ns late by +176.8, +197.6 and +173.8 mV against +161.4, +196.3 and +168.8 mV in the model, and the synth draws 43.2 mW at typical. The lock bench took 35.0, 37.1 and 42.6 CPU minutes and 23, 25 and 26 minutes wall.

Open, with no fix yet:

- **The model does not follow the settling run's reference steps within 20% at every corner, nor the ten cycles.** With the release on the falling ref_clk edge and the steps of +0.15 and -0.15 ns once locked, step_error_pct reads 11.4% and 12.3% at typical (build/sim/st_tt_c), 19.0% and 18.5% at slow (st_slow_c) and 22.4% and 27.4% at fast (st_fast_c) on the steps, and 40.1%, 41.5% and 50.2% on the ten cycles (schematic with the stand-in, and every block on transistors, against the model). The preset start reads 13.36%, 24.55% and 9.90% (start_error_pct). At slow the run settles more slowly than the model after the step, and at fast single cycles about every 37 cycles differ by up to 38 ps. On the ten cycles the model's lock lies 0.08 to 0.16 ns earlier than the settling run's, so from its own lock it corrects about 30% less. Earlier attempts, from the preset start: the settling run's own release time given to the model, the transistor edges paired as the model's PFD pairs them (163% to 118%), and the pump biased through hold (the ten cycles from 2.7 times the model to 18.55%).
- **The whole `.ci/run` takes 50 to 54 minutes and about 323 to 348 CPU minutes** (two clean-clone runs of the same figures), against about 30 and 200. The lock bench takes 35 to 51 CPU minutes a corner over the two runs (in the first: settling run 15 to 17, the whole deck's 64 ns 13 to 18, oscillator fits, vtune loads, seeds and the model's measurements about 6), and signoff queues it after the oscillator, loop and pump runs and the pump's eight mismatch samples, so it starts about 12 minutes into the spec check. With the settling run beside the warm-up and the ten cycles on its estimate it takes 23 to 31 minutes wall instead of 36 to 46, and the spec check ends after 38 to 42 minutes. The faults take 9 minutes after it (the C1 fault reruns the loop bench at every corner, two at a time). Starting the tank already swinging gains nothing, because the oscillator cannot start before its RF bias has ramped (about 6 ns), and a lock offset from the pump's charge curve (0.616 ns against the settling run's 0.743 ns at typical) would start the ten cycles 0.17 ns late instead of 0.3.

## Charge pump, PFD and filter

- **In hold the pump leaked 4.7 to 6.7 nA into vctrl at the slow corner.** The up and dn inputs were gated with a NOR of hold, so hold turned both output switches on and the off-state leakage of the up sources reached vctrl through xmupo. The gating was changed to a NAND with hold_b, which parks both currents on the dump node in hold, and the leakage fell to at most 66 pA at slow and 12.5 pA at typical.
- **A pulsed set-reset driver for the up switch gates did not release the up switch between pulses.** The latch was flipped only by short edge pulses, so nothing restored its state between edges, and the quiet-window current read 361 uA into vctrl, then a sink of only 20 to 31 uA with the latch started in reset, where the 71 uA offset was expected. The pulsed drivers were dropped, together with a later variant with pulsed pull-ups that gave 260 fC from a 0.8 ns up pulse, and the latch nodes of the fast shifter now drive the switch gates directly, which brought the quiet current back to 71.4 uA with 240 fC from the same pulse.
- **At code 63 and vctrl 1.9 V the up current sagged to 615 uA against 771 uA of dn.** The output switch had been narrowed from 24 to 12 µm, which doubled the charge from 0.35 ns pulses, and together with the 12 kohm unit resistors it left the up sources too little headroom near the top of the window. The up units were doubled to 24 µm over 8 kohm resistors, with the reference diode scaled to match, and since the new units alone reached only 662 uA the switch was also widened to 16 µm, which gave 749 uA against 774 uA at typical and 579 uA against 670 uA at the slow window top of 1.775 V, where the 12 µm version had given 447 uA.
- **With half the dump follower tail the dump node sat 0.65 V above vctrl under 0.35 ns up pulses.** With xmtl at four devices the follower had 50 uA of tail and could not sink the net 70 uA that reaches the dump node between pulses at code 30, so the dump node stayed 93 to 188 mV high even at 0.8 ns pulses and the charge per cycle did not settle. The tail was restored to eight devices for 100 uA, after which the dump node stayed within 40 mV of vctrl at 0.8 ns with 245 fC per pulse.
- **The drain of the thin-oxide dn switch, ydo, idled at 1.18 V and peaked at 1.39 V.** The cascode gate vcn was biased at 1.59 V, and the drain of an open dn switch floats up toward vcn. The resistor under vcn was cut from 60 to 44 kohm and the diode xmcd doubled to 2.67 µm, which holds vcn near 1.31 V, and in operation and in hold ydo then peaked at 1.14 V with 1.03 V from gate to drain at typical and 1.15 V from gate to drain at slow.
- **Once vcn was lowered to 1.31 V the up switch no longer followed the up input.** The shifter cascodes still shared vcn and their lower gates starved the thin-oxide pull-downs that must overpower the latch, so at typical a 0.6 ns pulse delivered no up charge, 0.85 and 1.0 ns pulses left the switch on into the quiet window, and at slow no pulse up to 0.5 ns delivered any up charge. The cascodes were given their own tap vcasb, 10 kohm and 0.125 V above vcn, and at typical 0.5 and 0.75 ns pulses then delivered 86 and 217 fC with the quiet current back at 72 uA.
- **No operating point of the pump with the bias could be trusted.** Newton, gmin and source stepping failed for most steering states, at slow even when started from the exact solution, and ngspice's transient fallback then returned currents 1 to 3 uA off. The pump bench uses no operating point. Every run starts from zero with the supplies ramped over 20 ns (60 or 150 ns when the bandgap stops the first try), the pump is held while the bias settles, and a bench switch holds vctrl until the cycles start.
- **The hold leakage read plus and minus 0.8 uA from one time step to the next.** The held-vctrl runs take microsecond steps, and the trapezoidal rule rang on the source's current. Those runs set xmu to 0.4, which damps the rule, and the leakage then reads 2 to 43 pA at typical as a mean from 10 to 100 us after hold.
- **The dn and offset sinks came up slowly after hold or a code change.** One 12.5 uA unit drove nbias, and enabling the sinks connects their gates, 3.7 pF at code 26 and 9 pF at code 63, from ground to nbias, so at code 63 the dn current read 364 uA at 0.6 V 200 ns after the change, against 727 uA settled. Eight units now drive nbias and the current is settled within 200 ns at every code.
- **The PFD's coincidence gate left its stack node at -0.28 V**, so xmand_na held 1.48 V from drain to source for most of each cycle at typical. Both 3 um stack devices pushed their channel charge into the node when up and dn fell at reset. The stack is now 1 um with 20 fF on the node, and the flops' clear devices are 1 um, which leaves xup at -0.06 V instead of -0.1 V at fast. The reset pulse grew from 170 to 270 ps at typical (380 ps at slow, 195 ps at fast).
- **The pump's code and hold gates left their stack node up to 0.16 V below ground** after hold moved, 1.36 V across xmna at typical. Each pump_nand2 now has 20 fF on its stack node, and the up and dn gates take up and dn on the lower device, so the node never floats in operation.
- **The up and dn gates coupled their output edges into hold_b every cycle**, 0.1 V above vdd at fast (1.36 V across the hold inverter), once they took hold_b on their upper device. A 20 fF plate on hold_b now takes those edges. A hold inverter four times as wide held hold_b as well, but loaded the hold pin so that its kit driver's edge put 1.38 V across the inverter at fast.
- **Removing the drift before the tone took part of the ripple with it.** A straight line fitted to two cycles of vtune alone read a 2 mV tone as 1.82 mV. The line, the tone and its harmonics are now fitted together, which raised the reference spur by about 1 dB.
- **Two of eight mismatch samples stopped the bench's oscillator runs with too small a time step**, at the last time point in a div2 or outbuf transistor. The runs now go 50 ps past their last window, and a run that still stops is taken again with a 25% finer step, which got both samples through.
- **The net charge per cycle drifted by about 3 fC a cycle after the bench released vctrl.** While the PFD is held the dump node sits 60 to 80 mV above vctrl, and it takes several cycles to follow vctrl once pulses come. The lock offset takes the fourth cycle below the zero and the third above it, which lie within 0.6 fC of the settled charge at typical (2 ps of offset).
- **The PFD's floating nodes were kicked past the rails at fast.** yup and ydn floated high from the fall of ref to its next rise and the precharge of xup kicked them to 1.38 V through the pull device; the precharge stack node next to vdd was kicked to 1.38 V by rst; xup and xdn fell to -0.11 V when the clear device turned off; ref and div from the kit inverters overshot by 70 mV. 1.39 V across xmup_clk and xmdn_clk at fast, 1.34 V at typical. Fix: yup and ydn are static (a pmos on ref_i beside the pull device), the hold device is first in the precharge stack, ref and div reach the flops through 1 kohm and 60 fF, xup and xdn carry a half-size dummy on both_b that takes back the clear device's charge and a 7 fF plate, and the stack nodes, both_s, rst and the outputs carry cmim plates. 1.308 V at fast, 1.27 V at typical.
- **A series resistor alone at the PFD inputs made it worse (1.53 V on ref_i).** The flops' gates kicked the resistor-fed node through their own overlap capacitance. The 60 fF plate after the resistor takes those kicks.
- **The pump's static enables were kicked by the level shifters.** The 2.5 V edges of the hv shifters coupled into the thin-oxide nand and inverter outputs that drive them (en_b at -0.078 V, off at 1.34 V at fast), and larger drivers made it worse. The code and offset enables and the preset decode are now thick-oxide gates (pump_hinv, pump_hnand2, pump_hnor2), so no thin-oxide device sits on those nodes.
- **The hold pin put 1.354 V across the hold inverter at fast**, from the overshoot of the kit inverter that drives it. The pin reaches the inverter through 20 kohm and 10 fF (about 0.2 ns), and the inverter is twice as wide with a 38 fF plate on hold_b.
- **up_g, dn_g, up_i and gdnd overshot by 50 to 70 mV at fast.** 15 fF plates on up_g and dn_g, 6 fF on up_i, dn_i and dn_b_i, 10 fF on gdno and gdnd, and xup3 at 2/4 um, which drives a single 8 um pull-down.
- **The static runs read trapezoidal ringing as stress (1.397 V at fast).** Their steps reached about 100 ps at input edges, and the node voltages alternated from step to step (1.07, 1.34, 1.20, 1.29 V). The static runs force time points for 0.6 ns after each input change (5 ps for the first 0.15 ns), which reads 1.315 V, for about 15 s more CPU a corner. The lock runs were checked against a 2.5 ps reference run of three cycles at fast, which reads at most 1.316 V in the pump and under 1.30 V in the PFD (build/pump/scratch/run_fast5_fine, an earlier step of the same fix). Damping with xmu=0.4 was tried and dropped, because it read under the 2 ps peaks (both_b 1.27 V against 1.28 to 1.32 V).
- **The charge curve's flat top at slow was the measurement.** Each point is one cycle, and at slow the pump's answer (0.3 ns through the up gates and 0.4 to 0.55 ns of switch-gate ramp) ran past the end of that cycle's window from about 0.75 ns of phase. A single-cycle block now runs two quiet periods and adds the first less the second to its charge (tools/pumpmeasure.py with_spill). At slow, code 36, old blocks: slopes above 0.45 ns 324, 341, 322, 321 uA where they read 363, 252, 110, 4 uA.
- **Up pulses under about 0.8 ns lost charge (a step in the charge curve).** The up switch gate fell through 8 um pull-downs against an 8 um latch and took 0.4 to 0.55 ns at slow, so short pulses never turned the switch fully on. At slow, code 35, the slope between 0.15 and 0.3 ns was 982 uA against 350 uA elsewhere. The pull-downs are 16 um under 40 um cascodes and the latch 4 um, and the slopes from 0 to 0.9 ns are 307, 391, 404, 351, 310 and 289 uA (build/pump/scratch/curve_slow16).
- **After hold the dn and offset sinks took 200 to 300 ns to reach their current** (offset 2 uA at 100 ns, 60 uA at 300 ns of 78 uA at tt), and the up sources 60 to 140 ns, because hold turned the bit enables off and the select devices then recharged about 4 pF of source gates. hold no longer reaches the bit enables. The sources stay biased and parked on the dump node, the offset current goes to the dump node through its own switch while it is off or held, and the dump feed is always on, so the dump node stays balanced. The offset current is 77.9 uA 10 ns after hold falls (build/pump/scratch/hold17). This closes the open item on the up sources' recovery after hold. The pump now draws its operating current in standby.
- **Parking the offset sinks at zero drain voltage in hold kicked their gates by 80 mV at release**, because the sinks sat in triode and their channel charge went onto the shared gates when xoff rose by 1.1 V. The dump switch xmofd keeps them in saturation through hold.
- **The dump follower was saturated whenever the pump was quiet with the offset on.** Between up pulses the 3/16 dump feed puts the offset's 80 uA into the dump node, and only the longer up pulse of a locked cycle takes it out. The follower's 100 uA tail sank it only with dump 0.15 V above vctrl and took tens of cycles to recover (0.147, 0.093, 0.079, 0.066 V after 1, 3, 10, 29 cycles at 1.37 V, typical). Each up turn-on moved xp by that difference into vctrl, so the lock offset crept up for 20 cycles (0.573, 0.617, 0.638 ns after 4, 12, 20 cycles) and a cycle after a quiet spell carried up to 35 fC more than a locked one. The tail is 400 uA (xmtl m=32, pair and loads m=4): 0.660 and 0.667 ns after 12 and 20 cycles (build/pump2/scratch/L2, L4).
- **The loop bench's lock offset fell with vctrl (0.42 ns at 1.37 V) although the pump's does not.** Its points at the other lock voltages ran after the 0.963 V curve with 60 ns holds, and the bench switch set vctrl but not the filter's zero node (R1 into C1, 220 ns), so vctrl relaxed toward the zero node after release and the pump's own output capacitance added charge to the cycle. A settled lock at code 34, typical, reads 0.617, 0.634 and 0.622 ns at 1.371, 0.963 and 1.6 V (build/pump2/scratch/L1). tools/pumpmeasure.py now holds every block whose vctrl differs from the block before for the full 1.2 us preset (hold_times).
- **The pump bench's lock offset was read before vctrl settled.** Four cycles below the zero read 0.045 ns under the settled value at 1.37 V. The run took twelve cycles below the zero and three above. The charge per cycle still creeps by 0.2 to 0.4 fC a cycle after twenty cycles at any phase, so no count gives a settled lock, and eight below with two above read the same 0.654 ns as twelve and three (code 36, 0.948 V, typical, runs build/cpu_pump/scratch/s1 to s6). The run now takes eight and two.
- **The pump bench took 4 to 5 minutes of CPU a corner and each mismatch sample 3.5 to 4.4.** The lock runs take eight cycles below the zero and two above, the gain run steps from vmid at 1.6 ns and takes the vmid frequency from the band search's run of the same band (a count from 1.0 ns read 4 MHz low at slow, one from 1.6 ns is within 0.5 MHz of one from 3 ns), and the charge curve holds the PFD only through the first block's power-up, which takes 24% of its time points out. A mismatch sample runs only what lock_offset_ns needs (the band search, the gain runs and one lock run shared by the three channels at the 8.2 GHz vtune load, within 2 ps of three separate runs on sample 1). The nominal runs now take 3.0 to 3.5 minutes and a sample about 2.0 (runs build/cpu_pump/t2_tt, t2_slow, t2_fast and m2). A 40 ns settle after a mode change in the static currents run read the dn currents 5 to 10% wrong, so it stays at 200 ns.
- **The pump tools counted other runs' CPU.** Each run's CPU was the change of RUSAGE_CHILDREN around it, so inside the loop bench, where the noise runs finish in a second thread meanwhile, the charge curve read 197.5 s of CPU in 106.8 s of wall time. Each run's CPU is now read from its own process (os.wait4), in the standby and noise tools too.
- **The loop bench's charge curve was the first cycle after a 60 ns hold.** The window of that cycle started about 0.85 ns after the bench switch was released, while its gate was still ramping (5 ns), and a first cycle differs from settled cycles at the same phase by 35 to 80 fC. The model's pump gain, lock offset, trim constant and folded noise all rested on it (8.2 GHz at typical: 327.9 uA and 0.609 ns with the offset on, in-band floors -96.18 and -89.00 dBc/Hz on and off, trim constant for 2.95 MHz 2.895e8 Hz/V, run build/sim/loop_tt_before). Each point now runs ten cycles from the bench switch, and the curve takes the cycles among 7 to 10 (tools/pumpmeasure.py steady).
- **Ten cycles at one phase walked vctrl by hundreds of mV.** Every cycle at a phase away from the lock offset puts the same charge on C2, and within 0.35 ns of the offset vctrl moved by up to 335 mV at slow over cycles 4 to 10 (build/sim/loop_slow_single) and by 709 mV at the far points at typical, where the slope at the lock offset read 414.6 uA and the trim constant for 2.95 MHz 2.306e8 (build/sim/loop_tt_single). Taking the points about the lock offset as two phases in turn, one on either side, cancelled most of that charge, but the pump's current tails after the later pulse then fell in the earlier phase's window: at slow the curve's lock offset read 0.405 ns where the run with the modulator's edges found 0.885 ns, and the bandwidth after trim fell to 1.72 to 2.05 MHz (build/sim/loop_slow_pairs, typical in build/sim/loop_tt_pairs). A first version of the pairs stepped the divider edge by up to 1.7 ns, and after a 1.4 ns step the divider source left the PFD a 0.2 ns low time and the PFD lost the edge (build/sim/loop_tt_pairfail). Each point runs at one phase again, alternately above and below the curve's centre so the walk that the zero node keeps through the next hold is turned back, and the walk stays open (up to 441 mV within 0.35 ns of the lock offset at typical, build/sim/loop_tt).
- **The run with the modulator's edges at the curve's lock offset walked vctrl by 266 mV in 240 cycles** (typical, offset on, build/sim/loop_tt_single), because a cycle's charge under the sequence also depends on the cycles before it, so the curve's lock offset left about 31 fC a cycle. A 48-cycle probe now moves the lock offset to where its mean charge is zero before the run.

- **The charge per cycle grew ever more slowly with phase across the modulator's spread, with the offset on.** In periodic steady state (eight cycles at each phase, the last four averaged, every bench switch off, tools/pumpmeasure.py pulsed runs from a scratch harness) the slope of a quadratic fit to the curve at lock − 0.3, lock and lock + 0.3 ns was 435, 340 and 244 uA at slow (code 36, 1.020 V), and the spread from one end to the other was 34 to 63% at the slow lock points, 25 to 51% at typical and 43 to 45% at fast (schematic, runs build/curve/slow_base, tt_base and fast_base). Sixteen cycles at each phase read the same (64% against 63%, build/curve/slow_base_c16). The waveforms of a settled cycle at slow (code 35, 1.165 V, 0.9 ns phase, with 10 ohm probes on the output, dn and offset paths) showed three causes. First, the switch gates: gupd, which turns the dump switch off, rose through the 4 um latch of the fast shifter from 0 to 2 V in 0.8 ns, so for the first 0.6 ns of each up pulse both switches conducted and only 110 to 290 uA of the 384 uA reached vctrl. How much of that reached vctrl depended on how far the pulse had run, because xp tracked the on-state of the switches. Second, the common drain xp moved by 0.1 to 0.25 V within each pulse (1.49 to 1.62 V at 0.8 V of vctrl, up to 1.76 V at 1.3 V, where the output switch ran in triode), and through the sources' gate-drain capacitance gp5 moved by 11 mV with it, about 6% of the up current. Third, the PFD's reset pulse grew from 488 to 575 ps between 0.3 and 0.9 ns of phase at slow, because both_s charged through the upper stack device, gated by up, for as long as up had been high before dn came. Note that in steady state away from the lock phase vctrl settles at the net current times R1 from the zero node, 0.2 to 0.27 V either side at lock ± 0.3 ns, so each point is taken at its own vctrl. Points at the lock phase preset 0.3 V either side read -9.3, -6.4 and -6.8 fC (build/curve/vs_E12m), so the level of vctrl alone does not bend the curve.
- **Decoupling the up sources' gates alone moved the lock offset out of its window.** 0.5 pF of cmim from each gp node to vcc for each unit (31 pF in all) cut the spread at slow, code 35, from 46 to 13% of the segment slopes (353, 356, 331 and 312 uA), but took 68 fC from the cycle at the lock phase, which moves the lock offset by about 0.2 ns to 0.8 ns (build/curve/slow_E1). It was not kept.
- **A cascode alone, or a faster latch alone, left most of the bend.** With one 320 um cascode under the sources the segment slopes at slow were 452, 394, 347 and 317 uA (36%), with a 12 um latch 352, 362, 279 and 268 uA (30%), with both 360, 376, 314 and 297 uA (23%), and a 0.5 pF dump plate on top of both gave 20% (build/curve/slow_E2, E3, E4, E6). An ideal follower on the dump node, tried only to find the cause, changed nothing (380, 377, 301 and 272 uA, build/curve/slow_E15), so the lag of the dump node behind vctrl is not the cause. An 8 um latch gave 23% and a pair of 32 um switches 37% (build/curve/slow_E17, E20).
- **Swapping the coincidence stack of the PFD alone made the reset pulse constant but left the pump's bend.** With up on the lower device, both_s sits at vss before dn comes, and the up pulse grows by 144 to 155 ps for every 150 ps of phase at slow where it grew by 155 to 190 ps. The reset pulse fell to 427 ps at slow and the segment slopes stayed at 385, 382, 305 and 268 uA (build/curve/slow_E12).
- **With the cascode, a 12 um latch, 32 um pull-downs and the swapped stack the lock offset rose to 0.74 ns.** The curve at slow was within 3% above lock − 0.15 ns, but the pump bench put the lock offset at 0.741 to 0.744 ns at typical with an injection term of 0.131 to 0.141 ns (build/sim/pump_tt_w1), because the faster turn-off took about 45 fC from every up pulse. A 2 um pull-up in xup2, which delays the turn-off, brought the zero back to 0.607 ns at typical and 0.553 ns at slow, and a 1 um pull-up overshot it to 0.46 ns with a 28% spread (build/curve/tt_E22w2, tt_E22w1).
- **The curve then still fell at both ends.** At the short end the up pulse at lock − 0.3 ns was only 0.68 ns at slow, so the turn-off started while gupd was still rising, and a gate that had not reached its rail fell early and cut the tail. A wider output switch added charge and pulled the lock offset to 0.45 to 0.48 ns, which made the short end worse (47% at slow with 24 um, build/curve/slow_E26). At the long end the 16 um output switch dropped about 0.38 V in triode near 1.5 V of vctrl, which took the cascode out of saturation. A 97 fF plate on the PFD's rst node lengthened the reset pulse to about 0.6 ns at slow, so the shortest up pulse of the spread was 0.85 ns (segment slopes 359, 356, 369 and 299 uA, build/curve/slow_P1), and a 32 um output switch with a 4 um pull-up in xup2 then held the long end too (373, 372, 360 and 359 uA, 6.4% across the fit, build/curve/slow_P2).
- **With both_s at vss the PFD's coincidence device held 1.327 V at fast.** dn's rising edge kicked both_b 67 mV over vdd through xmand_na, whose source now rests at vss (pump bench at fast, xmand_na drain to source). 20 fF on both_b held it to 1.281 V but lengthened the reset pulse to 0.77 ns at slow, so at the latest phase of the spread the reset ran into the reference's falling edge, 1.6 ns after its rise, and the last slope fell to 267 uA (build/curve/fast_F2, slow_F2). 8 fF on both_b with 66 fF on rst (in place of 97 fF) hold the reset at 0.60 ns at slow and xmand_na at 1.29 V at fast (build/curve/slow_F3, fast_F3).
- **With the both_b plate to vss the loop bench stopped at slow.** The operating point of its divider noise run, which loads the divider with a held PFD, failed on the bias's bandgap (xqsmall) with every plate from 6 to 14 fF, and passed with no plate or with the old PFD (build/sim/loop_slow_final, build/optest). The plate goes from both_b to vdd, which holds both_b the same way in operation, and the operating point then passes. The pump bench was run again with it at every corner (build/sim/pump_tt_final2, pump_slow_final2, pump_fast_final2) and gives the figures below to the last digit but 0.1 mV of PFD stress. The curves and the eight mismatch samples are from the plate to vss. With the offset fault's patch the lock offset at typical is 0.967 to 0.971 ns (build/faultcopy/build/sim/fault_tt).
- **The first code after power-up had too little up current at slow.** The cascode bias plate went to vcc, so the supply ramp lifted gcas with vcc, and the 12.5 uA sink took about 200 ns to pull it down to its level. The pump bench's first static segment read 269 uA of up current at code 35 and 0.6 V against 400 uA at the codes after it (a pump bench run at slow whose folder, build/sim/pump_slow_final, was reused for the run below). A plate of 2 pF to vss alone stopped the bias's start-up on a time step at fast with all three ramps (build/curve/fast_F1). The plate is split, 1 pF to vcc and 1 pF to vss, and the first segment reads 374 uA (build/sim/pump_slow_final).

- **Result on the final circuit, against the same measurement before the repair.** Twelve cycles at each of five phases from lock − 0.3 to lock + 0.3 ns, the last six averaged, centred on the lock offset of each channel from the pump bench, slopes of a quadratic fit at lock − 0.3, lock and lock + 0.3 ns (schematic). Before the repair the curve was centred on the old lock offsets with eight cycles a phase (build/curve/*_base).

| corner, code, vctrl | before (uA) | spread before | after (uA) | spread after |
|---|---|---|---|---|
| slow, 37, 0.808 V | 397, 340, 282 | 34% | 340, 352, 365 | 7% |
| slow, 36, 1.020 V | 435, 340, 244 | 56% | 409, 371, 333 | 21% |
| slow, 35, 1.165 V | 429, 326, 223 | 63% | 395, 365, 336 | 16% |
| tt, 37, 1.370 V | 439, 350, 261 | 51% | 435, 425, 415 | 5% |
| tt, 36, 0.945 V | 431, 383, 336 | 25% | 412, 410, 409 | 1% |
| tt, 35, 1.186 V | 432, 357, 283 | 42% | 405, 400, 395 | 3% |
| fast, 38, 1.054 V | 515, 424, 333 | 43% | 506, 477, 448 | 12% |
| fast, 36, 1.449 V | 430, 350, 271 | 45% | 475, 450, 426 | 11% |
| fast, 35, 1.163 V | 463, 380, 296 | 44% | 462, 441, 420 | 10% |

The runs are build/curve/slow_final, tt_final and fast_final. Across the modulator's own spread of ± 0.244 ns the spread is 6 to 17% at slow, 1 to 4% at typical and 8 to 10% at fast. The slope at the lock offset is now 0.85 to 0.95 of the static up current, where it was 0.70 to 0.85. The fit leaves 2.5 to 4 fC at typical, because the slope between neighbouring points still moves by up to 15% there (442, 403, 455 and 398 uA at code 37), and the dn flop's clock-to-output delay moved by up to 7 ps from one phase to the next in an earlier step of the same circuit (build/curve/tt_E16m).

The loop bench on the final circuit (model on block simulations, runs build/sim/loop_tt_final and loop_slow_final, with its own charge curve of one cycle after a preset) gives a bandwidth of 2.966 to 3.051 MHz at typical and 2.713 to 3.043 MHz at slow, a phase margin of 61.2 to 62.0 and 59.7 to 61.0 degrees, and relock in 0.355 to 1.062 and 1.014 to 1.197 us. Its in-band floor estimate at 300 kHz with the offset on is -100.6 dBc/Hz at typical and -97.5 dBc/Hz at slow, against -94.6 and -87.1 dBc/Hz with it off, where the clean-clone run gave -96.2 and -92.4 on against -89.0 and -97.0 off. The jitter estimate at typical is 1.375 to 1.521 ps, and the boundary spur -47.0 dBc at typical and -42.9 dBc at slow. The two runs took 6.6 and 8.2 CPU minutes.

The pump bench (`signoff sim` pump, schematic, runs build/sim/pump_tt_final2, pump_slow_final2 and pump_fast_final2, channels 8.0, 8.2 and 8.4 GHz) puts the lock offset at 0.622 to 0.635 ns at typical, 0.565 to 0.572 ns at slow and 0.664 to 0.676 ns at fast, at trim codes 35 to 38 and lock voltages from 0.81 to 1.45 V. The reference spur is -51.1, -54.9 and -48.0 dBc at worst, the hold leakage 0.042, 0.163 and 0.037 nA, and the largest thin-oxide stress 1.254, 1.210 and 1.314 V in the pump and 1.248, 1.180 and 1.310 V in the PFD. The eight mismatch samples at typical give 0.592 to 0.640 ns (build/sim/pump_tt_final). The PFD reset pulse is 403 to 405 ps at typical, 597 to 598 ps at slow and 280 to 281 ps at fast. The nominal runs took 77, 129 and 113 s of simulator CPU, and the eight samples 606 s.

- **The vdd logic of the up and dn paths left the rails by 20 to 55 mV at fast, which put 1.314 V across xdng.xmnb.** There are two sources. The kit inverter that drives each pin in the static runs overshoots it by 55 mV for about 35 ps, and every gate of the paths kicks its own output past the rail through its gate-drain overlap while its input moves. A chain of the same gates at fast with 0.2 ps steps (build/chain, schematic) shows the second mechanism: the output of a 2/4 um inverter rises 50 mV over vdd while its input climbs from 0 to 0.8 V in about 30 ps with the pmos still on. The charge that the overlap carries flows out through the pmos in triode as fast as it comes, so the excursion follows the input's edge rate and hardly the node's capacitance, which is why larger plates on ten nodes reached only 1.291 V. The pump bench reads the same with the step control it uses (static currents run at fast, build/run/b_static).
- **Filtering the pins alone moved the worst device inside the paths.** 2 kohm and 6 fF between each pin and its nand brought the pin nodes to 1.286 V, and the worst became gdnd at 1.309 V (build/run/a_static). Plates of 15 fF on dn_b_i and dn_i and 20 fF on gdno and gdnd gave 1.301 V (b2_static). 2/2 um for xdn2 and xdn3 gave 1.304 V in the static run but put dn_1 at 1.305 V in the lock run (c_static, e_lock), and 3 um pull-downs in xdno and xdnd gave 1.298 V (d_static). None of these were kept except the 3 um pull-downs.
- **Capacitors that cancel the overlap kicks did not work over a whole path.** A plate from the node two stages back to each output injects the opposite charge, and on one stage it held dn_b_i within 1.262 V and -0.001 V (10 fF from dn_g, build/chain). Each plate also couples the output's own edge back into the earlier node, which is already at its rail, and the best set over the dn path found by a search over the four plates and the xdn1 size still left 40 mV (build/chain/search.py).
- **A fix since taken back (see Standby): the logic ran from its own rail, vdl, 35 mV under vdd at fast.** vdl comes from vdd through 80 ohm with a 3 pF plate, and a 4.5 um thick-oxide nmos with its gate on vdd sinks 0.44 mA at fast, 0.24 mA at typical and 0.12 mA at slow, which puts vdl 35 mV under vdd at fast and 12 mV at slow while the logic is quiet (static currents runs, build/run/rail_fast and rail_slow), so the drop is largest where the edges are fastest. In lock the logic's own current adds about 10 mV. The hold inverter, both nands, the six inverters of the paths and the dn steering inverters sit on vdl. A node that is kicked 40 mV past vdl stays under vdd, and one kicked 40 mV under ground sees under vdd from a pmos source on vdl. The pins reach the nands through 8 kohm and 10 fF, about 120 ps, and 5 fF at each pin keeps the PFD's output load (with no plate there the PFD's xmand_na read 1.325 V at fast, build/run/l_lock). With 2 kohm and then 4 kohm the pin-fed nand devices still read 1.286 and 1.277 V (h_static, i_static). The rail took 0.034 ns and the 8 kohm filter another 0.04 ns off the lock offset at fast (0.678, 0.644 and 0.606 ns in build/run/b_lock, h_lock and k_lock, code 36 at 1.449 V).
- **A 6 um pull-up in xup2 brought the lock offset back and bent the typical curve.** It gave 0.628 ns at fast and 0.538 ns at slow (build/run/n_lock, n_lock_slow), but with a 6 um bleed on vdl the slopes at typical, code 35, read 366 to 421 uA (14%, build/run/curve_p1_tt). The pull-up stays at 4 um. A 10 pF rail plate or a 20 ohm feed with a 24 um bleed, tried to see whether the rail's droop under each pulse bent the curve, read 17 to 19% at typical, code 35, where the 3 pF, 80 ohm rail read 9% (build/run/curve_v1_tt, curve_v2_tt, curve_r_tt).
- **At slow the up shifter's lowb rested at 1.42 V whenever the pump was not held and no up pulse came** (standby fall run, xlsu.xmna between lowb and ground). An off pull-down's drain floats up under its cascode to within a threshold of vcas. A 2/2 um thick-oxide nmos on nbias sank a few uA from lowb and from low, which holds each node near vcas less the cascode's gate drive at that current. At slow lowb then rested at 0.72 V in the static currents run (build/run/rail_slow) and peaked at 1.170 V in the fall run (build/sim/final2_sb_slow). The bleeds went with the logic rail when the pump was taken back to its form before it (see Standby), so the fall run at slow again finds 1.401 V across xlsu.xmna between lowb and ground (clean-clone run of 3ad3b1d).
- **The PFD's evaluate stacks floated in hold.** With hold asserted the arm devices are off, and the evaluate devices, whose gates still see ref and div, kicked yup_s and ydn_s past the rails (1.34 V at typical and 1.42 V at fast across xmdn_eval in the fall run). A small nmos on hold now parks each stack node at vss. At 0.5 um its own gate kicked the node to -0.083 V as hold fell, 1.343 V across xmup_eval at fast (build/run/d_lock), and a 7 fF plate on the node held that to -0.041 V but lengthened the reset pulse at slow, because the node charges with yup at every reset (build/run/e_lock, p_lock_slow). The park devices are 0.3 um with 3 fF plates, -0.041 V and 1.301 V at fast (build/run/q_lock). In the wake run at fast the same kick put 1.316 V across xmup_eval as hold fell (build/sim/final_sb_fast), so hold now reaches the park gates through 20 kohm and 10 fF, about 0.2 ns, and the channel charge drains while the devices are still on.
- **The lock runs read trapezoidal ringing on both_b as PFD stress (1.325 V across xmand_na at fast).** After the pump's input changed, both_b read 1.314, 1.222 and 1.252 V at three successive 40 ps steps as it rose at reset (build/run/n_lock), and the figure moved from 1.305 to 1.325 V between circuits that differ only in the pump. both_b's own time constant was shorter than half the step. 12 fF on both_b with 56 fF on rst in place of 8 and 66 fF moves the reset pulse by under 10 ps and reads 1.304 V (build/run/o_lock).

- **Result on the circuit with the logic rail, the bleeds and the park devices.** The pump bench (`signoff sim` pump, schematic, runs build/sim/final2_pump_tt, final2_pump_slow and final2_pump_fast, channels 8.0, 8.2 and 8.4 GHz) reads the largest thin-oxide stress of the pump at 1.209, 1.160 and 1.267 V at typical, slow and fast, where it read 1.254, 1.210 and 1.314 V, so the pump keeps at least 52 mV of margin at every corner. At fast the worst is the nand device on the filtered dn pin (xdng.xmnb, gate to source, static currents run), and no node of the paths on vdl passes 1.255 V there. The PFD reads 1.245, 1.177 and 1.306 V. The lock offset is 0.552 to 0.556 ns at typical, 0.495 to 0.515 ns at slow and 0.592 to 0.606 ns at fast, about 0.07 ns lower than before, and the eight mismatch samples at typical give 0.533 to 0.575 ns (build/sim/final_pump_tt, the same circuit before the park gates' filter, which moves only at hold edges). The reference spur is -51.5, -55.6 and -48.3 dBc at worst and the hold leakage 0.042, 0.163 and 0.037 nA. The reset pulse is 430 to 433 ps at typical, 631 to 632 ps at slow and 289 to 291 ps at fast, 27, 35 and 9 ps longer than before, of which the pump's new input load gives about 19 ps at slow and the PFD's park devices and plates about 11 ps (lock runs of the new pump with the old PFD and the other way round, build/run/mix_slow and mix2_slow). With the offset fault's patch the lock offset at typical is 0.923 to 0.940 ns (build/faultcopy/tree/build/sim/fault_tt, 112 s). The nominal runs took 117, 153 and 153 s of simulator CPU and the eight samples 741 s. The charge curve (twelve cycles at each of five phases from lock − 0.3 to lock + 0.3 ns, the last six averaged, slopes of a quadratic fit at both ends and at lock, schematic, runs build/run/curve_r_slow, curve_r_tt and curve_r_fast, taken before the park gates' filter) reads as follows.

| corner, code, vctrl | before (uA) | spread before | after (uA) | spread after |
|---|---|---|---|---|
| slow, 37, 0.808 V | 340, 352, 365 | 7% | 310, 345, 380 | 20% |
| slow, 36, 1.020 V | 409, 371, 333 | 21% | 352, 358, 363 | 3% |
| slow, 35, 1.165 V | 395, 365, 336 | 16% | 381, 358, 334 | 13% |
| tt, 37, 1.370 V | 435, 425, 415 | 5% | 426, 414, 402 | 6% |
| tt, 36, 0.945 V | 412, 410, 409 | 1% | 401, 387, 372 | 8% |
| tt, 35, 1.186 V | 405, 400, 395 | 3% | 402, 386, 369 | 9% |
| fast, 38, 1.054 V | 506, 477, 448 | 12% | 500, 466, 431 | 15% |
| fast, 36, 1.449 V | 475, 450, 426 | 11% | 463, 440, 418 | 10% |
| fast, 35, 1.163 V | 462, 441, 420 | 10% | 453, 430, 407 | 11% |

The spread of one run at typical is good to about 5 points, because the neighbouring segment slopes scatter by up to 15% (382, 384, 426 and 335 uA at code 36). The same pump with the old PFD read 1.9, 13.7 and 0.2% at typical and with the new PFD but the old plates on both_b and rst 3.3, 4.9 and 1.7% (build/run/curve_v3_tt, curve_v4_tt). Across the modulator's own spread of ± 0.244 ns the spread is 2 to 17% at slow, 5 to 7% at typical and 8 to 12% at fast.

The standby runs (`signoff sim` standby, schematic, runs build/sim/final2_sb_tt, final2_sb_slow and final2_sb_fast) find the pump within 1.200, 1.190 and 1.260 V and the PFD within 1.238, 1.172 and 1.307 V through the rf_en fall and rise at typical, slow and fast, where the PFD's DN evaluate stack had reached 1.34 and 1.42 V at typical and fast and lowb 1.42 V at slow. In the fall run at slow lowb peaks at 1.170 V. The PFD's worst at fast is ref_i in the wake run, as in operation. The row's worst is still the retimer's xma_op (1.420, 1.339 and 1.499 V), and the runs took 7.2, 8.5 and 8.8 CPU minutes. These figures are of the pump with its logic rail and bleeds, since taken back.

- **With the rail taken back the pump's thin-oxide stress at fast was 1.3143 V again**, across xdng.xmnb from gate to source in the static currents run (pump bench, schematic, run build/sim/base_fast). The same bench with every node kept (build/probe/base_fast) shows that about a dozen nodes of the up and dn paths pass 1.27 V, so no single node sets the figure. vdd is 1.26 V at fast, and a 50 mV margin leaves each node of the paths 10 mV beyond either rail. The PFD's output is not the cause, because in lock the pins peak at 1.291 V, under the inner nodes.

| node | static run (V) | lock run (V) | what lifts it |
|---|---|---|---|
| up, dn | 1.3143 and -0.045 | 1.291 | the kit inverter's own overlap while its input rises, 55 mV for about 30 ps as its output starts to fall |
| gdnd | 1.3110 and -0.040 | 1.303 | xdnd's overlap while dn_i moves (0 to 0.6 V in 40 ps), with the step of xn through xmdnd's gate capacitance as gdno turns on |
| up_g, dn_g | 1.310 | 1.288 and 1.283 | the nand's overlap with the kit driver's pin edge |
| dn_i, dn_b_i, gdno | 1.309, 1.305 and 1.302 | 1.297, 1.293 and 1.295 | each inverter's overlap while its input moves |
| hold_b | 1.285 | 1.310 | up_g and dn_g rising through the overlaps of xmna and xmpa, against the 1/2 um hold inverter |
| up_1, dn_1, up_b_i, up_i | 1.279 to 1.287 | 1.277 to 1.286 | the same overlap kicks, while the up shifter's low and lowb move by under 0.1 V |

- **Pin filters, plates on the inner nodes and 3 um pull-downs in xdno and xdnd reached 1.298 V at fast, but only by changing the dn steering.** Each pin reached its nand through 8 kohm and 10 fF with 5 fF on the pin, up_1 and dn_1 carried 10 fF, dn_b_i and dn_i 15 fF, and the hold inverter was 2/4 um with 80 fF on hold_b. The pump bench read 1.2982, 1.2632 and 1.2068 V at fast, typical and slow (xdnd.xmn from drain to source at fast, and xup2 at typical, where hold_b's later edge fell outside the static run's forced time points and the trapezoidal rule rang on up_b_i). The lock offset was 0.638 to 0.651, 0.600 to 0.611 and 0.562 to 0.569 ns, and the reset pulse 289 to 293, 428 to 431 and 624 to 628 ps, where the pump before read 0.699 to 0.709, 0.654 to 0.670 and 0.569 to 0.577 ns and 284 to 286, 409 to 411 and 604 to 609 ps (runs build/sim/m1_fast, m1_tt and m1_slow against base_fast, base_tt and base_slow). The runs took 185, 130 and 184 s of simulator CPU against 189, 132 and 130 s, because at slow every lock run was taken twice. The standby bench at typical converged with this pump (build/sim/m1_sb_tt, 14.8 CPU minutes). The pump was taken back for the reasons below. The scratch runs named below take the static currents at codes 26 and 63 and one lock run at code 26 (1.437 V at fast) on the schematic, in build/probe.
- **The pin filter loaded the PFD and lengthened its reset.** The nand gates behind the resistor add about 10 fF to the filter's plate, so the PFD's dn fell in 85 ps where it fell in 56 ps, and the reset pulse read 429 against 412 ps at typical (c5_tt against base_tt). Without the plate after the resistor and without the pin plate the nand gates alone filter the pin, dn_p peaks at 1.275 V at fast, and the reset is 416 ps at typical and 287 ps at fast (c10_tt and c10_fast). 12 kohm in place of 8 kohm moved the reset by 1 ps (c9_tt), and a 3 fF pin plate with 14 kohm and 6 fF put 1.3196 V across the PFD's xmand_na at fast (c6_fast). The filter also delays both paths, from the dn pin to gdno's rise by 108 to 136 ps at typical (c12_tt and c10_tt) and by 193 ps at slow (c8_slow against base_slowq), which would carry the late up pulses further past their cycle's window, as the rail's filters did.
- **The plates on dn_b_i and dn_i and the 3 um pull-downs slowed the make and broke before make.** With 25 fF on dn_b_i and dn_i and 15 fF on dn_1, at typical the switch gates rose in 94 and 76 ps where they rose in 78 and 57 ps, and at the end of each dn pulse gdno fell through mid-rail 66 ps before gdnd rose, where gdnd had risen 7 ps before gdno fell, so for a moment neither switch conducted (c10_tt against base_tt). With the former plates on dn_b_i and dn_i the rise came back (78 and 63 ps), but the 3 um pull-downs alone still broke 38 ps before the make and read 1.3035 V at fast (c11_tt and c11_fast). With the former dn drivers and plates the steering matched the pump before and the stress read 1.3089 V at fast (c12_tt and c12_fast), 5 mV for 108 ps of latency, which was not kept.
- **A 12 um pmos in xdno and xdnd raised the stress to 1.3015 V** from 1.2982 V (c3_fast), because its overlap adds as much charge to the gate node as its lower resistance takes out.

- **The sequence run's windows still cut the end of each late turn-off.** Each window started 1.09 ns ahead of its reference edge (window_lead of the run's delays) and so ended 2.11 ns after it, but after a late up pulse the pump's current settles only about 2.4 ns after the reference edge, 1.6 ns after the divider edge. In 120 cycles at typical (code 26, 0.953 V, offset on, divider edges at 0.66 ± 0.15 ns) 0.3 to 6.5 fC of each cycle fell into the next window, and that spill rose by 20 uA times the cycle's timing error. The fit read 183 uA for the cycle and 77 uA for the next with those windows, against 221 and 46 uA with windows that start 0.3 ns ahead of the reference edge, where the current is quiet (scratch run build/scratch/runs/base). Windows that start 0.3 ns ahead of the earlier of the reference edge and the earliest divider edge, refusing a delay that leaves the pump under 1.6 ns before its window ends, cure it, but the bench does not take them yet, because they were run only at typical and together with the tighter tolerance of the next entry. At reltol 1e-4 (next entry) the old windows read the folded term 4.0 dB lower than the new ones (-101.2 against -97.2 dB), so the fit depends on which window takes a cycle's turn-off.
- **Most of the folding that the sequence run found was the simulator's step control.** At the default reltol of 1e-3 the run took steps of 20 to 40 ps through the pulses, and the PFD's reset pulse scattered by 2 ps rms from cycle to cycle. That error depends on where each edge falls on the time grid, so the fit took it for nonlinear memory, and a straight line with white scatter of the same 0.7 fC rms reads about 19 dB less folding than the run did. At reltol 1e-4 the reset pulse scatters by 0.09 ps, the fit's rms falls from 0.82 to 0.22 fC and the folded term before the loop's shaping falls by 13.6 dB (-83.6 to -97.2 dB, rad²/Hz at the oscillator through 329.8 uA, mean from 100 kHz to 1 MHz, model on 120 cycles at typical). trtol 1 in place of the tighter reltol reads -96.0 dB (scratch runs build/scratch/runs/base, reltol and trtol). reltol 1e-4 costs about 2.4 times the CPU (333 against 140 s for 132 cycles), which took the loop bench at typical from about 26 to 43 CPU minutes (run build/sim/loop_tt_window below) and would take the whole `.ci/run` past its CPU budget, so the bench still runs the sequence at the default reltol and its folded term with the offset on reads high by about 10 dB at typical.
- **vctrl's step on C2 carries the linear memory, and the up cascode's source xs carries most of the folding.** Scratch runs of 120 cycles under the modulator's edges (typical, code 26, 0.953 V, offset on, lock 0.66 ns, windows from 0.3 ns ahead of the reference edge) each held one node with a source and were fitted as the bench fits them. The folded term is taken before the loop's shaping as above, and the last column takes the pump alone, with each cycle's charge fitted against the PFD's own pulse widths.

| node held | reltol | cycle and the four after it (uA) | folded (dB) | pump alone (dB) |
|---|---|---|---|---|
| none | 1e-3 | 221, 46, 19, 11, 2 | -83.6 | -87.9 |
| vctrl at 0.953 V | 1e-3 | 314, 13, -1, -1, -4 | -84.3 | -87.5 |
| dump node at vctrl | 1e-3 | 238, 30, 16, 12, 3 | -85.2 | -87.7 |
| gcas at 1.184 V | 1e-3 | 223, 46, 18, 12, 3 | -84.9 | -88.7 |
| gp1, gp3 and gp4 at 1.613 V | 1e-3 | 220, 48, 17, 11, 3 | -87.0 | -91.7 |
| xs at 2.104 V | 1e-3 | 230, 43, 13, 10, 3 | -87.7 | -93.0 |
| none | 1e-4 | 218, 40, 15, 8, 3 | -97.2 | -99.6 |
| dump node at vctrl | 1e-4 | 233, 24, 13, 6, 2 | -99.3 | -101.6 |
| xs at 2.104 V | 1e-4 | 224, 40, 13, 6, 2 | -101.1 | -104.7 |

With vctrl held the memory beyond the next cycle is gone but the folded term stays, so vctrl's step on C2 (0.82 pF, relaxing through R1 in about 6 ns) spreads the pump's gain over the cycles without folding. xs falls by 3.7 mV at each up turn-on, overshoots by about 1 mV after the turn-off and creeps back over the next 3 ns, because the common drain xp steps by about 0.25 V at every steering edge (1.42 V through the 16 um dump switch, 1.17 to 1.27 V through the 32 um output switch) and the cascode passes a few mV of that to its source. The charge that xs gives and takes back at each step reaches vctrl or the dump node according to the pulse width and to where xs stood after the cycle before. The dump node sits 45 to 75 mV above vctrl before each up pulse, and holding it at vctrl takes 2 dB off. The PFD alone, its pulse widths through 329.8 uA, folds -105.4 to -108.7 dB in the 1e-4 runs, so the pump still folds most. Runs build/scratch/runs/fixv, hdump, hgcas, hgp, hxs, reltol, hdump_t and hxs_t.
- **A 5 pF plate from xs to vcc took only 1.4 dB off the folding** (-98.6 against -97.2 dB at reltol 1e-4, scratch run build/scratch/runs/cxs_t). The step of xs shrank from 3.7 to about 1.5 mV, but xs then fell through the whole pulse and came back over the whole quiet time. It was not kept.
- **Matching the dump switch to the output switch took the folding with the offset on under the device floor at typical, but moved the lock offset of two mismatch samples out of its window at fast.** With xmupd at 32 um in 8 fingers like xmupo, in place of 16 um in 4, between pulses xp sits at 1.21 to 1.29 V instead of 1.42 to 1.51 V, near the 1.0 to 1.29 V that it spans under an up pulse. In the scratch run at reltol 1e-4 the folded term fell by 3.7 dB (-100.9 against -97.2 dB, the pump alone -105.1 against -99.6 dB, build/scratch/runs/w32_t). The loop bench at typical with the sequence run's new windows and reltol (`signoff sim` loop, model on the schematic, build/sim/loop_tt_w32) reads the folded term at -110.32 dBc/Hz against a device floor of -102.9 dBc/Hz, so fold_margin is 7.45 dB. Its first 120 cycles read -117.63 dBc/Hz, so 240 cycles now resolve the term to a few dB only. The same bench on the 16 um dump switch with the new measurement (build/sim/loop_tt_window) gives the other column below.

| typical, model on the schematic | 16 um dump switch | 32 um dump switch |
|---|---|---|
| folded term with the offset on, 240 cycles (first 120) | -99.34 (-100.49) dBc/Hz | -110.32 (-117.63) dBc/Hz |
| fold_margin | -3.51 dB | 7.45 dB |
| folded term with the offset off | -88.99 dBc/Hz | -87.52 dBc/Hz |
| steady-state curve's folding, ten and six cycles a point | -114.12, -117.33 dBc/Hz | -99.51, -108.59 dBc/Hz |
| fold_settle | 3.20 dB | 9.08 dB |
| jitter at worst, and at 8.0 GHz | 1.442 ps, 1.301 ps | 1.569 ps, 1.569 ps |
| boundary spur | -42.67 dBc | -53.84 dBc |
| lock offset of the curve at 8.2 GHz | 0.635 ns | 0.651 ns |
| CPU | 43.4 minutes | 42.8 minutes |

The wider dump switch cures the run under the modulator's edges but bends the steady-state curve, whose folding feeds the jitter estimate (folding 975 fs of the 1.569 ps at 8.0 GHz) and fold_settle. The pump bench at typical (`signoff sim` pump, schematic, build/sim/pump_tt_w32) puts the lock offset at 0.692 to 0.701 ns and 0.684 to 0.732 ns over the eight mismatch samples, the reference spur at -52.98 dBc at worst, the thin-oxide stress at 1.254 V in the pump and 1.244 V in the PFD and the hold leakage at 0.042 nA, all within their rows. At fast (build/sim/pump_fast_w32) the lock offset is 0.702 to 0.719 ns, but samples 1 and 7 pass 0.75 ns on the 8.2 GHz channel (0.758 and 0.753 ns, 0.699 to 0.758 ns over the 24 figures), and the pump's thin-oxide stress reads 1.319 V. The nominal runs took 153 and 208 s of simulator CPU at typical and fast and the samples 970 and 1287 s. The loop bench took 42.8 CPU minutes, of which the two sequence runs and their probes took 1473 s. The switch was taken back to 16 um. A 32 um dump switch needs the lock offset brought down by about 0.05 ns at fast as well.

- **The holds between charge-curve points are not where the curve's CPU goes.** The curve's deck at typical, run to several stop times (scratch runs build/scratch/prof_q1 to q3, prof_p1, p2, p5 and h5), took 2.3 s of CPU up to the end of its first 1.2 us hold, 0.3 s for each 400 ns hold after that and about 1 s for each reference cycle (2415 equations, 85 time points a cycle, model evaluation 84% of the time). The 31 points already share one run, so the holds and the set-up come to about 10 s of the curve's 220 to 385 s, and the rest is the ten cycles and two quiet periods of each point. The holds and the points were left as they were.
- **The pump bench's oscillator runs did not solve faster from the first run's operating point.** About a quarter of each run goes into its operating point (1363 of 4819 Newton iterations, band 4 at vmid, mismatch sample 1 at typical), because plain Newton fails and dynamic gmin stepping takes over. With a nodeset on every node from the first run's initial transient solution, plain Newton still failed, and the operating point took 1467 iterations for the same band and 1307 against 930 for band 5 at vmid to vhi (scratch runs build/scratch/osc). KLU also refuses a nodeset on a node between a source and a kit resistor. .option noopiter saved only the 100 iterations of the failed plain solve, about 2% of a run. The oscillator runs were left as they were.
- **The folded term of the sequence run moves by whole decibels when its divider edges move by a picosecond, so nothing upstream of that run was cut.** The deck gives each edge to 1 ps. The offset-on run of the loop bench at slow (build/sim/loop_slow_a, fold_on_25) was taken again from its own deck, unchanged, with 17 of its 252 divider pulses 1 ps later, and with all of them 1 ps later (scratch runs build/scratch/fold/base, r5 and p1). The unchanged deck reproduced the bench's run to the time point (22912 rows). Fitted as the bench fits its cycles, the folded charge density from 100 kHz to 1 MHz rose by 0.95 dB with the 17 pulses moved and by 5.4 dB with all of them moved. The tuning points of 8.2 GHz, the filter fit's vtune load, the charge curve and the probes all set the edges, the level or the load of this run, so a cut in any of them would move fold_margin, the in-band floors and the Banerjee figures by far more than 0.3 dB. The charge curve, the two probes and the two sequence runs take about 18 of the loop bench's 33 CPU minutes a corner on a fully loaded machine, and the standby probes for the first divider edge take another 6.

Open, with no fix yet:

- **The dn switch gates and the inverters of the paths set a floor near 1.30 V at fast with the present edges** (pump_stress_margin). gdnd is held at vdd by xdnd's 8 um pmos in triode while dn_i rises, and the charge that the overlap and the xn step carry in lifts it by 40 to 50 mV. At the start of the make the same overlap pulls it 40 mV under ground. Both follow dn_i's edge rate, which also sets the make. A 50 mV margin therefore needs either a high level under vdd for the paths, as the rail gave, or slower switch-gate edges, which bend the charge curve.
- **At the slow corner and code 63 the dn current is 8% below up at the bottom of the window** (626 against 677 uA at 0.6 V), where the dn cascode runs short. The up current now holds at the top (660 against 656 uA of dn at 1.775 V, where it was 572 against 657 uA before the up cascode). At the trim codes of every corner both stayed within 4.4% with the dn switches' gates on vdl, and within 4% before (pump bench runs build/sim/final2_pump_tt, final2_pump_slow and final2_pump_fast, schematic); the pump is back in its form before vdl and these figures were not taken again. In the steady-state curve at slow, code 37 and 0.808 V, vctrl sits near 0.55 V at lock − 0.3 ns, and the dn charge there falls by 25% (build/curve/slow_W1m, an earlier step of the same pump).
- **The slow preset step did not settle to 1 mV within 2 us.**
- **At slow and fast the charge curve still bends across the spread** (3 to 20% at slow, 10 to 15% at fast, against 6 to 9% at typical, runs above). At slow the up pulse at lock + 0.3 ns ends about 1.7 ns after the reference edge, near the reference's own fall, and the gate that turns the dump switch off still takes about 0.4 ns. The loop is trimmed from the measured curve.
- **The PFD's thin-oxide stress in operation at fast is 1.306 V, short of a 50 mV margin** (xmdn_clk, drain to source, in a lock run of build/sim/final_pump_fast). xup and xdn fall about 45 mV under ground when their clear devices turn off, and the precharge stack nodes and ref_i and div_i rise about 45 mV over vdd. The PFD runs from vdd, and a rail like the pump's would move its reset and both flops' delays, which set the lock offset and the curve.
- **The charge curve at typical reads 5 to 7% across the modulator's spread where it read 1 to 4%** (runs above). The long end falls at each code, and the scatter of the segment slopes is about as large as the change.
- **The steady-state curve and the run under the modulator's edges take the loop bench from 6.2 to about 17 CPU minutes a corner** (15.9 at typical, 18.2 at slow, 16.5 at fast, runs build/sim/loop_tt, loop_slow and loop_fast, against build/sim/loop_tt_before). The curve's run takes 203 to 254 s where the first-cycle curve took 35 s, each 48-cycle probe 31 to 53 s and each 240-cycle run 126 to 218 s, at about 0.8 s of CPU a cycle (100 time points a cycle, model evaluation 84% of it). 2000 cycles a run would take about 28 minutes; 240 cycles give the folded term within 1.2 dB of their first 120. The savings found so far are small: at slow the pump tool's 20 ns supply ramp fails at every run and costs about 3 s each before the 60 ns ramp, and two noise decks fail their unseeded start (about 30 s).
- **The pump still folds the modulator's noise above the device floor with the offset on** (fold_margin, 8.2 GHz, 300 kHz, model on 240 cycles of the transistor PFD, pump and filter). The bench, on its windows and the default reltol, read -88.15 dBc/Hz against a device floor of -102.8 at typical, -99.89 against -100.2 at slow and -92.63 against -105.4 at fast in the last clean-clone run (fold_margin -14.69, -0.27 and -12.75 dB). With the sequence run's windows in the quiet part of the cycle and reltol 1e-4, which the bench does not take yet (entries above), typical reads -99.34 dBc/Hz against a device floor of -102.9 dBc/Hz (-3.51 dB, build/sim/loop_tt_window). The 32 um dump switch above read -110.32 dBc/Hz (7.45 dB, build/sim/loop_tt_w32), on a run whose first 120 cycles read -117.63 dBc/Hz, and was not kept. Slow and fast were not run on the new measurement. The clean-clone runs on the old measurement and the earlier pump read -88.83 against -102.9 dBc/Hz at typical, -97.55 against -100.2 at slow and -91.65 against -105.5 at fast (build/sim/loop_tt2, loop_slow and loop_fast2), and at typical most of that was the step control (entries above). vctrl's step on C2 still spreads a cycle's answer over the next ones (218, 40, 15, 8 and 3 uA for a cycle and the four after it at reltol 1e-4, scratch), which the fit takes as linear memory and does not fold. Earlier attempts: the static repair of the up path and the PFD reset, which straightened the curve but not the run; a fit with the cycle before alone, which read 6 dB more folding than the fit with four cycles of memory; and the folded charge turned into timing through the run's own straight line, which read it 4.5 to 11 dB higher than through the loop's gain. The up cascode's source xs carries most of what folds. To settle small figures the run needs more cycles or a fit with fewer free terms.

## Divider

- **The first CML-to-CMOS converter held fo1 at ground at the slow corner, so moduli 9 and 15 gave no output edge.** Its followers were sunk by npn devices that left the comparator gates near 1.0 V, 0.64 V above the comparator drains on a 1.14 V supply, and at 125 C the comparator output swung only from 0.2 to 0.8 V (alone on the bench the converter reached 0.88 V and was high for 24% of each period). The followers now sink 100 uA through 9.3 kohm into nmos sinks mirrored from a quarter tail, which sets the gates near 0.6 V (0.70 V at slow), and the converter alone then switched fully between 0 and 1.13 V with a 47 to 48% duty cycle at the slow corner.
- **The latch-level model of the chain lost counts with the third cell clocked on the true output of the second.** On the true clock the modulus output of the third cell could move while the slave of the second cell was high and its end-of-cycle master was reading that input, which failed moduli 11 and 15 at a CMOS latch delay of 0.85 of a divide-by-2 period and, at 0.6, failed wherever the delays of the two level converters added to 2.2 or 3.2 periods. Each CMOS cell now drives the next with the inverse of its divided clock, and the model then counted every modulus tried for latch delays up to 0.95 of a period and for all converter delays up to two periods.
- **At the slow corner modulus 9 counted 13 in one cycle, with runt pulses on fo1 and mod2 pulses between 150 and 1160 ps wide.** The output driver of each CMOS cell hung on the slave node, so the slave, which also feeds the end-of-cycle master, carried the clock load of the next cell. The divided clock is now taken from the slave storage node through a 1 um inverter and a 4 um output inverter, and the same slow run then counted 9.008, 8.999 and 9.000 with mod2 pulses a steady 562 ps wide.
- **The transient operating point did not converge for modulus 13 at 7.6 and 8.8 GHz.** The decks applied the program bits as DC levels with the oscillator running from time zero, and both gmin and source stepping gave up at the bias replica transistor. The bench now ramps p0..p2 from zero with 50 ps edges, switches the oscillator on at 0.2 ns and holds vbn with a 20 um MIM capacitor, and with those sources both frequencies counted 13 after the first cycle.
- **With the three-latch retimer used at sign-off, every program change tried at tt, from 1.2 ns before to 0.5 ns after an output edge, gave one wrong period, 9 on a change from 8 to 15 and 14 on a change from 15 to 8.** That retimer showed fo3 on the rising edge of fo1 after the falling edge that took it, and at tt this rising edge came one divide-by-2 period later for odd moduli than for even ones (the sign-off put the bit sampling 0.96 ns before the output edge for odd moduli and 0.72 ns for even ones), so the output latency followed p0. The retimer is again a two-latch flop that shows fo3 on the falling edge of fo1 that takes it, and after the change a 15 to 8 step gave a clean transition at every time tried except near the sampling points, 0.3 to 0.6 ns before the edge at slow and at the edge itself at fast.

- **The divider run printed no count for six moduli at fast.** The divider counted right, but its output started high and its first rising edge came 3.6 ns after the start, so the run ended before the sixth edge. The run now lasts one output cycle more.

- **The program register's slave never opened at slow**, so the cells kept the start count and every cycle counted 8. The strobe gate's three-stack NOR drove the register's clocks itself and gave a 0.3 ns triangle that never overlapped its own delayed copy. The register's clocks now come from a buffered copy of the strobe.
- **At slow the output flop let its input through while both of its phases were open**, so div_out dipped under half of vdd once and gave a second edge (a 12 read as 4.6 and 7.4 periods). The latch's edge came about 60 ps after a rising edge of fo1, inside the flop's phase overlap. The flop's clock inverter is now 4 um, which shortens the overlap, and the run counts every modulus at slow. Holding the latch's edge back by two inverters instead put it within 50 ps of the next falling edge of fo1 and moved three short cycles by two input periods, and a 30 ps hold-back left the periods wandering by 0.2 input periods, so neither was kept.

- **At the fast corner the first cell sampled p0 0.14 ns after the rising edge of div_out**, so the divider run's 12 and 13 alternation counted 24 there, because its toggle flop on div_out moved p0 before the first cell had taken it. The divider now holds p0..p2 in a register of its own that loads on a program-load strobe, which rises one rising edge of fo1 after the second cell's modulus pulse has ended, after the first cell has taken p0, and the modulator runs on that strobe. A word on p0..p2 then has a whole cycle to settle, and the alternation counts 25 at every corner.
- **The divide-by-2 tails sat at 0.36 V VCE at the clock crossing, and its clock pairs steered only 73% of their current at 125 C.** The clock bases were 1.1 V under vcc and took 0.2 of a tank swing that is about 0.3 V a side at slow. The clock bias now sits one VBE and 0.11 V under vcc (1.59 to 1.67 V over the corners, 0.61 to 0.70 V VCE on the tails) and the coupling passes 0.43 of the swing, so div2 divides from 0.1 to 0.7 V a side at 7.4 to 9.4 GHz at every corner with 23 fF on each tank node.
- **A CML latch forced against its own tail pushed the first cell's output 0.75 V below its swing, and the first output edge after release came 5 ns late.** The level converter's shift capacitors charged to the forced level and took 1.2 ns time constants to recover. The first cell now switches off the tails of its two masters with div_rst and sets each with a 40 uA pull, 60 to 120 mV inside the normal swing. Only div2's master is still forced against its tail, where the output stays within its swing.
- **The parked divide-by-2 left a 0.29 V step on the first cell's AC-coupled clock at release**, which held the clock crossing off centre for about 2 ns and moved the first edges. While parked, the first cell's clock is pulled low by a unit-tail copy through its 5.2 kohm bias resistor by the same 0.29 V, so its coupling capacitors hold no step when div2 starts.
- **Parked with the second cell's modulus output high, the divider swallowed twice in the first cell in its first cycle**, because the modulus level converter had already passed the pulse on, where in a running divider it lags by 0.25 ns. The divider now parks before the second cell's modulus pulse.
- **From a parked state after the output edge, the first edge after release did not depend on the start count**, because the word the cells take before an output edge sets the length of the cycle after it. div_out now rises at the start of each cycle's modulus pulses, the divider parks there, and the retimer holds back the edge it would give at once until it has seen a modulus pulse. The first edge out then comes L + S T2 after release, S the start count, at every S from 8 to 15.
- **The release raced the first cell: div2's first edge came 40 to 120 ps after div_rst fell, before the first cell's tails were on**, and a release in a 60 ps band of the oscillator phase came one divide-by-2 period later. div2's reset switch now turns off through an RC of about 0.2 ns and the first cell has its own reset driver, and over the oscillator phase the first edge then moves by exactly one oscillator period.
- **The retimer took fo3 one fo1 cycle early in one cycle at typical and 8.8 GHz**, so one period read 1.88 input periods short and the next as much long. The two cell delays from fo1 to fo3 were within 30 ps of a fo1 cycle, so fo3 could land on either side of the fo1 edge that takes it. fo3 now goes through a latch open while fo2 is high before the fo1 flop, and that latch's edge reaches the flop 0.21 ns after one falling edge of fo1 and 0.25 ns before the next at slow.
- **With the added latch the first edge after release came 2 ns after div_rst at slow**, too late for a start count of 8 to put it within 0.9 ns of R1 when div_rst falls on R0. The divider now parks one fo1 cycle later in its count, with the third cell's modulus pulse already up, which takes 0.43 to 0.47 ns off, so the first edge comes 0.71 (fast) to 1.53 ns (slow) plus S T2 after release.
- **The operating point went to NaN at slow with the divider parked**, with VBIC thermal nodes in the first Newton steps. Self-heating is off in every HBT of div2, the first cell and the level converters, which at typical moves the first edge after release by under 1 ps.
- **The first standby clamp in cml2cmos slowed its output by 40 to 80 ps at slow.** Its thick-oxide switches sat on the follower side with their wells on the follower emitters, which the 100 uA sinks had to slew. The switches moved to the comparator side at 4 um, with the shift resistor shortened to keep the gates at the same level, and the output clamp moved from the comparator's mirror node to the driver's input. The converter is then 15 ps slower at slow and 12 to 24 ps faster at fast than before.
- **The cml2cmos comparator tail sat in triode at every corner**, with the pair node at 0.09 to 0.125 V. The gates sat near 0.7 V and the pair takes about 0.66 V at 42 uA/um, which left the 20 um tail under its saturation voltage. A 5.5 kohm shift (21 um) set the gates at 0.89, 0.91 and 0.95 V and the pair node at 0.18, 0.21 and 0.23 V at typical, slow and fast (bias, div2 and divider deck, runs build/scratch/g_tt, v2_slow and g_fast), but with it the divider run at slow counted wrong by whole periods at every modulus (run build/sim/div_slow_v2), and a 6.5 kohm shift (25 um) did the same (build/optest/run_Q). A tail, reference and sinks of twice the width at half the density with a 6.2 kohm shift let the gates fall to 0.72 V and the pair node to 0.075 V at typical (run build/scratch/d_tt), since the sinks in weak inversion follow their drain voltage more. The shift is now 6.3 kohm (24 um), which gave the gates 0.82 to 0.86 V and the pair node 0.14 V at typical in the same deck (run build/scratch/b_tt). That is only partly out of triode. With the final converter the divider run counts within -0.036 to +0.032 periods at slow and -0.0051 to +0.0063 at fast, and the 12 and 13 alternation within 0.0028 and 0.00065 (runs build/sim/div_slow_final and div_fast_final); typical was not run again.
- **The divider run took 7 minutes of CPU at typical with the transistor oscillator at its top band.** The run now drives div2 with the oscillator bench's lowest tank swing at each corner at the top of its highest band through 20 ohm, runs every modulus in one transient from a counter of kit flops on the strobe, and takes the oscillator out, so it runs once a corner.
- **The divider run drove div2 at one swing a corner and at 8.40 GHz at slow**, so the largest swing was never divided and slow's top band (8.532 GHz) was never counted. The oscillator bench (`signoff sim vco`, schematic) gives 0.300 to 0.331 V a side over its 23 runs at slow, 0.485 to 0.531 V at typical and 0.655 to 0.760 V at fast, a quarter of each run's differential peak-to-peak, and its band 7 ends at 8.532, 8.898 and 9.230 GHz. The run now counts every modulus at the corner's smallest and largest swing at that frequency, one transient each, and takes 331 s of CPU at typical (158 s for the second transient) and 180 and 207 s a transient at slow and fast.
- **At slow and 8.532 GHz the second cell lost counts at both swings.** Its latches crossed half of vdd a median 131 to 159 ps after the fo1 edge that opened them, and the end-of-cycle latches up to 216 ps (mod_b) and 315 ps (swallow_b), while fo1 was high for as little as 195 ps and low for 212 ps. A latch then closed with its node part of the way, the minimum keeper held the slave's storage node near 0.8 V, fo2 gave a runt and modulus 10 counted 12, and the run lost an output edge (divider run at slow, 0.300 and 0.331 V, with the cells as they were).
- **Wider clocked gates alone (three-stacks at 2.5 um, slave at 3 and 2 um) still counted moduli 10, 14 and 15 two periods long at slow**, at both swings (count_error +2.017, +1.998 and +2.002). mod2 fell about 0.3 ns after the rising edge of fo1, because modout also drives the level converter and the retimer, so the swallow latch rose only to 0.75 V in its phase and sagged to 0.55 V, and the prescaler master swallowed again. The operating point of that netlist also failed at slow with the 1 Gohm node shunt, and the run now tries 10, 1, 100 and 3 Gohm in turn.
- **A light local copy of modout for the swallow latch, with that latch's pull-up at 3 and 4 um, let modulus 10 count right but lost an edge later at 0.300 V (a 23-period cycle).** The prescaler master's pull-up finished only at the end of its phase, so the slave's storage node rose to 0.85 V before the slave closed and fo2 gave a runt. The master's pull-up is now 3 and 4 um with a 3 um output inverter, the slave's pull-up two 4 um devices and its pull-down 2 um, and the end-of-cycle master 2, 3 and 2.5 um. At slow and 0.300 V this counted every modulus within -0.013 to +0.019 periods, and the divider drew 1.18 mA from vdd against 1.12 mA with the wider gates alone.

- **The divider chain's schematics carried no junction areas.** Every MOS device of retimer, mmd_cell, mmd_cell_cml, cmos2cml, cml2cmos and mmd now carries as, ad, ps and pd by the rule of the pump (0.34 um of diffusion at an outer edge, 0.38 um between the two fingers of the first cell's tail switch). These are the values that the kit's model computes for itself when as is zero (z1 and z2 in sg13g2_moslv_mod.lib), so the junction capacitance was already simulated and no figure moves. The kicks below are not from missing junction capacitance.
- **Clock edges lifted dynamic and stacked nodes of the running divider up to 0.24 V past a rail.** A scratch copy of the divider run (build/scr, schematic, the largest swing of the corner, 14 ns, every thin-oxide device of mmd judged at every step) found 54 devices over 1.32 V at typical and 148 at fast, 1.422 and 1.499 V at worst, and none counting wrong (runs base_tt and base_fast). Four mechanisms made them:
  - In the retimer's strobe flops and armed latch, a node held high with its input low floats once the latch closes, and the channel charge of its 1 um clocked pmos went into it. a_mb rose from 1.26 to 1.43 V at fast when clock_d rose, then to 1.50 V when clock_b rose and the clocked nmos joined it to the lower a_mm, until clock_d fell again (base_fast, 11.10 to 11.35 ns). a_m sat at ground, so xma_op saw 1.50 V.
  - Each keeper of the CMOS cells and of the output flop was a clocked two-stack. Its middle node floated at vdd once the latch's output had flipped, and the next clock edge kicked it to 1.46 V at fast (first_k of the second cell, with first_b low, base_fast 2.05 to 2.15 ns).
  - Static stacks kept what the last gate edge left in their middle node: c_u under en_s_b went below ground when s2 fell with sr already off, t_u in the seen latch sat at 1.46 V at fast with both its pmos off, and g_sb in the strobe gate went 0.17 V below ground.
  - In the prescaler master of each CMOS cell, swallow_b rises as clk falls, so its pull-up turns off while clock_b is still closing the master, and the charge of the 4 um clocked pmos lifts the floating first_b to 1.35 V at typical and 1.43 V at fast (base_fast and e2_fast, 8.45 to 8.53 ns). swallow_b and mod_b do the same by 0.14 V at typical.
- **Static keepers of 0.15 um, in place of the clocked ones, removed the keeper nodes but let first_b go to 1.465 V at fast** (run build/scr/e1_fast), because nothing then held the master's node through the closing edge. They were not kept.
- **A slow copy of clock_b with 10 fF plates on it and on clock_d, for the strobe flops, lifted a_mb to 1.62 V at fast** (e3_fast), because the wider gap between the two phases left the clocked nmos coupling into a_mb longer while the pmos was off. Plates of 6 fF on the register's clocks moved r2_mb from 1.477 to 1.458 V. Neither was kept.
- **Moving the clocked devices of the retimer's flops and register to the rails put the kick on the smaller middle node**, a_mm at -0.25 V under a_mb at 1.29 V, 1.545 V on xma_ni at typical (e4_tt). It was not kept.
- **Transmission-gate keepers in the retimer's output flop gave a second output edge at slow**, in the cycle of modulus 12, which then read 4.84 and 7.14 periods, and every later count read one cycle late (runs build/sim/div_slow_e5 and div_slow_e8, and build/bis_a and build/bis_b with the cells' keepers or the smaller clocked devices left out). The output flop already let its input through once while both its phases were open (see above), and a transmission gate lets its keeper drive either way during the overlap, where the two-stack drives one way only. The output flop keeps its two-stack keepers, and the first transient of the divider run at slow then counted within -0.0114 to +0.0094 periods, with the toggle error 0.0027 (build/sim/div_slow_f1). The tree this work started from, and the same tree with the junction areas alone, found no operating point for the divider run at slow at any of its four node shunts (build/bis_h1 and build/bis_h0), so its count at slow could not be compared.
- **Transmission-gate keepers in the CMOS cells, an inverter into a gate so that no keeper node floats, broke the standby bench at slow**, where the parked divider's operating point for start count 8 failed (run build/sim/sb_slow_final), while the same deck with the two-stack keepers converged by gmin stepping (build/opk). Through the rf_en rise they had brought the worst divider device to 1.352 V at typical and 1.438 V at fast (build/sim/sb_tt_final and sb_fast_final), The cells keep their two-stack keepers.
- **The retimer's kicks are smaller.** The strobe flops, the armed latch and the register master have clocked devices of 0.4 and 0.2 um, where the register's slave keeps 1 and 0.5 um for its short strobe, s2 sits above sr in the register's clock gate, and t_s, t_u, g_sa and g_sb carry 3.8 fF plates. In the standby run (runs build/sim/sb_tt_g, sb_slow_g and sb_fast_g, schematic) the worst retimer device through the rf_en rise is 1.336, 1.269 and 1.438 V at typical, slow and fast, and through the fall 1.340, 1.273 and 1.413 V, where xma_op alone had taken 1.42, 1.34 and 1.50 V. The smaller strobe flops load the register later, so its bits change 0.16 (typical), 0.10 (slow) and 0.31 ns (fast) before the modulus pulse that takes them, where they changed 0.21, 0.21 and 0.35 ns before.
- **A short copy of the divider run at fast shows the standby run's kicks in normal operation.** The copy (scratch deck in build/kick, schematic, the divider run's circuit at the largest swing for 14 ns, every node written, every thin-oxide device of mmd judged after 2 ns, run base_fast) counts 8, 9, 10 and 11 right and finds 142 devices over 1.32 V, 1.475 V at worst on xm4_kn of the third cell. They come from three mechanisms:
  - Each keeper two-stack strands its middle node at a rail when its data device turns off while its clocked device is off, and the data device's channel charge takes the node past the rail. swallow_l rests at -0.14 V after swallow falls, so xm4_kn takes 1.47 V once swallow_b is at vdd. All eight keepers of a cell and both of the output flop do this, 1.40 to 1.475 V.
  - In the prescaler master, slave_b or swallow_b rises just after clk falls and turns its data pmos off while clock_b is still closing xm1_ps. first_s and first_b then float high and take the channel charge of the 4 um xm1_ps (first_s 1.52 V, first_b 1.429 V, base_fast 8.49 to 8.56 ns).
  - The rest are clock and data edges coupling into light or floating nodes, 1.35 to 1.41 V: swallow_b and mod_b when their own clocked devices switch, the retimer's armed_b, which rests at 1.39 V between edges, the strobe gate's g_sb, the align latch, the register masters, and the Miller kick of the minimum inverter that drives s2.
- **xm1_ps at 2 um instead of 4 um, so that a floating first_b takes half the charge, left the lock bench without an operating point at slow, so it was taken back.** In the copy at fast first_b then stays within 1.371 V against ground and 1.375 V against first, where it reached 1.429 and 1.424 V (run v13_fast). In a copy at slow at the smallest swing the second cell's first_b crosses half of vdd at most 158 ps after the edge that opens the master, against 149 ps before, in a 214 ps phase (v13_slow and base_slow). The keeper nodes are not changed by it (1.474 V at fast). With it the lock bench's operating point of the RF group for the ten cycles at slow failed at its default start and with gmin at 1e-11, 10 Gohm shunts, both, and 1 Gohm shunts (run build/sim/lockd_slow, schematic), where the same seed had converged in 8 s with gmin at 1e-11 (build/sim/v_lock_slow), while the standby runs at typical and slow with it kept their figures (build/sim/sbd_tt and sbd_slow). xm1_ps is 4 um again.
- **Static keepers, weak inverters of 0.15 by 0.5 um from each latch's output back onto its storage node, removed every keeper node but left the divider run without an operating point at slow.** At fast first_b then reached 1.465 V (v1_fast), because the clocked keeper's pmos no longer took back part of the charge of xm1_ps. At slow every node shunt failed (v1_slow), as did keepers of 0.15 by 1 um (op_k1) and static keepers in the cells' slaves alone (op_kc2), while static keepers in the cells' masters alone (op_kc1) or in the output flop alone (op_kr) converged. They were not kept.
- **Keepers of the kit's least width, 0.15 um, lowered the keeper nodes to 1.41 V at fast, but the divider run at slow then moved an output edge by two input periods.** In the copy at fast the worst cell device was 1.407 V on swallow_l and first_b rose to 1.455 V (v5_fast), and with xm1_ps at 2 um as well the copy stayed within 1.411 V, on the retimer's armed latch (v10_fast). The divider run with both changes counted within -0.0054 to +0.0085 periods at fast (run build/sim/div_fast_k) but read 7 and 12 for the programmed 9 and 10 at slow at both swings (build/sim/div_slow_k). The cells counted right in the copy at slow, and the moved edge came from the output flop (s1_slow with the output flop's keepers as they were, s2_slow with xm1_ps at 4 um). That flop's master takes align about 56 ps after fo1 rises at slow, and in the run as it stands it does not finish within the phase, so it holds master_b and master near 0.58 V through the next low phase and resolves in the phase after (base_slow, 8.26 to 8.62 ns). The narrower keepers in the cells moved fo3 and mod2 by about 20 ps, which let the master resolve within its first phase, and the slave then held slave_b near 0.58 V and div_out near 0.48 V for a phase before the edge (s1_slow, 8.80 ns). The keepers stay at 0.5 um.
- **Minimum data devices under 0.5 um clocked ones in the keepers left mod_k of the third cell 0.33 V under ground**, 1.597 V against its gate (v6_fast), because the smaller junction no longer held the node against the clocked pmos's gate edge. **A 2 um clocked pmos in the master's keeper**, sized to take back the charge of xm1_ps, pulled a low first_b under ground instead (1.459 V against first, v7_fast). **A stronger local clock inverse** of 6 and 3 um or 8 and 4 um moved first_b by 2 and 3 mV only (v8_fast and v9_fast). None was kept.

The divider run of the final netlists (`signoff sim` divider at each corner, schematic, div2 driven through 20 ohm at the smallest and the largest tank swing of the oscillator bench, at the upper end of its top band) counts every modulus from 8 to 15 with the modulus changing at every cycle within -0.0036 to +0.0095 divide-by-2 periods at typical (8.898 GHz, 0.485 and 0.531 V a side), -0.0131 to +0.0186 at slow (8.532 GHz, 0.300 and 0.331 V) and -0.0081 to +0.0100 at fast (9.230 GHz, 0.655 and 0.760 V), and the alternating 12 and 13 within 0.0007 periods. The two swings of a corner differ by under 0.001 periods in every figure. The first edge comes 1.35 (typical), 1.59 (slow) and 0.82 ns (fast) plus the start count's periods after div_rst falls (3.14, 3.47 and 2.56 ns for a start count of 8), within 2 ps of the previous cells at the same drive at slow. The counter's word on p0..p2 changes 0.19 to 0.38 ns after each strobe (a kit flop's delay) and is settled 1.36 to 1.49 ns before the next one, and the register's bits change 0.21 (typical and slow) and 0.35 ns (fast) before the modulus pulse that takes them and at least 0.91 ns after the one before. div2 and the divider draw 4.15, 3.32 and 4.98 mA from vcc and 1.32, 1.18 and 1.53 mA from vdd, so the wider second and third cells add about 0.13 mA from vdd at typical (0.15 mW, with 43.21 mW for the whole synthesizer in lock before the change).

With the smaller clocked devices and the plates in the retimer, the divider run (runs build/sim/div_tt_g, div_slow_g and div_fast_g, schematic, same drive) counts every modulus within -0.0026 to +0.0043 periods at typical, -0.0113 to +0.0093 at slow and -0.0052 to +0.0062 at fast, and the alternating 12 and 13 within 0.0027 periods. The first edge comes 1.31, 1.58 and 0.79 ns plus the start count's periods after div_rst falls (3.11, 3.45 and 2.53 ns for a start count of 8), against 1.35, 1.59 and 0.82 ns before. The divider draws 1.49, 1.26 and 1.77 mA from vdd at typical, slow and fast, against the 1.32, 1.18 and 1.53 mA above. That rise has not been traced, and the tree this work started from was not run again to compare. The transients took 211 and 229 s of simulator time at typical, 186 and 196 s at slow and 257 and 262 s at fast. The standby run keeps its start-up and first edge (12.61, 15.66 and 10.77 ns, and 0.594, 0.618 and 0.557 ns after R1, runs build/sim/sb_tt_g, sb_slow_g and sb_fast_g).

With xm1_ps at 2 um, before it was taken back, the divider run (runs build/sim/div_tt_p, div_slow_p and div_fast_p, schematic, same drive) counts every modulus within -0.0023 to +0.0053 periods at typical, -0.0115 to +0.0097 at slow and -0.0054 to +0.0085 at fast, and the alternating 12 and 13 within 0.0027 periods. For a start count of 8 the first edge comes 3.22, 3.57 and 2.53 ns after div_rst falls, and the divider draws 1.47, 1.25 and 1.75 mA from vdd. The transients took 202 and 232 s of simulator time at typical, 210 and 243 s at slow and 317 and 476 s at fast, the last two with the machine loaded by other runs.

- **The divider run took 15 to 18 minutes of CPU a corner** in the clean-clone run, two transients of 317 to 656 s each. About two thirds of that went into storing every node of the deck at every step. The run now keeps only the 20 vectors that its measures read, and it stops 0.3 ns after the eleventh output edge (at 32.8, 31.35 and 29.7 ns at slow, typical and fast, where it ran to 34 ns). At slow this printed every figure to the last digit as before in 141 and 146 s (run build/sim/div_slow_a).
- **A largest step of 5 ps in place of 2.4 ps moved no timing figure by more than 0.69 ps**, so it was kept. The step had sat at its largest for the whole run, so this halves the steps. Against the clean-clone run at both swings, the count errors moved by 0.69 ps at most (modulus 9 at slow, 0.0027 periods), the alternation by 0.27 ps, the release latency by 0.06, 0.35 and 0.51 ps at slow, typical and fast, and the word setup and register margins by 0.66 ps at most (reg_hold at fast). Each transient took 76 s at slow, 94 and 142 s at typical and 118 and 121 s at fast (runs build/t/div_slow_s5, div_tt_s5 and div_fast_s5).
- **KLU made the divider run slower**, 98.5 s against 76.2 s for the first transient at slow (run build/t/div_slow_klu), so the default solver is kept.

With these changes the divider run (`signoff sim` divider at each corner, schematic, runs build/sim/div_tt_final, div_slow_final and div_fast_final) prints the same figures as the 5 ps trials above and takes 3.8, 3.2 and 4.3 minutes of CPU at typical, slow and fast, where the clean-clone run spent 17.8, 15.0 and 15.9 minutes in its two transients.

- **Thin-oxide devices of the running divider passed 1.32 V on vdd**, at worst 1.384 V at typical and 1.469 V at fast over the rf_en rise and fall of the standby run, against 1.27 V aimed at. At slow they stay within 1.308 V (build/sim/sb_slow_g). The largest are the keeper nodes of the CMOS cells, which keep their two-stack keepers of 0.5 um (first_k, mod_k, swallow_l and slave_l at 1.38 V at typical in sb_tt_g, and at fast 1.469 V on swallow_l through the rise and 1.460 V on first_k through the fall in build/sim/sb_fast). The second cell's first_b reaches 1.429 V through the rise at fast (build/sim/v_sb_fast); with xm1_ps at 2 um it stayed within 1.371 V and 123 thin-oxide devices of the wake run passed 1.32 V against 124 (sb_fast_p), but that change was taken back (see above). Next come the output flop's keeper node master_k (1.438 V at fast, its two-stack kept because the transmission gate gave a second edge), and in the retimer the align latch, the strobe flops' slaves, the armed latch and the register (up to 1.34 V at typical and 1.41 V at fast). At fast vdd is 1.26 V, so a kick of 60 mV past a rail is enough. Wider keepers of 1 um in the cells, with transmission gates, took first_b from 1.432 to 1.403 V at fast only (build/scr/e7_fast) and were not kept.
- **A lower rail for the CMOS cells and the retimer was the change that could reach the rating.** Each of the kicks above takes a weakly held node about 0.2 V past a rail at fast, and none of the keeper and latch changes tried moved the worst below 1.40 V, so at fast the stress is about the rail plus 0.2 V. A copy of the divider run at fast with the larger swing, whose mmd (the CMOS cells, the retimer, cml2cmos and the reset inverters) ran from 1.13 V while the counter and the PFD replica kept 1.26 V, put the worst of its 306 thin-oxide devices at 1.322 V, on the same keeper (xm4_kn of the second cell), where the same copy at 1.26 V read 1.469 V with 135 devices over 1.32 V (build/scr/rail, v113 and v126, 9 ns each, 72 s of CPU). The register's input from the 1.26 V counter reached 1.297 V. The same copy at slow on 1.10 V found no operating point at any of its four node shunts (build/scr/rail/slow110.log), so the count at slow on a lower rail is not known. A rail of about 1.10 V at every corner, from a regulator on vbg with its own decoupling, would hold the divider within the rating at fast with about 20 mV to spare.
- **The CMOS cells, the retimer and the reset inverter that drives them now run from vdm, the output of the divider's own regulator** (`blocks/divreg.spice`, inside `blocks/mmd.spice`). An npn follower from vcc, whose collector sits under a diode so that its VCE stays near 0.6 V, has its base on three unit tails' current (300 uA from vbn through an hv pmos mirror) into a replica npn and the set resistors, so vdm is that current times the set resistors plus VT ln 10 from the replica's ten-fold current density. The set resistance is 3.16 kohm of rppd and 0.26 kohm of rsil, whose resistance rises against the rppd of the bias current by 30% at slow and falls by 23% at fast, so vdm is about 1.12, 1.09 and 1.06 V at slow, typical and fast with the divider running on the bias block (operating points of the bias with the regulator, build/scr/reg). While div_rst parks the divider with rf_en high, a 1.4 kohm load of the divider's own draw (about 0.6 mA) holds the follower's current, so vdm moves by under 15 mV when the divider starts, and in standby a 22 kohm bleed keeps the follower at about 50 uA, which lifts vdm to 1.16, 1.23 and 1.11 V with the divider parked. The level converters stay on vdd, because only gates cross between the two rails. The follower draws the divider's current from vcc where it drew it from vdd, about 1.3 mW more in lock, and the reference and bleed add about 0.9 mW in standby.
- **A regulator switched off with the RF group stopped the standby decks at slow.** On vbn_rf, vdm fell to ground in standby, and every npn13G2 of the regulator then carried no current, which ngspice-45 does not solve from plain Newton (see Standby); the RF standby deck at slow failed at every fallback option, naming the bandgap core (run build/sim/sb_slow_i). At wake the rail also took about 10 ns after vbn_rf to rise through the 1 pF base plate and the 3.4 kohm string, so at typical div_rst was released with vdm at 0.74 V and the first edge came 1.17 ns late (build/sim/sb_tt_r). The regulator now runs on vbn, which stays on with en, the park load is switched by rf_en as well as div_rst, and the base plate is 0.2 pF.
- **The first set point, one unit tail into 11 kohm, fell to 0.845 V at slow**, because the follower's base current, about 4 uA at 125 C with 1 mA of load, flowed through the whole set resistance (50 mV), and because the divider run's tail-bias replica lost 20% of its current to the tails' base currents (below). Three unit tails into 3.4 kohm take the base current's share to about 15 mV. With one flat rppd set resistance the rail came out 1.112, 1.066 and 1.124 V at typical, slow and fast at 1 mA, the fast corner highest, which is why part of the set resistance is rsil.
- **The rail's limits come from both ends of the corners.** On 1.10 V from an ideal source the divider run at slow gave no strobe, because the strobe flops' 0.2 um clocked nmos held b_mb at 0.53 V through its phase (scratch runs build/scr/s1 and s2); they are 0.4 um now. With the regulator the divider run at slow counted wrong by up to 2 periods with vdm at 1.085 V and by 0.072 periods at 1.11 V (runs build/sim/r_slow_i and r_slow_l), where the output flop's master resolves late (on vdd at slow its 0.75 um two-stack already left master_b near 0.58 V through a whole phase, build/kick/base_slow), while the standby run at slow with vdm at 1.145 V put 1.325 V across the third cell's xm1_kq through the rise (build/sim/sb_slow_k). The output flop's master and slave stacks are now 2.5 and 1.25 um, where they were 1.5 and 0.75 um, and the divider run at slow counts within -0.0089 to +0.0104 periods with vdm at 1.112 V (build/sim/r_slow_n).
- **With its output on vdm, div_clk reached the PFD at 1.09 V at typical with edges about 15% slower, and the lock bench's ten cycles failed their correction check.** They moved vtune by 184 mV on transistors against 115 mV in the model, a ratio of 1.60 against the 1.5 allowed, where the clean-clone run had 171 against 122 mV (runs build/sim/lock_tt_n, and lock_tt_nb with the pump as it was). The settling run's stand-in drives div_clk from 0 to vdd, so the transistor run's own PFD saw the divider's edges later than the lock it was started from. A 5.5/2.75 um output inverter on vdm gave 179 against 116 mV (lock_tt_q). The retimer's output inverter on vdd gave 159 against 118 mV, but driven straight from the slave's storage node it kicked that node 87 mV under ground at fast, 1.347 V across its pmos (standby run sb_fast_s), gave a spurious output edge in the 12 and 13 alternation at fast (divider run r_fast_s) and left the parked divider's seed at slow without an operating point (sb_slow_s). The slave now drives an inverter on vdm, which drives a second one on vdm, which drives the output inverter on vdd (`blocks/retimer.spice`, vdo), and the ten cycles move vtune by 155 mV against 119 mV in the model (lock_tt_u).
- **The divider run's tail-bias replica was one diode-connected unit fed through 17 kohm at slow**, which lost 16 uA of its 89 uA to the base currents of the tails it biases, so every tail of the divider run, and the regulator's set point, sat 20% low at slow. The replica is thirty units fed through rppd thirty times as wide, 59 um long, which puts the regulator's reference current 1.8% under the bias block's at slow, 1.1% over at typical and 5% over at fast. The bias block itself in the divider run found no operating point at slow with any node shunt, gmin or nodeset tried (build/scr/bias), though it did at typical and fast.
- **The regulator's mirror node was first named pd, and the divider run's operating point then failed at slow and fast with every node shunt**, while the same deck with the node renamed converged (build/scr/op4, runs N and S). An instance line inside the subcircuit also carries pd= as the drain perimeter. The node is called mirror.
- **The divider run's transient operating point at slow failed at every node shunt in gmin factors of 10**, where an op analysis of the same deck converged, and so did pseudo-transient starts, gmin 1e-10 and an extra nodeset (build/scr/op6). Factors of 3 converge at every corner, and the deck starts the regulator's nodes near their slow values.
- **The loop bench's divider noise deck keeps the CMOS cells and the retimer on vdd**, so its estimate leaves out the regulator's noise and runs the cells about 0.1 V above their rail. With the regulator in the deck its seed at slow failed with every fallback option from zero (run build/sim/loop_slow_n); from a nodeset of the regulator's nodes with rshunt=1e9 first the seed converged (scratch decks build/scr/nd), but then a bias-point deck of the converter failed at typical with every option (build/sim/loop_tt_o).
- **At fast the first divider edge now comes two divide-by-2 periods later**, 2.97 ns after div_rst for a start count of 8 against 2.53 ns on vdd, and the eleventh edge at 29.85 ns against 29.41 ns, so the divider run stops at 30.15 ns there. Typical and slow moved by under 0.05 ns (3.23 and 3.54 ns). The standby run picks its start count from its own probes, so the wake still lands within the window (start count 9 on the rising edge at fast).

Open, with no fix yet:



- **At slow the count error reaches 0.019 of a period at 8.532 GHz**, against 0.05, in the cycles of modulus 10 (+0.019) and 9 (-0.013). The second cell's latches now finish within their phases, and the rest of this error has not been traced to a node yet.

## Standby

- **The first rf_en copy of the tail bias kicked vbn by 29 mV and the bandgap for 20 ns when it switched.** It took its feed from the bias's pmos mirror through a switch, so switching it pushed charge into pdiode, the collector load of the vbg follower. The RF bias is now a second replica loop that stays on, and rf_en gates only its output follower, so vbn moves by under 3 mV at wake.
- **With vbn off, cml2cmos held 1.96 to 1.99 V across its thin-oxide sinks and comparator gates**, because nothing sank its followers and their emitters rose to about 2 V. rf_en now opens the shift with thick-oxide switches and pulls the comparator gates and the output low.
- **The operating point of the whole synth in standby did not converge**, stopping in the bandgap core or at vtune. The standby bench runs the RF group and the reference path as two decks on the same bias, each started from an operating point of the bias alone and, if that fails, from the default start.
- **The standby bench ran 6 to 7 minutes of CPU a corner.** The wake transient now releases div_rst after six reference cycles instead of eight, once the bias and the tank have settled, and both transients take steps of up to 12 ps, which brought fast to 6.4 minutes, still over the 4 minutes planned.
- **At slow the standby bench's operating points and transients did not converge.** A lone npn13G2 that carries no current fails plain Newton in ngspice-45 at every temperature (its quasi-saturation terms rci and vo are the trigger), so with rf_en low every operating point rests on gmin stepping, and in the large decks at slow every stepping method failed. ngspice then fell back on its transient operating point, which stopped at the first time point on a NaN solution and named the isolated-well diode of the varactor, the first device it checked. The bench now solves parts first (the bias, the RF group with the reference receiver, the parked divider with its tail bias ramped up in a DC sweep, and the logic stand-in with the PFD). The standby decks start from .nodeset cards of those parts, and the transients hold the parts' voltages as .ic while the operating point is found, then check that the tank and vbn_rf move less than 10 mV before rf_en.
- **The second window end cost a second full operating point.** Each standby deck now sweeps vtune from the lower to the upper window end in five DC points after one operating point.
- **The probe stopped before the first divider edge at slow**, which comes 8.1 ns into the run. The probe now runs 8.8 ns.
- **With the stand-in clocked through the logic's clock input, the loop bench's probe at slow ended before its first divider edge** (clean-clone run, loop bench at slow), because div_rst now follows R0 by 987 ps at slow and the loop bench still ran its probes 8.8 ns where the standby bench runs them 9.6 ns. The loop bench now takes the standby bench's 9.6 ns, and each probe still ends at its first divider edge and R1. Its probes then gave the first edge 0.618 to 0.715 ns after R1 at slow (run build/sim/loop_slow_d).
- **At slow even the least start count put the first divider edge 1.114 ns after R1**, outside 0.3 to 0.9 ns. div_rst followed R0 by 509 ps (337 ps in the kit flop from clock to Q_N, 172 ps in buf_4), and the first divider edge came 257 ps, eleven divide-by-2 periods and 663 ps later, so no count from 8 to 15 landed inside the window (probe deck with inner nodes, run build/att_standby/exp/base_slow). Stronger drivers, a faster retimer output and a faster div2 release took off at most 0.22 ns on one tank phase, and a release on the falling ref_clk edge alone missed at fast. CTRL.start_edge now releases div_rst from a copy registered on the falling edge, half a cycle after the rising edge, with hold and offset_en one cycle after the release, so each start count lands half a reference period earlier. The standby bench chooses the edge and the count at each corner from the probe. The logic stand-in has the same two release flops, and a pair of sg13g2_ebufn_8 tristate drivers on div_rst selects between them, because they add 52 ps at slow to the rising path, where an sg13g2_xor2_1 in the flop's clock adds 146 ps and a mux2 or an and-or gate after the flops 150 to 210 ps (cell deck build/land_standby/exp/select, 50 fF load). The kit has no clock mux.
- **The parked divider's operating point for count 11 did not converge at slow with rf_en low**, and the wake from the bias seed alone failed after it. Every stepping method failed in 139 s on the default start, while from .nodeset cards of the count-8 solution the same deck converged in 9 s, since the counts differ only in the program bits. A parked divider that fails is now solved again that way, after the default start, which stays first because another start can leave the parked latches in their other state (run build/land_standby/tree/build/sb_slow_try1).
- **The probe's first divider edge came 390 ps late at slow, from a short first divide-by-2 cycle.** With div_rst 52 ps later than before, div2's reset was still partly on at the first tank edge, its output made a 117 to 127 ps cycle, and the probe read 4.107 ns of latency with a mean period of 249.67 ps. The bench then chose count 11 (0.617 ns predicted) and the wake, on another tank phase, landed at 0.377 ns (run build/land_standby/tree/build/sb_slow_try1). A probe whose first divide-by-2 cycle is shorter than three quarters of the rest now runs again with the oscillator kicked half a tank cycle later, which at slow read 3.784 ns and 259.15 ps (run build/land_standby/tree/build/sb_slow). The loop bench takes its first edge from the same probe.
- **The rerun hid a first divider edge that depended on the tank's phase at release.** The two slow probes above read 4.107 and 3.784 ns of latency half a tank cycle apart in kick time, so the first edge after R1 had two positions 0.32 ns apart, and the bench measured the wake at one phase only, so the late position could come out near 0.9 ns, the edge of the window. div2's reset pull was switched off through an RC of about 0.2 ns, and its 1.6 mA fell through the 1.2 mA hold of the master at whatever point of the tank cycle div_rst happened to fall. In a narrow band of phase the master was still partly held at its first track phase and the slave passed a short first cycle. The pull is now steered off by a CML flop on the tank clock (master open on clock_p, slave on clock_n, 0.4 mA each) through a request stage that puts div_rst on CML levels, two followers and a steering pair on master_p. The reset therefore lets go early in the master's hold phase, and the master's next track phase always makes a whole first cycle. The tail's own switch turns off about 0.9 ns later through a 12.9 kohm RC, after the current has been steered into a dump resistor. A deck of div2 and the divider chain driven by the slow corner's 0.31 V sine at 8.4 GHz through 20 ohm, released at eight phases over a tank cycle and six more within 16 ps of the step (scratch runs build/exp/new_slow and newfine_slow), gave a first divide-by-2 edge 349 to 467 ps after div_rst with every first cycle 238 ps, the full period. The same deck gave 281 to 362 ps with 215 ps first cycles at fast and 321 to 405 ps with 225 ps at typical. With the flop in its final form (below) it gives 379 to 468 ps at slow with 238 ps first cycles and the steer crossing 23 ps after clock_n rises (build/exp/off_slow). The old release in that deck gave 219 to 329 ps with first cycles of 230 to 238 ps (build/exp/base_slow and fine_slow), so the sine drive does not show the short cycle that the probe's transistor oscillator gave. The flop adds about 130 ps of latency at slow. In reset, xqr_off carries no current at 1.8 V VCE at fast, with its base 0.35 V under that of xqr_on.
- **With the flop's four clock bases added, the clock coupling ratio fell from 0.448 to 0.401 at fast** (scratch runs build/exp/old_fast and new_fast, during reset), which loads the tank differently and steers the clock pairs less. The shunt capacitors of the clock coupling are now 22 fF instead of 32, which brings the ratio back to 0.450 (build/exp/cap_fast) with the same load on the tank. The oscillator run at slow with the final div2 spans 7.288 to 8.535 GHz with 32.5 to 34.9% band overlap and at least 0.473 V of output swing (build/sim/vco_slow), where it spanned 7.286 to 8.532 GHz with 32.5 to 34.9% before.
- **With the release flop's master on a plain hold pair, the divider run's operating point failed at slow**, with dynamic and true gmin stepping and source stepping all failing, while the standby decks, which start from their parts' solutions, converged. The same deck converged in 7 to 13 s with the flop master's hold pair left out and failed with the slave's left out instead (scratch decks build/exp/divdeck v1, v7 and v6). The master's hold pair now has 293 ohm in each emitter, which leaves its loop gain near 1.9 at 125 C, and the deck then converges in 9 s (v12).
- **With the release flop on all the time, the divider run at slow counted 13 and 10 for the programmed 11 and 12**, one output edge two divide-by-2 periods late, while fast counted within 0.013 periods. The flop, its request stage and its followers drew 1.1 mA from vcc and the base current of 11 unit tails from vbn_rf, which in the divider run comes from a replica fed through 15.5 kohm, and the output flop at slow captures within about 0.1 ns of its edge. The cause was not isolated further. The flop's group now returns through a switch of its own, whose gate follows the reset tail's through a second 12.9 kohm RC, so it turns off about 2 ns after the reset tail, once the pull has gone into reset_dump. The divider run at slow then counts within -0.016 to +0.016 periods and the 12 and 13 alternation within 0.0002 (run build/sim/divider_slow), and at fast within -0.009 to +0.013 and 0.0011 (build/sim/divider_fast). At start count 8 the first edge comes 3.651 ns (slow) and 2.632 ns (fast) after div_rst falls, 0.25 and 0.11 ns later than before, and div2 and the divider draw 3.38 and 5.11 mA from vcc against 3.32 and 4.98.
- **The standby bench measured the first edge at one tank phase.** The probe now runs four times, each kicked a further quarter tank cycle later (an eighth of the first probe's divide-by-2 period), which moves the tank's phase at release by a quarter cycle while the reference path and div_rst keep their timing. A short first divide-by-2 cycle in any probe fails the run, and no probe is run again. The bench gives the first edge after R1 at each probe's phase as the wake's div_rst fall and R1 plus that probe's latency and the wake's extra count periods, because the reference path and the logic stand-in do not see the tank, and it prints the wake's own first edge beside them. The wake's own latency lies within 5 ps of the probes' range at every corner (5.105 ns against 5.007 to 5.100 at typical, 4.681 against 4.665 to 4.762 at slow, 3.547 against 3.483 to 3.572 at fast, runs build/sim/standby_tt, standby_slow and standby_fast). The loop bench's relock takes the probe phase whose first edge lies farthest from the lock offset, which the model puts 0.697 ns after R1 at typical, 0.423 ns at slow and 0.654 ns at fast (0.604 to 0.697, 0.423 to 0.520 and 0.565 to 0.654 over the phases, from the probes' own release delay). Relock to 1 ppm then takes 0.877 to 1.005 us at typical, 1.187 to 1.363 us at slow and 0.717 to 0.787 us at fast (model, runs build/sim/loop_tt, loop_slow and loop_fast), where the single probe gave 0.890 to 1.229 us at slow.

- **At every wake the comparator gates of cml2cmos went above 1.32 V for 1 to 3 ns**, 1.60, 1.50 and 1.34 V at fast, typical and slow in the wake run. The thick-oxide latch closed the shift switches about 2 ns after rf_en rose, while the nmos sinks waited for vbn_rf, so the followers' emitters, near 2 V with no sink current, reached the gates through the switches and the 120 fF shift capacitors. A deck of the bias, div2 and the divider with rf_en through a kit buf_4 showed the same, 1.435 V on gate_n at typical and above 1.32 V from 6.2 to 7.6 ns after the start, with the sink node still under 0.35 V (run build/scratch/w_tt). The standby row judged DC points only, so it never saw the wake, and every 100 us refresh of a long standby repeats it. A second clamp now holds the gates low through a node that a copy of the sink current pulls down from vdd through 40 kohm, and lets go as the sinks come up. With a 5.5 kohm shift the gates then peaked at 0.95 V at typical, 1.01 V at slow and 1.04 V at fast in the same deck, rising from ground (runs build/scratch/g_tt, v2_slow and g_fast). The standby bench now also judges every thin-oxide device over the wake run and over a fall run of the whole synth through the standby entry, with every node written at steps of up to 12 ps.
- **A clamp and a level shifter gated by a bias detector broke the divider run's operating point at slow.** The first fix held the clamps, and the latch that closes the switches, on the NAND of rf_en and a node where a copy of the reference current met a fixed 16 uA pull-down. The gates then stayed under 0.77 V through the wake (runs build/scratch/a_tt and a_fast), but dynamic gmin, true gmin and source stepping and the transient operating point of the divider run all failed at slow (run build/sim/div_slow_e), and so did the same with a 40 kohm pull-down, with the output clamp back on the driver, with the latch on rf_en, and with the latch pulled over through a copy of the sink current in series with its thick-oxide input (op decks in build/optest). The clamp on the sink-current node alone converges, but a wire load of 0.5 to 2 fF on that node fails the same way, so the node carries none. The divider deck's operating point at slow rests on gmin stepping narrowly enough that any change in the converter can break it.
- **fo1 rested at vdd in standby, not low as the block's comment said.** With the gates clamped, the comparator's output node floated high and the first driver's 2.2 um pull-down beat the 0.5 um clamp on its output. At wake fo1 then fell to the level of the parked divider while div_rst held it, and that edge pulled the internal stack node of the retimer's strobe flop to -0.22 V, 1.42 V from its drain (run build/scratch/w_tt, 8.4 ns). The sink-current node now also pulls the comparator's output node low through a minimum device, so fo1 rests low, as the parked divider holds it, and makes no edge at wake. A 0.5 um clamp there moved one output edge of the divider run at slow by 0.07 input periods, over the 0.05 allowed (build/optest/run_Y), and two of them with the 5.5 kohm shift made it count wrong by two periods (run_P); the minimum one with the 7.8 kohm shift moved it by 0.089 (run_Z1), and with the 6.3 kohm shift by 0.036 (run_Z2). The RF bias then took about 45 ns to fall after rf_en (vbn_rf under 50 mV 46 ns after it at slow, run build/scratch/z_slow), and meanwhile the comparator, with its gates clamped and its tail still on, drove fo1 high from about 6 to 16 ns after rf_en, because the clamp node waited for the sink current to go. A pmos on rf_en now raises that node at once.
- **The standby bench's tail-bias ramp of the running divider returned 8 of its 9 points at fast**, because its stop was written rounded down to six digits and ngspice's accumulated steps stopped short of it. The stop now sits a thousandth of a step past the last value (run build/sim/v_sb_fast).
- **With the pump's input logic on its own rail the reference path's standby operating point failed at typical from both starts and with every fallback option**, in the bandgap core. The same deck converged with the pump from before that change, and also with the new pump less any one of the rail's 80 ohm feed, its bleed or the level shifter's drain bleeds (hand runs of standby_ref_0 from run build/sim/v_sb_tt), so the operating point sat on an edge rather than failing on one element. The pump was taken back to its form before the rail (pump_stress 1.314 V at fast), and the rail, the pin filters and the drain bleeds stay recorded above as what reached 1.267 V.
- **With the pump back in its earlier form the fall run's initial solution failed at fast from both starts**, in a clean-clone run (dynamic and true gmin stepping and source stepping, with a VBIC self-heating node at NaN), so the bench gave no standby figures at fast. The same deck converged with a 1 Gohm shunt on every node in 2 minutes and with gmin at 1e-10 in 3 minutes (hand runs of the 10 ps start of the fall deck from run build/sim/sb_fast_ci), while the failing start had run 18 minutes. The fall deck now shunts every node with 1 Gohm, which on a 1 fF keeper node is a time constant of 1 us, far past the 80 ns run. The fall run then takes 191, 202 and 370 s of CPU at fast, slow and typical and finds the same worst devices as before (1.460, 1.401 and 1.386 V, runs build/sim/sb_fast, sb_slow and sb_tt).
- **The standby run took 8 to 11 minutes of CPU a corner**, against about 6 planned (8.8, 8.2 and 11.3 at typical, slow and fast with one probe, runs build/cpu_standby/c_tt, c_slow and c_fast). It took 9 to 12, because each transient's operating point holds the parts' 943 node voltages as .ic, ngspice clears the row of each such node in every operating-point iteration (about 0.25 s an iteration against 7 ms in the transient), and plain Newton spent 100 iterations failing at typical and slow before gmin stepping. The transients now go straight to gmin stepping in factors of 100 (the same held solution), the probe ends once it holds its first divider edge and R1, and the wake ends once the UP pulse after R1 is over (ngspice `stop when`, resumed only while the run is short of its stop, because a resume after a finished run starts it again). The DC decks keep ngspice's default path, because the faster one put the parked divider's latch in its other state. What remains is mostly the wake (220 s at typical, 420 s at fast), which needs six reference cycles for the 15.4 ns start-up at slow. The KLU solver was slower on the probe (34.7 against 28.6 s on 0.6 ns), so it is not used. With the release edge chosen per corner the runs take 10.2, 9.2 and 12.6 minutes at typical, slow and fast, the slow one with a second probe and the falling-edge wakes a reference cycle longer (runs build/land_standby/tree/build/sb_tt, sb_slow and sb_fast). With four probes a corner the runs take 8.5, 7.8 and 11.2 minutes at typical, slow and fast (runs build/sim/standby_tt, standby_slow and standby_fast), each probe 42 to 111 s and the wake 110 to 205 s. At fast the probes start from the bias seed alone, because the tail-bias ramp of the parked divider's seed returned 8 of its 9 points, and they take about 105 s each against 69 to 96 s from the full seed.
- **The standby run took 13 to 17 minutes of CPU a corner in the clean-clone run** (17.4, 13.2 and 15.8 at typical, slow and fast). About a third of it at typical and slow went into the operating points of the transients. ngspice holds an .ic node by clearing its row against every node of the deck in every iteration, and with the parts' 958 to 1072 held nodes an iteration of the fall deck took 0.19 s, against 5 ms for the same deck with those nodes driven by sources (713 iterations in 3.6 s, hand run build/exp/fall_tt_held). The fall run's operating point alone took 236 of its 386 s at typical (build/exp/fall_op). The transients now hold each of those nodes through a behavioural conductance of 1 kS to its level that switches off after time zero, so the operating point is the same held solution, within 5 uV on the fall deck's written nodes, at the cost of an ordinary one. The runs after time zero got faster as well (the probe at typical 39 s against about 56 s after its operating point), for a cause that was not isolated. With it the fall run took 36 s at typical and 43 s at fast, the wake 90 s at typical and 180 s at fast, against 130 s at typical on the same machine (build/sim/sb_tt_a) and 181 and 254 s in the clean-clone run, and the probe 41 s at typical (hand runs build/exp/fall_tt_b, fall_fast_b, wake_tt_b, wake_fast_b and probe_tt_b). The wake at typical settled its bias 0.7 ps later, its first edge came 0.2 ps later and its UP pulse was 0.26 ps longer, the probe's latency moved by 0.13 ps, and the stress through the fall and the rise moved by at most 0.03 mV on the same devices. At fast the wake's first edge moved by 0.1 ps. The standby run now takes 5.6, 4.7 and 7.7 minutes of CPU at typical, slow and fast (runs build/sim/standby_final_tt, standby_final_slow and standby_final_fast), and 6.1, 5.5 and 8.4 minutes in earlier runs of the same code on a busier machine (build/sim/sb_tt_b, sb_slow_b and sb_fast_b). Every figure it prints lies within 0.7 ps and 0.1 mV of the clean-clone run, with the same start counts, release edges and worst devices. Part of the drop comes from a quieter machine, because the unchanged probe took 73 s at typical here against 95 s in the clean-clone run (build/sim/sb_tt_a).
- **A probe that kept only the nets it writes was no faster.** With a save of its thirteen nets the probes took 45, 42 and 41 s at typical and 74 and 69 s at fast, against 36, 36 and 41 s and 61 and 61 s keeping every node (runs build/sim/sbp_tt and sbp_fast, stopped after their probes, against build/sim/standby_final_tt and standby_final_fast of the same tree, on a machine about as loaded), because the solution and not the stored nodes sets a probe's time. The probes keep every node.
- **The fall run's steps of up to 25 ps were set by its tail.** While the divider runs, the truncation error keeps the steps near 4 ps, and after the tank has stopped the bias decays for 20 to 50 ns at the largest step. The largest step is now 80 ps, still under the 0.1 ns that the stress search asks between samples. At typical this took 1351 points against 2063, and the worst stress read 1.38634 V against 1.38635 V on the same xm1_kn at 1.363 against 1.367 ns (build/exp/fall_s80).
- **The RF standby deck swept vtune across the window in five DC points, of which only the two ends are judged.** It now steps from the lower end to the upper one at once, which gave every node of the upper point within 2.5 uV at typical, 1.4 uV at slow and 1.9 uV at fast, in 33 s at typical and 41 s at slow, against 57 and 67 s for five points in the clean-clone run (build/exp/rf2, rf2_slow and rf2_fast). The same single step on the reference path's deck left its receiver 57 mV away at genc at the upper end and took as long as five points (build/exp/ref2), so that deck keeps its five.
- **Other settings of the fall run's operating point found the same solution, but none was faster at every corner.** Before the holds, gmin stepping in factors of 3 took 85, 87 and 301 s at typical, slow and fast against 236, 103 and 89 s in factors of 100, factors of 10 took 115 s at typical and had not finished after about 90 s at fast, factors of 30 had not finished after about 100 s at either, and source stepping alone had not finished after about 90 s at either (hand runs of the fall deck in build/exp, each within 1 uV of the clean-clone solution where it finished). Plain Newton first failed at typical, and so did plain Newton with .nodeset cards of the free nodes beside the .ic cards. The factors of 3 at typical and slow were in the bench for one run (build/sim/sb_tt_a, 10.3 minutes at typical) and went once the holds made the operating point cheap.
- **Starts that skip the held operating point, and a looser truncation limit, failed.** .ic cards on every node of the held solution still took 36 s for the probe's operating point, because the kit's internal device nodes cannot be named in a card, and plain Newton still failed (build/exp/probe_full). A transient from those cards with uic stopped on a step too small at its first point (build/exp/probe_uic). Current sources that injected each held node's current at time zero, with .nodeset cards of the solution, failed in gmin and source stepping and in the transient operating point (build/exp/fall_inj). A looser truncation limit on the probe, trtol 14 and 28, stopped on a step too small at 3.5 and 0.6 ns on the oscillator's xq_n (build/exp/probe_tr14 and probe_tr28).

The standby run (`signoff sim` standby, schematic, runs build/sim/standby_tt, standby_slow and standby_fast) finds every thin-oxide device of the synth within 1.214 V at typical, 1.154 V at slow and 1.272 V at fast with rf_en low. The RF bias and the tank settle 12.86, 15.77 and 10.82 ns after rf_en, judged up to the release. The bench releases div_rst on the falling edge with start count 14 at typical and 11 at slow, and on the rising edge with 11 at fast. The probes release at tank phases a quarter cycle apart (0.15, 0.90, 0.65 and 0.40 of a cycle at typical, 1.00, 0.75, 0.49 and 0.25 at slow, 0.60, 0.35, 0.10 and 0.85 at fast), and over those phases and the wake's own the first divider edge comes 0.629 to 0.727 ns after R1 at typical, 0.477 to 0.574 ns at slow and 0.563 to 0.652 ns at fast. Every first divide-by-2 cycle is a whole one. The PFD's UP pulse at R1 is 1.093, 1.016 and 0.884 ns.

The standby run of the final netlists (`signoff sim` standby, schematic, runs build/sim/standby_tt, standby_slow and standby_fast) finds every thin-oxide device of the synth within 1.211 V at typical, 1.154 V at slow and 1.269 V at fast with rf_en low. Through the rf_en fall (the fall run of the whole synth) the worst is 1.420, 1.423 and 1.496 V, on the retimer's xma_op between a_m and a_mb at typical and fast and on the pump's xlsu.xmna between lowb and ground at slow. Through the rf_en rise (the wake run) it is 1.421, 1.339 and 1.500 V, each on the retimer's xma_op once the divider runs after the release. cml2cmos itself stays within 1.237, 1.173 and 1.293 V through the rise and 1.234, 1.170 and 1.295 V through the fall, and its comparator gates peak at 0.95, 0.97 and 0.97 V through the rise, where they had reached 1.50, 1.34 and 1.60 V. The RF bias and the tank settle 12.73, 15.66 and 10.77 ns after rf_en, and the first divider edge comes 0.561, 0.624 and 0.557 ns after R1. The bench took 6.1, 5.8 and 6.7 CPU minutes, of which the fall run took 123, 87 and 97 s; the RF bias is under 60 mV 31.4, 48.9 and 21.0 ns after rf_en.

- **Through the rf_en edges the stacks of the CMOS divider cells, the retimer and the PFD, and a cascoded node of the pump, passed 1.32 V**, so standby_stress was missed at typical and fast, and at slow through the fall. These nodes take the kicks of the running divider's and the PFD's clock edges (see Divider), not of rf_en. With the retimer's clocked devices smaller and its stack nodes held (runs build/sim/sb_tt_g, sb_slow_g and sb_fast_g, schematic), the worst through the rise is 1.384, 1.308 and 1.469 V at typical, slow and fast, each on a keeper node of a CMOS cell, and through the fall 1.381, 1.423 and 1.460 V, on a keeper node of the second cell at typical and fast and on the pump's lowb at slow. The retimer stays within 1.336, 1.269 and 1.438 V through the rise, where its xma_op had reached 1.42, 1.34 and 1.50 V. The PFD's DN evaluate stack took 1.343 V at typical and 1.415 V at fast in the fall run (sb_tt_final and sb_fast_final), and at slow the pump's lowb, under the hv cascode of its up level shifter, rests at 1.42 V whenever up is low and the pump is not held, which the DC points, taken in hold, do not see. The DC points stay within 1.211, 1.154 and 1.269 V. The junction areas that the divider chain lacked are in place, and they move nothing, because the kit's model computed the same values itself. With the prescaler master's clocked pmos at 2 um, a change later taken back (see Divider), fast gave 1.469 V through the rise, on xm4_kn of the second cell between swallow_b and swallow_l, and 1.461 V through the fall, on xm1_kq between first_b and first_k (run build/sim/sb_fast_p, schematic), and typical and slow gave 1.384 and 1.401 V through the fall (sbd_tt and sbd_slow), so the keeper nodes still set the figure. With the cells as they are the fall run gives 1.386, 1.401 and 1.460 V at typical, slow and fast and the rise 1.385, 1.308 and 1.469 V (runs build/sim/sb_tt, sb_slow and sb_fast).
- **With the divider on its regulator (see Divider) the worst at fast was the reference receiver's stage3, 78 mV under ground, 1.346 V across xp3 in the fall run**, and it had stood at the same figure under the divider's 1.46 V in the clean-clone run. The fall run's largest step was 80 ps, and after the tank stopped it crossed the receiver's 30 to 60 ps edges, which run on through the whole run, in one or two trapezoidal steps, so stage3 rang to -0.078 and then +0.062 V one step later (clean-clone run's fall.dat, 19.77 to 19.92 ns). With steps of up to 20 ps the receiver stays within the pump's and the converters' figures at fast, and the fall run took 45, 40 and 42 s of CPU at fast, typical and slow against 42, 27 and 30 s at 80 ps (runs build/sim/sb_fast_n, sb_tt_n and sb_slow_n against sb_fast_k, sb_tt_r and sb_slow_k).
- **At slow the pump's lowb rests at 1.42 V at the start of the fall run**, under the hv cascode of the up level shifter, because the run starts from an operating point with up low and the pump not held, where an off pull-down's drain floats up to within a threshold of vcas. Two attempts were taken back. The 2/2 um thick-oxide sinks on nbias that the pump's logic rail had brought, about 5 uA on lowb and on low, held it at 0.72 V, and the fall run's worst at slow became 1.303 V on a divider keeper (build/sim/sb_slow_n), but the loop bench's folded term with the offset on rose by 4.6 dB at typical and 7.4 dB at slow (fold_margin -19.35 against -14.75 dB and -7.63 against -0.27 dB) and fold_settle by 6.0 and 2.5 dB (runs build/sim/loop_tt_p and loop_slow_p against loop_tt_nb and the clean-clone run), while the lock offset moved by under 0.01 ns (pump bench, p_slow_l, p_tt_n and p_fast_n). Sinks of 0.4/10 um, a twenty-fifth of that W/L, still cost 2.0 dB of fold_margin and 4.2 dB of fold_settle at typical (loop_tt_t), because the weakly held node then drifts over many cycles. The pump is as it was.
- **standby_stress is met at typical and fast, and at slow except at the fall run's start.** The standby run (`signoff sim` standby, schematic, runs build/sim/sb_tt_u, sb_slow_v and sb_fast_u, with the retimer's output buffer and the pump as it was) finds every thin-oxide device of the synth within 1.211, 1.230 and 1.269 V at the DC points with rf_en low, within 1.277, 1.401 and 1.309 V through the fall and within 1.269, 1.310 and 1.316 V through the rise at typical, slow and fast. The worst are a keeper node of the second or third cell at typical, the pump's lowb (fall) and the retimer's output flop master (rise) at slow, and at fast cmos2cml's input inverter on the modulus, on vdd (fall), and div2's xmq on div_rst (rise). The first divider edge lies 0.672 to 0.785, 0.499 to 0.596 and 0.474 to 0.589 ns after R1 over the wake and the four probes.
- **The wake's own latency lay 57 to 96 ps under the probes' while the wake started from a rail that had fallen with rf_en** (4.804 against 4.900 to 4.994 ns at typical, build/sim/sb_tt_l). With the regulator on through standby it lies within 34 ps of them (4.991 against 5.025 to 5.118 ns at typical, 4.884 against 4.856 to 4.954 at slow, 3.589 against 3.553 to 3.642 at fast), against 5 ps before the rail; the probes do not write vdm, so the rest is not traced.

Open, with no fix yet:

- **standby_stress is missed at slow by the pump's lowb at the start of the fall run (1.401 V), and met at fast with 4 mV to spare**, against the 50 mV that the pump's stress rows keep. At fast the worst are cmos2cml's input inverter on vdd, whose input now swings to vdm, and div2's xmq on div_rst; at slow the divider's worst is the retimer's output flop master at 1.310 V.

## Oscillator

- **The tail saw 1.77 V VCE at the fast corner**, above BVceo, because its collector sat on the core emitters. A 140 ohm rppd between the core and the tail takes 0.45 V off (1.31 V at fast).
- **Code 0 would have been the highest band.** Without vdd in the block a band bit can only drive its switch directly. Each bit now drives its switch through a resistor-loaded inverter, so code 0 turns every bank capacitor on.
- **A bank switch gate reached 1.215 V at slow**, because the rhigh divider's ratio drifts with the resistors' voltage coefficient. A 150k/100k divider holds it at 1.13 V.
- **The gain fell to zero and turned negative at the top of the window** once the lower slices entered accumulation. The top tap stays at 14/16 of vcc and the top slice is the widest.
- **Four varactor slices left about 20% gain ripple.** Eight slices on levels a sixteenth of vcc apart (four from the bias taps, four from a high-ohmic string between them) bring the spread over vmid +-0.4 V to 4.8% at typical.
- **The plan's 7.6 to 8.8 GHz left 13 MHz at slow f_high and 33 MHz at fast f_low**, because most of the tank capacitance is cmim and the bands move about 4.5% between corners. The bands now span 7.55 to 8.88 GHz at typical, which raises the gain to about 225 MHz/V against the plan's 190.
- **The vtune load was 0.575 pF.** Coupling capacitors of four times the slice capacitance bring it to 0.44 pF. That is above the 0.4 pF that the plan allows for all of C3. With the thick-oxide varactor the loop bench's ac runs read 0.29 to 0.36 pF at the lock points of every corner, and the margin after trim stays above 59.6 degrees.
- **The oscillator bench ran 11 minutes a corner.** Oscillation settles within 2 ns, so each run was cut to 6 ns, and the gain is taken at vmid +-0.4 V only for the two middle bands.
- **ngspice control loops lost results.** `destroy all` wiped the results plot and `reset` undid earlier `alter` commands. Results live in a plot of their own, and every `reset` comes before the `alter`.
- **The operating point failed in some fast-corner runs** once the div2 load became a copy of the first divider cell's clock input. A `.nodeset` on the load's bias nodes fixed it.
- **A first large-signal measurement of the vtune load read 0.357 pF**, because leakage was still settling when the step came. After 30 ns of settling it reads 0.438 pF, matching the AC value.

- **The oscillator bench's operating point failed at fast for band 2** at both ends of the window. The bench shunts every node with 10 Gohm (`rshunt`), and both runs then oscillate.
- **The top varactor slices were over-stressed.** With bulk, source and drain at vtune the lv C-V step sits near VGS 0.35 V, so the gates sat up to 14/16 of vcc, and at vtune 0.6 V the top slice held 1.59 V DC at typical (1.76 V with the swing, 1.91 V at fast) against the 1.32 V of an lv gate. No window or stacking keeps an lv slice inside 1.32 V over 0.6 V to vcc - 0.6 V, because a slice that tunes the top of the window must sit more than 1.32 V above its bottom. The varactor is now sg13_hv_nmos at L 0.45 um (7.43 nm of oxide), with a Q of 7 to 16 at 8.2 GHz against 9 to 12 for the lv slice (hvvar.csv, lvvar.csv), and no thin-oxide device touches the tank. The largest thin-oxide voltage is now the bank drivers' gate at the logic level, 1.20 V at typical and 1.265 V at fast.
- **Gate tunnelling of the upper slices put 11.6 nA at typical and 31.7 nA at fast into vtune** at vmid - 0.4 V, against the 4 nA hold budget. The thick oxide tunnels no measurable current, and the bench reads 0.010 to 0.012 nA at every corner with rf_en high or low, most of it the simulator's junction gmin.
- **The tank swung about 0.18 V a side** at 3.2 mA, because the 0.4 nH tank's parallel resistance was about 180 ohm and the DC-coupled bases clamped the swing through base-collector forward bias, so outbuf gave only 0.18 V differential peak-to-peak. The bases are now AC-coupled and biased 0.83 V under vcc, the coil is 1.0 nH from a capacitance budget of each side, and the tank swings 0.51 V a side at typical, 0.31 V at slow and 0.72 V at fast. outbuf now takes 0.6 of the tank swing into 250 ohm loads at 6 mA and gives 0.60, 0.47 and 0.64 V differential peak-to-peak.
- **Slices with their bulk on the substrate could not tune the top of the window.** Body effect raises the hv threshold to about 0.9 V at 1.5 V on source and drain, so even a gate at vcc tunes only up to about 1.57 V at typical. The three top slices sit in one isolated p-well (kit isolbox) with the bulk tied to vtune, and the top slice's gate sits on the tank itself. The well adds about 67 fF to vtune.
- **The swing in band 0 was two thirds of that in band 7**, because the bank switches' loss and the lower frequency cut the tank's parallel resistance. Each cleared band bit now switches 2, 4 or 8 more unit tails on through its select line, so the core runs 3.0 mA in band 7 and 4.1 mA in band 0 at typical, and the swing moves by under 10% over the bands.
- **The 10 kohm gate feeds of the varactor slices took 12% off the tank's Q.** Eight coupled slices in parallel load each side with about 1.5 kohm. The feeds are now 40 kohm of rhigh, which costs under 3% of the Q and whose noise reaches the gates only below about 25 MHz, and the string levels are bypassed with 2 pF.
- **The MSB step was 184 MHz against 120 to 165 MHz for the others**, which left 11.7% of overlap at slow between bands 3 and 4, because wiring and resistor capacitance on the bank nodes does not scale with the bit. Bits 1 and 2 are trimmed 5 and 10% under their binary weight, and every overlap is now 32.5 to 34.9% at slow.
- **The gain predicted from single slices under a pure sine was flat, but the oscillator's was not** (16% spread where the fit gave 6%), because the tank's harmonics and the amplitude's change with vtune move each slice's smeared step. The slice widths were fitted in the oscillator itself from frequency sensitivities at all three corners, three times. The spread over vmid +-0.4 V in band 3 is now 4.6% at typical, 5.4% at slow and 7.7% at fast. At fast the last segment falls, because the top slices can't be biased above vcc and the thresholds are highest there. A fit weighted toward fast reaches about 6.3% there only by raising slow to 8%, so fast stays at 7.7%.
- **A bench run stopped with too small a time step at its last point** when 2.4 ps did not divide the stop time. The step is 2.5 ps, which divides every stop time of the bench.
- **In ngspice a vector of another plot is not read inside an if condition**, so the stress and leakage comparisons silently failed. Each one now copies the held value into a vector of the current plot first.
- **A bench measurement could pass on a value left by the line before.** A let that fails on a missing node keeps the vector's old value. Every stress, reverse voltage and load now starts from a value that no real reading can give, and the bench counts a failure and prints no figure when one is left; a test on stand-in blocks covers it (`tests/test_vco_bench.py`).
- **Plain Newton failed on every operating point of the bench**, and each failure cost 1.5 to 3 s of CPU before gmin stepping converged. The bench goes straight to gmin stepping (`noopiter`), and the node shunt is gone, because 10 Gohm on vtune would read as leakage.
- **A transient read the vtune load 12% low at fast**, because the varactor gates settle through their 40 kohm feeds for about 12 ns after the tank starts. The bench reads the load by AC at the operating point instead: 0.29 to 0.37 pF over vmid +-0.4 V at every corner (0.32 pF at vmid at typical), under the 0.4 pF of C2/2. A 26 ns run at fast read 0.29 pF with the swing where AC reads 0.33 pF.
- **The least tank swing was printed for band 3 alone.** The bench now prints the swing a side (peak, a quarter of the differential peak-to-peak) of every band at both window ends, and vco_tank_swing judges the least against 0.2 V, twice the 0.1 V a side from which div2 divides. The least is 0.485 V at typical and 0.655 V at fast in band 7, and 0.300 V at slow in band 0, each at the bottom of the window, and the most 0.531, 0.331 and 0.759 V (runs build/sim/vco_tt, vco_slow and vco_fast). At fast that is above the 0.7 V a side up to which div2 was shown to divide. swing_v, the differential peak in band 3 at vmid, is twice the swing a side.
- **The vtune load had no bound.** The bench reads it at five points over vmid +-0.4 V in 0.2 V steps (0.285 to 0.356 pF at typical, 0.283 to 0.349 pF at slow and 0.290 to 0.368 pF at fast, same runs), and vco_vtune_load holds it within 0.12 to 0.50 pF. The band comes from the loop model on the plan's filter (`tools/vtune_band.py`): above 0.50 pF the phase margin falls under 56.5 degrees with the crossover at 3.5 MHz, and under 0.12 pF the reference spur of the offset sink and its up pulse rises over -40 dBc (crossover 2.5 to 3.5 MHz, ratio 25.6 to 26.88, lock offset 0.45 to 0.75 ns). The margin alone sets no lower bound, because it grows as the load falls. The drawn lpf has R3 at 10.8 kohm and C2 at 0.82 pF in the loop, which the band does not take.
- **Several reasons in the oscillator and outbuf did not match the operating point** (op and transients of the bench netlist at each corner, and ac runs of each varactor slice and of the rhigh lengths alone at typical, run by hand from build/oppt and build/bv). A cleared band bit leaves select at 0.95 to 1.05 V, not 1.0 to 1.13 V, and the largest thin-oxide voltage is the band bit itself, 1.14 to 1.26 V. The core's bases sit 0.77 to 0.84 V under vcc, not 0.83 V, and their base-collector junction reaches 0.11 V of forward bias at typical and 0.54 V at fast, not 0.45 V. The slices' Q was quoted from the four-finger device of hvvar.csv (8 at the C-V step, 11 to 16 away), but in place at 8.2 GHz and 27 C the six-finger slices read 6.0 to 12.1 and the one- and two-finger slices up to 23 to 34.5, because the model's loss grows with the finger count. Every rhigh resistor is 3.24 kohm per um at 0.5 um wide in the kit's model, about 19% above the 1360 ohm/sq that the values were worked from (238 kohm for the 200 kohm segments, 48 kohm for the 40 kohm gate feeds, 195 kohm and 12.5 uA for outbuf's 177 kohm and 14 uA). outbuf's bases sit 0.82 (fast) to 1.04 V (slow) under vcc, not 0.83 V, because the pair's base current also flows in the 8.3 kohm and 5.2 kohm feeds, the input takes 0.66 to 0.68 of the tank swing, not 0.6, and the pair's base-collector junction reaches 0.54 V of forward bias at fast. The reasons now give these figures.

- **The oscillator bench took 8 to 12 minutes of CPU a corner** in the clean-clone run (8.3, 11.8 and 10.6 minutes from deck to log on one thread at typical, slow and fast), and more than half of each 3.5 ns run went into storing every node. Each run now keeps the 27 vectors that its measures and the oxide pairs read. The leakage with rf_en high is read at the first time point of the three band 3 runs that start from the same operating points (the ends of the window and vmid), where it took three operating points of its own, and the corner's levels come from the supply sources instead of an operating point. Every figure printed to the last digit as before, and the bench took 3.3, 4.5 and 4.3 minutes at typical, slow and fast (runs build/t/vco_tt_a, vco_slow_a and vco_fast_a).
- **KLU took about a fifth off each oscillator run**, 8.4 s against 10.0 s at slow, and moved the frequencies by 0.001% at most, the overlap by 0.012 points, the tank swing by 1.0 mV (fast), the output swing by 0.24 mV and the reverse and forward junction voltages and the breakdown margin by 0.16 mV (runs build/t/vco_tt_klu, vco_slow_klu and vco_fast_klu, against the clean-clone run). It is kept, and the bench took 2.6, 3.7 and 3.6 minutes at typical, slow and fast. On the final deck (`signoff sim` vco at each corner, schematic) it prints the same figures as these runs and took 2.8, 3.2 and 4.1 minutes of CPU at typical, slow and fast (runs build/sim/vco_tt_final, vco_slow_final and vco_fast_final), and 3.7 minutes in a second run at fast (vco_fast_final2).
- **A gmin factor of 100 a step (ngspice gminfactor, 10 by default) sped up the operating points at slow but slowed them at typical and fast.** At slow most of each operating point's 3 s went into dynamic gmin stepping, which stalled near 0.36 uS and gave up before true gmin stepping converged (2958 iterations in all for the deck's own settings). Over the bench's 28 operating point settings alone (scratch op scans in build/t/opscan), factors of 10, 30 and 100 took 22, 34 and 36 s at typical, 57, 38 and 39 s at slow and 28, 25 and 38 s at fast, and every factor reached the same operating point within 0.1 mV. No one factor saves more than about 10 s over the three corners, so the default is kept. Nodesets on div2's clock bias nodes, and on the bias block's outputs as well, still left 22 and 23 of the 28 points at slow failing dynamic gmin stepping (op scans n1 and n2), so they were not kept either.
- **The 2.5 ps step is kept.** Trapezoidal integration reads an oscillator's frequency low by about (2 pi f h)^2/12, 0.17% at 9.2 GHz with 2.5 ps steps, and 3 ps would lower the top band by another 0.08%, so the step was not lengthened.

Open, with no fix yet:

- **The core's VCE passes the breakdown that its own base feed allows.** Its VCE rested on a comment that the 2 kohm base feed allows it above BVceo. The bench now sweeps a core device (Nx 3, self-heating off, emitter grounded as the tail is for a differential change) on its own 2.1 kohm feed, from a level set for 2 mA at 1.0 V, to where avalanche adds 10% to the collector current (bv_core_v). With the base open the same criterion gives 1.50 V at typical (hand run), inside the kit's 1.4 to 1.6 V, so it is as strict as the rating. On the feed it gives 1.791, 1.741 and 1.814 V at typical, slow and fast, and the core peaks at 1.854, 1.787 and 1.920 V, so vco_breakdown misses by 0.063, 0.047 and 0.106 V (runs build/sim/vco_tt, vco_slow and vco_fast). The probe runs at the corner's temperature, and the core's own heating, about 14 K from 3.3 mW on the model's 4.2 K/mW, would take about 12 mV more off (hand run). VCE is already 1.62 to 1.67 V with no swing. At 8.2 GHz xc_cross puts about 300 ohm from each base to the other tank node, and on 300 ohm the probe reads 2.06 to 2.21 V (hand runs), but the DC feed closes the avalanche loop for any differential drift, so that is the figure judged. A shorter feed raises it (1.82 to 1.93 V at about 1.1 kohm, 1.89 to 2.02 V at about 0.7 kohm, hand runs) and costs tank loss and swing, and a lower collector level needs a lower base bias and so a lower tail node, which sits at 0.84 V at typical above its 0.16 V of degeneration. No change has been made.
- **A 0.7 kohm base feed (rppd 0.5/1.2 um) cleared the breakdown but moved the bands.** On it the probe reads 1.886 V at slow and 2.018 V at fast (hand runs), and the core peaks at 1.769 and 1.943 V, so the margin would be 0.117 and 0.075 V. The feed loads the tank, so the least swing a side fell from 0.300 to 0.266 V at slow and from 0.655 to 0.500 V at fast, the output swing at slow from 0.474 to 0.460 V, and the bands rose by about 80 MHz, which left the fast corner's lowest frequency at 7.983 GHz against 8.0 (runs build/sim/try_slow and try_fast). The phase noise of the lossier tank was not run, so the 2.1 kohm feed is kept.

## Bias and reference receiver

- **The bandgap had a second stable state** with the core pair saturated (vbg 1.77 V, first seen at 125 C), because a PMOS output could pull vbg high enough to reverse the loop. An emitter-follower output and the mirror diode on the degenerated side remove it; 63 operating points from deliberately bad starting guesses over every corner now land on the right state or fail to converge.
- **The core's VCE passed the 1.4 V minimum BVceo at fast** (1.43 V, then 1.47 V). A mirror PMOS of 5/2 um and a 40 kohm collector resistor on the small device hold it to 1.29 V.
- **The operating point gave NaN at fast**, from the VBIC self-heating node in early Newton steps. Self-heating is off on the core pair only, which heats by under 0.2 K.
- **Start-up stuck at vbg 0.58 V** at -40 C with vcc near 2.3 V, because the NMOS kick lost a threshold and its body effect. A PMOS kick driven through an inverter starts it down to 2.2 V.
- **The receiver's input pair saw 1.49 V VCE.** Its base bias moved to vcc - 0.5 V (1.35 V at most).
- **A single-ended comparator passed vcc ripple and tail noise into the edge timing.** Stage 2 is a differential comparator.
- **The duty cycle was 47 to 48%** from the comparator's uneven output. The first inverter trips near 0.7 V (PMOS five times the NMOS).
- **Edges at slow were 65 to 70 ps** with two output inverters. Three inverters, with the final PMOS trimmed to 1.95 um, give 58 ps.
- **The receiver woke slowly** (first edge 72 ns after en, still settling at 180 ns), from a 0.5 pF and 200 kohm re-bias. 0.26 pF and 100 kohm cut it to 18 to 31 ns.
- **Several reasons in the bias did not match its operating point** (op of the oscillator bench's netlist at each corner, run by hand from build/oppt). The vbn follower carries about 100 uA, not 120 uA. The RF group draws 16 uA of base current at typical (5 to 43 uA over the corners), not 30 uA, and vbn_rf stays within 8 mV of the loop's level. The replica tail sits at 0.88 to 1.18 V VCE, while the oscillator and outbuf tails sit at 0.32 to 0.78 V, not near 1 V. The bandgap pair reaches 1.33 and 1.34 V VCE at fast, not 1.37 V. The reasons now give these figures.
- **The analog macro had no ref_clk pin, so the logic could not be clocked.** The receiver's output was the PFD's net inside synth, while the logic takes ref_clk as its clock. The cycles deck is the only one that instantiates synth, and it drives the controls from sources, so nothing compared the macro's pins with the logic's ports. `tests/test_macro_pins.py` compares every analog-side port of synth_logic, bit by bit, with the pins of synth, and it failed on ref_clk. The receiver now drives the PFD's net, ref_pfd, and through a two-inverter buffer on vdd the pin ref_clk (refclk_buf), so the logic's load never reaches the PFD's edge. Every transient deck with the receiver loads ref_clk with the logic's clock input (`benches/logic_clock.spice`: 43 fF of route, a kit sg13g2_buf_16 as the tree's root and 92 fF of the tree's first level), the wake's logic stand-in is clocked through it, and the pump bench puts the buffer and that load on its reference net. In a transient of the receiver and PFD at each corner, run by hand (schematic), the logic's load moved ref_pfd's edges by under 0.01 ps, the buffer's input delayed them by 4 to 7 ps, and ref_clk lagged ref_pfd by 0.17 to 0.37 ns. At typical the pump bench's lock offset moved from 0.6538-0.6704 to 0.6391-0.6565 ns through its injection term (pump runs build/sim/pump_tt_old in a work tree of the design before and pump_tt_a after). At wake div_rst now follows R0 at the PFD by 697 ps instead of 409 ps at typical, so the bench picks the start count 12 instead of 14 and the first divider edge lands 0.431 to 0.559 ns after R1 instead of 0.672 to 0.786 ns (standby runs build/sim/standby_tt_old in that work tree and standby_tt_c). The loop bench's sequence run, which drives the same PFD and pump through the same reference net, moved its folded terms by up to 23 dB (fold_margin at fast from -12.81 to +10.57 dB) and the boundary spur at fast from -39.45 to -28.82 dBc (clean-clone runs before and after), which shows how much of those figures the simulator's step control sets.
- **With the logic's clock input on ref_clk, two DC decks of the receiver lost their operating points.** The standby bench's reference-path deck failed at typical through all five fallbacks before the bias seed converged, about 7 CPU minutes more, and its RF seed failed at slow through all five, which stopped the bench (runs build/sim/standby_tt_a and standby_slow_b). The same decks without the kit buffer converged on the first try, the RF seed at slow in 5.8 s, as before. At a DC point the buffer's gates are only a capacitance, so the DC decks (`benches/standby/standby_ref.sp`, `benches/standby/rf_seed.sp` and the lock bench's `seed_bias.sp`) leave the load off, and the transient decks and the wake's seed keep it. The standby bench then converged at every corner without a fallback (runs build/sim/standby_tt_c, standby_slow_c and standby_fast_c).

Open, with no fix yet:

- **vbg is 1.04 V, not about 1.2 V**, because the flat-temperature point with the kit's SiGe model lands there. The currents still follow vbg over rppd.
- **Two bias devices pass BVceo for about 100 ns during enable at fast** (1.53 and 1.61 V) while they carry under 1 uA.
- **The taps have 7.5 to 8 kohm of source impedance**, so a preset onto the 27 pF filter capacitor settles with about a 230 ns time constant.

## Loop model and filter

- **A reference phase step moved the divider edge with it.** The time-domain loop started each cycle at the new reference edge, so the 20 ps between the old and the shifted edge were never integrated and the oscillator phase jumped with the reference. A step now changes the length of the cycle that ends on the shifted edge, and the loop's response to a 20 ps step agrees with the linear loop (Pade half-cycle delay) within 0.3 ps.
- **Tuning points measured in one stepped run read up to 1.7 MHz high.** A step of vtune moves the varactor gate bias, which then creeps back through the 10 kohm gate resistors and the tap string for more than 5 ns, so a point measured 0.3 ns after a step is not the curve. Each tuning point is now its own 3 ns run from the operating point, measured over its last nanosecond, where the frequency stays within 20 kHz of a 20 ns run.
- **The ac run of the filter with the held pump and the oscillator did not converge below vmid**, and at slow the pump's own run failed in the bandgap core at some control voltages. Every node is shunted with 10 Gohm (taken out of the vtune current that the run reads), the pump's load on vctrl comes from a run of its own and is added in parallel, and the bandgap starts from a nodeset near its working point.
- **A plain third-order network missed the simulated impedance by 5% above 30 MHz.** The varactor gates reach their bias taps through resistors, so the oscillator's side of vtune is a capacitor with an RC branch beside it (0.36 pF with 43 fF through 19 kohm at typical). The network carries that branch, and the fit stops at 100 MHz, above which the held pump's switches load vctrl through their resistance.
- **The phase margin fell to 55.1 degrees at fast with the first loop's filter** (R1 7.3 kohm, C1 27 pF, C2 0.8 pF), with the crossover at 2.5 MHz, and to 56.0 degrees at typical on the 8.0 GHz channel at 3.5 MHz, where the oscillator loads vtune with 0.46 pF. The rppd and cmim spread moves the zero by 25% between corners, so the zero and the poles left too little room for the whole 2.5 to 3.5 MHz window. C1 is now 30 pF and C2 0.7 pF, and the least margin over corners, channels and the window is 57.5 degrees (fast), with about 1 dB more reference spur and 0.1 us more relock at slow.
- **A woken loop took 0.5 us to relock from a perfect start.** The model held the pump for the whole release cycle and entered standby on a reference edge, so the offset sink's ripple was cut at its lowest charge and built up again only at R1. The model now holds and releases the pump on the falling ref_clk edge, as the sequencer does, and the wake error it prints counts the modulator's kept phase against a loop held in lock.
- **Eight points of the PFD and pump charge curve folded 2.5 to 6 ps of jitter into band.** Between points 0.3 ns apart a straight-line interpolation bends the curve inside the modulator's spread of plus or minus 0.24 ns, and the model folds those bends like a real nonlinearity (in-band floor -83 dBc/Hz). The bench now asks for 13 points, dense about zero and about the lock offset, and interpolates them with a monotone cubic, which brings the folded term to 0.3 to 1.0 ps.
- **The bandwidth after trim read 2.0 to 2.3 MHz at typical with the first loop's trim constant.** The constant took the static up current as the loop's gain, but the charge curve's slope at the lock point is about three quarters of it, because part of each up pulse charges the up sources' drain, which follows vctrl's ripple, and the rated varactor lowered the oscillator gain. The constant now comes from the model's crossover with the measured curves and gains at typical.
- **A divider edge that led its reference edge at the start was paired with the reference edge before it.** The time-domain loop moved a negative start phase one cycle on, so the first step paired reference edge 0 with a divider edge 3.2 ns minus the lead later (a 3 ns UP pulse), and the release of the hold came on the release edge itself. A leading edge is now placed before reference edge 0 and paired with it, its DN charge goes onto the filter at the start, and the hold and the preset are released half a cycle before the release edge (or at the settling run's own release time), as the sequencer does on the falling ref_clk edge.
- **At slow the charge curve's point at -1.0 ns stopped the loop bench**, because the PFD misses a divider edge that comes 0.59 ns after its hold is released. The curve starts at -0.5 ns, which still covers the modulator's spread about every lock offset.
- **The loop bench's lock offset at 8.0 GHz read 0.42 ns** (vctrl 1.37 V) where the pump bench read 0.65 ns, because the pulsed runs set vctrl for the other lock points but left the filter's zero node near 1 V, and vctrl relaxed toward it after release. Every level change now takes the full 1.2 us preset.
- **The loop bench took 17 to 22 minutes of CPU a corner.** The tuning points run 1.8 ns, one pulsed run gives the whole charge curve and the points of the other lock voltages, the first divider edge comes from the standby probe alone without the wake run, the oscillator's noise runs only at typical, where jitter is judged, and the noise runs go in a second thread beside the block runs.
- **The loop bench still took 13 to 22 minutes of CPU a corner.** The frozen points of the noise paths now go straight to gmin stepping (plain Newton failed at nearly every one at typical, and the spectra agree within 1e-5), the pump and filter noise runs start without a seed run unless their operating point needs the transient fallback (at slow the offset sink's spectrum from that fallback was 73% off), the impulse-sensitivity transient takes 100 steps a cycle instead of 200 (ISF rms within 0.3%), and the vtune leakage is read from the ac run's own operating point. With the cheaper charge curve and standby probe the bench takes 10.5, 16.9 and 12.5 minutes at typical, slow and fast (runs build/cpu_loop/t3_tt, t6_slow and t5_fast), still over the 8 planned. Skipping plain Newton costs about 40 s at fast, where it converges at most frozen points.
- **At slow the lock point lay 0.4075 V from vmid at 8.152 GHz in band 5**, beyond the 0.4 V of the lock_point row. The channel was 0.5 MHz nearer band 5 than band 6 at vmid (80.1 against 80.6 MHz of a 160.7 MHz step), and the search kept the band nearer in frequency. The gain falls towards the top of every band (about 190 MHz/V above vhi in band 5 against about 222 MHz/V below vlo in band 6), so band 5 needed 0.408 V from vmid and band 6 only 0.374 V. The neighbour check now counts the bracket's lower band at vhi and its upper band at vlo, and it keeps the upper band when the two counts sum to less than twice the target (a tie keeps the lower band), in the sequencer, the model's search, the logic bench's expected band and the pump bench's channels. The two tap counts and their three preset settles make a band search about 1500 reference cycles longer. The worst lock point is now 0.3893 V at slow (8.314 GHz in band 6), 0.3482 V at typical and 0.2916 V at fast, and every channel keeps its band and trim code (runs build/land_lockpoint/tree/build/l1_slow, l1_tt and l1_fast). The other loop figures are those of the vmid rule, except the relock of 8.2 GHz at fast (0.6432 against 0.6464 us), because the sweep no longer measures band 1 at the window end, so the model's band 1 curve has one point fewer beyond vhi. A bank of 0.95 times the size also met the row at slow (0.3774 V), but it cost 1.4 dB of in-band floor and 1.2 dB of boundary spur there (run build/att_lockpoint/tree_bank/build/b2_loop_slow), so it was not taken.
- **At slow the relock after standby took up to 1.488 us**, within 1% of the 1.5 us row, because the probe put the first divider edge 1.078 ns after R1 with the least start count. With the falling-edge release and count 12 the probe puts it 0.581 ns after R1, and the relock takes 0.89 to 1.23 us (run build/land_standby/tree/build/loop_slow).

- **With the charge curve taken in steady state the bandwidth after trim read 3.73 to 3.78 MHz at typical and 3.65 to 3.74 MHz at fast**, against 2.5 to 3.5 MHz, because the steady-state slope at the lock offset (413 uA at code 34, typical) is about a quarter above the first cycle's, on which the trim constant 2.83e8 had been set. The constants that centre the crossover on 2.95 MHz are 2.177e8 at typical and 2.192e8 at fast (runs build/sim/loop_tt and loop_fast), so the constant is 2.18e8 in `model/trim.py` and the RTL. The bandwidth is then 3.05 to 3.12 MHz at typical, 3.15 to 3.30 MHz at slow and 3.03 to 3.08 MHz at fast, and the jitter at typical 1.34 to 1.53 ps (runs build/sim/loop_tt2, loop_slow and loop_fast2, model on the schematic before the pump's input logic moved to its own rail). Once the pump's input logic ran from its own rail the lock offset fell by about 0.05 ns and the steady-state gain moved, so at 2.18e8 the bandwidth read 3.15 to 3.44 MHz at typical and 2.86 to 2.91 MHz at slow, with centring constants of 1.924e8 and 2.219e8 (a clean-clone run stopped after its loop bench at fast timed out, logs kept outside the tree). The constant is now their geometric mean, 2.07e8.
- **The folded term of the run under the modulator's edges read 6 dB high from the fit and 4.5 to 11 dB high from its gain.** The fit took the cycle before as the only memory, so the memory of the cycles before that went into the nonlinear terms; with four cycles of linear memory the product and square terms shrink and the folded level falls by 6 dB (scratch runs under the modulator's edges at typical). The folded charge was also turned into timing through the run's own straight line, 151 to 257 uA, where the loop turns every charge into phase through its own gain, the curve's 313 to 459 uA. Only the nonlinear terms are now folded, through the curve's gain (`model/phasenoise.py`, fold_cycles).
- **A sampled loop with half a cycle of delay on its charge lagged the time-domain loop by 3.2% of a 50 ps step.** The half cycle that the continuous loop carries (LinearLoop) stands for the sampling itself, so a loop sampled once a cycle that adds it again counts it twice. The sampled loop (`model/sampled.py`) puts each cycle's charge on vctrl at the edge that ends its pulse, and the time-domain loop then follows its step within 0.95% of a 50 ps step either way on the stand-in plant (tests/test_model_sampled.py). Its margin reads 180 fc/fref degrees above the continuous loop's, 1.8 degrees at 3.2 MHz, so the phase_margin row, which is judged on the continuous loop, carries that much in hand.
- **At slow the divider's and the receiver's noise seeds spent about 5.7 CPU minutes failing before their fallback converged.** Both plain paths of these cold solves run the bandgap core to nan at slow, and each failed attempt cost about 100 s of CPU on the divider deck and 25 s on the receiver deck (divider_edges_seed 211.5 s and refrx_edges_seed 130.6 s in all, clean-clone run). Only gmin=1e-11 got the divider through and only rshunt=1e9 the receiver, so a seed of either deck now takes that option first at every corner and runs the usual ladder only when it fails. At slow the two seeds then took 4.9 and 1.2 s (loop bench run build/sim/loop_slow_a), at fast 12.4 and 1.1 s where the usual first attempt had taken 5.7 and 0.7 s (loop_fast_a), and at typical 4.3 and 0.9 s where it had taken 6.0 and 0.9 s (loop_tt_a). Every figure of the loop bench came out as in the clean-clone run at all three corners.
The loop bench (`signoff sim` loop, model on schematic runs of the corner) puts the bandwidth after trim at 2.741 to 3.009 MHz at typical, 2.876 to 3.120 MHz at slow and 2.605 to 2.794 MHz at fast with 59.6 to 62.5 degrees of margin, and the jitter at typical at 1.554 to 1.686 ps. With the release edge and start count chosen per corner, the relock takes 0.43 to 1.05 us at typical, 0.89 to 1.23 us at slow and 0.65 to 0.81 us at fast (runs build/land_standby/tree/build/loop_tt, loop_slow and loop_fast).

Open, with no fix yet:

- **The loop bench still takes 30 to 35 CPU minutes a corner on a fully loaded machine, and the pump bench about 23 in all.** Only the noise seeds at slow could be cut (entry above), because the folded term pins every run upstream of the sequence runs and the holds cost almost nothing. The runs below were made on a machine with less load than the clean-clone run's, where the runs that did not change took about two thirds of their clean-clone CPU, so the last column scales them back to that load. The pump bench's code did not change.

| bench and corner | clean-clone run (CPU min) | this tree (CPU min) | run | share of unchanged runs | at the clean-clone load (CPU min) |
|---|---|---|---|---|---|
| loop, typical | 32.5 | 22.2 | build/sim/loop_tt_a | 0.675 | 32.9 |
| loop, slow | 35.9 | 20.5 | build/sim/loop_slow_a | 0.673 | 30.5 |
| loop, fast | 33.8 | 22.5 | build/sim/loop_fast_a | 0.651 | 34.6 |
| pump, typical | 2.3 | 1.5 | build/sim/pump_tt_a | 0.68 | 2.3 |
| pump, slow | 2.3 | 1.8 | build/sim/pump_slow_a | 0.77 | 2.3 |
| pump, fast | 3.3 | 2.5 | build/sim/pump_fast_a | 0.78 | 3.3 |
| pump, 8 samples at typical | 15.5 | 9.6 | build/sim/pump_tt_a | 0.62 | 15.5 |

- **The boundary spur misses its -45 dBc stretch row at every corner**, -42.67, -36.47 and -39.45 dBc at typical, slow and fast (loop bench, model, clean-clone run of 3ad3b1d), where an earlier clean-clone run read -51.82, -38.62 and -46.11 dBc. The pump, the PFD's reset, the charge curve's measurement and the trim constant all changed between the two runs, and the regression has not been traced to one of them.
- **The in-band floor with the offset on is set by the folded term at every corner** (device floor -102.8, -100.2 and -105.4 dBc/Hz at typical, slow and fast, folded term -88.15, -99.89 and -92.63 dBc/Hz, clean-clone run of 3ad3b1d). With the offset off the folded term is -95.51, -96.36 and -82.31 dBc/Hz, so the offset raises the floor at typical and lowers it at slow and fast, through the folding alone. The folded terms read high at the sequence run's default tolerance (see Charge pump).

## Logic

- **The band search's count error took 48-bit arithmetic in one reference cycle.** It kept the whole 2^-24 resolution of FRAC, so a 16 by 4 multiply, a 48-bit subtraction and two 48-bit magnitudes made one path, and the logic came to about 5900 cells in Yosys. The counts carry one edge of uncertainty anyway, so the error is now kept in 1/256 of an edge (30 bits) and registered in two stages after the count, and the trim numerator is registered from N with 8 fractional bits. The logic is now about 5100 cells.
- **The neighbour check at the taps first took the upper band's lock side from the binary search.** A 256-cycle count resolves about 30 MHz, so on the slow plant at 8.2 GHz band 6, 3 MHz under the channel at vmid, read above it. The search then bracketed bands 5 and 6, kept band 6 as the upper band and set the side low, and the gain was measured toward vlo, which gave code 30 against the model's 32 (logic bench, case long_standby). The side now comes from the 16384-cycle vmid count of the gain trim, which also drops the 1024-cycle vmid count of the lower band, and the logic bench passes every check (run build/land_lockpoint/tree/build/logic).
- **The lock detector could need three count steps to declare loss.** Loss was judged against the whole lock window, so a window that had spread by 1 while the loop settled let the difference move by 3 before lost was set. Loss is now judged against the sample that declared lock, which is the plan's drift of 2 since lock.
- **A plant pinned 20 MHz short barely slipped in the logic bench.** The bench gave the model one modulus a reference cycle, so a second divider period that started in the same cycle reused the first one's modulus. Those are the short periods, so the divider ran fast enough to sit at the reference rate, and loss of lock took 1551 cycles instead of about 800. The bench top now hands the modulator's next word (modulus_next) with the present one, and the pinned plant loses lock after 735 cycles.
- **cocotb found no tests in a module named like its build folder.** The runner starts the simulator in the build's parent folder, so `import unit` found the folder `unit` as a namespace package. The bench modules are now `rtl_checks.py` and `cases.py`.
- **The bench spent most of each reference cycle in cocotb.** cocotb's default Python clock, a LogicArray built for every read of the controls and writes queued for a ReadWrite callback took about 150 of 220 us a cycle. The bench now uses the GPI clock, reads the controls as one string, writes straight to Icarus (COCOTB_TRUST_INERTIAL_WRITES) and times the strobe pulses in the bench top, which brings a calibration and lock to about 10 s of CPU.

## Noise estimates

- **The pump's noise runs with UP or DN held on took the transient fallback at every operating point.** Held on for good, the current steered to the dump node from the other side ran the dump follower into a rail, which a pulse under a nanosecond never does. The noise deck holds the dump node at the bias point through a noiseless 1 ohm, as the dump capacitor holds it through a pulse.
- **Held crossings in the divider chain had no operating point.** With a gate held at its trip point, the next gate sat at its own trip and gave the latches of the second cell and the retimer a mid-rail clock. Each held crossing now also holds the next node of the path, and the crossing of fo1 holds the second cell's local clock, where the transient has them.
- **Nodes held through 1 mohm sent the bias core's Newton steps to nan.** The forcing resistors are 1 ohm, and 0.2 ohm on the tank, where 1 ohm would have taken about 1.5 dB off the tank's noise current (0.2 ohm takes about 0.35 dB).
- **The divide-by-2's latches had no single operating point when the tank was held.** Its clock comes through coupling capacitors, so at DC it sits balanced whatever the tank does. Its outputs and its master latch are held at the transient's values too.
- **Operating points that converged at one corner failed at another, after 30 to 90 s each.** Stepping gmin at once (noopiter, gminsteps and srcsteps of 1) halved the pump's time but failed the held tank at typical and the divider's transient at slow. Every deck now starts from nodesets of its own operating point with nothing held, tries gmin at once first (the usual order for the oscillator) and runs once more the other way if an operating point fails.
- **The ISF run stopped with too small a time step in the divide-by-2** at the corner of a piecewise-linear kick. The kicks are smooth 3 ps Gaussian pulses from a behavioural source, so no breakpoint lands beside a solver step.
- **The kicks' phases covered only 0.6 of the cycle** when the oscillator ran 1.6% off the channel, because they were spaced a twentieth of a cycle more than whole cycles. They are now spaced whole cycles and a golden fraction apart, which fills the cycle evenly at any frequency.
- **The reference receiver's first-stage noise still had 12% of its power in the decade above 100 GHz**, so the crossing noise depended on where the sweep stopped. The comparator that decides averages its input over its own transition, so that noise is weighted by two poles with the noise bandwidth of the comparator's window, 1/(2T), and the sweep runs to 1 THz.
- **With 5 ps steps the chain walk took a falling crossing for a rising edge**, because a crossing was kept by the sample after it rather than by its interpolated time. Crossings are now kept by their interpolated time.
- **The pump sources counted the bias block's noise three times.** The reference current scales UP, DN and the offset together, so in lock, where their charges cancel, its noise cancels too, while a sum of three uncorrelated sources adds it. The bias share (84% of UP at 1 MHz at typical) is taken out of each pump source and kept in its detail.
- **One held-tank point at slow read 300 times the noise of its mirror half a cycle later.** After a sweep up from 10 kHz, the kit's thick-oxide varactor model gave up to 6.6 nA/rtHz near the carrier at that point, and a sweep near the carrier alone gave the 15 pA/rtHz of the mirror point. The carrier now has a sweep of its own at every held point, and the point half a cycle after the first must agree with it within 30%.
- **Once the core's bases were AC-coupled, the held tank no longer set the core's state.** At DC the bases sat at their bias whatever the tank held. The bases are held at the transient's values with the tank.
- **The divider deck's operating point failed at slow with every node shunted by 10 Gohm**, in both orders of gmin stepping, after 30 s each. Without the shunt it converges in about 2 s at every corner, so the divider deck has none.
- **The divider deck's latches had no single operating point with the first cell's output balanced.** Its source now starts with fo1 low, and only the balanced step of the converter's input pair brings both sides to the crossing level, holding the converter's output where the transient has it.
- **The held points of a path ran in one deck, each from the previous one's solution, and took 5 to 30 s each.** Each held point is now a run of its own that starts from nodesets of the transient's nodes at that time (kept on the run's 5 ps grid, 20 ps for the oscillator), with the plain Newton solve first, because stepping gmin at once skips the one solve that a good start makes short. The reference receiver's path then takes about 15 s of CPU at typical instead of 40 s.
- **At slow the seeds of the divider deck and of the pump deck with DN held failed by both paths**, once the converter's wake clamp and the pump's up cascode bias came in, in the bandgap core (xbias.xqsmall, run build/sim/loop_slow). The divider seed converges with 10 Gohm on every node, the pump seed only with 10 Gohm and gmin at 1e-11, and each fails with the other's setting (hand runs of the two seed decks). A seed that fails both paths is now solved again with 10 Gohm, then with gmin at 1e-11 beside it, then with 1 Gohm, and the runs that start from the seed carry no shunts. An earlier entry above found the divider deck failing with 10 Gohm and converging without it, so these operating points sit close to failing either way.

Open, with no fix yet:

- **The noise estimates take about 4.5 CPU minutes at typical** (270 s in run build/cpu_loop/t3_tt), in a second thread beside the loop bench's block runs, against a budget of about 3. The oscillator's impulse-sensitivity transient (20 kicks at 100 steps a cycle) takes 74 s and runs only at typical, where jitter is judged, and the divider chain's frozen points 76 s.
- **The loop bench's noise thread and its standby probe ran one after the other behind the block runs.** The noise estimates ran their groups in turn (about 300 s at typical) and the probe for the relock's first edge (about 150 s) waited for the pump runs. The in-band sources, the divider and the oscillator now run in three threads, each with a runner of its own that starts from one bias seed, the probe starts with the bench, and the channels after 8.2 GHz search their bands side by side, with each band's taps measured together and every tuning point simulated once. Every figure of the loop bench at typical and fast is as before (runs build/lp2_tt and lp2_fast against the clean-clone run).
- **The reference receiver misses its -225 dB allocation.** At typical its white edge jitter is 0.79 ps rms (-224.0 dB at 1 MHz), and the flicker of the slow comparator output and the first inverter, whose 186 and 86 ps ramps carry 40 to 60 uA, moves the edge at low offsets and gives -208.6 dB at 10 kHz (-206.0 at slow, -211.5 at fast).
- **The pump's own UP noise misses its -222 dB allocation**: 33 pA/rtHz at 1 MHz at code 24 at typical (-220.4 dB with the 0.85 ns UP pulse of the PFD run) and -216.5 dB at 10 kHz, with the bias block's share already left out.
- **The divider after retiming misses its -225 dB allocation below about 100 kHz** (-214.6 dB at 10 kHz at typical, -231.7 at 1 MHz), for the same flicker of slow CMOS edges in the converter and the retimer.
