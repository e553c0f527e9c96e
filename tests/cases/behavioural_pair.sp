* Behavioural oscillator and two behavioural dividers at a fixed vctrl
.include ../../behavioural/nominal.param
.include ../../behavioural/vco.spice
.include ../../behavioural/divider.spice
.param vdd=1.8

* supply, tuning and bias
vdd vdd 0 {vdd}
vctrl vctrl 0 0.7
vb0 b0 0 {vdd}
vb1 b1 0 0
iib vdd ib 100u

* modulus 29, then 30, 31 and 29, each change about 5 ns before a divider edge
vp0 p0drive 0 pwl(0 {vdd} 54.9n {vdd} 54.95n 0 117.8n 0 117.85n {vdd})
vp1 p1drive 0 pwl(0 0 54.9n 0 54.95n {vdd} 160.4n {vdd} 160.45n 0)
rp0 p0drive p0 1k
rp1 p1drive p1 1k

* one divider latches P late in the interval, the other early
xvco vdd 0 outp outn vctrl b0 b1 ib vco_behavioural
xlate vdd 0 outp outn p0 p1 fdiv_late divider_behavioural sample=24
xearly vdd 0 outp outn p0 p1 fdiv_early divider_behavioural sample=4
cload_late fdiv_late 0 10f
cload_early fdiv_early 0 10f

.options method=trap
.tran 1p 200n 0 20p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata behavioural_pair.txt v(outp) v(outn) v(fdiv_late) v(fdiv_early) v(p0) v(p1) i(vdd)
.endc
.end
