# Logic

The synthesizer's control logic is `synth_logic.sv`. It brings the loop up from reset, picks the oscillator band, trims the pump current against the oscillator gain, watches the lock, and takes the synthesizer into standby and out again. It runs on two clocks. ref_clk (312.5 MHz) clocks the register bus, the sequencer and the lock detector. The divider's program-load strobe clocks the MASH 1-1 modulator and a free-running count of divider edges. One toggle handshake carries the channel word to the strobe side and a snapshot of the edge count back, and every count the logic takes goes through it.

| file | module | contents |
| --- | --- | --- |
| `synth_logic.sv` | synth_logic | top level, the program word multiplexer |
| `registers.sv` | registers | register bus, channel staging and refusals |
| `sequencer.sv` | sequencer | start-up, band search, gain trim, lock, standby and refresh |
| `lock_detector.sv` | lock_detector | lock and loss of lock from count differences |
| `trim_divider.sv` | trim_divider | sequential divider for the trim code |
| `word_crossing.sv` | word_crossing | toggle handshake, edge count and snapshot |
| `mash11.sv` | mash11 | the modulator, described below |

## Ports

| port | direction | width | clock | meaning |
| --- | --- | --- | --- | --- |
| ref_clk | in | 1 | | reference clock from refrx |
| strobe | in | 1 | | program-load strobe of the divider |
| rst_n | in | 1 | | asynchronous reset, active low |
| bus_write | in | 1 | ref_clk | write strobe, sampled on the rising edge |
| bus_address | in | 3 | ref_clk | register address |
| bus_write_data | in | 16 | ref_clk | write data |
| bus_read_data | out | 16 | | read data of bus_address, combinational |
| band | out | 3 | ref_clk | oscillator band, to band0..band2 |
| code | out | 6 | ref_clk | pump trim code, to code0..code5 |
| offset_en | out | 1 | ref_clk falling | pump offset current on |
| hold | out | 1 | ref_clk falling | PFD and pump held |
| preset | out | 2 | ref_clk | vctrl preset: 0 released, 1 vlo, 2 vmid, 3 vhi |
| rf_en | out | 1 | ref_clk | oscillator, dividers and output buffer on |
| div_rst | out | 1 | ref_clk, falling with start_edge | divider chain held in reset |
| p | out | 3 | strobe | program word, modulus less 8, to p0..p2 |
| locked | out | 1 | ref_clk | copy of STATUS.locked |
| cal_fail | out | 1 | ref_clk | copy of STATUS.cal_fail |

After reset the outputs are band 3, the nominal code, hold high, preset to vmid, rf_en low, div_rst high, offset_en low and p at the start count. Every output is known from the first reference edge of reset.

## Registers

The bus is 16 bits wide and synchronous to ref_clk. You write a register by holding bus_write high across one rising edge with the address and data set up. Reads are combinational.

| address | name | bits | reset | meaning |
| --- | --- | --- | --- | --- |
| 0 | CTRL | 0 enable, 1 standby, 2 frac_en, 3 dither_en, 4 offset_en, 5 cal_start, 6 auto_relock, 10:8 start count, 11 start_edge | 0x0414 | control; cal_start reads 0 and starts a calibration when written 1 |
| 1 | NINT | 3:0 | 13 | integer part of the channel, staged |
| 2 | FRAC0 | 15:0 | 0 | FRAC[15:0], staged |
| 3 | FRAC1 | 7:0 | 0 | FRAC[23:16]; this write commits NINT and FRAC together |
| 4 | BAND | 8 override, 2:0 band | 0x003 | band used in place of the search when override is set |
| 5 | TRIM | 8 override, 5:0 code | 30 | code used in place of the gain trim when override is set |
| 6 | STATUS | 0 locked, 1 lost, 2 cal_done, 3 cal_fail, 4 refused, 6:5 state, 9:7 band, 15:10 code | | status; write 1 to bit 1 or bit 4 to clear lost or refused |

The channel is f = 2 x 312.5 MHz x (NINT + FRAC / 2^24). NINT and FRAC are double-buffered. Writes of addresses 1 and 2 only stage a word, and nothing changes in the loop until address 3 is written, so you can move across an integer boundary (8.124 to 8.126 GHz) without the loop seeing a mixed word. frac_en is taken when a calibration starts, and dither_en at once.

STATUS.state is 0 off, 1 calibrating (or stopped on cal_fail), 2 loop closed, 3 standby.

The following writes are refused. A refused write changes nothing and sets STATUS.refused until you clear it.

| write | refused when |
| --- | --- |
| NINT | the value is outside 8 to 15; the next commit is refused too, until a good NINT is written |
| FRAC1 | FRAC is not zero and NINT is outside 9 to 13, because the modulator's swing of -1 to +2 must stay inside the divider's 8 to 15; or bits 15:8 are not zero |
| BAND | bits 7:0 exceed 7 |
| TRIM | bits 7:0 are 0 or exceed 63 |

## Operation

You set the channel (addresses 1 to 3) and write CTRL with enable set. The sequencer then runs these steps.

1. Start-up. rf_en goes high, and div_rst is released on the eighth reference edge after it. hold stays high and vctrl stays preset to vmid.
2. Band search. The modulator is off, so the divider runs at the fixed modulus NINT. After 512 cycles of preset settling, a binary search over band[2:0] counts divider edges over 256 reference cycles at vmid for each trial band and keeps a bit when the band runs at or below the channel. The resulting band is then counted over 1024 cycles at vhi and the band above it at vlo, each after 512 cycles of preset settling. The upper band is kept when it runs above the channel at vlo by less than the lower band runs below it at vhi, that is when the two count errors sum to less than zero, and a tie keeps the lower band. The gain falls towards the top of every band, so the band nearer the channel in frequency at vmid can be the one farther from vmid in voltage, and comparing the facing taps avoids that. This keeps the lock point within 0.4 V of vmid. Band 7 has no band above it, and the band override skips the search, so both go straight to the gain trim.
3. Gain trim. The kept band is counted over 16384 cycles at vmid and again at the tap on the lock side, after 512 cycles of settling. The vmid count gives the side (vhi when the band runs below the channel at vmid, vlo otherwise), because a 256-cycle search count can place a band within about 30 MHz of the channel on the wrong side. The code is TRIM_HZ_PER_V x N / Kvco rounded to the nearest step, with N = 2 (NINT + FRAC / 2^24) and Kvco from the count difference over the 0.3 V tap step. A code outside 1 to 63, a gain that is zero or of the wrong sign, and a count that never comes back stop the sequence with STATUS.cal_fail set, hold high and vctrl at vmid.
4. Lock. vctrl returns to vmid, the modulator is switched on through the handshake, and the preset and hold are released together. cal_done is set.
5. Lock detection. Every 16 cycles the reference count less the divider edge count is sampled. The loop is declared locked when the samples stay within 1 of each other for 4096 cycles. It is declared lost when a sample leaves that window by 2 (a drift of 2 cycles), which sets STATUS.lost. With auto_relock set a lost lock starts the band search again.

Every committed channel change and every cal_start restarts the sequence at step 2. A band search takes about 4500 reference cycles and the gain trim about 34000, so a calibration lasts about 125 us, and locked follows about 4100 cycles after release.

## Standby

Set CTRL.standby while the loop is closed. On the falling ref_clk edge hold goes high and offset_en low, on the next rising edge div_rst goes high and on the one after rf_en goes low. The band, code, modulator state and filter charge are kept, and p shows the start count. Set the start count in CTRL[10:8] (modulus less 8) from the divider's measured release latency, so that the first divider edge after release lands at the lock offset after the reference edge that pairs.

Clear CTRL.standby to wake. rf_en goes high, and div_rst is released on the eighth reference edge after it. hold and offset_en follow on the next falling edge of ref_clk, so the PFD is armed before the following reference edge (R1), which pairs with the first divider edge.

Where the release latency is too long for the least count on that edge, set CTRL.start_edge with the start count. div_rst then comes from a copy registered on the falling edge of ref_clk, so it is released half a cycle later, on the falling edge after the eighth reference edge, and it also rises half a cycle later when standby is entered. hold and offset_en follow on the next falling edge, one cycle after the release, and the first divider edge pairs with the next rising edge. Each start count therefore lands half a reference period earlier than without start_edge. The standby bench prints the edge and the count it chooses at each corner.

A standby longer than 100 us relocks briefly on its own. Every 31250 reference cycles of standby the sequencer wakes on the old channel word, runs the loop closed for 1024 cycles to restore the filter voltage, and goes back to standby in the same order. A channel word that you commit during standby is held on the reference side, so the refreshes keep the old word, band and code. The new word is applied at wake, with a band search and gain trim. Clearing enable takes the synthesizer down in the same order and leaves vctrl preset to vmid.

## Parameters

| parameter | default | meaning |
| --- | --- | --- |
| TRIM_HZ_PER_V | 2.07e8 | trim constant of `model/trim.py` (TRIM_CONSTANT_HZ_PER_V), code x Kvco / N |
| TAP_STEP_V | 0.3 | vmid to vlo or vhi |
| PRESET_SETTLE_CYCLES | 512 | wait after a preset change, about 7 time constants of the tap resistance on C1 |
| BAND_SETTLE_CYCLES | 16 | wait after a band change |
| STARTUP_CYCLES | 8 | rf_en to div_rst release |
| LOCK_CYCLES | 4096 | lock window |
| REFRESH_PERIOD_CYCLES | 31250 | refresh period in standby (100 us) |
| REFRESH_CYCLES | 1024 | closed-loop cycles of a refresh |
| CODE_NOMINAL | 30 | code after reset |
| START_COUNT_RESET | 4 | start count after reset (modulus 12) |

Pass TRIM_HZ_PER_V from `model/trim.py` whenever the model's constant changes. The logic bench builds the RTL with the value it reads from there.

## Clocks and crossings

hold, offset_en and the falling-edge copy of div_rst are registered on the falling edge of ref_clk. The path into them from the rising-edge registers has half a period (1.6 ns), and it must be timed as such. start_edge selects the copy of div_rst that reaches the output, and the select must add as little delay as possible to the rising-edge copy, because its delay moves the first divider edge (the standby bench's stand-in uses a pair of kit tristate drivers).

The crossing is a request toggle from ref_clk and an acknowledge toggle from strobe, each through two flops. The word held for the request and the edge-count snapshot held for the acknowledge stay still from two clocks before the toggle is seen until the next request, so the paths that carry them are false paths for timing. A count over a window is the difference of two snapshots requested exactly 2^n reference cycles apart, so the synchroniser latency cancels to within one edge.

strobe is gated off while div_rst is high, and div_rst is high through reset, so the asynchronous reset of the strobe side never releases near a strobe edge. p is taken from the start count whenever div_rst is high. The strobe-side path from the modulator registers to p and back must settle within the shortest divider period, about 2.5 ns at modulus 11 during the band search.

## Checks of the control logic

```sh
yosys -p "read_slang rtl/mash11.sv rtl/word_crossing.sv rtl/lock_detector.sv rtl/trim_divider.sv rtl/registers.sv rtl/sequencer.sv rtl/synth_logic.sv; synth -top synth_logic"
python3 -m pytest tests/test_rtl.py
make logic
```

`tests/test_rtl.py` synthesises the logic and runs `benches/logic/rtl_checks.py` in cocotb and Icarus against a divider with straight tuning lines and no loop: the reset state, both sides of the band search, the neighbour check on tuning lines whose gain falls above vmid, the ends of the band range, the trim code at two gains, cal_fail at a low and a negative gain, lock on the exact channel, no lock 20 MHz short, loss of lock, the commit on address 3, every refused write, the band and trim overrides, and the standby and wake order to the picosecond on both release edges. `make logic` runs the logic bench (`benches/logic.py`), which closes the loop around the model for the cases below and runs the reset test, and `make logic-reset` runs the reset test alone.

| case | plant | checks |
| --- | --- | --- |
| fractional_lock | tt | band and code against the model's rules, lock, frequency within 1 ppm, lock point at 8.2 GHz |
| integer_lock | tt | the same at 8.125 GHz in integer mode, modulus 13 throughout |
| calibration_fails | tt, a quarter of the gain | cal_fail, hold and vmid kept, never locked |
| standby_and_wake | tt | standby and wake order, start count on p, relock without calibration, filter kept |
| wake_on_the_falling_edge | slow, first edge 1.114 ns after R1 at count 8 | edge and count as the standby bench chooses them, div_rst on the falling edge and hold a cycle later, first divider edge where the model puts it, relock |
| long_standby | slow | 10 ms of standby: a refresh every 100 us on the old codes, filter restored, relock |
| channel_in_standby | tt | a word written in standby, refreshes on the old word, calibration and lock at 8.4 GHz after wake |
| loss_of_lock | tt | oscillator pinned 20 MHz short: lost, band search again, cal_fail, then lock after cal_start |
| frac_change | tt | FRAC from 8.125 to 8.4 GHz while locked, nothing until address 3, then lock |
| integer_boundary | tt | 8.124 to 8.126 GHz written word by word while locked, no loss of lock |
| refused_nint | tt | NINT 16, NINT 7 and NINT 14 with a fraction refused while locked |

The plant of each case is the model's reference-cycle loop (`model/timeloop.py`) on the corner's block figures in `tests/cases/plant_*.json`, which `tools/plantcases.py` writes from recorded bench runs. Each file says in its first field which run made it and in `source` where each figure came from.

## MASH 1-1 modulator

`mash11.sv` is the second-order MASH 1-1 delta-sigma modulator that moves the multi-modulus divider around its average ratio. Two 24-bit accumulators are chained, and the second one adds the new residue of the first in the same cycle. Their carries are recombined as y[n] = c1[n] + c2[n] - c2[n-1], so y runs from -1 to +2 and its mean is exactly frac / 2^24. The modulus nint + y and the program word p = modulus - 8 of the 2/3 cell chain (modulus = 8 + 4 p2 + 2 p1 + p0) are registered with y on the rising edge of clk, which is the divider's output clock.

With dither_en set, one pseudo-random bit is added to the LSB of the first accumulator input. It is the MSB of a 23-bit LFSR (x^23 + x^18 + 1, seed 0x7FFFFF), so the mean moves up by half an LSB (3e-8). The LFSR steps on every clock in fractional mode and restarts from its seed on reset and whenever frac_en is low.

When frac_en is low the accumulators are held at their reset values and the modulus is nint. The asynchronous reset (rst_n low) clears every register, leaving y = 0, modulus = 8 and p = 0. The modulus is held to 8..15, the range of the divider, so fractional mode is exact only for nint 9 to 13.

| port | direction | width | meaning |
| --- | --- | --- | --- |
| clk | in | 1 | divider output clock, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| frac_en | in | 1 | 1 fractional mode, 0 integer mode |
| dither_en | in | 1 | 1 adds the LSB dither |
| nint | in | 4 | integer part, 8 to 15 |
| frac | in | 24 | fraction, 0 to 2^24 - 1 |
| y | out | 3, signed | modulator output, -1 to +2 |
| modulus | out | 4 | nint + y |
| p | out | 3 | modulus - 8 |

The path from the accumulator registers through both 24-bit adders to the output registers must settle within one divider output period (3.2 ns at the reference rate).

## Co-simulation wrapper

`mash11_cosim.sv` puts the modulator inside ngspice's d_cosim with Icarus Verilog (simulation="ivlng"). It has one input vector and one output vector. The channel comes in as plusargs at time zero.

| port | width | bits |
| --- | --- | --- |
| din | 4 | {dither_en, frac_en, rst_n, clk}, clk is bit 0 |
| dout | 3 | p[2:0] |

| plusarg | meaning |
| --- | --- |
| +nint=N | integer part, decimal 8 to 15 |
| +frac=F | fraction, decimal 0 to 16777215 |

A missing or out-of-range plusarg prints `mash11_cosim: ERROR` and leaves the channel unknown, so p goes to the dac_bridge out_undef level after the first clock.

The wrapper takes an input as 1 only when it is exactly 1. adc_bridge gives X while its input lies between in_low and in_high, and both 0 to X and X to 1 are rising edges in Verilog, so a raw clock would advance the modulator twice a cycle.

### Building the image

`make rtl` builds the image as `build/rtl/mash11_cosim.vvp` with this command. The image is a build product and is never committed.

```sh
iverilog -g2012 -o build/rtl/mash11_cosim.vvp rtl/mash11.sv rtl/mash11_cosim.sv
```

### Instance lines

Paste these into a bench and replace the path with the absolute path of your image.

```spice
Amash_in [dither_en frac_en rst_n clk] [dither_en_d frac_en_d rst_n_d clk_d] mash_in
.model mash_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Amash [dither_en_d frac_en_d rst_n_d clk_d] [p2_d p1_d p0_d] mash
.model mash d_cosim(simulation="ivlng" delay=100p
+ sim_args=["/abs/path/build/rtl/mash11_cosim.vvp" "+nint=13" "+frac=1677722"])
Amash_out [p2_d p1_d p0_d] [p2 p1 p0] mash_out
.model mash_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=20p t_fall=20p)
```

Note the following when you use them:

- The first node of a SPICE vector is the MSB of the Verilog vector, so the inputs are listed dither_en first and the outputs p2 first.
- ivlng hands the whole sim_args list to the Icarus runtime as its command line. The first entry is the image to run, and the rest are the extended arguments in which `$value$plusargs` finds +nint and +frac.
- Give the image as an absolute path. A relative path is opened from the working directory of the ngspice process, not from the folder of the deck, and a missing image made ngspice run on without end (stopped at 120 s) after `Unable to open input file`.
- Set every delay explicitly, because the bridges and d_cosim default to 1 ns. With the values above, p crossed vdd/2 122 ps after clk did (10 ps in adc_bridge, 100 ps in d_cosim and half the 20 ps ramp of dac_bridge).
- Hold rst_n low across at least one rising clock edge, or drive it from high to low. An input that is low from time zero gives no falling edge, so the reset then takes effect on the first clock edge instead.
- Keep the transient step small near clock edges, because adc_bridge adds up to one step of jitter.

## Checks

`tools/mash.py` is the bit-exact reference model, and `mash.sequence(cycles, nint, frac, frac_en, dither_en)` returns y for the cycles after reset. `tools/mash_check.py` runs the RTL in Icarus with the testbench `tests/cases/mash_tb.sv` for 2^16 cycles and compares every cycle with the model.

```sh
python3 tools/mash_check.py --nint 13 --frac 1677722 --dither-en 1 --run-dir /tmp/mash
python3 -m pytest tests/test_mash.py
yosys -p "read_slang rtl/mash11.sv; synth -top mash11"
```

mash_check prints the mean, minimum and maximum of y and passes when all of these hold:

| check | rule |
| --- | --- |
| reset | y = 0, modulus = 8, p = 0 before the first edge |
| mean | within 2 / 2^16 of frac / 2^24 (0 in integer mode) |
| range | -1 <= y <= 2 on every cycle |
| reference | y equal to `tools/mash.py` on every cycle |
| modulus | mean within 2 / 2^16 of nint + frac / 2^24, so nothing was clamped |
| program bits | modulus = nint + y held to 8..15 and p = modulus - 8 on every cycle |

It exits with 1 when a check fails and with 2 when it cannot run, for example on a frac that is not a decimal integer in 0..2^24 - 1, an nint outside 8..15, or a log that is missing, garbled or short of cycles. The pytest file also runs the wrapper in ngspice through the bridges above and compares 50 cycles of p with the model.
