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

Fast NMOS at -20 C is the sink loop's worst crossing. It is not among these four, because CI runs
it: the row pm_sink_fast_cold takes fast_hot's and fastn_slowp_hot's process and passives to
-20 C and VCC 3.6 V at both ends of VDDQ. signoff sim also runs that row's points at each crossing
when it runs the loop bench, and the table gives them in a row of their own. At ff_rc_high, which
has ff devices with high passives, they give the sink loop's lowest figure, 46.2 degrees at 10 mA.

Results
-------

Figures from one ``make crossings`` run at commit 3cad2ce, with the regulator simulating the
extracted core and the other blocks from their schematics, without mismatch samples.
Limits are the specification's and the project's rows. Every row holds at every crossing, and no
block stops working. VCC rejection holds with 0.7 dB of margin at ff_rc_high. The VCC current is a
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
     - 0.740 uA
     - 0.661 uA
     - 0.737 uA
     - 0.657 uA
   * - Bias start (bias.start_us)
     - 20 us
     - 1.03
     - 0
     - 1.00
     - 1.02
   * - Shoot-through (idle.shoot_ua)
     - 20 uA
     - 1.8
     - 7.7
     - 5.2
     - 4.5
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
     - 49.0 (-10 uA)
     - 53.9 (-10 mA)
     - 50.0 (-1 mA)
     - 53.2 (-10 mA)
   * - Sink loop at the row pm_sink_fast_cold's points (-20 C, VCC 3.6 V)
     - 45 deg
     - 51.4
     - 48.9
     - 51.1
     - 46.2
   * - Start-up error (startup.err_pct)
     - 2 %
     - 0.23
     - 0.003
     - 0.50
     - 0.80
   * - Peak VDDQ current at start-up
     - 2 mA
     - 1.07
     - 0.54
     - 0.78
     - 0.44
   * - VTT above final at start-up
     - 45 mV
     - 0.18
     - 0
     - 0
     - 0.01
   * - Replica loop overshoot, source and sink
     - 20 %
     - 0.06, 0.3
     - 0.2, 0.2
     - 0.09, 0.5
     - 0.1, 0.1
   * - VCC rejection at 1 MHz
     - 26 dB
     - 27.8
     - 30.2
     - 31.0
     - 26.7
   * - Load step (step.peak_mv)
     - 45 mV
     - 23.3
     - 23.3
     - 15.7
     - 35.0

Before the handover drive, the same crossings on the extracted core held every row but the step
(61.4 to 192.8 mV).
