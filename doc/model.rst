Model
=====

The model in ``model/`` is a phase-domain picture of the loop in NumPy and SciPy. Both of its parts read one parameter set, ``model.parameters.Parameters``, which the model bench fills from the block benches at one corner: the pump currents, the filter, each band's tuning curve, the DTC's delay curve and the noise densities, each in SI units and with the run that measured it in ``source``. The noise part treats the loop as linear and continuous in time and gives the closed-loop response, the output phase noise and the jitter. The discrete-time part steps the loop one reference cycle at a time and gives spurs, lock time and the phase-step response. Every figure of either part comes from the model, so it names the parameter set's run, and its jitter and phase noise are estimates.

Noise part
----------

``model/noise.py`` builds the loop at one N with the band and vctrl that the band search would pick (``Parameters.operating_point``) and Kvco from that band's tuning curve at that vctrl. The open-loop gain is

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
     - 2·L(f) of the free-running oscillator, a 1/f² line through ``oscillator_noise``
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
   * - ``response(p, n)``
     - bandwidth_hz, peaking_db, peak_hz, crossover_hz, phase_margin_deg, with band, vctrl and Kvco
   * - ``worst_response(p, channels)``
     - lowest, highest and peaking, each a response with its N, and bandwidth, the worse end
   * - ``output_noise(p, n, offsets, residue)``
     - L(f) of each source as a power ratio a hertz
   * - ``jitter(p, n, residue)``
     - total rms seconds, and rms seconds of each source
   * - ``worst_jitter(p, channels, residues)``
     - N, total and sources of the channel with the most jitter
   * - ``plot(p, n, path, residue)``
     - output phase noise by source, for ``doc/pll_noise.png``

The loop's functions refuse a parameter set with a missing band, a tuning curve that does not rise, or a number that is absent, not finite or out of its range, and raise ``ValueError``. They do the same for a channel that no band reaches and for a negative or malformed residue.

With the architecture's nominal loop (80 µA, 15.5 kΩ, 150 pF, 4.4 pF, a flat 125 MHz/V and N = 29.4) the model gives a bandwidth of 1.18 MHz with 0.62 dB of peaking, a crossover of 0.78 MHz and 67° of phase margin. The architecture expects about 1.15 MHz and 0.6 dB. Over the channels the bandwidth runs from 1.14 MHz at N = 30.2 to 1.19 MHz at N = 29.0, and the peaking is highest at N = 30.2 (0.63 dB). The oscillator's 1.5 pF on vctrl, which the oscillator bench found at tt, raises the peaking to 0.69 dB and lowers the phase margin to 62°. These figures come from the model with design values, not from a measured parameter set. The nominal case in ``tests/test_model_noise.py`` checks the first four against the architecture.

The tests check the model against the closed forms of the second-order loop (C2 = 0), where

.. math::

   \omega_n^2 = \frac{I_{cp} K_{vco}}{N C_1}, \qquad \zeta = \frac{\omega_n R C_1}{2}

give the bandwidth, the peaking, its offset, the crossover and the phase margin, at damping from about 0.3 to 1.8. Each white source integrated over all offsets is checked against its closed form, for example the reference's jitter squared against its density times the noise bandwidth (ωn/2)(ζ + 1/4ζ). A doubled pump current, positive feedback and 1 + H in place of 1 − H each fail these checks.
