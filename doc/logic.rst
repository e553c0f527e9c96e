Logic
=====

The logic runs at the reference rate, clocked by the inverted buffered reference, so every output that reaches an analog block moves on the falling reference edge, 5 ns away from the rising edges that the DTC and the divider act on. Reset asserts asynchronously and releases synchronously through ``rtl/reset_sync.sv``.

Only the accumulator is built so far (``rtl/accumulator.sv``). The other modules below are planned, and the rules they must keep are written here so that they are in place when the modules are written. Each rule names the review case that it answers (``doc/design_review.rst``).

Accumulator
-----------

The accumulator adds the 16-bit word F each reference cycle. Its carry sets the modulus Nint + c, output as P1 and P0 with N = 28 + 2·P1 + P0, and its content a gives the DTC code round(G·(1 − a/65536)), clipped to 0..1023 with the clip flag raised.

The divider applies a modulus launched on a falling reference edge to the interval that starts at the next divider edge, while the DTC code launched on the same falling edge acts on that next edge itself. So the modulus must lead its code by one update, and the logic launches each code together with the carry of the following update (``MODULUS_LEAD = 1``). The divider bench measures this timing, and the loop bench runs a word that carries in most judged cycles (DR-13). With the two launched together, the detector error jumps by one oscillator period at every carry.

The product is formed over two clock periods, because one period missed the slow Liberty corner. The update runs two edges ahead of its launch.

Planned modules
---------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function and the rules it keeps
   * - dtc_lms
     - Sign-LMS on G that moves only when the early bit toggles: each cycle G moves by its step times the change of early since the last cycle, with the sign turned over on an accumulator wrap. Both differences are first-order high-passes, so an error held to one sign by the settling tail or a leftover offset does not walk G (DR-5, where a residue high-passed at the loop bandwidth still walked G in the model). A fast gear for 256 cycles, then the step halves every 96 cycles down to the register's μ, and G is held on F = 0. The fast cycles start only after outside has cleared and early has taken both values, and lock rises only after they end (DR-11). Words within 1/32 of an integer learn G first on a helper word (F = 4096 or 61440) for 384 cycles, moving G on every cycle whose launched content lies in the lowest or the highest quarter, from a step of 2 codes that halves after 48, 96 and 192 cycles, and then take the requested word with G scaled by the ratio of the two N (DR-10, DR-23). The constants are those of model/constants.toml. Clipping raises cal_fail.
   * - offset_trim
     - Sign loop on the early/late balance that drives the pump's bleed DAC, sign-magnitude: s4 = 0 sources into vctrl, s4 = 1 sinks, s3..s0 are the magnitude, and codes 0 and 16 both mean no bleed (DR-6). It starts once outside clears with windows of 16 cycles; in tracking the window doubles after each reversal and each window without a step, up to 256, and the trim holds after 4 reversals or a quiet window of 256 until lock is lost, so that it never steps in a spur record (DR-24). After the switch from a helper word it waits for lock.
   * - band_search
     - Binary search over the two band bits with the loop held at vhold, 512 counted cycles a trial, keeping the highest band whose frequency at vhold is at or below the target, and retrying the neighbour when outside persists after closing (DR-3).
   * - freq_counter
     - Gray counter clocked by fdiv, synchronised into the logic clock.
   * - lock_detect
     - Lock after 64 cycles inside the window, loss after 8 consecutive outside. The detector's window is ±100 ps at tt, ±80 ps at ff_cold and ±130 ps at ss_hot, and the model bench measures it at each corner for the model.
   * - sequencer
     - Reset, bias settle, hold, band search, close with LMS and offset trim, lock. With auto_band set, CTRL.apply drops lock and runs hold, band search and close with the new word, so that a retune across bands never settles outside the control range (DR-14).
   * - regs
     - Register block on the reference clock. FREQ_INT and FREQ_FRAC are shadowed and take effect together at one accumulator update when CTRL.apply is written (DR-9).

Logic bench
-----------

The logic bench (``benches/logic.py``, ``make logic``) closes the logic around the model's analog side, ``model.discrete.Analog``, at each corner's measured parameter set. The sets are the model bench's own, kept in ``tests/cases/parameters_CORNER.json`` by ``make logic-parameters``, so the LMS learns against the transistor DTC's simulated curve and the trim works against the loop's own measured offset and threshold. The RTL runs in Icarus under cocotb through ``RtlLogic`` (``rtl/tb/rtl_logic.py``), and the model's ``Logic`` runs beside it on the same detector outputs. With ``make logic LOGIC=model`` the model's ``Logic`` stands in for the RTL, which checks the cases themselves.

Every case checks its own outcome, and a case that misses stays in the list and counts in ``failures``. A case that can't run to its end (for example because an interface it needs is missing) also counts, and the bench then prints no ``code_wraps`` or ``model_mismatches`` and exits non-zero.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Case
     - Corner
     - Expected outcome
   * - ``sweep_NINT_F``
     - tt
     - Every word of ``SWEEP_WORDS`` and both channel ends lock from reset, hold lock over 2048 settling cycles and a record of 4096 (or whole accumulator periods), and the residue's largest line stays at or below −40 dBc.
   * - ``band_overlap``, ``band_above_top``, ``band_below_vhold``
     - ss_hot, ff_cold
     - A target in a band overlap, 2 MHz above a band's top, and 2 MHz below the next band's frequency at vhold (DR-3). The searched band's span holds the target, the loop locks, and vctrl lies inside the control range.
   * - ``gain_preset``
     - ss_hot, ff_cold
     - G starts at its reset value (550) and converges to the corner's G (DR-4).
   * - ``near_integer_29_1``
     - tt
     - F = 1 locks through the helper word, and G and lock hold over 8192 cycles after lock (DR-10).
   * - ``learned_at_lock``
     - ss_hot
     - In the 64 cycles before lock rises, G has closed at least half of its preset's error (DR-11).
   * - ``trim_threshold``, ``trim_mismatch_sample``, ``trim_pump_offset_25ps``
     - every corner, tt
     - The trim holds within one code of balance and lock holds, with each corner's measured threshold, with the offset bench's worst mismatch sample (an offset of 17.55 ps) and with a pump offset of 25 ps (DR-6, DR-12).
   * - ``retune_nint_boundary``
     - tt
     - 2.999 to 3.001 GHz by FREQ_INT, FREQ_FRAC and CTRL.apply, with lock held throughout (DR-9).
   * - ``retune_across_bands``
     - tt
     - 2.905 to 3.015 GHz with auto_band. Lock drops, the band is searched again, the loop relocks on a band that holds the target, and G converges on the new word (DR-14).
   * - ``impossible_calibration``
     - tt
     - A DTC whose range is 0.75 of the shortest oscillator period. cal_fail is raised (``calfail_flagged``) and the code never wraps.
   * - ``loss_and_relock``
     - tt
     - A 2 ns reference phase jump in lock raises loss and drops lock, and the loop relocks.
   * - ``bad_register_words``
     - tt
     - A word above 30.2 and one below 29.0, a band override of 4 and a G past code 1023 are each flagged in STATUS, and the moduli, the band and lock stay those of the running word.

G is read from the launched codes rather than from a register. Over a window on one word, the content is rebuilt from F and the carries (the modulus less Nint), and a straight-line fit of code against content gives G. The corner's G is the code at which the DTC's delay above code 0 reaches one oscillator period, and G must lie within the codes that move that delay by 1 ps, which is the residue that −40 dBc allows.

A code wrap is counted at every cycle whose code has moved against the direction that the previous carry sets by more than 33 codes (the fast gear's step of 32 codes and one of rounding), because the content falls only at a carry, and at every cycle whose code is 1023 while cal_fail is low. Every jump between the two ends of the range that a wrap would make is caught this way. ``model_mismatches`` counts the cycles in which any output (code, modulus, band, hold, pump, bleed) or flag (lock, loss, cal_fail, search_done) of the RTL differs from the model's ``Logic``.

``reset_unknowns`` is read from the whole logic's Icarus reset test (``make -C rtl reset``), which the bench refuses to read unless that test covers ``pll_logic``.
