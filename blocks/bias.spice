* bias
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.
.subckt bias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc vss

* balance the bandgap core
* The core pair's collectors follow vcc less a pmos |VGS|, which moves 0.46 V over the corners, so the
* mirror is sized to keep both devices out of saturation at slow and under 1.4 V at fast. The bases are
* driven by the vbg follower, a low base impedance.
* Self-heating is off in every HBT of the bias. Their thermal nodes go to NaN in the first Newton
* steps of some decks and stop the transient at 125 C. No device here heats by more than 1.4 K.
xqsmall smallc vbg sum vss npn13G2 Nx=1 selft=0 ; 10 uA, beta 760 in npn_ic
xrsmallc drive smallc vss rppd w=1u l=116u ; 30 kohm (rppd): qsmall VCB 0.20 V at slow, VCE 1.33 V at fast
xqlarge mirror vbg large vss npn13G2 Nx=1 m=8 selft=0 ; eight units for a VT ln 8 delta VBE
xrdelta large sum vss rppd w=1u l=20u ; 5.2 kohm (rppd) sets 10 uA a side
xrptat sum vss vss rppd w=1u l=57.5u ; 14.8 kohm, length trimmed for a flat vbg at 27 C
xpmirror mirror mirror vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; |VGS| 1.04 V at 10 uA (hvp_gmid): qlarge VCB 0.23 V at slow, VCE 1.34 V at fast
xpdrive drive mirror vcc vcc sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xpmirror
xcdrive drive vss cap_cmim w=20u l=20u ; 0.6 pF (unit) dominant pole, about 90 degrees of margin

* force vbg across rppd
xqout pdiode drive vbg vss npn13G2 Nx=1 selft=0 ; follower at 20 uA (npn_ic)
xrload vbg vss vss rppd w=1u l=202u ; 51.9 kohm (rppd) for 20 uA, 10 uA in each copy unit
xpdiode pdiode pdiode vcc vcc sg13_hv_pmos w=21u l=2u m=2 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; |VGS| 0.9 V at 10 uA a unit, 0.48 uA/um in hvp_gmid

* copy the reference current
xpfeed follow pdiode vcc vcc sg13_hv_pmos w=21u l=2u m=10 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; 100 uA into the replica tail
xpsink sinktop pdiode vcc vcc sg13_hv_pmos w=21u l=2u m=5 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; 50 uA for iref

* kick the core at start-up
* Pull drive up while vbg is low, because the core also balances with no current.
xnsense kick vbg vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; trips near 0.75 V against the 1.2 uA pull-up (hvn_gmid)
xpweak1 kick vss vcc vcc sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.2 uA pull-up, long channel
xnkickoff kick off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xpkickinv kickn kick vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum inverter
xnkickinv kickn kick vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum inverter
xpkick drive kickn vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum size, pulls drive to vcc for under 300 ns

* shift en to vcc levels
xnenable off en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.2 V gate overrides the 1.2 uA pull-up
xpweak2 off vss vcc vcc sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.2 uA pull-up, long channel

* clamp everything off
xnoffdrive drive off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xnofffollow follow off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch
xnoffvbn vbn off vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum switch

* replicate a unit tail for vbn
xrshift follow replica vss rppd w=1u l=19u ; 4.9 kohm drops 0.5 V, replica VCE 0.88 to 1.18 V over the corners against 0.32 to 0.78 V on the oscillator and outbuf tails
xqreplica replica vbn replicae vss npn13G2 Nx=1 selft=0 ; unit tail replica, vbn 0.951 V in unit
xrreplica replicae vss vss rppd w=1u l=6u ; unit degeneration, 1.61 kohm in rppd
xrfollower vcc followc vss rppd w=1u l=19u ; 4.9 kohm holds the follower VCE near 1 V, under BVceo
xqfollower followc follow vbn vss npn13G2 Nx=1 selft=0 ; about 100 uA with the base current of the tails on vbn (npn_ic)
xqpull vbn vbn pulle vss npn13G2 Nx=1 selft=0 ; unit tail as the follower's 100 uA load
xrpull pulle vss vss rppd w=1u l=6u ; unit degeneration
xccomp follow vss cap_cmim w=36u l=36u ; 2 pF (unit) dominant pole, 90 degrees of margin
xcvbn vbn vss cap_cmim w=52u l=52u ; 4.1 pF (unit) takes the tails' kickback above 200 MHz

* sink iref
xncasin sinktop tap9 sinkmidin vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; cascode, 4.3 uA/um at 0.9 V in hvn_gmid
xnbotin sinkmidin sinktop vss vss sg13_hv_nmos w=22u l=2u as=7.48p ad=7.48p ps=44.68u pd=44.68u ; VGS 0.9 V at 50 uA, 2.2 uA/um in hvn_gmid
xncasout iref tap9 sinkmidout vss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u ; matches xncasin
xnbotout sinkmidout sinktop vss vss sg13_hv_nmos w=22u l=2u as=7.48p ad=7.48p ps=44.68u pd=44.68u ; matches xnbotin

* divide vcc into sixteenths
xr1 vcc tap15 vss rppd w=1u l=7.5u ; 2.0 kohm a segment (rppd), 32 kohm and 78 uA in all
xr2 tap15 tap14 vss rppd w=1u l=7.5u ; segment
xr3 tap14 tap13 vss rppd w=1u l=7.5u ; segment
xr4 tap13 tap12 vss rppd w=1u l=7.5u ; segment
xr5 tap12 tap11 vss rppd w=1u l=7.5u ; segment
xr6 tap11 vhi vss rppd w=1u l=7.5u ; segment
xr7 vhi tap9 vss rppd w=1u l=7.5u ; segment
xr8 tap9 vmid vss rppd w=1u l=7.5u ; segment
xr9 vmid tap7 vss rppd w=1u l=7.5u ; segment
xr10 tap7 vlo vss rppd w=1u l=7.5u ; segment
xr11 vlo tap5 vss rppd w=1u l=7.5u ; segment
xr12 tap5 tap4 vss rppd w=1u l=7.5u ; segment
xr13 tap4 tap3 vss rppd w=1u l=7.5u ; segment
xr14 tap3 tap2 vss rppd w=1u l=7.5u ; segment
xr15 tap2 tap1 vss rppd w=1u l=7.5u ; segment
xr16 tap1 vss vss rppd w=1u l=7.5u ; segment

* isolate the varactor taps
xrvar0 tap7 vvar0 vss rppd w=1u l=7.5u ; 2 kohm isolates the oscillator from the pump taps
xrvar1 vhi vvar1 vss rppd w=1u l=7.5u ; as xrvar0
xrvar2 tap13 vvar2 vss rppd w=1u l=7.5u ; as xrvar0
xrvar3 tap15 vvar3 vss rppd w=1u l=7.5u ; as xrvar0

* bypass the taps
xclo vlo vss cap_cmim w=36u l=36u ; 2 pF (unit), 15 ns with the 7.5 kohm tap
xcmid vmid vss cap_cmim w=36u l=36u ; as xclo
xchi vhi vss cap_cmim w=36u l=36u ; as xclo
xcvar0 vvar0 vss cap_cmim w=36u l=36u ; as xclo
xcvar1 vvar1 vss cap_cmim w=36u l=36u ; as xclo
xcvar2 vvar2 vss cap_cmim w=36u l=36u ; as xclo
xcvar3 vvar3 vss cap_cmim w=36u l=36u ; as xclo

* wire loads
cwsmallc smallc vss 2f
cwsum sum vss 3f
cwlarge large vss 2f
cwmirror mirror vss 3f
cwdrive drive vss 5f
cwpdiode pdiode vss 5f
cwfollow follow vss 5f
cwsinktop sinktop vss 3f
cwsinkmidin sinkmidin vss 2f
cwsinkmidout sinkmidout vss 2f
cwkick kick vss 2f
cwkickn kickn vss 2f
cwoff off vss 5f
cwreplica replica vss 2f
cwreplicae replicae vss 2f
cwfollowc followc vss 2f
cwpulle pulle vss 2f
cwtap1 tap1 vss 2f
cwtap2 tap2 vss 2f
cwtap3 tap3 vss 2f
cwtap4 tap4 vss 2f
cwtap5 tap5 vss 2f
cwtap7 tap7 vss 2f
cwtap9 tap9 vss 3f
cwtap11 tap11 vss 2f
cwtap12 tap12 vss 2f
cwtap13 tap13 vss 2f
cwtap14 tap14 vss 2f
cwtap15 tap15 vss 2f

* replicate a unit tail for the RF group
* A second replica loop, always on, so switching the RF tails draws nothing from vbn or pdiode. The
* reference receiver runs on vbn through the whole wake sequence.
xprf_feed follow_rf pdiode vcc vcc sg13_hv_pmos w=21u l=2u m=10 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; 100 uA, as xpfeed
xrrf_shift follow_rf replica_rf vss rppd w=1u l=19u ; as xrshift
xqrf_replica replica_rf loop_rf replicae_rf vss npn13G2 Nx=1 selft=0 ; as xqreplica
xrrf_replica replicae_rf vss vss rppd w=1u l=6u ; unit degeneration
xrrf_loop vcc loopc_rf vss rppd w=1u l=19u ; as xrfollower
xqrf_loop loopc_rf follow_rf loop_rf vss npn13G2 Nx=1 selft=0 ; as xqfollower
xqrf_loopload loop_rf loop_rf loope_rf vss npn13G2 Nx=1 selft=0 ; 130 uA, the output follower's load below
xrrf_loopload loope_rf vss vss rppd w=1u l=4.3u ; 1.17 kohm (rppd) for 130 uA
xcrf_comp follow_rf vss cap_cmim w=36u l=36u ; 2 pF (unit) dominant pole, as xccomp
xcrf_loop loop_rf vss cap_cmim w=18u l=18u ; 0.5 pF

* gate the RF tail bias with rf_en
* The output follower copies the loop follower. Its 100 uA pull and the RF group's base current (16 uA at
* typical, 5 to 43 uA over the corners) stand against the loop's 130 uA load, which holds vbn_rf within 8 mV
* of loop_rf.
xnrf_on off_rf rf_en rf_mid vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1.2 V gate overrides the 1.2 uA pull-up
xnrf_en rf_mid en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; and en, so vbn_rf is off with the bias
xprf_weak off_rf vss vcc vcc sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1.2 uA pull-up, long channel
xprf_switch follow_rf off_rf gate_rf vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; VSG 1.54 to 1.84 V on, 0.2 uA of base current
xnrf_gate gate_rf off_rf vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the follower off in standby
xrrf_out vcc outc_rf vss rppd w=1u l=19u ; as xrfollower
xqrf_out outc_rf gate_rf vbn_rf vss npn13G2 Nx=1 selft=0 ; as xqrf_loop
xqrf_pull vbn_rf vbn_rf pulle_rf vss npn13G2 Nx=1 selft=0 ; unit tail as the follower's 100 uA load
xrrf_pull pulle_rf vss vss rppd w=1u l=6u ; unit degeneration
xcrf_vbn vbn_rf vss cap_cmim w=31u l=31u ; 1.5 pF with about 1.3 pF of tail bases
xnrf_vbn vbn_rf off_rf vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamps the RF tails off in standby
cwfollow_rf follow_rf vss 5f
cwreplica_rf replica_rf vss 2f
cwreplicae_rf replicae_rf vss 2f
cwloopc_rf loopc_rf vss 2f
cwloop_rf loop_rf vss 2f
cwloope_rf loope_rf vss 2f
cwoff_rf off_rf vss 3f
cwrf_mid rf_mid vss 1f
cwgate_rf gate_rf vss 2f
cwoutc_rf outc_rf vss 2f
cwpulle_rf pulle_rf vss 2f

.ends bias
