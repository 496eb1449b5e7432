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

Figures from one ``make crossings`` run, with the regulator simulating the extracted core and the
other blocks from their schematics, without mismatch samples. Limits are the specification's and
the project's rows. Every row but the load step holds at every crossing, and no block stops
working. The load step misses its limit at all four, as it does at the locked corners
(signoff/pending). VCC rejection holds with 0.7 dB of margin at ff_rc_high. The VCC current is a
row at typical only, and it is listed here to show the spread.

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
     - 0.748 uA
     - 0.671 uA
     - 0.745 uA
     - 0.668 uA
   * - Bias start (bias.start_us)
     - 20 us
     - 1.03
     - 0
     - 1.00
     - 1.02
   * - Shoot-through (idle.shoot_ua)
     - 20 uA
     - 0.9
     - 7.6
     - 5.3
     - 4.3
   * - VCC current (idle.iq_ua)
     -
     - 216
     - 393
     - 290
     - 298
   * - Static error (dc.err_abs_mv)
     - 15 mV
     - 4.1
     - 6.2
     - 4.1
     - 6.2
   * - Worst phase margin, both loops
     - 45 deg
     - 48.4 (-10 mA)
     - 51.1 (-10 mA)
     - 48.1 (-10 mA)
     - 49.1 (-10 mA)
   * - Start-up error (startup.err_pct)
     - 2 %
     - 0.24
     - 0.002
     - 0.50
     - 0.79
   * - Peak VDDQ current at start-up
     - 2 mA
     - 1.07
     - 0.63
     - 0.78
     - 0.49
   * - VTT above final at start-up
     - 45 mV
     - 0.4
     - 0
     - 0
     - 0
   * - Replica loop overshoot, source and sink
     - 20 %
     - 0.05, 0.3
     - 0.1, 0.2
     - 0.07, 0.5
     - 0.07, 0.1
   * - VCC rejection at 1 MHz
     - 26 dB
     - 27.8
     - 30.6
     - 31.4
     - 26.7
   * - Load step (step.peak_mv)
     - 45 mV
     - 160.5 (missed)
     - 103.5 (missed)
     - 61.4 (missed)
     - 192.8 (missed)

The schematic-core run of these crossings, before the compensation was retuned for the extracted
wiring, held every row but the step as well (step 41.8 to 97.2 mV, VCC rejection 37.6 dB worst).
