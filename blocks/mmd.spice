* mmd
* Junction areas follow the kit's contact rules: 0.34 um of diffusion at an outer edge, 0.38 um between fingers.

.subckt mmd clk_p clk_n p0 p1 p2 rf_en div_rst vbn vbn_on div_out strobe vcc vdd vss

* rail of the CMOS cells and the retimer
* Their clocked and keeper nodes are kicked about 0.2 V past their own rail, so they run from vdm, about
* 1.10 V, where 1.26 V at fast took them to 1.47 V. The level converters stay on vdd: their inputs and
* outputs on vdm only move gates. The regulator runs on vbn_on, the tail bias that stays on in standby.
xreg vbn_on rf_en div_rst vdm vcc vss divreg

* reset inverses
* The first cell has a driver of its own, so its tails are on before div2 gives its first edge.
xmrst_p rst_b div_rst vdm vdm sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; CMOS cells and retimer, 30 fF, on their rail, inv_delay 2x
xmrst_n rst_b div_rst vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the pull-up, inv_delay 2x
xmrst1_p rst1_b div_rst vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; the first cell's tail switches, 45 fF, inv_delay 4x
xmrst1_n rst1_b div_rst vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; half the pull-up, inv_delay 4x

* first cell, in CML
xcell1 clk_p clk_n modin_p modin_n q0_p q0_n mod1_p mod1_n fo1_p fo1_n div_rst rst1_b vbn vcc vss mmd_cell_cml

* level converters
xup_mod mod2 vbn modin_p modin_n vcc vdd vss cmos2cml
xup_p0  q0   vbn q0_p    q0_n    vcc vdd vss cmos2cml
xdown fo1_p fo1_n vbn rf_en fo1 vcc vdd vss cml2cmos

* CMOS cells, the last with its modulus control held active
* Each CMOS cell drives the next with the inverse of its divided clock, so fo2 and fo3 are inverted.
xcell2 fo1 mod3 q1 rst_b rst_b vss vdm mod2 fo2 vdm vss mmd_cell
xcell3 fo2 vdm  q2 vdm vdm div_rst rst_b mod3 fo3 vdm vss mmd_cell

* output, program-load strobe and program register
* div_out rises on a falling edge of fo1 a fixed number of input periods after the fall of fo3, which
* starts each cycle's modulus pulses, so its latency does not follow p. The cells take the register's word
* q0..q2 during those pulses, and the word sets the length of the cycle that the next div_out edge starts.
* The strobe rises after the first cell has taken q0 and loads p0..p2, which then have one whole cycle to
* settle.
xretimer fo3 fo1 fo2 mod2 p0 p1 p2 div_rst rst_b div_out strobe q0 q1 q2 vdd vdm vss retimer

* wire loads
cw1  modin_p vss 5f
cw2  modin_n vss 5f
cw3  q0_p    vss 5f
cw4  q0_n    vss 5f
cw5  mod1_p  vss 2f
cw6  mod1_n  vss 2f
cw7  fo1_p   vss 5f
cw8  fo1_n   vss 5f
cw9  fo1     vss 10f
cw10 mod2    vss 5f
cw11 mod3    vss 3f
cw12 fo2     vss 5f
cw13 fo3     vss 3f
cw14 p0      vss 3f
cw15 p1      vss 3f
cw16 p2      vss 3f
cw17 div_out vss 3f
cw18 q0      vss 5f
cw19 q1      vss 3f
cw20 q2      vss 3f
cw21 rst_b   vss 10f
cw22 strobe  vss 3f
cw23 div_rst vss 5f
cw24 rf_en   vss 3f
cw27 vbn_on  vss 3f
cw25 rst1_b  vss 5f
cw26 vdm     vss 20f

.ends mmd
