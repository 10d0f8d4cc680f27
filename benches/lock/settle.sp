* shunt every node to ground
* Without it the operating point fails at fast and the run stops at slow with too small a time step in the
* reference receiver. 10 Gohm a node draws 0.24 nA from the filter, far under the hold leakage budget.
.option rshunt=1e10

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* controls: held with vctrl preset to vmid, then released
ven en 0 {vdd}
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
vpreset1 preset1 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
vpreset0 preset0 0 0
voffset offset_en 0 {vdd * offset}
vcode0 code0 0 {vdd * code0}
vcode1 code1 0 {vdd * code1}
vcode2 code2 0 {vdd * code2}
vcode3 code3 0 {vdd * code3}
vcode4 code4 0 {vdd * code4}
vcode5 code5 0 {vdd * code5}

* reference, differential from a 50 ohm source
* The source sits at its mean until its first edge, so the receiver's coupling capacitors start charged as
* they are with the reference running, as it does long before the loop starts.
vrefp ref_src_p ref_start_p pulse({1.25 - 0.5} {1.25 + 0.5} {ref_delay} 100p 100p 1.5n 3.2n)
vrefp_start ref_start_p 0 pwl(0 0.5 {ref_delay} 0.5 {ref_delay + 100p} 0)
vrefn ref_src_n ref_start_n pulse({1.25 + 0.5} {1.25 - 0.5} {ref_delay} 100p 100p 1.5n 3.2n)
vrefn_start ref_start_n 0 pwl(0 -0.5 {ref_delay} -0.5 {ref_delay + 100p} 0)
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* blocks on transistors
xbias en en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xlogic_clock ref_clk logic_clk vdd 0 logic_clock
xpfd ref_pfd div_clk hold up dn vdd 0 pfd
xpump up dn code0 code1 code2 code3 code4 code5 offset_en hold preset0 preset1
+ iref vlo vmid vhi vctrl vcc vdd 0 pump
xlpf vctrl vtune 0 lpf

* wire loads as in synth
cw_vbn vbn 0 40f
cw_iref iref 0 10f
cw_ref ref_pfd 0 10f
cw_ref_clk ref_clk 0 10f
cw_div div_clk 0 10f
cw_up up 0 5f
cw_dn dn 0 5f
cw_vctrl vctrl 0 15f
