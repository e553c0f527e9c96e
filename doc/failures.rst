Design failures
===============

Each failure met while designing, with its cause and the fix. Blocks are in the order of the signal path.

Bias cell
---------

- The start-up circuit sensed the amplifier's load current, which is zero when the amplifier saturates, so the cell latched at 15 times its current. The start-up now senses a PMOS copy of the reference current against a weak sink.
- A PMOS start-up device could pull pbias only to about \|Vtp\|, which left the mirrors in weak inversion and start-up over 4 µs. An NMOS pull-down driven through an inverter replaced it.
- Power-down drew 94 µA because the clamp on pbias leaked through the amplifier's input pair. The reference divider's switch moved to its foot, so vref rises to vdd in power-down.
- A 0.42 by 20 µm NMOS sink falls in a model bin that sinks 65 µA at ss and 125 °C, so start-up never released. Two 8 µm long devices in series replaced it.
- vhold's source impedance was 10.4 kΩ at ss_hot. Shorter divider units brought it to 9.6 kΩ.

Oscillator
----------

- Fixed MIM made up about 70% of the tank, and the band edges moved about ±5.5% between corners (f_low 2.91 GHz at ff_cold). The fixed capacitance became an inversion-mode PMOS on each tank node, and the shift fell to about ±3%.
- Band 0 did not sustain oscillation with a 350 fF feedback capacitor (capacitive divider ratio about 0.37). A 1 pF feedback and a 60 fF shared source capacitor give about 0.75.
- At ss_hot the tail fell to 1.1 mA and the swing to 0.5 Vppd. The divider change above and an 18:1 tail mirror keep at least 1.04 Vppd.
- Kvco collapsed above vctrl of about 1.1 V because of body effect. The top varactor segment uses L = 2 µm, which moves its transition up.
- Kvco rose with the cube of frequency, from 113 to 190 MHz/V between band 0 and band 3. Band-switched varactor slices of 6% each flatten it.
- 40 kΩ varactor bias resistors (about 10 ns) had not settled within a short transient. They are 10 kΩ now.
- A 100 mV initial-condition kick put 26 mA in each coil and a 3.9 Vppd start-up swing. The benches kick with 40 mV.
- ib_vco follows vdd/R, so at ff_cold the tail ran 21% above tt and the swing reached 2.72 Vppd. A band slice's gate (on at vdd) then saw 2.10 V to a tank-driven channel and the fixed PMOS 2.04 V, above the 1.98 V of a 1.8 V device. Two copies of the mirror diode, with their gates also driven from the tank, now take ib away from the diode as the swing grows, and the slices and the top segment take both levels from the ladder. The worst device voltage fell to the logic level of vdd.
- A first amplitude detector of NMOS followers on the source nodes raised the DC feedback to positive, because a smaller tail raises the sources, and ngspice found no operating point at ff_cold. A PMOS detector from vdd on the tank had a threshold of \|Vtp\| and put 2.25 V across its own gate and drain. The diode copies need no threshold of their own, since they rest at the diode's voltage.
- With the amplitude loop in, 20 kΩ against 2 pF and the tail's 1.2 pF of gate left a 16 ns closed-loop time constant and runs of over 90 ns before the frequency settled. 5 kΩ and 0.5 pF settle in 30 to 40 ns, and the bias cell's noise is still kept out above 19 MHz.
- The fixed PMOS devices' n-wells sit on the tank nodes, and the kit's pfet model has no well diode, so about 50 fF a node were missing and the top of the range read about 70 MHz high at tt. A pd2nw diode sized from the drawn well is now in the wire-load group, and the bands were re-centred with fewer PMOS fingers and a larger bank.
- The oscillator bench read 2 to 6 MHz high on fixed 12 ns runs while the tail settled. Each run now goes on in 6 ns steps until two successive 4.5 ns windows agree within 0.5 MHz, at most twelve times, and the bench refuses a point that has not settled.
- The closed loop ran about 9 MHz below the oscillator bench at the same vctrl. Settling explains most of it: with the earlier netlist at tt, band 1 and 0.9 V, the bench's 12 ns run read 2.9044 GHz and a 300 ns run settled at 2.8969 GHz, 7.5 MHz lower, as the 60 ns tail filter drifted. The loop's whole divider chain in place of the bench's loaded first cell moved the frequency by less than 0.1 MHz, so no load was missing. With the present netlist the bench's settled reading (32 ns) is within 0.4 MHz of a 200 ns run.
- Started from its operating point with no offset, the oscillator never left it at ss_hot within 30 ns, because both halves are exactly equal in simulation. The start-up run adds the tank's thermal noise (1.5 µA rms, a seeded trrandom source) across the tank.
- Source degeneration of the tail mirror was tried against the tail current's noise: about 150 Ω under the tail (gm·Rs of about 2.5), 3.8 kΩ under the diode and 19 kΩ under each detector copy. At ss_hot the oscillator no longer started from the tank's noise (0.1 mV of swing after 42 ns), because the 0.25 V across the tail's resistor comes out of the headroom under the switch pair. At tt the phase noise estimate got worse, −158.4 dB at 3.02 GHz against −162.0 dB. At 2.90 GHz the swing rose from 1.46 to 1.64 Vppd, the power from 3.1 to 3.2 mW and the mirror group's flicker at 1 MHz by 4 dB. It is not used.
- The frequency moves with the tail current, and about half of that pushing comes from the fixed PMOS. At tt, band 1 and vctrl 0.83 V, 4 µA more into ib (48 µA more supply current, 51 mV more swing) raised the frequency by 2.2 MHz, 46 MHz/mA. In scratch copies of the netlist the same step gave 31 MHz/mA with the PMOS gates at 0.3 V instead of 0.5 V, 26 MHz/mA with them at 0 V, and 22 MHz/mA with the PMOS replaced by a 0.8 pF MIM capacitor. On the swing's low side the PMOS leaves strong inversion, so its mean capacitance falls as the swing grows. A lower gate level raises the oxide voltage by the same amount and moves the bands down (22 MHz at 0.3 V), so it needs the stress row and the band centres checked again at every corner, and it has not been done.
- A tail gate filter with its corner well below 1 MHz was not tried, because the amplitude loop acts through it. The 4 MHz filter of 20 kΩ and 2 pF already left runs of over 90 ns before the frequency settled, so a corner near 0.2 MHz would need about 2 µs a run by the same scaling, against about 40 ns that the benches can afford for each oscillator point. It needs the amplitude loop to act on the tail apart from the noise filter.
- A mirror diode of twice the length at the same W/L (21 by 1 µm against 10 by 0.5 µm) set the tail at 1.25 mA instead of 1.66 mA at tt, because in the kit's model the longer device carries more current per W/L at the same gate voltage. The swing fell to 0.93 Vppd and the top of the range by 25 MHz. The diode's width is now set on the tail current (26.6 µm with 200 µA of ib), so the bands stay where they were.
- Varactor bias resistors of half the value (5 kΩ) were tried against their noise. They load the tank, so at ss_hot the swing fell to 0.97 Vppd and the top margin to 2.06%, and once the phase noise bench was corrected (see Phase noise) their own share at 1 MHz was only about 3% at 10 kΩ. They stay at 10 kΩ.
- Half the tail current was taken from a 0.5 kΩ resistor from the tail node to vss, with the tail device halved, so that only half the tail carried the mirror's noise. At ff_cold it tuned and held its stress, but at ss_hot the oscillator did not start from the tank's noise (2 mV of swing in the start-up run). The cause was not followed further, and it is not used.

Divider
-------

- One inverter on the 0.45 V latch swing of the CML cell could not switch at 3.3 GHz, and clk_out stuck between 1.0 and 1.8 V. A CML buffer doubles the swing to 0.8 V ahead of a level shift.
- A fixed resistive level shift missed the inverter threshold over corners, because the CML levels follow vdd. The drop is now vdd less the Vgs of an L = 2 µm diode, 1.25 V ±35 mV over corners.
- A TSPC inner node shared charge into t_x while the clock was high, so the chain counted 27 instead of 29. The clocked PMOS moved next to t_x.
- At ss_hot and 3.1 GHz, modin from the next cell arrived too late and P0 had no effect (counts of 28 and 30). modin is sampled half a cycle later from a delayed copy of T, which gives a window of 0.5 to 2.5 cycles.
- With 40 µA from the bias cell at ss_hot, clk_out stopped at 0.45 V. A wider buffer pair at 105 µA into 7.6 kΩ and a stronger first inverter fixed it.
- The divider bench kept every sweep in ngspice's memory (2 GB) and ran past 25 minutes at ff_cold. It destroys each run's vectors and writes one deck per transition.
- The divider bench's transistor-oscillator case loaded ib_vco with a diode as well as the oscillator, so the oscillator ran on a fraction of its current with 0.06 to 0.4 Vppd and the chain miscounted. That diode is left out when the oscillator is present.

Detector, pump and filter
-------------------------

- The pump's ib port was not connected to its reference diode, so the pump had no bias.
- The replica loop had two high-impedance nodes. The amplifier now drives a PMOS diode, and 3.6 pF on the replica node sets the dominant pole.
- The amplifier's NMOS pair ran out of drain headroom at the top of the control range at ff_cold, because long PMOS diodes need about 1 V. Short diodes with cascodes replaced them.
- Trim legs of different finger widths were 10 to 40% off, and bleed legs of 0.42 µm carried 8 times their share. Every leg now repeats one unit device.
- The static phase offset was −79 ps because the steering pairs opened before they closed and the sink node dumped charge. Cross-coupled NOR and NAND drivers close before they open.
- 200 ps pulses left the pump switches half switched. The minimum pulse is about 370 to 400 ps at tt, set by two L = 0.25 µm inverters in the reset path.
- The lock-window arbiters glitched after a flip-flop cleared. They are written only in a window that closes 75 to 160 ps before the flip-flops clear.
- ngspice stopped with "timestep too small" at a source breakpoint with a 10 ps maximum step. The pump bench uses reltol 1e-4 and maximum steps that do not divide the period.
- Fitting a line before the Fourier sum lowered the 100 MHz ripple by 2%, which a unit test caught. The line and the harmonics are fitted together.
- Probing the lock point at ±200 ps moved the replica loop and misread Icp by 8%. The bench probes ±50 ps for the slope and uses single 1 ns pulses for Icp.
- The first matching runs read 1.84% at the top of the control range at tt. Their rest segment began in the first cycle after the initial conditions, whose charge at 1.4 V was still 0.5 fC away from a settled cycle's, and an error in the rest charge counts twice in the UP/DN difference. The matching runs now settle for four cycles, as the lock-point probe does, and read 0.99% there.
- pump_matching missed at ff_cold (2.34% at 0.35 V) and in three of the five mismatch samples at tt (1.39 to 2.58%), each time at an end of the control range, while the middle of the range reads under 0.7%. A design run at ff_cold and 0.35 V with the pump's inner nodes saved showed the replica node resting 12 mV below vctrl, where only the amplifier's PMOS pair works, and falling another 27 mV during the 1 ns UP pulse, because the sink then draws from it alone. That UP pulse delivered about 5 fC less than its current within the pulse (90.55 µA) times its width, while the DN pulse delivered about what its current within the pulse (89.64 µA) gives. The currents within the pulses (plateau_matching_pct) also missed in two of the samples (1.38 to 2.71%), so the way of measuring is not the whole cause. We tried the following on the replica loop, one change at a time. Every figure is from the schematic, with `signoff sim signoff/pll.toml pump_matching` at each corner and with five samples at tt.

  1. The replica capacitance was doubled to 7.2 pF (four 30 µm MIM squares), so a one-sided 1 ns pulse moves the replica node half as far. pump_matching read 1.04% at tt (worst at 1.4 V), 1.65% at ss_hot (1.31 V) and 1.16% at ff_cold (0.35 V), and 1.67, 0.89, 1.41, 1.04 and 1.07% in the five samples, so both rows are met. The corner runs took 2.0, 2.2 and 2.2 CPU minutes and the samples 16.0. The pump bench at tt still reads −100.6 dBc of reference spur, 5.1 ps of static offset and 79.0 µA of Icp, and the capacitors carry no supply current. This change is kept. The currents within the pulses (plateau_matching_pct) still read 1.50 to 2.95% in the samples and 2.11% at ss_hot, so the static gain of the replica loop at the ends of the range is still short.

- The model's static offset (5.8 ps at tt) came from a deck with both detector inputs driven through a kit inverter, while the loop's transistor cycles put zero charge at +13.7 ps (DR-28). The offset bench drives the detector with the loop's own edges, the reference through refbuf and the DTC and fdiv from the divider chain with pll_top's loads. In a design run at tt (before commit 342e701, three settling cycles and a 2.5 ps grid) it put the zero-charge point at +14.0 ps and the early threshold at +9.9 ps, so both moved by about 8.5 ps against the inverter-driven deck's 5.8 and 1.0 ps. Both sit behind the same input flip-flops, so a skew of the inputs moves them together, and the offset that the trim must null (zero charge less threshold) stayed at 4.1 ps against about 4.8 ps. At ss_hot fdiv rises in 127 ps (20 to 80%) and dref in 78 ps, both full swing. fdiv carries the next cell's modulus input and 10 fF of wire and is driven by the TSPC cell's small modout inverter. The slower edge likely makes the DN flip-flop switch later after fdiv's vdd/2 crossing than the UP flip-flop after dref's, which no run has separated yet. At ss_hot (offset bench, commit 63b806c) the zero-charge point reads +23.6 ps, the threshold +15.5 ps and the offset 8.1 ps, against a reach of +23.1 and −22.9 ps, so the trim margin is 15.0 ps. The circuit was not changed, since the tt design run leaves 21.8 ps (reach +25.9 and −27.1 ps about the offset) and ss_hot 15.0 ps against the row's 3 ps.
- With the loop's own edges the zero-charge point sat at +13.0, +22.2 and +8.7 ps at tt, ss_hot and ff_cold (model bench, whole run of 14e4970), while the behavioural divider of the fallback's settling run gave the detector +1.1, −3.8 and +5.9 ps, so the model that carries the rows and the settling run could not agree (DR-29). The cause was the divider's edge at the detector: fdiv came straight from the TSPC cell's small modout inverter with the next cell's modulus input and 10 fF of wire on it. A buffer in pll_top now drives the detector's div input (fdiv_pfd). Its first inverter is minimum size, so fdiv keeps about the load of the clock pin it lost, and its second copies the DTC's output inverter and drives 7 fF, as dref sees. At tt the offset bench then reads the zero-charge point at −2.15 ps and the threshold at −6.09 ps, so the offset that the trim nulls stays at 3.93 ps and trim_margin at 23.1 ps (reach +27.1 and −26.7 ps), in 8.5 CPU minutes (`signoff sim signoff/pll.toml offset --corner tt --samples 0`, code of commit f941fa8). fdiv rises in 102.6 ps (20 to 80%), fdiv_pfd in 46.0 ps and dref in 66.7 ps. dref's inverter is driven by the comparator's slower edge, so the two edges still differ and the point lies 2 ps the other side of zero. Every bench now reads the detector error at dref and fdiv_pfd, and the grids of the runs on the loop's own edges moved down with the points.
- The first offset runs judged cycles from the third on. At ss_hot the pump and bias were still settling from the deck's start then, and the third cycle read 1.1 fC off the line through the later ones. The deck now settles for five cycles.
- A run that switched the bleed from 0 to +15 codes between cycles moved the net charge by only 0.2 to 0.7 fC within four cycles at ss_hot, against about 1.5 fC for a settled bleed, and the fitted zero-charge point fell outside its own errors. The bleed's 15 nA units (L = 4 µm sources behind switches at vdd) take much longer than a few cycles to settle after a code change. Each end of the reach is now measured in a run with the bleed held from the start. The bleed's settling was measured later and fixed (see the next note).
- The offset trim moves the bleed by one code at most every 16 cycles (160 ns), but the first bleed took microseconds to follow a code (DR-30). While it sourced, xmsm3 held the sink mirror's gate at ground, so the first sinking code had to charge the mirror's two W = 1, L = 8 gates from the magnitude DAC's own 15 nA a unit, and every other change of the sink magnitude moved that gate with a C/gm of about 0.3 µs. The bleed bench (benches/bleed.py) runs the bias cell and the pump with UP and DN off, the filter held at 0.9 V through an ammeter, and the code driven through the logic's 1 kΩ with 50 ps edges. It reads the current averaged over 2 ns, because trapezoidal integration rang by up to ±8 nA from one time point to the next on this deck. Single time points read +6.8 nA at ff_cold where the averaged current was +0.5 to +1.8 nA, which is likely where the review's own +6.8 nA and its overshoot to −20.5 nA at tt came from. The review's sequence on the first bleed, at 4 µs a code (``signoff sim design/benches.toml bleed_review`` at commit 0ff654d, schematic):

  .. list-table::
     :header-rows: 1

     * - Step
       - tt
       - ss_hot
       - ff_cold
     * - 0 to −1: current at 0.16, 0.64 and 1.28 µs
       - +1.07, +1.17, −8.33 nA
       - +0.93, +0.11, −5.06 nA
       - +1.06, +1.65, −19.50 nA
     * - 0 to −1: settled current, 90% settling
       - −15.55 nA, 1690 ns
       - −12.04 nA, 2028 ns
       - −21.59 nA, 1275 ns
     * - −1 to −2: 90% settling
       - 372 ns
       - 544 ns
       - 255 ns
     * - −2 to +1: peak in the first 20 ns, 90% settling
       - +49.0 nA, 220 ns
       - +45.4 nA, 256 ns
       - +56.7 nA, 173 ns
     * - +1 to −1: current at 0.32 µs, 90% settling
       - +1.44 nA, 1442 ns
       - +0.81 nA, 1724 ns
       - +2.07 nA, 1104 ns

  So every step that turns the sink on keeps the wrong sign for about 0.64 µs and settles in 1.1 to 2.0 µs, and the −2 to +1 step overshoots by three codes. We tried two circuits before the one kept, each measured with ``signoff sim signoff/pll.toml bleed`` at tt on the working tree.

  1. A sink DAC of its own, with every leg of both DACs conducting at all times and steered by a PMOS and NMOS pair on one gate between vctrl and a dump node held by two PMOS diodes from vdd. \|Vtp\| is near 1 V in this kit, so the two diodes could not hold the node against the 0.24 µA sink and it sat at 0.03 V. The sink legs' PMOS dump switches then could not pass their current, the legs went off whenever they were dumped, and the sink steps took 160 to 310 ns.
  2. One PMOS diode (the dump at 0.65 V at tt) and dump switches of each leg's own type. Every step settled within 8 ns, but moving the steered nodes between 0.65 V and vctrl put up to 3.9 fC on vctrl in a step, the charge of one code over 250 ns.

  The bleed now dumps into the replica node, which the matching amplifier holds at vctrl, so a steered node moves by millivolts. The amplifier takes the dumped current out of the pump's source, at most 15 codes (0.3 µA at ff_cold, 0.3% of Icp). Each step's charge beyond an instant step fell to 0.72 fC at most. bleed_settling (the longest 90% settling of a one-code step, at most 80 ns) reads 6.1, 14.4 and 6.3 ns at tt, ss_hot and ff_cold (commit d0ba9d9). The planted fault bleed_sink_gate_grounded puts the grounding switch back, and the bench then fails at tt, since the first sinking code reads +0.26 nA after 600 ns. The pump's rows hold, each from ``signoff sim signoff/pll.toml`` on the schematic of commit d0ba9d9 (the later commits of this change leave the circuit and these benches as they are), against the whole run of commit 14e4970:

  .. list-table::
     :header-rows: 1

     * - Row or figure
       - tt
       - ss_hot
       - ff_cold
     * - pump_matching (five samples at tt)
       - 1.057% (0.900 to 1.691%)
       - 1.651%
       - 1.154%
     * - The same before
       - 1.043% (0.891 to 1.668%)
       - 1.654%
       - 1.155%
     * - ref_spur
       - −100.61 dBc
       - −99.35 dBc
       - −104.31 dBc
     * - The same before
       - −100.6 dBc
       - −99.37 dBc
       - −104.3 dBc
     * - Pump bench static offset
       - +5.16 ps
       - +9.61 ps
       - +3.05 ps
     * - trim_margin (reach at +15 and −15 codes)
       - 25.03 ps (+29.16, −28.00 ps)
       - 18.09 ps (+25.67, −24.74 ps)
       - 29.72 ps (+33.25, −31.76 ps)
     * - The same before
       - 23.22 ps (+27.20, −26.81 ps)
       - 16.41 ps (+24.08, −23.46 ps)
       - 27.10 ps (+30.74, −30.24 ps)

  The reach grew by about 6%, because the current dumped into the replica node also moves the source current that UP pulses deliver.
- With the steered bleed, the model bench stopped at ff_cold on its alignment run on the loop's own edges (``signoff sim signoff/pll.toml model --corner ff_cold`` at commit f21a909): every stepping method failed on the operating point, and the transient operating point that ngspice then runs had not finished after the run's 5 CPU minutes, nor after 400 s outside signoff, while the same deck with the earlier bleed finished within 3 minutes. The offset bench's two alignment runs at ff_cold, with the bleed held at +15 and −15 codes, found their operating points in 96 and 103 CPU seconds. The divider buffer at the detector (DR-29), merged after that run, is what lets it finish. On the code of commit be00baf the alignment deck that the model bench writes at ff_cold still misses the DC operating point with every stepping method, but its transient operating point finishes in 17 CPU seconds and the whole run in 67 (ngspice alone, one thread). The same deck with the detector's divider input on fdiv again, as at f21a909 and with nothing else changed, was still in its transient operating point when it was stopped at 7 CPU minutes. So no .ic or .nodeset was added to the deck. Its operating point still leaves DN on, with the replica node at 1.89 V although the deck's .ic puts it at vctrl (0.727 V), so the run that follows settles for sixteen cycles as planned. The model bench's rows are met at every corner on the code of commit be00baf (``signoff sim signoff/pll.toml model`` at each corner, schematic, by ``make logic-parameters``):

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss_hot
       - ff_cold
     * - bandwidth, peaking
       - 1.38 MHz, 0.69 dB
       - 1.32 MHz, 0.91 dB
       - 1.46 MHz, 0.84 dB
     * - jitter (estimate)
       - 1.93 ps
       - 2.15 ps
       - 1.62 ps
     * - frac_spur, seed spread
       - −42.66 dBc, 8.3 dB
       - −40.79 dBc, 4.0 dB
       - −51.77 dBc, 0.3 dB
     * - lock_time
       - 37.2 µs
       - 37.9 µs
       - 33.7 µs
     * - Zero charge, early threshold, offset (bleed off)
       - −2.38, −4.84, 2.45 ps
       - −1.61, −9.57, 7.96 ps
       - −1.91, −5.00, 3.09 ps
     * - bleed_tau
       - 2.65 ns
       - 6.25 ns
       - 2.74 ns
     * - Alignment run, whole bench
       - 0.7, 15.1 CPU minutes
       - 1.0, 19.7 CPU minutes
       - 1.4, 22.0 CPU minutes

  frac_spur_stretch (at most −48 dBc) is missed at tt and ss_hot. The frac_spur figures at tt and ss_hot were −50.26 and −44.68 dBc in the bleed runs of f21a909, before the divider buffer moved the offsets; the worst word's sensitivity to the trim's path is in the next note.
- At tt and ss_hot the model bench measured the bleed's lag (bleed_tau 2.65 and 6.25 ns) in 0.16 and 0.14 CPU minutes, and read frac_spur −50.26 and −44.68 dBc and lock_time 36.79 and 38.41 µs (commit f21a909, schematic), against −42.67 and −44.73 dBc and 36.9 and 38.31 µs in the whole run of 14e4970. The fractional spur's change is not the bleed's doing. On the same saved parameter set at tt with the lag set to 0, frac_spur reads −42.68 dBc, and word 29 + 1 on seed 1 reads −42.7, −45.1, −54.3, −42.7 and −42.7 dBc with lags of 0, 1, 2.65, 5 and 10 ns, as G ends at 550 or 553 codes after the helper word. So a small change in the trim's path moves the worst word by up to 12 dB, as in the seed spread of the open list.

- The offset bench took 25 to 33 CPU minutes a corner, too long for a row at every corner and in five samples. On the coarse run at tt, reltol 1e-3 in place of 1e-4 took 2.9 times less CPU and moved the zero-charge point by 0.02 ps, each cycle's error by at most 0.31 ps and no early bit. The bench now makes two runs, one with the bleed held at each end: the first on a coarse grid that places the threshold and that end's zero-charge point, the second on three points about its own end's zero-charge point, placed by the bleed's DC currents, and on fine threshold points. The bleed-free zero-charge point lies between the two ends in proportion to the DC currents; with the three-run bench that measured it, this read within 0.3 ps of it at tt and within 0.1 to 1.3 ps in three mismatch samples, worked by hand from their figures.
- Taking the reach from the bleed's DC currents over the charge slope at bleed 0 read +27.6 and −27.2 ps at tt, against +26.5 and −26.6 ps from transients with the bleed held at each end (one design run at tt with both, on the working tree before the bench went into CI). There the charge slope was 83.8 and 84.5 µA with the bleed at +15 and −15 codes, against 80.9 µA at 0; in the mismatch samples the three slopes lie within 1 to 3% with no fixed order. The cause inside the pump was not separated. The bench keeps the transients, and the DC currents only place their points.
- The first five mismatch samples of the cheaper bench put the zero-charge point at up to +31.6 ps and the threshold past +30 ps, outside its −5 to +30 ps coarse grid, and two samples failed on it. The grid now spans −20 to +55 ps in 7.5 ps steps, with fine points 1.5 ps apart.
- At ff_cold the cheaper bench failed on the divider's start. In the alignment run, fdiv rose 4.09 ns after dref, so the last reference edge had no divider edge before the run ended. In the run with the bleed at −15 codes, the divider started three oscillator periods (1035 ps) away from the alignment run's phase, because that deck's operating point differs, and in the third mismatch sample's +15 run six periods (2069 ps) away. Every run now goes on for half a period past its last pad edge. A run whose settling cycles, planned at zero error, read more than 20 ps away is run once more with the alignment moved by what they read, since the same deck starts the divider the same way. Each of the two runs now has its own alignment run with the bleed at its code. With one alignment run at +15 codes, the +15 runs never slipped, while the −15 run at ff_cold slipped by 1035 ps in the offset bench and by 3104 ps in the model bench and was run again each time.
- The rerun at ff_cold then failed on its charges: −17 to −23 fC a cycle where −3 fC was due. The divider's first edge came 10 ns before the first reference edge, so the detector's first DN pulse lasted a whole period. It threw the pump's replica node to 1.68 V against vctrl at 0.92 V, and the replica amplifier slewed it back at about 0.13 V a cycle, for eight cycles (design run of 20 cycles with the replica saved). At tt the fifth cycle already lies within 0.01 fC of the settled charge, but at ss_hot the fourth still moved by 1.2 fC from the third, and after a bad start five settling cycles are far too few. Holding the pump through the first cycle with its hold input was tried at tt and settled worse (the fourth cycle 0.15 fC off against 0.08), and was not kept. Each run first settled for six cycles and was run again with fourteen when its last two settling cycles differed by more than 0.15 fC, but at ff_cold every run was run again, and with a slipped divider as well a run passed the bench's 20 minutes. Each run now settles for nine cycles, and sixteen when the check fails.
- With the detector on the loop's own edges inside it, the model bench took 32.4, 28.7 and 35.5 CPU minutes at tt, ss_hot and ff_cold in a whole run of the code of commit 61b5ec3, against 18.0, 16.9 and 17.7 in that of 3c0fc28, and so passed the 30 minutes of one bench run at two corners. The measurement adds two alignment runs, two runs of about 20 cycles and a run made again at ff_cold, and the run shared the machine with more ngspice processes than cores, which raised the loop bench's CPU minutes by 3.8 to 5.6 with no change to it. Not fixed yet: the nine settling cycles a run are the largest part that the measurement could lose.

- The model bench's measurement on the loop's own edges had two alignment runs, a DC run and two transients of about 20 cycles, nine of them settling cycles, about 10 CPU minutes at tt of the bench's 29.4 (design run, signoff sim model at tt, commit 61b5ec3), and the two planted filter faults run the model bench at three corners each. The model takes only the zero-charge point and the threshold, so it now makes one alignment run and one transient with the bleed off, on errors 2.5 ps apart over every corner's threshold and zero-charge point, and the trim's reach and trim_margin at each corner went to the offset bench, which already ran in the samples. That run read +12.98 ps of zero charge and +9.97 ps of threshold at tt against +13.47 and +10.07 ps interpolated between the two ends, and the bench took 26.5 CPU minutes.
- The nine settling cycles were there for the divider edge that comes before the first reference edge. Each run now moves its first reference edge whole periods earlier, onto the divider's first edge as the alignment run saw it (benches/detector_edges.py, start), and where the pad cannot go early enough, an extra pad edge at 1.2 ns ends that divider edge's pulse. With the pad held low from the start, so that the first rise could come at 0.2 ns, the DTC gave no edge for that rise, since it needs a fall before it: the first alignment run at tt read two reference edges for three cycles and stopped. The pad now starts high and falls at 0.2 ns, 1 ns before the earliest rise. At tt the first pulses read 270 ps UP and 369 ps DN against about 10 ns of DN before, and the last two of four settling cycles differ by 0.01 to 0.03 fC. A scratch run at tt with the first cycle planned at −450 ps, which needs the extra edge, read a 584 ps UP pulse at it and settled within 0.03 fC by the third cycle after. With four settling cycles (nine when the check fails) the model bench read +13.04 ps and +10.01 ps at tt, within 0.06 ps of the nine-cycle run, and took 21.9 CPU minutes; the offset bench read trim_margin 23.2 ps and took 7.9 (design runs on the code of the next commit, tt only).
- The first whole run with four settling cycles (commit 57cac77, stopped during its offset runs) failed in the third mismatch sample: its +15 run still differed by 1.94 fC between the last two of nine settling cycles, where a whole run of the code of commit 61b5ec3 had needed sixteen. The operating point, which every stepping method misses so that ngspice finds it by a transient, had left DN on, so the pump's nodes started at rest with DN on and the first comparison came at 9.8 ns, the divider's first edge. The model bench at ff_cold had UP on at its operating point and was run again with nine cycles after 8.24 fC. Of the nineteen alignment runs of that run, seven began with UP or DN on. Holding the detector's reset low through the operating point with .ic cleared both flip-flops at ff_cold (the first settling cycles within 0.02 fC), but the third sample's alignment run then did not find its operating point within 5 CPU minutes, nor in the 7 minutes of a second try, which was then stopped. The alignment run now reads UP and DN at its operating point, which the next run's deck shares, and a run that starts with either on settles for sixteen cycles from the start; the others keep four. In the whole run of commit 14e4970, eight of the nineteen transients on the loop's own edges started with UP or DN on (the model bench at ff_cold and the offset bench at ff_cold and in samples 2, 3 and 5) and took sixteen cycles, no run was made again, and the model bench took 20.4, 18.2 and 24.1 CPU minutes, the offset bench 5.7 to 14.8, and the whole run 83 minutes of wall time.
- The bleed's first sinking code took 1.69, 2.03 and 1.28 µs to reach 90% at tt, ss_hot and ff_cold, and a step from +1 to −1 codes 1.44, 1.72 and 1.10 µs, because the sink mirror's gate is grounded while the bleed sources (bleed step runs on the schematic, averaged over 2 ns since trapezoidal integration rings by up to ±8 nA from point to point on that deck). A dump node held by two PMOS diodes sat at 0.03 V and left the sink steps at 160 to 310 ns, and a single-diode dump at 0.65 V settled fast but put up to 3.9 fC on vctrl a step. A bleed whose every leg conducts and is steered between vctrl and the replica node settled every one-code step in 6.1, 14.4 and 6.3 ns and held pump_matching, ref_spur and trim_margin at every corner, and is the product's bleed (``analog/cp.spice``). The model bench's alignment run at ff_cold stalled on it until the divider buffer came in (the note on that run above).

Reference buffer and DTC
------------------------

- A weak reset switch, and plates that moved after the reset closed, drove the fine node to 2.08 V and put codes 0 and 1 40 ps apart. The plates move outside the reset window, and the ramp node's switch is 6 µm.
- The ramp node floated at the operating point, so the first cycle was wrong. The benches start the reference high and give the DTC a falling edge first.
- Stray capacitance on the fine node made every 64-code carry 1.6 LSB too large. The bridge capacitor is 1.015 µm, which relies on the 4 fF wire estimate and must be trimmed again after extraction.
- Default charge tolerance gave 1.5 ps errors, and a 100 ps maximum step gave 0.16 ps. The DTC bench uses reltol 1e-4, chgtol 1e-16 and a 50 ps maximum step, and checks a few codes again on a fine step.
- A short-channel steering pair let the ramp current follow the ramp voltage and bowed the INL by 1.1 ps. The pair is 8/0.5 µm.
- At ss_hot the lowest codes pushed the steering pair out of saturation (−1.15 ps INL). Fewer offset capacitors and a larger fixed capacitor raise the preset range.
- Binary top bits gave 1.35 and 1.45 ps worst steps under mismatch. c9 to c7 drive a thermometer segment.
- After tripping, the ramp current pulled the tail to ground for a code-dependent time, which left 2.2 ps of history at ss_hot. The current is dumped when out rises, and a pull-down holds the ramp node.
- A 7 ns period moved delays by up to 0.28 ps because the capacitor array had not settled, so the DTC bench stays at 100 MHz.
- The steering gate's PMOS stack had out's device next to steer and in_b's at vdd, so the node between them had no DC path while the reference was low. It floated near \|Vtp\| (0.63 to 0.69 V at tt, depending on the previous code) and was kicked to 2.03 V at each falling edge, and the rising edge had to charge it before steer could rise. The start of every ramp thus hung on leakage, on the previous code's trip time and on the solver: at the rising edge the node read 277 mV apart between reltol 1e-4 and 1e-3. in_b's device now sits next to steer, so the node rests at vdd while out is low, and every delay is 15 ps (tt) to 20 ps (ss_hot) shorter. INL went from 0.11 to 0.10 ps at tt, 0.21 to 0.18 ps at ff_cold and 0.33 to 0.39 ps at ss_hot; on 34 codes spread over the range at ss_hot the two circuits differ by at most 0.08 ps after the common offset, which is about the spread that the same code shows between runs.
- The DTC bench was to take at most 4 CPU minutes a run. The fine check alone, eight 10 ns cycles at a 2 ps step with the whole detector, takes 2.5 CPU minutes at tt (58,584 time points in a scratch run of the bench's own check deck), so the 1,074 cycles of the sweep and the history run would have to fit in 1.5 minutes, about 85 ms of CPU a cycle or some 50 time points, against about 1.2 s and 700 points now. We tried settings, a step held small only where the ramp runs, and a circuit change on codes 490 to 509 of the sweep's own sequence at tt (schematic, flip-flop load, 22 cycles with the warm-up), each against the same codes at reltol 1e-5, chgtol 1e-17 and a 2 ps step. None costs fewer Newton iterations than the sweep's settings at the same error, so the bench keeps them. An iteration costs about 0.4 ms of CPU at tt. A cycle takes about 700 accepted points: 250 from the falling edge through the reset (0 to 1.5 ns after it), 126 at the end of the reset window and the preset (2 to 3.5 ns), 230 from the rising edge through the output edge and the dump (5 to 7.5 ns), and 90 where only the 50 ps limit holds. They belong to the DTC's own edges. Without the flip-flop load, or with an ideal 20 µA in place of the bias cell (scratch checks only), the count fell by under 3%.

  .. list-table::
     :header-rows: 1

     * - Settings (trap unless named)
       - Iterations a cycle
       - Error after offset
     * - reltol 1e-4, chgtol 1e-16, step up to 50 ps (the sweep)
       - 3048
       - 0.039 ps
     * - the same, step up to 10 ps
       - 4286
       - 0.032 ps
     * - the same, step up to 1 ns
       - 2929
       - 0.079 ps
     * - reltol 3e-4, chgtol 1e-16, step up to 50 ps
       - 2168
       - 0.187 ps
     * - reltol 1e-4, chgtol 1e-15, step up to 50 ps
       - 2080
       - 0.143 ps
     * - reltol 1e-4, chgtol 1e-16, trtol 20, step up to 50 ps
       - 2226
       - 0.130 ps
     * - gear order 2, reltol 1e-4, chgtol 1e-16, step up to 50 ps
       - 4040
       - 0.090 ps
     * - the sweep's settings with device bypass
       - 3071
       - 0.688 ps
     * - reltol 1e-3, chgtol 1e-14, step held at 10 ps
       - 3131
       - 0.047 ps
     * - reltol 1e-3, chgtol 1e-14, step held at 5 ps
       - 5491
       - 0.018 ps
     * - reltol 2e-4, chgtol 1e-16, step up to 1 ns but held near 8 ps from the rising edge to 6.8 ns
       - 2863
       - 0.046 ps
     * - reltol 1e-3, chgtol 1e-14, step held near 5 ps from the rising edge to 7.5 ns only
       - 2250
       - 0.935 ps
     * - reltol 3e-4, chgtol 1e-16, with 0.5 pF on the mirror gate ib (against its own fine run)
       - 2170
       - 0.162 ps

  The step was held in a window by a sine on a separate RC node, which the solver must follow. The deck had no other change. The error builds up while the ramp runs. At reltol 3e-4 the preset level sits 26 to 34 µV from the fine run's for every code, a common offset, but at 6.1 ns the ramp node is 78 to 247 µV off, 0.1 to 0.3 ps at the ramp's 0.87 mV/ps. Held small only over the ramp, the step leaves the reset and preset edges coarse, and reltol 1e-3 then moves the preset level by up to 10 mV on the fine node. The capacitor on ib cuts the 2 mV kick that the steering edge puts on the mirror gate, but the error barely moves, so the kick is not the cause and the capacitor is not used. Every variant that holds the error near 0.04 ps costs about as many iterations as the sweep's settings, so no choice of settings brings the bench near 4 minutes while the fine check alone takes 2.5.
- A scratch run of 80 codes at the fine check's settings with the whole detector (490 to 529, then 108 to 147, at tt) stopped with "timestep too small" on the dump switch's drain junction at 641.5 ns, the code edge from 129 to 130. It has not been traced. The check's own codes (508 to 514) run at every corner.

Output buffer
-------------

- The buffer gave 0.57 Vppd at ss_hot because its tail was in triode with the input gates biased at 0.6·vdd. A 0.7·vdd bias, 150 fF coupling, a 32 µm pair and 356 Ω loads give 0.68 Vppd.
- In the first whole sign-off run, clk_out_swing read 0.58 Vppd at ss_hot with this buffer. The outbuf bench started the oscillator from numerical noise, and at ss_hot it was still growing at 40 ns, when the measurement window opens; a growing cycle set the smallest swing. The bench now starts the tank from the same 40 mV offset as the vco bench and applies the vco bench's settling check (the two halves of the window within 5% of the swing) to the drive after 40 ns. Settled, the buffer gives 0.77 Vppd at ss_hot (`signoff sim signoff/pll.toml outbuf --corner ss_hot`). A 3.1 mA tail, tried first, did not raise the current at ss_hot, where the mirror runs out of headroom.

Logic
-----

- The code computed in one period (add, 11 by 17 multiply, round and clip) took 15.4 ns at the slow Liberty corner. The multiply is split over two stages, with the update two edges ahead.
- The two-stage pipeline needed two edges to fill, so the co-simulation outputs were wrong at the start. Reset values taken from the start content make them right from time zero.
- An adc_bridge with in_low below in_high passes 1 to x to 0, which gave the core two rising edges a reference cycle. The wrapper keeps the last known level.
- The reset test passed with clip missing from reset, because clock edges before reset made it known. The test asserts reset before the first edge.
- In the discrete-time model, the fast LMS gear started on 30.2 while the settling tail held the error near −90 ps, because early had been high at the moment of closing. With early low for the whole gear and the sign of a small high-passed residue biased by the filter's ripple, G walked from 828 to 677. Early now has to take both values after outside has cleared, and G moves only while the residue is above a quarter of a wrap.
- The model's trim, holding after four reversals, often held the worse of the two codes either side of balance and left 1.8 ps of offset, which biased G by about 1% on dense words. It now holds after eight reversals counted in lock, on the code whose window was better balanced.
- With an early threshold of 5 ps the model never locked: the error settles towards zero from below, so early never went high and the fast gear never started. The trim now runs from the moment outside clears.
- Lock detection kept its count of inside cycles across the switch from the helper word, so lock rose at once while the switch's transient was still at +330 ps. The count restarts on entering tracking.
- Near-integer words ended with G 1 to 3% off after 256 helper cycles at 1/64 code a cycle, up to −33 dBc. The step now halves every 32 cycles after the fast gear, and G is scaled by the ratio of the two N at the switch.
- With a retry after 1024 cycles outside, the settling tail at an ss_hot-like set outlasted it and the model retried into the wrong band. The retry waits 2048 cycles.
- On the parameter sets that the model bench measured, with G preset to 550, the LMS on a high-passed residue left F = 1 at −32.8 dBc (tt), F = 30 + 1 at −29.7 dBc (ss_hot) and F = 1 at −38.3 dBc (ff_cold). At ss_hot the bleed trim was still slewing through nine codes while the helper word learned, the error held one sign for tens of cycles, and the residue's cycles above and below its threshold are not equal in number, so G walked 5% low. The LMS now moves G only when early toggles, with the sign of the content's step, so an error of one sign moves nothing.
- With the toggle rule and the helper's 256 cycles, G on the helper was still wandering by several codes, because the measured reference jitter of 3 to 5 ps rms dithers early and each toggle carries little. F = 65535 read −30.5 dBc at tt. The helper now runs 1024 cycles and the step halves every 96 cycles. Only words within 1/32 of an integer take the helper, so no channel does and the channels' lock times stay below 34 µs.
- At ss_hot the fast gear of 16 codes a toggle ended 50 codes above the learned G, since a helper word gives at most two toggles every 16 cycles and some of them were lost to the settling transient. F = 29 + 65535 read −36.1 dBc. The fast gear takes 32 codes a toggle.
- The spur on a single record of 4096 cycles read the reference jitter's own noise and the slow wander of G and the bleed code as lines: −51 dBc on an integer word at tt and −39 dBc at 12.2 kHz on 29 + 24248, where the same word reads −82 dBc with the jitter off. The spur is now read on records averaged over 32768 cycles.
- Averaging G over the last 256 to 1024 cycles of the helper, shorter band trials of 256 cycles, a fast gear of 512 cycles and a slow step of 1/32 code were tried and not kept. The averages moved the worst words by ±4 dB either way, the short trials saved 6 µs of lock time but chose a band that left 29 + 65535 at −12.7 dBc at ff_cold, the longer fast gear added 2.6 µs of lock time for no better spur, and the slower step changed the worst words by 0.1 dB or less. A trim window of 128 cycles with a margin of 16 gained 0.4 to 1.7 dB on the measured sets but left 29 + 300 at −36.1 dBc on the nominal ss_hot set, which has no jitter, so the coarser balance left a dead band on G.
- The model's trim still stepped by a bleed code during the spur record. Its margin of 8 in a window of 64 is about 2σ of an early bit dithered by 3 to 5 ps of reference jitter, and only 2 of its 8 reversals came before the record, so 29 + 21845 read −39.5 dBc on the nominal tt set with 4 ps an edge against −60.3 dBc with the trim frozen. The trim now holds before the record and in lock (doc/model.rst), and the model refuses a record taken before it holds.
- Holding the trim at lock, with the lock flag waiting for the trim's reversals, kept the channel words waiting up to 190 µs at 3.8 ps an edge (measured tt set). Not kept.
- Holding the trim after 2 reversals in windows of 32 cycles from the fast gear on held the settling tail at ss_hot, which is still tens of picoseconds when lock rises. The trim held 8 to 11 codes from balance, G learned off it, and 29 + 21845 read −39.8 dBc on one seed. The trim now follows the tail until tracking and holds only after its window has grown.
- With the trim holding only on a quiet window of the longest length, the window stopped growing at 128 cycles once it was balanced, so at 4 ps an edge on the nominal tt set three words had no hold by the record. A quiet window now doubles the window too.
- The near-integer words locked after 43.0 to 44.9 µs on the measured tt and ss_hot sets, past the 40 µs limit, after 1024 helper cycles (DR-23). With 384 helper cycles and the toggle rule they lock in time, but on 29 + 1 and 29 + 65535 G ended 2.2 to 7.8 codes rms from the best code of a scan at fixed G, at the sets' own 3.0 to 4.7 ps an edge (12 seeds a set), since the toggles use only the two cycles around each wrap. The helper cycles now move G on every cycle of the content's outer quarters, which gave 1.1 to 3.5 codes rms at the same jitter and 0.6 to 3.3 at 0.7 ps.
- The quarter rule in the fast gear as well, for 64 to 128 cycles, left G up to 60 codes off at ss_hot, because the fast gear starts on the settling tail and the tail's drift biases a correlator that toggles do not see. Helper words of 2048 and 63488 halved the switch's transient and saved about 2 µs of lock time but left G no closer, and helper words of 4109 and 4163, which spread the DTC codes that the helper samples, did not help either. A fixed step of 1/4 to 1 code with G averaged over the last 256 helper cycles left G 2.1 to 12 codes rms off. None was kept.
- The worst word's spur still moves with the seed of the reference jitter, which the review asks to hold within 2 dB (DR-24). On the nominal tt set the worst of 29 + 1, 29 + 300 and 29 + 65535 over three seeds spans 3.6 dB at 0.5 ps an edge and 6.7 dB at 4.7 ps, and the model bench's tt run spans 6.2 dB. The spread is G's: a near-integer word moves by about 5 dB a code at tt, and over the K = 384 helper cycles one early bit a cycle cannot place G better than about σ/√(0.053·K) divided by a code, 1.4 codes rms at tt with 3.8 ps. Longer helpers would push the near-integer words past the 40 µs lock time. Both seed tests stay in tests/test_model_discrete.py as expected failures.
- The model added the pump's UP/DN mismatch over the reset pulse on top of the measured zero-charge offset, which already holds it (−1.1 ps at tt, −1.8 ps at ss_hot and −0.1 ps at ff_cold on the sets of the model bench's runs at b7a4428). The constant charge now makes the net charge zero at the static offset, so the mismatch only sets the two slopes.
- The model's Logic launched each code with the G of the same update, which the RTL cannot do: its product stage forms the code one edge before the launch from the G of the edge before that, so a move of G reaches the code two updates later, and so does a change of word or Nint. The model now runs the accumulator's pipeline as the RTL does. The rows move by a few dB either way, within the seed spread above, but on the nominal tt set at 4.7 ps an edge seed 1 left 29 + 1 at G = 869 and −40.7 dBc, so that seed test is now a listed miss. Over 12 seeds the three near-integer words read above −45 dBc in 2 of 36 runs before and 5 of 36 after, and in 5 of 36 with a lag of one update, so a shorter pipeline was not built.
- With the whole logic in the loop bench, its clock-to-output delay of 350 ps was first written in the wrapper as a delayed assignment, so that the power-up values could leave at once. The settling run's first probe stopped with "time reversal (4.945e-09->4.942e-09) in Icarus Shim VPI": Icarus had already run to the delayed event when ngspice rejected a step and went back. The wrapper now has no timed event after its first picoseconds, and d_cosim's own delay is 1 ps (rtl/README.md).
- With the RTL in the logic bench (commit f104bce, no cycle differing from the model's Logic), G ended 1.3 codes above the ss_hot target in ``gain_preset_ss_hot`` (363.0 against 361.7 ± 1.1), as the slow sign-LMS wanders over 3.5 codes, and 2.1 codes below it on F = 1 at tt in ``near_integer_29_1`` (552.0 against 554.1 ± 1.6), the error left by the 384 helper cycles. Both passed by under a code on the model's Logic as it stood before the RTL was merged (commit 59b9ffc). No fix has been tried, and the spur on 29 + 1 still reads −53.7 dBc.
- In ``gain_preset_ss_hot`` the gear had reached 1/16 code by cycle 3919, while the offset trim was still walking the bleed from 12 down to −5 until it held at cycle 5534. Through that walk the error sat near +30 ps, early hardly toggled and G stayed at 366, so the finest step was left to close 4 codes on its own and wandered around the target. In tracking the gear now waits at 1/2 code (``hold_step_log2`` = 7) until the trim holds or is off, and only then halves down to the register's step. On the model's Logic over reference-jitter seeds 1 to 40 the ss_hot G error fell from 1.34 to 0.67 codes rms and the misses from 13 to 2, and at ff_cold it stayed at 0.65 codes rms with no miss. The logic bench with the RTL (commit 792806e, no cycle differing from the model's Logic, 0.62 CPU minutes) now ends ``gain_preset_ss_hot`` at 362.6 against 361.7 ± 1.1 and misses only ``near_integer_29_1``. The model bench's loop rows, rerun from the saved parameter sets of 073633b without ngspice (Icp trim 4 at every corner), keep lock_time at 36.9, 38.4 and 34.1 µs and jitter at 1.98, 2.15 and 1.62 ps (estimate) at tt, ss_hot and ff_cold. frac_spur moved from −43.1 to −42.9 dBc at tt, from −43.1 to −44.1 dBc at ss_hot and from −48.9 to −48.6 dBc at ff_cold, within the seed spread of 3.9 to 8.0 dB that the same runs show. Over reference-jitter seeds 1 to 12 on every word of the model bench's list the worst word per seed averaged −47.23 and −47.30 dBc at tt (before and after), −45.02 and −44.91 dBc at ss_hot and −51.13 and −51.03 dBc at ff_cold, with the same worst run of −41.2, −42.8 and −44.1 dBc. Over seeds 1 to 8 of the whole logic bench on the model's Logic, 13 cases missed before and 10 after. Kept.
- The gear hold does not touch the helper word, and ``near_integer_29_1`` still ends at 552.0 against 554.1 ± 1.6. On the model's Logic over seeds 1 to 40 at tt, G on 29 + 1 ends 3.05 codes rms from the best code and misses the ± 1.6 in 23 of 40 runs (22 of 40 before the hold). G at the end of the fast gear lies between 99 codes below and 61 above the helper's best code, because the toggle rule at 32 codes a toggle gets at most two toggles per 16 helper cycles, and from there the helper's 384 cycles reach the floor of about 1.4 codes rms given above at best. Three rules were tried on the model's Logic alone, over seeds 1 to 40 on 29 + 1 and 29 + 65535 at each corner, and none was kept:

  - Other helper schedules, with the first step at 1, 2 or 4 codes and the first interval at 24, 32, 48, 64 or 96 cycles. Every one of the 15 missed in 18 to 26 of 40 runs at tt, the best at 2.33 codes rms, so the schedule stays.
  - On near-integer words a shorter fast gear with the cycles handed to the helper (128 and 512, or 192 and 448, so that lock time stays). With 128 and 512, G on 29 + 1 went from 3.05 to 2.28 codes rms at tt, from 2.13 to 2.02 at ss_hot and from 3.56 to 2.48 at ff_cold, and seed 1 at tt ended 1.2 codes low, inside the case's limit. But the model's loop rows on the saved sets of 073633b put frac_spur at −40.2 dBc at ss_hot against −44.1 dBc, as 29 + 1 on seed 3 ended at G 370 against 368 before and 366.3 best, and at ff_cold −48.1 against −48.6 dBc. With 192 and 448 ss_hot read −39.1 dBc. We did not trace the ss_hot runs further.
  - A helper gear that halves the step only when G's moves over the interval did not run more than a quarter one way, and G averaged over the last 128 helper cycles, alone and together. G on 29 + 1 ended 2.46, 3.16 and 2.64 codes rms from the best code at tt and missed in 19 to 24 of 40 runs, and seed 1 still missed with the first rule alone.

  The miss is the floor above. A near-integer word learns G only on the helper, and more helper cycles would push these words past the 40 µs lock time.
- On the model bench's parameter sets of commit be00baf, ``retune_nint_boundary`` loses lock (logic bench at commit 91216fc, RTL under test, and the model's Logic alike). After the apply from 2.999 to 3.001 GHz without auto_band, the error runs to −125.6 ps against the ±105 ps window at tt, and loss rises 31 cycles after the apply. The divider buffer moved the tt set's static offset from +13.04 to −2.38 ps and its threshold from +10.01 to −4.84 ps. With the earlier offset and threshold on the new set the error peaked at −108.6 ps, outside the window for fewer than the 8 cycles that drop lock, so lock held, and the bleed's lag changes neither result. The 2 MHz step at the integer boundary therefore had no real margin in the lock window before either.
- The cause is the loop's own answer to the frequency step, not something the logic does at the apply. Traced on the model's Logic, the apply in track changes only the word: G stays within 0.25 code of 536.3, the gear stays at 1/8 code and the bleed at −1 until the loss restarts the trim, and with G, the gear and the bleed frozen from before the apply the error peaks at the same −125.4 ps, 53 cycles after the first register write, and lock falls 36 cycles after it. At tt the filter's C1 must take about 2.2 pC for the 2 MHz, and the pump gives that at 100 ps of error only over about 280 cycles. An apply without auto_band in track now glides the running word to the applied one in 16 equal steps 32 cycles apart (``word_glide``, ``doc/logic.rst``). On the sets of be00baf the model's Logic then peaks at −60.0 and +48.4 ps at tt (up and down), −74.2 and +62.1 ps at ss_hot and −47.5 and +42.8 ps at ff_cold, against −125.4 and +115.7, −142.2 and +130.4, and −113.8 and +111.1 ps in one edge. Glides of 8 steps 8 cycles apart and 16 steps 16 cycles apart peaked at −112.4 and −79.0 ps at tt and were not kept. The case reads its mean modulus over the 2048 cycles after the glide lands, and its wrap count takes the Nint from the glide's crossing step. The logic bench (``signoff sim signoff/pll.toml logic`` at commit 6d8d67e, RTL under test, model_mismatches 0, 0.57 CPU minutes) prints failures 0, with the mean modulus at 30.0098. The model bench's rows never apply a word in track. Rerun from the saved sets of be00baf without ngspice (``model_rows``, Icp trim 4 at every corner, about 1 CPU minute a corner), the code of 43d9e60 and that of 9a7eeb6 printed the same log line for line: frac_spur −42.66, −40.79 and −51.77 dBc, jitter 1.928, 2.148 and 1.612 ps (estimates), lock_time 37.2, 37.9 and 33.7 µs, bandwidth 1.19 to 1.38, 1.22 to 1.32 and 1.13 to 1.46 MHz and peaking 0.69, 0.91 and 0.84 dB at tt, ss_hot and ff_cold. Nothing moved.

Closed loop
-----------

- With the DTC code launched together with the carry of the same update, the detector error jumped by one oscillator period (about 340 ps) at every carry. The divider applies a modulus launched on the falling reference edge to the interval after the next divider edge, which the divider bench confirms, so the logic launches each code with the next update's carry (MODULUS_LEAD = 1).
- The divider leaves its operating point with an edge about 2.5 ns after time zero. A reference aligned to a later edge let that first edge start a DN pulse of several ns, which pulled vctrl 0.3 V down before the first comparison. The loop bench aligns the reference to the divider's first edge.
- The oscillator in the loop ran 18 MHz below the oscillator bench's reading at the same vctrl, because of the divider chain's and wires' loading. The oscillator bench now carries the top level's 12 fF tank wire loads too. A 1 MHz error alone leaves about 40 ps of detector error after 1.2 µs, since the zero sits 11 times below crossover. The loop bench presets vctrl by secant steps on the loop's own deck with the detector's outputs held off the pump.
- The DTC's output sits high at the operating point, so a reference that starts low loses its first edge, and the divider's first edge then holds DN for 10 ns. The loop bench starts the oscillator, divider and filter from a settled open-loop state taken just after a divider edge, so the first divider edge comes about 9.5 ns in, and starts the reference high with one falling edge before the first comparison.
- The oscillator's frequency kept drifting for about 100 ns after each start from the operating point, because its tail filter and varactor bias settle slowly, and a restart from a small kick disturbs them again. The loop bench's preset runs in warm steps, each restarting from the last at a peak of the coil current, where the operating point reproduces the coil currents from the tank voltages. Forcing both ends of a coil, which is a short at the operating point, stopped ngspice with a timestep too small, so the coil's inner node is left free.
- A secant on vctrl diverged while the oscillator was still settling between steps. The preset moves along the band's mean slope instead.
- Tight tolerances (reltol 1e-4, chgtol 1e-16) held the loop to about 1.8 ps a point, which put the run near an hour. Default tolerances with a 6 ps step take 5.8 ps a point.
- On the design machine of 2026-12-22 the same loop bench ran past 45 minutes at tt (its main run alone over 29 CPU minutes at 6 ps), where it had taken 16.3 CPU minutes on an earlier machine. The run is bound by its maximum step. At 8 ps (42 points an oscillator cycle) it locked as before (worst 17.5 ps, slope −0.010 ps a cycle) in 34.8 CPU minutes, of which 9.4 went to nine preset steps, because the oscillator's frequency at a fixed vctrl still drifts by about 0.02 MHz a step after 300 ns. The bench now runs at 6.8 ps, 50 points a cycle at 2.937 GHz, and its time-out is 90 minutes. Lock judged on the first 100 cycles of the 8 ps run passes with a slope of −0.12 ps a cycle and fails on 90, so the run stays at 1.2 µs.
- At ss_hot the detector drove the pump for 7.8 ns net before the first comparison. With the reference and the divider input both high at the operating point, either of the detector's flip-flops can come up set, and UP then stays on until the first divider edge. The loop bench holds the detector's reset asserted in the operating point (an .ic on reset_n), so both flip-flops start cleared.
- At ff_cold every stepping method fails on the whole deck's operating point, with or without the tank's kick, the detector's reset held, a 1 TΩ shunt on every node, or 100 gmin and source steps. ngspice then falls back on a transient, 10 µs in 100 ns steps by default, which ran past 10 CPU minutes. The node list now comes from a one-step transient from zero (uic), which solves no operating point. A 5 ns fallback in 10 ps steps finds a point in under a minute, but it ignores the .ic state: vctrl came up at 0.395 V instead of the forced 0.556 V, and the tank's swing decayed from 3 mV to 0.3 mV over 50 ns with no cycle in the last 15. The bench therefore stops on any run whose log shows the fallback, and the loop does not start at ff_cold yet. A start there needs either a converging operating point or a start by uic from a whole saved state, coil currents included.
- Saving every vector of the first quiet run over its last 15 ns wrote 2509 vectors and a 128 MB rawfile. The node list is taken from the one-step run, and later runs copy only the state nodes' late window into a plot of their own before writing it.
- On two channels other than its own the preset never converged, and on its own channel it accepted 100 kHz of creep between runs. The oscillator's slow nodes (the amplitude loop, the tail filter and the varactors' channel side, which follows vctrl through 10 kΩ) keep settling after every move of vctrl, so a move reads as drift in the next run and the next move overshoots. A 1.3 mV move at tt left the next run's frequency within 1 kHz of the last, still falling 0.7 MHz/µs. The quiet runs now move the varactor nodes with vctrl, damp each move to 0.8 of the band slope's step, and read the frequency at the run's end and its drift from a parabola fitted to the cycle count. The preset ends only after a 240 ns run whose last 200 ns drift less than 10 kHz/µs and end within 50 kHz of the channel.
- Even so, 240 ns runs at a fixed vctrl at tt still drifted −110 and then −75 kHz/µs. Each run forced vctrl and the filter's zero node to the same voltage, but the held-open pump's leakage keeps vctrl about 0.12 mV below the zero node, so vctrl relaxed by that much through R and C2 (68 ns) in every run, about 17 kHz of the oscillator's frequency, and the zero node then fell slowly on C1. The quiet runs now carry the zero node's offset from vctrl, and the drift is judged at a fixed vctrl, with the part that follows vctrl taken out, because the closed loop cancels the leakage with its static offset. Both drifts are printed.
- With an honest start the loop still settles above the pump and detector's zero-charge point. At tt on N = 29.37 it locked with a static offset of +19.3 ps against a zero-charge point of +5.3 ps at the same vctrl, and at ss_hot it held +26.9 ps against +9.1 ps, flat (0.005 ps a cycle) but with a worst cycle of 28.4 ps, outside the ±25 ps bound. The quiet loop's drift before the step was 6 and −6 kHz/µs at a fixed vctrl, so the oscillator no longer explains it. Not yet explained. Candidates are the leakage on vctrl that the pump bench's deck does not carry (about 40 nA at ss_hot, 5 ps, from the quiet loop's vctrl falling 0.28 mV/µs), the different edges at the detector in the loop (the DTC's and the divider's against two kit inverters), and the part of the step that the slow tail leaves after 1.2 µs.

Loop fallback
-------------

- Once the loop bench named its nodes by one transient step from zero in place of an operating point, the fallback's vhold, read from that same deck, came out at 0.6 mV, and the band search's rule ran at vhold = 0. The fallback now solves the operating point of the behavioural deck for vhold and refuses a vhold outside the control range.
- With the bias cell on transistors, Newton steps of the settling run's operating point put volts far off on the behavioural oscillator's ib, and its soft threshold overflowed in exp, which ngspice reports as an error. The threshold is now written as max(x, 0) plus ln(1 + exp(-\|x\|)), which never sees a large argument.
- The settling run starts from the operating point with the reference high and the divider low, and the operating point left the detector's UP flip-flop set. UP then drove the pump for 10.7 ns before the first comparison and took vctrl from 0.47 to 0.86 V. Both fallback runs now hold the detector's reset_n low through the operating point, so the flip-flops start cleared.
- The settling run took 23.8 CPU minutes at tt on the schematic (a run of its stage alone), most of it in the transistor blocks at the oscillator's 6.8 ps step. The first behavioural oscillator was an LC tank in state form, whose trap warp is corrected only for steps of exactly the deck's maximum, and the divider's events cut the steps twice a cycle. At 13.6 ps its detector errors drifted 5.5 ps a cycle from the 6.8 ps run. The oscillator now integrates its phase, which trap does exactly at any step. At 20 ps the errors stay within 1.1 ps of a 6.8 ps run and a 110 ns stretch takes 65% of the CPU time.
- The first sign check compared vctrl over the five cycles after the preset. At ss_hot vctrl rose 40 µV over cycles that each took 0.3 to 0.8 fC off it, because C2 and C1 were still sharing charge through R after the preset. vctrl is now judged by its step across each comparison (1 ns before the reference edge to 2 ns after), where the pulse's own charge dominates.
- The transistor check puts the pump's zero-charge point at +12.6 ps at tt and +25.4 ps at ss_hot (net charge against detector error over its ten cycles), while the behavioural settling runs settle at +1.5 and −3.2 ps. The behavioural divider's fdiv edge takes 35 ps from 20% to 80% against 101 ps from the chain, and the detector's flip-flops need not switch at vdd/2, which likely explains most of the gap. Until then the static offset of the settling run does not stand for the transistor loop's. Fitting fdiv's edge to the chain's is the next step. The direct transistor loop ended at +17 ps at tt (DR-18), near the check's figure.
- With the divider buffer in pll_top, which the settling run keeps on transistors behind its behavioural divider, the transistor check puts the zero-charge point at −2.4 ps at tt and +1.3 ps at ss_hot, and the settling run settles at +3.05 and +2.79 ps over its last 20 cycles (`signoff sim signoff/pll.toml loop`, code of commits ca7a032 and 3a62443). The gap between the two runs fell from 11 and 29 ps to 5.4 and 1.5 ps. At tt the settling run is still falling 0.04 ps a cycle at its end.
- At ff_cold the settling run locks, but the transistor check stops at the quiet loop's operating point (loop.state_nodes), which passed its 10 CPU-minute limit as in the loop bench. Holding the detector in reset does not help there: dynamic gmin, true gmin and source stepping all fail. It is not fixed yet.
- A start by uic from the whole saved state, every node by .ic and each coil's current by its inductor's ic=, stopped at ff_cold with a timestep too small at 0.07 ps, at the internal body node of a PMOS in the bias cell. The kit's MOSFETs carry a body resistor network (rbodymod = 1, 50 Ω) whose internal nodes .ic can't reach, so uic starts them at 0 V, 1.9 V away from a PMOS's bulk. A lone PMOS started that way moved its drain from 0.5 to 1.25 V in the first step. The transistor loop now starts from the whole state with every node held by .ic, and the operating point then places only those internal nodes and the coils' inner nodes. It converges at ff_cold at once, and the coil currents come from the restart at a current peak, as before.
- The first state must come from somewhere other than the deck's operating point, so the quiet loop is powered up from rest by uic with the supplies ramped over 10 ns. With the tank kicked at time zero the oscillator never started at ff_cold: the kick had died away within 10 ns, the bias was up after about 50 ns, and the tank then sat at its balanced point for the 150 ns left. The power-up now holds the tank still with 10 Ω across it for 300 ns at 50 ps steps (1.3 CPU minutes at ff_cold), and the first quiet run kicks the tank from that state. Without the load the tank started on the coarse steps anyway and the power-up took 3.9 CPU minutes.
- The quiet deck holds the detector's reset, so that the state carried to the check has both flip-flops cleared. With the reference held high and the divider running, the detector otherwise ends with DN set, and the check's start would have driven the pump before the first comparison.
- After the power-up the oscillator drifted 10 to 37 MHz/µs through the quiet runs, because its gate bias ladder (bias_fixed, bias_low and bias_high) had not settled: at the end of the 300 ns power-up bias_fixed still rose 0.42 mV/ns at ff_cold, and it rose 35 mV more over the next 240 ns. The preset read the mean frequency of each run's last 15 ns and, at ss_hot, never came within 400 kHz in its eight runs, since every move of vctrl was taken back by the next run's drift. It now aims at the frequency that a parabola through the run's cycle count gives for the middle of a check started from the run's end, and moves vctrl for the frequency that the next run will reach, its own 40 ns of drift included. It then ends after three to four runs at every corner.
- A power-up of 1.5 µs settled the ladder (bias_fixed within 2 µV/ns) but took 6.6 CPU minutes at ff_cold, although the tank was held still, because the CML divider oscillates on its own with its input at rest and held the steps near 33 ps. Holding the tank 86 mV off balance with a source in series with the load did not stop it (7.1 CPU minutes), since the divider's input is AC-coupled. The power-up stays at 300 ns, and the check runs with the drift.
- The direct run's preset shares the start and now gets past its first run at ff_cold, but its eight runs ended still drifting 6.9 MHz/µs at a fixed vctrl against its limit of 10 kHz/µs (11.9 CPU minutes, design run at commit 79c09e9), and it never came within 150 kHz of the channel, since it reads each run's end frequency without the drift to come. It needs the ladder settled before it starts, which the 1.5 µs power-up would give at about 7 CPU minutes, or the fallback's aim ahead.
- The sign check left cycles within 20 ps of zero unjudged. At ss_hot the zero-charge point with the loop's own edges sat near +25 ps, so its cycles at +28 to +31 ps passed on −0.3 to −0.6 fC, next to nothing. The band now sits on the zero-charge point of a line fitted to the check's own net charge against error (check_zero_charge_ps), and judged cycles must lie on both sides of it. With the reference at +70 ps and moved 120 ps earlier from the sixth cycle, the oscillator's drift through the check took the first five cycles at ss_hot from +70 to +51.5 ps, only 26 ps above the point at +25.2 ps. The reference now starts at +80 ps and moves 130 ps earlier.
- On the two band-1 channels of ``make channels`` (29 + 0 and 29 + 100 at tt, commit 7ca7830) the preset never came within its 400 kHz. After the power-up the oscillator drifted 60 MHz/µs, falling to 20 MHz/µs by the eighth run, and the preset extrapolated each run's drift in a straight line over the next run and the check. The drift dies away over about 340 ns, so every aim landed 0.3 to 0.5 MHz low, and the runs crept up by 20 to 30 kHz each (2.89973 GHz against 2.90015 at the eighth). The preset now adds the last run's miss against its straight extrapolation to the next aim. Both channels then locked, 29 + 100 after four preset runs (runs at commit bcf0d48, doc/channels.rst).

Model agreement
---------------

- The fallback's settling run carried the behavioural oscillator's default 100 fF on vctrl and a 1.2 Vppd swing, while the oscillator loads vctrl with 1.68 pF at tt and 1.63 pF at ss_hot and swings 1.46 and 1.22 Vppd at the channel. In a scratch comparison with that run at tt (commit b7a4428), the model with the pump and filter of the model bench's functions differed from it by 3.9% of the step with 100 fF and by 8.3% with the measured load, so the settling run was not the corner's loop. The loop bench now fits both at the channel's band and vctrl (vctrl_load of the model bench and the oscillator bench's settled swing).
- Run 1 of step_error_pct (commit 137318f, tt and ss_hot) took the detector and pump from the model bench's detector run into a held vctrl, and a drift from the slope of the behavioural oscillator's frequency before the first comparison. It read 9.80% at tt and 19.09% at ss_hot. At ss_hot the model settled 14 to 18 ps above the run from cycle 40 on: the detector run put the zero-charge point at +9.26 ps, while the settling run settles near −3.7 ps, and the 22 kHz/µs of drift was vctrl's own motion from the pump's leakage, which the model then added as a ramp that its integrator must follow. The same detector run at tt, twice with vctrl 48 µV apart (0.466148 and 0.466100 V), gave zero-charge points of +5.49 and −2.47 ps, because every cycle's net charge moved by the same 0.62 fC (62 nA). We did not find the cause, which lies in the model bench's detector deck and its operating point. Run 2 (commit c83bfdb) takes the detector and pump from the settling run's own deck with vctrl held, and no drift, and reads 2.95% at tt and 4.18% at ss_hot.
- step_error_pct compared the settling run with a model whose detector and pump came from a run of that same behavioural deck with vctrl held, and whose tuning came from the same fitted curves (DR-29). It read 2.3 to 4.0%, while the model that carries the rows, run from the same starts on the model bench's parameter sets, missed by 20.4, 34.7 and 10.9% at tt, ss_hot and ff_cold, all of it the static offset (DR-29 has the figures). With fdiv's buffer in place (see Detector, pump and filter), the loop bench now builds the model with the model bench's own measurement functions on block runs at the settling run's band and vctrl, and takes only the start from the run (doc/model.rst has the list). The tt run (code of commit ca7a032) read 1.70%, with the model's zero-charge point at −3.05 ps and the settling run settling at +3.05 ps. The self-fitted model read 2.11% beside it. ss_hot (commit 3a62443) read 1.78%, with the model at +0.16 ps and the run at +2.79 ps. Both were `signoff sim signoff/pll.toml loop` on the schematic.
- The block runs took 10.4 CPU minutes at tt, 5.4 of them in the run on the loop's own edges and 2.8 in the DTC's 34 codes, and the bench took 36.3 against its 30. The run on the loop's own edges now takes every other point of the model bench's grid, and the self-fitted comparison with its held run went to ``make agreement`` alone. ss_hot then took 28.6 CPU minutes (fit 2.8, settling run 10.1, block runs 6.5, transistor check 9.3) and read 1.78%, and tt 28.1 (3.1, 8.9, 7.6 and 8.6) and read 1.79%, with the model's zero-charge point at −2.68 ps (code of commit 9eb6298).
- In that round the loop bench at ff_cold stopped in the divider count of its fit, twice: its transient operating point ran 18.9 and then 11 CPU minutes where tt's whole count run took 1.4. The divider bench loaded fdiv with the new buffer and the detector behind it. Under signoff's own ngspice settings (ngbehavior=hsa) that deck's operating point, which every stepping method misses, did not finish in 200 CPU seconds, while the same deck with the detector on fdiv, as before, finished in 110 s. The buffer's first inverter loads fdiv about as the detector's clock pin did, so the divider bench keeps the detector as its load, and the buffer is left out of the fit of the chain's delay.
- With the whole logic in d_cosim the loop bench took 22.2 CPU minutes at tt (code of commit be00baf): 2.1 in the fit, 8.3 in the settling run, 5.6 in the block runs and 6.3 in the transistor check. The DTC's 34 codes took 1.8 of the block runs. A step response reads only the delay differences between the codes that the run visits, and the line through the DTC's simulated end points, which the bench already runs for G, moved the model by 0.04 ps at tt against the rebuilt curve. The block runs now take that line. We also tried the settling run at 30 ps steps in place of 20 ps. It showed no gain: at ss_hot it took 675 CPU s for 81,000 points against 496 s for 89,000 in a later 20 ps run, and at tt it was stopped after 11.8 CPU minutes, where the 20 ps run of be00baf had taken 8.0. Fewer points cost more each, though the machine's own speed also moved over these runs (below), so the two are not cleanly apart. At ss_hot its detector errors moved by up to 1.14 ps and step_error_pct from 2.99 to 3.61%. The step stays at 20 ps.
- With the line the bench took 31.1 CPU minutes at tt, 21.3 at ss_hot and 27.2 at ff_cold (code of commits a5db557, 63f3d3c and 38a4678). The tt run did the work of the run of be00baf less the DTC's codes, with the same settling run (92,382 points and the same errors), the same five preset runs of 5,899 points and the same check, but the machine had slowed with its load average near 1: the settling run took 640 CPU s against 477, each preset run 1.2 to 1.3 CPU minutes against 0.6 to 0.7, and the check 2.7 against 1.6. CPU minutes on this machine thus moved by a third to two thirds within two hours, and the bench has no room for that, since the slow tt run is over the 30 minutes of one bench run and ff_cold is over the 25 aimed at. At ff_cold the fit took 1.8, the settling run 10.6, the block runs 4.5 and the transistor check 10.3, of which 1.6 went to the power-up, 4.7 to five preset runs and 2.7 to the check itself. Not fixed yet. At every corner the preset's third run overshot the channel (by 3.8, 0.65 and 1.9 MHz at tt, ss_hot and ff_cold) after the first warm run's miss, mostly the power-up's drift dying away, was carried into its aim. An aim that leaves that miss out did no better on the aim test's decaying drift (AimTest in tests/test_fallback.py, over time constants of 100 to 340 ns, 5 to 30 MHz still to come and a slope 14% either side), so the aim is unchanged. Lock judged on the settling run's first 110 cycles in place of 120 passes at every corner (slopes of −0.065, −0.084 and −0.121 ps a cycle against 0.2, read from these runs' errors) and would save about 0.8 CPU minutes at ff_cold, while 100 cycles put ss_hot at the limit (−0.200).

Phase noise
-----------

- With the kicks visited in phase order, the running sum of the shifts followed a smooth curve that the fit of the oscillator's drift partly took up. On the linear tank the ISF came out up to 7% off the negative sine, and the half-charge check read 4.7%. The phases are now visited in a scrambled order (stride 7 of 20), which gives the ISF within 0.5%.
- Slow restoring paths keep a kick's phase moving long after the tank has recovered. A 10 fC kick on the tail gate (20 kΩ and 2 pF) moved the phase by 32 ps over 30 ns and was still moving, and one on a varactor node (10 kΩ bias) by 3.6 ps over 30 ns. A quadratic drift fit over a whole train marked every node as slow and failed the half-charge check by 15 to 450%. Each shift is now read across its kick (a line through the crossings before it, extended to two periods after it), and the ISF's mean of every node comes from a settled run with 0.2 µA of DC into it.
- The slow paths of the tail gate and the varactor nodes moved the kicked run by more than a period over a train, so the two runs ended with different numbers of crossings. Crossings pair up by cycle count, and the count may differ at the end.
- The oscillator's frequency drifts by about 0.1% over a 330 ns kick run, so a half-charge repeat placed by plan 60 slots after its full kick landed up to 0.6 rad away from it, in a gap of the fit, and read as 7% nonlinear. A repeat in the very next slot read 13%, because the tank's amplitude takes several periods to recover and the full kick's recovery ran on into the repeat's reading. The linearity check is now a short run of the tank node's train at half charge, read against the full run kick by kick. The tails of earlier kicks scale with the charge too, so they cancel.
- At ss_hot, twice the half-charge shift stood 0.09 to 0.16 mrad above the full one at every phase, 5.3% of the largest shift, and the check failed. A shift common to every phase only moves the ISF's mean, which the bench takes from DC runs, so the check now leaves the mean of the difference out (1.4% remains), and the unkicked run carries the kick sources at zero current so that its time steps break at the same edges.
- Kick times were written to the PWL sources with six significant digits, which rounds them to 1 ps late in a 360 ns run and moved each 12 ps pulse's charge by up to 8%. They are written with twelve.
- At ff_cold the kit's model gave the fully-on bank switches (about 50 µV from drain to source) a negative channel thermal density, which .noise writes as nan, and the bench stopped. That generator alone is replaced by 4kT·gds, the channel's thermal noise at zero drain-source voltage, with gds printed from the same deck, and the bench says so in its log.
- At ff_cold the oscillator's period was still growing from 331.0 to 332.5 ps between 25 and 300 ns, 0.45% over a run, so kicks planned on the 30 ns frequency bunched up in phase and the six-harmonic fit swung through the gaps (ISFs of 10^7 fs/fC, L of +21 dBc/Hz). The fit now drops harmonics until it is well conditioned. The same drift means that f0 from the 30 ns operating run reads about 12 MHz high at ff_cold.
- On the oscillator before its amplitude loop, with a 20 kΩ and 2 pF tail filter, the estimate missed oscillator_fom by 13 to 19 dB (worst −153.1 dB at tt, −157.2 dB at ss_hot and −150.8 dB at ff_cold, each at 3.02 GHz, against −170). At every corner 90 to 95% of L at 1 MHz comes from the tail mirror group, most of it the thermal noise of the 20 kΩ resistor in the tail gate's filter. Below the filter's 4 MHz corner that resistor's own noise voltage (about 18 nV/√Hz) sits on the tail gate, and the oscillator moves by 5.9 MHz for 0.2 µA of DC into the gate node (about 4 mV) and by 0.2 MHz for 0.2 µA into ib, about 60 MHz for each mA of tail current, so tail current noise becomes frequency noise. The mirror diode's flicker is almost as large (−96 dBc/Hz at 1 MHz), so a quieter filter alone will not reach the limit; the frequency pushing by the tail current must come down too, for example through the amplitude loop of DR-17.
- When the oscillator bench moved to settled runs extended in steps, this bench still called its old fixed-length run and frequency reading, and stopped. Its operating points and its DC runs now go through the oscillator bench's settling loop and are refused unless the last two windows agree within 0.5 MHz. The runs with a DC current stop when the run without one did, so that the settling they share cancels, and the kicks start when the operating point's run had settled.
- On the oscillator with the amplitude loop and the 5 kΩ tail filter, the estimate misses oscillator_fom by 5.6 to 8.2 dB, at 3.02 GHz at every corner: −162.0 dB at tt (L at 1 MHz −97.1 dBc/Hz with 3.0 mW), −164.4 dB at ss_hot and −161.8 dB at ff_cold. The tail mirror group still gives 59 to 68% of L at 1 MHz (the diode 32 to 43%, the filter resistor 11 to 17% and the bias input 10 to 13% at ss_hot and ff_cold), the varactors' 10 kΩ bias resistors 15 to 28% and the detector copies (listed as other) 7 to 13%. With the whole tail mirror group gone the estimate at tt would be about −166.9 dB, and without the detector copies as well about −168.8 dB, so the varactor bias resistors must get quieter too.
- The bench took vctrl as quiet, but the varactor bias resistors return their noise current to it. A DC current into a varactor node also flows through the bench's 15.5 kΩ filter resistor, so it moved vctrl and every segment, and the resistors' noise was read through about 25 kΩ instead of their own 10 kΩ. vctrl is now kicked and given a DC run like the other nodes, and each resistor sees the difference of its two nodes' sensitivities. At tt, with 5 kΩ resistors, the varactor group fell from −103.1 to −117.7 dBc/Hz at 1 MHz and its share from 32% to 2%.
- The ISF's mean from one DC run against the unshifted run carried about 2.5 kHz of time-step noise, which read as about 4 fs/fC on the tank and coil nodes, whose DC path is the coil to the supply. At ff_cold this put the coil's thermal part 6.0 dB above Leeson's formula and the bench stopped. Each node now takes the DC current in both directions and the mean comes from the difference of the two runs. In the same case the tank and coil nodes then read 0.06 to 0.15 fs/fC and the coil's thermal part came within 1.5 dB of Leeson's formula.
- Attempt 3 worked on the mirror group with the bench's share table, at tt and 3.02 GHz. A diode of twice the length and a 2.4 kΩ tail gate resistor read −164.5 dB with the bench kicking vctrl (the earlier netlist read −162.0 dB on the bench before that change), with the bands in place. Halving the mirror ratio with 200 µA of ib and doubling the detectors (w = 4 µm, 100 fF) took it to −166.4 dB, and a 0.6 kΩ gate resistor to −166.5 dB. With the present bench the netlist reads −166.5 dB at tt, −168.8 dB at ss_hot and −166.3 dB at ff_cold, against −162.5 dB at ff_cold before. The bias input (about 34% at tt) and the diode's flicker (23%) still lead, so the mirror ratio, a quieter bias input or less pushing is the next step.
- The ISF's mean comes from DC runs, so it takes every node's low-frequency sensitivity as flat up to the offset. A tail gate filter with its corner below 1 MHz would be read at its DC gain, and its resistor's noise at the full 4kTR, so the bench cannot credit such a filter until it measures the mean sensitivity at each offset.

Model bench
-----------

- A static UP into a held vctrl read 150 to 220 µA against 80 µA in pulses. With UP held on, the replica node gets only the sink's current, so the matching loop keeps raising the source current. Icp now comes from 1 ns UP and DN pulses in a transient of the detector and pump, at the middle channel and at both ends of the channels' control range, and only the bleed, hold, leakage and DN trim are read at DC.
- The reference buffer's output noise at its trip point read 40 mV rms, about 3 ps on its output edge, because the held input sees the buffer's full DC gain, which a passing edge never does. The buffer is now read input-referred, up to the bandwidth of the reference's 150 ps edge, against the pad's own slope (41 fs at tt, an estimate).
- The DTC's ramp current, 119 µA, carries about 3.3·10⁻²² A²/Hz at 100 MHz at tt. Integrated over a ramp of about 1.2 ns this gives about 3.8 ps rms an edge (an estimate, with the whole DTC delay taken as the ramp), against the plan's 150 fs. The model takes it as white reference noise. This is open in the DTC.
- The ramp noise above took the whole DTC delay as the ramp and the density at 100 MHz as white, and the datasheet's 0.5 to 0.85 ps an edge, from the ramp node's reset noise and the first inverter, left the ramp current out. The delay's sensitivity to the ramp current, from ±2 µA into the mirror's output on alternate cycles, gives a ramp of 918 ps at code 512 against a delay of 1351 ps at tt. A transient with the current's .noise spectrum put back as seeded PWL currents at the mirror's output and at ib reads 2.85 ps rms an edge at code 512 and 3.21 ps at code 1023, against 2.53 and 3.21 ps from the sensitivity and the spectrum (doc/dtc_jitter.rst). Below 100 MHz most of the current's noise comes from the mirror's input, the bias cell's output device and the mirror diode through the 1:6 mirror, and their flicker raises it to 62 pA/√Hz averaged over the loop's band at tt, against 18 pA/√Hz at 100 MHz. The model now takes the sensitivity and the spectrum, a white equivalent of 4.0, 5.0 and 3.2 ps an edge at tt, ss_hot and ff_cold (estimates). The DTC's own noise is still far over the plan's 150 fs and open in the DTC and the bias cell.
- The DTC rebuild's check codes 63 and 1000 lay in the first and last coarse steps, whose bit weights are simulated, and its 0.3 ps limit was twice the curve's INL at tt, so a straight line through the end points would have passed. Rerun at reltol 1e-5 with a 10 ps step, 0.11 ps of the 0.15 ps INL at tt proved to be the sweep settings' time-step noise, while ss_hot and ff_cold keep 0.32 and 0.15 ps. The checks are now 190, 300, 554 and 853, where a straight line misses by 0.08 to 0.26 ps at ss_hot or ff_cold, the limit is 0.1 ps, and the model's codes run at the tighter settings (about 2 CPU minutes more). The first run at ss_hot then stopped at the check, 0.113 ps off at code 190, because 190 followed code 960 in the run, and a jump of several hundred codes moves a delay by about 0.06 ps. The codes now run in rising order, and the check reads 0.026, 0.046 and 0.014 ps at tt, ss_hot and ff_cold. At tt no check can tell the rebuild from a straight line, because the curve is straight within 0.04 ps there.
- Bandwidth, peaking and jitter took band and vctrl from the band search's rule, while the model's own 512-cycle search resolves about 5.7 MHz and can keep the band above (DR-25). The rows now take the search's band. On the measured sets it differs from the rule's on N = 30.2 at tt (band 3 at 0.415 V against band 2 at 1.048 V), N = 29.5 at ss_hot and N = 29.25 and 30.05 at ff_cold. None of these is a worst channel, so the bandwidth and peaking rows did not move.
- The model's oscillator noise was a 1/f² line through L(1 MHz), which read −81.9 dBc/Hz at 100 kHz at tt against the bench's own −74.3. The model now takes the three offsets that the same run already gives. With this and the changes above, the worst jitter at tt reads 1.91 ps against 1.76 ps before, and the oscillator's part on the worst word 1.32 ps against 0.99 ps (estimates).
- The bench's file name hides the model package once the bench folder leads the path, as the oscillator bench makes it do. The bench imports the model's parameters before any other bench, and the unit tests load it under another name.
- The model bench's first whole run at tt took 16.3 CPU minutes against its 15: 3.5 in the tuning of all four bands over seven points, 5.3 in the detector, DTC and noise runs, and 7.3 in the oscillator's noise. Bands that hold no channel are now run at the two points around vhold only, which is all that the band search's rule reads from them, the threshold grid and the pulse runs are shorter, and the DTC rebuild is checked on four codes. The run at tt then took 12.5 CPU minutes.
- The DTC_GAIN reset value (845) was set for an LSB of 0.4 ps at tt, but the DTC's LSB is 0.622 ps at tt, 0.941 ps at ss_hot and 0.403 ps at ff_cold, so the learned G is about 550, 360 and 850. At ss_hot the preset is 2.3 times the learned G, so before the LMS has learned, the residue reaches about 450 ps, far outside the ±100 ps lock window, and the fast LMS, which waits for outside to clear, seldom starts. The model loop then does not lock within 20,000 cycles on 8 of the 19 words and 20 of the 25 channels, and of the words that lock, F = 1 reads −22.6 dBc with G still at 391. The frac_spur, jitter and lock_time rows are not measured at ss_hot. The preset must follow the DTC's typical LSB, or the fast LMS must be able to start while outside is still high.
- At tt the model puts the largest fractional spurs on the near-integer words: −36.6 dBc on F = 300 at 6.1 kHz, −37.4 dBc on F = 150 and −37.7 dBc on F = 1000, with the pump's static offset of 5.9 ps trimmed by a bleed of about 1.9 ps a code. The slow sawtooth of these words is not taken out by the LMS and offset trim as the logic stands (DR-5, DR-10). The level moved by 0.8 dB between two runs whose rebuilt DTC curves differed by 0.007 ps of INL, so these words are sensitive to the curve's fine shape.
- The pump's noise with both switches on is about 48 pA/√Hz at 1 MHz at tt, 2.5% of each reference period, and gives 1.18 ps of the model's 1.83 ps of jitter at tt (an estimate, on F = 300), against the plan's 0.3 ps for the pump, detector and filter together.
- The first planted fault for the model's rows, the filter resistor at half its length (8.24 kΩ with its contact heads), was not caught at tt: at Icp trim 4 the lowest bandwidth over the channels fell to about 0.62 MHz, and the bench's DR-22 trim then chose code 7 and brought it back to 0.83 to 0.98 MHz with 1.31 dB of peaking (design run at commit b5aaa69 with the patch applied). The trim is there to absorb exactly such a shift, so the fault was replaced by C2's plates drawn 66 µm in place of 33 µm, which the trim cannot absorb (peaking 3.1 to 4.6 dB at the three corners in the model on the measured sets).
- A planted case that fails must stay in, so the half-length resistor is back as its own fault on the bandwidth row, beside the C2 fault. With the patch applied (model bench at commit b7a4428, one run a corner, 9.6 to 10.5 CPU minutes, set against unpatched runs of the same commit) the resistor reads 8.24, 9.58 and 7.09 kΩ at tt, ss_hot and ff_cold against 15.51, 18.08 and 13.32 kΩ, the trim moves from code 4 to code 7 at every corner, and the bandwidth over the channels reads 0.84 to 0.99, 0.89 to 0.99 and 0.81 to 1.03 MHz against 1.19 to 1.38, 1.22 to 1.32 and 1.13 to 1.46 MHz, so the bandwidth row never fails. Peaking rises from 0.69, 0.91 and 0.84 dB to 1.30, 1.04 and 1.63 dB, over the 1.5 dB limit at ff_cold only. The fault's entry names the bandwidth row, which misses it, and the design is unchanged, since the trim does what it is for.
- The runs on the loop's own edges (benches/detector_edges.py) drove the divider from a tank stand-in whose swing was typed in for tt, ss_hot and ff_cold (1.33, 1.01 and 1.57 Vppd, the low end of the oscillator bench's swing), so the model and offset benches stopped at any other corner with "no oscillator swing is given for corner". The stand-in now takes the swing of a settled oscillator run in band 0 at the bottom of the control range. In the oscillator bench at tt the swing rises with frequency over the whole table, from 1.335 Vppd there to 1.597 Vppd in band 3 at the top (``signoff sim signoff/pll.toml vco --corner tt`` on the code of commit a5fcfbc), so that point is the low end as before. The model bench reads it from its own tuning run at that point, and the offset bench makes the one run (7.4 CPU seconds at tt). The offset bench at tt then read 1.335 Vppd and trim_margin 23.16 ps, against 23.22 ps in the whole run of 14e4970 with 1.33 Vppd typed in (``signoff sim signoff/pll.toml offset --corner tt`` on the code of commit 0c0693b, 11.5 CPU minutes on a machine with a load average of 6 to 8, against 7.3 in that whole run).
- The lock time over the channels ran on seed 1 of the reference jitter alone, while each word ran on the three seeds of the spur. The channels now run on the same three seeds. In the model bench's run at tt (code of commit 0370b5d) the channels' longest lock time read 31.78 µs on seed 1 and on all three, and the row stayed at 36.88 µs on 29 + 1, so nothing moved at tt.
- The jitter row took each word's residue at the G that the first seed learned, though the seeds learn G a code or two apart. Each word's jitter is now the worst over the three seeds' G. In the same run the row read 1.9075 ps on 29 + 100 (G 553 of 554, 554 and 553), where the first seed's G gives 1.9065 ps on 29 + 150 and 1.8982 ps on 29 + 100 (model estimates on that run's parameter set). Four words moved, by 0.001 to 0.010 ps.

Benches and CI
--------------

- In the first whole sign-off run on the CI machine, the dtc bench (1024 codes in 10.3 µs, 23 to 27 CPU minutes a run on the design machine) and the loop bench ran past their 30 and 45 minute time-outs, while the whole spec group took 82 minutes. The cause was not seen on that machine. signoff hands out one run a core for the CPUs that affinity gives, so one likely cause is a CPU quota smaller than that count, which runs every bench at a fraction of a core; a slower core is the other. `make test` now passes signoff a core count capped by the cgroup quota (tools/cores), .ci/run prints both counts, and the dtc and loop time-outs are 60 and 90 minutes.
- Looser tolerances for the DTC sweep were tried on 66 codes against the bench's own settings: reltol 1e-3 moved delays by up to 37 ps, chgtol 1e-14 by 4.5 ps, and device bypass by 0.8 ps, for savings of 15 to 85% of the CPU time. None is used; the sweep's time points sit at the events of each cycle (about 640 accepted and 250 rejected a code), not at the maximum step.
- Those errors come from the time step, not from a node that the circuit leaves undefined. On 40 loop codes at tt, after the common offset, reltol 1e-3 with chgtol 1e-14 agrees with reltol 1e-5 with chgtol 1e-17 within 0.02 ps once the step is held at 5 ps, while reltol 1e-3 with a free step misses by up to 100 ps, because the slow ramp lets the step grow across the comparator's trip. Breakpoints placed 20 to 200 ps ahead of each trip still left 2.3 ps at reltol 1e-4 and chgtol 1e-14, so the other edges of the cycle need small steps as well. The table gives the settings tried after the steering fix (40 codes, reltol 1e-5 and chgtol 1e-17 at 50 ps as reference).

  .. list-table::
     :header-rows: 1

     * - Settings
       - Points a code
       - Error after offset
       - CPU a code
     * - reltol 1e-4, chgtol 1e-16, step up to 1 ns
       - 636
       - 0.09 ps
       - 1.24 s
     * - reltol 1e-4, chgtol 1e-15, step up to 1 ns
       - 378
       - 0.31 ps
       - 0.83 s
     * - reltol 3e-4, chgtol 1e-16, step up to 1 ns
       - 404
       - 0.19 ps
       - 0.84 s
     * - reltol 1e-4, chgtol 1e-16, trtol 20, step up to 1 ns
       - 415
       - 0.26 ps
       - 0.82 s
     * - the same with bypass
       - 636
       - 0.33 ps
       - 1.26 s

  None of them brings the sweep to the 4 CPU minutes that CI can afford while staying inside the 0.1 ps check, so the sweep keeps reltol 1e-4, chgtol 1e-16 and a 50 ps step (about 1.3 s a code). A cycle spends about 640 accepted and 240 rejected time points at its edges, with 4.6 Newton iterations each, and three quarters of the time in device evaluation.
- The DTC bench's fine check simulated 510 after 0 and 1022 after 512 and then dropped exactly those codes, so code history was never compared, while in the loop successive codes jump by about 200. The check now reruns codes 509 to 514 of the sweep's own sequence, warmed up on 508, and a separate run of the loop's codes (F = 24248 and 4096 from reset, at the corner's G) is compared with the sweep code by code as dtc_history.
- The dtc bench took 30.2 to 33.5 CPU minutes a run in the whole sign-off run of 120e763, over the 30 that a bench run may take. At commit b7a4428 it took 22.0 (tt), 21.1 (ss_hot) and 24.2 (ff_cold) CPU minutes on the design machine of 2026-12-23, 18.2 to 20.8 of them in the sweep, 2.0 to 2.3 in the fine check and about 1 in the history run (`signoff sim` at each corner without samples). In scratch runs of the sweep's own deck at tt, a cycle took about 3100 Newton iterations over 950 time points, of which 230 were rejected on truncation error; none failed to converge, since itl4 = 20 gave the same run. By time after the falling reference edge, the falling edge and the start of the reset (0 to 1.1 ns) took 36% of the iterations, the end of the reset window and the preset (2 to 3 ns) 19%, the rising edge and the start of the ramp (5 to 5.65 ns) 15%, the output edge and the dump (6.2 to 7.3 ns) 17%, and the quiet parts 13%, at about 2 iterations a point. At ff_cold the reset took 38%. Device evaluation took 73% of the CPU and factorization 13%. The deck held 208 transistors: 147 in the DTC, 25 in the bias cell with 4 more as diode loads on its unused outputs, 28 in the reference flip-flop and 4 in refbuf, and the CPU of a time step follows that count.

  We compared every attempt with fine runs of the same deck (reltol 1e-5, chgtol 1e-17, 2 ps step) on codes 500 to 523, 120 to 139 and 1000 to 1023 at tt and 500 to 523 and 1000 to 1023 at ff_cold, 116 codes in all, each stretch after two cycles of the code before it. Against them the sweep's settings are off by 0.019 ps rms from code to code (after the median of each stretch), and by up to 0.094 ps on the check's own measure (codes 1000 to 1023 at tt). That error is set at the start of the ramp (5.2 to 5.5 ns), where the tail node swings and the step sequence differs a little from code to code. The preset level agrees with the fine run within 15 µV in every setting tried, even with the reset stepped coarsely. Because the step sequence moves with any change to the deck, single codes of two sweeps differ by up to about 0.12 ps even when the accuracy is the same: the sweep with only the loads below changed (chgtol still 1e-16) differs from the run of b7a4428 by 0.032 ps rms and 0.12 ps at worst over the 1024 codes at tt, against 0.004 ps in fine runs.

  Three changes are kept. The sweep's load is the reference flip-flop's two clock inverters alone (its other 24 transistors never change state in this bench), which cut the CPU of a time step by 11% and moved every delay by -0.037 ps and no code by more than 0.004 ps apart from that (fine runs at tt on codes 500 to 523). The unused bias outputs are held by resistors in place of diode transistors, about 2% more. The sweep's charge tolerance is 2e-16, which takes 9% fewer iterations at 0.021 ps rms and 0.064 ps at worst against the fine runs. The table lists what else was tried, with iterations a cycle at tt and the error over the 116 codes.

  .. list-table::
     :header-rows: 1

     * - Attempt (trap, reltol 1e-4, 50 ps step unless named)
       - Iterations a cycle at tt
       - Error against fine runs
       - Kept
     * - chgtol 1e-16 (the sweep of b7a4428)
       - 3030
       - 0.019 ps rms, 0.059 ps at worst
       - replaced
     * - chgtol 2e-16
       - 2750
       - 0.021 ps rms, 0.064 ps
       - yes
     * - chgtol 2.5e-16
       - 2600
       - 0.032 ps rms, 0.105 ps
       - no
     * - chgtol 3e-16
       - 2510
       - 0.031 ps rms, outliers of 0.12 ps on single codes at ff_cold
       - no
     * - chgtol 5e-16
       - 2310
       - 0.047 ps rms
       - no
     * - chgtol 2e-16, trtol 8
       - 2600
       - 0.029 ps rms, 0.093 ps
       - no
     * - chgtol 3e-16, trtol 10
       - 2320
       - 0.034 ps rms, 0.106 ps
       - no
     * - trtol 9
       - 2850
       - 0.026 ps rms, 0.087 ps
       - no
     * - abstol 1e-11, or vntol 1e-5
       - 2940, 2990
       - up to 0.088 and 0.058 ps on 68 codes at tt
       - no
     * - device bypass
       - 3040 (16% less CPU)
       - 0.26 ps on 20 codes at tt
       - no
     * - xmu 0.45, or the sparse solver in place of KLU
       - 3100, 3040
       - no gain in CPU
       - no
     * - step up to 200 ps or 1 ns, held near 40 ps over the ramp by a sine on a separate capacitor
       - 2490 (1% fewer than chgtol 3e-16 alone)
       - 0.024 ps rms, 0.080 ps
       - no
     * - reltol 1e-3, chgtol 1e-14, step held at 10 ps
       - 3130
       - 0.017 ps rms with a cubic crossing, 0.044 ps
       - no
     * - reltol 1e-3, chgtol 1e-13, trtol 20, step held near 7 to 10 ps by a sine over the preset and the ramp only
       - 1730 to 2170
       - 0.12 to 0.69 ps on 24 codes at tt
       - no
     * - chgtol 1e-15 or 3e-16, step held near 2.5 ps over the start of the ramp alone (5.15 to 5.45 ns)
       - 2470, 2890
       - 0.16 to 0.24 ps, and 0.05 to 0.11 ps, on 68 codes at tt
       - no
     * - chgtol 5e-16 with breakpoints every 50 ps over the start of the ramp
       - 2350
       - 0.07 to 0.12 ps on 68 codes at tt
       - no

  The quiet parts are cheap: a longer step there saves few iterations, because every edge is then entered from a long step and rejected first. Held at 10 ps everywhere, the step is the same for every code and the error is the smallest seen, but the quiet half of the cycle then takes 45% of the iterations. A step held small by a sine only where the DTC moves did not give every code the same step sequence, and the looser tolerances between the windows then spoiled the start of the ramp. Holding the code constant saved only 3% of a cycle, so an order of codes with fewer bit changes (which would change every code's predecessor) was not tried. A reference edge without breakpoints took as many iterations, and a cubic crossing in place of the linear one improved the adaptive sweep by about 0.01 ps only, so neither is used. One warm-up cycle in the fine check in place of two would save 12% of the check but moved code 509 by 7 fs there; the check is the reference and keeps two.

  With the three changes (commit 1c87ae6, `signoff sim` at each corner without samples) the runs took 18.2 (tt), 16.3 (ss_hot) and 19.4 (ff_cold) CPU minutes, 13.5 to 16.4 of them in the sweep and 2.1 to 2.2 in the fine check; the loads alone gave 19.4 at tt. The check read 0.043, 0.044 and 0.024 ps, the history 0.097, 0.123 and 0.079 ps, and the largest step 0.753, 1.099 and 0.636 ps, against 0.026, 0.015 and 0.015, 0.081, 0.089 and 0.037, and 0.725, 1.057 and 0.596 ps at b7a4428. Range and LSB moved by under 0.1 ps. The five samples at tt read 0.70 to 1.43 ps of largest step, 0.072 to 0.105 ps of history and 0.037 to 0.060 ps on the check, against 0.73 to 1.53 and 0.058 to 0.091 ps in the whole run of 120e763. Over the 1024 codes the new curves differ from those of b7a4428 by 0.026 to 0.040 ps rms after a common -0.13 to +0.02 ps, and by up to 0.14 ps on single codes (code 988 at ss_hot), which is the spread above. The fine check's own 2 ps cycles are now 12% of a run, and the sweep's step noise, not the load, sets how close each run comes to the check's 0.1 ps.
- In the whole run of 14e4970 the planted faults took 156 CPU minutes, 149 of them in the two filter faults. A fault reruns its row at every corner, and peaking and bandwidth were figures of the model bench, so each filter fault ran the whole model bench (18 to 24 CPU minutes) three times. The faults now aim at bandwidth_blocks and peaking_blocks of the loop blocks bench (benches/loop_blocks.py), which calls the model bench's own functions on the runs that those two figures read: the pump's DC sweeps, one pulse run at the middle channel, the filter's .ac, the oscillator's load on vctrl, nine DTC codes for the band search, and the oscillator on the grid points that the channels' operating points and Kvco read. The table gives its runs on the code of commit 47ffd8f (``signoff sim signoff/pll.toml loop_blocks --corner CORNER``, model on schematic block runs), with the patches applied to a copy of the tree.

  .. list-table::
     :header-rows: 1

     * - Run
       - tt
       - ss_hot
       - ff_cold
     * - Unpatched: bandwidth over the channels, peaking
       - 1.191 to 1.380 MHz, 0.694 dB
       - 1.207 to 1.313 MHz, 0.895 dB
       - 1.130 to 1.464 MHz, 0.840 dB
     * - C2's plates at 66 µm: bandwidth, peaking
       - 0.910 to 1.005 MHz, 3.72 dB
       - 0.845 to 0.898 MHz, 4.55 dB
       - 0.964 to 1.144 MHz, 3.07 dB
     * - Resistor at half length: bandwidth, peaking, Icp trim
       - 0.840 to 0.984 MHz, 1.30 dB, 7
       - 0.881 to 0.979 MHz, 1.05 dB, 7
       - 0.813 to 1.034 MHz, 1.63 dB, 7
     * - CPU minutes, unpatched, C2, resistor
       - 3.03, 2.94, 2.80
       - 2.57, 2.72, 2.52
       - 3.32, 2.56, 2.67

  peaking_blocks catches the C2 fault at every corner, and the resistor fault stays on the open list, since the trim keeps the bandwidth inside its limits as it did in the model bench. The bench takes Icp from the middle channel's pulse run alone, where the model bench averages it with both ends of the channels' control range, because each pulse run costs about 35 CPU seconds. At tt the middle channel's run read 78.93 and 79.31 µA (UP, DN) against the model bench's mean of 79.08 and 79.43 µA, 0.18% and 0.15% under it, so the bench read a bandwidth of 1.3797 MHz and 0.6939 dB of peaking against the model bench's 1.3818 MHz and 0.6934 dB (``signoff sim signoff/pll.toml model --corner tt`` on the code of commit 0370b5d, 25.3 CPU minutes on a loaded machine). Every other input agreed exactly: the 15 oscillator frequencies to the hertz, R, C1, C2, the vctrl load, vhold and the hold resistance. The model bench's own parameter set, cut to the grid points and DTC codes that this bench runs and without its reference jitter, gives the same 25 searched points and the same bandwidth and peaking to every printed digit (1.381767 MHz, 0.693369 dB). At ss_hot it read 65.0 and 65.5 µA against 65.7 and 66.0 µA in the model bench's run at 3c0fc28, and the bandwidth read 1.313 MHz against 1.323 MHz in the whole run of 14e4970. The oscillator runs are the model bench's own decks. Each band is run upward from its two lowest points only as far as its channels' vctrl and the Kvco span above it, because the model's interpolation reads only the points either side, and the search, which holds vctrl near vhold, reads only the two lowest. These were 15 of the 28 grid points at tt. The band search also reads the DTC's delay, since it counts divider edges against the delayed reference. On the nominal sets a constant 300 ps moved one channel's band, so the bench runs the coarse steps and the top code and draws straight lines between them, a curve 0.16 ps at most from the model bench's rebuilt one at tt. It leaves the reference jitter out, which moved no channel's band on the nominal sets at 4 ps an edge.
- In the whole `make test` run of commit da027b5 the planted fault bleed_sink_gate_grounded was not caught. With the patch, the first sinking steps had not settled within their 600 ns windows, and the bleed bench stopped on that with no figure, so bleed_settling had no value instead of failing. A step that has not settled now reads its whole window as its settling time (a figure below its true time, and far above the row's 80 ns), and the unit currents, which such a step cannot give, are then not read. With the patch at tt the bench reads 600 ns, and without it 6.1 ns (`signoff sim signoff/pll.toml bleed --corner tt`, code of commit 4da6633). The model bench needs each bleed step's own time constant, so it still stops on a step that has not settled.
- In the same run the offset bench stopped at ff_cold: its first run on the loop's own edges at 0.92 V, the middle of the control range, ran past the 5 CPU minutes allowed to it. Every stepping method misses that deck's operating point at ff_cold, and ngspice then runs a transient of 10 µs in 100 ns steps to find it, which had not ended after 13 CPU minutes at 0.92 V with the bleed at +15, nor after 4.5 with the bleed at 0 (scratch runs of the bench's deck, stopped there), while at 0.727 V with the bleed at 0 the whole run took 1.9. Every deck on the loop's own edges now starts with a transient of 100 ns in 1 ns steps, after which the same run took 2.7 CPU minutes. The settling cycles and the alignment's checks judge the state it leaves, as before.
- The model bench at ff_cold had not ended after 30 minutes of wall time in the same run, on a machine that ran the dtc, model and loop decks about a third slower than the runs recorded in signoff/pll.toml (the bleed and output buffer benches took the same time). Its operating point left UP or DN on, so the run on the loop's own edges settled for sixteen cycles and took 15.6 CPU minutes. It now has the loop bench's time-out of 60 minutes. The loop bench took 33.1 to 39.2 CPU minutes a run and the model bench 30.9 and 34.9 at tt and ss_hot, over the 30 of one run of the plan, which stays open in ci-budget.
