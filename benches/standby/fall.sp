* shunt every node and junction
* Without both the operating point fails with the divider parked, with VBIC self-heating nodes at NaN. At
* fast the running synth's initial solution still failed with 10 Gohm shunts (gmin and source stepping),
* and converges with 1 Gohm, which on a 1 fF keeper node is a time constant of 1 us, far past the 80 ns run.
.option rshunt=1e9 gmin=1e-11

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* reference, differential from a 50 ohm source, first rising edge at 0.2 ns
vrefp ref_src_p 0 pulse({1.25 - 0.5} {1.25 + 0.5} 0.2n 100p 100p 1.5n 3.2n)
vrefn ref_src_n 0 pulse({1.25 + 0.5} {1.25 - 0.5} 0.2n 100p 100p 1.5n 3.2n)
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* standby entry from kit cells
* The synth runs from the start: the divider starts from its parked state with div_rst low and the oscillator
* is kicked. At t_hold the pump is held and its offset switched off, which holds the PFD too, div_rst is
* asserted at t_rst and rf_en falls at t_off.
ven en 0 {vdd}
vhold_src hold_src 0 pwl(0 0 {t_hold} 0 {t_hold + 50p} {vdd})
voffset_src offset_src 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 50p} 0)
vrst_src rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 50p} {vdd})
von on_src 0 pwl(0 {vdd} {t_off} {vdd} {t_off + 50p} 0)
xbuf_hold hold hold_src vdd 0 sg13g2_buf_1
xbuf_offset offset_en offset_src vdd 0 sg13g2_buf_1
xbuf_rst div_rst rst_src vdd 0 sg13g2_buf_8
xbuf_on rf_en on_src vdd 0 sg13g2_buf_4
vs0 s0_src 0 {s0 * vdd}
vs1 s1_src 0 {s1 * vdd}
vs2 s2_src 0 {s2 * vdd}
xbuf_p0 p0 s0_src vdd 0 sg13g2_buf_1
xbuf_p1 p1 s1_src vdd 0 sg13g2_buf_1
xbuf_p2 p2 s2_src vdd 0 sg13g2_buf_1
cw_rf_en rf_en 0 20f
cw_div_rst div_rst 0 15f
cw_hold hold 0 10f
cw_offset offset_en 0 10f
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f

* the band and trim codes kept through standby
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 0
vpreset0 preset0 0 0
vpreset1 preset1 0 0

* every block as wired in synth
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xr_iref vcc iref 0 rppd w=1u l=77u
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xlogic_clock ref_clk logic_clk vdd 0 logic_clock
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc 0 vco
xcoil osc_p osc_n vcc coil
ikick osc_p 0 pulse(0 {kick} {t_kick} 5p 5p 10p)
xoutbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc 0 outbuf
xr_out out_p out_n 0 rppd w=5u l=1.7u
xc_out_p out_p 0 cap_cmim w=11.5u l=11.5u
xc_out_n out_n 0 cap_cmim w=11.5u l=11.5u
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc 0 div2
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn div_clk strobe vcc vdd 0 mmd
xpfd ref_pfd div_clk hold up dn vdd 0 pfd
xpump up dn code0 code1 code2 code3 code4 code5 offset_en hold preset0 preset1
+ iref vlo vmid vhi vctrl vcc vdd 0 pump
xlpf vctrl vtune 0 lpf
cw_ref ref_pfd 0 10f
cw_ref_clk ref_clk 0 10f
cw_d2p d2_p 0 8f
cw_d2n d2_n 0 8f
cw_div div_clk 0 10f
cw_strobe strobe 0 10f
cw_up up 0 15f
cw_dn dn 0 15f
