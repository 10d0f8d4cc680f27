* behavioural oscillator and dividers, fitted at this corner
* The oscillator's varactors load vtune, and C3 counts them, so the stand-in keeps that capacitance.
cvtune_load vtune 0 {vtune_load}

* The divider output runs at the oscillator's frequency over twice the modulus of the cycle. Its edges
* are the only events of the stand-in, so the run needs no time steps at the oscillator's rate.
* The tuning curve fosc, in GHz against vtune, is the oscillator's fit at this corner.
bdivider fdiv 0 v = v(fosc) / (2 * (8 + (4 * v(m2) + 2 * v(m1) + v(m0)) / {vdd}))
adivider fdiv div_early divider_fit
.model divider_fit d_osc(cntl_array=[0 1] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
adivider_out [div_early] [div_clk] divider_out
.model divider_out dac_bridge(out_low=0 out_high={vdd} t_rise=40p t_fall=40p)

* modulator clocked by the stand-in's program-load strobe
* The strobe is the divider's falling edge, half a period after its rising one. Any strobe that leaves the
* modulator's output settled before the next one gives the same moduli through the register below, so
* the settling run need not wait for the transistor divider's own strobe delay. The modulator's output
* moves one kit flop's clock-to-output delay after the strobe (d_cosim's delay, set by the bench).
vmash_reset rst_n 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 5n 0 5.05n {vdd})
vmash_frac frac_en 0 {vdd}
vmash_dither dither_en 0 0
amash_in [dither_en frac_en rst_n] [dither_en_d frac_en_d rst_n_d] logic_in
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
astrobe div_early strobe_d strobe_model
.model strobe_model d_inverter(rise_delay=1e-12 fall_delay=1e-12)
amash [dither_en_d frac_en_d rst_n_d strobe_d] [w2 w1 w0] mash

* program register, as in the divider: the strobe loads the word then on p0..p2 for the next period
aload2 w2 strobe_d null null l2 l2_b word_register
aload1 w1 strobe_d null null l1 l1_b word_register
aload0 w0 strobe_d null null l0 l0_b word_register

* The stand-in's period follows its word at once, so the word moves 1 ps after the divider edge.
aword2 l2 div_early null null m2_d m2_b word_register
aword1 l1 div_early null null m1_d m1_b word_register
aword0 l0 div_early null null m0_d m0_b word_register
.model word_register d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)
amodulus_out [m2_d m1_d m0_d] [m2 m1 m0] modulus_out
.model modulus_out dac_bridge(out_low=0 out_high={vdd} t_rise=1p t_fall=1p)
