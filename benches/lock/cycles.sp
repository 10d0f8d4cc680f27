* shunt every node and junction
* Without both the whole deck's operating point fails, with VBIC self-heating nodes at NaN in the first Newton
* steps: the node shunt alone fails at fast, and a junction gmin of 1e-10 fails at typical. 10 Gohm a node
* draws 0.24 nA from the filter, far under the hold leakage budget.
.option rshunt=1e10 gmin=1e-11

* KLU takes about an eighth off each step of this deck
.option klu

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* controls: held while the oscillator starts, then released just before a reference edge
ven en 0 {vdd}
* The RF group wakes just after the operating point, as from standby. With it on, the balanced clocks of
* div2 and the divider leave their toggle loops without a stable state, and the whole deck's operating point
* converged only by chance. div_rst is released once vbn_rf has settled, 7 ns after rf_en at typical.
vrf_en rf_en 0 pwl(0 0 100p 0 150p {vdd})
vdiv_rst div_rst 0 pwl(0 {vdd} 8n {vdd} 8.05n 0)
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
vpreset1 preset1 0 0
vpreset0 preset0 0 0
voffset offset_en 0 {vdd}
vband0 band0 0 {vdd * band0}
vband1 band1 0 {vdd * band1}
vband2 band2 0 {vdd * band2}
vcode0 code0 0 {vdd * code0}
vcode1 code1 0 {vdd * code1}
vcode2 code2 0 {vdd * code2}
vcode3 code3 0 {vdd * code3}
vcode4 code4 0 {vdd * code4}
vcode5 code5 0 {vdd * code5}

* reference, differential from a 50 ohm source, at its mean until the first edge
vrefp ref_src_p ref_start_p pulse({1.25 - 0.5} {1.25 + 0.5} {ref_delay} 100p 100p 1.5n 3.2n)
vrefp_start ref_start_p 0 pwl(0 0.5 {ref_delay} 0.5 {ref_delay + 100p} 0)
vrefn ref_src_n ref_start_n pulse({1.25 + 0.5} {1.25 - 0.5} {ref_delay} 100p 100p 1.5n 3.2n)
vrefn_start ref_start_n 0 pwl(0 -0.5 {ref_delay} -0.5 {ref_delay + 100p} 0)
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* every block on transistors
xsynth ref_p ref_n en rf_en div_rst hold band0 band1 band2 code0 code1 code2 code3 code4 code5
+ offset_en preset0 preset1 p0 p1 p2 div_clk strobe ref_clk out_p out_n vtune vcc vdd 0 synth

* the logic's clock input, on the logic's supply so that the synth's power leaves it out
xlogic_clock ref_clk logic_clk vdd_logic 0 logic_clock

* output into 100 ohm differential, 0.2 pF a side
rout out_p out_n 100
cout_p out_p 0 0.2p
cout_n out_n 0 0.2p

* modulator, co-simulated, clocked by the divider's program-load strobe
vmash_reset rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1n 0 1.05n {vdd})
vmash_frac frac_en 0 {vdd}
vmash_dither dither_en 0 0
amash_in [dither_en frac_en rst_n strobe] [dither_en_d frac_en_d rst_n_d strobe_d] logic_in
amash [dither_en_d frac_en_d rst_n_d strobe_d] [p2_d p1_d p0_d] mash
amash_out [p2_d p1_d p0_d] [p2_l p1_l p0_l] logic_out

* The modulator's output cells: a kit inverter pair on each bit, on a supply of their own
vlogic vdd_logic 0 {vdd}
xip0 p0_b p0_l vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u
xin0 p0_b p0_l 0 0 sg13_lv_nmos w=0.5u l=0.13u
xop0 p0 p0_b vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u
xon0 p0 p0_b 0 0 sg13_lv_nmos w=1u l=0.13u
xip1 p1_b p1_l vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u
xin1 p1_b p1_l 0 0 sg13_lv_nmos w=0.5u l=0.13u
xop1 p1 p1_b vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u
xon1 p1 p1_b 0 0 sg13_lv_nmos w=1u l=0.13u
xip2 p2_b p2_l vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u
xin2 p2_b p2_l 0 0 sg13_lv_nmos w=0.5u l=0.13u
xop2 p2 p2_b vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u
xon2 p2 p2_b 0 0 sg13_lv_nmos w=1u l=0.13u
cwp0 p0 0 10f
cwp1 p1 0 10f
cwp2 p2 0 10f
cwstrobe strobe 0 10f
