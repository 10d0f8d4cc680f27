* divider run

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include ../blocks/div2.spice
.include ../blocks/mmd_cell_cml.spice
.include ../blocks/cmos2cml.spice
.include ../blocks/cml2cmos.spice
.include ../blocks/mmd_cell.spice
.include ../blocks/retimer.spice
.include ../blocks/divreg.spice
.include ../blocks/mmd.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2 vcc=2.5 release=1.5n
* Shunt every node, raise the junction gmin to 1e-11 and go straight to gmin stepping in factors of 3, because the
* operating point with the divider parked otherwise fails at some corners. With the CMOS cells on their regulator,
* factors of 10 failed at slow at every node shunt, where an op analysis of the same deck converged.
.option method=trap rshunt=1e10 gmin=1e-11 noopiter gminfactor=3
* The regulator's nodes start near their slow values, because at slow every node shunt failed from zero and
* with a nodeset on the regulator's mirror node as well. The rail itself is held at 1.11 V, near its level at
* every corner, by a conductance that lets go at time zero, as the standby bench holds its parts: a change of
* one driver in the retimer had again left every node shunt and gmin factor without an operating point at
* slow. The rail settles to its own level within a nanosecond, before div_rst falls at 1.5 ns.
.nodeset v(xmmd.vdm)=1.12 v(xmmd.xreg.vb)=1.82 v(xmmd.xreg.col)=1.66 v(vbn_rf)=0.86
bhold_vdm xmmd.vdm 0 i=(v(xmmd.vdm)-1.11)*1000*u(1e-18-time)

* tank swings and the top band's upper end
* The figures are the oscillator bench's (signoff sim vco at each corner, schematic): the smallest and the
* largest swing a side over its 23 runs, taken as a quarter of each run's differential peak-to-peak
* (amp_late in its log), and f_b7_hi_ghz. Slow gives 0.300 to 0.331 V and 8.532 GHz, typical 0.485 to
* 0.531 V and 8.898 GHz, fast 0.655 to 0.760 V and 9.230 GHz. The corner is read from vcc.
.param swing_small={vcc < 2.45 ? 0.300 : (vcc > 2.55 ? 0.655 : 0.485)}
.param swing_large={vcc < 2.45 ? 0.331 : (vcc > 2.55 ? 0.760 : 0.531)}
.param f_in={vcc < 2.45 ? 8.532e9 : (vcc > 2.55 ? 9.230e9 : 8.898e9)}
.param large=0
.param swing={large > 0.5 ? swing_large : swing_small}

* end of each run
* The last measure is the eleventh output edge after release, which came at 32.58, 31.12 and 29.90 ns at slow,
* typical and fast with the CMOS cells on their regulator (signoff sim divider, schematic). Each run stops about
* 0.2 to 0.3 ns, two to three input periods, after it.
.csparam t_stop={vcc < 2.45 ? 32.8n : (vcc > 2.55 ? 30.15n : 31.35n)}

* supplies, the divider on its own pair for its current
vcc  vcc   0 {vcc}
vdd  vdd   0 {vdd}
vccm vcc_m 0 {vcc}
vddm vdd_m 0 {vdd}

* controls, the divider parked for its first nanoseconds
vrf_en rf_en 0 {vdd}
vdiv_rst div_rst 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)

* tank drive, switched on at 0.1 ns
* The tank is a few tens of ohms at the harmonics that the clock pairs draw and its loop holds the swing at
* the fundamental, so a sine behind 20 ohm stands in for it.
vsp sine_p 0 dc {vcc} sin({vcc} {swing} {f_in} 0.1n)
vsn sine_n 0 dc {vcc} sin({vcc} {-swing} {f_in} 0.1n)
rsp sine_p osc_p 20
rsn sine_n osc_n 20

* tail bias replica, thirty diode-connected unit tails in parallel fed through rppd thirty times as wide
* The bias block drives vbn_rf from a follower, so the base currents of the tails and of the regulator's
* reference do not pull it down. One fed unit, 17 kohm at slow, lost 16 uA of its 89 uA to them, which
* took 20% off every tail and off the regulator's set point, and ten units still lost 5%, so the replica
* is thirty units in parallel. The same replica stands for vbn, the bias that the divider's regulator takes.
* Its feed is 59 um long, so that the regulator's reference current lies within 2% of what the bias block's
* vbn gives it at typical and slow (1.8% under at slow, 1.1% over at typical, 5% over at fast), and the tails'
* within 4% of vbn_rf's, under at slow and typical (operating points of the bias with the regulator, and of
* this deck). It is fed from vcc, and the bias's currents are not, so no length fits all three corners.
xrbias vcc vbn_rf 0 rppd w=30u l=59u
xqbias vbn_rf vbn_rf bias_emitter 0 npn13G2 Nx=1 m=30 selft=0
xrbias_e bias_emitter 0 0 rppd w=30u l=6u
xcbias vbn_rf 0 cap_cmim w=31u l=31u

* divide-by-2 and the divider
xdiv2 osc_p osc_n vbn_rf rf_en div_rst d2_p d2_n vcc_m 0 div2
xmmd d2_p d2_n p0 p1 p2 rf_en div_rst vbn_rf vbn_rf div_out strobe vcc_m vdd_m 0 mmd

* PFD input replica, its clock and evaluate gates as two minimum inverters, and the route
xpfd_clk_p pfd_clk div_out vdd vdd sg13_lv_pmos w=1u l=0.13u
xpfd_clk_n pfd_clk div_out 0   0   sg13_lv_nmos w=0.5u l=0.13u
xpfd_ev_p  pfd_ev  div_out vdd vdd sg13_lv_pmos w=1u l=0.13u
xpfd_ev_n  pfd_ev  div_out 0   0   sg13_lv_nmos w=0.5u l=0.13u
cload div_out 0 10f

* modulator stand-in: a 4-bit counter of kit flops on the strobe
* The counter parks at 0 with div_rst and steps once a strobe, so the cycles after release run on the moduli
* 8, 8, 9, ..., 15, 12, 13. Below 8 the word is the count, from 8 up it is 12 + c0, so bit 0 is a toggle flop
* on the strobe.
xrst_n rst_n div_rst vdd 0 sg13g2_inv_1
xf0 c0 c0_n strobe c0_n rst_n vdd 0 sg13g2_dfrbp_1
xf1 c1 c1_n strobe d1 rst_n vdd 0 sg13g2_dfrbp_1
xf2 c2 c2_n strobe d2 rst_n vdd 0 sg13g2_dfrbp_1
xf3 c3 c3_n strobe d3 rst_n vdd 0 sg13g2_dfrbp_1
xx1 d1 c1 c0 vdd 0 sg13g2_xor2_1
xa2 t2 c0 c1 vdd 0 sg13g2_and2_1
xx2 d2 c2 t2 vdd 0 sg13g2_xor2_1
xa3 t3 c0 c1 c2 vdd 0 sg13g2_and3_1
xx3 d3 c3 t3 vdd 0 sg13g2_xor2_1
xb0 p0 c0 vdd 0 sg13g2_buf_1
xa1 p1 c1 c3_n vdd 0 sg13g2_and2_1
xo2 p2 c2 c3 vdd 0 sg13g2_or2_1
cw_p0 p0 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
cw_strobe strobe 0 10f

.control
set num_threads=1
* moduli of the cycle from edge j to edge j + 1
let moduli = vector(11) * 0
let j = 1
while j <= 8
  let moduli[j] = j + 7
  let j = j + 1
end
let moduli[9] = 12
let moduli[10] = 13

* the smallest swing, then the largest
foreach drive 0 1
  * release, then the start cycle and ten more, at most 5 ps a step
  * The parked divider's operating point fails for some cell sizes at one node shunt and converges at
  * another, so the run tries a few shunts in turn. 1 Gohm moves a dynamic latch node by under 2 mV in a cycle.
  * Only the vectors that the measures read are kept, because storing every node took about two thirds
  * of the run's CPU.
  alterparam large = $drive
  let points = 0
  foreach shunt 1e10 1e9 1e11 3e9
    if points = 0
      option rshunt=$shunt
      reset
      save v(sine_p) v(vdd) v(div_rst) v(div_out) v(xmmd.vdm) v(d2_p) v(d2_n) v(strobe) v(p0) v(p1) v(p2) i(vccm) i(vddm)
      save v(xmmd.q0_p) v(xmmd.q0_n) v(xmmd.q1) v(xmmd.q2) v(xmmd.mod1_p) v(xmmd.mod1_n) v(xmmd.mod2) v(xmmd.mod3)
      tran 2.4p $&t_stop 0 5p
      let points = length(v(div_out))
    end
  end
  rusage time
  let failures = 0
  if points = 0
    echo "Error: no operating point at any node shunt"
    let failures = failures + 1
  end
  let drive_pp = -1
  meas tran drive_pp pp v(sine_p) from=1n to=2n
  let drive_v = drive_pp / 2
  echo "drive_v = $&drive_v"
  meas tran vsupply find v(vdd) at=1n
  let vth = vsupply / 2
  let t_rel = -1
  meas tran t_rel when v(div_rst)=$&vth fall=1
  let edges = vector(12) * 0 - 1
  let n = 1
  while n <= 11
    let e = -1
    meas tran e when v(div_out)=$&vth rise=$&n from=$&t_rel
    let edges[n] = e
    let n = n + 1
  end
  if t_rel < 0 or edges[11] < 0
    echo "Error: the divider gave fewer than 11 edges after release"
    let failures = failures + 1
  end

  * divide-by-2 period over the counted cycles
  let d2_a = -1
  let d2_b = -1
  let from_d2 = edges[1]
  meas tran d2_a when v(d2_p)=v(d2_n) rise=1 from=$&from_d2
  meas tran d2_b when v(d2_p)=v(d2_n) rise=101 from=$&from_d2
  if d2_a < 0 or d2_b < 0
    echo "Error: no divide-by-2 period"
    let failures = failures + 1
  end
  let t2 = (d2_b - d2_a) / 100
  let f_osc = 2 / t2 / 1e9
  echo "input_ghz = $&f_osc"

  if failures = 0
    * moduli 8 to 15, the modulus changing at every cycle
    let j = 1
    while j <= 8
      let error = (edges[j + 1] - edges[j]) / t2 - moduli[j]
      echo "count_error = $&error"
      let j = j + 1
    end

    * 12 and 13 alternating, the toggle flop on the strobe giving bit 0
    let error = (edges[11] - edges[9]) / t2 - 25
    echo "toggle_error = $&error"

    * start cycle: release to the first edge, which ends a cycle of the start count 8
    let release = (edges[1] - t_rel) * 1e9
    let rest = (edges[1] - t_rel - 8 * t2) * 1e9
    echo "release_ns = $&release"
    echo "release_less_start_ns = $&rest"

    * supply currents of the divide-by-2 and the divider over the counted cycles
    let from_i = edges[1]
    let to_i = edges[9]
    meas tran i_vcc avg i(vccm) from=$&from_i to=$&to_i
    meas tran i_vdd avg i(vddm) from=$&from_i to=$&to_i
    let ivcc = -i_vcc * 1e3
    let ivdd = -i_vdd * 1e3
    echo "ivcc_ma = $&ivcc"
    echo "ivdd_ma = $&ivdd"

    * the CMOS cells' rail, parked just before release and its mean over the counted cycles
    meas tran vdm_park find v(xmmd.vdm) at=$&t_rel
    meas tran vdm_run avg v(xmmd.vdm) from=$&from_i to=$&to_i
    echo "vdm_park_v = $&vdm_park"
    echo "vdm_run_v = $&vdm_run"

    * p0..p2 against the strobe, over the counted cycles
    * word_hold is the strobe to the first change of p0..p2 after it, word_setup the last change to the next
    * strobe. The register's outputs then change inside the divider, and reg_hold and reg_setup are their
    * distance from the modulus pulses that use them: q2 from mod3, q1 from mod2, and q0 after its level
    * converter from the first cell's modulus pulse.
    let word_hold = 1
    let word_setup = 1
    let reg_hold = 1
    let reg_setup = 1
    let j = 1
    while j <= 8
      let s_a = -1
      let s_b = -1
      let from_s = edges[j]
      meas tran s_a when v(strobe)=$&vth rise=1 from=$&from_s
      meas tran s_b when v(strobe)=$&vth rise=2 from=$&from_s
      if s_a < 0 or s_b < 0
        echo "Error: no strobe in cycle $&j"
        let failures = failures + 1
      else
        let first = s_b
        let last = s_a
        foreach bit p0 p1 p2
          let c = -1
          meas tran c when v($bit)=$&vth cross=1 from=$&s_a to=$&s_b
          if c > 0
            if c < first
              let first = c
            end
            let c_last = -1
            meas tran c_last when v($bit)=$&vth cross=LAST from=$&s_a to=$&s_b
            if c_last > last
              let last = c_last
            end
          end
        end
        if first < s_b
          if first - s_a < word_hold
            let word_hold = first - s_a
          end
          if s_b - last < word_setup
            let word_setup = s_b - last
          end
        end

        * register outputs after this strobe against the modulus pulses around them
        let qc = vector(3) * 0 - 1
        let b_end = vector(3) * 0 - 1
        let b_start = vector(3) * 0 - 1
        let c2 = -1
        let c1 = -1
        let c0 = -1
        meas tran c2 when v(xmmd.q2)=$&vth cross=1 from=$&s_a to=$&s_b
        meas tran c1 when v(xmmd.q1)=$&vth cross=1 from=$&s_a to=$&s_b
        meas tran c0 when v(xmmd.q0_p)=v(xmmd.q0_n) cross=1 from=$&s_a to=$&s_b
        if c2 > 0
          let e_end = -1
          let e_start = -1
          meas tran e_end when v(xmmd.mod3)=$&vth fall=LAST to=$&c2
          meas tran e_start when v(xmmd.mod3)=$&vth rise=1 from=$&c2
          let qc[2] = c2
          let b_end[2] = e_end
          let b_start[2] = e_start
        end
        if c1 > 0
          let e_end = -1
          let e_start = -1
          meas tran e_end when v(xmmd.mod2)=$&vth fall=LAST to=$&c1
          meas tran e_start when v(xmmd.mod2)=$&vth rise=1 from=$&c1
          let qc[1] = c1
          let b_end[1] = e_end
          let b_start[1] = e_start
        end
        if c0 > 0
          let e_end = -1
          let e_start = -1
          meas tran e_end when v(xmmd.mod1_p)=v(xmmd.mod1_n) fall=LAST to=$&c0
          meas tran e_start when v(xmmd.mod1_p)=v(xmmd.mod1_n) rise=1 from=$&c0
          let qc[0] = c0
          let b_end[0] = e_end
          let b_start[0] = e_start
        end
        let i = 0
        while i <= 2
          if qc[i] > 0
            if b_end[i] < 0 or b_start[i] < 0
              echo "Error: no modulus pulse around a change of q$&i in cycle $&j"
              let failures = failures + 1
            else
              if qc[i] - b_end[i] < reg_hold
                let reg_hold = qc[i] - b_end[i]
              end
              if b_start[i] - qc[i] < reg_setup
                let reg_setup = b_start[i] - qc[i]
              end
            end
          end
          let i = i + 1
        end
      end
      let j = j + 1
    end
    if word_hold > 0.99 or reg_hold > 0.99
      echo "Error: p0..p2 never changed in the counted cycles"
      let failures = failures + 1
    else
      let word_hold_ns = word_hold * 1e9
      let word_setup_ns = word_setup * 1e9
      let reg_hold_ns = reg_hold * 1e9
      let reg_setup_ns = reg_setup * 1e9
      echo "word_hold_ns = $&word_hold_ns"
      echo "word_setup_ns = $&word_setup_ns"
      echo "reg_hold_ns = $&reg_hold_ns"
      echo "reg_setup_ns = $&reg_setup_ns"
    end
  end

  if failures > 0
    echo "Error: $&failures divider measurements failed at a drive of $&drive_v V"
  end
  destroy all
end
.endc

.end
