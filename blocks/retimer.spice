* retimer
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt retimer d clk clk2 mod p0 p1 p2 rst rst_b q strobe q0 q1 q2 vdo vdd vss

* local clock inverse
xmck_p clock_b clk vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twelve switch gates, about 14 fF, fast so the flop's phases barely overlap, inv_delay 2x
xmck_n clock_b clk vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up, inv_delay 2x
xmd_p d_b d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmd_n d_b d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xmk_p clock2_b clk2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two switch gates, inv_delay 0.5x
xmk_n clock2_b clk2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up

* hold back the first output edge after rst
* The divider parks with its last cell's output already low, so the edge it would give at once is held
* back until mod has been seen and d has been high again. The first edge out then ends a whole cycle of the
* start count. seen is a static latch, armed follows it while d is high.
xmt_pa t_s    rst    vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum two-stack, a static set-reset latch
xmt_pb seen   seen_b t_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmt_pa
xmt_na seen   rst    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmt_nb seen   seen_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmt_pc t_u    a_q    vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmt_pa
xmt_pd seen_b seen   t_u vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmt_pa
xmt_nc seen_b a_q    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmt_nd seen_b seen   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xma2_pi h_s     seen  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xma2_ps armed_b d_b   h_s vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked by d, 0.4 um so its channel charge kicks armed_b less, timing is loose
xma2_ns armed_b d     h_m vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; as xma2_ps, since at 0.2 um the slow corner on vdm did not pull its node down within a phase
xma2_ni h_m     seen  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xma2_ns
xma2_r  armed_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears armed while rst is high
xma2_op armed   armed_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two gates, inv_delay 0.5x
xma2_on armed   armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up

* align d to clk2
* d falls while clk2 is low and holds while it is high, so a latch open while clk2 is high gives an edge a
* fixed delay after a rising edge of clk2. That edge reaches the output flop a whole clk cycle before the
* falling edge of clk that takes it, whatever the delay of the cells, where d itself could land on either
* side of that edge. armed gates the latch, so the gate adds nothing to the path from d.
xml_pi align_s  d_b      vdd     vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xml_pa align_s  armed    vdd     vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xml_pi
xml_ps align_b  clock2_b align_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xml_pi
xml_ns align_b  clk2     align_m vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; stack of three, three quarters of the pull-up
xml_ni align_m  d_b      align_n vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as xml_ns
xml_na align_n  armed    vss     vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as xml_ns
xml_r  align_b  rst_b    vdd     vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; parks the latch low
xml_op align    align_b  vdd     vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; output flop input, inv_delay 0.5x
xml_on align    align_b  vss     vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; half the pull-up

* output flop on the falling edge of clk
* Its last inverter runs from vdo, which mmd ties to vdd, so div_clk reaches the PFD at the level and with
* the edges it had before the cells moved to vdm: with the output on vdm, 1.09 V at typical, the lock bench's
* ten cycles moved vtune by 184 mV against 159 mV with it on vdd, for 115 and 118 mV in the model. An inverter
* on vdo driven straight from slave_b kicked that latch node 87 mV under ground at fast (1.347 V across its
* pmos), so a driven inverter on vdm stands between them. The vdo inverter's pmos sees its gate at vdm, 0.1 to
* 0.2 V under its source, when off.
xmm_pi master_s align   vdd      vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; two-stack sized for 125 C, inv_delay 0.5x
xmm_ps master_b clock_b master_s vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as xmm_pi
xmm_ns master_b clk     master_m vss sg13_lv_nmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; half the pull-up stack
xmm_ni master_m align   vss      vss sg13_lv_nmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; as xmm_ns
xmm_op master master_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; slave input and keeper, inv_delay 0.5x
xmm_on master master_b vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as xmm_op
xmm_kp master_k master  vdd      vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xmm_kq master_b clk     master_k vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xmm_kn master_b clock_b master_l vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xmm_ko master_l master  vss      vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xmm_r  master_b rst_b   vdd      vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; parks the master and q low
xms_pi slave_s master  vdd     vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as the master
xms_ps slave_b clk     slave_s vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; as the master
xms_ns slave_b clock_b slave_m vss sg13_lv_nmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; half the pull-up stack
xms_ni slave_m master  vss     vss sg13_lv_nmos w=1.25u l=0.13u as=0.425p ad=0.425p ps=3.18u pd=3.18u ; as xms_ns
xms_op q_int slave_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the keeper and the output buffer, inv_delay 2x
xms_on q_int slave_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xms_op
xmb1_p q_b q_int vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the vdo inverter, so its Miller kick lands on a driven node, inv_delay 1x
xmb1_n q_b q_int vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up
xmb2_p q q_b vdo vdo sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PFD input and route on vdo, 20 fF at 31 ps, inv_delay 2x
xmb2_n q q_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up
xms_kp slave_k q_int   vdd     vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xms_kq slave_b clock_b slave_k vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xms_kn slave_b clk     slave_l vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum
xms_ko slave_l q_int   vss     vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, minimum


* strobe from mod, two flops on the rising edge of clk
* mod changes just after a rising edge of clk, so it is taken a whole clk cycle later. The strobe rises at
* the first rising edge of clk after mod has fallen, which is after the last cell has taken p0. The flops run
* on clock_b and its inverse, so clk carries no more load. Their nodes are dynamic, and the clocked devices
* are small because their channel charge at a closing edge lifted a held-high node past vdd (0.24 V at fast
* with 1 um pull-ups).
xmcd_p clock_d clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; four switch gates, inv_delay 0.5x
xmcd_n clock_d clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xma_pi a_ms mod vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; light on mod, which also feeds the level converter
xma_ps a_mb clock_d a_ms vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um so its channel charge kicks the dynamic node less, a whole clk cycle of timing
xma_ns a_mb clock_b a_mm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, as the clocked pull-up, since at 0.2 um the slow corner on vdm held b_mb at 0.53 V and gave no strobe
xma_ni a_mm mod vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; light on mod, which also feeds the level converter
xma_op a_m a_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xma_on a_m a_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xsa_pi a_ss a_m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsa_ps a_sb clock_b a_ss vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um so its channel charge kicks the dynamic node less, a whole clk cycle of timing
xsa_ns a_sb clock_d a_sm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, as the clocked pull-up, since at 0.2 um the slow corner on vdm held b_mb at 0.53 V and gave no strobe
xsa_ni a_sm a_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsa_r a_sb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the flop while rst is high
xsa_op a_q a_sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xsa_on a_q a_sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xmb_pi b_ms a_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xmb_ps b_mb clock_d b_ms vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um so its channel charge kicks the dynamic node less, a whole clk cycle of timing
xmb_ns b_mb clock_b b_mm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, as the clocked pull-up, since at 0.2 um the slow corner on vdm held b_mb at 0.53 V and gave no strobe
xmb_ni b_mm a_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xmb_op b_m b_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmb_on b_m b_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xsb_pi b_ss b_m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsb_ps b_sb clock_b b_ss vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um so its channel charge kicks the dynamic node less, a whole clk cycle of timing
xsb_ns b_sb clock_d b_sm vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, as the clocked pull-up, since at 0.2 um the slow corner on vdm held b_mb at 0.53 V and gave no strobe
xsb_ni b_sm b_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsb_r b_sb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the flop while rst is high


* gate the strobe with rst
* s1 drives one inverter only, and the register's clocks are taken from a buffered copy, so a short strobe at
* slow still has sharp edges and opens the register's slave.
xmg_pa g_sa b_sb vdd  vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; three-stack NOR, eight times the pull-down
xmg_pb g_sb a_q  g_sa vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmg_pa
xmg_pc s1   rst  g_sb vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmg_pa
xmg_na s1   b_sb vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmg_nb s1   a_q  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmg_nc s1   rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmo1_p strobe_b s1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two inverters, inv_delay 1x
xmo1_n strobe_b s1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up
xmo2_p strobe strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; modulator clock and route, 20 fF, inv_delay 2x
xmo2_n strobe strobe_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up
xmo3_p sr strobe_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the register's clock gates, inv_delay 1x
xmo3_n sr strobe_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up

* register clocks, non-overlapping
* The master closes on sr and opens on the later s2, the slave opens on s2 and closes on sr, so a word
* that changes while the strobe is high never races through. rst holds the slave open.
xmd1_p s1_b sr vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, sets the non-overlap
xmd1_n s1_b sr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmd2_p s2 s1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmd1_p
xmd2_n s2 s1_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmc_pa c_s sr vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NOR of sr and s2, two-stack
xmc_pb en_m s2 c_s vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmc_pa
xmc_na en_m sr vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmc_nb en_m s2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmc1_p en_m_b en_m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmc1_n en_m_b en_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xmc_pc c_t sr  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; AOI of sr, s2 and rst, two-stack
xmc_pd c_t s2  vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmc_pc
xmc_pe en_s_b rst c_t vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xmc_pc
* s2 falls after sr, so s2 is on top. With sr on top, c_u was left at ground with both off and the fall of
* s2 pulled it below ground.
xmc_nc en_s_b s2 c_u vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, twice minimum
xmc_nd c_u sr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmc_nc
xmc_ne en_s_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
xmc2_p en_s en_s_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmc2_n en_s en_s_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up


* program register, transparent while rst is high
xmr0_pi mr0_s p0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xmr0_ps r0_mb en_m_b mr0_s vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um as in the strobe flops, the master is open for most of a cycle
xmr0_ns r0_mb en_m mr0_m vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; clocked, half the clocked pull-up
xmr0_ni mr0_m p0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xmr0i_p r0_m r0_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmr0i_n r0_m r0_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xsr0_pi sr0_s r0_m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsr0_ps r0_sb en_s_b sr0_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsr0_ns r0_sb en_s sr0_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsr0_ni sr0_m r0_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsr0o_p q0 r0_sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; level converter input and route, inv_delay 1x
xsr0o_n q0 r0_sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up
xmr1_pi mr1_s p1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xmr1_ps r1_mb en_m_b mr1_s vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um as in the strobe flops, the master is open for most of a cycle
xmr1_ns r1_mb en_m mr1_m vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; clocked, half the clocked pull-up
xmr1_ni mr1_m p1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xmr1i_p r1_m r1_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmr1i_n r1_m r1_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xsr1_pi sr1_s r1_m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsr1_ps r1_sb en_s_b sr1_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsr1_ns r1_sb en_s sr1_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsr1_ni sr1_m r1_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsr1o_p q1 r1_sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a cell's p input and route, inv_delay 1x
xsr1o_n q1 r1_sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up
xmr2_pi mr2_s p2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xmr2_ps r2_mb en_m_b mr2_s vdd sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; clocked, 0.4 um as in the strobe flops, the master is open for most of a cycle
xmr2_ns r2_mb en_m mr2_m vss sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; clocked, half the clocked pull-up
xmr2_ni mr2_m p2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xmr2i_p r2_m r2_mb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum, inv_delay 0.5x
xmr2i_n r2_m r2_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up
xsr2_pi sr2_s r2_m vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsr2_ps r2_sb en_s_b sr2_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two-stack, inv_delay 0.5x
xsr2_ns r2_sb en_s sr2_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsr2_ni sr2_m r2_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up stack
xsr2o_p q2 r2_sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a cell's p input and route, inv_delay 1x
xsr2o_n q2 r2_sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half the pull-up

* stack plates
* t_s, t_u and g_sb float between two off devices and keep what the last gate edge left there. The plates
* cut the kick they take.
xct_s  t_s  vss cap_cmim w=1.6u l=1.6u ; 3.8 fF, about four times the node
xct_u  t_u  vss cap_cmim w=1.6u l=1.6u ; as xct_s
xcg_sb g_sb vss cap_cmim w=1.6u l=1.6u ; as xct_s
xcg_sa g_sa vss cap_cmim w=1.6u l=1.6u ; as xct_s, the other node of the same stack

* wire loads
cw1 clock_b vss 2f
cw2 master_b vss 1.5f
cw3 master vss 1.5f
cw4 master_s vss 0.5f
cw5 master_m vss 0.5f
cw6 master_k vss 0.3f
cw7 master_l vss 0.3f
cw8 slave_b vss 1.5f
cw9 slave_s vss 0.5f
cw10 slave_m vss 0.5f
cw11 slave_k vss 0.3f
cw12 slave_l vss 0.3f
cw13 q vss 3f
cw13a q_int vss 1.5f
cw13b q_b vss 1f
cw14 d vss 1f
cw15 clk vss 3f
cw16 a_mb vss 1f
cw17 a_m vss 1f
cw18 a_sb vss 1.5f
cw19 a_q vss 2f
cw20 b_mb vss 1f
cw21 b_m vss 1f
cw22 b_sb vss 1.5f
cw23 mod vss 1f
cw24 s1 vss 2f
cw25 strobe_b vss 1f
cw26 strobe vss 3f
cw27 s1_b vss 0.5f
cw28 s2 vss 1f
cw29 en_m vss 2f
cw30 en_m_b vss 2f
cw31 en_s vss 2f
cw32 en_s_b vss 2f
cw33 rst vss 2f
cw34 rst_b vss 1f
cw35 p0 vss 1f
cw36 r0_mb vss 0.5f
cw37 r0_m vss 0.5f
cw38 r0_sb vss 0.5f
cw39 q0 vss 2f
cw40 p1 vss 1f
cw41 r1_mb vss 0.5f
cw42 r1_m vss 0.5f
cw43 r1_sb vss 0.5f
cw44 q1 vss 2f
cw45 p2 vss 1f
cw46 r2_mb vss 0.5f
cw47 r2_m vss 0.5f
cw48 r2_sb vss 0.5f
cw49 q2 vss 2f
cwa1 seen vss 1f
cwa2 seen_b vss 1f
cwa3 armed_b vss 1f
cwa4 armed vss 1f
cwa5 d_b vss 1f
cwa7 align_s vss 0.5f
cwa9 align_b vss 1f
cwa10 align vss 2f
cwa11 align_m vss 0.5f
cwa12 align_n vss 0.5f
cwa13 clock2_b vss 1f
cwa14 clk2 vss 1f
cwa15 sr vss 2f
cwa8 clock_d vss 1f

.ends retimer
