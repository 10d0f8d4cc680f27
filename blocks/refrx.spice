* refrx
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

* logic clock buffer
* The logic's clock input hangs on ref_pfd through this pair, so its load never reaches the PFD's edge. The
* first inverter delays ref_pfd by 4 to 7 ps over the corners, and ref_clk lags ref_pfd by 0.17 to 0.37 ns.
.subckt refclk_buf ref_pfd ref_clk vdd vss
xpl1 ref_clk_b ref_pfd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; least load on ref_pfd, inv_delay row 0.5/1 into the 2/4 gate
xnl1 ref_clk_b ref_pfd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xpl1
xpl2 ref_clk ref_clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 70 fF of pin wire, route and clock root, inv_delay row 2/4; 0.10 to 0.23 ns edges
xnl2 ref_clk ref_clk_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xpl2
cwref_clk_b ref_clk_b vss 1f
.ends refclk_buf

.subckt refrx ref_p ref_n en vbn ref_pfd ref_clk vcc vdd vss

* terminate the input
xrtermp ref_p termmid vss rppd w=10u l=1.65u ; 50 ohm a side (rppd)
xrtermn termmid ref_n vss rppd w=10u l=1.65u ; 50 ohm a side
xctermmid termmid vss cap_cmim w=26u l=26u ; 1 pF (unit) common-mode return

* couple and re-bias the input
xcinp basep ref_p cap_cmim w=36u l=36u ; 2 pF (unit), 8 MHz corner with the 10 kohm bias
xcinn basen ref_n cap_cmim w=36u l=36u ; as xcinp
xrbiasp rebias basep vss rppd w=1u l=38.7u ; 10 kohm (rppd), 4 mV drop from the base current
xrbiasn rebias basen vss rppd w=1u l=38.7u ; as xrbiasp

* bias the bases at vcc - 0.5 V
* Self-heating is off in every HBT of the receiver. Above 90 C its thermal nodes stop Newton at the
* reference edges and in the operating point. The devices heat by 3.3 K at most, which moves ref_pfd
* by 0.03 ps at typical.
xrdrop vcc rebias vss rppd w=1u l=19u ; 4.9 kohm (rppd) at 100 uA, a drop that tracks vbg
xrgen rebias genc vss rppd w=1u l=31u ; 8 kohm keeps the generator VCE near 1 V
xqgen genc tailb gene vss npn13G2 Nx=1 selft=0 ; unit tail
xrgene gene vss vss rppd w=1u l=6u ; unit degeneration
xcrebias rebias vss cap_cmim w=36u l=36u ; 2 pF (unit) ac ground for the bias resistors

* amplify in stage 1
xqinp outn basep tailtop vss npn13G2 Nx=1 selft=0 ; 0.3 mA a side, fT 180 GHz in npn_ic
xqinn outp basen tailtop vss npn13G2 Nx=1 selft=0 ; as xqinp
xrloadp vcc outp vss rppd w=2u l=4u ; 552 ohm (rppd), 0.33 V swing a side
xrloadn vcc outn vss rppd w=2u l=4u ; as xrloadp
xrtail tailtop tailc vss rppd w=2u l=4u ; 552 ohm drops 0.33 V off the tail VCE at fast
xqtail tailc tailb tailem vss npn13G2 Nx=1 m=6 selft=0 ; six unit tails, 0.6 mA
xrtailem tailem vss vss rppd w=1u l=6u m=6 ; unit degeneration

* switch the tails
xpenable tailb enb vbn vdd sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 0.5 mV drop with the tails' base current
xnoff tailb enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum pull-down
xctailb tailb vss cap_cmim w=26u l=26u ; 1 pF (unit) behind the switch
xpenb enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inv_delay row 0.5/1
xnenb enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inv_delay row 0.5/1

* couple both phases into stage 2
* Sense both phases to cancel vcc ripple and tail noise on the collectors.
xccmpp cmpinp outp cap_cmim w=13u l=13u ; 0.26 pF (unit), 30 times the pair gate
xccmpn cmpinn outn cap_cmim w=13u l=13u ; as xccmpp
xrcmpp cmpbias cmpinp vss rhigh w=0.5u l=31u ; 100 kohm (rhigh), 6 MHz corner and 26 ns to settle after en
xrcmpn cmpbias cmpinn vss rhigh w=0.5u l=31u ; as xrcmpp

* bias the comparator
xpbiasen biastop enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch, 40 mV drop at 40 uA
xrbiastop biastop cmpbias vss rppd w=1u l=48u ; 12.4 kohm (rppd) sets about 40 uA
xrbiasmid cmpbias ampbias vss rppd w=1u l=19u ; 4.9 kohm puts cmpbias 0.2 V above the tail gate
xnbias ampbias ampbias vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; VGS 0.5 V at 40 uA, 18 uA/um in lvn_gmid
xnbiasoff ampbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum pull-down
xccmpbias cmpbias vss cap_cmim w=26u l=26u ; 1 pF (unit) ac ground for the re-bias resistors

* compare the phases
xnampn ampa cmpinn amptail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; gm/ID 17 at 20 uA, lvn_gmid
xnampp amp cmpinp amptail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xnampn
xpampa ampa ampa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; |VGS| 0.6 V at 20 uA (lvp_gmid) puts amp near the inverter trip
xpampb amp ampa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xpampa
xnamptail amptail ampbias vss vss sg13_lv_nmos w=2.5u l=0.5u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; mirrors xnbias, 40 uA
xpampoff amp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, holds ref_pfd and ref_clk low while off

* buffer the output
xp2 stage2 amp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; trip near 0.7 V, where the comparator output is high half the period
xn2 stage2 amp vss vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; with xp2 five to one
xp3 stage3 stage2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inv_delay row 0.5/1
xn3 stage3 stage2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inv_delay row 0.5/1
xp4 ref_pfd stage3 vdd vdd sg13_lv_pmos w=1.95u l=0.13u as=0.663p ad=0.663p ps=4.58u pd=4.58u ; inv_delay row 1/2, trimmed to centre the edges in 30 to 60 ps
xn4 ref_pfd stage3 vss vss sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u ; as xp4

* copy the reference to the logic
xclock ref_pfd ref_clk vdd vss refclk_buf

* wire loads
cwtermmid termmid vss 2f
cwbasep basep vss 3f
cwbasen basen vss 3f
cwrebias rebias vss 3f
cwgenc genc vss 2f
cwgene gene vss 2f
cwoutp outp vss 5f
cwoutn outn vss 5f
cwtailtop tailtop vss 3f
cwtailc tailc vss 3f
cwtailem tailem vss 3f
cwtailb tailb vss 3f
cwenb enb vss 2f
cwcmpinp cmpinp vss 2f
cwcmpinn cmpinn vss 2f
cwbiastop biastop vss 1f
cwcmpbias cmpbias vss 2f
cwampbias ampbias vss 2f
cwampa ampa vss 2f
cwamp amp vss 2f
cwamptail amptail vss 2f
cwstage2 stage2 vss 2f
cwstage3 stage3 vss 2f

.ends refrx
