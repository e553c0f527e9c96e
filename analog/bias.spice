* bias: vdd/4 across res_high_po sets every output current, plus vhold
.subckt bias vdd vss pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold

* power-down input stage
xm1 run pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter, about 2 fF on pd
xm2 run pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 off run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the vhold switch
xm4 off run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference voltage, vdd/4
* The switch sits at the foot so that vref rises to vdd in power-down, which cuts off the amplifier's input pair.
xr1 vdd vr1 vss sky130_fd_pr__res_high_po w=0.35 l=86 $ 86 kohm units: 5 uA
xr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=86
xr3 vr2 vref vss sky130_fd_pr__res_high_po w=0.35 l=86
xr4 vref vref_foot vss sky130_fd_pr__res_high_po w=0.35 l=86
xm5 vref_foot run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 670 ohm, 0.2% of the divider

* reference current
xm6 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two 5 uA units, gm/ID 12 at 0.65 uA/um
xr5 sense vss vss sky130_fd_pr__res_high_po w=0.35 l=90 $ two in parallel, 45 kohm: 10 uA, l=90 trims ib_vco to 200 uA at tt
xr6 sense vss vss sky130_fd_pr__res_high_po w=0.35 l=90

* error amplifier
xm7 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 5 uA tail
xm8 load sense tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 15 at 2.5 uA, PMOS for the 0.45 V input
xm9 pbias vref tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm10 load load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.7 V at 2.5 uA, near the pbias level
xm11 pbias load vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The sink is two l=8 devices in series because a single l=20 device falls into a model bin that sinks 65 uA at ss and 125 C.
xm12 start pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 20 uA when running, beats the sink 4 to 1 at ff_cold
xm13 start run sink_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2 to 6 uA over corners
xm14 sink_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 start run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in power-down
xm16 kick start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xm17 kick start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 56 uA pull on pbias while dead

* power-down clamp
xm19 pbias run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls 4 pF of mirror gates to vdd in a few ns

* output mirrors
* Units of w=8 l=1 (gm/ID 12, gm/gds 440) hold each current within 2% for a pin between 0.4 V and 1.0 V.
xm20 ib_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=40 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ 40 units, 200 uA
xm21 ib_cp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 units, 10 uA
xm22 ib_div pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 10 units, 50 uA
xm23 ib_dtc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 4 units, 20 uA
xm24 ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 10 units, 50 uA

* hold voltage, vdd/4
xm25 vhold_top off vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 280 ohm, 0.6% of the divider
xr7 vhold_top vh1 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ 11.3 kohm units: 8.2 kohm source, 9.6 at ss_hot
xr8 vh1 vh2 vss sky130_fd_pr__res_high_po w=0.35 l=10
xr9 vh2 vhold vss sky130_fd_pr__res_high_po w=0.35 l=10
xr10 vhold vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* estimated wire loads
c1 pbias vss 40f
c2 sense vss 5f
c3 vref vss 5f
c4 ib_vco vss 10f
c5 ib_cp vss 10f
c6 ib_div vss 10f
c7 ib_dtc vss 10f
c8 ib_buf vss 10f
c9 vhold vss 10f
.ends bias
