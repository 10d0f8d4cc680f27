* coil

.subckt coil tap_p tap_n ct

* winding halves
* The series loss carries the top metal's temperature coefficient, so Q is 11 at 27 C, 8.2 at 125 C and 14.4 at -40 C.
l_p tap_p loss_p 0.5n ; half of the 1.0 nH across the taps, chosen with the core current from the budget in vco.spice
r_p loss_p ct 2.25 tc1=0.0035 ; series loss for a Q of 11 at 8.2 GHz across the taps, with the capacitance below
l_n tap_n loss_n 0.5n ; as l_p
r_n loss_n ct 2.25 tc1=0.0035 ; as r_p

* interwinding and substrate
* The substrate capacitance returns to the centre tap, which is an AC ground at vcc.
c_winding tap_p tap_n 6f ; estimated interwinding capacitance of the larger winding
c_sub_p tap_p ct 18f ; estimated substrate capacitance of one half
c_sub_n tap_n ct 18f ; as c_sub_p

.ends coil
