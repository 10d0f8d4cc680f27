* shunt every node and junction
* Without both the operating point fails, with VBIC self-heating nodes at NaN in the first Newton steps.
.option rshunt=1e10 gmin=1e-11

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* standby: bias and reference receiver on, PFD and pump held, offset off, the codes kept
ven en 0 {vdd}
vrf_en rf_en 0 0
vhold hold 0 {vdd}
voffset offset_en 0 0
vpreset0 preset0 0 0
vpreset1 preset1 0 0
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 0
* The parked divider holds div_clk low.
vdiv div_clk 0 0

* reference held at one level, differential from 50 ohm
vrefp ref_src_p 0 {1.25 + 0.5}
vrefn ref_src_n 0 {1.25 - 0.5}
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* the control voltage the filter holds through standby, at one end of the window
vtune_hold tune_src 0 {vtune}
rtune_hold tune_src vtune 1k

* bias, reference receiver, phase detector, pump and filter as wired in synth
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
* The logic's clock input is left off ref_clk here, because at a DC point its gates are only a capacitance.
* With it the plain operating point failed at typical and went through every fallback.
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xpfd ref_pfd div_clk hold up dn vdd 0 pfd
xpump up dn code0 code1 code2 code3 code4 code5 offset_en hold preset0 preset1
+ iref vlo vmid vhi vctrl vcc vdd 0 pump
xlpf vctrl vtune 0 lpf
