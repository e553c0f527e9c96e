Logic
=====

The logic runs at the reference rate, clocked by the inverted buffered reference, so every output that reaches an analog block moves on the falling reference edge, 5 ns away from the rising edges that the DTC and the divider act on. Reset asserts asynchronously and releases synchronously through ``rtl/reset_sync.sv``. The top module is ``pll_logic`` (``rtl/pll_logic.sv``), and all of its constants come from ``model/constants.toml`` through the generated ``rtl/constants.svh``.

The model's ``Logic`` class (``model/discrete.py``) is the same algorithm, register for register. Given the same detector outputs and register writes, the two give the same code, modulus, band, hold, bleed and flags on every reference cycle, and the lockstep bench checks this (see Verification below). That is why the model's spur and lock-time rows speak for the RTL.

Each rule below names the review case that it answers (``doc/design_review.rst``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 60

   * - Port
     - Direction
     - Bits
     - Meaning
   * - clock
     - in
     - 1
     - Inverted buffered reference
   * - reset
     - in
     - 1
     - Asynchronous, active high, released inside through ``reset_sync``
   * - reg_write, reg_address, reg_write_data
     - in
     - 1, 3, 16
     - Register write, taken on the clock edge where reg_write is high
   * - reg_read_data
     - out
     - 16
     - The register at reg_address, combinational
   * - early, outside
     - in
     - 1, 1
     - The detector's sampler outputs for the last reference edge
   * - fdiv
     - in
     - 1
     - Divided clock, asynchronous to clock, counted for the band search
   * - p
     - out
     - 2
     - Modulus, N = 28 + 2·p[1] + p[0]
   * - code
     - out
     - 10
     - DTC code
   * - band
     - out
     - 2
     - Oscillator band
   * - hold
     - out
     - 1
     - 1 holds vctrl at vhold with the pump open, 0 closes the loop
   * - icp
     - out
     - 3
     - Pump current trim, from FREQ_INT
   * - bleed
     - out
     - 5
     - Bleed DAC, sign-magnitude: s4 = 0 sources into vctrl, s4 = 1 sinks, s3..s0 magnitude, and 0 and 16 both mean no bleed (DR-6)
   * - lock, loss, cal_fail, search_done
     - out
     - 1 each
     - The STATUS flags of the same names

Registers
---------

Eight 16-bit registers sit on the logic clock. A write takes effect on the edge where reg_write is high, and fields not listed read as 0. The packing is in ``model/registers.py``, which the model and the cocotb harness both import (for example ``registers.ctrl(enable=1, auto_band=1, apply=1)`` or ``registers.freq_int(nint=29, icp=4)``).

.. list-table::
   :header-rows: 1
   :widths: 6 14 12 14 54

   * - Address
     - Register
     - Bits
     - Reset
     - Fields
   * - 0
     - CTRL
     - 5..0
     - 0b001110
     - enable (0), auto_band (1), lms_enable (2), trim_enable (3), relock (4), apply (5). relock and apply are pulses and read as 0.
   * - 1
     - FREQ_INT
     - 10..0
     - Nint 29, icp 4
     - Nint (5..0) into the shadow, icp (10..8) straight to the pump
   * - 2
     - FREQ_FRAC
     - 15..0
     - 0
     - F into the shadow
   * - 3
     - BAND
     - 8, 2..0
     - 0
     - band override (2..0), force (8). An override above 3 is taken as 3 and raises band_clamped.
   * - 4
     - DTC_GAIN
     - 10..0
     - 550
     - Write: G preset in codes. Read: the learned G, rounded to codes.
   * - 5
     - LMS
     - 15..8, 3..0
     - 64, 4
     - step_log2 (3..0), the slow step in 1/256 code; lock_count (15..8), the cycles inside before lock
   * - 6
     - TRIM
     - 4..0
     - 0
     - Write: bleed preset. Read: the bleed now. Sign-magnitude as the bleed port.
   * - 7
     - STATUS
     - 11..0
     - 0
     - lock (0), loss (1), cal_fail (2), search_done (3), band (5..4), word_clamped (6), band_clamped (7), state (11..8). Writing 1 to loss, cal_fail, word_clamped or band_clamped clears it, and the other bits are read-only.

FREQ_INT and FREQ_FRAC are shadows. CTRL.apply copies both to the applied word on one edge, so a retune across the Nint boundary never passes through a wrong N (DR-9). In tracking without auto_band the accumulator then glides to the applied word (see Glide below), and everywhere else it takes the word at once. The applied word is held to the channel range, 29.0 to 30.2: a Nint below 29 applies 29.0, and anything above 30 + 13107/65536 applies exactly that, and either raises word_clamped. A clamped word, band or code never reaches the analog side, and nothing else of the running state changes.

The code is clipped at 1023, which raises cal_fail (a G past 1023 clips near content 0). The cal_fail output is the sticky flag or'ed with the clip of the code being launched, so a clip shows on the same cycle as its code.

To start the loop, software writes FREQ_INT, FREQ_FRAC and any presets, then CTRL with apply and enable low, waits three cycles for the accumulator pipeline to take the new word and G, and then writes CTRL with enable high. The cocotb harness's ``configure`` does exactly this.

Sequencer
---------

The sequencer walks the states below. Its state number reads in STATUS.

.. list-table::
   :header-rows: 1
   :widths: 6 10 18 66

   * - Code
     - State
     - Loop
     - What happens, and when it ends
   * - 0
     - idle
     - held
     - After reset or with enable low. The accumulator is held at content 0, so the code is G. Writing enable high starts bias.
   * - 1
     - bias
     - held
     - 100 cycles for the bias to settle
   * - 2
     - hold
     - held
     - 400 cycles with vctrl pulled to vhold. Then the band search, or close when the band is forced or already searched.
   * - 3
     - settle
     - held
     - 30 cycles after a band change, then the count starts
   * - 4
     - count
     - held
     - 512 counted cycles of a band trial (see Band search)
   * - 5
     - close
     - closed
     - The loop settles. Once outside has stayed low for 8 cycles and early has taken both values since outside last rose, fast starts (on an integer word the crossing is not needed). If outside persists for 2048 cycles, the neighbouring band is tried from hold, at most twice (DR-3).
   * - 6
     - fast
     - closed
     - 256 cycles of the LMS at 32 codes a toggle, then helper on near-integer words, else track (DR-11)
   * - 7
     - helper
     - closed
     - 384 cycles of learning G on the helper word, then the switch to the requested word (DR-10)
   * - 8
     - track
     - closed
     - The LMS at its geared step, lock detection, and the trim until it holds

Lock rises after lock_count consecutive cycles inside the window in track, and falls after 8 consecutive cycles outside, which sets the sticky loss flag and restarts the trim. Lock can only rise in track, so it comes after the fast cycles (DR-11). The detector's window is ±100 ps at tt, ±80 ps at ff_cold and ±130 ps at ss_hot, and the model bench measures it at each corner for the model.

CTRL writes act on the next edge, in this order of priority:

- enable low stops the logic in idle and drops lock. Writing enable high from idle starts again from bias, with lock, the LMS gear, the trim and the search cleared. G, the bleed and the band are kept.
- relock, or apply with auto_band set, drops lock and runs hold, band search and close with the new word, so that a retune across bands never settles outside the control range (DR-14). Loss is not raised.
- apply without auto_band switches the word on the running loop. In track the accumulator glides to it and lock is kept. During close, fast or helper the acquisition starts again from close on the new word at once, so that G is learned on it.

Band search
-----------

The search is binary over the two band bits with the loop held at vhold. It sets band 2, counts divider edges over 512 cycles, and clears the bit if the count is above 512, since the oscillator then runs above N times the reference at vhold. It then sets bit 0 and counts again. This keeps the highest band whose frequency at vhold is at or below the target, and vhold sits about 0.1 V inside the low-frequency end of the control range, so the target always lies within the band's span (DR-3). A count resolves 5.7 MHz.

``freq_counter`` counts fdiv edges in binary, registers the Gray code on fdiv, and takes it into the logic clock through two flops. The count the sequencer reads is therefore that of two edges before. The fdiv side has a reset synchroniser of its own on fdiv.

Accumulator
-----------

The accumulator adds the 16-bit word F each reference cycle. Its carry sets the modulus Nint + c, and its content a gives the DTC code round(G·(1 − a/65536)), clipped to 0..1023.

The divider applies a modulus launched on a falling reference edge to the interval that starts at the next divider edge, while the DTC code launched on the same falling edge acts on that next edge itself. So the modulus must lead its code by one update, and ``pll_logic`` launches each code together with the carry of the following update (``MODULUS_LEAD = 1``). The divider bench measures this timing, and the loop bench runs a word that carries in most judged cycles (DR-13).

The product is formed over two clock periods, because one period missed the slow Liberty corner, so the update runs two edges ahead of its launch. A change of F, Nint or G written on one edge therefore reaches the launched code two edges later, and the model's accumulator is the same pipeline.

For example, with F = 24248, Nint = 29 and G = 900 from content 20000, the codes are 625, 292, 859 and 526 with N = 29, 30, 29 and 29. If DTC_GAIN is written to 450 on the first edge, the third code is still 859 and the fourth is 263.

Glide
~~~~~

A new word is a frequency step for the loop, and the loop answers a step with a phase error that the filter's integrating capacitor must work off. On the model bench's parameter sets of commit be00baf a retune from 2.999 to 3.001 GHz (0.067%) taken in one edge drives the error to −125.4 ps at tt against the ±105 ps lock window, and lock falls (model's Logic, table below). The error peaks about 50 cycles after the apply and takes several hundred cycles to decay, because at tt C1 (150 pF) needs about 2.2 pC to move vctrl by the 15 mV that 2 MHz takes, and the 79 µA pump delivers that at 100 ps of error only over about 280 cycles. The LMS, the trim and the pipeline play no part in it: with G, the gear and the bleed frozen from before the apply the peak is the same.

So an apply without auto_band in track does not hand the accumulator the new word at once. The block ``word_glide`` moves the running word, Nint and F taken as one 17-bit number, to the applied word in 16 equal steps, 32 cycles apart (``glide.steps_log2`` and ``glide.dwell_cycles``). The step is the difference divided by 16 and rounded towards zero, the first step is taken on the edge of the CTRL write, and the sixteenth lands exactly on the applied word, so the glide takes 480 cycles and every running word lies between the old word and the new one. Any other apply, a relock, or leaving track ends the glide and hands the accumulator the applied word at once. An apply in the middle of a glide starts a new one from the running word.

For example, from 29 + 64881 (2.999 GHz) to 30 + 655 (3.001 GHz) the difference is 1310, so the running word is 29 + 64962 for the first 32 cycles, then 29 + 65043, and so on. The ninth step, 256 cycles after the write, crosses to 30 + 74, and the last one is 95 from 30 + 560 to 30 + 655.

.. list-table:: Peak error after a retune without auto_band, model's Logic on the sets of be00baf
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Window
     - Up, one edge
     - Up, glide
     - Down, one edge
     - Down, glide
   * - tt
     - ±105.0 ps
     - −125.4 ps, lock lost
     - −60.0 ps
     - +115.7 ps, lock lost
     - +48.4 ps
   * - ss_hot
     - ±135.0 ps
     - −142.2 ps
     - −74.2 ps
     - +130.4 ps
     - +62.1 ps
   * - ff_cold
     - ±75.0 ps
     - −113.8 ps, lock lost
     - −47.5 ps
     - +111.1 ps, lock lost
     - +42.8 ps

Up is 2.999 to 3.001 GHz and down the reverse. At ss_hot the one-edge retune stays outside for fewer than the 8 cycles that drop lock. Glides of 8 steps 8 cycles apart and of 16 steps 16 cycles apart still peaked at −112.4 and −79.0 ps at tt, so the glide must last a few hundred cycles. The error of a glide grows with the size of the retune, since the step count is fixed, so a retune of more than a few MHz is best made with auto_band.

Calibration
-----------

Two sign loops trim the analog side while the loop is closed. Both start in close, so they can carry the settling error across the early threshold.

The LMS (``dtc_lms``) trains G, held with 8 fraction bits. While the content rises by F every cycle, a G too small turns early on as the content rises and off at the wrap. So G moves by its step each time early toggles, with the sign turned over when the launched content wraps. Only toggles count, so an error held to one sign by the settling tail or a leftover offset leaves G alone (DR-5). G is held on F = 0. The fast cycles move 32 codes a toggle, and after them the step halves every 96 cycles down to the register's step (1/16 code by default). In tracking the gear stops at 1/2 code while the offset trim is still running, and goes on once the trim holds or when it is off. The trim walks the bleed back from the settling tail after lock, and while it does early hardly toggles, so a step already at 1/16 code would be left to close the last few codes on its own.

Words within 1/32 of an integer (F below 2048 or above 63488) wrap too rarely for this, so close runs on a helper word first (F = 4096 or 61440, which wraps every 16 cycles). On the helper every cycle whose launched content lies in the lowest or the highest quarter moves G, from 2 codes a cycle, halving after 48, 96 and 192 cycles. After 384 cycles the word switches and G is scaled by the ratio of the two N (DR-10, DR-23). A divide does not fit one cycle, so a sequential divider forms (N_helper − N_word)/N_word to 24 fractional bits during the first 37 cycles of the helper stage, G is sampled 32 cycles before the switch and multiplied by it in 19 shift-and-add cycles, and at the switch the product is added to G. The moves since the sample are carried over unscaled, which is off by under 0.1 code. After the switch the trim waits for lock, so that it does not chase the switch's own transient.

The offset trim (``offset_trim``) counts early bits over windows of 16 cycles and steps the bleed by one code towards balance when early and late differ by more than 2 in a first window (the margin scales with the window). In track the window doubles after each reversal and each window without a step, up to 256. The trim holds after 4 reversals, on the better balanced of the two codes it was toggling between, or after a longest window without a step, until lock is lost, so it never steps in a spur record (DR-24). The balance of two windows of different lengths is compared as an integer scaled to the longest window.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Bench
     - What it checks
   * - ``make -C rtl lockstep``
     - ``pll_logic`` in Icarus under cocotb (``rtl/tb/lockstep.py``) against the model's Logic on the same detector outputs and writes: three random streams with writes to every register, and closed loops around ``model.discrete.Analog`` on the nominal sets at tt, ss_hot and ff_cold, with a retune across bands, a retune without auto_band, glides across the Nint boundary both ways with an apply in mid-glide, a loss of lock, a relock, presets, and apply without auto_band during fast and during helper. One more run holds outside high through the search and both retries. Every cycle compares code, modulus, band, hold, pump, bleed, icp, the four flags and G in full, and every 101 cycles all eight registers are read on both. It prints ``model_mismatches``, which must be 0.
   * - ``make -C rtl reset``
     - ``pll_logic`` from power-up with every input driven and random register traffic: no output or read data may be x or z from the moment reset is asserted. It prints ``reset_unknowns``.
   * - ``make -C rtl logic-smoke``
     - ``pll_logic_cosim`` (the whole logic started in lock, as the loop bench runs it) in ngspice's d_cosim for 130 cycles, checked on every cycle against the model's Logic started in the same state on the sampled early and outside, through a loss of lock, trim steps and a new lock. It prints ``failures``, which must be 0.
   * - ``make -C rtl lint``, ``make -C rtl synth``
     - iverilog -Wall prints nothing on the product modules, and Yosys synthesises them through read_slang.

``rtl/tb/rtl_logic.py`` holds ``RtlLogic``, which puts the RTL behind the model's interface: ``drive()``, ``flags()``, ``await clock(detector)`` in place of ``update``, and ``await write(name, value)``, ``await read(name)``, ``await reset()`` and ``await configure(...)``. Its harness (``rtl/tb/pll_logic_harness.sv``) takes one stimulus word a cycle and emits that cycle's divider edges on fdiv itself. A negative edge count from the model's re-pairing during a slip is carried into the next cycles.

Logic bench
-----------

The logic bench (``benches/logic.py``, ``make logic``) closes the logic around the model's analog side, ``model.discrete.Analog``, at each corner's measured parameter set. The sets are the model bench's own, kept in ``tests/cases/parameters_CORNER.json`` by ``make logic-parameters``, so the LMS learns against the transistor DTC's simulated curve and the trim works against the loop's own measured offset and threshold. The RTL runs in Icarus under cocotb as ``pll_logic_harness``, driven through ``RtlLogic``, and the model's ``Logic`` runs beside it on the same detector outputs and register writes. With ``make logic LOGIC=model`` the model's ``Logic`` stands in for the RTL, which checks the cases themselves.

Every case checks its own outcome, and a case that misses stays in the list and counts in ``failures``. A case also fails on any cycle where the RTL and the model's ``Logic`` differ. A case stopped by an error (a slip past the model's limit, for example) counts too, and the bench then prints no ``code_wraps`` or ``model_mismatches`` and exits non-zero.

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
     - 2.999 to 3.001 GHz by FREQ_INT, FREQ_FRAC and CTRL.apply without auto_band, with lock held throughout, and the mean modulus on the new word over the 2048 cycles after the glide has landed (DR-9).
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
     - In lock at 3.015 GHz, in this order: DTC_GAIN 1100 clips the code and raises cal_fail, and the loop locks again once the learned G is written back. A band override of 4 launches band 3 and raises band_clamped, and a relock after the override is released returns to the searched band. A word above 30.2 and one below 29.0, each applied with auto_band, raise word_clamped, launch only the moduli of 30.2 and 29.0, and relock with the mean modulus on the clamped word. Each flag must clear when 1 is written to it.

G is read from the launched codes rather than from a register. Over a window on one word, the content is rebuilt from F and the carries (the modulus less Nint), and a straight-line fit of code against content gives G. The corner's G is the code at which the DTC's delay above code 0 reaches one oscillator period, and G must lie within the codes that move that delay by 1 ps, which is the residue that −40 dBc allows. An applied Nint is taken to reach the launched modulus three cycles after the CTRL write, as the pipeline launches it. After an apply that glides, the bench works out the glide's steps from ``model/constants.toml`` and moves its Nint at the step that crosses the boundary instead.

A code wrap is counted at every cycle whose code has moved against the direction that the previous carry sets by more than 33 codes (the fast gear's step of 32 codes and one of rounding), because the content falls only at a carry, and at every cycle whose code is 1023 while cal_fail is low. Every jump between the two ends of the range that a wrap would make is caught this way. Note that a G of 1023 or more can launch exactly 1023 without a clip, so ``bad_register_words`` clears cal_fail only after G has been written back.

``model_mismatches`` counts the cycles in which any output (code, modulus, band, hold, pump, bleed, icp) or flag of the RTL differs from the model's ``Logic``. The flags are lock, loss, cal_fail and search_done from the ports, and word_clamped and band_clamped from a STATUS read on both sides every cycle. Every register read a case makes is compared as well.

``reset_unknowns`` is read from the whole logic's Icarus reset test (``make -C rtl reset``), which the bench refuses to read unless that test covers ``pll_logic``.

Results
~~~~~~~

The run below is ``signoff sim signoff/pll.toml logic`` on the code of commit 6d8d67e, with the RTL as the logic under test, on the model bench's parameter sets of commit be00baf. The 40 cases took 327,045 cycles, every one of them compared with the model's ``Logic``, and the bench took 0.57 CPU minutes with the reset test.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Value
   * - failures
     - 0
   * - model_mismatches
     - 0
   * - code_wraps
     - 0
   * - calfail_flagged
     - 1
   * - reset_unknowns
     - 0

``retune_nint_boundary`` holds lock through the glide and reads a mean modulus of 30.0098 against 30.0100. Two cases pass by under a code, and the RTL and the model agree on them cycle for cycle. ``gain_preset_ss_hot`` ends with G at 362.4 codes against 361.7 ± 1.1, and ``near_integer_29_1`` at 554.0 against 554.1 ± 1.6. The second is the error that G keeps from the 384 helper cycles, since F = 1 gives G almost no toggles afterwards (the floor of DR-24), and on the model's ``Logic`` it misses on 23 of 40 seeds of the reference jitter, so it stays open in ``signoff/pending``.

The planted fault ``tests/faults/logic_code_unclipped.patch`` drops the code's saturation in the accumulator's launch stage, so a product past 1023 wraps to its low ten bits. With it applied to a copy of the tree the bench read code_wraps 1427, model_mismatches 1740 and failures 4 (``impossible_calibration`` and ``bad_register_words`` added), so ``dtc_never_wraps`` catches it.
