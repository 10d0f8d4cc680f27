* cmos2cml
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt cmos2cml in vbn out_p out_n vcc vdd vss

* Self-heating is off in every HBT of the block. Their thermal nodes go to NaN in the operating point
* with the divider parked at 125 C, and at typical it moves the first divider edge by under 1 ps.

* complementary drive
* The two leading inverters are a delay. They put the modulus pulse of the second cell clear of the sampling
* edges of the first cell at every corner. The skewed pair favours a falling input, because a CMOS latch
* output falls later than it rises, and a late fall would stretch the pulse onto a second sampling edge.
xmia_p in_a in   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light input, inv_delay 0.5x
xmia_n in_a in   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the pull-up, inv_delay 0.5x
xmic_p in_c in_a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; fan-out of two, inv_delay 0.5x
xmic_n in_c in_a vss vss sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; half the pull-up, inv_delay 0.5x
xmib_p in_b in_c vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a divider and an inverter, inv_delay 1x
xmib_n in_b in_c vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; a third of the pull-up, so a falling input wins
xmit_p in_t in_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; one divider, about 20 fF, inv_delay 1x
xmit_n in_t in_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as strong as the pull-up, so a rising in_b wins

* dividers to vcc
* Each base sits halfway between vcc and its inverter, so a 1.2 V step becomes 0.6 V at the pair. The
* capacitors make the divider flat, so the edge arrives through them and the resistors only hold the level.
xrdt_i in_t base_p vss rhigh w=0.5u l=18.4u                ; 50 kohm at 1.36 kohm/sq, only the ratio matters
xrdt_v vcc  base_p vss rhigh w=0.5u l=18.4u                ; as xrdt_i
xcdt_i in_t base_p cap_cmim w=5.5u l=5.5u                  ; 45 fF, equal to the capacitance below
xcdt_v vcc  base_p cap_cmim w=4.5u l=4.5u                  ; 30 fF, with about 15 fF of base it swamps the junction
xrdb_i in_b base_n vss rhigh w=0.5u l=18.4u                ; as xrdt_i
xrdb_v vcc  base_n vss rhigh w=0.5u l=18.4u                ; as xrdt_i
xcdb_i in_b base_n cap_cmim w=5.5u l=5.5u                  ; as xcdt_i
xcdb_v vcc  base_n cap_cmim w=4.5u l=4.5u                  ; as xcdt_v

* pair onto the lower level of the first cell
* The shared resistor drops the outputs 0.6 V below vcc, where the lower pairs of its gates need them.
xqp out_n base_p pair vss npn13G2 Nx=1 selft=0                     ; Nx 1 at 100 uA, fT 96 GHz, npn_ic
xqn out_p base_n pair vss npn13G2 Nx=1 selft=0                     ; as xqp
xqt pair vbn pair_emitter vss npn13G2 Nx=1 selft=0                 ; unit tail
xrt pair_emitter vss vss rppd w=1u l=6u                    ; unit degeneration, rppd
xrc vcc load_top vss rppd w=1u l=23.1u                     ; 6 kohm at 100 uA sets 0.6 V, rppd
xrl_p load_top out_p vss rppd w=1u l=13.3u                 ; 3.5 kohm at 100 uA gives 0.35 V, rppd
xrl_n load_top out_n vss rppd w=1u l=13.3u                 ; as xrl_p

* wire loads
cw1  in           vss 1f
cw2  in_a         vss 1f
cw3  in_c         vss 1f
cw4  in_b         vss 2f
cw5  in_t         vss 2f
cw6  base_p       vss 2f
cw7  base_n       vss 2f
cw8  pair         vss 2f
cw9  pair_emitter vss 1f
cw10 load_top     vss 2f
cw11 out_p        vss 5f
cw12 out_n        vss 5f

.ends cmos2cml
