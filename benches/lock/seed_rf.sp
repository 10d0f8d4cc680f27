* supplies and controls as the transistor run starts, RF group off
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vrf_en rf_en 0 0
vdiv_rst div_rst 0 {vdd}
vband0 band0 0 {vdd * band0}
vband1 band1 0 {vdd * band1}
vband2 band2 0 {vdd * band2}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vtune_src tune_src 0 {vt}
rtune tune_src vtune 1k

* bias, oscillator, output and dividers as in synth
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
riref vcc iref 20k
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc 0 vco
xcoil osc_p osc_n vcc coil
xoutbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc 0 outbuf
rout out_p out_n 100
cout_p out_p 0 0.2p
cout_n out_n 0 0.2p
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc 0 div2
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn div_clk strobe vcc vdd 0 mmd
cw_vbn_rf vbn_rf 0 30f
cw_d2p d2_p 0 8f
cw_d2n d2_n 0 8f
cw_div div_clk 0 10f
