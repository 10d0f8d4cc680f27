* mmd_cell_cml
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt mmd_cell_cml clk_p clk_n modin_p modin_n p_p p_n modout_p modout_n out_p out_n div_rst rst_b vbn vcc vss

* Self-heating is off in every HBT of the block. Their thermal nodes go to NaN in the operating point
* with the divider parked at 125 C, and at typical it moves the first divider edge by under 1 ps.

* clock coupling
* The divide-by-2 output sits at vcc, one base-emitter drop above the clock pairs, so it is coupled in
* through capacitors. Its duty cycle is fixed, so the coupling moves no edge.
xcc_p clk_p clock_p cap_cmim w=10u l=10u                         ; 150 fF against about 45 fF of clock bases
xcc_n clk_n clock_n cap_cmim w=10u l=10u                         ; as xcc_p
xrcb_p clock_bias clock_p vss rppd w=0.5u l=10u                  ; 5.2 kohm, corner near 160 MHz, rppd
xrcb_n clock_bias clock_n vss rppd w=0.5u l=10u                  ; as xrcb_p

* clock bias, one drop below the data emitters
xrbt vcc bias_top vss rppd w=1u l=6u                             ; 1.6 kohm at 100 uA sets 0.16 V, rppd
xqbd bias_top bias_top clock_bias vss npn13G2 Nx=1 selft=0               ; diode, Nx 1 at 100 uA, npn_ic
xqbt clock_bias vbn bias_emitter vss npn13G2 Nx=1 selft=0                ; unit tail
xrbe bias_emitter vss vss rppd w=1u l=6u                         ; unit degeneration, rppd
xcbias clock_bias vss cap_cmim w=10u l=10u                       ; 150 fF holds the bias against clock feedthrough

* prescaler master, open while the clock is high: out = not slave and not swallow
* The master, half a clock ahead of the slave, is the divided output, so the CMOS cells gain that half clock.
xrf_p vcc out_p vss rppd w=1u l=5.6u                             ; 1.5 kohm at 200 uA gives 0.3 V, 21 ps, cml_delay
xrf_n vcc out_n vss rppd w=1u l=5.6u                             ; as xrf_p
xqf_dp out_n toggle_p first_track vss npn13G2 Nx=1 selft=0               ; Nx 1 at 200 uA, fT 150 GHz, npn_ic
xqf_dn out_p toggle_n first_track vss npn13G2 Nx=1 selft=0               ; as xqf_dp
xqf_hp out_n out_p  first_hold  vss npn13G2 Nx=1 selft=0                 ; as xqf_dp
xqf_hn out_p out_n  first_hold  vss npn13G2 Nx=1 selft=0                 ; as xqf_dp
xqf_ct first_track clock_p first_tail vss npn13G2 Nx=1 selft=0           ; as xqf_dp
xqf_ch first_hold  clock_n first_tail vss npn13G2 Nx=1 selft=0           ; as xqf_dp
xqf_tail first_tail vbn first_emitter vss npn13G2 Nx=1 m=2 selft=0       ; two unit tails
xrf_tail first_emitter first_return vss rppd w=1u l=6u m=2       ; unit degeneration each, rppd

* prescaler slave, open while the clock is low: slave follows out
xro_p vcc slave_p vss rppd w=1u l=3.6u                           ; 1 kohm at 300 uA for a fan-out of three, cml_delay
xro_n vcc slave_n vss rppd w=1u l=3.6u                           ; as xro_p
xqo_dp slave_n out_p slave_track vss npn13G2 Nx=1 selft=0                ; Nx 1 at 300 uA, fT 207 GHz, npn_ic
xqo_dn slave_p out_n slave_track vss npn13G2 Nx=1 selft=0                ; as xqo_dp
xqo_hp slave_n slave_p slave_hold vss npn13G2 Nx=1 selft=0               ; as xqo_dp
xqo_hn slave_p slave_n slave_hold vss npn13G2 Nx=1 selft=0               ; as xqo_dp
xqo_ct slave_track clock_n slave_tail vss npn13G2 Nx=1 selft=0           ; as xqo_dp
xqo_ch slave_hold  clock_p slave_tail vss npn13G2 Nx=1 selft=0           ; as xqo_dp
xqo_tail slave_tail vbn slave_emitter vss npn13G2 Nx=1 m=3 selft=0       ; three unit tails
xro_tail slave_emitter vss vss rppd w=1u l=6u m=3                ; unit degeneration each, rppd

* toggle gate: toggle = not slave and not swallow, swallow on the lower level
xrt_p vcc toggle_p vss rppd w=1u l=5.6u                          ; as the master
xrt_n vcc toggle_n vss rppd w=1u l=5.6u                          ; as the master
xqt_ua toggle_n slave_n toggle_upper vss npn13G2 Nx=1 selft=0            ; Nx 1 at 200 uA, npn_ic
xqt_ub toggle_p slave_p toggle_upper vss npn13G2 Nx=1 selft=0            ; as xqt_ua
xqt_la toggle_upper shift_n toggle_tail vss npn13G2 Nx=1 selft=0         ; as xqt_ua
xqt_lb toggle_p     shift_p toggle_tail vss npn13G2 Nx=1 selft=0         ; as xqt_ua
xqt_tail toggle_tail vbn toggle_emitter vss npn13G2 Nx=1 m=2 selft=0     ; two unit tails
xrt_tail toggle_emitter vss vss rppd w=1u l=6u m=2               ; unit degeneration each, rppd

* end-of-cycle master, open while the clock is high: mod = modin and slave
xrm_p vcc modout_p vss rppd w=1u l=11.4u                         ; 3 kohm at 100 uA gives 0.3 V, about 40 ps, cml_delay
xrm_n vcc modout_n vss rppd w=1u l=11.4u                         ; as xrm_p
xqm_dp modout_n catch_p  mod_track vss npn13G2 Nx=1 selft=0              ; Nx 1 at 100 uA, fT 96 GHz, npn_ic
xqm_dn modout_p catch_n  mod_track vss npn13G2 Nx=1 selft=0              ; as xqm_dp
xqm_hp modout_n modout_p mod_hold  vss npn13G2 Nx=1 selft=0              ; as xqm_dp
xqm_hn modout_p modout_n mod_hold  vss npn13G2 Nx=1 selft=0              ; as xqm_dp
xqm_ct mod_track clock_p mod_tail vss npn13G2 Nx=1 selft=0               ; as xqm_dp
xqm_ch mod_hold  clock_n mod_tail vss npn13G2 Nx=1 selft=0               ; as xqm_dp
xqm_tail mod_tail vbn mod_emitter vss npn13G2 Nx=1 selft=0               ; unit tail
xrm_tail mod_emitter mod_return vss rppd w=1u l=6u               ; unit degeneration, rppd

* catch gate: catch = modin and slave, modin on the lower level
xrc_p vcc catch_p vss rppd w=1u l=11.4u                          ; as the end-of-cycle master
xrc_n vcc catch_n vss rppd w=1u l=11.4u                          ; as the end-of-cycle master
xqc_ua catch_n slave_p catch_upper vss npn13G2 Nx=1 selft=0              ; Nx 1 at 100 uA, npn_ic
xqc_ub catch_p slave_n catch_upper vss npn13G2 Nx=1 selft=0              ; as xqc_ua
xqc_la catch_upper modin_p catch_tail vss npn13G2 Nx=1 selft=0           ; as xqc_ua
xqc_lb catch_p     modin_n catch_tail vss npn13G2 Nx=1 selft=0           ; as xqc_ua
xqc_tail catch_tail vbn catch_emitter vss npn13G2 Nx=1 selft=0           ; unit tail
xrc_tail catch_emitter vss vss rppd w=1u l=6u                    ; unit degeneration, rppd

* end-of-cycle slave, open while the clock is low: swallow = mod and p
xrs_p vcc swallow_p vss rppd w=1u l=11.4u                        ; as the end-of-cycle master
xrs_n vcc swallow_n vss rppd w=1u l=11.4u                        ; as the end-of-cycle master
xqs_dp swallow_n select_p  swallow_track vss npn13G2 Nx=1 selft=0        ; as the end-of-cycle master
xqs_dn swallow_p select_n  swallow_track vss npn13G2 Nx=1 selft=0        ; as the end-of-cycle master
xqs_hp swallow_n swallow_p swallow_hold  vss npn13G2 Nx=1 selft=0        ; as the end-of-cycle master
xqs_hn swallow_p swallow_n swallow_hold  vss npn13G2 Nx=1 selft=0        ; as the end-of-cycle master
xqs_ct swallow_track clock_n swallow_tail vss npn13G2 Nx=1 selft=0       ; as the end-of-cycle master
xqs_ch swallow_hold  clock_p swallow_tail vss npn13G2 Nx=1 selft=0       ; as the end-of-cycle master
xqs_tail swallow_tail vbn swallow_emitter vss npn13G2 Nx=1 selft=0       ; unit tail
xrs_tail swallow_emitter vss vss rppd w=1u l=6u                  ; unit degeneration, rppd

* select gate: select = mod and p, p on the lower level
xrl_p vcc select_p vss rppd w=1u l=11.4u                         ; as the end-of-cycle master
xrl_n vcc select_n vss rppd w=1u l=11.4u                         ; as the end-of-cycle master
xql_ua select_n modout_p select_upper vss npn13G2 Nx=1 selft=0           ; as the catch gate
xql_ub select_p modout_n select_upper vss npn13G2 Nx=1 selft=0           ; as the catch gate
xql_la select_upper p_p select_tail vss npn13G2 Nx=1 selft=0             ; as the catch gate
xql_lb select_p     p_n select_tail vss npn13G2 Nx=1 selft=0             ; as the catch gate
xql_tail select_tail vbn select_emitter vss npn13G2 Nx=1 selft=0         ; unit tail
xrl_tail select_emitter vss vss rppd w=1u l=6u                   ; unit degeneration, rppd

* swallow followers onto the lower level of the toggle gate
xqe_p vcc swallow_p shift_p vss npn13G2 Nx=1 selft=0                     ; Nx 1 at 100 uA, npn_ic
xqe_n vcc swallow_n shift_n vss npn13G2 Nx=1 selft=0                     ; as xqe_p
xqe_tp shift_p vbn shift_emitter_p vss npn13G2 Nx=1 selft=0              ; unit tail each
xqe_tn shift_n vbn shift_emitter_n vss npn13G2 Nx=1 selft=0              ; unit tail each
xre_tp shift_emitter_p vss vss rppd w=1u l=6u                    ; unit degeneration, rppd
xre_tn shift_emitter_n vss vss rppd w=1u l=6u                    ; unit degeneration, rppd

* park on div_rst
* With div2 parked the clock has no edges, and its coupling would settle to no clock at all. The clock is
* held low by pulling clock_p down by the parked divide-by-2 swing, so the coupling capacitors hold no step
* when div2 starts. The prescaler and end-of-cycle masters hold in that phase, so their tails are switched
* off and a small pull sets each low, well inside the normal swing, and the slaves follow.
xqk_p clock_p vbn offset_emitter vss npn13G2 Nx=1 selft=0                ; 57 uA through 5.2 kohm, about 0.29 V
xqk_n clock_n vss vss vss npn13G2 Nx=1 selft=0                           ; matches its load on clock_n
xrk offset_emitter reset_return vss rppd w=1u l=12u              ; 3.1 kohm, rppd
xmsw_f first_return rst_b vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; about 20 ohm, 4 mV at 200 uA
xmsw_m mod_return rst_b vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; as xmsw_f at 100 uA
xqrf_p out_p vbn first_emitter_r vss npn13G2 Nx=1 selft=0                ; 40 uA, 60 mV on the 1.5 kohm load
xqrf_n out_n vss vss vss npn13G2 Nx=1 selft=0                            ; matches its load on out_n
xrrf first_emitter_r reset_return vss rppd w=1u l=17.5u          ; 4.6 kohm, rppd
xqrm_p modout_p vbn mod_emitter_r vss npn13G2 Nx=1 selft=0               ; 40 uA, 0.12 V on the 3 kohm load
xqrm_n modout_n vss vss vss npn13G2 Nx=1 selft=0                         ; matches its load on modout_n
xrrm mod_emitter_r reset_return vss rppd w=1u l=17.5u            ; as xrrf
xmrr reset_return div_rst vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 100 ohm, 14 mV at 140 uA

* wire loads
cw1  clock_p         vss 5f
cw2  clock_n         vss 5f
cw3  clock_bias      vss 2f
cw4  bias_top        vss 1f
cw5  bias_emitter    vss 1f
cw6  out_p           vss 3f
cw7  out_n           vss 3f
cw8  first_track     vss 2f
cw9  first_hold      vss 2f
cw10 first_tail      vss 2f
cw11 first_emitter   vss 1f
cw12 slave_p         vss 5f
cw13 slave_n         vss 5f
cw14 slave_track     vss 2f
cw15 slave_hold      vss 2f
cw16 slave_tail      vss 2f
cw17 slave_emitter   vss 1f
cw18 toggle_p        vss 3f
cw19 toggle_n        vss 3f
cw20 toggle_upper    vss 2f
cw21 toggle_tail     vss 2f
cw22 toggle_emitter  vss 1f
cw23 modout_p        vss 3f
cw24 modout_n        vss 3f
cw25 mod_track       vss 2f
cw26 mod_hold        vss 2f
cw27 mod_tail        vss 2f
cw28 mod_emitter     vss 1f
cw29 catch_p         vss 3f
cw30 catch_n         vss 3f
cw31 catch_upper     vss 2f
cw32 catch_tail      vss 2f
cw33 catch_emitter   vss 1f
cw34 swallow_p       vss 3f
cw35 swallow_n       vss 3f
cw36 swallow_track   vss 2f
cw37 swallow_hold    vss 2f
cw38 swallow_tail    vss 2f
cw39 swallow_emitter vss 1f
cw40 select_p        vss 3f
cw41 select_n        vss 3f
cw42 select_upper    vss 2f
cw43 select_tail     vss 2f
cw44 select_emitter  vss 1f
cw45 shift_p         vss 3f
cw46 shift_n         vss 3f
cw47 shift_emitter_p vss 1f
cw48 shift_emitter_n vss 1f
cw49 clk_p           vss 3f
cw50 clk_n           vss 3f
cw51 modin_p         vss 3f
cw52 modin_n         vss 3f
cw53 p_p             vss 3f
cw54 p_n             vss 3f
cw55 reset_return    vss 2f
cw56 first_return    vss 3f
cw57 mod_return      vss 2f
cw58 offset_emitter  vss 1f
cw59 first_emitter_r vss 1f
cw60 mod_emitter_r   vss 1f
cw61 div_rst         vss 2f
cw62 rst_b           vss 2f

.ends mmd_cell_cml
