Loop on six channels
====================

The loop bench's direct run (benches/loop.py with PLL_LOOP=direct) was made on the schematic at tt on each channel below, each in its own folder, at the commit and on the date in its row. Each row comes from that run's own log. The band is the band search's and vctrl the preset's. The drift is the quiet loop's at a fixed vctrl over the 200 ns before the phase step, and the zero-charge point is the detector error at which the pump's net charge a cycle is zero at the preset vctrl. Locked is judged on the last 20 of about 120 reference cycles. Made by doc/channels.py; do not edit by hand.

.. list-table::
   :header-rows: 1

   * - N
     - F
     - Band
     - Preset vctrl (V)
     - Drift (kHz/µs)
     - Locked
     - Worst error (ps)
     - Static offset (ps)
     - Zero-charge point (ps)
     - CPU minutes
     - Commit, date
   * - 29.37000
     - 24248
     - 2
     - 0.4872
     - 6.0
     - yes
     - 19.9
     - 19.3
     - 5.33
     - 53.0
     - 556d3c2, 2026-12-23
   * - 30.20000
     - 13107
     - 2
     - 1.0684
     - -0.0
     - yes
     - 19.1
     - 18.9
     - 3.64
     - 65.6
     - 556d3c2, 2026-12-23

Not run
-------

No run was made on 29:0, 29:100, 29:32868, 29:52429.
