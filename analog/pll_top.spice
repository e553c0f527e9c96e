* colpittsfracpll top level: the analog blocks and the wires between them
.subckt pll_top vdd vss ref_in clk_outp clk_outn fdiv refclk pd b0 b1 p0 p1 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
+ hold t0 t1 t2 s0 s1 s2 s3 s4 early outside

* bias
xbias vdd vss pd ib_vco ib_cp ib_div ib_dtc ib_buf vhold bias

* oscillator and its coils
xcoilp vdd outp coil
xcoiln vdd outn coil
xvco vdd vss outp outn vctrl b0 b1 ib_vco vco

* output buffer
xoutbuf vdd vss outp outn clk_outp clk_outn ib_buf outbuf

* divider chain, fdiv taken from the third cell's modulus output
xdiv0 vdd vss outp outn p0 mod1 clk1 mod0 ib_div div_cml
xdiv1 vdd vss clk1 p1 fdiv clk2 mod1 div_tspc
xdiv2 vdd vss clk2 vdd mod3 clk3 fdiv div_tspc
xdiv3 vdd vss clk3 vdd vdd clk4 mod3 div_tspc

* reference path
xrefbuf vdd vss ref_in refclk refbuf
xdtc vdd vss refclk dref c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ib_dtc dtc

* divider buffer at the detector
* The detector's div input gets the same driver and load as dref, because fdiv straight from the TSPC cell's
* modout rose in 127 ps against dref's 78 ps and held the loop's zero-charge point 9 to 25 ps off.
xnfdiv_b fdiv_b fdiv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter, about the detector clock pin's load on fdiv
xpfdiv_b fdiv_b fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnfdiv_pfd fdiv_pfd fdiv_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies the DTC's output inverter (xnout, xpout)
xpfdiv_pfd fdiv_pfd fdiv_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector, pump and filter
xpfd vdd vss dref fdiv_pfd up upb dn dnb early outside pfd
xcp vdd vss up upb dn dnb vctrl ib_cp vhold hold t0 t1 t2 s0 s1 s2 s3 s4 cp
xlpf vctrl vss lpf

* estimated wire loads between blocks
cw_outp outp vss 12f
cw_outn outn vss 12f
cw_vctrl vctrl vss 25f
cw_fdiv fdiv vss 10f
cw_refclk refclk vss 10f
cw_dref dref vss 5f
cw_fdiv_b fdiv_b vss 1f
* the DTC's own 2 fF on out and dref's 5 fF of wire
cw_fdiv_pfd fdiv_pfd vss 7f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_clk4 clk4 vss 2f
cw_ib_vco ib_vco vss 20f
cw_ib_cp ib_cp vss 20f
cw_ib_div ib_div vss 20f
cw_ib_dtc ib_dtc vss 20f
cw_ib_buf ib_buf vss 20f
cw_vhold vhold vss 20f
.ends pll_top
