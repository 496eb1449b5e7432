KoltermReg datasheet
====================

KoltermReg is an on-die VTT termination regulator on SKY130. It holds VTT at half of VDDQ while it
sources or sinks up to 10 mA into a 1 nF MIM capacitor on the die, from a 3.0 to 3.6 V analog
supply, untrimmed. A shared PMOS input pair drives a source loop and a sink loop through a dead band
set by a 40:38 ratio of matched current groups, so the two NMOS pass devices never conduct together
beyond a small rest current. Each pass device is driven by a follower and each loop carries a
compensation zero that follows its load (adaptive zero compensation). A handover drive lifts the
sink side while the source side lets go of its load, so a full swing from sourcing to sinking stays
within 45 mV of the band.

What is not met
---------------

* **Stretch goals.** Static error under 8 mV (10.3 mV worst with mismatch) and VCC rejection of
  40 dB at 1 MHz (26.7 dB worst) are missed. The VCC rejection row itself (26 dB) holds with only
  0.7 dB of margin at fastn_slowp_hot; one attempt to raise it (filtered bias copies for the
  followers) broke start-up and is recorded in doc/design_notes.rst.
* **Model return edge.** The real-number model (doc/model.rst) agrees with the transistors' peak
  step within 9.7% at every corner, but its return edge is 5 to 17% low, because the transistors'
  sink loop rings for about 30 ns at the handover and the model's does not.

Margins to know about: the source loop keeps 0.9 degrees over its row at slown_fastp_cold and
0.1 mA, and the sink loop 1.1 degrees at slown_fastp_cold and 1 mA, both lower than before the
handover drive, because the drive's gate line, in series with its 1 pF coupling capacitor, loads
the source output.

Ports and supplies
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Port
     - Use
   * - vcc
     - analog supply, 3.0 to 3.6 V; about 280 uA at zero load (typical)
   * - vddq
     - VDDQ sense for the reference divider (about 9 uA through the divider at 1.8 V)
   * - vddqp
     - drain of the source pass device, tied to VDDQ on the die; carries the sourced load current
   * - vtt
     - VTT: the pass devices and the 1 nF output capacitor
   * - vttsns
     - feedback sense, tied to vtt at the load
   * - vss
     - ground

Operating range
---------------

VCC 3.0 to 3.6 V, VDDQ 1.62 to 1.98 V, junction temperature -20 to 110 C, load current from
-10 mA (sunk) to +10 mA (sourced), the 1 nF output capacitor of kreg_cout on VTT. VCC may ramp
with VDDQ present: a hold block keeps both pass devices off until the bias is ready, then releases
VTT along a soft start. Nothing is trimmed.

Figures
-------

Every figure comes from ``signoff run signoff/koltermreg.toml`` as ``.ci/run`` runs it in a fresh
clone (the CI run that the README records). That run simulates the
drawn core's extracted netlist (kreg_core, drawn by ``make layout`` and extracted by
``make extract``) with the other blocks from their schematics, at five corners: typical (tt, 3.3 V,
1.8 V, 27 C), slow_cold (ss, 3.0 V, 1.62 V, -20 C), fast_hot (ff, 3.6 V, 1.98 V, 110 C),
fastn_slowp_hot and slown_fastp_cold (the mixed process corners). Rows marked "30 samples" take 30
fixed-seed mismatch samples at every corner; their typical figure is the worst of the 30 typical
samples. The dead-band row comes from ``signoff run signoff/kreg_core.toml`` on the core alone.
The model rows are the real-number model, fitted at each corner, against the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 9 12 22 9 10

   * - Row
     - Limit
     - Typical
     - Worst (corner)
     - Margin
     - Status
   * - Static error over +-10 mA DC, 30 samples
     - 15 mV
     - 9.5 mV
     - 10.3 mV (fast_hot)
     - 4.7 mV
     - met
   * - Peak step deviation, -10 to +10 mA and back
     - 45 mV
     - 20.9 mV
     - 36.1 mV (fastn_slowp_hot)
     - 8.9 mV
     - met
   * - Source loop phase margin, 0.1, 1, 10 mA
     - 45 deg
     - 61.3 deg
     - 45.9 deg (slown_fastp_cold, 0.1 mA)
     - 0.9 deg
     - met
   * - Sink loop phase margin, 0.1, 1, 10 mA
     - 45 deg
     - 48.0 deg
     - 46.1 deg (slown_fastp_cold, 1 mA)
     - 1.1 deg
     - met
   * - Phase margin at 10 uA each way
     - 45 deg
     - 52.8 deg
     - 50.4 deg (fastn_slowp_hot, sink)
     - 5.4 deg
     - met
   * - Shoot-through at zero load, 30 samples
     - 20 uA
     - 5.0 uA
     - 9.6 uA (fast_hot)
     - 10.4 uA
     - met
   * - VCC rejection at 1 MHz, 5 mA sourced
     - 26 dB
     - 29.5 dB
     - 26.7 dB (fastn_slowp_hot)
     - 0.7 dB
     - met
   * - VCC quiescent current, zero load
     - 300 uA
     - 282.3 uA
     - typical only
     - 17.7 uA
     - met
   * - Start-up error, 20 us after VCC at 90%
     - 2 %
     - 0.62 %
     - 0.62 % (typical)
     - 1.38 %
     - met
   * - Peak VDDQ current during start-up
     - 2 mA
     - 0.46 mA
     - 1.49 mA (fastn_slowp_hot)
     - 0.51 mA
     - met
   * - VTT above its final value during start-up
     - 45 mV
     - 0 mV
     - 1.2 mV (slown_fastp_cold)
     - 43.8 mV
     - met
   * - Function: settled error at 0, +10, -10, 0 mA
     - 15 mV
     - 4.7 mV
     - 7.1 mV (fastn_slowp_hot)
     - 7.9 mV
     - met
   * - Bias start-up, 10 us VCC ramp
     - 20 us
     - 1.0 us
     - 1.03 us (slow_cold)
     - 19 us
     - met
   * - Bias start-up on a 1 ms ramp / after a dip to 1.5 V
     - 20 us
     - 0 / 0.31 us
     - 0 / 0.77 us (slown_fastp_cold)
     - 19 us
     - met
   * - Rest replica loops, overshoot after a step
     - 20 %
     - 0.29 %
     - 1.46 % (fast_hot, source)
     - 18.5 %
     - met
   * - Handover drive's current at DC loads, 30 samples, in units of the step
     - 0.1
     - 0.053
     - 0.062 (slown_fastp_cold)
     - 0.038
     - met
   * - Phase margin with the drive's diode held on, 0.1 and 1 mA each way
     - 45 deg
     - 90.8 deg
     - 77.9 deg (slow_cold, 1 mA sunk)
     - 32.9 deg
     - met
   * - Dead-band step, sigma over mean, 30 samples, core alone
     - 0.063
     - 0.040
     - 0.047 (slown_fastp_cold)
     - 0.016
     - met
   * - Adaptive zero: triode resistance at 0.1 mA over 10 mA, source / sink
     - 4
     - 18.4 / 15.9
     - 10.6 / 10.1 (fastn_slowp_hot)
     - 6.1
     - met
   * - Model against transistors, peak step, typical (model)
     - 15 %
     - 2.9 %
     - typical only
     - 12.1 %
     - met
   * - Model against transistors, peak step, the other four corners (model)
     - 15 %
     - (row above)
     - 9.7 % (fastn_slowp_hot)
     - 5.3 %
     - met

The model runs the step bench's 92 us in Verilator 114 to 178 times faster than ngspice runs the
transistors (0.105 to 0.164 s against 18.5 to 20.6 s in one run of the model bench at all five
corners, ``signoff sim signoff/koltermreg.toml model --corner ... --samples 0 -j 2``), and 1 ms of
load traffic 118 to 144 times faster (``make traffic``, ten seeds at typical). In the CI run, with
every bench running beside it, the step bench's ratio was 170 at typical and 99 at fast_hot. In
Icarus Verilog the model runs about twice as fast as the transistors. These are wall times and are
not gated.

Curves
------

``make datasheet`` runs ``doc/plot_datasheet.py``, which simulates the step, loop, dc, psrr and
startup benches at typical and at fastn_slowp_hot with the extracted core, without mismatch, and
draws these plots from those runs.

Load step at typical and at fastn_slowp_hot, the step's worst corner. The source edge is held by
the source follower. On the return edge the handover drive lifts the sink output while the source
output falls, so VTT peaks about 20 mV beyond the band at typical. After the edge VTT comes back to
the source side's level and reaches the sink side's settled level over about 10 us (20 us at
fastn_slowp_hot), because the drive's current decays slowly after a large fall of the source
output (about 24 x 1 pF x nVt / t). VTT stays inside the band meanwhile.

.. image:: datasheet/step.png

Loop gain of both loops at typical, opened at the sense input, at 0.1, 1 and 10 mA each way.

.. image:: datasheet/loop.png

DC regulation at typical over the load range. The step near zero load is the dead band: VTT sits a
few mV below VDDQ/2 while sourcing and above it while sinking.

.. image:: datasheet/dc.png

VCC rejection over frequency at 5 mA sourced, typical. The specification sets it at 1 MHz (26 dB);
between 1.4 and 32 MHz, around the loops' crossover, it is under 26 dB, with 19 dB at 4.5 MHz (typical).

.. image:: datasheet/psrr.png

Start-up with VDDQ present and a 10 us VCC ramp, typical. The hold block releases VTT once the
bias lines are up, about 1.5 us after the ramp ends.

.. image:: datasheet/startup.png

Layout of kreg_core (``make layout-plot``), about 0.90 by 1.16 mm. The long-channel unit groups of
the amplifier fill the upper and lower blocks; the signal path sits in the rows between them.

.. image:: kreg_core_layout.png
