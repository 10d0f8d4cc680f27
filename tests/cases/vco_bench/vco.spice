* vco stand-in for the oscillator bench test
* Ideal sources with known answers on every node that the bench reads. The global parameters
* swap (0 or 1), dead (band code that never oscillates, -1 for none) and enabled_leak (0 or 1) pick the case.

.subckt vco vtune band0 band1 band2 en vbn vvar0 vvar1 vvar2 vvar3 osc_p osc_n vcc vss

* tank: f = 7.6 + 0.15 code + 0.2 vtune + 0.05 (vtune - 1.25)^2 GHz, swing 1.6 - 0.05 code V peak-to-peak
bcode code vss v = u(v(band0) - 0.6) + 2*u(v(band1) - 0.6) + 4*u(v(band2) - 0.6)
bfreq freq vss v = 7.6 + 0.15*v(code) + 0.2*v(vtune) + 0.05*(v(vtune) - 1.25)^2
bamp amp vss v = (1.6 - 0.05*v(code))*(abs(v(code) - dead) > 0.5 ? 1 : 0)
bosc_p osc_p vss v = v(vcc) + v(amp)/4*sin(2*pi*v(freq)*1e9*time)
bosc_n osc_n vss v = v(vcc) - v(amp)/4*sin(2*pi*v(freq)*1e9*time)

* thin-oxide nodes
* Bank 2 swings most in band 7 (1.3 V from select2), or with swap bank 0 in band 0 (1.44 V from select0),
* so the worst pair and run move with the case. step0 rises to 1.3 V with rf_en low.
bselect0 select0 vss v = 0.2
bselect1 select1 vss v = 0.2
bselect2 select2 vss v = 0.2
bbank0_p bank0_p vss v = 0.5 + (0.3 + (swap > 0.5 ? 0.12*(7 - v(code)) : 0))*sin(2*pi*v(freq)*1e9*time)
bbank0_n bank0_n vss v = 0.5
bbank1_p bank1_p vss v = 0.5
bbank1_n bank1_n vss v = 0.5
bbank2_p bank2_p vss v = 0.5 + (0.3 + (swap > 0.5 ? 0 : 0.1*v(code)))*sin(2*pi*v(freq)*1e9*time)
bbank2_n bank2_n vss v = 0.5
bstep0 step0 vss v = 1.3*(1 - u(v(en) - 0.6))
bstep1 step1 vss v = 0.1
bstep2 step2 vss v = 0.1
btail_return tail_return vss v = 0

* core: base_p swings by 0.9 V peak against 0.5 on base_n, or with swap base_n by 1.0 against 0.5
btail tail vss v = 0.9
bbase_p base_p vss v = 1.6 + (swap > 0.5 ? 0.5 : 0.9)*sin(2*pi*v(freq)*1e9*time)
bbase_n base_n vss v = 1.6 - (swap > 0.5 ? 1.0 : 0.5)*sin(2*pi*v(freq)*1e9*time)

* vtune: 0.3 pF, and 2 Gohm to vss, or with swap 1.5 Gohm to vcc
* With enabled_leak another 1 Gohm to vss leaks while en is high, so the largest current needs en high.
cload vtune vss 0.3p
bleak vtune vss i = (swap > 0.5 ? (v(vtune) - v(vcc))/1.5e9 : v(vtune)/2e9) + enabled_leak*u(v(en) - 0.6)*v(vtune)/1e9

* supply: 4 mA from vcc
isupply vcc vss 4m

.ends vco
