* shunt every node to ground
.option rshunt=1e10

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* reference from a 50 ohm source
* The source resistors are noiseless, because the reference's own noise is not the receiver's.
vrefp ref_src_p 0 dc 1.25 ac 1 pulse({1.25 - 0.5} {1.25 + 0.5} 1n 100p 100p 1.5n 3.2n)
vrefn ref_src_n 0 dc 1.25 pulse({1.25 + 0.5} {1.25 - 0.5} 1n 100p 100p 1.5n 3.2n)
rrefp ref_src_p ref_p 50 noisy=0
rrefn ref_src_n ref_n 50 noisy=0

* bias and receiver as in synth, loaded by the PFD
xbias en en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
riref vcc iref 20k noisy=0
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xlogic_clock ref_clk logic_clk vdd 0 logic_clock
xpfd ref_pfd 0 vdd up dn vdd 0 pfd
cw_vbn vbn 0 10f
cw_ref ref_pfd 0 10f
cw_ref_clk ref_clk 0 10f
