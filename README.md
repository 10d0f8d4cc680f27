# begsynth

begsynth is a delta-sigma fractional-N frequency synthesizer IP in IHP SG13G2. It makes the 8.0 to 8.4 GHz transmit clock of a serial-link PHY from a 312.5 MHz reference. A MASH 1-1 modulator moves a multi-modulus divider between 11 and 15 around an average of 12.8 to 13.44, after a CML divide-by-2, so the total ratio moves between 22 and 30 in even steps around an average of 25.6 to 26.88. A charge-pump offset current of 3/16 of the pump current sinks from the loop filter all the time, so the loop locks with the divider edge about 0.6 ns after the reference edge. The modulator's timing spread of plus or minus 0.24 ns then stays on the UP side of the PFD, away from its dead zone and from UP and DN mismatch.

```
                 ┌──ref_clk──> logic (a buffered copy)
                 |
 ref_p/n ──> refrx ──ref_pfd──> pfd ──up/dn──> pump ──vctrl──> lpf ──vtune──> vco ──osc──> outbuf ──> out_p/n
                                 ^              ^  (offset sink,                 |
                                 |              |   3/16 per unit)               v
                              div_clk        bias (vbg, tails, taps)           div2 (CML /2)
                                 |                                               |
                              retimer <── cml2cmos <── mmd_cell_cml <── cmos2cml  |
                                 ^          |              ^   (first 2/3 cell)   |
                                 |          v              └──────────────────── d2
                                 └──── mmd_cell x2 (CMOS 2/3 cells) <── p[2:0] from the MASH 1-1, loaded on strobe
                                       (the CMOS cells and retimer on vdm, about 1.1 V, from divreg)
```

The control logic in `rtl/` (start-up sequencer, band search, pump trim against the oscillator gain, lock and loss-of-lock detection, register block, standby and wake, and the modulator) runs on ref_clk and the divider's program-load strobe. The loop model in `model/` is a sampled z-domain loop in Python that takes every block figure from simulations at the same corner.

## Results

Every figure names the run that made it. Schematic means transistor-level simulation of the blocks in `blocks/` with estimated wire loads, and model means the loop model on block simulations of the same corner. No block is drawn yet, so nothing here comes from an extracted layout. The figures come from the `signoff run` of `.ci/run` (report in `build/signoff/begsynth/`).

| figure | limit | tt | slow | fast | run | from |
|---|---|---|---|---|---|---|
| lowest frequency of the lowest band (GHz) | at most 8.0 | 7.604 | 7.288 | 7.904 | oscillator bench | schematic |
| highest frequency of the highest band (GHz) | at least 8.4 | 8.901 | 8.535 | 9.233 | oscillator bench | schematic |
| least overlap of adjacent bands (%) | at least 20 | 46.55 to 49.26 | 32.52 to 34.93 | 56.75 to 59.73 | oscillator bench | schematic |
| bandwidth after trim, 8.0 to 8.4 GHz (MHz) | 2.5 to 3.5 | 2.963 to 3.036 | 2.916 to 3.036 | 2.855 to 2.921 | loop bench | model |
| phase margin after trim (deg) | at least 55 | 61.21 to 61.92 | 59.66 to 60.63 | 59.75 to 60.28 | loop bench | model |
| lock offset after trim (ns) | 0.45 to 0.75 | 0.6391 to 0.6565 | 0.5730 to 0.5847 | 0.6908 to 0.6956 | pump bench | schematic |
| lock offset, 8 mismatch samples (ns) | 0.45 to 0.75 | 0.6251 to 0.6834 |  |  | pump bench | schematic |
| reference spur (dBc) | at most -40 | -54.00 to -53.59 | -57.34 to -57.32 | -51.54 to -50.84 | pump bench | schematic |
| rms jitter, 10 kHz to 100 MHz, fractional (ps) | at most 2.0 at tt | 1.299 to 1.446 |  |  | loop bench | model estimate |
| relock to 1 ppm after standby (us) | at most 1.5 | 1.021 to 1.149 | 0.5632 to 1.261 | 0.7488 to 0.7872 | loop bench | model |
| locked on transistors | 1 at tt | 1 |  |  | lock bench, both runs | schematic and stand-in |
| locked on transistors | 1 | 1 | 1 | 1 | lock bench, both runs | schematic and stand-in |
| model against transistors, share of the step (%) | at most 20 | 10.52 to 32.27 | 12.33 to 30.27 | 22.51 to 49.81 | lock bench, both runs | model and schematic |
| power, both supplies, in lock (mW) | at most 50 at tt | 46.17 |  |  | transistor run | schematic |
| PFD blind time after hold (ns) |  | 0.3215 | 0.4712 | 0.2208 | pump bench | schematic |
| boundary spur, 8.126 GHz channel (dBc) | stretch, at most -45 | -38.64 | -35.99 | -28.82 | loop bench | model |
| in-band floor, offset on (dBc/Hz) |  | -86.13 | -98.66 | -105.0 | loop bench | model estimate |
| in-band floor, offset off (dBc/Hz) |  | -87.92 | -101.5 | -83.19 | loop bench | model estimate |
| Banerjee figure, offset on (dB) |  | -199.5 | -212.0 | -218.3 | loop bench | model estimate |
| Banerjee figure, offset off (dB) |  | -201.2 | -214.9 | -196.5 | loop bench | model estimate |
| logic bench failures | 0 | 0 |  |  | logic bench | RTL against the model |
| logic bench cases | at least 5 | 11 |  |  | logic bench | RTL against the model |
| outputs unknown after reset | 0 | 0 |  |  | reset test | RTL |

The table comes from a `.ci/run` on a clean clone with an empty HOME, on 8 cores, which took 37 minutes and 219 minutes of CPU by its own accounting and ended in SIGNOFF OPEN: every binding row that is not in `signoff/pending` is met, and the three planted faults are caught (the logic fault, the offset resistor fault on the lock offset and the filter fault on the filter margin). Its spec check passed 32 of 40 items. The eight it failed stand in `signoff/pending`: model_agreement (the reference steps differ from the model by 10.5 to 23.9% of the step and the ten cycles by 30.3 to 49.8%), the three flow rows, vco_breakdown, standby_stress (met at typical and fast since the divider's CMOS cells and retimer run from their own regulated rail, missed at slow by the pump's lowb at the start of the fall run), fold_margin and fold_settle. The in-band rows are model estimates on a sequence run whose folded term is set largely by the simulator's step control: it moved by up to 23 dB when the pump's reference net gained the receiver's buffer to the logic (see `doc/failures.md`). Earlier clean-clone runs took 27 to 44 minutes and 153 to 280 minutes of CPU on the same kind of machine, whose speed varies by 1.6 to 1.9 times from run to run, so ci_time stands in `signoff/pending`. In this run the lock bench took 24.9, 32.2 and 29.4 CPU minutes at typical, slow and fast, the loop bench 20.7, 18.8 and 22.6, the standby bench 7.2, 6.2 and 10.5, and the faults 228 s of wall time after them. `doc/failures.md` records each design failure with its cause and fix. [`doc/datasheet.md`](doc/datasheet.md) describes the ports, the filter and use, `doc/plots/lock_transient_tt.png` shows the lock at typical from that run's lock bench (the settling run with the stand-in and its two reference steps, the ten cycles on the schematic), and `doc/plots/phase_step_tt.png`, which the lock bench draws, the settling run's phase after its +0.15 ns reference step beside the model's from the run's own state (10.5% of the step at worst).

![lock transient at typical](doc/plots/lock_transient_tt.png)

## Quick start

On a fresh machine with the tools listed below:

```
make lock      # the closed loop at typical; writes doc/plots/lock_transient_tt.png
make test      # the project's own tests
```

Both install the pinned Python packages of `requirements.txt` first. `make lock` took 23.2 minutes of CPU and 12.4 minutes of wall time on a fresh clone with an empty HOME on 8 cores, and exited with 0 after naming its one missed row, model_agreement, which stands in `signoff/pending`. It writes the plot whatever the rows say, ends by naming each row it missed with its reason from `signoff/pending`, and exits with 0 only when every missed row stands there (`tools/simrun.py`, which the other bench targets use too). `make vco`, `make divider`, `make pump`, `make loop`, `make logic` and `make signoff` run the oscillator bench, the divider run, the pump bench, the loop bench, the logic bench and the whole sign-off. `make tables` regenerates the device tables that the block sizes come from (`characterise/`). `CORNER=slow make lock` runs another corner.

## Benches

| bench | what runs | rows |
|---|---|---|
| vco | `benches/vco.sp`: the oscillator with its coil, div2 and outbuf loads, every band at both window ends | range, overlap, thin-oxide stress with the swing and in standby, vtune leakage, output swing, core breakdown margin, tank swing, vtune load |
| divider | `benches/divider.sp`: div2 and the divider chain driven at the tank swing of the corner through the tank's impedance, every modulus from 8 to 15 and a 12 and 13 alternation | count and toggle errors, word setup and register margin |
| standby | `benches/standby.py`: the whole synth with rf_en low at both window ends, the standby entry down to rf_en low, then the wake and the first divider edge, with the release latency of four probes a quarter tank cycle apart | standby stress at the DC points and through the rf_en fall and rise, start-up, first edge after R1 at the wake's own and at each probe's tank phase |
| pump | `benches/pump.py`: PFD, pump and filter with the oscillator's vtune load at the trim code for the gain measured at the corner, 8 mismatch samples at typical | lock offset and its terms, reference spur, currents, hold leakage, stress |
| filter | `benches/filter.py`: ac runs of lpf with the oscillator's vtune load in band 4 at vlo, vmid and vhi and the held pump | least phase margin with the crossover anywhere from 2.5 to 3.5 MHz, which the C1 fault is judged on |
| loop | `benches/loop.py`: every block measured at the corner, then the model at 8.0, 8.2 and 8.4 GHz | bandwidth, phase margin, jitter, relock, boundary spur, in-band floor and Banerjee figure with the offset on and off, lock point |
| lock | `benches/lock.py`: the settling run with two reference steps once locked and ten reference cycles on transistors, each compared with the model from the run's own state | locked, power, step_error_pct |
| logic | `benches/logic.py`: cocotb in Icarus around the model's plant, and the reset test | failures, cases, unknown outputs |

## How the lock is shown

Ten reference cycles of the whole deck with every block on transistors (32 ns) took 14.7 minutes of CPU at typical, so a settled run of 2 us would take about 15 hours. The lock bench therefore uses two runs at each corner, and every figure names its run.

- The settling run keeps bias, refrx, pfd, pump and lpf on transistors. The oscillator and dividers are a behavioural stand-in fitted at that corner: the bench measures the transistor oscillator (loaded by div2 and outbuf) at five control voltages in the band that the band search picks, and the stand-in divides that tuning curve by twice the modulus that the modulator gives. The run starts from the preset band and trim code with vctrl preset to vmid. It pauses at 14 ns, and the bench moves the release of preset and hold onto the receiver's last falling edge at the PFD (ref_pfd) before 20 ns, predicted from its falls so far (19.13 ns at typical). The stand-in's modulator runs on its divider's falling edge, which gives the same moduli as any strobe that leaves the word settled in time. The lock decision (`tools/lockcheck.py`) reads its divider and reference edges and bounds the drift at 10 ppm over the hold window. The run pauses at 1.0, 1.2, 1.4 and 1.6 us until the 64-cycle mean of its phase error has held within 20 ps for 64 cycles, and that mean is the lock offset that the transistor run starts from while the settling run goes on (without one, the transistor run waits for the hold window's offset). From there it pauses every 0.2 us until the lock decision holds on the record so far, at 2 us at the latest. The reference source is then stepped by +0.15 ns in the paused run, and 600 ns later by -0.15 ns, and the run ends 600 ns after that. The offset, settling time, drift and levels are those of the record before the first step.
- The transistor run has every block on transistors and the modulator in co-simulation, with the d_cosim delay set to the clock-to-output delay of a kit flip-flop at that corner. It starts at the fitted lock voltage with the loop held and pauses at 30 ns, once the divider runs. The bench then predicts the coming divider edges from the moduli and the last period, places the reference edge so that the divider edge follows it about 0.25 ns later than the settling run's lock offset (0.3 ns at the source, and start_error_ns is taken against the offset of the whole hold window), on the first divider edge whose period leaves room for the release, moves the reference source and the hold release in the paused run, and resumes it for ten reference cycles. Every output period must equal the modulus that the modulator gave, and the control voltage must move up by between 2/3 and 3/2 of what the model gives when it starts the same distance from its own lock.

The model is compared with both runs, and every figure below is printed once a step or a start.

| figure | model start | compared |
|---|---|---|
| step_error_pct | the settling run's filter nodes (C1, vctrl, vtune) and moduli 64 cycles before each reference step, and its phase there less its mean over those cycles plus the model's own lock offset (the charge curve's zero), then the same step | phase error less its own mean over the 64 cycles before the step, largest difference over the 600 ns after it, as a share of the step |
| step_error_pct | the transistor run's moduli and the lock voltage, with the first divider edge at the model's own lock offset plus the transistor run's start error | vtune change over the ten cycles, as a share of the model's largest |
| start_error_pct | the settling run's preset start and release | phase error up to the first step, as a share of the largest excursion from lock |

The edges of the preset start are paired as the model's PFD pairs them, because the divider edge can come first after the release.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine (`signoff help`). The project configures it in `signoff/begsynth.toml` and includes the locked limits in `signoff/begsynth.limits.toml`, which it copies and never edits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only items that stand in `signoff/pending`, each with its reason. `.ci/run` installs what CI uses, runs the tests, runs `signoff run signoff/begsynth.toml` whole and prints the pending list.

Three planted faults come with the parts they test, each a patch in `tests/faults/` that signoff applies to a copy: the band search keeping the band of its bracket whose facing tap lies farther from the channel (fails logic_bench), the offset sinks' degeneration resistors at half length (fails lock_offset) and C1 drawn with three of its ten plates (fails filter_margin). In the clean-clone run the logic fault gave 29 failures, the offset fault a lock offset of 0.934 to 1.065 ns and the filter fault a filter margin of 29.2 to 37.9 degrees, the last two at every corner.

## Tools

The flow needs ngspice 45 with XSPICE, d_cosim and the Icarus library (ivlng), Icarus Verilog 13, Yosys with read_slang, the IHP SG13G2 kit in `$PDK_ROOT` (`/opt/pdk`), Python 3.11 with numpy, scipy, matplotlib, control, cocotb and pytest (pinned in `requirements.txt` and installed by `make` and `.ci/run`), and `signoff`.

## Layout of the project

| folder | contents |
|---|---|
| `blocks/` | one leaf a file, hand-written SPICE, with the levels above in `mmd.spice` and `synth.spice` |
| `characterise/` | the script that makes the gm/ID and delay tables from the kit, and its generated tables |
| `rtl/` | the control logic and the MASH 1-1 modulator with its co-simulation wrapper |
| `model/` | the sampled loop model |
| `benches/` | the benches of the table above |
| `tools/` | measurements that the benches use: the lock decision, the pump and standby measurements, the noise runs, waveform reading, the modulator reference |
| `tests/` | tests of the measurements, the model and the logic (`tests/cases/` holds their inputs, `tests/faults/` the planted faults) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
