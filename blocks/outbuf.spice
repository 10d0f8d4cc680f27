* outbuf
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt outbuf osc_p osc_n en vbn out_p out_n vcc vss

* enable level shift
* There is no vdd here, so en is shifted to vcc by a resistor-loaded stage, which draws
* current only while the buffer is on.
xrenable vcc enable_b vss rhigh w=0.5u l=60u ; 195 kohm (3.24 kohm/um at 0.5 um in the kit's model), 12.5 uA while on
xmenable enable_b en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 44 uA/um at VGS 1.15 V (hvn_gmid.csv) against the 12.5 uA pull-up
xminv1_p enable_hv enable_b vcc vcc sg13_hv_pmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, sets the enable_hv ramp below
xminv1_n enable_hv enable_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the pass gate off within a nanosecond
xminv2_p disable enable_hv vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static inverter, speed is not needed
xminv2_n disable enable_hv vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xminv2_p

* tail bias switch
* The pass gate turns on over about 10 ns, because the weak inverter above ramps enable_hv, so the
* 0.55 pC that the tail bases need is drawn slowly from the shared vbn. The pull-down is two
* devices in series, so it opens as soon as enable_b falls and closes only after enable_hv
* has fallen, and it never shorts vbn to vss.
xmpass vbn enable_hv tail_base vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; VGS 1.55 V, 106 uA/um (hvn_gmid.csv), under 3 mV drop for the tail base current
xmoff1 tail_base enable_b off_mid vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the tails off in standby
xmoff2 off_mid disable vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmoff1

* input coupling from the tank
* The pair takes 0.66 to 0.68 of the tank swing over the corners, so it still switches fully on the 0.30 V a side
* of the slow corner.
xcin_p osc_p base_p cap_cmim w=8u l=8u ; 97 fF at 1.516 fF/um2 (unit.csv), about 32 fF on each tank node with the divider below
xcin_n osc_n base_n cap_cmim w=8u l=8u ; as xcin_p
xcsh_p base_p vss cap_cmim w=4.5u l=4.5u ; 31 fF, with the pair's base, about 17 fF, sets the 0.67 ratio
xcsh_n base_n vss cap_cmim w=4.5u l=4.5u ; as xcsh_p
xrbase_p base_bias base_p vss rppd w=0.5u l=10u ; 5.2 kohm (rppd.csv), high-pass near 0.2 GHz
xrbase_n base_bias base_n vss rppd w=0.5u l=10u ; as xrbase_p

* base bias
xrbias vcc base_bias vss rppd w=1u l=32u ; 8.3 kohm (rppd.csv) with the pair's base current puts the bases 0.90 V under vcc at typical, 0.82 V at fast and 1.04 V at slow
xqbias base_bias tail_base bias_emitter vss npn13G2 Nx=1 ; unit tail, 100 uA at vbn 0.951 V (unit.csv)
xrbias_tail bias_emitter vss vss rppd w=1u l=6u ; unit degeneration, 1.61 kohm (rppd.csv)
xcbias base_bias vss cap_cmim w=10u l=10u ; 152 fF (unit.csv), AC ground for the base resistors

* output pair
* The loads are five times the 50 ohm that each side sees of the 100 ohm load, so most of the switched current
* reaches it. With 0.2 pF a side this gives about 0.6 V differential peak-to-peak at 27 C and 0.47 V at slow.
* The bases swing up to 0.5 V a side at fast, so each device's base-collector junction reaches 0.54 V of
* forward bias there (0.31 V at typical) while it carries the tail, and the output still swings 0.64 V.
xrout_p vcc out_p vss rppd w=4u l=3.6u ; 250 ohm (rppd.csv), 0.75 V of drop at 3 mA
xrout_n vcc out_n vss rppd w=4u l=3.6u ; as xrout_p
xqout_p out_n base_p pair_tail vss npn13G2 Nx=2 ; 3 mA per Nx when switched, just past the fT peak, to keep its base capacitance off the tank (npn_ic.csv)
xqout_n out_p base_n pair_tail vss npn13G2 Nx=2 ; as xqout_p
xqtail pair_tail tail_base tail_emitter vss npn13G2 Nx=1 m=60 ; 60 unit tails, 6 mA
xrtail tail_emitter vss vss rppd w=1u l=6u m=60 ; unit degeneration for each tail

* wire loads
cw1 enable_b vss 1f
cw2 enable_hv vss 1f
cw3 disable vss 1f
cw4 tail_base vss 3f
cw5 off_mid vss 1f
cw6 base_bias vss 2f
cw7 bias_emitter vss 1f
cw8 base_p vss 3f
cw9 base_n vss 3f
cw10 pair_tail vss 5f
cw11 tail_emitter vss 4f
cw12 out_p vss 5f
cw13 out_n vss 5f
cw14 osc_p vss 2f
cw15 osc_n vss 2f
cw16 en vss 1f
cw17 vbn vss 2f

.ends outbuf
