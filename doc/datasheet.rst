colpittsfracpll datasheet
=========================

colpittsfracpll makes 2.90 to 3.02 GHz from a 100 MHz reference on SKY130, at 1.8 V ±5% from −40 to 125 °C. This sheet gives the figures of the first-cut transistor design. Every figure comes from the schematic (no block is drawn yet), at the corner named, and the run that made it is named with it. The measured tables are written by doc/datasheet.py from the command logs of one whole ``signoff run``, and each caption names that run. Until the script has been run on one, each table keeps the figures entered by hand and its caption names the run they came from. The rows of the specification, with their values at each corner, are in the README's results table.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 °C
     - typical
   * - ss_hot
     - ss
     - 1.71 V
     - 125 °C
     - high
   * - ff_cold
     - ff
     - 1.89 V
     - −40 °C
     - low

Closed loop
-----------

The loop bench (``make loop``) runs on N = 29.37 (F = 24248, 2.937 GHz) with the accumulator in Icarus through d_cosim, from the corner's preset with the reference advanced by 100 ps. The whole loop on transistors in one run takes 53 to 66 CPU minutes, over the specification's 30, so the bench runs the specification's two runs in its place at every corner. The first is a settling run of 1.2 µs on the behavioural oscillator and divider, fitted inside the bench to fresh runs of the oscillator and divider benches at the corner, with the detector, pump, filter, DTC, reference buffer and bias on transistors. It is judged for lock on its last 20 cycles, each error within ±25 ps and a least-squares slope under 0.2 ps a cycle. The second is ten reference cycles on transistors alone from the quiet loop's preset, started at +80 ps with the reference moved 130 ps earlier from the sixth cycle. Every divider interval must hold the modulus that the logic launched. A line fitted to each cycle's net pump charge against its error gives the zero-charge point with the loop's own edges (check_zero_charge_ps), and every cycle more than 20 ps from that point must take pump charge and a vctrl step of the sign that moves its error towards it, with judged cycles on both sides of it. The bench reads locked only when all three hold.

No transistor run solves the whole deck's operating point, on which every stepping method fails at ff_cold. The quiet loop is powered up from rest for 300 ns with the supplies ramped over 10 ns and the tank held still by 10 Ω, and every later run starts from the whole state of an earlier one at a peak of the coil current, each node held by .ic, so that the operating point only places the devices' internal body nodes and the coils' inner nodes. The quiet deck holds the detector in reset, so the check starts with both flip-flops cleared. The oscillator's gate bias ladder is still settling after the power-up (10 to 37 MHz/µs of drift), so the preset aims at the frequency that the drift will give in the middle of the check.

.. begin table: loop

.. list-table:: Loop bench, the two-run fallback, schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Band (band search's rule)
     - 2
     - 2
     - 1
   * - Fitted oscillator swing and vctrl load
     - 1.464 Vppd, 1.675 pF
     - 1.216 Vppd, 1.626 pF
     - 1.620 Vppd, 1.504 pF
   * - Settling run: worst error, last 20 cycles
     - +3.86 ps
     - +1.98 ps
     - +8.99 ps
   * - Settling run: slope, last 20 cycles
     - -0.031 ps a cycle
     - -0.017 ps a cycle
     - -0.107 ps a cycle
   * - Settling run: static offset
     - +2.96 ps
     - +1.02 ps
     - +7.37 ps
   * - Settling run locked
     - yes
     - yes
     - yes
   * - Settling run: the logic's lock output over the judged cycles
     - yes
     - yes
     - yes
   * - Model against the settling run (step_error_pct)
     - 1.83%
     - 2.99%
     - 4.20%
   * - Transistor cycles: count right
     - yes
     - yes
     - yes
   * - Transistor cycles: correction of the right sign
     - yes
     - yes
     - yes
   * - Transistor cycles: zero-charge point (check_zero_charge_ps)
     - -2.46 ps
     - +1.26 ps
     - -0.54 ps
   * - Transistor cycles: the logic's lock output
     - yes
     - yes
     - yes
   * - Locked
     - yes
     - yes
     - yes
   * - Analog supply power, transistor cycles
     - 11.30 mW
     - 8.87 mW
     - 14.18 mW
   * - CPU minutes: fit, settling run, model, transistor cycles
     - 3.0, 10.8, 4.5, 9.9
     - 2.7, 9.9, 3.7, 8.2
     - 2.9, 11.9, 6.1, 10.4
   * - CPU minutes of the bench
     - 28.2
     - 24.5
     - 31.3

.. end table: loop


.. image:: lock.png

The plot holds each corner's settling run from the run named in the table and the model's step response on that run's model bench parameters (``doc/plots.py --lock-corners``). The two agree within a few picoseconds over the first 0.3 µs. After it the model sits 10 to 20 ps higher and noisier, because it carries the estimated reference and DTC jitter, which the noiseless transient does not, and the measured pump offset. That plot's model runs on the model bench's noisy parameters. model_agreement is judged by the loop bench itself, which runs the noiseless model from its settling run's own start (step_error_pct in the table above, doc/model.rst). The table's figures come from the model assembled from the settling run's own deck. Since the divider buffer went in, the bench builds the model from block runs at the corner with the model bench's own measurement functions, and it read 1.79% at tt and 1.78% at ss_hot in design runs (README, known departures).

Model agreement with the direct run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make agreement`` compares the model with the direct transistor run at tt. Its run at commit c3fb8c4, with the model assembled from the direct run's own deck, on the schematic read 2.61% of the 100 ps step, the largest difference +2.61 ps at cycle 35 (direct run +18.84 ps, model +16.23 ps), in 38.4 CPU minutes for the direct run and 1.9 for the model's runs. It has not been run at ss_hot or ff_cold, where the direct run takes 53 to 66 CPU minutes (ss_hot) or its preset does not settle (ff_cold).

The direct run (``make loop-direct``) takes band and vctrl by the band search's rule and starts the step only after the quiet loop's drift at a fixed vctrl is under 10 kHz/µs over 200 ns. doc/channels.rst records the two-run fallback on six channels at tt, all locked. On N = 29.37 it locked with a static offset of +19.3 ps against a zero-charge point of +5.3 ps measured at its own band and vctrl (design run at commit 556d3c2, 53.0 CPU minutes). The slope over the last 20 cycles was −0.025 ps a cycle, so the standing error is not the filter's slow tail. The fallback's ten transistor cycles (design runs at commit cef5239), with the loop's own edges at the detector, put zero net pump charge near +12.7 ps at tt and near +25 ps at ss_hot, well above the pump bench's figures, so most of the standing error is the detector and pump's offset with the loop's own edges. The detector driven by the loop's own edges shows the early threshold moving with it, so the trim has only their difference to null (DR-28 in doc/design_review.rst, and the table under the loop model below).

Loop model
----------

The model bench measures every block at the corner (tuning of the bands that hold channels, the pump's pulse currents, bleed step and leakage, the filter by .ac, 34 DTC codes rebuilt into the 1024-code curve, the early/late threshold, and the noise of pump, reference buffer, DTC ramp and oscillator), and the phase-domain model of doc/model.rst turns them into the loop's rows. Bandwidth and peaking are the worst over 25 channels from 29.0 to 30.2, each at the band search's band and vctrl. Every loop row takes the band and vctrl that the model's own band search picks. Jitter (10 kHz to 40 MHz) and the fractional spur are the worst over the word list, each word run from reset release through band search, lock, the LMS and the offset trim on three seeds of the reference jitter. The spur is read on at least four folded records after the trim holds, without the DC bin, and the jitter takes the residue at the G that each seed learned. Lock time is the longest over the channels and the words, each on the same three seeds. The loop blocks bench gives bandwidth and peaking again from the pump's DC and pulse runs, the filter's .ac, nine DTC codes and the oscillator runs that the channels read, without the model bench's other runs (bandwidth_blocks and peaking_blocks), so that the planted filter faults rerun a bench of about 3 CPU minutes. The lock window is the detector's own, measured at the corner. Jitter and phase noise are estimates.

.. begin table: model

.. list-table:: Model bench, the model on schematic block runs, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Icp UP / DN
     - 79.1 / 79.4 µA
     - 65.7 / 66.0 µA
     - 96.0 / 96.1 µA
   * - Kvco at the channels' operating points
     - 125 to 151 MHz/V
     - 136 to 154 MHz/V
     - 114 to 151 MHz/V
   * - R, C1, C2, oscillator load on vctrl
     - 15.51 kΩ, 150.0, 4.42, 1.59 pF
     - 18.08 kΩ, 168.3, 4.95, 1.82 pF
     - 13.32 kΩ, 132.7, 3.91, 1.40 pF
   * - DTC LSB, INL
     - 0.622, 0.05 ps
     - 0.941, 0.32 ps
     - 0.403, 0.16 ps
   * - Static offset, early/late threshold (inverter-driven deck)
     - +5.86, +1.50 ps
     - +10.03, +1.50 ps
     - +4.12, +0.50 ps
   * - Lock window, measured
     - ±105 ps
     - ±135 ps
     - ±75 ps
   * - Reference and DTC jitter an edge (estimate)
     - 3.99 ps
     - 5.00 ps
     - 3.22 ps
   * - Icp trim code
     - 4
     - 4
     - 4
   * - Bandwidth over the channels, searched band
     - 1.19 to 1.38 MHz
     - 1.22 to 1.32 MHz
     - 1.13 to 1.46 MHz
   * - Peaking, worst channel
     - 0.69 dB
     - 0.91 dB
     - 0.84 dB
   * - Jitter, worst word (estimate)
     - 1.93 ps on 29 + 300
     - 2.15 ps on 29 + 100
     - 1.62 ps on 29 + 150
   * - Jitter by source on that word (estimate)
     - reference 0.673 ps, pump 1.173 ps, filter 0.150 ps, oscillator 1.324 ps, residue 0.336 ps
     - reference 0.857 ps, pump 1.538 ps, filter 0.198 ps, oscillator 1.144 ps, residue 0.405 ps
     - reference 0.538 ps, pump 0.896 ps, filter 0.115 ps, oscillator 1.214 ps, residue 0.189 ps
   * - Fractional spur, worst word and seed
     - -42.7 dBc on 29 + 1
     - -40.8 dBc on 29 + 65535
     - -51.8 dBc on 29 + 65535
   * - Worst word on each of three seeds, spread
     - -50.9, -42.7, -45.6 dBc, 8.3 dB
     - -40.8, -46.1, -44.1 dBc, 5.3 dB
     - -52.0, -51.8, -52.5 dBc, 0.7 dB
   * - Lock time over channels and words
     - 24.7 to 37.2 µs, longest on word 29 + 65535
     - 19.4 to 37.9 µs, longest on word 29 + 150
     - 19.5 to 33.7 µs, longest on word 29 + 150
   * - CPU minutes of the bench
     - 24.6
     - 22.4
     - 29.4

.. end table: model

The model bench takes the zero-charge point and the early threshold from the detector driven by the loop's own edges (benches/detector_edges.py: the reference pad through 50 Ω, refbuf and the DTC at code 512; fdiv from div_cml and the TSPC cells at N = 29 on a tank stand-in at the swing of the bench's own oscillator run in band 0 at the bottom of the control range, the low end of its swing; the top level's wire loads), in one transient with the bleed off at the middle channel's vctrl. The offset bench makes two transients at the middle of the control range, one with the bleed held at each end; the bleed-free zero-charge point lies between those at the two ends in proportion to the bleed's DC current. The trim must null the offset, zero charge less threshold, within the bleed's reach; trim_margin is the smaller distance to either end. Each run starts its first reference edge on the divider's first edge and settles for four cycles, or sixteen where its operating point leaves UP or DN on.

.. begin table: offset

.. list-table:: Detector offset on the loop's own edges, schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - samples at tt
   * - Model bench: zero charge, early threshold (bleed off, middle channel)
     - -2.38, -4.84 ps
     - -1.61, -9.57 ps
     - -1.86, -4.96 ps
     - not run
   * - Model bench: offset
     - +2.45 ps
     - +7.96 ps
     - +3.10 ps
     - not run
   * - Offset bench: zero charge, early threshold (mid-range vctrl)
     - -1.88, -6.23 ps
     - -0.51, -7.60 ps
     - -0.86, -4.06 ps
     - -28.04 to +3.99, -27.89 to +13.24 ps
   * - Offset bench: offset
     - +4.35 ps
     - +7.09 ps
     - +3.20 ps
     - -12.51 to +7.40 ps
   * - Bleed reach at +15 and −15 codes
     - +29.18, -28.02 ps
     - +25.50, -24.57 ps
     - +32.45, -31.00 ps
     - +25.78 to +30.67, -27.95 to -25.93 ps
   * - trim_margin (at least 3 ps)
     - 24.8 ps
     - 18.4 ps
     - 29.3 ps
     - 15.4 to 27.5 ps
   * - Inverter-driven deck's zero charge, threshold (model bench)
     - +5.86, +1.50 ps
     - +10.03, +1.50 ps
     - +4.12, +0.50 ps
     - not run

.. end table: offset

.. image:: pll_noise.png

Oscillator
----------

A differential noise-shifting Colpitts after "A CMOS Differential Noise-Shifting Colpitts VCO" (Aparicio and Hajimiri), with two halves sharing their source capacitors and a cross-coupled NMOS tail pair. The coils are a pi model of 2 nH with Q = 10 at 3 GHz. Tuning is by nfet_01v8 inversion varactors in three staggered segments and a 2-bit MIM bank. The fixed part of the tank is an inversion-mode PMOS on each tank node, whose n-well diode to the substrate is in the schematic's wire-load group (259 µm² and 88 µm of edge a node, from the drawn well).

The tail current follows the swing, not vdd/R. Two NMOS detectors of the tail's length take the tank swing on their gates through 100 fF and rest at 0.9 of the mirror diode's voltage, so their mean current grows with the square of the swing and takes ib away from the diode. This lowers the tail most at ff_cold, where the swing is largest. The mirror diode takes 200 µA of ib for a tail of about 1.4 to 1.8 mA, and it is 1 µm long against the tail's 0.5 µm, because its flicker reaches the tail multiplied by the current ratio and falls with its area. The band slices and the top varactor segment take their levels from the gate ladder (0.98·vdd on, bias_fixed off), never from vdd.

.. begin table: tuning

.. list-table:: Tuning at tt, GHz, oscillator bench on the schematic, settled runs, loaded by div_cml, outbuf and 12 fF of wire a side, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Band
     - 0.35 V
     - 0.875 V
     - 1.40 V
     - Span
   * - 0
     - 2.762
     - 2.827
     - 2.896
     - 134 MHz
   * - 1
     - 2.836
     - 2.905
     - 2.976
     - 140 MHz
   * - 2
     - 2.921
     - 2.994
     - 3.067
     - 146 MHz
   * - 3
     - 3.010
     - 3.087
     - 3.163
     - 153 MHz

.. end table: tuning

.. image:: tuning.png

Every point of the oscillator bench runs for 20 ns and then in 6 ns steps, at most twelve, until two successive 4.5 ns windows agree within 0.5 MHz, and a point that has not settled fails the bench. The table below gives the time after which the points settled. On the earlier fixed 12 ns runs the oscillator read 2 to 7.5 MHz high, which accounts for most of the 9 MHz by which the closed loop seemed to run under the bench. The plot is drawn by ``doc/plots.py --vco`` from the oscillator bench's runs at the three corners in the same run.

.. begin table: oscillator

.. list-table:: Oscillator figures, oscillator bench on the schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Lowest and highest frequency
     - 2.762 to 3.163 GHz
     - 2.682 to 3.084 GHz
     - 2.840 to 3.234 GHz
   * - Margin below 2.90 GHz and above 3.02 GHz
     - 4.76% and 4.74%
     - 7.51% and 2.13%
     - 2.06% and 7.07%
   * - Smallest band overlap
     - 39.0%
     - 28.9%
     - 46.4%
   * - Kvco over the control range
     - 109 to 159 MHz/V
     - 113 to 155 MHz/V
     - 101 to 163 MHz/V
   * - Largest supply current
     - 1.63 mA
     - 1.40 mA
     - 1.77 mA
   * - Tank swing
     - 1.33 to 1.60 Vppd
     - 1.01 to 1.34 Vppd
     - 1.57 to 1.77 Vppd
   * - Start-up from rest, to 90% of the settled swing
     - 5.5 ns
     - 14.7 ns
     - 2.9 ns
   * - Points settled after
     - 20 to 26 ns
     - 20 ns
     - 20 ns

.. end table: oscillator

The margins hold for the loop's own loading: the whole divider chain in place of the bench's loaded first cell moves the frequency by less than 0.1 MHz. The start-up run begins at the operating point with no offset, and the tank's own thermal noise (1.5 µA rms across the tank from a trrandom source) starts it, because two exactly equal halves never leave a simulated operating point.

Device stress
~~~~~~~~~~~~~

Every 1.8 V device must stay within 1.98 V across any pair of its gate, drain and source terminals and its gate and body. The oscillator bench reads every terminal of every device over all 28 points of each corner.

.. begin table: stress

.. list-table:: Largest device voltages, oscillator bench on the schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Gate, channel or oxide (row oscillator_stress, at most 1.98 V)
     - 1.813 V (xmbank0, gate to source)
     - 1.726 V (xmbank0, gate to source)
     - 1.904 V (xmslicetopn1, gate to body)
   * - Junction (printed, no row)
     - 2.189 V (xmcorep, drain to body)
     - 2.039 V (xmcorep, drain to body)
     - 2.320 V (xmcorep, drain to body)

.. end table: stress

Before the amplitude loop, the tail ran 21% above tt at ff_cold, the swing reached 2.72 Vppd, and a band slice's gate saw 2.10 V. The largest gate voltage is now a logic level, the band bit's inverter at vdd.

Phase noise (estimate)
~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the oscillator's phase noise is an estimate. The phase_noise bench settles the oscillator at 2.90 GHz and at 3.02 GHz, in the band that the band search would pick and at the vctrl that regula falsi finds on settled runs. The impulse sensitivity function of each node where noise enters (core drains and sources, the tail and its gate, the varactor and bank nodes, ib, vctrl and the coil) comes from 20 charge kicks of 0.5% of the tank's peak charge, spread over one period, each read two periods later against an unkicked run. A half-charge run of the tank node's kicks must give half the shift within 5%. The ISF's mean comes from settled runs with 0.2 µA of DC into and out of each node, because the tail and varactor bias filters keep a kick's phase moving for tens of nanoseconds. vctrl is among those nodes because the varactor bias resistors return their noise to it, so each resistor sees only its own path and not the bench's 15.5 kΩ filter resistor. Device noise comes from .noise at 12 bias points across one cycle, thermal and flicker apart, and is combined with the ISF in the cyclostationary form of "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee), with flicker through the ISF's mean. The FOM is L(1 MHz) − 20·log10(f0 / 1 MHz) + 10·log10(P / 1 mW), with P the oscillator's supply and coils plus its 200 µA bias input.

.. begin table: phase_noise

.. list-table:: Phase noise estimate at each corner's worse end, phase_noise bench on the schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Corner
     - Worse end
     - L at 100 kHz / 1 MHz / 10 MHz
     - Power
     - FOM, low end
     - FOM, high end
     - Tail mirror's share at 1 MHz
   * - tt
     - 3.020 GHz
     - -74.2 / -101.8 / -126.6 dBc/Hz
     - 3.10 mW
     - -168.4 dB at 2.899 GHz
     - -166.5 dB at 3.020 GHz
     - 60%
   * - ss_hot
     - 3.021 GHz
     - -76.1 / -103.2 / -127.0 dBc/Hz
     - 2.54 mW
     - -169.6 dB at 2.900 GHz
     - -168.8 dB at 3.021 GHz
     - 64%
   * - ff_cold
     - 3.021 GHz
     - -74.5 / -102.3 / -127.7 dBc/Hz
     - 3.66 mW
     - -168.3 dB at 2.899 GHz
     - -166.3 dB at 3.021 GHz
     - 50%

.. end table: phase_noise

.. image:: phase_noise.png

The plot is drawn by ``doc/plots.py --phase-noise`` from that run's tt folder, at the low end.

The limit is −170 dB and is not met, by 1.2 to 3.7 dB. The tail mirror group gives 50 to 64% of L(1 MHz): the bias cell's own noise on ib_vco (27 to 37%) and the mirror diode (21 to 23%, mostly flicker) lead, the amplitude detectors give 15 to 19% and the tail and switch pair 12 to 23%. The oscillator turns tail current noise into frequency noise by about 46 MHz/mA (measured before the mirror ratio was halved), half of it from the fixed PMOS leaving strong inversion on the swing. The varactor bias resistors give 3 to 5%. Halving the mirror ratio, with 200 µA of ib, a diode twice as long and a 0.6 kΩ gate filter resistor, took the estimate from −162.0 to −166.5 dB at tt (doc/failures.rst lists the three attempts). The coil's own thermal part agrees with Leeson's formula, from the bench's swing, the coil's resistance and f0, within 6 dB at every corner, and the bench fails where it does not.

Divider
-------

A Vaucher chain of a CML 2/3 cell and three TSPC 2/3 cells. fdiv is the modulus output of the third cell, and its rising edge is the divider's edge. It is high for four oscillator cycles (1.27 ns at 3.1 GHz at tt, 1.20 ns at 3.3 GHz at ff_cold). A modulus that changes 5 ns before fdiv edge k sets the interval from edge k to edge k + 1 at every corner; P must be stable from 1.1 to 1.7 ns after each fdiv edge. The first cell divides by 2 and 3 at 3.3 GHz at every corner, and TSPC works at 1.65 GHz at ss_hot. Figures from the divider design bench (``signoff sim design/benches.toml divider``, recorded for every corner in ``doc/design_benches.rst``) on a sine stand-in of 1 Vppd.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Oscillator edge to fdiv edge
     - 0.684 ns
     - 0.882 to 0.890 ns
     - 0.549 ns
   * - Smallest tank swing for ÷3 at 3.0 GHz
     - 0.6 Vppd
     - 0.8 Vppd
     - 0.5 Vppd
   * - CML cell supply current (without ib)
     - 1.22 mA
     - 0.99 mA
     - 1.49 mA

Detector, pump and filter
-------------------------

A tri-state detector of sky130_fd_sc_hd__dfrtp_1 flip-flops with a reset delay, an early/late arbiter and a lock window; a current-steering pump with a replica amplifier, 3-bit Icp trim and a 5-bit sign-magnitude bleed DAC; a filter of 15.49 kΩ res_high_po, 150 pF and 4.4 pF of cap_mim_m3_1. The first table gives the pump and pump_matching benches' figures, the second those of the detector and pump design runs.

.. begin table: pump

.. list-table:: Pump and pump_matching benches, schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - samples at tt
   * - Reference spur, N = 30
     - -100.6 dBc
     - -99.4 dBc
     - -104.3 dBc
     - -105.2 to -98.0 dBc
   * - Static offset
     - +5.2 ps
     - +9.6 ps
     - +3.0 ps
     - -12.3 to +22.3 ps
   * - Icp at trim 4
     - 79.2 µA
     - 65.4 µA
     - 96.1 µA
     - 76.7 to 79.8 µA
   * - UP/DN match over 0.35 V to VDD − 0.40 V (pump_matching bench)
     - 1.06%
     - 1.65%
     - 1.15%
     - 0.90 to 1.69%

.. end table: pump

.. list-table:: Detector and pump design runs, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Bleed full scale
     - ±220 nA
     - ±158 nA
     - ±305 nA
   * - Lock window
     - ±100 ps
     - ±130 ps
     - ±80 ps
   * - Minimum UP/DN pulse
     - 404/371 ps
     - 520/487 ps
     - 317/288 ps

The bleed DAC is two 4-bit current-steering halves, PMOS units of 15 nA (at tt) that source and NMOS units that sink from a mirror of their own, with s4 choosing the half that reaches vctrl. Every leg conducts all the time and is steered into vctrl or into the replica node, which the matching amplifier holds at vctrl, so no mirror gate moves when the code changes and a steered node moves by millivolts. A change of one code then settles in nanoseconds, including a change across zero and the 7 to 8 carry, well inside the 16 cycles (160 ns) that the offset trim waits between steps. The table gives the bleed bench's figures. The first bleed's slowest step, 0 to −1 code, took 1690, 2028 and 1275 ns to settle to 90% at tt, ss_hot and ff_cold (design bench bleed_review, commit 0ff654d).

.. begin table: bleed

.. list-table:: Bleed bench, schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - One code, sourced and sunk
     - 14.90, 15.56 nA
     - 10.73, 11.19 nA
     - 20.74, 21.65 nA
   * - Worst 90% settling of a one-code step (bleed_settling)
     - 6.1 ns
     - 14.4 ns
     - 6.3 ns
   * - Worst 90% settling of any step
     - 6.1 ns
     - 14.4 ns
     - 6.3 ns
   * - Largest charge beyond an instant step
     - 0.57 fC
     - 0.52 fC
     - 0.72 fC

.. end table: bleed

Reference buffer and DTC
------------------------

The reference buffer is two inverters (90 ps at tt). The DTC is the constant-slope kind: a capacitive DAC presets a ramp node while its input is low, and on the rising edge a 120 µA current ramps it to the first inverter's threshold. c9 to c7 drive a thermometer segment. The DTC bench runs all 1024 codes in one transient, then the loop's own code sequence in a second.

.. begin table: dtc

.. list-table:: DTC bench, schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - samples at tt
   * - Range, code 0 to 1023
     - 636.7 ps
     - 962.5 ps
     - 412.2 ps
     - 624.8 to 674.4 ps
   * - Largest step
     - 0.75 ps
     - 1.10 ps
     - 0.64 ps
     - 0.70 to 1.43 ps
   * - LSB
     - 0.622 ps
     - 0.941 ps
     - 0.403 ps
     - 0.611 to 0.659 ps
   * - INL
     - 0.13 ps
     - 0.37 ps
     - 0.20 ps
     - 0.50 to 0.70 ps
   * - Code history
     - 0.10 ps
     - 0.12 ps
     - 0.08 ps
     - 0.07 to 0.10 ps
   * - Code 0 delay from the reference buffer's input
     - 1032 ps
     - 1179 ps
     - 867 ps
     - 986 to 1048 ps

.. end table: dtc

Code history is the largest difference between a code's delay in the loop's own sequence (F = 24248 and then 4096, 24 codes each at the corner's G, where successive codes jump by up to about 500) and the same code's delay in the sweep, where each code follows its neighbour. No offset is removed and no code is dropped. The sweep's settings are checked by rerunning codes 509 to 514 in the sweep's own order, with the whole detector, at tight tolerances on 2 ps steps (within 0.05 ps at every corner).

The DTC's random jitter is dominated by the noise of its ramp current, which an earlier figure of 0.5 to 0.85 ps (the ramp node's reset noise and the first inverter alone) left out. A transient of the schematic with the current's .noise spectrum put back as seeded currents at the mirror's output and input (``make dtc-jitter``, doc/dtc_jitter.rst, commit 70b09dc) reads 2.85 and 3.21 ps rms an edge at codes 512 and 1023 at tt, 3.55 and 4.37 ps at ss_hot and 2.23 and 2.44 ps at ff_cold, within 12% of the estimate from the delay's sensitivity to the ramp current and the current's spectrum. The model bench uses that estimate, averaged over the loop's band with the mirror's flicker, as white reference jitter of 4.0, 5.0 and 3.2 ps an edge at tt, ss_hot and ff_cold. These are estimates, far over the goal of 150 fs. Most of the noise below 100 MHz comes from the bias cell's output device and the mirror diode through the 1:6 mirror.

Bias and output buffer
----------------------

The bias cell forces vdd/4 across 45 kΩ of res_high_po and mirrors the 10 µA out of every ib pin. vhold is vdd/4 from a divider with 8.2 kΩ of source impedance. The output buffer is a CML stage, MIM-coupled from the tank, with 356 Ω loads. The first table gives the bias design bench's figures, the second the outbuf bench's.

.. list-table:: Bias design bench (doc/design_benches.rst, commit 88fdcce), schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ib_vco / ib_cp / ib_div / ib_dtc / ib_buf
     - 198 / 9.94 / 49.7 / 19.9 / 49.7 µA
     - 162 / 8.11 / 40.6 / 16.2 / 40.6 µA
     - 242 / 12.1 / 60.6 / 24.3 / 60.6 µA
   * - vhold
     - 0.447 V
     - 0.424 V
     - 0.469 V
   * - Bias cell supply
     - 392 µA
     - 320 µA
     - 480 µA

.. begin table: outbuf

.. list-table:: Output buffer bench, schematic, from the whole make test run of commit c761f88. Made by doc/datasheet.py from that run's command logs; do not edit by hand.
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - clk_out swing into 0.3 pF per side, band 3 at vdd − 0.4 V
     - 0.919 Vppd at 3.179 GHz
     - 0.743 Vppd at 3.099 GHz
     - 1.096 Vppd at 3.250 GHz
   * - Output buffer supply
     - 2.54 mA
     - 2.01 mA
     - 3.16 mA

.. end table: outbuf

Known departures from the plan
------------------------------

- The oscillator's tail is about 1.7 mA at tt, not 4 mA, because 4 mA with a 2 nH coil overstresses the devices. Its fixed tank capacitance is an inversion-mode PMOS on each tank node rather than MIM, to cut the band edges' spread over corners.
- Kvco reaches 161 MHz/V at tt and 165 MHz/V at ff_cold, above the plan's 125 MHz/V ±20%, and falls to 102 MHz/V at ff_cold.
- The core's drain-to-substrate junction sees 2.04 to 2.32 V, above 1.98 V, at every corner. No row holds junctions, and the gate, channel and oxide voltages stay within 1.98 V.
- The bleed DAC spans about ±220 nA at tt, not ±150 nA, to cover a mismatch sample's +23 ps.
- The detector's minimum UP/DN pulse is about 400 ps at tt, not 200 ps, and its lock window moves from ±80 ps to ±130 ps over corners.
- The DTC bench takes 24.5 to 28.4 CPU minutes a run on the design machine of 2026-12-22 (commit a45ba12), against 4 in the plan, and its eight runs make up most of CI's time. The fine check alone takes 2.5 to 2.8 of them, so the sweep and the history run would have to fit in about 1.4 minutes, some 80 ms of CPU a cycle against 1.2 to 1.4 s now. Each cycle costs about 700 accepted time points at the DTC's own edges. No settings tried cost fewer Newton iterations than the sweep's own at the same error (about 0.04 ps against a fine run), and reltol 1e-3 moves delays by up to 100 ps (doc/failures.rst).
