Crossings
=========

The five locked corners hold each stress at its own corner. Before the corners count as closed,
every block's short benches were run once more where the specification's ranges cross. You can run
them with ``make crossings``, which writes ``build/crossings/results.txt``. The corners are defined
in ``crossings/koltermreg.toml`` and ``crossings/kreg_core.toml``, which include the signed-off
configurations and add four corners. CI does not run them.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 10 8 10 32

   * - Crossing
     - Process
     - VCC
     - VDDQ
     - Temp
     - R, C
     - Stresses
   * - ss_cold_vddq_high
     - ss
     - 3.0 V
     - 1.98 V
     - -20 C
     - high
     - source gate headroom at the slow corner
   * - ff_hot_vcc_low
     - ff
     - 3.0 V
     - 1.62 V
     - 110 C
     - low
     - leakage and rest level at the lowest supply
   * - ss_rc_low
     - ss
     - 3.0 V
     - 1.62 V
     - -20 C
     - low
     - slow transistors against fast passives
   * - ff_rc_high
     - ff
     - 3.6 V
     - 1.98 V
     - 110 C
     - high
     - fast transistors against slow passives

Results
-------

Figures from one ``make crossings`` run on the schematic, without mismatch samples. Limits are the
specification's and the project's rows. Every row but the load step holds at every crossing. The
load step misses its limit at three of the four, as it does at the locked corners
(signoff/pending), and no block stops working.

.. list-table::
   :header-rows: 1
   :widths: 28 12 18 18 18 18

   * - Figure
     - Limit
     - ss_cold_vddq_high
     - ff_hot_vcc_low
     - ss_rc_low
     - ff_rc_high
   * - Dead-band step (ratio.step_ua)
     -
     - 0.736 uA
     - 1.211 uA
     - 0.733 uA
     - 1.224 uA
   * - Bias start (bias.start_us)
     - 20 us
     - 1.03
     - 0
     - 1.00
     - 1.02
   * - Shoot-through (idle.shoot_ua)
     - 20 uA
     - 4.1
     - 6.2
     - 3.4
     - 5.6
   * - VCC current (idle.iq_ua)
     -
     - 194
     - 394
     - 290
     - 300
   * - Static error (dc.err_abs_mv)
     - 15 mV
     - 4.0
     - 9.2
     - 4.1
     - 10.2
   * - Worst phase margin, both loops
     - 45 deg
     - 48.4 (-10 mA)
     - 51.0 (-10 mA)
     - 49.9 (-10 mA)
     - 46.8 (-10 mA)
   * - Start-up error (startup.err_pct)
     - 2 %
     - 0.81
     - 0.0008
     - 0.33
     - 0.23
   * - Peak VDDQ current at start-up
     - 2 mA
     - 1.31
     - 0.61
     - 0.92
     - 0.53
   * - VTT above final at start-up
     - 45 mV
     - 3.4
     - 0
     - 8.1
     - 0
   * - Replica loop overshoot, source and sink
     - 20 %
     - 0, 0.4
     - 4.1, 0
     - 0, 0.7
     - 2.4, 0
   * - VCC rejection at 1 MHz
     - 26 dB
     - 37.8
     - 43.1
     - 41.7
     - 37.6
   * - Load step (step.peak_mv)
     - 45 mV
     - 59.8 (missed)
     - 63.4 (missed)
     - 41.8
     - 97.2 (missed)

The VCC current is a row at typical only, and it is listed here to show the spread.
