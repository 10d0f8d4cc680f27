# begsynth datasheet

begsynth is a delta-sigma fractional-N synthesizer for the IHP SG13G2 process. It makes an 8.0 to 8.4 GHz clock from a 312.5 MHz differential reference. The loop locks with the divider edge about 0.6 ns after the reference edge, because the charge pump sinks a constant 3/16 of its current from the loop filter. The MASH 1-1 modulator's timing spread of plus or minus 0.24 ns then stays on the UP side of the PFD, away from its dead zone.

Every analog block is a schematic of kit devices with estimated wire loads, and nothing is drawn yet. The control logic is synthesisable SystemVerilog (`rtl/`), and the loop figures come from the loop model (`model/`) on block simulations at the same corner. Each figure below names the run that made it and whether it comes from the schematic or the model.

## Channel

The output frequency is

    f = 2 x 312.5 MHz x (NINT + FRAC / 2^24)

with NINT 12 or 13 for the 8.0 to 8.4 GHz range and a step of 37.25 Hz. The oscillator drives a CML divide-by-2 and a multi-modulus divider of three 2/3 cells. The modulator moves the modulus between 11 and 15 (p[2:0] is the modulus less 8), so the total ratio is 22 to 30 in even steps around an average of 25.6 to 26.88.

## Analog ports

The analog macro is `blocks/synth.spice`. Its control inputs come from the logic (`rtl/synth_logic.sv`), whose registers and sequences are described in `rtl/README.md`.

| port | direction | supply | function |
|---|---|---|---|
| ref_p, ref_n | in | vcc | 312.5 MHz differential reference from a 50 ohm source, terminated 50 ohm a side and AC-coupled inside |
| en | in | vdd | enables the bias and the reference receiver |
| rf_en | in | vdd | enables the oscillator, dividers and output buffer (their tail bias vbn_rf) |
| div_rst | in | vdd | parks the divider chain and loads the start count; its fall on a rising or, with CTRL.start_edge, a falling ref_clk edge releases it |
| hold | in | vdd | holds the PFD in reset and parks the pump currents on the dump node (standby) |
| band[2:0] | in | vdd | oscillator band; code 0 is the lowest band (every bank capacitor on) |
| code[5:0] | in | vdd | pump current, 12.5 uA a step |
| offset_en | in | vdd | turns the offset sink on, 3/16 of the pump current |
| preset[1:0] | in | vdd | ties vctrl to vlo (01), vmid (10) or vhi (11) through a switch; 00 releases it |
| p[2:0] | in | vdd | modulus less 8, from the modulator, loaded into the program register on strobe |
| div_clk | out | vdd | divider output, the PFD's feedback input |
| strobe | out | vdd | program-load strobe, the modulator's clock; gated off while div_rst is high |
| ref_clk | out | vdd | the reference clock for the logic |
| out_p, out_n | out | vcc | CML output into 100 ohm differential with 0.2 pF a side |
| vtune | out | vcc | the oscillator's control node, for observation |
| vcc, vdd, vss | supply | | 2.5 V for HBT, CML, pump and filter blocks, 1.2 V for CMOS, each plus or minus 5% |

The bias taps are vlo = vcc/2 - 0.3 V, vmid = vcc/2 and vhi = vcc/2 + 0.3 V. The control window is 0.6 V to vcc - 0.6 V.

ref_clk is a copy of the receiver's edge to the PFD through a buffer of its own, so the logic's clock tree never loads the PFD's edge. It is sized for the logic's clock input, about 43 fF of route and a sg13g2_buf_16 at the root of the tree, and with that load it lags the PFD's edge by 0.17 to 0.37 ns over the corners (a transient of the receiver and PFD at each corner, schematic). The start count of the wake is chosen with that lag in place.

The divider's two CMOS 2/3 cells and its retimer run from an internal rail, vdm, of about 1.12, 1.09 and 1.06 V at slow, typical and fast, from their own regulator on vcc (`blocks/divreg.spice`, an npn follower set by the bias current through rppd and rsil). Their clocked and keeper nodes are kicked about 0.2 V past their rail at each edge, which from the 1.26 V of vdd at fast passed the thin oxide's 1.32 V. The level converters between the first cell and the CMOS cells stay on vdd.

## Loop filter

| element | value | note |
|---|---|---|
| R1 | 7.3 kohm | rppd, in series with C1 |
| C1 | 30 pF | cap_cmim, ten 3.0 pF plates |
| C2 | 0.7 pF | cap_cmim, on vctrl; the held pump and wiring bring it to about 0.82 pF |
| R3 | 10.8 kohm | rppd, from vctrl to vtune |
| C3 | 0.31 to 0.48 pF | the oscillator's own load on vtune over the window at typical; no capacitor is added |

The bias currents are vbg over rppd resistors, so the pump current times R1 does not move with the rppd spread.

## Using the synthesizer

Write NINT, FRAC0 and FRAC1 (the last write commits the word) and set CTRL.enable. The logic powers the RF blocks, releases the divider, searches the band at vmid, keeps whichever of the two bands around the channel needs the smaller step beyond its facing tap (the lower band counted at vhi, the upper at vlo), trims the pump code as TRIM_HZ_PER_V x N / Kvco from counts at vmid and at the tap on the lock side, releases the preset and hold on a falling ref_clk edge and reports lock in STATUS after 4096 cycles within one count. A code outside 1 to 63 stops the calibration with STATUS.cal_fail. Every committed channel change runs the band search and trim again.

For standby, set CTRL.standby. hold rises on the falling ref_clk edge, then div_rst and rf_en fall, and the filter keeps its charge. Set the start count in CTRL[10:8], and CTRL.start_edge where the release must come half a cycle later on the falling ref_clk edge, so that the first divider edge after release lands at the lock offset after the reference edge it pairs with. The standby run gives both at each corner: the falling edge and 12 at typical, the falling edge and 10 at slow, and the rising edge and 8 at fast. In a standby longer than 100 us the logic relocks on the old word for 1024 cycles every 100 us to restore the filter voltage. A word committed during standby is applied at wake.

In standby the pump keeps its sources biased with their currents parked on the dump node, so it draws its operating current. The oscillator, dividers and output buffer are off. The divider's regulator stays on with en, holding vdm at about 1.16 V at typical through a 50 uA bleed, because with it off the standby decks' operating points failed at slow (`doc/failures.md`).

## Performance

The figures come from the `signoff run` of a `.ci/run` on a clean clone at the corners of `signoff/begsynth.limits.toml` (tt: 27 C, 1.2 and 2.5 V; slow: ss, 125 C, 1.14 and 2.375 V, worst-case resistors, capacitors and HBTs; fast: ff, -40 C, 1.26 and 2.625 V, best-case). A range gives the least and greatest value over the channels, bands or samples that the run covers. Schematic figures come from transistor-level runs of the blocks with estimated wire loads. The settling run has bias, refrx, pfd, pump and lpf on transistors and a stand-in for the oscillator and dividers fitted at that corner, and the transistor run has every block on transistors for ten reference cycles.

| parameter | tt | slow | fast | unit | run | from |
|---|---|---|---|---|---|---|
| lowest frequency of the lowest band | 7.604 | 7.288 | 7.904 | GHz | oscillator bench | schematic |
| highest frequency of the highest band | 8.901 | 8.535 | 9.233 | GHz | oscillator bench | schematic |
| least overlap of adjacent bands | 46.55 to 49.26 | 32.52 to 34.93 | 56.75 to 59.73 | % | oscillator bench | schematic |
| largest thin-oxide stress with the swing | 1.2 | 1.14 | 1.265 | V | oscillator bench | schematic |
| largest current into vtune over the window | 0.01136 | 0.01007 | 0.01215 | nA | oscillator bench | schematic |
| tank swing a side, peak, both window ends of every band | 0.4855 to 0.5312 | 0.3003 to 0.3311 | 0.6553 to 0.7603 | V | oscillator bench | schematic |
| oscillator load on vtune, vmid +-0.4 V | 0.2852 to 0.3556 | 0.2827 to 0.3487 | 0.2898 to 0.3676 | pF | oscillator bench | schematic |
| core VCE with the swing less its breakdown | -0.06341 | -0.04682 | -0.1057 | V | oscillator bench | schematic |
| least output swing into 100 ohm, differential peak-to-peak | 0.597 to 0.6077 | 0.4734 to 0.4831 | 0.6423 to 0.655 | V | oscillator bench | schematic |
| count error, moduli 8 to 15 | -0.005834 to 0.007919 | -0.009167 to 0.01208 | -0.005189 to 0.003343 | periods | divider run | schematic |
| 12 and 13 alternation less 25 | 0.002787 to 0.002959 | 0.007515 to 0.007532 | 0.001094 to 0.001128 | periods | divider run | schematic |
| release latency, start count 8 | 3.295 | 3.631 | 3.025 | ns | divider run | schematic |
| divider's CMOS rail vdm, running (parked) | 1.102 (1.097) | 1.112 (1.107) | 1.114 (1.109) | V | divider run, its tail-bias replica | schematic |
| largest thin-oxide stress, DC points with rf_en low | 1.214 | 1.23 | 1.269 | V | standby run | schematic |
| largest thin-oxide stress through the rf_en rise and fall | 1.277 | 1.401 | 1.315 | V | standby run | schematic |
| start-up after rf_en | 12.88 | 15.93 | 10.83 | ns | standby run | schematic |
| first divider edge after R1, over four release phases | 0.4306 to 0.5589 | 0.6415 to 0.7382 | 0.5968 to 0.7233 | ns | standby run | schematic |
| lock offset, 8.0 / 8.2 / 8.4 GHz | 0.6391 to 0.6565 | 0.5730 to 0.5847 | 0.6908 to 0.6956 | ns | pump bench | schematic |
| lock offset, 8 mismatch samples | 0.6251 to 0.6834 |  |  | ns | pump bench | schematic |
| reference spur | -54.00 to -53.59 | -57.34 to -57.32 | -51.54 to -50.84 | dBc | pump bench | schematic |
| hold leakage at vctrl | 0.04227 | 0.1544 | 0.03689 | nA | pump bench | schematic |
| largest thin-oxide stress in the pump | 1.254 | 1.209 | 1.314 | V | pump bench | schematic |
| largest thin-oxide stress in the PFD | 1.243 | 1.176 | 1.306 | V | pump bench | schematic |
| least phase margin of the filter, crossover anywhere from 2.5 to 3.5 MHz | 60.6 to 61.84 | 58.35 to 59.58 | 58.91 to 59.75 | deg | filter bench | schematic and model |
| bandwidth after trim | 2.963 to 3.036 | 2.916 to 3.036 | 2.855 to 2.921 | MHz | loop bench | model |
| phase margin after trim | 61.21 to 61.92 | 59.66 to 60.63 | 59.75 to 60.28 | deg | loop bench | model |
| rms jitter, 10 kHz to 100 MHz, fractional (estimate) | 1.299 to 1.446 |  |  | ps | loop bench | model |
| relock to 1 ppm after 100 us and 10 ms of standby | 1.021 to 1.149 | 0.5632 to 1.261 | 0.7488 to 0.7872 | us | loop bench | model |
| boundary spur, 8.126 GHz channel | -38.64 | -35.99 | -28.82 | dBc | loop bench | model |
| in-band floor at 8.2 GHz, offset on (estimate) | -86.13 | -98.66 | -105.0 | dBc/Hz | loop bench | model |
| in-band floor at 8.2 GHz, offset off (estimate) | -87.92 | -101.5 | -83.19 | dBc/Hz | loop bench | model |
| Banerjee figure, offset on (estimate) | -199.5 | -212.0 | -218.3 | dB | loop bench | model |
| Banerjee figure, offset off (estimate) | -201.2 | -214.9 | -196.5 | dB | loop bench | model |
| worst lock point from vmid, 8.0 to 8.4 GHz | 0.3463 | 0.3888 | 0.2919 | V | loop bench | model |
| locked on transistors (1) | 1 | 1 | 1 |  | lock bench, both runs | schematic and stand-in |
| settling time from the preset start | 0.7184 | 0.8592 | 0.5456 | us | settling run | stand-in oscillator and dividers, schematic elsewhere |
| model against transistors, share of the step | 10.52 to 32.27 | 12.33 to 30.27 | 22.51 to 49.81 | % | lock bench, both runs | model and schematic |
| power, both supplies, in lock | 46.17 |  |  | mW | transistor run | schematic |
| PFD blind time after hold | 0.3215 | 0.4712 | 0.2208 | ns | pump bench | schematic |

## Phase noise

Random jitter and phase noise are estimates from simulated device noise and sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient. The loop bench takes the noise of the reference receiver, PFD, pump, divider and filter from .noise at their bias points through the cycle, the oscillator's from 20 charge kicks in one transient for its impulse sensitivity and .noise at the cycle's bias points, and the modulator's quantisation noise with each modulus step of two oscillator periods. The PFD and pump's charge-against-phase curve, measured with the offset on and off, folds the modulator's timing spread into band.

At typical the jitter from 10 kHz to 100 MHz in fractional mode is 1.299, 1.444 and 1.446 ps rms on the 8.0, 8.2 and 8.4 GHz channels. The share of each source at 8.2 GHz is below (loop bench at typical, model estimate). The folding term of the jitter comes from the steady-state charge curve of each channel.

| source | rms jitter at 8.2 GHz (fs) |
|---|---|
| modulator quantisation | 1373 |
| pump up sources | 284 |
| reference receiver | 217 |
| pump dn sinks | 168 |
| folding of the modulator spread through the charge curve | 135 |
| offset sink | 99 |
| oscillator | 78 |
| divider after retiming | 70 |
| filter resistors | 56 |
| PFD | 53 |

The in-band floor is taken at 300 kHz on the 8.2 GHz channel, and the Banerjee figure is that floor less 10 log10(fref) and 20 log10(N). The floor is the sum of two terms that the loop bench prints: the device floor, from every in-band device source, and the folded term, from the charge of each of 240 cycles of the transistor PFD, pump and filter driven with the modulator's own divider edges about the lock offset.

| corner | offset | device floor (dBc/Hz) | folded term (dBc/Hz) | in-band floor (dBc/Hz) | Banerjee (dB) |
|---|---|---|---|---|---|
| tt | on | -102.9 | -86.22 | -86.13 | -199.5 |
| tt | off | -105.3 | -88.00 | -87.92 | -201.2 |
| slow | on | -100.2 | -103.8 | -98.66 | -212.0 |
| slow | off | -101.8 | -113.5 | -101.5 | -214.9 |
| fast | on | -105.4 | -115.9 | -105.0 | -218.3 |
| fast | off | -108.4 | -83.20 | -83.19 | -196.5 |

The device floor differs by only 1.6 to 3.0 dB between offset on and off, so the differences between the two columns come from folding. With the offset off the loop locks with the divider edge near 0.1 ns after the reference edge, so the modulator's spread crosses zero phase. At fast that folds 32.7 dB more than with the offset on, where the folded term lies 10.5 dB under the device floor. At typical and slow it is the other way round, and the offset on folds 1.8 and 9.7 dB more than off. At typical the run's straight line of charge against timing error gives 144 uA with the offset on against 320 uA from the steady-state curve, so with the offset on less than half of a cycle's charge answers its own phase. Note that at the default simulator tolerance the sequence run scatters each PFD pulse by about 2 ps. The folded terms moved by up to 23 dB between two clean-clone runs whose only change at the pump's inputs was the receiver's buffer to the logic on the reference net, and a run at typical with a tighter tolerance and quiet windows read the folded term with the offset on near -99.3 dBc/Hz (`doc/failures.md`), so the folded terms above are rough estimates.

## Open items

These stand in `signoff/pending` with their figures, and `doc/failures.md` gives their causes:

- The model and the transistors differ after reference steps of +0.15 and -0.15 ns in the settling run by 10.5 and 11.2% of the step at typical, 14.1 and 12.3% at slow and 23.9 and 22.5% at fast, and on the ten cycles by 32.3, 30.3 and 49.8%. The preset start, printed apart as start_error_pct, differs by 13.7, 23.6 and 10.1%.
- The pump folds the modulator's noise with the offset on above the device floor at 300 kHz at typical and within 6 dB of it at slow (fold_margin -16.68, 3.60 and 10.57 dB at typical, slow and fast against 6 dB, model estimate), and the steady-state curve's folded term moves by 4.4 to 9.0 dB between six and ten cycles a point.
- The thin-oxide stress through the rf_en edges is 1.401 V at slow, on the pump's lowb at the start of the fall run; at typical and fast it is met (1.277 and 1.315 V) since the divider's CMOS cells and retimer run from their own rail, where the running divider's kicks had reached 1.469 V.
- The pump's thin-oxide stress at fast (1.314 V) keeps less than 50 mV of margin.
- At slow and code 63 the dn current is 8% below up at the bottom of the window.
- Two bias devices pass BVceo for about 100 ns during enable at fast while carrying under 1 uA.
- The oscillator core's VCE peaks 0.05 to 0.11 V above the breakdown of a core device on its own base feed (1.74 to 1.82 V, schematic).
- The boundary spur on the 8.126 GHz channel, a stretch row, is -42.7, -36.5 and -39.5 dBc at typical, slow and fast against -45 dBc (model).
- The flow of the logic, the drawn pump and its layout fault are not built yet.
