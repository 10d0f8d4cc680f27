* shunt every node and junction
.option rshunt=1e10 gmin=1e-11

* the RF group without the divider chain, held in reset, with the reference receiver on the same bias
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}
vrefp ref_src_p 0 {1.25 - 0.5}
vrefn ref_src_n 0 {1.25 + 0.5}
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50
* The logic's clock input is left off ref_clk here, because at a DC point its gates are only a capacitance.
* With it the operating point failed at slow through every fallback.
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
vrf_en rf_en 0 {rf_level}
vdiv_rst div_rst 0 {vdd}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vtune_hold tune_src 0 {vtune}
rtune_hold tune_src vtune 1k
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xr_iref vcc iref 0 rppd w=1u l=77u
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc 0 vco
xcoil osc_p osc_n vcc coil
xoutbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc 0 outbuf
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc 0 div2
rout out_p out_n 100
cout_p out_p 0 0.2p
cout_n out_n 0 0.2p
