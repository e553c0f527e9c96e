Design review
=============

The plan was reviewed twice before circuits existed, by working concrete cases through it. The first round gave DR-1 to DR-9, the second DR-10 to DR-15, a reading of the first landed loop DR-16 to DR-22, and a reading of the model, the two-run fallback and the netlists, with a whole run of CI on a clean clone, DR-23 to DR-28, and a reading of lock at every corner and the model agreement DR-29 and DR-30. Each row keeps the failing case, how much it matters, the fix, and the test or run that covers it. Where the part that carries the fix is not built yet, the row names that part, and the case stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A filter of 14 kΩ, 57 pF and 4.4 pF at 100 µA and 100 MHz/V has 60° of margin and peaks 1.8 dB at nominal and 2.5 dB at ff_cold.
     - Blocks peaking
     - Icp 80 µA, Kvco 125 MHz/V, R 15.5 kΩ, C1 150 pF, C2 4.4 pF, which the plan puts at about 0.76 MHz of crossover with 67° of margin.
     - ``analog/lpf.spice`` holds these values. The model bench rows bandwidth and peaking at every corner are not built yet. Note that the oscillator's measured Kvco reaches 163 MHz/V at tt and adds about 1.5 pF on vctrl, which the model must take from the benches.
   * - DR-2
     - Four bands of 105 MHz reach 341 MHz at 25% overlap, short of the 360 MHz needed, and at ss_hot the overlap falls to a few percent.
     - Blocks tuning rows
     - Kvco about 125 MHz/V and four bands of about 135 MHz with at least 40% overlap at tt, reaching about 2.78 to 3.15 GHz.
     - The vco bench rows tuning_low, tuning_high and band_overlap at every corner.
   * - DR-3
     - A 128-cycle frequency count resolves 23 MHz, as coarse as the band overlap, so a channel near a band edge can select the wrong band and vctrl rails.
     - Breaks lock
     - 512 counted cycles, vhold 0.1 V inside the low-frequency end of the control range, keep the highest band at or below the target, and retry the neighbour when outside persists.
     - Built in the RTL (``band_search``, ``freq_counter``, ``sequencer``). In the logic bench (``signoff sim signoff/pll.toml logic`` at commit f104bce, RTL under test, no cycle differing from the model's Logic) the cases ``band_overlap``, ``band_above_top`` and ``band_below_vhold`` at ss_hot and ff_cold pass, each on a band whose span holds the target with vctrl inside the control range. The bias cell makes vhold.
   * - DR-4
     - With the LMS started only after lock, G preset at its typical value is 30 to 37% off at ss_hot, the residue leaves the window, and lock never asserts.
     - Breaks lock
     - The LMS runs from loop closure with a gear shift, and the lock window is ±100 ps.
     - Built in the RTL (``dtc_lms``, ``sequencer``). In the logic bench (``signoff sim signoff/pll.toml logic`` at commit 792806e, RTL under test, no cycle differing from the model's Logic) ``gain_preset_ss_hot`` and ``gain_preset_ff_cold`` lock from G's reset value and hold lock. At ff_cold G ends at 844.6 against 844.8 ± 2.5 codes, and at ss_hot at 362.6 against 361.7 ± 1.1, since the gear now waits at 1/2 code until the offset trim holds. On the model bench's parameter sets of commit be00baf (logic bench at commit 03a1e73) they end at 844.8 and 362.4. The loop bench presets G from the DTC's own delay curve at each corner.
   * - DR-5
     - Sign-LMS against the raw residue runs away on near-integer words, because the loop tracks the slow sawtooth.
     - Blocks frac_spur
     - Correlate with the residue passed through a first-order model of 1 − H, and hold G on F = 0.
     - Built in the RTL (``dtc_lms``): G moves only when early toggles, with the sign turned over at the launched content's wrap, and is held on F = 0. The model bench's frac_spur row sweeps the model's word list at every corner, F = 0, 1, 100, 150, 300, 1000 and 65535 among them, and in the logic bench (``signoff sim signoff/pll.toml logic`` at commit f104bce, RTL under test, no cycle differing from the model's Logic) every ``sweep_*`` case on the same words locks, holds lock through its record and reads its spur under the model's bound.
   * - DR-6
     - A 2% pump mismatch over a 200 ps reset pulse leaves about 4 ps of static phase offset, which freezes the early/late sign and stalls G about 3% off.
     - Blocks frac_spur
     - A 5-bit signed bleed DAC of ±150 nA in the pump, trimmed by a sign loop.
     - The pump has the bleed DAC, widened to about ±220 nA at tt (±158 nA at ss_hot) because one mismatch sample needs +23 ps. The pump bench prints the static offset (+5 ps at tt, −4 to +23 ps in five samples). The trim loop is built in the RTL (``offset_trim``), and in the logic bench (``signoff sim signoff/pll.toml logic`` at commit f104bce, RTL under test, no cycle differing from the model's Logic) ``trim_threshold_tt``, ``trim_threshold_ss_hot``, ``trim_threshold_ff_cold``, ``trim_mismatch_sample`` and ``trim_pump_offset_25ps`` each hold the bleed within one code of balance with lock held.
   * - DR-7
     - About 500 transistors with kit buffers on every logic output cost 12 minutes a simulated microsecond, and settling plus a separate step run exceeds 30 minutes.
     - Loop rows time out
     - No extra kit buffers (bridges drive each block's own input stage), one run from a 100 ps phase error, and the two-run fallback where a corner still exceeds 30 minutes.
     - The loop bench records its CPU minutes at every corner.
   * - DR-8
     - Drift under 0.2 ps a cycle, read from cycle to cycle, fails every fractional channel because DTC rounding moves the error by 0.5 to 2 ps.
     - Would block lock_tt
     - Locked means every one of the last 20 errors within ±25 ps and their least-squares slope under 0.2 ps a cycle. On the loop bench the logic's own lock output, from ``pll_logic`` in d_cosim, must also stay high over those cycles.
     - ``tests/test_lock.py``: a 0.3 ps a cycle ramp fails, a dithered constant passes. ``tests/test_loop.py``: a lock output that drops for 0.5 ns inside the judged cycles fails, one that drops before or after them passes.
   * - DR-9
     - Writing FREQ_INT and FREQ_FRAC one after the other runs cycles at 30.99 or 29.01 and loses lock.
     - Breaks lock
     - Shadowed frequency registers applied together at one accumulator update by CTRL.apply. In track without auto_band the running word then glides to the applied one in 16 equal steps 32 cycles apart, so that the loop follows a ramp of 480 cycles rather than a frequency step.
     - Built in the RTL: ``regs`` copies both shadows to the applied word on one edge and ``word_glide`` steps the running word (``doc/logic.rst``). ``tests/test_model_logic_registers.py`` checks the model's glide on known answers across the Nint boundary both ways, and the lockstep bench (``make -C rtl lockstep``) runs retunes without auto_band in lock, glides across the boundary both ways and an apply in mid-glide against the model. On the model bench's parameter sets of commit be00baf a retune in one edge peaked at −125.4 ps against the ±105 ps window at tt and lost lock, the loop's own answer to a 2 MHz step, while the glide peaks at −60.0 ps up and +48.4 ps down at tt, and at −74.2 ps against ±135 ps at ss_hot and −47.5 ps against ±75 ps at ff_cold (model's Logic). In the logic bench (``signoff sim signoff/pll.toml logic`` at commit 6d8d67e, RTL under test, no cycle differing from the model's Logic) ``retune_nint_boundary`` (2.999 to 3.001 GHz) holds lock through the apply, with the mean modulus at 30.0098 over 2048 cycles after the glide.
   * - DR-10
     - On a near-integer word with the fast LMS running, the high-passed residue keeps one sign until the first wrap, so one early bit walks G about 320 codes off before the wrap, and the wrap then drops lock.
     - Blocks frac_spur, breaks lock
     - Learn G at start-up on a nearby word that wraps quickly (about 1/16 from an integer), then switch to the requested word, and afterwards update G only while the residue's magnitude exceeds a threshold.
     - Built in the RTL (``dtc_lms``, with the helper word and the rescale of ``doc/logic.rst``), which agrees with the model's Logic on every cycle in the lockstep bench, including closed loops on 29 + 1 and 29 + 65535. In the logic bench (``signoff sim signoff/pll.toml logic`` at commit 792806e, RTL under test, no cycle differing from the model's Logic) ``near_integer_29_1`` locks through the helper word and holds lock over 8192 cycles, but G ends at 552.0 against 554.1 ± 1.6 codes. On the sets of commit be00baf (logic bench at commit 03a1e73) it ends at 554.0, but on the model's Logic the case misses on 23 of 40 seeds of the reference jitter, and three rules tried against it did no better without worsening frac_spur (``doc/failures.rst``), so the case stays open in ``signoff/pending``. ``sweep_29_1`` reads −53.7 dBc on the same word.
   * - DR-11
     - R·C1 is 2.3 µs, so the zero sits 11 times below crossover, not five, and the settling tail is about 2 µs. After a band search the 256 fast LMS cycles end while the detector error is still about 1.7 ns, so G learns nothing and lock rises with G at its preset.
     - Blocks frac_spur after lock
     - Start the fast cycles only after outside has cleared and early has taken both values, raise lock only after they end, and budget acquisition from the real settling tail.
     - Built in the RTL (``sequencer``, ``dtc_lms``), which agrees with the model's Logic on every cycle in the lockstep bench, and the model's lock_time row includes it. In the logic bench (``signoff sim signoff/pll.toml logic`` at commit f104bce, RTL under test, no cycle differing from the model's Logic) ``learned_at_lock_ss_hot`` passes, with G at 384.4 when lock rises against 361.7 and the preset 550. The loop bench shows the tail: from a 100 ps step at tt, the error overshoots to +28 ps at 0.5 µs and still moves about 0.3 ps a cycle at 0.7 µs.
   * - DR-12
     - A flip-flop used as the early/late sampler decides tens of picoseconds away from true coincidence, and this shifts with corner and mismatch. Against a bleed range of about ±19 ps the rest freezes the sign and leaves a sawtooth near −18 dBc.
     - Blocks frac_spur
     - Use a symmetric arbiter, measure its threshold at each corner and with mismatch, give that offset to the model's early bit, and size the bleed range to cover it with the pump's offset.
     - The model bench measures the threshold on the loop's own edges at each corner (+10.0, +15.2 and +7.6 ps at tt, ss_hot and ff_cold), and the offset bench at each corner and in five mismatch samples at tt (−2.3 to +30.8 ps), whole run of 14e4970. In the logic bench (``signoff sim signoff/pll.toml logic`` at commit f104bce, RTL under test, no cycle differing from the model's Logic) the trim cases at each corner's measured threshold, at the worst sample's offset (+17.55 ps) and at a 25 ps pump offset pass, with the bleed within one code of balance (−13 against −13.40 at 25 ps).
   * - DR-13
     - The logic launches carry and code half a period before edge k on the assumption that the carry lengthens the interval ending at k. If the divider applies it to the next interval, every carry leaves an error of one oscillator period, and a loop bench on F = 0 cannot show it.
     - Breaks lock on fractional channels
     - The divider bench measures which interval a modulus launched on the falling reference edge sets, and the logic pairs code and modulus to match. The loop bench runs F/65536 = 0.37, which carries in most judged cycles.
     - Fixed. The divider bench measures that a modulus changed 5 ns before edge k sets the interval from k to k + 1 at every corner, the logic launches each code with the next update's carry, and the loop bench at tt locks on F/65536 = 0.37. With the pairing of the plan the loop bench showed the error jumping by about 340 ps at every carry.
   * - DR-14
     - A retune with apply changes N but keeps the old band, so vctrl can settle past the control range with the pump's matching and Kvco outside their limits, and lock stays high.
     - Breaks the bandwidth, spur and jitter rows
     - With auto_band set, apply drops lock and runs hold, band search and close with the new word. The logic bench needs a retune across bands.
     - Built in the RTL (``sequencer``, ``band_search``, ``regs``), and the lockstep bench runs a retune from 29.2 to 29.9 with auto_band in a closed loop against the model. In the logic bench (``signoff sim signoff/pll.toml logic`` at commit f104bce, RTL under test, no cycle differing from the model's Logic) ``retune_across_bands`` (2.905 to 3.015 GHz) drops lock, searches again, relocks on band 2, which holds the target, and G converges to 531.6 against 532.9 ± 1.6 codes.
   * - DR-15
     - No figure observes clk_out, so a buffer that loses its swing at ss_hot passes every row.
     - Unusable output clock
     - Measure the differential swing at clk_out into 0.3 pF per side at 3.02 GHz at every corner, with a project row of at least 0.6 Vppd.
     - Fixed. The outbuf bench drives the buffer from the transistor oscillator at the top of its range at every corner, with the rows clk_out_swing (at least 0.6 Vppd) and clk_out_frequency (at least 3.02 GHz). The first whole sign-off run read 0.58 Vppd at ss_hot, from a window that opened on an oscillator still starting up; the bench now starts the tank from an offset and applies the vco bench's settling check to the drive, and reads 0.77 Vppd there.
   * - DR-16
     - The fixed PMOS devices' n-wells sit on the tank nodes and the kit's pfet model holds no well diode, so 35 to 60 fF a node were missing. At ss_hot the top band reached 3.056 GHz, 36 MHz above 3.02 GHz, on 12 ns runs that read 2 to 6 MHz high.
     - Blocks tuning_high after layout
     - The kit's n-well diode, sized from the drawn well, in the oscillator's wire-load group. Settled tuning runs. Bands re-centred with at least 2% of margin at both ends at every corner.
     - Fixed. ``analog/vco.spice`` carries a pd2nw diode of 259 µm² and 88 µm on each tank node. The vco bench extends each point until two windows agree within 0.5 MHz and prints margin_low_pct and margin_high_pct, held by the project rows tuning_margin_low and tuning_margin_high (at least 2% at every corner). Design runs at commit 902451e read 4.8 and 4.8% at tt, 7.5 and 2.2% at ss_hot, 2.0 and 7.2% at ff_cold, so the margin is thin at ss_hot's top and ff_cold's bottom.
   * - DR-17
     - ib_vco follows vdd/R, so the tail ran 21% high at ff_cold, and a band slice's gate (on at vdd) saw 2.10 V and the fixed PMOS about 2.04 V, above the 1.98 V of a 1.8 V device.
     - Reliability at a specified corner
     - A tail current that follows the swing rather than vdd/R, and the slices' levels from the gate ladder.
     - Fixed. An amplitude loop of two diode copies driven from the tank lowers the tail by about 23% at ff_cold, and the slices take 0.98·vdd and bias_fixed from the ladder. The project row oscillator_stress holds vmax_device_v at or below 1.98 V at every corner (1.81, 1.73 and 1.91 V in design runs at commit 902451e). The vco bench also starts the oscillator from rest at every corner and prints startup_ns.
   * - DR-18
     - The loop run ends at +17 ps falling 0.009 ps a cycle, where a linear loop leaves +5 ps falling 0.03 ps a cycle: oscillator drift that the preset accepts, or an offset not measured at the loop's operating point. The band is chosen at mid-range, and on two other channels the preset never converged.
     - Breaks model_agreement, bench works on one channel
     - Drift under 10 kHz/µs over 200 ns before the step, a preset that converges from any start, band and vctrl by the band-search rule, and the zero-charge point measured at the loop's operating point.
     - Partly fixed. The loop bench's direct run (``make loop-direct``) takes band and vctrl by the band search's rule, carries the quiet loop's state from run to run with the varactor and filter nodes moved with vctrl, and starts the step only after a 240 ns run whose last 200 ns drift under 10 kHz/µs at a fixed vctrl (the pump leakage's share, 24 to 46 kHz/µs, printed apart as open_drift_khz_us). It prints the zero-charge point at the loop's band and vctrl beside the static offset. Design runs at commit 556d3c2 locked at tt on N = 29.37 and 30.2 with static offsets of +19.3 and +18.9 ps against zero-charge points of +5.3 and +3.6 ps, so about 14 ps of standing error is still unexplained once drift is excluded. Those two runs are recorded in doc/channels.rst as of commit 556d3c2, and ``make channels`` now records the two-run fallback on six channels there instead. The direct run takes 53 to 66 CPU minutes, so CI runs the two-run fallback at every corner.
   * - DR-19
     - The DTC bench's fine check simulated 510 after 0 and 1022 after 512 and then dropped exactly those codes, so code history was never compared, while in the loop successive codes jump by about 200.
     - Blocks frac_spur unseen
     - Compare the loop's own code sequence with the sweep, code by code.
     - Fixed. The dtc bench runs 24 codes each of F = 24248 and F = 4096 at the corner's G from the accumulator's own rule and prints history_ps, held by the project rows dtc_history (every corner) and dtc_history_mismatch (five samples), at most 0.2 ps. The fine check reruns codes 509 to 514 in the sweep's own order, so no code is dropped. Design runs at commit ad24e92 read 0.03 to 0.14 ps.
   * - DR-20
     - The whole sign-off run took about 300 CPU minutes, most of it in eight DTC sweeps of 23 to 27 minutes, so a 2-core machine would pass CI's 120 minutes before the rest of the benches are added.
     - CI can't land
     - DTC sweep at most 4 CPU minutes, the whole run within 150 CPU minutes after the oscillator work and 180 at the end, no bench over 30, design benches without rows as make targets, failing runs fail fast.
     - Open. The bias and divider benches run outside CI (``make design-benches``), and a failing loop run stops within a few CPU minutes (each ngspice run is limited by its own CPU time, and a run whose operating point fell back on ngspice's transient is refused at once). The dtc sweep still takes 25 to 29 CPU minutes a run, 8 runs a whole run, so the whole run stays over 180 CPU minutes. The README tables each bench's CPU minutes from the last whole run.
   * - DR-21
     - Hold settles through vhold's 8.5 kΩ and the filter's 15.5 kΩ into C1 in about 3.6 µs, not 1 µs, so the first band trial counts about 7 MHz low.
     - Uses DR-3's margin, lock time
     - Hold long enough in the sequencer and in the model's lock time.
     - Fixed in the model. The model's sequencer holds vctrl at vhold through the measured hold resistance and the filter's R into C1 before its first band trial, with its settle counts in model/constants.toml, and the model bench's lock_time includes it (26 to 33 µs over the channels in design runs at commit b5aaa69). The logic bench's band-search cases pass at ss_hot and ff_cold with the RTL under test (commit f104bce).
   * - DR-22
     - With the measured Icp and Kvco, a linear model puts the bandwidth at 1.14 to 1.48 MHz at ff_cold, 1% inside the limit.
     - Bandwidth at risk
     - An Icp trim chosen from the band search's own counts, tried first in the model.
     - Fixed in the model. The model bench measures Icp, Kvco at each channel's operating point, R, C1 and C2 at the corner and tries the 3-bit Icp trim in the model when the bandwidth misses; design runs at commit b5aaa69 read 1.18 to 1.37 MHz at tt, 1.21 to 1.32 MHz at ss_hot and 1.12 to 1.46 MHz at ff_cold with the trim at its middle code. The trim is chosen from the measured trim ratios, not yet from the band search's own counts, which need the logic.
   * - DR-23
     - lock_time was taken over 25 channels in steps of 0.05, of which only F = 0 lies within 1/32 of an integer. The near-integer words learn G on a helper word first and locked after 43.0 to 44.9 µs at tt and ss_hot on the measured sets, past the 40 µs limit for a legal word.
     - Lock row missed, unseen
     - Judge lock_time over the spur and jitter words too, and shorten the helper stage.
     - Fixed in the model. The model bench's lock_time is the longest over the 25 channels and every word of its list, F = 1 and 65535 included. The helper stage is 384 cycles, and to learn G as well in fewer cycles it moves G on every cycle of the content's outer quarters rather than on toggles of early (doc/model.rst). Design runs of the model bench at commit 1a3bd37 read 36.9 µs at tt and 37.9 µs at ss_hot over channels and words. The constants the logic will read come from the same model/constants.toml.
   * - DR-24
     - The offset trim still stepped by 1.84 ps during the spur record, words of 32768 cycles or more were read on one record, and the worst word's spur moved by up to 20 dB with the seed of the reference jitter, so the frac_spur row passed on the seed. The datasheet's DTC jitter (0.5 to 0.85 ps) and the model bench's (3.0 to 4.7 ps an edge) disagreed.
     - frac_spur untrustworthy either way
     - The trim holds before the record and in lock, at least four folded records a word without the DC bin, the worst word within 2 dB over three seeds, one reference jitter founded on a transient.
     - Partly fixed. The trim's window grows from 16 to 256 cycles and holds after 4 reversals, before the record, and the model refuses a record taken before it holds. Every word is read on at least four folded records without the DC bin, on three seeds, and frac_spur is the worst over words and seeds; the bench prints frac_spur_seed_spread_db. The DTC's jitter comes from the delay's sensitivity to the ramp current and the current's .noise spectrum (4.0, 5.0 and 3.2 ps an edge at tt, ss_hot and ff_cold, estimates), which a transient with seeded noise currents bears out within 12% (``make dtc-jitter``, doc/dtc_jitter.rst). The seed spread is still 3.8 to 8.7 dB on the near-integer words at that jitter, because 384 helper cycles cannot place G within a code (doc/model.rst). Two tests in tests/test_model_discrete.py hold the 2 dB as expected failures, and the case stands in ``signoff/pending``.
   * - DR-25
     - Bandwidth, peaking and jitter took band and vctrl from the exact band rule, while the model's 512-cycle search resolves about 5.7 MHz and can pick the band above (1.39 against 1.10 MHz at nominal tt, N = 29.5).
     - Bandwidth row judged off the operating point
     - Take band and vctrl from the model's own band search for every loop row.
     - Fixed. The model bench runs the model's logic until the band search is done on each channel and word and computes the loop rows at that band and vctrl. On the measured sets the searched band differs from the rule's on N = 30.2 at tt, N = 29.5 at ss_hot and N = 29.25 and 30.05 at ff_cold, none a worst channel (design runs at commit 1a3bd37).
   * - DR-26
     - The fallback's settling run fitted the behavioural oscillator with 100 fF on vctrl against 1.40 to 1.82 pF measured and a 1.2 Vppd swing against 1.33 to 1.60, so the run that lock and model_agreement name was not the corner's loop.
     - model_agreement and lock judged on another loop
     - Fit the vctrl load and the swing from fresh runs at the corner.
     - Fixed. The loop bench fits both at the channel's band and vctrl from its own runs of the oscillator bench's functions (1.46, 1.22 and 1.62 Vppd and 1.68, 1.63 and 1.50 pF at tt, ss_hot and ff_cold in design runs at commit 10d7789). It then runs the model from the settling run's own step, offset and drift, band, vctrl, G and bleed, and prints step_error_pct over the first 0.8 µs (2.3%, 4.0% and 2.3% in those runs). ``make agreement`` compares the model with the direct transistor run at tt in the same way (2.61% at commit c3fb8c4, recorded in the datasheet).
   * - DR-27
     - The first planted fault on a model row (the filter resistor at half its length) was not caught, because the Icp trim brings the bandwidth back, and it was swapped for one that is caught.
     - Process
     - Restore it as its own fault beside the C2 fault, listed as a miss with its figures.
     - Fixed. tests/faults/filter_resistor_half.patch has its own [[fault]] entry on the bandwidth row and stands in ``signoff/pending`` with its figures. The design is unchanged, since the trim does what it is for.
   * - DR-28
     - The fallback's ten transistor cycles put zero pump charge near +12.7 ps at tt and +25 ps at ss_hot, while the model carries the detector bench's 5.8 and 10.1 ps, and the bleed reaches about 28 and 24 ps a side, so at ss_hot the loop's offset seemed to lie past the trim's end.
     - frac_spur and calibration at ss_hot
     - Measure the offset with the loop's own edges, bring it near zero or widen the trim, and hold the trim's range against it at every corner and sample.
     - Fixed in the benches; the circuit is unchanged. The detector driven with the loop's own edges (benches/detector_edges.py: the reference through refbuf and the DTC, fdiv from the divider chain with the top level's loads) shows the early threshold moving with the zero-charge point, since both sit behind the same input flip-flops, so the trim nulls only their difference. The model bench measures both that way at each corner, in one transient with the bleed off, and takes them as its static offset and threshold; the offset bench holds the bleed's reach, from a transient with the bleed at each end, at least 3 ps beyond its own offset in the rows trim_margin (every corner) and trim_margin_mismatch (five samples). In the whole ``make test`` run of commit 14e4970 (schematic) the model bench read an offset of 3.03, 7.00 and 1.06 ps (zero charge +13.04, +22.22 and +8.66 ps less threshold +10.01, +15.22 and +7.60 ps) at tt, ss_hot and ff_cold, and the offset bench an offset of 3.98, 7.67 and 3.64 ps against a reach of about ±27.0, ±23.8 and ±30.5 ps, so trim_margin reads 23.2, 16.4 and 27.1 ps; the inverter-driven deck gives +5.86, +10.21 and +4.11 ps of zero charge. In the five samples the offset lies at −6.9 to +17.6 ps and trim_margin_mismatch reads 12.7 to 27.8 ps. The bleed's settling after a change of code is not measured yet and is left to the logic's trim.
   * - DR-29
     - model_agreement compared the settling run with a model assembled from that run's own deck, so it was met for a model that carries no row. The model that carries the rows, run from the same starts on the model bench's parameter sets, missed by 20.4, 34.7 and 10.9% of the step at tt, ss_hot and ff_cold, all of it the static offset: its zero-charge point on the loop's own edges (+13.0, +22.2 and +8.7 ps) against the +1.1, −3.8 and +5.9 ps that the behavioural divider gave the settling run.
     - model_agreement met for the wrong model
     - Give fdiv at the detector dref's driver and load, keep that driver on transistors in the settling run, and compare the run with the model built by the model bench's own measurement functions from block runs at the corner.
     - Fixed. A buffer in pll_top drives the detector's div input, its output inverter and load copied from the DTC's, and the settling run keeps it behind the behavioural divider. At tt the offset bench puts the zero-charge point at −2.15 ps and the threshold at −6.09 ps (code of commit f941fa8). The loop bench builds the model from block runs at the settling run's band and vctrl, with the DTC as the line through its simulated end points (doc/model.rst). step_error_pct read 1.83% at tt, 2.99% at ss_hot and 4.18% at ff_cold, and the loop locked at each corner (``signoff sim signoff/pll.toml loop``, schematic, code of commits a5db557, 63f3d3c and 38a4678, 31.1, 21.3 and 27.2 CPU minutes, the tt run on a slowed machine as doc/failures.rst records). With the DTC rebuilt from its 34 codes it read 1.82% at tt (code of commit be00baf). tests/test_agreement.py shows Icp 30% low and a static offset 30 ps off failing the comparison. ``make agreement`` uses the same model but has not been run, since its direct run's preset does not settle and the direct run takes 53 to 66 CPU minutes.
   * - DR-30
     - The model's trim moves the bleed at once every 16-cycle window, but while the pump sources, the sink mirror's gate is held at ground, so the first sinking code takes 1.1 to 2.0 µs to settle and keeps the wrong sign for about 0.64 µs at every corner (bleed step runs of 0, −1, −2, +1, −1 codes, schematic).
     - Trim and LMS on transistors
     - Keep the sink mirror biased through the sign change, measure the bleed's step response at every corner and give the model's bleed that response.
     - Fixed. Every leg of the bleed conducts at all times and is steered between vctrl and the replica node (``analog/cp.spice``), so no mirror gate moves when the code changes. The project row bleed_settling (at most 80 ns) reads 6.1, 14.4 and 6.3 ns at tt, ss_hot and ff_cold (``signoff sim signoff/pll.toml bleed`` at commit 5361e5c, 0.10 CPU minutes a corner), as at commit d0ba9d9. The model's bleed is a first-order lag with the worst step's 90% settling (bleed_tau 2.65, 6.25 and 2.74 ns). With it ``signoff sim signoff/pll.toml model`` on the code of commit be00baf met bandwidth, peaking, jitter, frac_spur and lock_time at every corner, at ff_cold with 1.46 MHz, 0.84 dB, 1.62 ps, −51.8 dBc and 33.7 µs in 22.0 CPU minutes (tt and ss_hot in doc/failures.rst).
