* synth

.subckt synth ref_p ref_n en rf_en div_rst hold band0 band1 band2 code0 code1 code2 code3 code4 code5
+ offset_en preset0 preset1 p0 p1 p2 div_clk strobe ref_clk out_p out_n vtune vcc vdd vss

* bias and reference
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc vss bias
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd vss refrx

* oscillator, coil and output
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc vss vco
xcoil osc_p osc_n vcc coil
xoutbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc vss outbuf

* dividers
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc vss div2
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn div_clk strobe vcc vdd vss mmd

* phase detector, pump and filter
xpfd ref_pfd div_clk hold up dn vdd vss pfd
xpump up dn code0 code1 code2 code3 code4 code5 offset_en hold preset0 preset1
+ iref vlo vmid vhi vctrl vcc vdd vss pump
xlpf vctrl vtune vss lpf

* wire loads between blocks
cw_vbn vbn vss 10f
cw_vbn_rf vbn_rf vss 30f
cw_vbg vbg vss 5f
cw_iref iref vss 10f
cw_taps_lo vlo vss 10f
cw_taps_mid vmid vss 10f
cw_taps_hi vhi vss 10f
cw_vvar0 vvar0 vss 5f
cw_vvar1 vvar1 vss 5f
cw_vvar2 vvar2 vss 5f
cw_vvar3 vvar3 vss 5f
cw_ref ref_pfd vss 10f
cw_ref_clk ref_clk vss 10f
cw_d2p d2_p vss 8f
cw_d2n d2_n vss 8f
cw_div div_clk vss 10f
cw_strobe strobe vss 10f
cw_rf_en rf_en vss 20f
cw_div_rst div_rst vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
cw_vctrl vctrl vss 15f

.ends synth
