* supplies and enable
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* reference pins at the source's mean
vrefp ref_src_p 0 1.25
vrefn ref_src_n 0 1.25
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* bias and receiver, iref into a copy of the pump's input diode
xbias en en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
* The logic's clock input is left off ref_clk, as in every DC deck of the receiver, because at a DC point
* its gates are only a capacitance and with it two of the standby bench's operating points failed.
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xseed_iref iref iref vcc vcc sg13_hv_pmos w=24u l=0.6u m=4
cw_vbn vbn 0 40f
cw_ref ref_pfd 0 10f
