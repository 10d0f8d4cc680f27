* vco bench

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include ../blocks/vco.spice
.include ../blocks/coil.spice
.include ../blocks/div2.spice
.include ../blocks/outbuf.spice
.include ../blocks/bias.spice

.param vcc=2.5 vdd=1.2
* Go straight to gmin stepping, because plain Newton fails on this deck's operating point at every corner.
* KLU takes about a fifth off each oscillator run.
.option seed=1 method=trap noopiter klu

* supplies
* The oscillator with its coil and the output buffer have supply sources of their own, so their currents can be read.
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vcore vcc_core 0 {vcc}
vbuf vcc_buf 0 {vcc}

* bias, with the RF group on vbn_rf
xbias en rf_en vbg vbn vbn_rf iref vlo vmid vhi vvar0 vvar1 vvar2 vvar3 vcc 0 bias
xr_iref vcc iref 0 rppd w=1u l=77u

* controls
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}
ven en 0 {vdd}
vrf_en rf_en 0 {vdd}
vdiv_rst div_rst 0 0
vtune_drive tune_drive 0 dc 0.6 ac 0
xr_tune tune_drive vtune 0 rppd w=0.5u l=19u

* oscillator and coil
xvco vtune band0 band1 band2 rf_en vbn_rf vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc_core 0 vco
xcoil osc_p osc_n vcc_core coil

* start kick
* A 40 fC pulse into one tank node starts the oscillation from a known side in every run.
ikick osc_p 0 pulse(0 2m 20p 10p 10p 10p)

* divider and its load
* The load copies the first divider cell's clock input: coupling, bias and the clock pairs of its two prescaler latches.
xdiv osc_p osc_n vbn_rf rf_en div_rst half_p half_n vcc 0 div2
xc_clock_p half_p clock_p cap_cmim w=10u l=10u
xc_clock_n half_n clock_n cap_cmim w=10u l=10u
xr_clock_p clock_bias clock_p 0 rppd w=0.5u l=10u
xr_clock_n clock_bias clock_n 0 rppd w=0.5u l=10u
xr_bias_top vcc bias_top 0 rppd w=1u l=6u
xq_bias_diode bias_top bias_top clock_bias 0 npn13G2 Nx=1
xq_bias_tail clock_bias vbn_rf bias_emitter 0 npn13G2 Nx=1
xr_bias_emitter bias_emitter 0 0 rppd w=1u l=6u
xc_clock_bias clock_bias 0 cap_cmim w=10u l=10u
xq_first_track vcc clock_p first_tail 0 npn13G2 Nx=1
xq_first_hold vcc clock_n first_tail 0 npn13G2 Nx=1
xq_first_tail first_tail vbn_rf first_emitter 0 npn13G2 Nx=1 m=2
xr_first_tail first_emitter 0 0 rppd w=1u l=6u m=2
xq_slave_track vcc clock_n slave_tail 0 npn13G2 Nx=1
xq_slave_hold vcc clock_p slave_tail 0 npn13G2 Nx=1
xq_slave_tail slave_tail vbn_rf slave_emitter 0 npn13G2 Nx=1 m=3
xr_slave_tail slave_emitter 0 0 rppd w=1u l=6u m=3
* Start the load's bias from a guess, because the fast corner's operating point otherwise fails in some runs.
.nodeset v(clock_bias)=1.6 v(bias_top)=2.4 v(clock_p)=1.6 v(clock_n)=1.6
c_half_p half_p 0 3f
c_half_n half_n 0 3f

* breakdown probe
* A core device on its own base feed, with the emitter grounded as the tail is for a differential change.
* Self-heating is off, so the collector current's rise over its value at 1.0 V is avalanche alone. xr_probe
* must stay a copy of xr_base_p in blocks/vco.spice, because the bench cannot read the block's size.
vprobe probe_collector 0 1.0
vprobe_level probe_level 0 0
xr_probe probe_level probe_base 0 rppd w=0.5u l=4u
xq_probe probe_collector probe_base 0 0 npn13G2 Nx=3 selft=0

* output buffer into 100 ohm and 0.2 pF a side
xbuf osc_p osc_n rf_en vbn_rf out_p out_n vcc_buf 0 outbuf
xr_out out_p out_n 0 rppd w=5u l=1.7u
xc_out_p out_p 0 cap_cmim w=11.5u l=11.5u
xc_out_n out_n 0 cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

* read the corner's levels
let level = @vcc[dc]
set supply_level = "$&level"
let level = @vdd[dc]
set logic_level = "$&level"

* hold the results in a plot of their own
setplot new
set results = $curplot
let window_low = 0.6
let window_high = $supply_level - 0.6
let logic_high = $logic_level
let tune_steps = $supply_level/2 + vector(5)*0.2 - 0.4
let leak_points = vector(3)
let leak_points[0] = window_low
let leak_points[1] = tune_steps[2]
let leak_points[2] = window_high
let f_lo = vector(8)*0 - 1
let f_hi = vector(8)*0 - 1
let f_gain3 = vector(5)*0 - 1
let f_gain4 = vector(2)*0 - 1
let out_lo = vector(8)*0 - 1
let out_hi = vector(8)*0 - 1
let tank_lo = vector(8)*0 - 1
let tank_hi = vector(8)*0 - 1
let load = vector(5)*0 - 1
let breakdown = -1
let swing = -1
let icore = -1
let ibuf = -1
let leak = -1
let stress = -1
let standby = -1
let reverse = -10
let collector = -10
let forward = -10
let failures = 0

* thin-oxide terminal pairs
* Gate to drain, source and bulk, and drain to source, of the bank switches, their inverters, the tail step
* switches and the enable switch. The loads' input stages (div2 clock coupling and bias, outbuf input pair)
* hold HBTs and thick-oxide devices only.
set oxide = ( "v(xvco.select0)-v(xvco.bank0_p)" "v(xvco.select0)-v(xvco.bank0_n)" "v(xvco.bank0_p)-v(xvco.bank0_n)" )
set oxide = ( $oxide "v(xvco.select1)-v(xvco.bank1_p)" "v(xvco.select1)-v(xvco.bank1_n)" "v(xvco.bank1_p)-v(xvco.bank1_n)" )
set oxide = ( $oxide "v(xvco.select2)-v(xvco.bank2_p)" "v(xvco.select2)-v(xvco.bank2_n)" "v(xvco.bank2_p)-v(xvco.bank2_n)" )
set oxide = ( $oxide "v(xvco.select0)" "v(xvco.select1)" "v(xvco.select2)" )
set oxide = ( $oxide "v(band0)-v(xvco.select0)" "v(band1)-v(xvco.select1)" "v(band2)-v(xvco.select2)" "v(band0)" "v(band1)" "v(band2)" )
set oxide = ( $oxide "v(xvco.select0)-v(xvco.step0)" "v(xvco.select0)-v(xvco.tail_return)" "v(xvco.step0)-v(xvco.tail_return)" )
set oxide = ( $oxide "v(xvco.select1)-v(xvco.step1)" "v(xvco.select1)-v(xvco.tail_return)" "v(xvco.step1)-v(xvco.tail_return)" )
set oxide = ( $oxide "v(xvco.select2)-v(xvco.step2)" "v(xvco.select2)-v(xvco.tail_return)" "v(xvco.step2)-v(xvco.tail_return)" )
set oxide = ( $oxide "v(rf_en)-v(xvco.tail_return)" "v(rf_en)" "v(xvco.tail_return)" )

* leakage into vtune in band 3 at both ends of the window and at vmid, with rf_en low
* The same points with rf_en high are the operating points of three oscillator runs below, which read
* the current at their first time point.
foreach point 0 1 2
  setplot $results
  let tune = leak_points[$point]
  set tune = "$&tune"
  reset
  alter vband0 dc = $&logic_high
  alter vband1 dc = $&logic_high
  alter vband2 dc = 0
  alter vtune_drive dc = $tune
  alter vrf_en dc = 0
  op
  let current = -1
  let current = abs(i(vtune_drive))*1e9
  if current < 0
    echo Error: no vtune current at $tune V
    let {$results}.failures = {$results}.failures + 1
  end
  let held = {$results}.leak
  if current > held
    let {$results}.leak = current
  end
  destroy $curplot
end

* vtune load in band 3 over vmid +-0.4 V in 0.2 V steps, small signal at 1 MHz
* The load with the swing is within about 10% of it, but a transient reads it only once the varactor
* gates have settled, about 12 ns after the tank starts. The band code moves only the bank, which hangs
* on the tank and not on vtune, so one band stands for the others.
foreach slot 0 1 2 3 4
  setplot $results
  let tune = tune_steps[$slot]
  set tune = "$&tune"
  reset
  alter vband0 dc = $&logic_high
  alter vband1 dc = $&logic_high
  alter vband2 dc = 0
  alter vtune_drive dc = $tune
  alter vtune_drive ac = 1
  ac lin 1 1meg 1meg
  let farad = -1
  let farad = imag(-i(vtune_drive)/v(vtune))/(2*pi*1e6)
  if farad > 0
    let {$results}.load[$slot] = farad*1e12
  else
    echo Error: no vtune load at $tune V
    let {$results}.failures = {$results}.failures + 1
  end
  destroy $curplot
end

* thin-oxide voltages with rf_en low, in the lowest and the highest band
foreach code 0 7
  setplot $results
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  let level0 = bit0*logic_high
  let level1 = bit1*logic_high
  let level2 = bit2*logic_high
  reset
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vtune_drive dc = $&window_high
  alter vrf_en dc = 0
  op
  foreach pair $oxide
    let across = -1
    let across = abs($pair)
    if across < 0
      echo Error: $pair cannot be read with rf_en low
      let {$results}.failures = {$results}.failures + 1
    end
    let held = {$results}.standby
    if across > held
      let {$results}.standby = across
    end
  end
  destroy $curplot
end

* run every band at both ends of the window, band 3 in 0.2 V steps over vmid +-0.4 V and band 4 at its ends
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  setplot $results
  if $run < 16
    let code = floor($run/2)
    let slot = code
    let tune = {$results}.window_low
    let high_end = $run - 2*code
    if high_end > 0.5
      let tune = {$results}.window_high
    end
  else
    let slot = $run - 16
    let code = 3
    if slot > 4.5
      let slot = slot - 5
      let code = 4
      let tune = tune_steps[4*slot]
    else
      let tune = tune_steps[slot]
    end
    let high_end = 0
  end
  let bit2 = floor(code/4)
  let bit1 = floor((code - 4*bit2)/2)
  let bit0 = code - 4*bit2 - 2*bit1
  let level0 = bit0*logic_high
  let level1 = bit1*logic_high
  let level2 = bit2*logic_high
  set code = "$&code"
  set slot = "$&slot"
  set high_end = "$&high_end"
  set tune = "$&tune"
  reset
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vrf_en dc = $&logic_high
  alter vtune_drive dc = $tune
  alter vtune_drive ac = 0

  * keep only what the measures read
  * A pair added to the oxide list must have its nodes saved here, or its reading fails. Storing every node
  * took more than half of each run's CPU.
  save v(osc_p) v(osc_n) v(out_p) v(out_n) i(vcore) i(vbuf) i(vtune_drive) v(band0) v(band1) v(band2) v(rf_en)
  save v(xvco.select0) v(xvco.select1) v(xvco.select2) v(xvco.step0) v(xvco.step1) v(xvco.step2)
  save v(xvco.bank0_p) v(xvco.bank0_n) v(xvco.bank1_p) v(xvco.bank1_n) v(xvco.bank2_p) v(xvco.bank2_n)
  save v(xvco.tail_return) v(xvco.tail) v(xvco.base_p) v(xvco.base_n)
  tran 2.5p 3.5n 0 2.5p
  rusage time

  * read the leakage with rf_en high at t = 0
  * Runs 6 and 7 are band 3 at the ends of the window and run 18 is band 3 at vmid, the leakage points.
  if $run = 6 or $run = 7 or $run = 18
    let current = -1
    let current = abs(i(vtune_drive)[0])*1e9
    if current < 0
      echo Error: no vtune current at $tune V
      let {$results}.failures = {$results}.failures + 1
    end
    let held = {$results}.leak
    if current > held
      let {$results}.leak = current
    end
  end

  * measure 1.5 to 3.5 ns
  let diff = v(osc_p) - v(osc_n)
  let output = v(out_p) - v(out_n)
  let cross_first = -1
  let cross_last = -1
  let amp_early = -1
  let amp_late = -1
  let out_swing = -1
  let supply = 1
  let buffer = 1
  meas tran cross_first when diff=0 rise=1 td=1.5n
  meas tran cross_last when diff=0 rise=13 td=1.5n
  meas tran amp_early pp diff from=0.5n to=1.5n
  meas tran amp_late pp diff from=1.5n to=3.5n
  meas tran out_swing pp output from=1.5n to=3.5n
  meas tran supply avg i(vcore) from=1.5n to=3.5n
  meas tran buffer avg i(vbuf) from=1.5n to=3.5n

  * refuse a run that did not start or did not settle
  if cross_first < 0 or cross_last <= cross_first or cross_last > 3.5e-9 or amp_late < 0.1 or abs(amp_late - amp_early) > 0.05*amp_late
    echo Error: vco run $run at band $code and vtune $tune V did not oscillate steadily
    let {$results}.failures = {$results}.failures + 1
  else
    let freq = 12/(cross_last - cross_first)/1e9

    * hold the worst stress of every run
    foreach pair $oxide
      let across = -1
      let across = vecmax(abs($pair))
      if across < 0
        echo Error: $pair cannot be read in run $run
        let {$results}.failures = {$results}.failures + 1
      end
      let held = {$results}.stress
      if across > held
        let {$results}.stress = across
      end
    end
    foreach pair v(xvco.tail)-v(xvco.base_p) v(xvco.tail)-v(xvco.base_n)
      let across = -10
      let across = vecmax($pair)
      if across < -5
        echo Error: $pair cannot be read in run $run
        let {$results}.failures = {$results}.failures + 1
      end
      let held = {$results}.reverse
      if across > held
        let {$results}.reverse = across
      end
    end
    foreach pair v(osc_p)-v(xvco.tail) v(osc_n)-v(xvco.tail)
      let across = -10
      let across = vecmax($pair)
      if across < -5
        echo Error: $pair cannot be read in run $run
        let {$results}.failures = {$results}.failures + 1
      end
      let held = {$results}.collector
      if across > held
        let {$results}.collector = across
      end
    end
    foreach pair v(xvco.base_p)-v(osc_p) v(xvco.base_n)-v(osc_n)
      let across = -10
      let across = vecmax($pair)
      if across < -5
        echo Error: $pair cannot be read in run $run
        let {$results}.failures = {$results}.failures + 1
      end
      let held = {$results}.forward
      if across > held
        let {$results}.forward = across
      end
    end

    if $run < 16
      if $high_end > 0.5
        let {$results}.f_hi[$code] = freq
        let {$results}.out_hi[$code] = out_swing
        let {$results}.tank_hi[$code] = amp_late/4
      else
        let {$results}.f_lo[$code] = freq
        let {$results}.out_lo[$code] = out_swing
        let {$results}.tank_lo[$code] = amp_late/4
      end
    else
      if $code < 3.5
        let {$results}.f_gain3[$slot] = freq
        if $slot > 1.5 and $slot < 2.5
          let {$results}.swing = amp_late/2
          let {$results}.icore = -supply*1e3
          let {$results}.ibuf = -buffer*1e3
        end
      else
        let {$results}.f_gain4[$slot] = freq
      end
    end
  end
  destroy $curplot
end

* breakdown of a core device with its base feed
* Set the base level for 2 mA at 1.0 V, about half of band 0's tail at typical, then sweep the collector
* up to where avalanche adds a tenth to that current.
setplot $results
reset
alter vprobe dc = 1.0
dc vprobe_level 0.7 1.0 1m
let current = -i(vprobe)
let level = -1
meas dc level find v(probe_level) when current=2m
if level < 0
  echo Error: the breakdown probe found no base level for 2 mA
  let {$results}.failures = {$results}.failures + 1
else
  set level = "$&level"
  destroy $curplot
  reset
  alter vprobe_level dc = $level
  dc vprobe 0.8 2.4 10m
  let current = -i(vprobe)
  let start = -1
  meas dc start find current at=1.0
  let rise = current/abs(start)
  let avalanche = -1
  meas dc avalanche find v(probe_collector) when rise=1.1 cross=1
  if start < 0 or avalanche < 0
    echo Error: the breakdown probe's collector current did not reach its criterion
    let {$results}.failures = {$results}.failures + 1
  else
    let {$results}.breakdown = avalanche
  end
end
destroy $curplot

* figures
setplot $results
if failures > 0 or vecmin(f_lo) < 0 or vecmin(f_hi) < 0 or vecmin(f_gain3) < 0 or vecmin(f_gain4) < 0 or vecmin(out_lo) < 0 or vecmin(out_hi) < 0 or vecmin(tank_lo) < 0 or vecmin(tank_hi) < 0 or vecmin(load) < 0 or breakdown < 0 or swing < 0 or leak < 0 or stress < 0 or standby < 0 or reverse < -5 or collector < -5 or forward < -5
  echo Error: $&failures checks failed or a figure is missing, and no figure is printed
else
  let value = f_lo[0]
  echo "f_low_ghz = $&value"
  let value = f_hi[7]
  echo "f_high_ghz = $&value"
  foreach band 0 1 2 3 4 5 6
    let value = (f_hi[$band] - f_lo[$band + 1])/(f_hi[$band] - f_lo[$band])*100
    echo "overlap_pct = $&value"
  end
  foreach band 0 1 2 3 4 5 6 7
    let value = f_lo[$band]
    echo "f_b{$band}_lo_ghz = $&value"
    let value = f_hi[$band]
    echo "f_b{$band}_hi_ghz = $&value"
  end
  let value = (f_gain3[4] - f_gain3[0])/0.8*1e3
  echo "kvco_mhz_per_v = $&value"
  let segments = (f_gain3[1,4] - f_gain3[0,3])/0.2*1e3
  let value = (vecmax(segments) - vecmin(segments))/mean(segments)*100
  echo "kvco_spread_pct = $&value"
  let value = (f_gain4[1] - f_gain4[0])/0.8*1e3
  echo "kvco_mhz_per_v = $&value"
  * swing_v is the differential peak in band 3 at vmid, twice the swing a side
  echo "swing_v = $&swing"
  echo "icore_ma = $&icore"
  echo "ibuf_ma = $&ibuf"
  echo "oxide_stress_v = $&stress"
  echo "standby_stress_v = $&standby"
  echo "vbe_reverse_v = $&reverse"
  echo "vbc_forward_v = $&forward"
  echo "vce_core_v = $&collector"
  echo "bv_core_v = $&breakdown"
  let value = breakdown - collector
  echo "vce_margin_v = $&value"
  echo "vtune_leak_na = $&leak"
  foreach slot 0 1 2 3 4
    let value = load[$slot]
    echo "vtune_pf = $&value"
  end
  foreach band 0 1 2 3 4 5 6 7
    let value = tank_lo[$band]
    echo "tank_swing_v = $&value"
    let value = tank_hi[$band]
    echo "tank_swing_v = $&value"
  end
  foreach band 0 1 2 3 4 5 6 7
    let value = out_lo[$band]
    echo "out_vppd = $&value"
    let value = out_hi[$band]
    echo "out_vppd = $&value"
  end
end
.endc

.end
