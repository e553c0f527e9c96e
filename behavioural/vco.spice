* Behavioural stand-in for the vco cell, tuned by the vco_* parameters of a fit include
.subckt vco_behavioural vdd vss outp outn vctrl b0 b1 ib

* input loads
cvctrl vctrl vss {vco_cvctrl}
cb0 b0 vss 5f
cb1 b1 vss 5f

* band code and control
econtrol control 0 vctrl vss 1
bsupply supply 0 v = max(v(vdd,vss), 0.1)
bbit0 bit0 0 v = 0.5*(1 + tanh(40*(v(b0,vss)/v(supply) - 0.5)))
bbit1 bit1 0 v = 0.5*(1 + tanh(40*(v(b1,vss)/v(supply) - 0.5)))

* tuning curves in GHz
* Each band is its fitted cubic inside the fitted vctrl span and the tangent line outside it, so the
* cubic never runs away when the loop drives vctrl past the table.
bu0 u0 0 v = min(max(v(control), {vco_band0_low}), {vco_band0_high}) - {vco_vref}
bband0 band0 0 v = 1e-9*({vco_band0_a0} + v(u0)*({vco_band0_a1} + v(u0)*({vco_band0_a2} + v(u0)*{vco_band0_a3}))
+ + (v(control) - {vco_vref} - v(u0))*({vco_band0_a1} + v(u0)*(2*{vco_band0_a2} + 3*{vco_band0_a3}*v(u0))))
bu1 u1 0 v = min(max(v(control), {vco_band1_low}), {vco_band1_high}) - {vco_vref}
bband1 band1 0 v = 1e-9*({vco_band1_a0} + v(u1)*({vco_band1_a1} + v(u1)*({vco_band1_a2} + v(u1)*{vco_band1_a3}))
+ + (v(control) - {vco_vref} - v(u1))*({vco_band1_a1} + v(u1)*(2*{vco_band1_a2} + 3*{vco_band1_a3}*v(u1))))
bu2 u2 0 v = min(max(v(control), {vco_band2_low}), {vco_band2_high}) - {vco_vref}
bband2 band2 0 v = 1e-9*({vco_band2_a0} + v(u2)*({vco_band2_a1} + v(u2)*({vco_band2_a2} + v(u2)*{vco_band2_a3}))
+ + (v(control) - {vco_vref} - v(u2))*({vco_band2_a1} + v(u2)*(2*{vco_band2_a2} + 3*{vco_band2_a3}*v(u2))))
bu3 u3 0 v = min(max(v(control), {vco_band3_low}), {vco_band3_high}) - {vco_vref}
bband3 band3 0 v = 1e-9*({vco_band3_a0} + v(u3)*({vco_band3_a1} + v(u3)*({vco_band3_a2} + v(u3)*{vco_band3_a3}))
+ + (v(control) - {vco_vref} - v(u3))*({vco_band3_a1} + v(u3)*(2*{vco_band3_a2} + 3*{vco_band3_a3}*v(u3))))

* selected frequency
bfrequency frequency 0 v = (1 - v(bit1))*((1 - v(bit0))*v(band0) + v(bit0)*v(band1))
+ + v(bit1)*((1 - v(bit0))*v(band2) + v(bit0)*v(band3))

* phase in cycles
* The phase is the integral of the frequency on a 1 nF node, so v(frequency) in GHz is the current in
* amperes. Trap integrates a slowly moving current exactly at any step, so the phase needs no fine steps
* and no correction, and the node's charge is too large for its truncation error to limit the step.
* The source turns on 1 fs after time zero, because u(0) is 0.5 in ngspice, and 1 Tohm keeps the node
* defined at the operating point.
cphase phase 0 1n
rphase phase 0 1t
bphase 0 phase i = v(frequency)*u(time - 1f)

* outputs
* Each side swings a quarter of vco_swing about vdd in antiphase, from 50 ohm. The loads on the tank
* nodes change neither frequency nor phase here, which the fit already holds.
bp sourcep vss v = v(vdd,vss) + {vco_swing/4}*cos(6.283185307*v(phase))
bn sourcen vss v = v(vdd,vss) - {vco_swing/4}*cos(6.283185307*v(phase))
rp sourcep outp 50
rn sourcen outn 50

* bias input and supply current
* ib ends in a square-law diode (0.45 V threshold, 0.6 V at vco_ib), and the supply current follows
* the current that the bias cell actually delivers. The soft threshold is written so that exp never
* sees a large argument, since Newton steps of an operating point can put volts far off on ib.
boverdrive overdrive 0 v = 0.02*(max(v(ib,vss) - 0.45, 0)/0.02 + ln(1 + exp(-abs(v(ib,vss) - 0.45)/0.02)))/0.15
bdiode ib vss i = {vco_ib}*v(overdrive)*v(overdrive) + 1n*v(ib,vss)
bdrain vdd vss i = {vco_idd}*v(overdrive)*v(overdrive)*min(v(vdd,vss)/0.2, 1)
.ends vco_behavioural
