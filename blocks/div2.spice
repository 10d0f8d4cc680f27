* div2

.subckt div2 in_p in_n vbn rf_en div_rst out_p out_n vcc vss

* Self-heating is off in every HBT of the block. Their thermal nodes go to NaN in the operating point
* with the divider parked at 125 C, and at typical it moves the first divider edge by under 1 ps.

* clock coupling from the tank
* The ratio is about 0.43, so the clock pairs steer fully from 0.1 V peak a side on the tank up, and the
* tank node sees about 23 fF. Above 0.5 V a side the clock bases forward-bias the clock collectors by
* 0.3 V at 125 C, which only slows the edges.
xcin_p in_p clock_p cap_cmim w=5u l=5u ; 38 fF at 1.516 fF/um2 (unit.csv)
xcin_n in_n clock_n cap_cmim w=5u l=5u ; as xcin_p
xcsh_p clock_p vss cap_cmim w=3.82u l=3.82u ; 22 fF, with about 25 fF of clock bases, the release flop's included, sets the 0.43 ratio
xcsh_n clock_n vss cap_cmim w=3.82u l=3.82u ; as xcsh_p
xrck_p clock_bias clock_p vss rppd w=0.5u l=10u ; 5.2 kohm (rppd.csv), high-pass near 0.4 GHz
xrck_n clock_bias clock_n vss rppd w=0.5u l=10u ; as xrck_p

* clock bias
* The bases sit one VBE and 0.11 V under vcc, about 1.6 V, so the tails keep 0.6 V VCE at the clock
* crossing and the clock collectors stay within 0.25 V of forward bias at 0.3 V a side.
xrbias vcc bias_top vss rppd w=1u l=4u ; 1.1 kohm (rppd.csv), 0.11 V at 100 uA
xqdiode bias_top bias_top clock_bias vss npn13G2 Nx=1 selft=0 ; VBE 0.79 V at 100 uA (npn_ic.csv), tracks the latch VBE
xqbias clock_bias vbn bias_emitter vss npn13G2 Nx=1 selft=0 ; unit tail, 100 uA at vbn 0.951 V (unit.csv)
xrbias_tail bias_emitter tail_return vss rppd w=1u l=6u ; unit degeneration, 1.61 kohm (rppd.csv)
xcbias clock_bias vss cap_cmim w=10u l=10u ; 152 fF (unit.csv), holds the bias against clock feedthrough

* master latch
xrm_p vcc master_p vss rppd w=2u l=2u ; 293 ohm (rppd.csv w 2u rows), 0.35 V swing at 1.2 mA
xrm_n vcc master_n vss rppd w=2u l=2u ; as xrm_p
xqm_dp master_n out_n master_track vss npn13G2 Nx=1 selft=0 ; 1.2 mA at Nx 1, fT 316 GHz (npn_ic.csv)
xqm_dn master_p out_p master_track vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqm_hp master_n master_p master_hold vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqm_hn master_p master_n master_hold vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqm_ct master_track clock_p master_tail vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqm_ch master_hold clock_n master_tail vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqm_tail master_tail vbn master_emitter vss npn13G2 Nx=1 m=12 selft=0 ; 12 unit tails, 1.2 mA, stage delay 6.9 ps (cml_delay.csv)
xrm_tail master_emitter tail_return vss rppd w=1u l=6u m=12 ; unit degeneration for each tail

* slave latch
xrs_p vcc out_p vss rppd w=2u l=2u ; as xrm_p
xrs_n vcc out_n vss rppd w=2u l=2u ; as xrm_p
xqs_dp out_n master_p slave_track vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqs_dn out_p master_n slave_track vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqs_hp out_n out_p slave_hold vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqs_hn out_p out_n slave_hold vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqs_ct slave_track clock_n slave_tail vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqs_ch slave_hold clock_p slave_tail vss npn13G2 Nx=1 selft=0 ; as xqm_dp
xqs_tail slave_tail vbn slave_emitter vss npn13G2 Nx=1 m=12 selft=0 ; as xqm_tail
xrs_tail slave_emitter tail_return vss rppd w=1u l=6u m=12 ; as xrm_tail

* enable
xmen tail_return rf_en vss vss sg13_lv_nmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u ; about 2 ohm at VGS 1.14 V, 5 mV under 160 mV of degeneration

* park on div_rst
* 16 unit tails pull master_p down harder than the 12 of the latch can hold it, so the master reads
* 0 in either clock phase and the slave parks out_p low while the tank runs. The pull is steered off by
* a flop of the tank clock, whose output changes only as clock_n rises, so it lets go early in the master's
* hold phase, and the master's first track phase after it always makes a whole first cycle. The tail's
* own switch turns off about 1 ns later through an RC, after the pull has been steered into reset_dump, and
* the flop, its request and its followers turn off through a second RC about 2 ns after that, so they draw
* nothing from vcc or vbn while div2 divides.
xqr_on master_p steer_p reset_common vss npn13G2 Nx=1 selft=0 ; 1.6 mA at Nx 1, 3 fF on master_p, VCE 1.15 V at fast in reset
xqr_off reset_dump steer_n reset_common vss npn13G2 Nx=1 selft=0 ; as xqr_on
xrr_dump vcc reset_dump vss rppd w=2u l=2.5u ; 358 ohm (rppd.csv), 0.57 V at 1.6 mA holds xqr_off near 1.2 V VCE at fast
xqr_d master_n clock_bias clock_bias vss npn13G2 Nx=1 selft=0 ; matches xqr_on's load on master_n
xqr_i reset_common vbn reset_emitter vss npn13G2 Nx=1 m=16 selft=0 ; 1.6 mA, a third over the latch tail
xrr_i reset_emitter reset_return vss rppd w=1u l=6u m=16 ; unit degeneration each
xrr_g div_rst reset_gate vss rppd w=1u l=50u ; 12.9 kohm (rppd.csv) with 70 fF of switch gate, 0.9 ns, well after the steer
xmr reset_return reset_gate vss vss sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; about 15 ohm, under 25 mV at 1.6 mA
xrr_g2 reset_gate retime_gate vss rppd w=1u l=50u ; as xrr_g, with about 150 fF of switch gate
xmrt retime_return retime_gate vss vss sg13_lv_nmos w=80u l=0.13u ng=8 as=17p ad=13.6p ps=53.4u pd=42.7u ; about 8 ohm, 9 mV at 1.1 mA against 160 mV of degeneration

* reset request at CML levels
* The request tail pulls request 0.35 V under vcc while div_rst is high, against request_ref 0.17 V under.
* The collector resistors keep both tails at about 1.1 V VCE, because at fast they would otherwise see 2.1 V.
xrq_load vcc request vss rppd w=1u l=13.2u ; 3.46 kohm (rppd.csv), 0.35 V at 100 uA
xrq_drop request request_collector vss rppd w=1u l=40u ; 10.3 kohm, 1 V off the tail's VCE
xqq request_collector vbn request_emitter vss npn13G2 Nx=1 selft=0 ; unit tail
xrq_tail request_emitter request_return vss rppd w=1u l=6u ; unit degeneration
xmq request_return div_rst vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 150 ohm, 15 mV against 160 mV of degeneration
xrf_load vcc request_ref vss rppd w=1u l=6.5u ; 1.74 kohm, half the request swing
xrf_drop request_ref reference_collector vss rppd w=1u l=40u ; as xrq_drop
xqf reference_collector vbn reference_emitter vss npn13G2 Nx=1 selft=0 ; unit tail
xrf_tail reference_emitter retime_return vss rppd w=1u l=6u ; unit degeneration

* release flop, master
* The flop tracks the request while clock_p is high, as div2's own master does. Its hold pair is degenerated,
* because with a plain one the divider run's operating point fails at slow in every stepping method, and
* with 293 ohm the loop gain is still about 1.9 at 125 C.
xrtm_p vcc retime_m_p vss rppd w=1u l=3.1u ; 866 ohm (rppd.csv), 0.35 V swing at 0.4 mA
xrtm_n vcc retime_m_n vss rppd w=1u l=3.1u ; as xrtm_p
xqtm_dp retime_m_n request_ref retime_m_track vss npn13G2 Nx=1 selft=0 ; 0.4 mA, stage delay 11 ps (cml_delay.csv)
xqtm_dn retime_m_p request retime_m_track vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqtm_hp retime_m_n retime_m_p hold_emitter_p vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqtm_hn retime_m_p retime_m_n hold_emitter_n vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xrtm_hp hold_emitter_p retime_m_hold vss rppd w=2u l=2u ; 293 ohm, 1.7 times 1/gm at 0.2 mA and 125 C
xrtm_hn hold_emitter_n retime_m_hold vss rppd w=2u l=2u ; as xrtm_hp
xqtm_ct retime_m_track clock_p retime_m_tail vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqtm_ch retime_m_hold clock_n retime_m_tail vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqtm_tail retime_m_tail vbn retime_m_emitter vss npn13G2 Nx=1 m=4 selft=0 ; 4 unit tails, 0.4 mA
xrtm_tail retime_m_emitter retime_return vss rppd w=1u l=6u m=4 ; unit degeneration for each tail

* release flop, slave
* The slave opens with clock_n, so the steer moves within about 25 ps of the start of the master's hold.
xrts_p vcc retime_p vss rppd w=1u l=3.1u ; as xrtm_p
xrts_n vcc retime_n vss rppd w=1u l=3.1u ; as xrtm_p
xqts_dp retime_n retime_m_p retime_s_track vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqts_dn retime_p retime_m_n retime_s_track vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqts_hp retime_n retime_p retime_s_hold vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqts_hn retime_p retime_n retime_s_hold vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqts_ct retime_s_track clock_n retime_s_tail vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqts_ch retime_s_hold clock_p retime_s_tail vss npn13G2 Nx=1 selft=0 ; as xqtm_dp
xqts_tail retime_s_tail vbn retime_s_emitter vss npn13G2 Nx=1 m=4 selft=0 ; as xqtm_tail
xrts_tail retime_s_emitter retime_return vss rppd w=1u l=6u m=4 ; as xrtm_tail

* steer followers
* One VBE down, so xqr_on stays out of saturation with master_p forced 0.6 V under vcc.
xqsf_p vcc retime_p steer_p vss npn13G2 Nx=1 selft=0 ; unit current, drives 10 fF of steer base
xqsf_n vcc retime_n steer_n vss npn13G2 Nx=1 selft=0 ; as xqsf_p
xqsf_sp steer_p vbn steer_p_emitter vss npn13G2 Nx=1 selft=0 ; unit sink
xqsf_sn steer_n vbn steer_n_emitter vss npn13G2 Nx=1 selft=0 ; unit sink
xrsf_p steer_p_emitter retime_return vss rppd w=1u l=6u ; unit degeneration
xrsf_n steer_n_emitter retime_return vss rppd w=1u l=6u ; unit degeneration

* wire loads
cw1 clock_p vss 3f
cw2 clock_n vss 3f
cw3 clock_bias vss 2f
cw4 bias_top vss 1f
cw5 bias_emitter vss 1f
cw6 master_p vss 4f
cw7 master_n vss 4f
cw8 master_track vss 2f
cw9 master_hold vss 2f
cw10 master_tail vss 3f
cw11 master_emitter vss 2f
cw12 out_p vss 4f
cw13 out_n vss 4f
cw14 slave_track vss 2f
cw15 slave_hold vss 2f
cw16 slave_tail vss 3f
cw17 slave_emitter vss 2f
cw18 in_p vss 2f
cw19 in_n vss 2f
cw20 tail_return vss 5f
cw21 reset_common vss 3f
cw22 reset_emitter vss 3f
cw23 reset_return vss 3f
cw24 reset_gate vss 2f
cw25 rf_en vss 5f
cw26 div_rst vss 2f
cw27 reset_dump vss 2f
cw28 request vss 2f
cw29 request_ref vss 2f
cw30 request_collector vss 1f
cw31 reference_collector vss 1f
cw32 request_emitter vss 1f
cw33 reference_emitter vss 1f
cw34 request_return vss 1f
cw35 retime_m_p vss 3f
cw36 retime_m_n vss 3f
cw37 retime_m_track vss 2f
cw38 retime_m_hold vss 2f
cw39 retime_m_tail vss 2f
cw40 retime_m_emitter vss 2f
cw41 retime_p vss 3f
cw42 retime_n vss 3f
cw43 retime_s_track vss 2f
cw44 retime_s_hold vss 2f
cw45 retime_s_tail vss 2f
cw46 retime_s_emitter vss 2f
cw47 steer_p vss 3f
cw48 steer_n vss 3f
cw49 steer_p_emitter vss 1f
cw50 steer_n_emitter vss 1f
cw51 hold_emitter_p vss 1f
cw52 hold_emitter_n vss 1f
cw53 retime_return vss 4f
cw54 retime_gate vss 2f

.ends div2
