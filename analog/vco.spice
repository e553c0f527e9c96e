* Differential noise-shifting Colpitts oscillator with inversion-mode varactors and a 2-bit MIM bank
.subckt vco vdd vss outp outn vctrl b0 b1 ib

* tail mirror, 1.4 to 1.8 mA from the diode's share of 200 uA of ib
* The diode is twice the tail's length because its flicker reaches the tail multiplied by the current ratio and
* falls with its area. With unequal lengths its width was set on the tail current rather than by matching
* its fingers to the tail's.
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=26.6 l=1 nf=4 ad=3.857 as=3.857 pd=27.76 ps=27.76
* 0.6 kohm against 2.5 pF and the tail's own 1.2 pF of gate keep the bias cell's noise out of the tail above
* 70 MHz. Below that the resistor's own noise sits on the tail gate, so it is kept small. The filter is the
* amplitude loop's main pole, and 20 kohm with 2 pF took 100 ns to settle.
xrmirror ib mirror vss sky130_fd_pr__res_high_po w=1.41 l=1.4
xcmirror mirror vss sky130_fd_pr__cap_mim_m3_1 w=35.36 l=35.36

* amplitude loop
* Each detector is an NMOS of the tail's length whose gate also takes the tank swing through 100 fF. Its mean
* current grows with the square of the swing, so it takes ib away from the diode and lowers the tail, most at
* ff_cold. The gate rests at 0.9 of the diode's voltage, so a small swing does little, and it follows the NMOS
* threshold over corners (not exactly the diode's, which is twice as long), so the loop holds the swing rather than vdd/R.
* w=4 each sets that strength against the diode, and 100 fF is about six times the gate's 16 fF.
xmdetectp ib detectp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdetectn ib detectn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdetectp outp detectp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcdetectn outn detectn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
* 51 and 450 kohm in the kit's model, which counts the heads and the narrow width (the 1:9 is what matters),
* 1.5 uA of ib each
xrdetectp ib detectp vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdetectlowp detectp vss vss sky130_fd_pr__res_high_po w=0.35 l=450
xrdetectn ib detectn vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdetectlown detectn vss vss sky130_fd_pr__res_high_po w=0.35 l=450
* 7 um fingers
xmtail tail mirror vss vss sky130_fd_pr__nfet_01v8 w=252 l=0.5 nf=36 ad=36.54 as=36.54 pd=262.4 ps=262.4

* tail switches
* gm/ID 13 at 0.9 mA each, as wider switches only load the sources and cost start-up margin
xmswitchp sourcep sourcen tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xmswitchn sourcen sourcep tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* Colpitts core, gates on vdd
* gm/ID 14 at 0.7 mA (ss_hot) gives 10 mS, twice the 1/(n Rp) of 4.6 mS that start-up needs
xmcorep outp vdd sourcep vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8
xmcoren outn vdd sourcen vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=14.5 pd=105.8 ps=105.8

* feedback divider
* 1 pF against about 0.3 pF at the source puts n = 0.75 of the drain swing on the source
xcfeedp outp sourcep sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcfeedn outn sourcen sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcshared sourcep sourcen sky130_fd_pr__cap_mim_m3_1 w=5.48 l=5.48

* fixed tank capacitance
* PMOS in inversion rather than MIM, because MIM moves 13% between corners and this is nearly half the tank.
* Channel and well sit on the tank node and the gate at 0.5 V, so the oxide sees the tank peak less 0.5 V.
* 0.25 um long for a Q of about 250 at 3 GHz. 66 fingers of 4.95 um set the band centres after the well diodes
* below and the detectors' coupling.
xmfixedp outp bias_fixed outp outp sky130_fd_pr__pfet_01v8 w=327 l=0.25 nf=66 ad=47.42 as=47.42 pd=346.1 ps=346.1
xmfixedn outn bias_fixed outn outn sky130_fd_pr__pfet_01v8 w=327 l=0.25 nf=66 ad=47.42 as=47.42 pd=346.1 ps=346.1

* gate levels, 10 uA ladder
* bias_top (0.98 vdd) is the gate level of the top segment and its slices, filtered like the other taps
xrladder0 vdd bias_top vss sky130_fd_pr__res_high_po w=0.35 l=4
xrladder1 bias_top bias_high vss sky130_fd_pr__res_high_po w=0.35 l=67.1
xcbias_top bias_top vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xrladder2 bias_high bias_low vss sky130_fd_pr__res_high_po w=0.35 l=38.3
xrladder3 bias_low bias_fixed vss sky130_fd_pr__res_high_po w=0.35 l=32.8
xrladder4 bias_fixed vss vss sky130_fd_pr__res_high_po w=0.35 l=54.7
xcbias_high bias_high vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcbias_low bias_low vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcbias_fixed bias_fixed vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* varactors
* The channel side takes the tank swing through a MIM and sits at vctrl through 10 kohm, and the gate is
* held at a fixed level, so the capacitance falls as vctrl rises and no terminal goes above the tank.
* Three segments with staggered gate levels keep the gain flat over the control range. The top one is
* 2 um long because the lower threshold moves its transition up towards the top of the range.
* low segment, gate at 0.8 V, transition near vctrl = 0.35 V
xccouplep_low outp tunep_low sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
xccouplen_low outn tunen_low sky130_fd_pr__cap_mim_m3_1 w=5.87 l=5.87
xmvarp_low tunep_low bias_low tunep_low vss sky130_fd_pr__nfet_01v8 w=3.46 l=1 nf=1 ad=1.003 as=1.003 pd=7.5 ps=7.5
xmvarn_low tunen_low bias_low tunen_low vss sky130_fd_pr__nfet_01v8 w=3.46 l=1 nf=1 ad=1.003 as=1.003 pd=7.5 ps=7.5
xrtunep_low tunep_low vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10.9
xrtunen_low tunen_low vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10.9
* middle segment, gate at 1.15 V, transition near 0.6 V
xccouplep_mid outp tunep_mid sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xccouplen_mid outn tunen_mid sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02
xmvarp_mid tunep_mid bias_high tunep_mid vss sky130_fd_pr__nfet_01v8 w=9.94 l=1 nf=3 ad=1.922 as=1.922 pd=14.41 ps=14.41
xmvarn_mid tunen_mid bias_high tunen_mid vss sky130_fd_pr__nfet_01v8 w=9.94 l=1 nf=3 ad=1.922 as=1.922 pd=14.41 ps=14.41
xrtunep_mid tunep_mid vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10.9
xrtunen_mid tunen_mid vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10.9
* top segment, gate on bias_top, transition near 1.1 V
xccouplep_top outp tunep_top sky130_fd_pr__cap_mim_m3_1 w=11.98 l=11.98
xccouplen_top outn tunen_top sky130_fd_pr__cap_mim_m3_1 w=11.98 l=11.98
xmvarp_top tunep_top bias_top tunep_top vss sky130_fd_pr__nfet_01v8 w=5.89 l=2 nf=2 ad=0.854 as=0.854 pd=6.47 ps=6.47
xmvarn_top tunen_top bias_top tunen_top vss sky130_fd_pr__nfet_01v8 w=5.89 l=2 nf=2 ad=0.854 as=0.854 pd=6.47 ps=6.47
xrtunep_top tunep_top vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10.9
xrtunen_top tunen_top vctrl vss sky130_fd_pr__res_high_po w=0.35 l=10.9

* band-switched varactor slices
* The gain rises with the cube of frequency, so each band bit takes a slice of the middle and top segments
* out of tuning in the higher bands by pulling its gate down. Weights are 1 and 2 slices of 6%.
* Both levels come from the ladder. An off gate rests at bias_fixed rather than vss, because its channel
* rides up to vctrl plus the swing.
xmslicetgn0 bias_high on0 slice_mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicetgp0 bias_high off0 slice_mid0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicedown0 slice_mid0 off0 bias_fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcslice_mid0 slice_mid0 vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xmslicetopn0 bias_top on0 slice_top0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicetopp0 bias_top off0 slice_top0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicetopdown0 slice_top0 off0 bias_fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcslice_top0 slice_top0 vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xmslicep_mid0 tunep_mid slice_mid0 tunep_mid vss sky130_fd_pr__nfet_01v8 w=0.73 l=1 nf=1 ad=0.2117 as=0.2117 pd=2.04 ps=2.04
xmslicen_mid0 tunen_mid slice_mid0 tunen_mid vss sky130_fd_pr__nfet_01v8 w=0.73 l=1 nf=1 ad=0.2117 as=0.2117 pd=2.04 ps=2.04
xmslicep_top0 tunep_top slice_top0 tunep_top vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmslicen_top0 tunen_top slice_top0 tunen_top vss sky130_fd_pr__nfet_01v8 w=0.45 l=2 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48
xmslicetgn1 bias_high on1 slice_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicetgp1 bias_high off1 slice_mid1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicedown1 slice_mid1 off1 bias_fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcslice_mid1 slice_mid1 vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xmslicetopn1 bias_top on1 slice_top1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicetopp1 bias_top off1 slice_top1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmslicetopdown1 slice_top1 off1 bias_fixed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcslice_top1 slice_top1 vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xmslicep_mid1 tunep_mid slice_mid1 tunep_mid vss sky130_fd_pr__nfet_01v8 w=1.45 l=1 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmslicen_mid1 tunen_mid slice_mid1 tunen_mid vss sky130_fd_pr__nfet_01v8 w=1.45 l=1 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xmslicep_top1 tunep_top slice_top1 tunep_top vss sky130_fd_pr__nfet_01v8 w=0.86 l=2 nf=1 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xmslicen_top1 tunen_top slice_top1 tunen_top vss sky130_fd_pr__nfet_01v8 w=0.86 l=2 nf=1 ad=0.2494 as=0.2494 pd=2.3 ps=2.3

* band bit 0, one unit
* The switch closes when the bit is low, so band 0 has the whole bank in and the lowest frequency.
* Open, the switch's channel side is biased at vdd/2 through 200 kohm dividers from a copy of the bit,
* so that the swing neither forward-biases its junctions nor turns it on.
* input stage, 3.8 fF to the logic
xminvn0 on0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvp0 on0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcopyn0 off0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcopyp0 off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcbankp0 outp bankp0 sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
xcbankn0 outn bankn0 sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78
* 27 ohm on, a bank Q of about 50 at 2.8 GHz
xmbank0 bankp0 on0 bankn0 vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=4.06 pd=29.16 ps=29.16
xrbiasp0 off0 bankp0 vss sky130_fd_pr__res_high_po w=0.35 l=218.8
xrpullp0 bankp0 vss vss sky130_fd_pr__res_high_po w=0.35 l=218.8
xrbiasn0 off0 bankn0 vss sky130_fd_pr__res_high_po w=0.35 l=218.8
xrpulln0 bankn0 vss vss sky130_fd_pr__res_high_po w=0.35 l=218.8

* band bit 1, two units
xminvn1 on1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminvp1 on1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcopyn1 off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcopyp1 off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcbankp1 outp bankp1 sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59
xcbankn1 outn bankn1 sky130_fd_pr__cap_mim_m3_1 w=9.59 l=9.59
xmbank1 bankp1 on1 bankn1 vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xrbiasp1 off1 bankp1 vss sky130_fd_pr__res_high_po w=0.35 l=218.8
xrpullp1 bankp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=218.8
xrbiasn1 off1 bankn1 vss sky130_fd_pr__res_high_po w=0.35 l=218.8
xrpulln1 bankn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=218.8

* estimated wire loads
cwireoutp outp vss 10f
cwireoutn outn vss 10f
* n-well of each fixed PMOS to the substrate, which the kit's pfet model leaves out
* 66 fingers at 0.54 um pitch and 4.95 um wide, 0.2 um well enclosure and a 1.3 um tap strip: 37 x 7 um,
* 259 um2 and 88 um of edge
xdwellp vss outp sky130_fd_pr__model__parasitic__diode_pd2nw area=259 perim=88
xdwelln vss outn sky130_fd_pr__model__parasitic__diode_pd2nw area=259 perim=88
cwiredetectp detectp vss 1f
cwiredetectn detectn vss 1f
cwiresourcep sourcep vss 5f
cwiresourcen sourcen vss 5f
cwiretail tail vss 5f
cwiremirror mirror vss 2f
cwirebias_high bias_high vss 2f
cwirebias_low bias_low vss 2f
cwirebias_fixed bias_fixed vss 2f
cwiretunep_low tunep_low vss 1f
cwiretunen_low tunen_low vss 1f
cwiretunep_mid tunep_mid vss 1f
cwiretunen_mid tunen_mid vss 1f
cwiretunep_top tunep_top vss 1f
cwiretunen_top tunen_top vss 1f
cwireslice_mid0 slice_mid0 vss 1f
cwireslice_mid1 slice_mid1 vss 1f
cwireslice_top0 slice_top0 vss 1f
cwireslice_top1 slice_top1 vss 1f
cwirebias_top bias_top vss 2f
cwirebankp0 bankp0 vss 2f
cwirebankn0 bankn0 vss 2f
cwirebankp1 bankp1 vss 2f
cwirebankn1 bankn1 vss 2f
cwireon0 on0 vss 2f
cwireon1 on1 vss 2f

.ends vco
