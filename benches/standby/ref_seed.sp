* shunt every node and junction
.option rshunt=1e10 gmin=1e-11

* supplies
vvcc vcc 0 {vcc}
vvdd vdd 0 {vdd}

* the reference path and the logic stand-in of the wake deck at its start, with the divider parked
vrefp ref_src_p 0 {1.25 - 0.5}
vrefn ref_src_n 0 {1.25 + 0.5}
rrefp ref_src_p ref_p 50
rrefn ref_src_n ref_n 50
ven en 0 {vdd}
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xr_iref vcc iref 0 rppd w=1u l=77u
xrefrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd 0 refrx
xlogic_clock ref_clk logic_clk vdd 0 logic_clock
vlogic_rst logic_rst_n 0 0
von on_src 0 {on0}
vreq req 0 0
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
vdiv div_clk 0 0
xpfd ref_pfd div_clk hold up dn vdd 0 pfd
