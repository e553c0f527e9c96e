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
