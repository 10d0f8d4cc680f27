* cml2cmos
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt cml2cmos in_p in_n vbn rf_en out vcc vdd vss

* Self-heating is off in every HBT of the block. Their thermal nodes go to NaN in the operating point
* with the divider parked at 125 C, and at typical it moves the first divider edge by under 1 ps.

* followers with a flat level shift
* Each follower sinks 100 uA through its shift resistor into an nmos sink, so the comparator gates sit near
* 0.8 V. An npn sink that low would saturate at -40 C. The capacitor across each resistor carries the edge
* and the sink holds the level, so the shift is flat and no edge moves with the duty cycle of the first cell.
xqf_p vcc in_p follow_p vss npn13G2 Nx=1 selft=0                    ; Nx 1 at 100 uA, npn_ic
xqf_n vcc in_n follow_n vss npn13G2 Nx=1 selft=0                    ; as xqf_p
xrs_p follow_p shift_p vss rppd w=1u l=24u                  ; 6.3 kohm, lifts the tail to about 0.15 V, rppd
xrs_n follow_n shift_n vss rppd w=1u l=24u                  ; as xrs_p
xcs_p follow_p gate_p cap_cmim w=9u l=9u                    ; 120 fF against about 10 fF of gate and sink
xcs_n follow_n gate_n cap_cmim w=9u l=9u                    ; as xcs_p
xms_p gate_p sink vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 uA sink, long for output resistance, lvn_gmid
xms_n gate_n sink vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xms_p
xmw_p shift_p level_on gate_p vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 1 kohm at VGS 1.7 V, opens the shift in standby
xmw_n shift_n level_on gate_n vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmw_p

* sink bias from a quarter tail
xqr reference vbn reference_emitter vss npn13G2 Nx=1 selft=0        ; 30 uA with four times the unit resistor
xrr reference_emitter vss vss rppd w=1u l=24u               ; four unit degenerations, rppd
xmr_d reference reference vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 30 uA diode, lvp_gmid
xmr_m sink      reference vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmr_d
xmr_s sink      sink      vss vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 30 uA, 1 to 3.3 of each sink

* comparator with a mirror load
xmn_p sense gate_p pair vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 42 uA/um at VGS 0.66 V, lvn_gmid
xmn_n swing gate_n pair vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; as xmn_p
xmn_t pair  sink   vss  vss sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 500 uA tail, five sinks
xmp_d sense sense  vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 500 uA at 0.75 V, lvp_gmid
xmp_m swing sense  vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmp_d

* output drivers
* The pull-down of the first inverter is strong, so it trips early on the slower rising edge of the
* comparator and the duty cycle stays near even.
xma_p drive swing vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fan-out of three, inv_delay 1x
xma_n drive swing vss vss sg13_lv_nmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u ; 0.7 of the pull-up, see above
xmb_p out   drive vdd vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; second cell and retimer, 45 fF at 30 ps, inv_delay 4x
xmb_n out   drive vss vss sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half the pull-up, inv_delay 4x

* clamp in standby
* With the RF bias off, nothing sinks the followers and their emitters rise to about 2 V. The shift is
* opened by thick-oxide switches and the comparator gates are pulled to ground, so every thin-oxide device
* stays within vdd.
xmi_p rf_en_b rf_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter, inv_delay 0.5x
xmi_n rf_en_b rf_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmi_p
xmh_a level_off rf_en   vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.2 V gates override the cross-coupled loads
xmh_b level_on  rf_en_b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmh_a
xmh_c level_off level_on vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 10 uA against 50 uA of pull-down, nothing once switched
xmh_d level_on  level_off vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmh_c
xmc_p gate_p rf_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the shift is open
xmc_n gate_n rf_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmc_p
xmc_s drive  rf_en   vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds drive high, off the fast swing node

* clamp at wake until the sinks are up
* The switches close about 2 ns after rf_en, while the sinks wait for vbn_rf, so the unsunk followers reached
* the gates (1.5 V at typical for 2 ns). A second clamp holds the gates low through a node that a copy of the
* sink current pulls down from vdd, and lets go as that current comes up. The same node holds the
* comparator's output node low whenever the sinks are off, so fo1 rests low, at the level the parked
* divider holds, and makes no edge at wake. rf_en low raises the node at once, because the RF bias takes
* about 45 ns to fall and the idle comparator would drive fo1 high meanwhile. That clamp is of minimum width, because at slow a 0.5 um one
* on the fast node moved one divider edge by 0.07 input periods.
xmr_u unbiased sink vss vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 30 uA copy of xmr_s
xr_u  vdd unbiased vss rppd w=0.5u l=77u                    ; 40 kohm, lets go at about half the sink current, rppd
xmp_u unbiased rf_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamps at once on rf_en low, 0.2 mA against the 30 uA copy
xmu_p gate_p unbiased vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmc_p
xmu_n gate_n unbiased vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmc_p
xmu_w swing  unbiased vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, beats the idle mirror's leakage

* wire loads
* unbiased has none, because 0.5 to 2 fF there made the divider run's operating point fail at slow in every
* stepping method.
cw1  follow_p          vss 2f
cw2  follow_n          vss 2f
cw3  gate_p            vss 2f
cw4  gate_n            vss 2f
cw5  sink              vss 1f
cw6  reference         vss 1f
cw7  reference_emitter vss 1f
cw8  sense             vss 2f
cw9  pair              vss 1f
cw10 swing             vss 2f
cw11 drive             vss 2f
cw12 out               vss 5f
cw13 in_p              vss 2f
cw14 in_n              vss 2f
cw15 shift_p           vss 2f
cw16 shift_n           vss 2f
cw17 rf_en_b           vss 1f
cw18 level_off         vss 1f
cw19 level_on          vss 2f
cw20 rf_en             vss 1f

.ends cml2cmos
