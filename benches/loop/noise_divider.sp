* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* first cell's output, CML levels from its 1 kohm loads, at the first cell's rate at 8.2 GHz
* The source resistors are noiseless, because the CML cells upstream are not part of this estimate. The
* operating point starts with fo1 low, so the latches on it have one state; the balanced step of the noise
* run sets both sides to the crossing level.
vfo1p fo1_src_p 0 pulse({vcc - 0.3} {vcc} 0.2n 30p 30p 0.22n 0.5n) ac 1
vfo1n fo1_src_n 0 pulse({vcc} {vcc - 0.3} 0.2n 30p 30p 0.22n 0.5n)
rfo1p fo1_src_p fo1_p 1k noisy=0
rfo1n fo1_src_n fo1_n 1k noisy=0
cw_fo1p fo1_p 0 5f
cw_fo1n fo1_n 0 5f

* converter, CMOS cells and retimer as in mmd, at modulus 8, with the PFD on div_out
* In mmd the cells and the retimer run from their regulator's vdm, about 1.09 V at typical. Here they run from
* vdd, because with the regulator in this deck the operating points of its bias-point decks failed at typical
* and slow with every fallback option, so this estimate leaves out the regulator's noise and runs the cells
* about 0.1 V above their rail.
xbias en en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
riref vcc iref 20k noisy=0
xdown fo1_p fo1_n vbn_rf en fo1 vcc vdd 0 cml2cmos
xcell2 fo1 mod3 q1 vdd vdd 0 vdd mod2 fo2 vdd 0 mmd_cell
xcell3 fo2 vdd q2 vdd vdd 0 vdd mod3 fo3 vdd 0 mmd_cell
xretimer fo3 fo1 fo2 mod2 0 0 0 0 vdd div_out strobe q0 q1 q2 vdd vdd 0 retimer
xpfd 0 div_out vdd up dn vdd 0 pfd
cw_vbn_rf vbn_rf 0 30f
cw_fo1 fo1 0 10f
cw_mod2 mod2 0 5f
cw_mod3 mod3 0 3f
cw_fo2 fo2 0 5f
cw_fo3 fo3 0 3f
cw_div div_out 0 13f
