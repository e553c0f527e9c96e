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
   * - 29.00000
     - 0
     - 1
     - yes
     - 1.8
     - -0.046
     - 1.1
     - yes
     - yes
     - yes
     - 11.32
     - 2.4, 7.9, 6.6
     - 17.6
     - fit_swing_vppd = 1.41864, fit_vctrl_load_pf = 1.52573, step_error_pct = 2.11309, model_cpu_minutes = 0.747425, check_zero_charge_ps = 14.6384
     - bcf0d48, 2026-12-23
   * - 29.00153
     - 100
     - 1
     - yes
     - 2.6
     - -0.048
     - 1.5
     - yes
     - yes
     - yes
     - 11.32
     - 2.4, 8.0, 6.5
     - 17.6
     - fit_swing_vppd = 1.41873, fit_vctrl_load_pf = 1.52543, step_error_pct = 1.99573, model_cpu_minutes = 0.698185, check_zero_charge_ps = 14.6576
     - bcf0d48, 2026-12-23
   * - 29.37000
     - 24248
     - 2
     - yes
     - 2.4
     - -0.051
     - 1.1
     - yes
     - yes
     - yes
     - 11.28
     - 2.7, 8.1, 6.2
     - 17.8
     - fit_swing_vppd = 1.464, fit_vctrl_load_pf = 1.67525, step_error_pct = 2.31964, model_cpu_minutes = 0.712304, check_zero_charge_ps = 13.6646
     - 7ca7830, 2026-12-23
   * - 29.50153
     - 32868
     - 2
     - yes
     - 2.1
     - -0.022
     - 1.2
     - yes
     - yes
     - yes
     - 11.28
     - 2.6, 8.2, 5.3
     - 16.8
     - fit_swing_vppd = 1.46824, fit_vctrl_load_pf = 1.62629, step_error_pct = 2.43165, model_cpu_minutes = 0.705204, check_zero_charge_ps = 13.7314
     - 7ca7830, 2026-12-23
   * - 29.80000
     - 52429
     - 2
     - yes
     - 2.5
     - -0.040
     - 1.1
     - yes
     - yes
     - yes
     - 11.27
     - 2.5, 7.7, 5.7
     - 16.6
     - fit_swing_vppd = 1.48212, fit_vctrl_load_pf = 1.52792, step_error_pct = 2.19323, model_cpu_minutes = 0.677593, check_zero_charge_ps = 14.572
     - 7ca7830, 2026-12-23
   * - 30.20000
     - 13107
     - 2
     - yes
     - -1.6
     - -0.031
     - -0.3
     - yes
     - yes
     - yes
     - 11.24
     - 2.4, 7.8, 5.6
     - 16.4
     - fit_swing_vppd = 1.50127, fit_vctrl_load_pf = 1.44194, step_error_pct = 3.42739, model_cpu_minutes = 0.61101, check_zero_charge_ps = 14.4417
     - 7ca7830, 2026-12-23
