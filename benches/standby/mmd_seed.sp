* shunt every node and junction
.option rshunt=1e10 gmin=1e-11

* the divider chain alone in reset, on the levels that the RF group gives it
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
vrf_en rf_en 0 {rf_level}
vdiv_rst div_rst 0 {vdd}
vp0 p0 0 {s0 * vdd}
vp1 p1 0 {s1 * vdd}
vp2 p2 0 {s2 * vdd}
vd2_p d2_p 0 {d2_p}
vd2_n d2_n 0 {d2_n}
vvbn_rf vbn_rf 0 {vbn_rf}
vvbn vbn 0 {vbn}
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn div_clk strobe vcc vdd 0 mmd
* The divider's regulator starts near its running level, because at slow the tail-bias ramp of the parked
* divider failed from zero at every fallback option with the retimer's output buffer in place.
.nodeset v(xmmd.vdm)=1.12 v(xmmd.xreg.vb)=1.82 v(xmmd.xreg.col)=1.66
