* Whole logic in d_cosim, started in lock, on a 100 MHz reference
.param vdd=1.8

vref ref 0 pulse(0 {vdd} 0 150p 150p 4.85n 10n)

* Detector bits that change 0.5 ns after each rising reference edge: early on one cycle in
* three, and outside for ten cycles from cycle 30, which drops lock and restarts the trim
vearly early 0 pulse(0 {vdd} 0.5n 100p 100p 9.8n 30n)
voutside outside 0 pulse(0 {vdd} 300.5n 100p 100p 99.8n 2u)
vfdiv fdiv 0 pulse(0 {vdd} 2n 100p 100p 5n 10.3n)

* Logic. The bridge's thresholds leave an unknown band, which the wrapper must ride through.
ain [ref early outside fdiv] [ref_d early_d outside_d fdiv_d] logic_in
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

alogic [ref_d early_d outside_d fdiv_d]
+ [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d b1_d b0_d hold_d t2_d t1_d t0_d s4_d s3_d s2_d s1_d s0_d lock_d]
+ whole_logic
* 1 ps as on the loop bench, where the band and the trims must leave 0 V at once
.model whole_logic d_cosim simulation="ivlng" sim_args=["pll_logic_cosim.vvp"] delay=1p

aout [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d b1_d b0_d hold_d t2_d t1_d t0_d s4_d s3_d s2_d s1_d s0_d lock_d]
+ [p1 p0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 b1 b0 hold t2 t1 t0 s4 s3 s2 s1 s0 lock] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 0.5n 1.3u 0 20p
* On a 0.5 ns grid, so that 4.5 ns after each rising edge, just before the falling one, is a row
linearize
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata samples.txt v(early) v(outside) v(p1) v(p0) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(b1) v(b0) v(hold) v(t2) v(t1) v(t0) v(s4) v(s3) v(s2) v(s1) v(s0) v(lock)
.endc

.end
