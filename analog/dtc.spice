* 10-bit constant-slope DTC
.subckt dtc vdd vss in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib

* ramp current
* gm/ID 9 at 5 uA/um and L = 1 for matching, mirrored 1:6 to 120 uA
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmramp tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
* L = 0.5 gives the steering pair a cascode gain near 80, so the ramp current does not follow the ramp voltage
xmsteer ramp steer tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdump vdd steer_b tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input stage and steering
* The current is dumped as soon as out rises. Left on, it would drain the tail to ground for a code-dependent
* time, and the kick through the mirror's gate would still be there on the next edge. steer_b lags steer by one
* inverter, so the tail always has a path at the start of the ramp.
* input inverter about 4 fF on refbuf; the NOR is sized for the 8 um steering gate
xnin in_b in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpin in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsteera steer in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsteerb steer out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in_b switches last, so its PMOS sits next to steer: the stack node then rests at vdd while out is low, and
* the rising edge never waits on it. With the order swapped it floated near |Vtp| between edges.
xpsteera steer_stack out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsteerb steer in_b steer_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndump steer_b steer vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdump steer_b steer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset window
* res_high_po near 47 kohm with 60 fF holds the reset for 1.4 to 2.5 ns after the falling edge of in
xrslow in_b slow vss sky130_fd_pr__res_high_po w=0.35 l=50
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* small gates: their delays only set the order of the reset and preset edges
xnlate late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate late slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwindowa window_b in_b window_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwindowb window_stack late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwindowa window_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwindowb window_b late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnwindow window window_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwindow window window_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnwindowd1 window_d1 window vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwindowd1 window_d1 window vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnwindowd window_d window_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpwindowd window_d window_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The plates are released before the reset switches close and move only after they open: preset falls on window
* and rises on the delayed window_d, while reset_b needs both.
xnreseta reset_b window reset_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnresetb reset_stack window_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreseta reset_b window vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpresetb reset_b window_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpreseta preset window vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnpresetb preset window_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xppreseta preset_stack window vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppresetb preset window_d preset_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W = 6 at L = 0.25: about 1 kohm, 0.13 ns on the ramp node, and under 20 pA of leakage at 125 C
xmresetramp ramp reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the fine node reaches the ramp node divided by 64, so a slower switch is enough
xmresetfine fine reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thermometer decode of c9 c8 c7
* A unary top segment keeps every major carry down to one 2-unit capacitor against the rest, for DNL under mismatch.
* The gates are small because they settle within the reset window.
xnt0a therm_b0 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt0b therm_b0 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt0c therm_b0 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt0a t0_stack1 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpt0b t0_stack2 c8 t0_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpt0c therm_b0 c7 t0_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnt1a therm_b1 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt1b therm_b1 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt1a t1_stack c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt1b therm_b1 c8 t1_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt2a therm_b2 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt2b therm_b2 c8 t2_nstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnt2c t2_nstack c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt2a therm_b2 c9 t2_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt2b t2_pstack c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt2c t2_pstack c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt3 therm_b3 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpt3 therm_b3 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt4a therm_b4 c9 t4_nstack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt4b t4_nstack c8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt4c t4_nstack c7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt4a therm_b4 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt4b therm_b4 c8 t4_pstack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt4c t4_pstack c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt5a therm_b5 c9 t5_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt5b t5_stack c8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt5a therm_b5 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt5b therm_b5 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt6a therm_b6 c9 t6_stack1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnt6b t6_stack1 c8 t6_stack2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnt6c t6_stack2 c7 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpt6a therm_b6 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt6b therm_b6 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt6c therm_b6 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input stages of c6 to c0, minimum size because each drives one unit driver
xnc0 c0_b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc0 c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc1 c1_b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc1 c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc2 c2_b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc2 c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc3 c3_b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc3 c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc4 c4_b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc4 c4_b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc5 c5_b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc5 c5_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc6 c6_b c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc6 c6_b c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* plate drivers
* Drive strength follows each plate's capacitance on the ramp node, so the drop across the drivers while the ramp
* runs scales with the weight and only trims the gain. The fine array sits behind the bridge and takes unit drivers.
xndt0a plate_t0 therm_b0 dt0_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt0b dt0_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt0a plate_t0 therm_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt0b plate_t0 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndt1a plate_t1 therm_b1 dt1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt1b dt1_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt1a plate_t1 therm_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt1b plate_t1 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndt2a plate_t2 therm_b2 dt2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt2b dt2_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt2a plate_t2 therm_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt2b plate_t2 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndt3a plate_t3 therm_b3 dt3_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt3b dt3_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt3a plate_t3 therm_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt3b plate_t3 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndt4a plate_t4 therm_b4 dt4_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt4b dt4_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt4a plate_t4 therm_b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt4b plate_t4 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndt5a plate_t5 therm_b5 dt5_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt5b dt5_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt5a plate_t5 therm_b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt5b plate_t5 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndt6a plate_t6 therm_b6 dt6_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndt6b dt6_stack preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdt6a plate_t6 therm_b6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpdt6b plate_t6 preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnd0a plate0 c0_b d0_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd0b d0_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd0a plate0 c0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd0b plate0 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnd1a plate1 c1_b d1_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd1b d1_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1a plate1 c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd1b plate1 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnd2a plate2 c2_b d2_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2b d2_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd2a plate2 c2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd2b plate2 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnd3a plate3 c3_b d3_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3b d3_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd3a plate3 c3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd3b plate3 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnd4a plate4 c4_b d4_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4b d4_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd4a plate4 c4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd4b plate4 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnd5a plate5 c5_b d5_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd5b d5_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd5a plate5 c5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd5b plate5 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnd6a plate6 c6_b d6_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd6b d6_stack preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd6a plate6 c6_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xpd6b plate6 preset vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xnoffset plate_offset preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoffset plate_offset preset vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* comparator
* trip point 0.84 V at tt, below the preset range at every corner
* small PMOS, so the gate capacitance on the ramp node stays flat over the preset range
xntrip1 trip_b ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptrip1 trip_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls the ramp node to ground once out rises, so the first inverter never rests near its trip point
xmfinish ramp out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* fan-out near 3 into the detector's clock pin
xntrip2 trip trip_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptrip2 trip trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnout out trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout out trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coarse array on the ramp node, 2 units a thermometer step and 1 unit for c6
xct0_0 ramp plate_t0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct0_1 ramp plate_t0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct1_0 ramp plate_t1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct1_1 ramp plate_t1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_0 ramp plate_t2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct2_1 ramp plate_t2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_0 ramp plate_t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct3_1 ramp plate_t3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct4_0 ramp plate_t4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct4_1 ramp plate_t4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct5_0 ramp plate_t5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct5_1 ramp plate_t5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct6_0 ramp plate_t6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xct6_1 ramp plate_t6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc6_0 ramp plate6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* fine array on the fine node, c5 to c0
xc5_0 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_1 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_2 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_3 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_4 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_5 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_6 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_7 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_8 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_9 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_10 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_11 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_12 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_13 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_14 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_15 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_16 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_17 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_18 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_19 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_20 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_21 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_22 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_23 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_24 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_25 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_26 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_27 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_28 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_29 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_30 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc5_31 fine plate5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_0 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_1 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_2 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_3 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_4 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_5 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_6 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_7 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_8 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_9 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_10 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_11 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_12 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_13 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_14 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc4_15 fine plate4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_0 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_1 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_2 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_3 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_4 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_5 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_6 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc3_7 fine plate3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_0 fine plate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_1 fine plate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_2 fine plate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc2_3 fine plate2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_0 fine plate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc1_1 fine plate1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xc0_0 fine plate0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* bridge, span and offset
* The bridge is one unit grown by the estimated 4 fF on the fine node, so the fine array weighs 63/64 of a coarse unit.
xcbridge ramp fine sky130_fd_pr__cap_mim_m3_1 w=1.015 l=1.015
* sets the preset span to about 0.56 V
xcspan ramp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* Two units that always switch pull the ramp node below vdd for every code, so the reset switch never sits at zero bias.
xcoffset_0 ramp plate_offset sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcoffset_1 ramp plate_offset sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* estimated wire loads
cwramp ramp vss 5f
cwfine fine vss 4f
cwtail tail vss 2f
cwpreset preset vss 5f
cwresetb reset_b vss 3f
cwin in vss 2f
cwout out vss 2f
.ends dtc
