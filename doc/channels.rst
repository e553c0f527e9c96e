Loop on six channels
====================

Each row is the loop bench's own run, the two-run fallback (benches/loop.py with PLL_LOOP unset, which runs benches/fallback.py), made on the schematic at tt on that channel in its own folder, at the commit and on the date in its row, and read from that run's log. The fit takes the band by the band search's rule at the measured vhold. The settling run advances the reference by 100 ps with the behavioural oscillator and divider fitted to this run's own transistor benches and every other block on transistors. It has settled when its last 20 detector errors lie within ±25 ps with a slope under 0.2 ps a cycle, and the worst error, slope and static offset (their mean) are of those 20 cycles. The check runs ten reference cycles on transistors alone from the quiet loop's preset. Count means that every divider interval held the accumulator's count, and sign that the pump's charge and the vctrl step had the right sign for errors of both signs. Locked is yes only when settled, count and sign all hold, and the power is that of the check's cycles. Figures that the bench prints beyond these are listed under other figures. A commit marked with changes had tracked files that differed from it when the run started. Made by doc/channels.py; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - N
     - F
     - Band
     - Settled
     - Worst error (ps)
     - Slope (ps a cycle)
     - Static offset (ps)
     - Count
     - Sign
     - Locked
     - Power (mW)
     - CPU minutes (fit, settling, check)
     - CPU minutes
     - Other figures
     - Commit, date
   * - 29.00153
     - 100
     - 1
     - yes
     - 2.6
     - -0.039
     - 1.7
     - yes
     - yes
     - yes
     - 11.32
     - 3.4, 7.8, 5.7
     - 16.9
     - –
     - 81e114c with changes, 2026-12-23

Not run
-------

No run was made on 29:0, 29:24248, 29:32868, 29:52429, 30:13107.
