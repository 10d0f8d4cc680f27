* pfd
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt pfd ref div hold up dn vdd vss

* input filters
* The drivers of ref and div overshoot the rails by about 70 mV at fast, which put 1.39 V across the
* flops' clock devices. Each input reaches the flops through 1 kohm and 60 fF, about 70 ps.
xrref ref ref_i vss rppd w=0.5u l=2u                      ; 1.0 kohm, table rppd
xrdiv div div_i vss rppd w=0.5u l=2u                      ; as xrref
xcref ref_i vss cap_cmim w=6.3u l=6.3u                    ; 60 fF, also takes the flops' gate kicks back into ref_i
xcdiv div_i vss cap_cmim w=6.3u l=6.3u                    ; as xcref

* park gate
* hold reaches the park devices through 20 kohm and 10 fF, about 0.2 ns. On the bare hold edge their channel
* charge kicked the stack nodes to -0.05 V at fast at every wake, 1.316 V across xmup_eval.
xrpark hold  hold_s vss rppd w=0.5u l=39u                 ; 20 kohm, table rppd
xcpark hold_s vss cap_cmim w=2.6u l=2.6u                  ; 10 fF, table unit

* reference flop
xmup_hold xp_s  hold  vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static, first in the stack so xp_s stays at vdd
xmup_rst  xp_h  rst   xp_s  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off while reset is high
xmup_clk  xup   ref_i xp_h  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharges xup while ref is low, not timing critical
xmup_clr  xup   rst   vss   vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1x, its channel charge is the main kick on xup
xmup_dum  xup   both_b xup  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half-size dummy on both_b takes back the charge xmup_clr leaves
xmup_stby xup   hold  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; static
xmup_pull yup   xup   vdd   vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; restores yup in the reset path, inv_delay 1x and 2x rows
xmup_idle yup   ref_i vdd   vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds yup while ref is low, so the flop is a static nand there
xmup_eval yup   ref_i yup_s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked pair at 2x for a 1x fall, inv_delay 1x row
xmup_arm  yup_s xup   vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmup_eval
xmup_park yup_s hold_s vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static; in hold the arm is off and ref kicked the floating stack node past the rails
xmup_outp up    yup   vdd   vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 15 fF of pump input and wire, inv_delay 2x row
xmup_outn up    yup   vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pmos for a mid-rail trip point

* divider flop
xmdn_hold xn_s  hold  vdd   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmup_hold
xmdn_rst  xn_h  rst   xn_s  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmup_rst
xmdn_clk  xdn   div_i xn_h  vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmup_clk
xmdn_clr  xdn   rst   vss   vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmup_clr
xmdn_dum  xdn   both_b xdn  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmup_dum
xmdn_stby xdn   hold  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmup_stby
xmdn_pull ydn   xdn   vdd   vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as xmup_pull
xmdn_idle ydn   div_i vdd   vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmup_idle
xmdn_eval ydn   div_i ydn_s vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmup_eval
xmdn_arm  ydn_s xdn   vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmup_arm
xmdn_park ydn_s hold_s vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as xmup_park
xmdn_outp dn    ydn   vdd   vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmup_outp
xmdn_outn dn    ydn   vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmup_outn

* coincidence gate
xmand_pa both_b up  vdd    vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; into the reset driver, inv_delay 1x row
xmand_pb both_b dn  vdd    vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmand_pa
* up, which leads in lock, takes the lower device, so both_s sits at vss before dn arrives. With up on the
* upper device both_s charged toward vdd less a threshold for as long as up had been high, and the reset
* pulse grew from 490 to 575 ps across the spread at slow.
xmand_na both_b dn  both_s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1x stack, a 3x stack left both_s at -0.28 V
xmand_nb both_s up  vss    vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmand_na

* reset driver
* No extra delay stages are used. The loop from the later flop through this gate and back through
* the flop reset, with the plates on both_b and rst, holds both outputs high for about 0.6 ns at slow.
xmrs_p rst both_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four reset gates and wire, inv_delay 2x row
xmrs_n rst both_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pmos for a mid-rail trip point

* plates on the floating nodes
* xup, xdn, the precharge stack nodes and both_s float between edges, and the gates beside them kick
* them 0.1 V past a rail at fast. The plates hold each kick under about 40 mV. Plates alone on xup
* and xdn would have slowed the reset by half, so those two also carry the dummies above.
xcup   xup    vss cap_cmim w=2.2u l=2.2u                  ; 7 fF, table unit
xcdn   xdn    vss cap_cmim w=2.2u l=2.2u                  ; as xcup
xcph   xp_h   vss cap_cmim w=3.6u l=3.6u                  ; 20 fF, table unit
xcnh   xn_h   vss cap_cmim w=3.6u l=3.6u                  ; as xcph
xcboth both_s vss cap_cmim w=7u l=7u                      ; 74 fF, table unit
* At 0.5 um the park devices kicked the evaluate stack nodes to -0.08 V as hold fell, with the arm devices
* still off. A 7 fF plate there lengthened the reset, because the node charges with yup at every reset.
xcus   yup_s  vss cap_cmim w=1.4u l=1.4u                  ; 3 fF, table unit
xcds   ydn_s  vss cap_cmim w=1.4u l=1.4u                  ; as xcus
* The both_b plate goes to vdd. To vss it stopped the operating point of the loop bench's divider
* noise run at slow, on the bias's bandgap, with every size tried from 6 to 14 fF.
xcbb   vdd    both_b cap_cmim w=2.8u l=2.8u               ; 12 fF, dn's edge kicked both_b 67 mV over vdd through xmand_na at fast with both_s at vss; at 8 fF both_b rang from step to step at 40 ps steps
* The plates on rst and both_b also set the reset pulse. The shortest up pulse of the spread must outlast
* the pump's switch-gate edges, and with 20 fF on rst it was 0.68 ns at slow, which bent the charge curve
* there. The reset must also end before the reference falls, 1.6 ns after its rise, at the latest phase
* of the spread. With 20 fF on both_b as well it reached 0.77 ns at slow, and the curve fell away there.
xcrst  rst    vss cap_cmim w=6.1u l=6.1u                  ; 56 fF with 12 fF on both_b, table unit; 20 fF let the 4/2 um driver overshoot rst by 75 mV at fast
xcupo  up     vss cap_cmim w=2.6u l=2.6u                  ; 10 fF, the output overshot the pump's input gates by 65 mV
xcdno  dn     vss cap_cmim w=2.6u l=2.6u                  ; as xcupo

* wire loads
cw1  xup    vss 1f
cw2  yup    vss 1f
cw3  xdn    vss 1f
cw4  ydn    vss 1f
cw5  xp_s   vss 0.5f
cw6  yup_s  vss 0.5f
cw7  xn_s   vss 0.5f
cw8  ydn_s  vss 0.5f
cw9  up     vss 3f
cw10 dn     vss 3f
cw11 both_b vss 1f
cw12 both_s vss 0.5f
cw13 rst    vss 3f
cw14 xp_h   vss 0.5f
cw15 xn_h   vss 0.5f
cw16 ref_i  vss 1f
cw17 div_i  vss 1f
cw18 hold_s vss 0.5f

.ends pfd
