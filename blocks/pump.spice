* pump
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

* inverter on vdd
.subckt pump_inv a y vdd vss wn=0.5u wp=1u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; pmos twice the nmos for a mid-rail trip point, inv_delay 1x row
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; minimum nmos; the bit and preset inverters are static
.ends pump_inv

* nand on vdd
.subckt pump_nand2 a b y vdd vss wn=1u wp=1u
xmpa y   a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; parallel pmos at the nmos width, inv_delay 1x row
xmpb y   b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; as xmpa
xmna y   a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series nmos pair, each at twice a single pull-down, inv_delay 1x row
xmnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; as xmna
* mid floats while b is low, and a falling gate pushes charge into it
xcmid mid vss cap_cmim w=3.6u l=3.6u                        ; 20 fF holds it within 0.1 V of vss
cw1 mid vss 0.5f
.ends pump_nand2

* thick-oxide gates on vdd
* The static enables and the preset decode take their pins and drive the level shifters, whose 2.5 V
* edges kicked thin-oxide gates there 60 to 80 mV past a rail at fast. Their speed does not matter.
.subckt pump_hinv a y vdd vss wn=1u wp=2u
xmp y a vdd vdd sg13_hv_pmos w={wp} l=0.45u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; table hvp_gmid
xmn y a vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; 51 uA/um at 1.2 V gate, table hvn_gmid
.ends pump_hinv

.subckt pump_hnand2 a b y vdd vss wn=2u wp=2u
xmpa y   a vdd vdd sg13_hv_pmos w={wp} l=0.45u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; parallel pmos
xmpb y   b vdd vdd sg13_hv_pmos w={wp} l=0.45u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; as xmpa
xmna y   a mid vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; series pair at twice the inverter
xmnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; as xmna
cw1 mid vss 0.5f
.ends pump_hnand2

.subckt pump_hnor2 a b y vdd vss wn=1u wp=4u
xmpa mid a vdd vdd sg13_hv_pmos w={wp} l=0.45u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; series pair at twice the inverter
xmpb y   b mid vdd sg13_hv_pmos w={wp} l=0.45u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; as xmpa
xmna y   a vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; parallel nmos
xmnb y   b vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; as xmna
cw1 mid vss 0.5f
.ends pump_hnor2

* level shifter to vcc
.subckt pump_shift in inb out outb vcc vss wn=2u wp=0.5u lp=0.9u
xmna outb in   vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; 2 um at 51 uA/um pulls down against the 0.9 um latch, table hvn_gmid
xmnb out  inb  vss vss sg13_hv_nmos w={wn} l=0.45u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; as xmna
xmpa outb out  vcc vcc sg13_hv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; long and narrow latch so the pull-down always wins, table hvp_gmid
xmpb out  outb vcc vcc sg13_hv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; as xmpa
cw1 out  vss 1f
cw2 outb vss 1f
.ends pump_shift

* fast level shifter to vcc
* Thin-oxide pull-downs sit under thick-oxide cascodes on the dn cascode bias, so each pull-down sees
* under 1.2 V and is about eight times stronger than a thick-oxide device at 1.2 V gate drive.
* The gate that turns a switch off rises through the latch alone. A 4 um latch took 0.8 ns to lift the
* dump switch's gate at slow, and while both switches conducted the share of the up current that reached
* vctrl depended on the pulse width, so the slope of the charge curve fell by 40% across the spread.
* The latch is 12 um and the pull-downs 32 um, which keeps the pull-down ahead by the same ratio.
.subckt pump_fshift in inb out outb vcas vcc vss
xmna lowb in   vss  vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 0.4 mA/um at 1.2 V gate, table lvn_gmid
xmnb low  inb  vss  vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; as xmna
xmca outb vcas lowb vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.68u pd=160.68u ; 87 uA/um at 1.4 V gate, table hvn_gmid
xmcb out  vcas low  vss sg13_hv_nmos w=80u l=0.45u as=27.2p ad=27.2p ps=160.68u pd=160.68u ; as xmca
xmpa outb out  vcc  vcc sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; latch, 1.2 mA at full drive against 7 mA of pull-down, table hvp_gmid
xmpb out  outb vcc  vcc sg13_hv_pmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as xmpa
cw1 out  vss 2f
cw2 outb vss 2f
cw3 low  vss 1f
cw4 lowb vss 1f
.ends pump_fshift

.subckt pump up dn code0 code1 code2 code3 code4 code5 offset_en hold preset0 preset1 iref vlo vmid vhi vctrl vcc vdd vss

* hold input
* The kit inverter that drives hold overshoots a rail by 70 to 110 mV at fast, so the pin reaches the
* thin-oxide hold inverter through 20 kohm and 10 fF, about 0.2 ns, which the wake sequence allows.
xrhold hold      hold_f    vss rppd w=0.5u l=39u          ; 20 kohm, table rppd
xchold hold_f    vss       cap_cmim w=2.6u l=2.6u         ; 10 fF, table unit
xhb   hold_f    hold_b    vdd vss pump_inv wn=1u wp=2u     ; twice the minimum, so it holds hold_b against the gates' kicks
xchb  hold_b    vss       cap_cmim w=5u l=5u             ; 38 fF takes the edges that the up and dn gates couple into hold_b every cycle

* bit and offset enables
* hold does not reach the bit enables. The sources stay biased in hold with their currents parked
* on the dump node, because their 4 pF of gates took 200 to 300 ns to recharge after hold through
* the select devices, and the first cycles after wake ran on up charge alone.
xen0  code0     en_b0   vdd vss pump_hinv
xen1  code1     en_b1   vdd vss pump_hinv
xen2  code2     en_b2   vdd vss pump_hinv
xen3  code3     en_b3   vdd vss pump_hinv
xen4  code4     en_b4   vdd vss pump_hinv
xen5  code5     en_b5   vdd vss pump_hinv
xei0  en_b0     en0       vdd vss pump_hinv
xei1  en_b1     en1       vdd vss pump_hinv
xei2  en_b2     en2       vdd vss pump_hinv
xei3  en_b3     en3       vdd vss pump_hinv
xei4  en_b4     en4       vdd vss pump_hinv
xei5  en_b5     en5       vdd vss pump_hinv
xofn  offset_en hold_b    off_b vdd vss pump_hnand2
xofi  off_b     off       vdd vss pump_hinv

* preset decode
xp0i  preset0   preset0_b vdd vss pump_hinv
xp1i  preset1   preset1_b vdd vss pump_hinv
xslo  preset0_b preset1   lo  vdd vss pump_hnor2
xsmi  preset1_b preset0   mid vdd vss pump_hnor2
xshi  preset1_b preset0_b hi  vdd vss pump_hnor2
xloi  lo        lo_b      vdd vss pump_hinv
xmidi mid       mid_b     vdd vss pump_hinv
xhii  hi        hi_b      vdd vss pump_hinv

* static level shifters
xls0   en0 en_b0  upon0 upon_b0 vcc vss pump_shift         ; 2 um pull-downs at 51 uA/um overpower the long 0.5 um latch, hvn_gmid and hvp_gmid
xls1   en1 en_b1  upon1 upon_b1 vcc vss pump_shift
xls2   en2 en_b2  upon2 upon_b2 vcc vss pump_shift
xls3   en3 en_b3  upon3 upon_b3 vcc vss pump_shift
xls4   en4 en_b4  upon4 upon_b4 vcc vss pump_shift
xls5   en5 en_b5  upon5 upon_b5 vcc vss pump_shift
xlsof  off off_b  offon offon_b vcc vss pump_shift
xlslo  lo  lo_b   loon  loon_b  vcc vss pump_shift
xlsmid mid mid_b  midon midon_b vcc vss pump_shift
xlshi  hi  hi_b   hion  hion_b  vcc vss pump_shift

* reference diode
xrref vcc   sref  vss rppd w=0.5u l=15.5u m=4             ; 8.0 kohm a unit, 0.1 V at 12.5 uA to leave headroom at the window top, table rppd
xmref iref  iref  sref vcc sg13_hv_pmos w=24u l=0.6u m=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; four units of 12.5 uA, 0.52 uA/um at gm/ID 11, table hvp_gmid
xcref vcc   iref  cap_cmim w=25.7u l=25.7u                  ; 1 pF at 1.516 fF/um2, table unit

* nmos reference
* Eight units drive nbias, because a code change connects up to 9 pF of sink gates
* to it, which one 12.5 uA unit took about 700 ns to recharge at code 63.
xrnp  vcc   snp   vss rppd w=0.5u l=15.5u m=8               ; eight pmos units feed the nmos diode
xmnp  nbias iref  snp vcc sg13_hv_pmos w=24u l=0.6u m=8 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmref, 100 uA
xmnr  nbias nbias snr vss sg13_hv_nmos w=12u l=2u m=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; eight dn units, 1.04 uA/um at gm/ID 8.3, table hvn_gmid
xrnr  snr   vss   vss rppd w=0.5u l=31u m=8                 ; 15.9 kohm a unit, 0.2 V at 12.5 uA, table rppd
xcnb  nbias vss   cap_cmim w=25.7u l=25.7u                  ; 1 pF, table unit

* up gate select, one line per bit
xmgp0 gp0 upon_b0 iref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; static pass, no dc current
xmgp1 gp1 upon_b1 iref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgp0
xmgp2 gp2 upon_b2 iref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgp0
xmgp3 gp3 upon_b3 iref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgp0
xmgp4 gp4 upon_b4 iref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgp0
xmgp5 gp5 upon_b5 iref vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgp0
xmgu0 gp0 upon0   vcc  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls an unused bit off, minimum device
xmgu1 gp1 upon1   vcc  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgu0
xmgu2 gp2 upon2   vcc  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgu0
xmgu3 gp3 upon3   vcc  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgu0
xmgu4 gp4 upon4   vcc  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgu0
xmgu5 gp5 upon5   vcc  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgu0

* up sources, 12.5 uA units
xmup0 xs  gp0 sup0 vcc sg13_hv_pmos w=24u l=0.6u m=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; same density as the reference diode, table hvp_gmid
xmup1 xs  gp1 sup1 vcc sg13_hv_pmos w=24u l=0.6u m=2 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmup0, binary weight 2
xmup2 xs  gp2 sup2 vcc sg13_hv_pmos w=24u l=0.6u m=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmup0, binary weight 4
xmup3 xs  gp3 sup3 vcc sg13_hv_pmos w=24u l=0.6u m=8 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmup0, binary weight 8
xmup4 xs  gp4 sup4 vcc sg13_hv_pmos w=24u l=0.6u m=16 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmup0, binary weight 16
xmup5 xs  gp5 sup5 vcc sg13_hv_pmos w=24u l=0.6u m=32 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmup0, binary weight 32
xrup0 vcc sup0 vss rppd w=0.5u l=15.5u m=1                  ; 8.0 kohm a unit, table rppd
xrup1 vcc sup1 vss rppd w=0.5u l=15.5u m=2                    ; as xrup0, binary weight 2
xrup2 vcc sup2 vss rppd w=0.5u l=15.5u m=4                    ; as xrup0, binary weight 4
xrup3 vcc sup3 vss rppd w=0.5u l=15.5u m=8                    ; as xrup0, binary weight 8
xrup4 vcc sup4 vss rppd w=0.5u l=15.5u m=16                   ; as xrup0, binary weight 16
xrup5 vcc sup5 vss rppd w=0.5u l=15.5u m=32                   ; as xrup0, binary weight 32

* up cascode
* The drain of the up sources held still. On xp it followed vctrl and the switches through every pulse,
* and coupled through the sources' gate-drain capacitance into gp0 to gp5, so the up current moved with
* the pulse width and with vctrl.
xmuc  xp    gcas xs   vcc sg13_hv_pmos w=320u l=0.45u ng=16 as=66.8p ad=60.8p ps=366.68u pd=326.08u ; 1.4 uA/um at code 36, gm/ID 9, table hvp_gmid
xrcu1 vcc   scu  vss  rppd w=0.5u l=15.5u                    ; pmos unit
xmcu  cref  cref scu  vcc sg13_hv_pmos w=24u l=0.6u as=8.16p ad=8.16p ps=48.68u pd=48.68u ; diode at the up unit's density, so gcas tracks the sources' gate
xrcu2 cref  gcas vss  rppd w=0.5u l=66u                      ; 34 kohm, 0.43 V at 12.5 uA leaves the sources about 0.3 V of drain, table rppd
xmcs  gcas  nbias scs vss sg13_hv_nmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u ; one dn unit, 12.5 uA
xrcs  scs   vss  vss  rppd w=0.5u l=31u                      ; as xrdn0
* The plate is split between vcc and vss, so the supply ramp leaves gcas near its level. All of it to vcc
* lifted gcas with the ramp, and the 12.5 uA sink then took 200 ns to pull it down, so the first code
* after power-up read 270 uA of up current at slow.
xccu1 vcc   gcas cap_cmim w=25.7u l=25.7u                    ; 1 pF, with xccu2 2 pF against the kicks of xp through the cascode's 0.1 pF of gate-drain, table unit
xccu2 gcas  vss  cap_cmim w=25.7u l=25.7u                    ; as xccu1

* feed the dump node, 3/16 of each up unit
* In lock the up pulses outlast the dn pulses by the offset's charge, which the dump node would lose, so
* a 3/16 source beside each up unit feeds it back. While the offset is off or held the offset sink
* takes the same current from the dump node, so the feed stays on and every source stays in saturation.
xmds0 dump gp0 sds0 vcc sg13_hv_pmos w=4.5u l=0.6u m=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; 3/16 of the up unit width at the same density
xmds1 dump gp1 sds1 vcc sg13_hv_pmos w=4.5u l=0.6u m=2 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; as xmds0, binary weight 2
xmds2 dump gp2 sds2 vcc sg13_hv_pmos w=4.5u l=0.6u m=4 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; as xmds0, binary weight 4
xmds3 dump gp3 sds3 vcc sg13_hv_pmos w=4.5u l=0.6u m=8 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; as xmds0, binary weight 8
xmds4 dump gp4 sds4 vcc sg13_hv_pmos w=4.5u l=0.6u m=16 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; as xmds0, binary weight 16
xmds5 dump gp5 sds5 vcc sg13_hv_pmos w=4.5u l=0.6u m=32 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; as xmds0, binary weight 32
xrds0 vcc sds0 vss rppd w=0.5u l=83.8u m=1                  ; 42.6 kohm, 16/3 of the unit resistor, table rppd
xrds1 vcc sds1 vss rppd w=0.5u l=83.8u m=2                    ; as xrds0, binary weight 2
xrds2 vcc sds2 vss rppd w=0.5u l=83.8u m=4                    ; as xrds0, binary weight 4
xrds3 vcc sds3 vss rppd w=0.5u l=83.8u m=8                    ; as xrds0, binary weight 8
xrds4 vcc sds4 vss rppd w=0.5u l=83.8u m=16                   ; as xrds0, binary weight 16
xrds5 vcc sds5 vss rppd w=0.5u l=83.8u m=32                   ; as xrds0, binary weight 32

* dn gate select, one line per bit
xmgn0 gn0 en_b0 nbias nbias sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; own well at nbias, so 1.2 V logic switches it without body effect
xmgn1 gn1 en_b1 nbias nbias sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgn0
xmgn2 gn2 en_b2 nbias nbias sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgn0
xmgn3 gn3 en_b3 nbias nbias sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgn0
xmgn4 gn4 en_b4 nbias nbias sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgn0
xmgn5 gn5 en_b5 nbias nbias sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmgn0
xmgd0 gn0 en_b0 vss   vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls an unused bit off, minimum device
xmgd1 gn1 en_b1 vss   vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgd0
xmgd2 gn2 en_b2 vss   vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgd0
xmgd3 gn3 en_b3 vss   vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgd0
xmgd4 gn4 en_b4 vss   vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgd0
xmgd5 gn5 en_b5 vss   vss   sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xmgd0

* dn sinks, 12.5 uA units
xmdn0 xn   gn0 sdn0 vss sg13_hv_nmos w=12u l=2u m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; same density as the nmos reference, table hvn_gmid
xmdn1 xn   gn1 sdn1 vss sg13_hv_nmos w=12u l=2u m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as xmdn0, binary weight 2
xmdn2 xn   gn2 sdn2 vss sg13_hv_nmos w=12u l=2u m=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as xmdn0, binary weight 4
xmdn3 xn   gn3 sdn3 vss sg13_hv_nmos w=12u l=2u m=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as xmdn0, binary weight 8
xmdn4 xn   gn4 sdn4 vss sg13_hv_nmos w=12u l=2u m=16 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as xmdn0, binary weight 16
xmdn5 xn   gn5 sdn5 vss sg13_hv_nmos w=12u l=2u m=32 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as xmdn0, binary weight 32
xrdn0 sdn0 vss vss rppd w=0.5u l=31u m=1                    ; 15.9 kohm a unit, table rppd
xrdn1 sdn1 vss vss rppd w=0.5u l=31u m=2                      ; as xrdn0, binary weight 2
xrdn2 sdn2 vss vss rppd w=0.5u l=31u m=4                      ; as xrdn0, binary weight 4
xrdn3 sdn3 vss vss rppd w=0.5u l=31u m=8                      ; as xrdn0, binary weight 8
xrdn4 sdn4 vss vss rppd w=0.5u l=31u m=16                     ; as xrdn0, binary weight 16
xrdn5 sdn5 vss vss rppd w=0.5u l=31u m=32                     ; as xrdn0, binary weight 32

* offset sinks, 3/16 of each dn unit
xmof0 xoff gn0 sof0 vss sg13_hv_nmos w=2.25u l=2u m=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; 3/16 of the dn unit width at the same density
xmof1 xoff gn1 sof1 vss sg13_hv_nmos w=2.25u l=2u m=2 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; as xmof0, binary weight 2
xmof2 xoff gn2 sof2 vss sg13_hv_nmos w=2.25u l=2u m=4 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; as xmof0, binary weight 4
xmof3 xoff gn3 sof3 vss sg13_hv_nmos w=2.25u l=2u m=8 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; as xmof0, binary weight 8
xmof4 xoff gn4 sof4 vss sg13_hv_nmos w=2.25u l=2u m=16 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; as xmof0, binary weight 16
xmof5 xoff gn5 sof5 vss sg13_hv_nmos w=2.25u l=2u m=32 as=0.765p ad=0.765p ps=5.18u pd=5.18u ; as xmof0, binary weight 32
xrof0 sof0 vss vss rppd w=0.5u l=166.5u m=1                 ; 84.7 kohm, 16/3 of the unit resistor, table rppd
xrof1 sof1 vss vss rppd w=0.5u l=166.5u m=2                   ; as xrof0, binary weight 2
xrof2 sof2 vss vss rppd w=0.5u l=166.5u m=4                   ; as xrof0, binary weight 4
xrof3 sof3 vss vss rppd w=0.5u l=166.5u m=8                   ; as xrof0, binary weight 8
xrof4 sof4 vss vss rppd w=0.5u l=166.5u m=16                  ; as xrof0, binary weight 16
xrof5 sof5 vss vss rppd w=0.5u l=166.5u m=32                  ; as xrof0, binary weight 32

* offset switches
xmofs vctrl offon   xoff vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; cascodes the offset near the window top, 19 uA/um at code 63, table hvn_gmid
xmofd dump  offon_b xoff vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmofs, takes the offset while it is off or held

* up and dn input gating
xupg hold_b up     up_g   vdd vss pump_nand2 wn=2u wp=2u    ; up on the lower device, so the stack node never floats in operation, inv_delay 1x row
xcupg up_g   vss    cap_cmim w=3.2u l=3.2u             ; 15 fF, the kit driver's edges in the static runs overshot up_g by 70 mV
xup1 up_g   up_1   vdd vss pump_inv wn=2u wp=4u
* The half-size pull-up of xup2 delays the up turn-off. The faster shifter had taken 45 fC from each up
* pulse, which moved the lock offset to 0.74 ns at typical.
xup2 up_1   up_b_i vdd vss pump_inv wn=4u wp=4u             ; 4 um pull-down drives xup3 and a 32 um thin-oxide pull-down, inv_delay 4x row
xup3 up_b_i up_i   vdd vss pump_inv wn=2u wp=4u             ; drives one 32 um pull-down, 4/8 um overshot up_i at fast
xcupi up_i   vss    cap_cmim w=2u l=2u                 ; 6 fF, table unit
xdng hold_b dn     dn_g   vdd vss pump_nand2 wn=2u wp=2u    ; as xupg
xcdng dn_g   vss    cap_cmim w=3.2u l=3.2u             ; as xcupg
xdn1 dn_g   dn_1   vdd vss pump_inv wn=2u wp=4u
xdn2 dn_1   dn_b_i vdd vss pump_inv wn=2u wp=4u
xcdnb dn_b_i vss    cap_cmim w=2u l=2u                 ; as xcupi
xdn3 dn_b_i dn_i   vdd vss pump_inv wn=2u wp=4u
xcdni dn_i   vss    cap_cmim w=2u l=2u                 ; as xcupi

* up steering gates
* The shifter nodes drive the switch gates directly. A gate falls fast through the pull-down and
* rises through the latch device, so each switch turns on before the other turns off.
xlsu  up_i up_b_i gupd gupo vcas vcc vss pump_fshift
xrcas vcasb vcas vss rppd w=0.5u l=100u                     ; 51 kohm and 0.5 pF keep switching kicks off the dn cascodes, table rppd
xccas vcas vss cap_cmim w=18u l=18u                         ; table unit

* dn steering gates
xdno dn_b_i gdno vdd vss pump_inv wn=1.5u wp=8u             ; fast rise and slow fall, so the dn switches also make before break
xdnd dn_i   gdnd vdd vss pump_inv wn=1.5u wp=8u
xcgdo gdno   vss    cap_cmim w=2.6u l=2.6u             ; 10 fF against the kick from the switch drain
xcgdd gdnd   vss    cap_cmim w=2.6u l=2.6u             ; as xcgdo

* up steering switches
* At 16 um the output switch dropped about 0.38 V in triode near the top of the lock range, which took
* the cascode out of saturation at slow. The dump switch stays at 16 um, because a 32 um pair slowed
* the steering.
xmupo vctrl gupo xp xp sg13_hv_pmos w=32u l=0.45u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; 25 uA/um at code 63 needs 1.45 V of gate drive, table hvp_gmid; own well on xp
xmupd dump  gupd xp xp sg13_hv_pmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; 49 uA/um at code 63 needs 1.8 V of gate drive, table hvp_gmid

* dn steering switches and cascodes
xmdno ydo   gdno xn  vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; 0.7 V gate drive, 59 uA/um in saturation, table lvn_gmid
xmdnd ydd   gdnd xn  vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u ; as xmdno, so the dump path matches
xmcno vctrl vcn  ydo vss sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 4.7 uA/um at code 30, Vgs 0.78 V, table hvn_gmid
xmcnd dump  vcn  ydd vss sg13_hv_nmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; as xmcno

* cascode bias
* When a dn switch stays open its drain floats up toward vcn, to within 0.1 V at 125 C in hold, so
* vcn is kept near 1.3 V to hold the thin-oxide switch under 1.2 V. The shifter cascodes take a tap
* 0.125 V higher to keep their pull-downs strong.
xrcp vcc   scp   vss rppd w=0.5u l=15.5u                     ; pmos unit
xmcp vcasb iref  scp vcc sg13_hv_pmos w=24u l=0.6u as=8.16p ad=8.16p ps=48.68u pd=48.68u ; as xmref, one 12.5 uA unit
xrca vcasb vcn   vss rppd w=0.5u l=19.4u                     ; 10 kohm, table rppd
xrcb vcn   vcnm  vss rppd w=0.5u l=86u                       ; 44 kohm puts the cascode sources 0.55 V up, table rppd
xmcd vcnm  vcnm  vss vss sg13_hv_nmos w=2.67u l=0.45u as=0.9078p ad=0.9078p ps=6.02u pd=6.02u ; cascode density at code 30, table hvn_gmid
xccn vcn   vss   cap_cmim w=18u l=18u                        ; 0.5 pF, table unit

* dump follower
* The up switches work in triode near the top of the window, so the dump node must follow vctrl for
* xp to keep its voltage when the current is steered.
* Between up pulses the dump feed puts the offset's 80 uA into the dump node. With a 100 uA tail the
* follower sank it only with dump 0.15 V above vctrl and took tens of cycles to come back, which moved
* the charge of each cycle after a quiet spell by up to 35 fC. The tail is 400 uA.
xmtp tbias iref  stp  vcc sg13_hv_pmos w=24u l=0.6u as=8.16p ad=8.16p ps=48.68u pd=48.68u ; pmos unit
xrtp vcc   stp   vss  rppd w=0.5u l=15.5u                   ; as xrref, one unit
xmtd tbias tbias vss  vss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 1.25 uA/um, gm/ID 11, table hvn_gmid
xmtl tail  tbias vss  vss sg13_hv_nmos w=10u l=1u m=32 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 400 uA tail
xmi1 ota   vctrl tail vss sg13_hv_nmos w=40u l=0.45u m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; 1.25 uA/um, gm/ID 18, table hvn_gmid
xmi2 dump  dump  tail vss sg13_hv_nmos w=40u l=0.45u m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; as xmi1
xml1 ota   ota   vcc  vcc sg13_hv_pmos w=16u l=1u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 3.1 uA/um, table hvp_gmid
xml2 dump  ota   vcc  vcc sg13_hv_pmos w=16u l=1u m=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as xml1
xcdump dump vss cap_cmim w=36.3u l=36.3u                    ; 2 pF holds the dump ripple near 40 mV, table unit

* preset switches
xmplon   vctrl loon    vlo  vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about 1.5 kohm with the pmos, well under the tap impedance
xmplop   vctrl loon_b  vlo  vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice the nmos for an even on-resistance across the window
xmpmidn  vctrl midon   vmid vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmplon
xmpmidp  vctrl midon_b vmid vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmplop
xmphin   vctrl hion    vhi  vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as xmplon
xmphip   vctrl hion_b  vhi  vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as xmplop

* wire loads
cw1  hold_b    vss 2f
cw2  off_b     vss 2f
cw3  off       vss 2f
cw4  preset0_b vss 2f
cw5  preset1_b vss 2f
cw6  lo        vss 2f
cw7  mid       vss 2f
cw8  hi        vss 2f
cw9  lo_b      vss 2f
cw10 mid_b     vss 2f
cw11 hi_b      vss 2f
cw12 offon     vss 2f
cw13 offon_b   vss 2f
cw14 loon      vss 2f
cw15 loon_b    vss 2f
cw16 midon     vss 2f
cw17 midon_b   vss 2f
cw18 hion      vss 2f
cw19 hion_b    vss 2f
cw20 sref      vss 2f
cw21 snp       vss 2f
cw22 snr       vss 2f
cw23 up_g      vss 2f
cw24 up_1      vss 2f
cw25 up_b_i    vss 2f
cw26 up_i      vss 2f
cw27 dn_g      vss 2f
cw28 dn_1      vss 2f
cw29 dn_b_i    vss 2f
cw30 dn_i      vss 2f
cw31 ydo       vss 2f
cw32 ydd       vss 2f
cw33 scp       vss 2f
cw34 vcnm      vss 2f
cw112 vcasb    vss 2f
cw35 stp       vss 2f
cw36 tbias     vss 2f
cw37 tail      vss 2f
cw38 ota       vss 2f
cw39 en_b0     vss 2f
cw40 en_b1     vss 2f
cw41 en_b2     vss 2f
cw42 en_b3     vss 2f
cw43 en_b4     vss 2f
cw44 en_b5     vss 2f
cw45 en0       vss 2f
cw46 en1       vss 2f
cw47 en2       vss 2f
cw48 en3       vss 2f
cw49 en4       vss 2f
cw50 en5       vss 2f
cw51 upon0     vss 2f
cw52 upon1     vss 2f
cw53 upon2     vss 2f
cw54 upon3     vss 2f
cw55 upon4     vss 2f
cw56 upon5     vss 2f
cw57 upon_b0   vss 2f
cw58 upon_b1   vss 2f
cw59 upon_b2   vss 2f
cw60 upon_b3   vss 2f
cw61 upon_b4   vss 2f
cw62 upon_b5   vss 2f
cw63 gp0       vss 2f
cw64 gp1       vss 2f
cw65 gp2       vss 2f
cw66 gp3       vss 2f
cw67 gp4       vss 2f
cw68 gp5       vss 2f
cw69 gn0       vss 2f
cw70 gn1       vss 2f
cw71 gn2       vss 2f
cw72 gn3       vss 2f
cw73 gn4       vss 2f
cw74 gn5       vss 2f
cw75 sup0      vss 2f
cw76 sup1      vss 2f
cw77 sup2      vss 2f
cw78 sup3      vss 2f
cw79 sup4      vss 2f
cw80 sup5      vss 2f
cw81 sds0      vss 2f
cw82 sds1      vss 2f
cw83 sds2      vss 2f
cw84 sds3      vss 2f
cw85 sds4      vss 2f
cw86 sds5      vss 2f
cw87 sdn0      vss 2f
cw88 sdn1      vss 2f
cw89 sdn2      vss 2f
cw90 sdn3      vss 2f
cw91 sdn4      vss 2f
cw92 sdn5      vss 2f
cw93 sof0      vss 2f
cw94 sof1      vss 2f
cw95 sof2      vss 2f
cw96 sof3      vss 2f
cw97 sof4      vss 2f
cw98 sof5      vss 2f
cw99  vcn      vss 5f
cw100 iref     vss 10f
cw101 nbias    vss 10f
cw102 xp       vss 10f
cw113 xs       vss 10f
cw114 gcas     vss 2f
cw115 cref     vss 2f
cw116 scu      vss 2f
cw117 scs      vss 2f
cw103 xn       vss 10f
cw104 xoff     vss 5f
cw106 dump     vss 10f
cw107 gupo     vss 5f
cw108 gupd     vss 5f
cw109 gdno     vss 5f
cw110 gdnd     vss 5f
cw111 vcas     vss 2f

.ends pump
