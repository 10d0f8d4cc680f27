* mmd_cell
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt mmd_cell clk modin p first_clear_b mod_clear_b slave_set swallow_clear_b modout out vdd vss

* local clock inverse
xmck_p clock_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; eight switch gates, about 20 fF with sharp edges, inv_delay 2x
xmck_n clock_b clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up, inv_delay 2x

* prescaler master, open while clk is high: first = not slave and not swallow
xm1_pa first_s slave_b   vdd     vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; rises within a 195 ps phase of fo1 at slow, inv_delay 2x
xm1_pb first_s swallow_b vdd     vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; light on swallow_b, whose latch has the latest input, inv_delay 1x
xm1_ps first_b clock_b   first_s vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shared by the pair, so wider
xm1_ns first_b clk       first_m vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; stack of three for a 195 ps phase at slow, inv_delay 2x
xm1_na first_m slave_b   first_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm1_nb first_n swallow_b vss     vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as xm1_pb
xm1_op first first_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; slave input of 6 um and keeper, inv_delay 1x
xm1_on first first_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the pull-up, inv_delay 1x
xm1_kp first_k first   vdd     vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper only holds the node, minimum
xm1_kq first_b clk     first_k vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm1_kn first_b clock_b first_l vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm1_ko first_l first   vss     vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum

* prescaler slave, open while clk is low: slave follows first
xm2_pi slave_s first   vdd     vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; two-stack, rises within a 212 ps phase at slow, inv_delay 2x
xm2_ps slave_b clk     slave_s vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xm2_pi
xm2_ns slave_b clock_b slave_m vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up stack
xm2_ni slave_m first   vss     vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm2_ns
xm2_op slave slave_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; two gates, the end-of-cycle master and keeper, inv_delay 1x
xm2_on slave slave_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the pull-up, inv_delay 1x
xm2_kp slave_k slave   vdd     vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm2_kq slave_b clock_b slave_k vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm2_kn slave_b clk     slave_l vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm2_ko slave_l slave   vss     vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum

* end-of-cycle master, open while clk is high: modout = modin and slave
xm3_pa mod_s modin   vdd   vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parallel pair for a 195 ps phase at slow, inv_delay 1x
xm3_pb mod_s slave   vdd   vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm3_pa
xm3_ps mod_b clock_b mod_s vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; shared by the pair, so wider
xm3_ns mod_b clk     mod_m vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm3_na mod_m modin   mod_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm3_nb mod_n slave   vss   vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm3_op modout mod_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; level converter or cell and route, 20 fF at 32 ps, inv_delay 1x
xm3_on modout mod_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; half the pull-up, inv_delay 1x
xm3_kp mod_k modout  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm3_kq mod_b clk     mod_k vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm3_kn mod_b clock_b mod_l vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm3_ko mod_l modout  vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum

* local copy of modout
* The swallow latch takes its own light copy of modout, because modout also drives the level converter
* and the retimer and fell too late at slow for the latch to finish within the phase.
xm3_lp mod_local mod_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; swallow latch inputs, about 8 fF, inv_delay 1x
xm3_ln mod_local mod_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two thirds of the pull-up, so it falls first

* end-of-cycle slave, open while clk is low: swallow = modout and p
xm4_pa swallow_s mod_local vdd       vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; rises within the rest of a 212 ps phase after mod_local, inv_delay 2x
xm4_pb swallow_s p         vdd       vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; p is static in the cycle, inv_delay 1x
xm4_ps swallow_b clk       swallow_s vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; shared by the pair, so wider
xm4_ns swallow_b clock_b   swallow_m vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm4_na swallow_m mod_local swallow_n vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm4_nb swallow_n p         vss       vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xm1_ns
xm4_op swallow swallow_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feeds only the keeper, minimum
xm4_on swallow swallow_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; feeds only the keeper, minimum
xm4_kp swallow_k swallow   vdd       vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm4_kq swallow_b clock_b   swallow_k vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm4_kn swallow_b clk       swallow_l vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xm4_ko swallow_l swallow   vss       vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum

* divided clock, inverted
* The next cell runs on the inverse, so its modulus control moves only while this slave is low, when the
* end-of-cycle master here ignores it. The driver taps the storage node, so the slave carries no clock load.
xmd_p out_pre slave_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light on the storage node, inv_delay 0.5x
xmd_n out_pre slave_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up, inv_delay 0.5x
xmo_p out out_pre vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; next clock input, 25 fF at 35 ps, inv_delay 2x
xmo_n out out_pre vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up, inv_delay 2x

* park on div_rst
* The divider parks with every cell's clock held, and each cell forces the latches that hold in that phase:
* the second cell clears its masters with its clock low, the third sets its prescaler slave and clears its
* end-of-cycle slave with its clock high. The latches that are open follow. Each pull beats the minimum
* keeper's two-stack, and the ports of the pulls a cell does not use are tied off.
xmr_first   first_b   first_clear_b   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; against the keeper's nmos two-stack
xmr_mod     mod_b     mod_clear_b     vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmr_first
xmr_slave   slave_b   slave_set       vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; against the keeper's pmos two-stack
xmr_swallow swallow_b swallow_clear_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmr_first

* wire loads
cw1  clock_b   vss 3f
cw2  first_b   vss 1.5f
cw3  first     vss 1.5f
cw4  first_s   vss 0.5f
cw5  first_m   vss 0.5f
cw6  first_n   vss 0.5f
cw7  first_k   vss 0.3f
cw8  first_l   vss 0.3f
cw9  slave_b   vss 1.5f
cw10 slave     vss 2f
cw11 slave_s   vss 0.5f
cw12 slave_m   vss 0.5f
cw13 slave_k   vss 0.3f
cw14 slave_l   vss 0.3f
cw15 mod_b     vss 1.5f
cw16 mod_s     vss 0.5f
cw17 mod_m     vss 0.5f
cw18 mod_n     vss 0.5f
cw19 mod_k     vss 0.3f
cw20 mod_l     vss 0.3f
cw21 modout    vss 2f
cw38 mod_local vss 1f
cw22 swallow_b vss 1.5f
cw23 swallow   vss 1f
cw24 swallow_s vss 0.5f
cw25 swallow_m vss 0.5f
cw26 swallow_n vss 0.5f
cw27 swallow_k vss 0.3f
cw28 swallow_l vss 0.3f
cw29 out_pre   vss 1f
cw30 out       vss 3f
cw31 clk       vss 2f
cw32 modin     vss 1f
cw33 p         vss 1f
cw34 first_clear_b   vss 1f
cw35 mod_clear_b     vss 1f
cw36 slave_set       vss 1f
cw37 swallow_clear_b vss 1f

.ends mmd_cell
