* divreg
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.
* The CMOS cells and the retimer run from vdm, 1.06 to 1.12 V over the corners, because their clocked and keeper nodes are kicked
* about 0.2 V past their own rail at every edge and 1.26 V plus that passes the thin oxide's 1.32 V.
* vdm is vbn's reference current times the set resistors, through a replica of the follower's base-emitter
* drop, so it follows the bandgap and the set resistors' tilt and not vdd or the devices' corner. The follower draws from vcc through a diode,
* which holds its VCE near 0.6 V. It runs on vbn, which stays on in standby, because every npn13G2 that
* carries no current there stopped the standby decks' operating points at slow. While div_rst parks the
* divider with rf_en high, a load of the divider's size holds the follower's current, so vdm does not move
* when the divider starts, and in standby a bleed keeps the follower on.

.subckt divreg vbn rf_en div_rst vdm vcc vss

* reference current
* Three unit tails, so the follower's base current, which falls to about 4 uA at 125 C, moves the set
* point by 15 mV and not by 50 mV as it did through 11 kohm at one unit.
xqref mirror vbn refe vss npn13G2 Nx=1 m=3 selft=0 ; three unit tails, 300 uA from vbn
xrref refe vss vss rppd w=1u l=6u m=3 ; unit degeneration of each
xpd mirror mirror vcc vcc sg13_hv_pmos w=21u l=2u m=10 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; 30 uA a unit, the bias's mirror units
xpm vb mirror vcc vcc sg13_hv_pmos w=21u l=2u m=10 as=7.14p ad=7.14p ps=42.68u pd=42.68u ; matches xpd, VDS 0.6 V at slow with vb near 1.78 V

* set point
* The replica runs at about 300 uA in one unit and the follower at about 30 uA a unit, so vdm is the drop
* on the set resistors plus VT ln 10, about 60 mV at 27 C, which rises with temperature. The rsil part of
* the set resistance rises against the rppd of the bias current by 30% at slow and falls by 23% at fast,
* so the rail is about 1.12, 1.09 and 1.06 V at slow, typical and fast with the divider running: the slow corner, whose
* divider stays within 1.31 V on 1.14 V and counted wrong at 1.085 V, gets the most, and the fast
* corner, whose nodes are kicked furthest, the least.
xqrep vb vb repe vss npn13G2 Nx=1 selft=0 ; replica, ten times the follower's current density
xrset repe settc vss rppd w=2u l=24.2u ; 3.16 kohm (rppd), the flat part of the set point
xrtc settc vss vss rsil w=1u l=35u ; 0.26 kohm (rsil), its temperature tilt, about 0.08 V at 27 C
xcvb vb vss cap_cmim w=11.5u l=11.5u ; 0.2 pF (unit) holds vb against the follower's base current at each edge; with 1 pF and the 3.4 kohm string vdm took 10 ns to rise at wake

* follower
xqd vcc vcc col vss npn13G2 Nx=1 m=8 selft=0 ; diode, holds the follower's VCE near 0.6 V, under BVceo
xqf col vb vdm vss npn13G2 Nx=1 m=24 selft=0 ; 37 ohm at 0.7 mA, 24 units for the replica's density ratio
xcdm vdm vss cap_cmim w=115u l=115u ; 20 pF (unit), a cycle's switching charge moves vdm by a few mV

* load while parked, and the standby bleed
* The divider's own draw on vdm is about 0.6 mA, so the follower's drop, and vdm, stay put when div_rst falls.
* In standby the bleed alone holds the follower at about 50 uA, which lifts vdm by VT ln 12, about 65 mV at
* 27 C and 85 mV at 125 C, where the divider is parked and makes no edge.
xrpark vdm park vss rppd w=5u l=27u ; 1.4 kohm (rppd), 0.75 mA at 1.10 V with the switches, a little over the divider's draw, so the parked vdm sits 4 to 5 mV under the running one in the divider run
xnpark park div_rst parkm vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; switch on div_rst, a few tens of ohm beside the resistor
xnpon parkm rf_en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; switch on rf_en, so the load is off in standby
xrbleed vdm vss vss rppd w=1u l=85u ; 22 kohm (rppd), 50 uA in standby

* wire loads
cw1 vb   vss 5f
cw2 mirror vss 5f
cw3 col  vss 10f
cw4 park vss 5f
cw5 parkm vss 3f

.ends divreg
