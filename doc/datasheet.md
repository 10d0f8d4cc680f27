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
| out_p, out_n | out | vcc | CML output into 100 ohm differential with 0.2 pF a side |
| vtune | out | vcc | the oscillator's control node, for observation |
| vcc, vdd, vss | supply | | 2.5 V for HBT, CML, pump and filter blocks, 1.2 V for CMOS, each plus or minus 5% |

The bias taps are vlo = vcc/2 - 0.3 V, vmid = vcc/2 and vhi = vcc/2 + 0.3 V. The control window is 0.6 V to vcc - 0.6 V.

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

For standby, set CTRL.standby. hold rises on the falling ref_clk edge, then div_rst and rf_en fall, and the filter keeps its charge. Set the start count in CTRL[10:8], and CTRL.start_edge where the release must come half a cycle later on the falling ref_clk edge, so that the first divider edge after release lands at the lock offset after the reference edge it pairs with. The standby run gives both at each corner: the falling edge and 14 at typical, the falling edge and 12 at slow, and the rising edge and 11 at fast. In a standby longer than 100 us the logic relocks on the old word for 1024 cycles every 100 us to restore the filter voltage. A word committed during standby is applied at wake.

In standby the pump keeps its sources biased with their currents parked on the dump node, so it draws its operating current. The oscillator, dividers and output buffer are off.

## Performance

The pump bench rows come from `signoff sim` runs of the pump bench on the present pump and PFD, which changed after the last `.ci/run`. The other figures come from the `signoff run` of `.ci/run` at the corners of `signoff/begsynth.limits.toml` (tt: 27 C, 1.2 and 2.5 V; slow: ss, 125 C, 1.14 and 2.375 V, worst-case resistors, capacitors and HBTs; fast: ff, -40 C, 1.26 and 2.625 V, best-case). A range gives the least and greatest value over the channels, bands or samples that the run covers. Schematic figures come from transistor-level runs of the blocks with estimated wire loads. The settling run has bias, refrx, pfd, pump and lpf on transistors and a stand-in for the oscillator and dividers fitted at that corner, and the transistor run has every block on transistors for ten reference cycles.

| parameter | tt | slow | fast | unit | run | from |
|---|---|---|---|---|---|---|
| lowest frequency of the lowest band | 7.602 | 7.286 | 7.902 | GHz | oscillator bench | schematic |
| highest frequency of the highest band | 8.898 | 8.532 | 9.23 | GHz | oscillator bench | schematic |
| least overlap of adjacent bands | 46.53 to 49.25 | 32.5 to 34.92 | 56.75 to 59.75 | % | oscillator bench | schematic |
| largest thin-oxide stress with the swing | 1.2 | 1.14 | 1.265 | V | oscillator bench | schematic |
| largest current into vtune over the window | 0.01136 | 0.01007 | 0.01215 | nA | oscillator bench | schematic |
| least output swing into 100 ohm, differential peak-to-peak | 0.5969 to 0.6074 | 0.4736 to 0.4832 | 0.641 to 0.6546 | V | oscillator bench | schematic |
| count error, moduli 8 to 15 | -0.00255 to 0.009527 | -0.02845 to 0.02692 | -0.007874 to 0.01028 | periods | divider run | schematic |
| 12 and 13 alternation less 25 | -0.000455 | -0.000105 | -0.0006917 | periods | divider run | schematic |
| release latency, start count 8 | 3.14 | 3.414 | 2.525 | ns | divider run | schematic |
| largest thin-oxide stress with rf_en low | 1.214 | 1.154 | 1.272 | V | standby run | schematic |
| start-up after rf_en | 12.73 | 15.66 | 10.77 | ns | standby run | schematic |
| first divider edge after R1 | 0.5925 | 0.6399 | 0.5748 | ns | standby run | schematic |
| lock offset, 8.0 / 8.2 / 8.4 GHz | 0.622 to 0.6346 | 0.5648 to 0.5722 | 0.6643 to 0.676 | ns | pump bench | schematic |
| lock offset, 8 mismatch samples | 0.5921 to 0.6395 |  |  | ns | pump bench | schematic |
| reference spur | -51.46 to -51.13 | -55.23 to -54.9 | -48.72 to -48.02 | dBc | pump bench | schematic |
| hold leakage at vctrl | 0.04226 | 0.1631 | 0.0366 | nA | pump bench | schematic |
| largest thin-oxide stress in the pump | 1.254 | 1.21 | 1.314 | V | pump bench | schematic |
| largest thin-oxide stress in the PFD | 1.248 | 1.18 | 1.31 | V | pump bench | schematic |
| bandwidth after trim | 2.762 to 3.024 | 2.89 to 3.124 | 2.617 to 2.878 | MHz | loop bench | model |
| phase margin after trim | 61.2 to 61.98 | 61.36 to 62.51 | 59.73 to 59.83 | deg | loop bench | model |
| rms jitter, 10 kHz to 100 MHz, fractional (estimate) | 1.565 to 1.683 |  |  | ps | loop bench | model |
| relock to 1 ppm after 100 us and 10 ms of standby | 0.4288 to 1.05 | 0.8896 to 1.229 | 0.6432 to 0.8096 | us | loop bench | model |
| boundary spur, 8.126 GHz channel | -51.82 | -38.62 | -46.11 | dBc | loop bench | model |
| in-band floor at 8.2 GHz, offset on (estimate) | -96.18 | -92.38 | -94.43 | dBc/Hz | loop bench | model |
| in-band floor at 8.2 GHz, offset off (estimate) | -89 | -96.96 | -95.86 | dBc/Hz | loop bench | model |
| Banerjee figure, offset on (estimate) | -209.5 | -205.7 | -207.8 | dB | loop bench | model |
| Banerjee figure, offset off (estimate) | -202.3 | -210.3 | -209.2 | dB | loop bench | model |
| worst lock point from vmid, 8.0 to 8.4 GHz | 0.3482 | 0.3893 | 0.2916 | V | loop bench | model |
| locked on transistors (1) | 1 | 1 | 1 |  | lock bench, both runs | schematic and stand-in |
| settling time from the preset start | 0.724 | 0.8521 | 0.5382 | us | settling run | stand-in oscillator and dividers, schematic elsewhere |
| model against transistors, share of the step | 19.82 to 116.8 | 11.62 to 99.02 | 34.25 to 112.3 | % | lock bench, both runs | model and schematic |
| power, both supplies, in lock | 43.21 |  |  | mW | transistor run | schematic |

## Phase noise

Random jitter and phase noise are estimates from simulated device noise and sensitivities, because ngspice has no periodic noise analysis and its devices are silent in transient. The loop bench takes the noise of the reference receiver, PFD, pump, divider and filter from .noise at their bias points through the cycle, the oscillator's from 20 charge kicks in one transient for its impulse sensitivity and .noise at the cycle's bias points, and the modulator's quantisation noise with each modulus step of two oscillator periods. The PFD and pump's charge-against-phase curve, measured with the offset on and off, folds the modulator's timing spread into band.

At typical the jitter from 10 kHz to 100 MHz in fractional mode is 1.683, 1.565 and 1.636 ps rms on the 8.0, 8.2 and 8.4 GHz channels. The share of each source at 8.2 GHz is below (loop bench at typical, model estimate).

| source | rms jitter at 8.2 GHz (fs) |
|---|---|
| modulator quantisation | 1408 |
| folding of the modulator spread through the charge curve | 429 |
| pump up sources | 396 |
| reference receiver | 217 |
| pump dn sinks | 207 |
| offset sink | 125 |
| divider after retiming | 88 |
| oscillator | 78 |
| filter resistors | 55 |
| PFD | 53 |

The in-band floor is taken at 300 kHz on the 8.2 GHz channel, and the Banerjee figure is that floor less 10 log10(fref) and 20 log10(N).

| corner | floor, offset on (dBc/Hz) | floor, offset off (dBc/Hz) | Banerjee, offset on (dB) | Banerjee, offset off (dB) |
|---|---|---|---|---|
| tt | -96.2 | -89.0 | -209.5 | -202.3 |
| slow | -92.4 | -97.0 | -205.7 | -210.3 |
| fast | -94.4 | -95.9 | -207.8 | -209.2 |

With the offset off the loop locks with the divider edge 0.063 ns after the reference edge at typical, so the modulator's spread crosses zero phase, and the floor rises by 7.2 dB. At slow and fast the floor is lower with the offset off. The model's split of that floor by source at those corners has not been examined yet, so the cause is not known.


## Open items

These stand in `signoff/pending` with their figures, and `doc/failures.md` gives their causes:

- The model and the transistors disagree on the settling run's response by 116.8% of the step at typical, 99.0% at slow and 112.3% at fast, and on the ten cycles' change of vtune by 19.8%, 11.6% and 34.3%.
- At slow and code 63 the up current is 13% below dn at the top of the window.
- Two bias devices pass BVceo for about 100 ns during enable at fast while carrying under 1 uA.
- The oscillator core's VCE peaks 0.05 to 0.11 V above the breakdown of a core device on its own base feed (1.74 to 1.82 V, schematic).
- At slow above about 8.45 GHz the second divider cell makes runt pulses when the modulus changes every cycle.
- The boundary spur on the 8.126 GHz channel, a stretch row, is -38.6 dBc at slow against -45 dBc (-51.8 dBc at typical and -46.1 dBc at fast, model).
- At slow and fast the in-band floor is lower with the offset off than with it on (model estimate).
- The flow of the logic, the drawn pump and its layout fault are not built yet.
