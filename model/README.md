# Loop model

The model is the sampled loop of begsynth in Python. It runs on block figures that the loop bench (`benches/loop.py`) simulates at one corner: the oscillator's tuning curves, the filter impedance from an ac run of `lpf` with the oscillator's own vtune load and the held pump on vctrl, the pump's currents and charge curves, the hold leakage, the first divider edge after `div_rst` and the device noise. No figure is carried over from another corner or another bench.

## Linear loop

The open loop is

    L(f) = Icp Kvco Zt(f) / (N j 2 pi f) exp(-j pi f / fref)

where Zt is the simulated transimpedance from a current into vctrl to vtune, Icp the slope of the PFD and pump charge curve at the lock point, Kvco the slope of the tuning curve at the lock voltage and N the total ratio. The exponential is the half-cycle sampling delay of the PFD. The bandwidth is the unity-gain frequency of L and the phase margin is taken there (`model/linear.py`). The bench also prints the least margin with the crossover moved anywhere from 2.5 to 3.5 MHz, which the filter is designed to keep above 56.5 degrees.

## Sampled loop

`model/sampled.py` is the same loop sampled once a reference cycle, as a discrete system of the control package. Each cycle the PFD turns the edge-time error e into the charge Icp e, which steps vctrl by Icp e / C2 at the edge that ends its pulse, and the filter's state equations (`Network.state_matrix`) and the divider edge's advance, Kvco vtune / (N fref) a second, are carried exactly over one cycle:

    x[k+1] = exp(A T) x[k] + exp(A T) b Icp e[k],    advance[k] = c x[k]

The loop is closed on e = -(advance + step) and stepped with `control.step_response`. The sampling itself holds the half cycle of delay that the continuous loop carries, so in band the sampled open loop is L(f) without its exponential, and its margin reads 180 fc / fref degrees above the continuous loop's. The time-domain loop follows its response to a 50 ps reference step within 1% of the step (`tests/test_model_sampled.py`).

## Time-domain loop

`model/timeloop.py` steps the loop one reference cycle at a time. Within a cycle the pump current is constant between events (reference edge, divider edge, end of the reset pulse, hold), so the filter state is moved on exactly through its eigenmodes, and each divider edge is solved for on the oscillator phase. The measured charge curve corrects the charge of each paired cycle. The filter is the network that `model/filter.py` fits to the ac run.

| call | use |
|---|---|
| `Loop(plant, band, code, vtune, phase_s)` | a loop with every filter node at vtune and the first divider edge phase_s after the first reference edge (before it when negative, paired with it, its dn charge up to that edge put on the filter at the start) |
| `Loop.step(band, code, preset, hold, offset_en, running, moduli, start_count, hold_at_s, release_at_s)` | one reference cycle; returns the divider edge times in it |
| `Loop.hold(cycles)` | standby for whole cycles, the filter drooping with the measured leakage |
| `Loop.pin(frequency_hz, offset_hz)` | holds the oscillator at a frequency (None releases it) |
| `Loop.shift_reference(seconds)` | a reference phase step |
| `run(plant, band, code, moduli, cycles, vtune, phase_s, release_cycle, release_at_s)` | a whole run from a preset start, as arrays per reference cycle; hold and preset end release_at_s after the reference edge before release_cycle (half a cycle by default), so a divider edge that leads edge release_cycle pairs with it |
| `run(..., nodes, steps)` | the same from given filter nodes (C1, vctrl, vtune), with reference steps that move the edge of a given cycle and every later one |

A plant (`model/plant.py`) holds the block figures of one corner and is written by every loop bench run to `plant_<corner>.json` in its run folder. `Plant.from_json` refuses a missing or garbled field.

## Charge curve

The charge curve is the net charge into vctrl over one reference cycle against the divider edge less the reference edge, with the offset on and with it off, at the lock voltage and code of the 8.2 GHz channel. Each point is taken in periodic steady state by `tools/pumpmeasure.py` (`PumpMeasure.steady`). The bench switch holds vctrl at the lock voltage for 400 ns and releases it, and the PFD, pump and filter then run ten cycles at the point's phase. The curve is the mean charge of cycles 7 to 10, and cycles 3 to 6 give the early curve that `fold_settle_db` compares it with. Cycle 3 starts about 7 ns after the release, when the 5 ns gate ramp of the bench switch has ended. Two points at each other lock voltage map the curve there (`tools/plantmeasure.py` mapped).

Note that every cycle at a phase away from the lock offset puts the same charge on C2, so vctrl walks from its level over the ten cycles, by up to 441 mV within 0.35 ns of the lock offset at typical (build/sim/loop_tt) and more at the end points. The points of each curve are therefore taken alternately above and below its centre (0.65 ns with the offset on, zero with it off), so the walk that the filter's zero node keeps through the next hold is turned back. Two phases taken in turn in one block would hold vctrl nearer its level, but the pump's current tails after the later pulse then fall in the other phase's window.

The model's pump gain, lock offset and trim constant, and the charge correction of the time-domain loop, all come from this curve.

The first divider edge after R1 comes from the probe run of `tools/standby.py` (powered from the start, released with a start count of 8): its latency and release delay give the start count and the edge that the wake sequence would give. The wake run itself belongs to the standby bench.

## Scenarios

`model/scenarios.py` runs relock from standby (with the 100 us refresh of a long standby, 8 start-up cycles and 1024 closed-loop cycles each), and the boundary spur on the 8.126 GHz channel. Relock is the time from rf_en high until the frequency stays within 1 ppm of a loop held in lock on the same moduli, so the modulator's own noise cancels.

## Noise

`model/phasenoise.py` sums the device sources of `tools/noise.py` through the loop, with the bit-exact MASH 1-1 quantisation (each modulus step is two oscillator periods) and the noise that the PFD and pump fold in band, with the offset on and off.

The folded term of the in-band floor comes from a run of the transistor PFD, pump and filter (the same pulsed circuit as the charge curve) driven with the divider edges at the lock offset plus the bit-exact MASH 1-1 edge error of the 8.2 GHz channel, with the offset on and with it off. A probe of 48 cycles first moves the curve's lock offset to where the mean charge under the sequence is zero, because a cycle's charge also depends on the cycles before it. The charge of each of the 240 cycles that follow is fitted with a cubic in the cycle's timing error and a quadratic in the previous cycle's, which takes in the memory of vctrl's step and the dump node, and the fit is driven with the whole 2^18-cycle sequence. The straight line of that charge against the timing error is the loop's pump gain, and the residual over the gain is the folded timing error (`fold_cycles`). A direct density of the 240 residuals would not do, because at 8.2 GHz the folded density peaks near 250 kHz and falls by about 16 dB to 4 MHz, which a run of a few thousand cycles cannot resolve. The bench prints the folded term from the first half of the run beside the whole, and from the steady-state curve. The jitter takes its folded term from the steady-state curve of each channel, since only the 8.2 GHz channel has a run.

| figure | meaning |
|---|---|
| `device_floor_on_dbc`, `device_floor_off_dbc` | in-band floor at 300 kHz of the device sources alone |
| `fold_on_dbc`, `fold_off_dbc` | folded term at 300 kHz from the run |
| `fold_margin_db` | device floor less folded term, offset on |
| `fold_settle_db` | change of the folded term between the curves of 6 and 10 cycles a point |
| `inband_on_dbc`, `inband_off_dbc` | both together, with the Banerjee figures from them | Every random figure is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The in-band floor and the Banerjee figures take only the sources that the loop passes, so the oscillator's noise enters only the jitter, which is judged at typical. The loop bench simulates the oscillator's noise at tt alone for that reason.

## Trim

`model/trim.py` holds the logic's rule: the pump code is `TRIM_CONSTANT_HZ_PER_V` times N over the gain measured between vmid and the tap on the lock side, rounded to the nearest code. A code outside 1 to 63 raises `TrimRangeError`, which the logic flags as cal_fail. The loop bench prints the constant that would centre the bandwidth on 2.95 MHz at its corner.
