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

* Trap turns a tank by 2*atan(w*h/2) a step, which runs 0.1% slow at 55 points a cycle. With vco_step
* set to the deck's maximum step we raise w by tan(z)/z (z = w*h/2) to cancel that, and 0 leaves w alone.
bomega omega 0 v = 6.283185307*v(frequency)*(1 + pwr(6.283185307e9*{vco_step}*v(frequency), 2)/12
+ + pwr(6.283185307e9*{vco_step}*v(frequency), 4)/120)

* tank in state form
* x and y are quadrature states on a limit cycle of radius 1 V and omega is in rad/ns, so 1/(2*pi) nF
* of state capacitance gives each term in amperes. The limiter pulls the radius back at 1/ns.
cx x 0 159.1549431p
cy y 0 159.1549431p
bx 0 x i = 0.1591549431*(-v(omega)*v(y) + (1 - v(x)*v(x) - v(y)*v(y))*v(x))
by 0 y i = 0.1591549431*(v(omega)*v(x) + (1 - v(x)*v(x) - v(y)*v(y))*v(y))

* start on the limit cycle
* A 10 ps kick moves x to about 1 V at once, so a run started from the loop's steady state sees no
* start-up. The state stays bounded, so phase does not erode over long runs.
ikick 0 x pulse(0 15.91549431 0 1p 1p 9p 1)

* output tanks
* Each tank node sees a parallel RLC to vdd (200 ohm, Q = 2 at 2.96 GHz) driven in antiphase, so the
* loads detune and damp the outputs a little as they would the real tank, and the common mode sits at vdd.
* These replace the coils, which must be left out of the level above when this cell stands in.
gp outp vss x 0 {-vco_swing/800}
gn outn vss x 0 {vco_swing/800}
rp vdd outp 200
lp vdd outp 5.377n
cp vdd outp 0.5377p
rn vdd outn 200
ln vdd outn 5.377n
cn vdd outn 0.5377p

* bias input and supply current
* ib ends in a square-law diode (0.45 V threshold, 0.6 V at vco_ib), and the supply current follows
* the current that the bias cell actually delivers. The soft threshold is written so that exp never
* sees a large argument, since Newton steps of an operating point can put volts far off on ib.
boverdrive overdrive 0 v = 0.02*(max(v(ib,vss) - 0.45, 0)/0.02 + ln(1 + exp(-abs(v(ib,vss) - 0.45)/0.02)))/0.15
bdiode ib vss i = {vco_ib}*v(overdrive)*v(overdrive) + 1n*v(ib,vss)
bdrain vdd vss i = {vco_idd}*v(overdrive)*v(overdrive)*min(v(vdd,vss)/0.2, 1)
.ends vco_behavioural
