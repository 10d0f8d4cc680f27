* vco
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt vco vtune band0 band1 band2 en vbn vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc vss

* capacitance budget of one side, small signal at 8.2 GHz and 27 C
* The 1.0 nH coil needs 0.64 pF a side at the top of band 7 (8.9 GHz) and 0.88 pF at the bottom of band 0 (7.6 GHz).
*   pad xc_pad_p                          356 fF
*   bank, all off / all on                71 / 258 fF
*   varactor, vtune 1.9 / 0.6 V           74 / 128 fF
*   core and tank wiring (30 fF wiring)   41 fF
*   the coil's own capacitance            30 fF
*   div2 input (30 fF allowed)            25 fF
*   outbuf input (50 fF allowed)          32 fF
* The bank and varactor scale with the coil, the core, loads and wiring do not, so these leave the pad about
* half of each side. The tail current follows the band code, because band 0 carries the bank's switch loss.

* cross-coupled core
* The bases are biased 0.80 V under vcc at typical (0.77 to 0.84 V over the corners) and driven through xc_cross,
* so the base-collector junction reaches 0.11 V of forward bias at typical and 0.54 V at fast, with up to 0.53
* and 0.76 V a side. VCE is 1.62 to 1.67 V with no swing and peaks at 1.79 (slow) to 1.92 V (fast), past the
* 1.74 to 1.82 V at which avalanche adds a tenth to a core device's current on its own base feed, so the core
* stands outside its breakdown (doc/failures.md).
xq_p osc_p base_p tail vss npn13G2 Nx=3 ; 1.4 mA per Nx at the 4.1 mA of band 0 at 27 C, under the fT peak near 2.4 mA per Nx (npn_ic.csv)
xq_n osc_n base_n tail vss npn13G2 Nx=3 ; as xq_p
xc_cross_p osc_n base_p cap_cmim w=6.5u l=6.5u ; 64 fF (unit.csv), passes 0.72 of the swing to the base
xc_cross_n osc_p base_n cap_cmim w=6.5u l=6.5u ; as xc_cross_p
xr_base_p core_bias base_p vss rppd w=0.5u l=4u ; 2.1 kohm (rppd.csv), 5% of the tank loss, sets the core's breakdown at 1.74 to 1.82 V
xr_base_n core_bias base_n vss rppd w=0.5u l=4u ; as xr_base_p

* base bias
xr_core_bias vcc core_bias vss rppd w=1u l=32u ; 8.3 kohm (rppd.csv) drops 0.80 V at typical (0.77 to 0.84 V) at the unit tail's current, tracking vbg
xq_core_bias core_bias vbn core_bias_emitter vss npn13G2 Nx=1 ; unit tail (unit.csv)
xr_core_bias_tail core_bias_emitter tail_return vss rppd w=1u l=6u ; unit degeneration, 1.61 kohm (rppd.csv)
xc_core_bias core_bias vss cap_cmim w=20u l=20u ; 0.6 pF (unit.csv), AC ground for the base feeds

* tail
* 31 unit tails always run, and each cleared band bit adds 2, 4 or 8 more through its select line, so the
* current goes from 3.0 mA in band 7 to 4.1 mA in band 0 at 27 C and the swing stays near 0.5 V a side in every band.
xq_tail tail vbn tail_emitter vss npn13G2 Nx=1 m=31 ; 31 unit tails at 100 uA (unit.csv)
xr_tail tail_emitter tail_return vss rppd w=1u l=6u m=31 ; unit degeneration for each tail, 1.61 kohm (rppd.csv)
xq_step0 tail vbn step0_emitter vss npn13G2 Nx=1 m=2 ; 2 unit tails for bit 0
xr_step0 step0_emitter step0 vss rppd w=1u l=6u m=2 ; as xr_tail
xm_step0 step0 select0 tail_return vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; about 40 ohm at VGS 1.0 V, 8 mV against 160 mV of degeneration
xq_step1 tail vbn step1_emitter vss npn13G2 Nx=1 m=4 ; 4 unit tails for bit 1
xr_step1 step1_emitter step1 vss rppd w=1u l=6u m=4 ; as xr_tail
xm_step1 step1 select1 tail_return vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; twice xm_step0
xq_step2 tail vbn step2_emitter vss npn13G2 Nx=1 m=8 ; 8 unit tails for bit 2
xr_step2 step2_emitter step2 vss rppd w=1u l=6u m=8 ; as xr_tail
xm_step2 step2 select2 tail_return vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; four times xm_step0
xm_en tail_return en vss vss sg13_lv_nmos w=600u l=0.13u ng=60 as=117p ad=114p ps=643.4u pd=622.8u ; about 1 ohm at VGS 1.2 V, 5 mV in series with 160 mV of degeneration

* capacitor bank
* The block has no vdd, so each band bit drives its switch through a resistor-loaded inverter. Code 0 turns every
* bank capacitor on and gives the lowest frequency. A cleared bit leaves select at 0.4 of vcc from xr_up and xr_dn,
* 0.95 to 1.05 V over the corners, so the switch gates stay under the band bits' own 1.14 to 1.26 V.
xc_bank0_p osc_p bank0_p cap_cmim w=5.2u l=5.2u ; 41 fF (unit.csv), a step of 0.53 of a band's span at 27 C
xc_bank0_n osc_n bank0_n cap_cmim w=5.2u l=5.2u ; as xc_bank0_p
xm_bank0 bank0_p select0 bank0_n vss sg13_lv_nmos w=21u l=0.13u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u ; 40 ohm on at VGS 1.0 V against 15 fF off, differential so each side sees half
xr_top0_p band0 bank0_p vss rhigh w=0.5u l=73.5u ; 238 kohm (3.24 kohm/um at 0.5 um in the kit's model), with xr_bot0_p holds an off switch at half of band0
xr_top0_n band0 bank0_n vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_bot0_p bank0_p vss vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_bot0_n bank0_n vss vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xm_inv0 select0 band0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, sinks the 14 uA of the load
xr_up0 vcc select0 vss rhigh w=0.5u l=55.1u ; 179 kohm, with xr_dn0 sets select0 near 0.4 of vcc
xr_dn0 select0 vss vss rhigh w=0.5u l=36.8u ; 119 kohm

* Bits 1 and 2 are trimmed 5 and 10% under their binary weight, because the wiring and resistor capacitance on each bank node does not scale.
xc_bank1_p osc_p bank1_p cap_cmim w=7.12u l=7.12u ; 77 fF (unit.csv), twice the LSB less the trim
xc_bank1_n osc_n bank1_n cap_cmim w=7.12u l=7.12u ; as xc_bank1_p
xm_bank1 bank1_p select1 bank1_n vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; scaled with xc_bank1_p from xm_bank0
xr_top1_p band1 bank1_p vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_top1_n band1 bank1_n vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_bot1_p bank1_p vss vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_bot1_n bank1_n vss vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xm_inv1 select1 band1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm_inv0
xr_up1 vcc select1 vss rhigh w=0.5u l=55.1u ; as xr_up0
xr_dn1 select1 vss vss rhigh w=0.5u l=36.8u ; as xr_dn0

xc_bank2_p osc_p bank2_p cap_cmim w=9.89u l=9.89u ; 148 fF (unit.csv), four LSBs less the trim
xc_bank2_n osc_n bank2_n cap_cmim w=9.89u l=9.89u ; as xc_bank2_p
xm_bank2 bank2_p select2 bank2_n vss sg13_lv_nmos w=76u l=0.13u ng=15 as=15.2p ad=15.2p ps=87.07u pd=87.07u ; scaled with xc_bank2_p from xm_bank0
xr_top2_p band2 bank2_p vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_top2_n band2 bank2_n vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_bot2_p bank2_p vss vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xr_bot2_n bank2_n vss vss rhigh w=0.5u l=73.5u ; as xr_top0_p
xm_inv2 select2 band2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xm_inv0
xr_up2 vcc select2 vss rhigh w=0.5u l=55.1u ; as xr_up0
xr_dn2 select2 vss vss rhigh w=0.5u l=36.8u ; as xr_dn0

* varactor bias levels
* The string interpolates 8, 9, 11, 12 and 14 sixteenths of vcc between the taps (7, 10, 13 and 15 sixteenths).
* Slices sit on 7, 9, 10, 12, 13 and 14 sixteenths.
xr_string0 vvar0 level8 vss rhigh w=0.5u l=73.5u ; 238 kohm a segment, under 1 uA from each tap
xr_string1 level8 level9 vss rhigh w=0.5u l=73.5u ; as xr_string0
xr_string2 level9 vvar1 vss rhigh w=0.5u l=73.5u ; as xr_string0
xr_string3 vvar1 level11 vss rhigh w=0.5u l=73.5u ; as xr_string0
xr_string4 level11 level12 vss rhigh w=0.5u l=73.5u ; as xr_string0
xr_string5 level12 vvar2 vss rhigh w=0.5u l=73.5u ; as xr_string0
xr_string6 vvar2 level14 vss rhigh w=0.5u l=73.5u ; as xr_string0
xr_string7 level14 vvar3 vss rhigh w=0.5u l=73.5u ; as xr_string0
xc_level9 level9 vss cap_cmim w=36u l=36u ; 2 pF (unit.csv) puts the string's noise under 1 MHz, inside the loop bandwidth
xc_level12 level12 vss cap_cmim w=36u l=36u ; as xc_level9
xc_level14 level14 vss cap_cmim w=36u l=36u ; as xc_level9

* varactor slices
* Thick-oxide slices hold the swing over the whole window with no tunnelling into vtune. Each slice tunes where
* its gate is one threshold over vtune, so the slices on the substrate tune the lower part of the window and the
* slices in the isolated well, free of body effect, tune the top. The widths were fitted in the oscillator at
* all three corners for the flattest gain over vmid +-0.4 V that the three allow together.
* Each slice's Q below is at 8.2 GHz and 27 C at its own gate level over the window (ac run of the slice alone,
* up to a fifth lower at 125 C). In the kit's model it falls with the finger count more than with the finger
* width, so the six-finger slices are the lossiest and hvvar.csv's four-finger device (Q 7.7 to 16) stands for none.
* A slice's source and drain are one node, so every one of its diffusion strips sits on vtune. as and ad split
* the strips as the fingers lie (both outer strips on the source at an even count) and count each strip once.
* On the substrate they add 12 to 15 fF a side to vtune over the window (ac run of the slices alone at typical).
* In the isolated well they sit on their own bulk and load nothing.
xc_var0_p osc_p gate0_p cap_cmim w=13.61u l=13.61u ; 281 fF (unit.csv), 18 fF per um of slice width, passes about 0.9 of the swing
xm_var0_p vtune gate0_p vtune vss sg13_hv_nmos w=15.43u l=0.45u ng=6 as=3.703p ad=2.932p ps=23.45u pd=17.71u rfmode=1 ; 2.5 um fingers at the shortest thick-oxide length, Q 6.3 at the C-V step to 9.2 in place
xr_var0_p vvar0 gate0_p vss rhigh w=0.5u l=14.7u ; 48 kohm, loads the tank by under 3% and filters its own noise above about 20 MHz
xc_var0_n osc_n gate0_n cap_cmim w=13.61u l=13.61u ; as xc_var0_p
xm_var0_n vtune gate0_n vtune vss sg13_hv_nmos w=15.43u l=0.45u ng=6 as=3.703p ad=2.932p ps=23.45u pd=17.71u rfmode=1 ; as xm_var0_p
xr_var0_n vvar0 gate0_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

xc_var1_p osc_p gate1_p cap_cmim w=8.51u l=8.51u ; 110 fF, as xc_var0_p
xm_var1_p vtune gate1_p vtune vss sg13_hv_nmos w=6.03u l=0.45u ng=2 as=2.05p ad=1.146p ps=13.42u pd=6.79u rfmode=1 ; 3.0 um fingers, Q 10 to 23 in place
xr_var1_p level9 gate1_p vss rhigh w=0.5u l=14.7u ; as xr_var0_p
xc_var1_n osc_n gate1_n cap_cmim w=8.51u l=8.51u ; as xc_var1_p
xm_var1_n vtune gate1_n vtune vss sg13_hv_nmos w=6.03u l=0.45u ng=2 as=2.05p ad=1.146p ps=13.42u pd=6.79u rfmode=1 ; as xm_var0_p
xr_var1_n level9 gate1_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

xc_var2_p osc_p gate2_p cap_cmim w=10.06u l=10.06u ; 153 fF, as xc_var0_p
xm_var2_p vtune gate2_p vtune vss sg13_hv_nmos w=8.43u l=0.45u ng=3 as=2.023p ad=2.023p ps=12.68u pd=12.68u rfmode=1 ; 2.8 um fingers, Q 8.7 to 16.5 in place
xr_var2_p vvar1 gate2_p vss rhigh w=0.5u l=14.7u ; as xr_var0_p
xc_var2_n osc_n gate2_n cap_cmim w=10.06u l=10.06u ; as xc_var2_p
xm_var2_n vtune gate2_n vtune vss sg13_hv_nmos w=8.43u l=0.45u ng=3 as=2.023p ad=2.023p ps=12.68u pd=12.68u rfmode=1 ; as xm_var0_p
xr_var2_n vvar1 gate2_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

xc_var3_p osc_p gate3_p cap_cmim w=6.85u l=6.85u ; 71 fF, as xc_var0_p
xm_var3_p vtune gate3_p vtune vss sg13_hv_nmos w=3.91u l=0.45u ng=2 as=1.329p ad=0.7429p ps=9.18u pd=4.67u rfmode=1 ; 2.0 um fingers, Q 11 to 27 in place
xr_var3_p level12 gate3_p vss rhigh w=0.5u l=14.7u ; as xr_var0_p
xc_var3_n osc_n gate3_n cap_cmim w=6.85u l=6.85u ; as xc_var3_p
xm_var3_n vtune gate3_n vtune vss sg13_hv_nmos w=3.91u l=0.45u ng=2 as=1.329p ad=0.7429p ps=9.18u pd=4.67u rfmode=1 ; as xm_var0_p
xr_var3_n level12 gate3_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

xc_var4_p osc_p gate4_p cap_cmim w=8.26u l=8.26u ; 104 fF, as xc_var0_p
xm_var4_p vtune gate4_p vtune vss sg13_hv_nmos w=5.69u l=0.45u ng=2 as=1.935p ad=1.081p ps=12.74u pd=6.45u rfmode=1 ; 2.8 um fingers, Q 10 to 26 in place
xr_var4_p vvar2 gate4_p vss rhigh w=0.5u l=14.7u ; as xr_var0_p
xc_var4_n osc_n gate4_n cap_cmim w=8.26u l=8.26u ; as xc_var4_p
xm_var4_n vtune gate4_n vtune vss sg13_hv_nmos w=5.69u l=0.45u ng=2 as=1.935p ad=1.081p ps=12.74u pd=6.45u rfmode=1 ; as xm_var0_p
xr_var4_n vvar2 gate4_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

xc_var5_p osc_p gate5_p cap_cmim w=11.15u l=11.15u ; 188 fF, as xc_var0_p
xm_var5_p vtune gate5_p vtune vtune sg13_hv_nmos w=10.36u l=0.45u ng=4 as=2.745p ad=1.968p ps=17.66u pd=11.88u rfmode=1 ; bulk tied in xiso_var, no body effect, Q 7.5 at the C-V step, 6.9 to 8.5 below it and 9.4 to 15.4 above it in place
xr_var5_p vvar2 gate5_p vss rhigh w=0.5u l=14.7u ; as xr_var0_p
xc_var5_n osc_n gate5_n cap_cmim w=11.15u l=11.15u ; as xc_var5_p
xm_var5_n vtune gate5_n vtune vtune sg13_hv_nmos w=10.36u l=0.45u ng=4 as=2.745p ad=1.968p ps=17.66u pd=11.88u rfmode=1 ; as xm_var5_p
xr_var5_n vvar2 gate5_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

xc_var6_p osc_p gate6_p cap_cmim w=5.46u l=5.46u ; 45 fF, as xc_var0_p
xm_var6_p vtune gate6_p vtune vtune sg13_hv_nmos w=2.48u l=0.45u ng=1 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u rfmode=1 ; bulk tied as xm_var5_p, one finger, Q 14.5 to 34.5 in place
xr_var6_p level14 gate6_p vss rhigh w=0.5u l=14.7u ; as xr_var0_p
xc_var6_n osc_n gate6_n cap_cmim w=5.46u l=5.46u ; as xc_var6_p
xm_var6_n vtune gate6_n vtune vtune sg13_hv_nmos w=2.48u l=0.45u ng=1 as=0.8432p ad=0.8432p ps=5.64u pd=5.64u rfmode=1 ; as xm_var5_p
xr_var6_n level14 gate6_n vss rhigh w=0.5u l=14.7u ; as xr_var0_p

* The top slice's gate sits on the tank at vcc, the highest level there is.
xm_var7_p vtune osc_p vtune vtune sg13_hv_nmos w=15.33u l=0.45u ng=6 as=3.679p ad=2.913p ps=23.32u pd=17.61u rfmode=1 ; bulk tied as xm_var5_p, no coupling capacitor, Q 12.1 at the bottom of the window to 6.0 at the top in place
xm_var7_n vtune osc_n vtune vtune sg13_hv_nmos w=15.33u l=0.45u ng=6 as=3.679p ad=2.913p ps=23.32u pd=17.61u rfmode=1 ; as xm_var7_p
xiso_var vtune vcc vss isolbox w=11u l=11u ; isolated p-well of the three tied slices, 79 um2 inside its n-well ring at vcc, 67 fF on vtune at 1.2 V and 125 C

* fixed tank capacitance
xc_pad_p osc_p vss cap_cmim w=15.33u l=15.33u ; 356 fF (unit.csv) places the bands at 7.6 to 8.9 GHz at typical
xc_pad_n osc_n vss cap_cmim w=15.33u l=15.33u ; as xc_pad_p

* wire loads
* The tank nodes carry the wiring to the coil, div2 and outbuf.
cw_osc_p osc_p vss 30f
cw_osc_n osc_n vss 30f
cw_base_p base_p vss 3f
cw_base_n base_n vss 3f
cw_core_bias core_bias vss 2f
cw_core_bias_emitter core_bias_emitter vss 1f
cw_tail tail vss 5f
cw_tail_emitter tail_emitter vss 3f
cw_step0 step0 vss 1f
cw_step1 step1 vss 1f
cw_step2 step2 vss 2f
cw_step0_emitter step0_emitter vss 1f
cw_step1_emitter step1_emitter vss 1f
cw_step2_emitter step2_emitter vss 1f
cw_tail_return tail_return vss 5f
cw_en en vss 3f
cw_vbn vbn vss 3f
cw_band0 band0 vss 2f
cw_band1 band1 vss 2f
cw_band2 band2 vss 2f
cw_select0 select0 vss 2f
cw_select1 select1 vss 2f
cw_select2 select2 vss 3f
cw_bank0_p bank0_p vss 2f
cw_bank0_n bank0_n vss 2f
cw_bank1_p bank1_p vss 3f
cw_bank1_n bank1_n vss 3f
cw_bank2_p bank2_p vss 4f
cw_bank2_n bank2_n vss 4f
cw_vvar0 vvar0 vss 2f
cw_vvar1 vvar1 vss 2f
cw_vvar2 vvar2 vss 2f
cw_vvar3 vvar3 vss 2f
cw_level8 level8 vss 1f
cw_level9 level9 vss 1f
cw_level11 level11 vss 1f
cw_level12 level12 vss 1f
cw_level14 level14 vss 1f
cw_gate0_p gate0_p vss 1f
cw_gate0_n gate0_n vss 1f
cw_gate1_p gate1_p vss 1f
cw_gate1_n gate1_n vss 1f
cw_gate2_p gate2_p vss 1f
cw_gate2_n gate2_n vss 1f
cw_gate3_p gate3_p vss 1f
cw_gate3_n gate3_n vss 1f
cw_gate4_p gate4_p vss 1f
cw_gate4_n gate4_n vss 1f
cw_gate5_p gate5_p vss 1f
cw_gate5_n gate5_n vss 1f
cw_gate6_p gate6_p vss 1f
cw_gate6_n gate6_n vss 1f
cw_vtune vtune vss 20f

.ends vco
