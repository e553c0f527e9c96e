Model
=====

The model in ``model/`` is a phase-domain picture of the loop in NumPy and SciPy. Both of its parts read one parameter set, ``model.parameters.Parameters``, which the model bench fills from the block benches at one corner: the pump currents, the filter, each band's tuning curve, the DTC's delay curve and the noise densities, each in SI units and with the run that measured it in ``source``. The noise part treats the loop as linear and continuous in time and gives the closed-loop response, the output phase noise and the jitter. The discrete-time part steps the loop one reference cycle at a time and gives spurs, lock time and the phase-step response. Every figure of either part comes from the model, so it names the parameter set's run, and its jitter and phase noise are estimates.

Noise part
----------

``model/noise.py`` builds the loop at one N and at one band and vctrl, with Kvco from that band's tuning curve at that vctrl. The point can be given, and the model bench gives the one that the discrete part's own band search reaches (see "Operating points" below). Without it the loop takes the band search's rule, ``Parameters.operating_point``: the highest band at or below the target at vhold. The open-loop gain is

.. math::

   G(s) = \frac{I_{cp}}{2\pi} \, Z(s) \, \frac{2\pi K_{vco}}{s} \, \frac{1}{N},
   \qquad
   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2) \left(1 + s R \frac{C_1 C_2}{C_1 + C_2}\right)}

where C2 includes the oscillator's own load on vctrl (``c_vctrl``) and Icp is the mean of the UP and DN currents. The closed loop is H = G/(1 + G), which is 1 at DC because the loop is type II.

Each source reaches the output phase through its own transfer. We take every density as one-sided, and the output L(f) is half the output phase density.

.. list-table::
   :header-rows: 1
   :widths: 16 38 46

   * - Source
     - Density at its own node
     - Transfer to the output phase
   * - reference
     - (2π fref)² · ``reference_jitter`` (reference buffer and DTC, white)
     - N·H
   * - pump
     - ``pump_noise`` in A²/Hz, white
     - N·H / Kpd, with Kpd = Icp/2π
   * - filter
     - 4kTR of the filter resistor
     - (Kv/s) · C1/(C1 + C2 + sRC1C2) · (1 − H)
   * - oscillator
     - 2·L(f) of the free-running oscillator from ``oscillator_noise``: a 1/f² line through one (offset, L) point, or a table of points read on log scales, with 1/f³ below its first offset and 1/f² above its last
     - 1 − H
   * - residue
     - (2π fref)² · S(f), the cancellation residue in s²/Hz
     - N·H

The filter's transfer is the resistor's voltage divided onto vctrl by C2 against R and C1, turned into phase by Kv/s, and suppressed in band by the loop. The residue is the open-loop cancellation error at the detector, that is the divider edge's lead less the DTC's delay before the loop acts on it. It can be given as a white level, a function of offset or a table (frequencies, densities). ``white_residue(rms)`` gives the level 2·rms²/fref of a white residue of rms seconds a cycle, and ``residue_spectrum(errors)`` gives the table of a residue sequence from the discrete-time part (Welch, mean removed).

Jitter is integrated from 10 kHz to 40 MHz as

.. math::

   \sigma = \frac{\sqrt{2 \int L(f) \, df}}{2 \pi f_0}

for each source, and the total is their root sum square because the sources are uncorrelated. The loop is taken as continuous in time, which holds well below fref/2 (the bandwidth is about fref/85). A tabulated residue is read linearly and held at its ends, and it must cover the whole jitter band.

The bandwidth is the last offset where \|H\| falls through 1/√2, and the peaking is the largest value of 20·log\|H\|. ``worst_response`` runs 61 channels from N = 29.0 to 30.2, each at its own operating point, so a band change or a Kvco that moves with vctrl shows up in the result. It reports the lowest and the highest bandwidth and the highest peaking, each with its channel, and ``bandwidth`` picks the end with the least room to the 0.8 to 1.5 MHz limits.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Function
     - Result
   * - ``response(p, n, point)``
     - bandwidth_hz, peaking_db, peak_hz, crossover_hz, phase_margin_deg, with band, vctrl and Kvco
   * - ``worst_response(p, channels, points)``
     - lowest, highest and peaking, each a response with its N, and bandwidth, the worse end
   * - ``output_noise(p, n, offsets, residue, point)``
     - L(f) of each source as a power ratio a hertz
   * - ``jitter(p, n, residue, point=point)``
     - total rms seconds, and rms seconds of each source
   * - ``worst_jitter(p, channels, residues, points)``
     - N, total and sources of the channel with the most jitter
   * - ``plot(p, n, path, residue, point=point)``
     - output phase noise by source, for ``doc/pll_noise.png``

A point is (band, vctrl), and ``points`` holds one for each channel. Each defaults to the rule's.

The loop's functions refuse a parameter set with a missing band, a tuning curve that does not rise, or a number that is absent, not finite or out of its range, and raise ``ValueError``. They do the same for a channel that no band reaches, for a point whose band has no tuning curve or whose vctrl lies outside the control range, for an oscillator table whose offsets do not rise or whose levels are not positive, and for a negative or malformed residue.

With the architecture's nominal loop (80 µA, 15.5 kΩ, 150 pF, 4.4 pF, a flat 125 MHz/V and N = 29.4) the model gives a bandwidth of 1.18 MHz with 0.62 dB of peaking, a crossover of 0.78 MHz and 67° of phase margin. The architecture expects about 1.15 MHz and 0.6 dB. Over the channels the bandwidth runs from 1.14 MHz at N = 30.2 to 1.19 MHz at N = 29.0, and the peaking is highest at N = 30.2 (0.63 dB). The oscillator's 1.5 pF on vctrl, which the oscillator bench found at tt, raises the peaking to 0.69 dB and lowers the phase margin to 62°. These figures come from the model with design values, not from a measured parameter set. The nominal case in ``tests/test_model_noise.py`` checks the first four against the architecture.

The tests check the model against the closed forms of the second-order loop (C2 = 0), where

.. math::

   \omega_n^2 = \frac{I_{cp} K_{vco}}{N C_1}, \qquad \zeta = \frac{\omega_n R C_1}{2}

give the bandwidth, the peaking, its offset, the crossover and the phase margin, at damping from about 0.3 to 1.8. Each white source integrated over all offsets is checked against its closed form, for example the reference's jitter squared against its density times the noise bandwidth (ωn/2)(ζ + 1/4ζ). A doubled pump current, positive feedback and 1 + H in place of 1 − H each fail these checks.

Inputs from the model bench
---------------------------

Operating points
~~~~~~~~~~~~~~~~

The model bench takes bandwidth, peaking and jitter at the band that the model's own band search picks. For each channel and word it runs ``Logic`` against ``Analog`` from reset release until the search is done (about 1600 cycles), and the vctrl is where that band's tuning curve meets N·fref. A trial counts 512 divider edges, so the search resolves about 5.7 MHz, and a band whose frequency at the held vctrl lies just above the target can still be kept. The loop then locks in that band below vhold. On the plan's nominal tt set at N = 29.5 the search picks band 2 at 0.431 V, where the rule picks band 1 at 1.030 V, and the bandwidth there is 1.39 MHz against 1.10 MHz. Every band that the search picks for a channel or word is run over the whole tuning grid, so its Kvco comes from simulated points on both sides.

Reference edge noise
~~~~~~~~~~~~~~~~~~~~

The reference edge carries the buffer's noise at its trip point and the noise of the DTC's ramp current. The ramp current's density S(f) comes from .noise with the current dumped to the DTC's supply. Its effect on the edge is measured, not assumed. A current of ±2 µA into the mirror's output on alternate cycles at code 512 gives the delay's sensitivity s in seconds an ampere, and for a ramp of constant current s·I is the ramp's own duration T, about 0.7 of the delay from the pad to the output at tt.

Noise slower than the ramp moves the whole edge, so below fref/2 the edge's density is s²·S(f). We take S averaged over the jitter band with the loop's \|H\|² at the middle channel as weight, which carries the flicker of the mirror and its bias into the level that the loop passes. Noise above fref/2 is averaged over each ramp, with weight sinc²(fT), and folds into 0 to fref/2 as a white level. So

.. math::

   S_{ref} = s^2 \left( \frac{\int S(f) |H(f)|^2 df}{\int |H(f)|^2 df}
             + \frac{2}{f_{ref}} \int_{f_{ref}/2}^{\infty} S(f) \, \mathrm{sinc}^2(f T) \, df \right)

and the buffer's part is added. For a white current this reduces to the familiar √(S·T/2)/I an edge. At tt the mirror's input (the bias cell's output device and the mirror diode, through the 1:6 mirror) gives most of S below 100 MHz, and the mirror's own devices most of it above 1 GHz.

``make dtc-jitter`` checks the method in a transient (doc/dtc_jitter.rst). The .noise spectrum goes back into the DTC as two seeded PWL currents, the mirror's own part at its output and its input's part at ib (referred there by the mirror's gain, so that the gate's pole filters it as it does the real noise), and 50 edges at one code are compared with the same run at zero current. The method and the transient agree within the transient's spread of about 10% at codes 512 and 1023. All of these are estimates, since devices are silent in transient.

Oscillator noise
~~~~~~~~~~~~~~~~

``oscillator_noise`` is a table of L at 100 kHz, 1 MHz and 10 MHz from one run of the phase_noise bench's method at the top channel's searched point: one settled run, the charge kicks, the DC runs and .noise at 12 bias points, about 5 CPU minutes. The phase_noise bench's own 17 minutes also cover its second target (2.90 GHz) and the settled runs that search for its band and vctrl. At tt a 1/f² line through L(1 MHz) alone would read −81.8 dBc/Hz at 100 kHz, 7.6 dB under the table, because the tail mirror's flicker steepens the slope there.

Figures from the model bench's runs at commit 70b09dc (``signoff sim signoff/pll.toml model`` at each corner, schematic, 13.0, 11.6 and 12.6 CPU minutes) are below. Noise figures are estimates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Channels where the search's band differs from the rule's
     - 30.2 (band 3)
     - 29.5 (band 3)
     - 29.25 (band 1), 30.05 (band 2)
   * - Ramp current, sensitivity at code 512, ramp
     - 119 µA, 7.70 ps/µA, 918 ps
     - 98 µA, 11.26 ps/µA, 1106 ps
     - 145 µA, 5.18 ps/µA, 749 ps
   * - Ramp current noise in the loop's band, folded
     - 61.9, 39.4 pA/√Hz
     - 52.9, 33.8 pA/√Hz
     - 74.4, 46.9 pA/√Hz
   * - Reference jitter, white equivalent an edge
     - 3.99 ps
     - 5.00 ps
     - 3.22 ps
   * - Oscillator L at 100 kHz / 1 MHz / 10 MHz
     - −74.2 / −101.8 / −126.6 dBc/Hz
     - −76.1 / −103.2 / −127.0 dBc/Hz
     - −74.6 / −102.5 / −127.8 dBc/Hz

Discrete-time part
------------------

``model/discrete.py`` steps the loop once a reference cycle. It has two halves that meet at one call each way a cycle. ``Analog`` holds the oscillator, divider, DTC, detector, pump, filter and hold switch, takes the logic's outputs for one reference edge (a ``Drive``: code, modulus, band, hold, pump enable, bleed code) and returns what the detector reports at that edge (a ``Detector``: error, early, outside, divider edges counted so far). ``Logic`` is the model's own accumulator, LMS, offset trim, sequencer, band search and lock detection. ``simulate`` runs any object with ``drive()`` and ``update(detector)`` against ``Analog``, so the cocotb bench of the RTL can put the logic in place of ``Logic`` and keep the rest.

Every constant of the logic (gears, counts, thresholds, windows, settle times) lives in ``model/constants.toml``. The model reads that file, and ``model/constants_sv.py`` writes it to ``rtl/constants.svh`` as localparams named ``SECTION_KEY`` (for example ``LMS_FAST_CYCLES``), so the two cannot drift apart. A unit test fails when the header is stale. After editing the constants, run::

   build/venv/bin/python model/constants_sv.py

One reference cycle
~~~~~~~~~~~~~~~~~~~

The state sits on the reference grid t\ :sub:`k` = k·T with T = 10 ns: the oscillator phase θ in cycles, the voltage v1 on C1, vctrl on C2 (with the oscillator's own c_vctrl), and the oscillator count Θ at which the divider edge paired with reference edge k falls. At edge k:

1. The reference edge comes at t\ :sub:`k` + d(code\ :sub:`k`), with d the DTC's simulated delay curve of 1024 codes.
2. The detector error is e = (θ + f·d − Θ)/f, the reference edge time less the divider edge time, positive when the divider is early, as the loop bench prints it. The early bit is e above ``early_threshold`` (DR-12) and outside is \|e\| above ``lock_window``, which the model bench measures on the detector's own outside output at each corner.
3. When \|e\| passes one period, the divider edge is re-paired one edge on or back, as a tri-state detector does in a cycle slip, so the error stays within one period and keeps its sign while the frequency is pulled in.
4. The pump's charge goes onto vctrl as one impulse: Icp_up over the up pulse and Icp_dn over the down pulse, each with the reset pulse, plus a constant charge that makes the net charge zero at e = ``static_offset``. The measured static offset is the pump's zero-charge point, which already holds the UP and DN mismatch over the reset pulse, so the mismatch is counted once and only sets the two slopes. The bleed flows for the whole period and moves towards the code times ``bleed_step`` with the first-order time constant ``bleed_tau``, taken at its mean over the period. The model bench sets ``bleed_tau`` from the bleed bench's worst one-code step, its 90% settling time over ln 10 (2.7 to 6.3 ns over the corners), and a set saved before the field existed loads with 0, which moves the bleed at once. With the hold switch closed the pump is off and vhold drives vctrl through ``hold_resistance``.
5. The filter follows its exact solution over the period. With a constant current I, the charge-weighted mean (C1·v1 + C2·vctrl)/(C1 + C2) rises as I·t/(C1 + C2), and the difference vctrl − v1 relaxes towards I·R·C1/(C1 + C2) with τ = R·C1·C2/(C1 + C2), about 66 ns. The held network is solved with its matrix exponential.
6. The oscillator advances by f(band, v̄)·T, where v̄ is the exact mean of vctrl over the period and f is the band's tuning curve, so Kvco follows vctrl. A start offset and a drift in Hz can be added. Θ advances by the modulus that the edge launched.

When ``reference_jitter`` is set, every reference edge also moves by a white Gaussian draw with σ² = S·fref/2, from a fixed seed. Any random jitter in these runs is therefore an estimate.

Two approximations are made. The impulse sits on the grid point rather than at the edge, which moves a locked edge by well under a femtosecond. The tuning curve is taken as linear over one period's swing of vctrl, which matters only during acquisition.

Accumulator
~~~~~~~~~~~

The accumulator runs one update ahead of the code it launches, so each code leaves with the carry of the following update, which sets the divider interval that its edge starts (``MODULUS_LEAD = 1`` in the RTL). The code is (G·(65536 − a) + 32768) >> 16, clipped at 1023 with cal_fail set, where G is the gain register's integer part. From content 20000 with F = 24248 and G = 900, the drives are:

.. list-table::
   :header-rows: 1

   * - Edge
     - Content
     - Code
     - Modulus of the interval it starts
   * - 0
     - 20000
     - 625
     - 29
   * - 1
     - 44248
     - 292
     - 30
   * - 2
     - 2960
     - 859
     - 29
   * - 3
     - 27208
     - 526
     - 29

Sign-LMS and offset trim
~~~~~~~~~~~~~~~~~~~~~~~~

The LMS works on toggles of the early bit. The launched content a rises by F every cycle except at a wrap, where it falls, and the divider edge's lead a·Tvco is cancelled by the DTC only when G·LSB = Tvco. With G too small, the error rises with a and early turns on while the content rises and off at the wrap, and with G too large it does the opposite. Each cycle, G therefore moves by its step times the change of early since the last cycle (−1, 0 or +1), with the sign turned over on a wrap (the accumulator's carry). A cycle in which early keeps its value moves nothing, so an error held to one sign by the settling tail, or by whatever offset the trim leaves, does not walk G. An earlier rule correlated early with a high-passed residue a − ½. Even with a threshold on the residue, it still moved G whenever the error kept one sign, because the residue spends unequal numbers of cycles above and below the threshold.

At most two toggles come in each accumulator period, so the fast gear takes 32 codes a toggle for 256 cycles, which covers the 35% between the reset value and the learned G at ss_hot on the helper word. It starts only once outside has stayed low for 8 cycles and early has taken both values since (DR-11). After it the step halves every 96 cycles down to the register's μ (1/16 code), but in tracking it waits at 1/2 code until the offset trim holds. On the ss_hot set the trim walks the bleed from 13 to −5 after lock while early hardly toggles, and without the wait G was left to close about 4 codes at 1/16 code. G has 8 fraction bits and never wraps. It clips, and a code above 1023 clips with cal_fail set. G is held on F = 0. The reset value of G is 550, the learned G at tt in the middle of the channels (0.62 ps a code), so the extreme corners sit 35% below (ss_hot) and 55% above (ff_cold).

Words within 1/32 of an integer learn G first on a helper word (F = 4096 or 61440, DR-10). On the requested word a wrap comes only once in 65536/F cycles, which is too rare to learn from. The loop closes on the helper, runs the fast gear and then 384 helper cycles, and takes the requested word with G scaled by the ratio of the two N, since G follows the oscillator period. In the helper cycles G moves on every cycle whose launched content lies in the lowest or the highest quarter, by its step in the direction that early asks for (up when early is low in the lowest quarter or high in the highest). The helper wraps every 16 cycles, so each period holds four cycles of each quarter and a constant early moves nothing, while the toggles alone would use only the two cycles around each wrap. The step starts at 2 codes and halves after 48 cycles, then after 96 and 192. The rule and its schedule come from runs of the measured sets at their own jitter and at 0.7 ps an edge. With the toggles alone, or with the step at a fixed size and G averaged over the last 256 cycles, G ended further from the best code (doc/failures.rst).

The helper cycles are set by lock time. The near-integer words lock after the band search, the settling from vhold, the fast gear, the helper and the switch's own transient (the requested word is 6.25 MHz away), and 384 helper cycles keep this within 40 µs at every corner. That puts a floor under G's error. One early bit a cycle carries little about G when the reference jitter σ is large against a DTC code. With early balanced and Gaussian jitter, even the best weighting of the early bits (by the content's distance from half) leaves an rms error of about σ/√(0.053·K) in the residue's ramp after K cycles, and that error is G's error times one code. With 384 cycles this is about 1.4 codes rms at tt with 3.8 ps an edge, and 0.2 codes with 0.5 ps. At tt a near-integer word reads about −61 dBc at its best code, −55 to −59 one code away and about −46 four codes away (nominal set). The near-integer words' spurs therefore move with the jitter's seed.

The offset trim counts early bits over windows and moves the bleed code by one when the count is more than a margin away from half, down when early dominates. The first window is 16 cycles with a margin of 1. It starts once outside has cleared, so that it can carry an error that settles from one side across a non-zero early threshold, and it then follows the settling tail through the fast gear and the helper. In tracking, its window doubles after every reversal and after every window without a step, up to 256 cycles with a margin of 16. It holds after 4 reversals, on the better balanced of the two codes it was toggling between, or after a window of 256 cycles without a step. At low jitter the count saturates and the trim toggles between two codes, and at high jitter the longest window averages the dither. Over every word of the bench's list, two seeds and 0.5 and 4.7 ps an edge, it held at most 5032 cycles after lock on the measured sets (ss_hot) and 2800 on the nominal ones, ahead of the spur record 8192 cycles after lock. It holds until lock is lost and then starts again from 16 cycles. After the switch from the helper word it waits for lock, so that it does not chase the switch's transient. A trim that still steps during the spur record moves the static offset by a bleed step (about 1.8 ps at tt) and reads as a spur of its own. The lock flag does not wait for the trim, since the settling tail is still tens of picoseconds when lock rises, and a trim held then would hold the tail.

Sequencer
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - State
     - Loop
     - Leaves when
   * - bias
     - held at vhold
     - 100 cycles after reset release
   * - hold
     - held at vhold
     - 400 cycles
   * - band search
     - held at vhold
     - two trials of 30 settling and 512 counted cycles, binary over the band bits, each keeping its bit when the divider counted at most 512 edges
   * - close
     - closed, trim once outside clears
     - outside low for 8 cycles with early both ways, or back to hold on the neighbour band after 2048 cycles outside (twice at most)
   * - fast
     - LMS fast gear, trim
     - 256 cycles
   * - helper
     - LMS on the outer quarters, trim, on the helper word
     - 384 cycles, then the requested word
   * - track
     - LMS, trim until it holds, lock detection
     - lock after 64 cycles inside, loss after 8 outside

The model starts with vctrl at 0 V and the hold switch closed from reset release. Hold settles through vhold's 8.5 kΩ and R into C1 with about 3.6 µs (DR-21), which is why the hold lasts 4 µs and the first trial still sees vctrl slightly low. A target within about one count above a band's frequency at vhold can then select that band (DR-3), and the loop settles a little below vhold, inside the control range.

Results
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Call
     - Returns
   * - ``step_response(p, nint, frac, step=100e-12, cycles=80, offset_hz=0.0, drift_hz_per_s=0.0)``
     - Detector error per cycle in s, starting at −step: the loop in lock on the band search's band and vctrl, G from the DTC's end points, no bleed, only the accumulator running, as on the loop bench.
   * - ``frac_spur_dbc(p, nint, frac)``
     - Largest line of the output phase in dBc, after reset, lock and 8192 more cycles, on the jitter of seed 1 unless ``seed`` is given.
   * - ``frac_spur(p, nint, frac)``
     - The same with its offset frequency, lock time, learned G, bleed code, band, cal_fail, the record's length and the trim's steps during it (0 once it holds). Raises ``ModelError`` when the trim has not held by the record's start.
   * - ``worst_frac_spur(p, words)``
     - The highest spur over the words, as (dBc, (nint, frac)).
   * - ``lock_time(p, n)``
     - Seconds from reset release to the lock flag, band search included, with G at its reset value (550) unless given, for a channel or an (nint, frac) word. Raises ``LockError`` when no lock comes within 20000 cycles.
   * - ``steady_state(p, nint, frac)``
     - Band, vctrl, accumulator content, learned G and bleed code after lock and 8192 more cycles, the state a transistor run can start from.
   * - ``simulate(p, logic, cycles)``
     - The analog state and a per-cycle trace, for any logic.
   * - ``SWEEP_WORDS``
     - The words of every sweep: F = 0, 1, 100, 150, 300, 1000, 32768, 65535, both ends of 29.0 to 30.2, and a spread of others.

The spur is read from the oscillator's phase on the reference grid less the channel's ideal phase, 2π(θ\ :sub:`k` − N·k), over a record that holds a whole number of the accumulator's periods (65536/gcd(F, 65536), at least 4096 cycles), so that every fractional line falls on a bin. The reference jitter that the benches measure (3 to 5 ps rms an edge) would on its own read as a line of about −51 dBc on a record of 4096 cycles, and the low-frequency wander of G and of the bleed code as up to −39 dBc in the lowest bin. The spur is therefore read on the mean of consecutive records (``fold``), as many as make up 32768 cycles and never fewer than four (``record_count``), so that a word of 65536 cycles (F odd) is read on 262144. A fractional line repeats with the record and keeps its level, while the noise falls by the square root of the record count. The mean is removed and the DC bin is left out, so a constant phase reads the floor, and the largest line of the rest is taken. A sinusoidal phase deviation of peak β gives sidebands at 20 log(β/2), and a sawtooth of peak-to-peak s a fundamental of peak s/π. The LMS keeps running during the record, so its own movements count. The trim must have held before the record starts, as it holds in lock. Without jitter an integer word reads the floor of −200 dBc. One word costs 0.5 to 4 CPU seconds, and the bench's 17 words on three seeds about a minute.

Bad parameters (a missing or falling tuning curve, a DTC curve of the wrong length, a non-finite or negative value, vhold outside the control range) raise ``ModelError``.

Figures on the measured parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench saves the parameter set that it measured on the schematic at each corner (``parameters.json`` of its run, read back with ``load`` in ``benches/model.py``). The figures below come from its runs at commit 8c0b3a1 (``signoff sim signoff/pll.toml model --corner CORNER``, 13.5, 12.8 and 13.5 CPU minutes), on sets with a DTC of 0.622, 0.941 and 0.403 ps a code, 3.8, 4.7 and 3.0 ps rms of reference jitter an edge (estimates) and a lock window of ±105, ±135 and ±75 ps, measured on the detector's outside output in steps of 10 ps. They are model figures on those schematic sets. The spur is the worst of the bench's 17 words on each of three seeds of the jitter, and the lock time the longest over those words and the 25 channels from 29.0 to 30.2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock time, µs
     - Longest on
     - Worst word's spur on seeds 1, 2 and 3, dBc
     - Worst word
   * - tt
     - 25.9 to 36.8
     - 29 + 65535/65536
     - −45.1, −46.9, −40.7
     - 29 + 1/65536
   * - ss_hot
     - 19.4 to 37.9
     - 29 + 100/65536
     - −44.0, −49.8, −50.3
     - 29 + 1/65536 (seed 1)
   * - ff_cold
     - 21.2 to 33.7
     - 29 + 150/65536
     - −47.3, −51.0, −49.2
     - 29 + 100/65536 (seed 1)

The limits are 40 µs and −40 dBc (stretch −48 dBc). Every word locks, no code clips, and the trim holds before every record. Every word other than the near-integer ones reads −52.2 dBc or less on every seed. Of the lock time, 15.8 µs is bias, hold and band search, and most of the rest is the settling tail after the loop closes (R·C1 is 2.3 µs, DR-11 and DR-21). The near-integer words add the fast gear (2.6 µs), the helper (3.8 µs) and the switch's transient to the requested word 6.25 MHz away. At tt 29 + 1/65536 met the limit by 0.7 dB on seed 3, where it learned G = 549 against a best code of 553 (at 3.8 ps an edge the floor above is about 1.4 codes rms), so this row's margin at tt is the seed's. On the same sets with the jitter set to the datasheet's 0.5 and 0.85 ps an edge, the worst word read −46.3 to −59.6 dBc over the three seeds, every word locked within 37.8 µs, and the worst word's spread over the seeds was 8.4, 1.5 and 8.7 dB at 0.5 ps (tt, ss_hot, ff_cold) and 1.3, 1.3 and 4.9 dB at 0.85 ps, always on a near-integer word.

Figures on nominal parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Until the benches measure a corner, ``nominal()`` stands in with the plan's figures: four bands of about 135 MHz with 40% overlap and a gain falling from 150 to 100 MHz/V, a DTC of 0.4 ps a code with a bow of 0.3 ps, and a matched pump. ``nominal("ss_hot")`` and ``nominal("ff_cold")`` scale these towards the extreme corners: DTC range 1.35 and 0.9 times (G about 620 and 950), Kvco 0.85 and 1.2 times, R and C at their corners, 1.5 pF on vctrl, static offset ±5 ps, early threshold ±4 ps and 2% pump mismatch. The lock window is the detector's from its design runs, ±100, ±130 and ±80 ps. The nominal sets carry no jitter. These are model figures on those sets, not a corner's figures, made by ``build/venv/bin/python -m model.discrete --corner CORNER`` over ``SWEEP_WORDS`` at commit 6a63786 (about a minute of CPU a set). The lock times include the near-integer words.

.. list-table::
   :header-rows: 1

   * - Set
     - Lock time, µs
     - Worst fractional spur, dBc
     - Worst word
   * - tt
     - 21.9 to 35.5
     - −56.2
     - 29 + 65535/65536
   * - ss_hot
     - 22.0 to 40.7
     - −50.2
     - 29 + 100/65536
   * - ff_cold
     - 22.6 to 31.7
     - −53.7
     - 29 + 100/65536

On the nominal ss_hot set 30 + 1/65536 locks after 40.7 µs and 30 + 777/65536 after 40.4 µs. That set's band 2 meets 30.0 at 1.04 V, 0.6 V above vhold, so the settling from vhold takes 1500 cycles against 930 to 1330 on the measured ss_hot set, where the same words lock within 38 µs.

Agreement with the loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench prints ``step_error_pct`` for the model_agreement row at every corner (``benches/agreement.py``). After its settling run it starts ``step_response`` from that run's own state and compares the two detector-error sequences cycle by cycle over the first 0.8 µs (80 cycles). The figure is the largest difference as a share of 100 ps. The model run is noiseless, like the transient, so the reference jitter is left out.

The model is the one that carries the rows. The loop bench builds it with the model bench's own measurement functions, run on the blocks at the corner at the settling run's band and vctrl, and takes only the start from the run:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Source
   * - static_offset, early_threshold
     - The detector and pump on the loop's own edges with the bleed off (``zero_and_threshold`` of benches/detector_edges.py, as the model bench runs it), on errors 5 ps apart from −25 to +15 ps.
   * - Icp, reset pulse
     - The model bench's detector run into a held vctrl on its pulse plan (a rest cycle, then a long UP and a long DN pulse), read by ``pulse_currents`` and ``reset_pulse``.
   * - R, C1, C2
     - The model bench's filter fit.
   * - Tuning, Kvco, vhold
     - A line through the run's vctrl and the channel, with the band's gain from two oscillator bench runs 50 mV either side of that vctrl, and vhold from the behavioural deck's operating point, which the band rule reads.
   * - c_vctrl
     - The oscillator's load on vctrl at the channel (``vctrl_load`` of the model bench), the same value the behavioural oscillator carries.
   * - DTC
     - The line through the DTC's simulated end points, codes 0 and 1023 from the run that sets G. A step response reads only the delay differences between the codes that the run visits. The model bench's curve rebuilt from its 34 codes lies within 0.26 ps of the line on its check codes at every corner, and at tt it moved the step response by 0.04 ps (``make agreement`` still takes the rebuilt curve).
   * - Start
     - The run's first detector error as the step, its band, vctrl, G and accumulator content, the bleed off, and the behavioural oscillator's frequency offset at the first comparison, from a line through its frequency node before it. Its frequency is a function of vctrl alone, so it has no drift of its own.

Earlier the model was assembled from the settling run's own deck, its detector and pump from a run of that deck with vctrl held and its tuning from the same fitted curves, so only the filter fit and the loop arithmetic were independent of the run (DR-29). It agreed within 2.3 to 4.0%, but the model that carries the rows, whose zero-charge point then sat 3 to 26 ps from where the behavioural divider let the settling run settle, would have missed by 11 to 35%. The whole miss was the detector's offset, which the buffer on fdiv now removes at its cause (doc/failures.rst). ``make agreement`` still prints the self-fitted figure as ``self_fitted_error_pct``, a diagnostic only.

A unit test holds the comparison against known errors on a set near the model bench's at tt (tests/test_agreement.py). With Icp 30% low it reads 21.2%, and with the static offset 30 ps off (30% of the step) 33%, both over the row's 20%. With Icp 30% high it reads 16.4%, and with the static offset 30% off its own +13 ps only 4.3%, so those two errors pass the row unseen.

``make agreement`` compares the same model, built at the direct run's band and vctrl, with the direct transistor run at tt (``PLL_LOOP=agreement``). The oscillator is the transistor one, and the offset and drift are the preset's. Its run at commit c3fb8c4, with the model assembled from the whole transistor deck held at the run's start, read 2.61% at tt. It has not been run with the model of the block runs, because its preset still shares the power-up whose oscillator bias ladder is moving (see the README's known departures).

Open points
~~~~~~~~~~~

- The near-integer words' spurs move with the seed of the reference jitter, by 3.6 dB at 0.5 ps an edge and 6.7 dB at 4.7 ps on the nominal tt set (the worst of 29 + 1, 29 + 300 and 29 + 65535 over three seeds), by 3.8 to 6.3 dB in the model bench's runs at their own 3.0 to 4.7 ps, and by 1.3 to 8.7 dB on those sets at 0.5 and 0.85 ps, against the 2 dB that DR-24 asks for. G is learned on the helper word within the lock time's budget, and at the model bench's 3 to 4.7 ps an edge no rule can place it within a code there (the bound above). A quieter DTC, or a shorter settling from vhold that leaves the helper more cycles, would help. Both seed tests stay in as expected failures.
- The lock time is met with little room on the near-integer words (about 37 to 38 µs on the measured sets), most of it the band search and the settling from vhold, whose tail follows R·C1 (2.3 µs at tt) and the distance from vhold to the channel's vctrl.
- Between codes the DTC's curve is used as simulated, with no history or code-to-code memory (DR-19 compares it separately).
- ``static_offset`` and ``early_threshold`` are still the detector bench's, at the middle channel with a 150 ps edge through a kit inverter on both inputs. The offset bench (``benches/offset.py``, deck in ``benches/detector_edges.py``) drives the same detector and pump with the loop's own edges: the pad's 150 ps edge through 50 Ω, refbuf and the DTC at code 512 on dref, and fdiv from the divider chain at N = 29 clocked by a 2.9 GHz tank stand-in, with pll_top's loads. Both figures then move by about the same skew, because the early latch and the pump's switches sit behind the same two input flip-flops. In a design run at tt the zero-charge point read +14.0 ps and the threshold +9.9 ps, against 5.8 and about 1.0 ps on the inverters, so the offset that the trim nulls (zero charge less threshold) read 4.1 ps against about 4.8 ps. The loop settles where the trim balances early, so the model's error then reads about 8.5 ps low at tt, while the trim's task is nearly the same. Taking both figures from the new deck costs about 37 cycles of the divider and DTC at 20 to 35 CPU seconds a cycle, near 13 CPU minutes, which would take the model bench close to its 30, so the model bench does not use it yet.
