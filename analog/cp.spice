* cp: current-steering charge pump with replica feedback, trim, bleed DAC and hold
.subckt cp vdd vss up upb dn dnb vctrl ib vhold hold t0 t1 t2 s0 s1 s2 s3 s4

* reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12 at 10 uA, L = 2 for mirror accuracy
xmpbn mirror_p ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* trim mirror
* Every leg repeats one 2 um unit. Wider single devices gave steps 10% to 40% off, from the width effect on Vth.
xmpbp1 mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA unit, gm/ID 11 at L = 0.5
xmpbp2 mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbp3 mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbp4 mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink reference, (4 + t) x 2.5 uA
xmtr01 sink_gate mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four fixed units, then 1, 2 and 4 switched by t0 to t2
xmtr02 sink_gate mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr03 sink_gate mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr04 sink_gate mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr11 trim_t0 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr21 trim_t1 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr22 trim_t1 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr31 trim_t2 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr32 trim_t2 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr33 trim_t2 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtr34 trim_t2 mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The trim switches sit at the drains, since 20 mV at a source would cost 20% of a leg.
xmts1 trim_t0 t0 sink_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 V of gate drive above sink_gate
xmts2 trim_t1 t1 sink_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmts3 trim_t2 t2 sink_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 13 at 2 uA/um, a quarter of the sink

* pump core
xmsink sink_out sink_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 80 uA, 0.12 V saturation voltage leaves room at vctrl = 0.35 V
xmsrc source_out source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ gm/ID 9 at 2.5 uA/um, eight times the gate diode

* steering switches
xmupo vctrl upb source_out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 75 mV across the switch at vctrl = 1.4 V
xmupr replica up source_out vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdno vctrl dn sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 mV across the switch at vctrl = 0.35 V
xmdnr replica dnb sink_out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica node
xcrep1 replica vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 7.2 pF: dominant pole, and 11 mV of droop in a one-sided 1 ns pulse
xcrep2 replica vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrep3 replica vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcrep4 replica vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* matching amplifier
* The source gate diode carries a fixed 10 uA plus the two pairs' difference currents, so the loop holds
* the replica node (where both currents go between pulses) at vctrl over the whole control range.
xmfix source_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, an eighth of the sink
xmpd gate_diode source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ an eighth of the source
xmpds source_gate vss gate_diode vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on: gives the diode the source's own drain voltage
xmtn n_tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA tail
xmn1 fold_a replica n_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, gm/ID 22 at 2.5 uA, covers 0.6 V to the top of the range; 6 um2 for 2 mV of offset
xmn2 fold_b vctrl n_tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp p_tail mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 10 uA tail: more gain where only this pair works
xmp3 fold_c replica p_tail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 15 at 2.5 uA, covers the range up to 0.9 V
xmp4 fold_d vctrl p_tail vdd sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmf1 fold_a fold_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ L = 0.15 for 0.6 V of Vsg, which keeps the n pair drains near 1.2 V at ff_cold; W = 24 for matching
xmf1m cascode_a fold_a vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmf2 fold_b fold_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmf2m cascode_b fold_b vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmf3 fold_c fold_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L = 2, gm/gds 170
xmf3m source_gate fold_c vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf4 fold_d fold_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf4m fold_a fold_d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror cascodes
* The short p mirrors have a gm/gds of 8, so cascodes hold their outputs at the diodes' drain voltage.
xmc1 source_gate cascode_gate cascode_a vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2 fold_c cascode_gate cascode_b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb1 cascode_mid cascode_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two diodes set the cascode gate two Vsg below vdd
xmcb2 cascode_gate cascode_gate cascode_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb3 cascode_gate ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold
xmhi1 hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input stage
xmhi2 hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhi3 hold_on hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhi4 hold_on hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmhn sink_gate hold_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp source_gate hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhv1 vctrl hold_on vhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm with xmhv2, small beside the 10 kohm of vhold
xmhv2 vctrl hold_n vhold vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhr1 replica hold_on vhold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhr2 replica hold_n vhold vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed reference
xmbr1 bleed_gate ib bleed_stack1 vss sky130_fd_pr__nfet_01v8 w=0.87 l=8 nf=1 ad=0.2523 as=0.2523 pd=2.32 ps=2.32 $ W/L 1/150 of the reference diode: about 60 nA, 15 nA a unit
xmbr2 bleed_stack1 ib bleed_stack2 vss sky130_fd_pr__nfet_01v8 w=0.87 l=8 nf=1 ad=0.2523 as=0.2523 pd=2.32 ps=2.32
xmbr3 bleed_stack2 ib bleed_stack3 vss sky130_fd_pr__nfet_01v8 w=0.87 l=8 nf=1 ad=0.2523 as=0.2523 pd=2.32 ps=2.32
xmbr4 bleed_stack3 ib vss vss sky130_fd_pr__nfet_01v8 w=0.87 l=8 nf=1 ad=0.2523 as=0.2523 pd=2.32 ps=2.32

* bleed mirror
* The diode and every leg repeat one 1 um unit, because a 0.42 um device carried 8 times its share.
xmbd1 bleed_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 nA at about 0.9 V of Vsg, the L = 2 table scaled to L = 4
xmbd2 bleed_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd3 bleed_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd4 bleed_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbf1 bleed_sink_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units feed the sink mirror's diode
xmbf2 bleed_sink_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbf3 bleed_sink_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbf4 bleed_sink_gate bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd1 bleed_sink_gate bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 8 holds the sink within 5% from 0.35 V to 1.4 V
xmsd2 bleed_sink_gate bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd3 bleed_sink_gate bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd4 bleed_sink_gate bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed inputs
xmbi0 s0_n s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input stage
xmbi1 s0_n s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbi2 s1_n s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbi3 s1_n s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbi4 s2_n s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbi5 s2_n s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbi6 s3_n s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbi7 s3_n s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbj0 s0_on s0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ true level for the sink legs
xmbj1 s0_on s0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbj2 s1_on s1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbj3 s1_on s1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbj4 s2_on s2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbj5 s2_on s2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbj6 s3_on s3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbj7 s3_on s3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsi1 s4_n s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi2 s4_n s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsi3 s4_on s4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsi4 s4_on s4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* source legs
* Every leg conducts at all times and is steered, so no mirror gate moves when the code changes.
xmbu0_1 bleed_source0 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the diode's unit
xmbu1_1 bleed_source1 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu1_2 bleed_source1 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu2_1 bleed_source2 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu2_2 bleed_source2 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu2_3 bleed_source2 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu2_4 bleed_source2 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_1 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_2 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_3 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_4 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_5 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_6 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_7 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbu3_8 bleed_source3 bleed_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink legs
xmbn0_1 bleed_sink0 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the diode's unit
xmbn1_1 bleed_sink1 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn1_2 bleed_sink1 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2_1 bleed_sink2 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2_2 bleed_sink2 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2_3 bleed_sink2 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn2_4 bleed_sink2 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_1 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_2 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_3 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_4 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_5 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_6 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_7 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbn3_8 bleed_sink3 bleed_sink_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* magnitude steering
* A leg that is off goes to the replica node, which the matching amplifier holds at vctrl, so a steered node
* hardly moves and puts almost no charge on vctrl. The amplifier takes the dumped current out of the source.
xmbo0 bleed_source_out s0_n bleed_source0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest switch: at most 0.3 uA, least charge on vctrl
xmbx0 replica s0_on bleed_source0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko0 bleed_sink_out s0_on bleed_sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkx0 replica s0_n bleed_sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbo1 bleed_source_out s1_n bleed_source1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbx1 replica s1_on bleed_source1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko1 bleed_sink_out s1_on bleed_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkx1 replica s1_n bleed_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbo2 bleed_source_out s2_n bleed_source2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbx2 replica s2_on bleed_source2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko2 bleed_sink_out s2_on bleed_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkx2 replica s2_n bleed_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbo3 bleed_source_out s3_n bleed_source3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbx3 replica s3_on bleed_source3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmko3 bleed_sink_out s3_on bleed_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkx3 replica s3_n bleed_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bleed sign
* s4 = 0 sources into vctrl and s4 = 1 sinks from it, so codes 0 and 16 both mean no bleed.
* The side not in use goes to the replica node with its legs still on.
xmss1 vctrl s4_on bleed_source_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ smallest switch, as in the legs
xmss2 replica s4_n bleed_source_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmss3 vctrl s4_on bleed_sink_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmss4 replica s4_n bleed_sink_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cw1 vctrl vss 10f
cw2 replica vss 5f
cw3 source_out vss 5f
cw4 sink_out vss 5f
cw5 source_gate vss 5f
cw6 sink_gate vss 5f
cw7 up vss 3f
cw8 upb vss 3f
cw9 dn vss 3f
cw10 dnb vss 3f
cw11 bleed_source_out vss 2f
cw12 bleed_sink_out vss 2f
.ends cp
