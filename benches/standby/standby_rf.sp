* shunt every node and junction
* Without both the operating point fails, with VBIC self-heating nodes at NaN in the first Newton steps.
.option rshunt=1e10 gmin=1e-11

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* standby: bias on, div_rst high, rf_en low, the codes kept
ven en 0 {vdd}
vrf_en rf_en 0 0
vdiv_rst div_rst 0 {vdd}
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
vp0 p0 0 {s0 * vdd}
vp1 p1 0 {s1 * vdd}
vp2 p2 0 {s2 * vdd}

* the control voltage the filter holds through standby, at one end of the window
vtune_hold tune_src 0 {vtune}
rtune_hold tune_src vtune 1k

* bias and the RF group as wired in synth
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xr_iref vcc iref 0 rppd w=1u l=77u
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc 0 vco
xcoil osc_p osc_n vcc coil
xoutbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc 0 outbuf
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc 0 div2
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn div_clk strobe vcc vdd 0 mmd

* output into 100 ohm differential, 0.2 pF a side
rout out_p out_n 100
cout_p out_p 0 0.2p
cout_n out_n 0 0.2p
