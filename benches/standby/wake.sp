* shunt every node and junction
* Without both the operating point fails with the divider parked, with VBIC self-heating nodes at NaN.
.option rshunt=1e10 gmin=1e-11

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* reference, differential from a 50 ohm source, first rising edge at 0.2 ns
vrefp ref_src_p 0 pulse({1.25 - 0.5} {1.25 + 0.5} 0.2n 100p 100p 1.5n 3.2n)
vrefn ref_src_n 0 pulse({1.25 + 0.5} {1.25 - 0.5} 0.2n 100p 100p 1.5n 3.2n)
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50

* bias and reference receiver, always on
ven en 0 {vdd}
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xr_iref vcc iref 0 rppd w=1u l=77u
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xlogic_clock ref_clk logic_clk vdd 0 logic_clock
cw_ref ref_pfd 0 10f
cw_ref_clk ref_clk 0 10f

* logic stand-in from kit cells
* The stand-in is clocked from ref_clk through the logic's clock input, so its edges follow the receiver's
* edges at the PFD (R0 and R1 on ref_pfd) by the clock buffer and the tree's root.
* rf_en rises at t_on, or is high from the start when on0 is vdd. A request set at t_req is taken on the
* next rising clock edge, that of R0, which releases div_rst, or with edge at 1 on the falling edge after R0.
* hold is released on the falling edge after div_rst, so the PFD is armed before the rising edge that pairs.
* The start count sits on p0..p2 from the start.
* The release flop is selected by two tristate drivers on div_rst, because they add about 50 ps at slow to
* the rising path, where an xor2 in the flop's clock or a mux2 after the flops adds about 150 ps. The kit
* has no clock mux.
vlogic_rst logic_rst_n 0 pwl(0 0 0.1n 0 0.15n {vdd})
von on_src 0 pwl(0 {on0} {t_on} {on0} {t_on + 50p} {vdd})
vreq req 0 pwl(0 0 {t_req} 0 {t_req + 50p} {vdd})
xbuf_on rf_en on_src vdd 0 sg13g2_buf_4
xlogic_b logic_clk_b logic_clk vdd 0 sg13g2_inv_1
xflop_rst released released_n logic_clk req logic_rst_n vdd 0 sg13g2_dfrbp_1
xflop_fall released_fall released_fall_n logic_clk_b released logic_rst_n vdd 0 sg13g2_dfrbp_1
vedge start_edge 0 {edge * vdd}
xedge_n start_edge_n start_edge vdd 0 sg13g2_inv_1
xdrive_rise div_rst released_n start_edge vdd 0 sg13g2_ebufn_8
xdrive_fall div_rst released_fall_n start_edge_n vdd 0 sg13g2_ebufn_8
xdiv_released div_released div_rst vdd 0 sg13g2_inv_1
xflop_hold armed armed_n logic_clk_b div_released logic_rst_n vdd 0 sg13g2_dfrbp_1
xbuf_hold hold armed_n vdd 0 sg13g2_buf_1
vs0 s0_src 0 {s0 * vdd}
vs1 s1_src 0 {s1 * vdd}
vs2 s2_src 0 {s2 * vdd}
xbuf_p0 p0 s0_src vdd 0 sg13g2_buf_1
xbuf_p1 p1 s1_src vdd 0 sg13g2_buf_1
xbuf_p2 p2 s2_src vdd 0 sg13g2_buf_1
cw_rf_en rf_en 0 20f
cw_div_rst div_rst 0 15f
cw_hold hold 0 10f
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f

* oscillator in band 3 at vmid, the filter's output resistance to the tap
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 0
xr_tune vmid vtune 0 rppd w=0.5u l=19u
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc 0 vco
xcoil osc_p osc_n vcc coil
* A charge into one tank node starts the oscillator: 0.1 fC, about 0.1 mV, stands in for the noise that
* starts it at wake, and a large kick starts it at once when the wake is not timed.
ikick osc_p 0 pulse(0 {kick} {t_kick} 5p 5p 10p)
xoutbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc 0 outbuf
xr_out out_p out_n 0 rppd w=5u l=1.7u
xc_out_p out_p 0 cap_cmim w=11.5u l=11.5u
xc_out_n out_n 0 cap_cmim w=11.5u l=11.5u

* dividers and the phase detector
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc 0 div2
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn div_clk strobe vcc vdd 0 mmd
xpfd ref_pfd div_clk hold up dn vdd 0 pfd
cw_d2p d2_p 0 8f
cw_d2n d2_n 0 8f
cw_div div_clk 0 10f
cw_strobe strobe 0 10f
cw_up up 0 15f
cw_dn dn 0 15f
