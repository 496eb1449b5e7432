KoltermReg datasheet
====================

KoltermReg is an on-die VTT termination regulator on SKY130. It holds VTT at half of VDDQ while it
sources or sinks up to 10 mA into a 1 nF MIM capacitor on the die, from a 3.0 to 3.6 V analog
supply, untrimmed. A shared PMOS input pair drives a source loop and a sink loop through a dead band
set by a 40:38 ratio of matched current groups, so the two NMOS pass devices never conduct together
beyond a small rest current. Each pass device is driven by a follower and each loop carries a
compensation zero that follows its load (adaptive zero compensation). A handover drive lifts the
sink side while the source side lets go of its load, so a full swing from sinking to sourcing and
back stays within 45 mV of the band with the sourced load held 3 to 30 us, on nominal devices at
five corners and on 30 mismatch samples at fastn_slowp_hot. Steps from zero load go further.

What is not met
---------------

* **Stretch goals.** Static error under 8 mV (10.1 mV worst with mismatch) and VCC rejection of
  40 dB at 1 MHz (26.5 dB worst) are missed. The VCC rejection row itself (26 dB) holds with only
  0.5 dB of margin at fastn_slowp_hot; one attempt to raise it (filtered bias copies for the
  followers) broke start-up and is recorded in doc/design_notes.rst.
* **Model edges.** The real-number model (doc/model.rst) agrees with the transistors' peak step
  within 7.7% at every corner. Its rise edge runs 0.9 to 1.7 mV deep, because at -10 mA its source
  side rests a few mV below the transistors', and its return edge is 8 to 18% low, because the
  transistors' sink loop rings for about 30 ns at the handover and the model's does not.

Margins to know about: the sink loop keeps 2.1 degrees over its row at slown_fastp_cold and 1 mA
and 2.3 degrees with sf devices at -20 C and 10 mA. The source loop keeps 3.5 degrees at
slown_fastp_cold and 0.1 mA. The drive's gate line, in series
with its 1 pF coupling capacitor, loads the source output, and its clamp's standing current damps
it.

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
VTT along a soft start. A VCC restart while VTT is still charged, or VDDQ arriving after VCC, draws
well over 2 mA from VDDQ for a few microseconds before VTT settles: 27.7 mA for about 9 us at
slow_cold with VCC off for 10 us, 5.8 mA for about 4 us at fastn_slowp_hot with VDDQ ramped in
10 us (copies of the startup deck, extracted core). Nothing is trimmed.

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
The model rows are the real-number model, fitted at each corner, against the extracted core. The
few figures that no row takes (start-up on a restart, steps with mismatch or from zero load, the
settled shoot-through) come from copies of the benches' decks that ngspice ran on the same
extracted core at commit 6988180, and say so.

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
     - 7.6 mV
     - 10.1 mV (fastn_slowp_hot)
     - 4.9 mV
     - met
   * - Peak step deviation, -10 to +10 mA and back, 30 us at each level
     - 45 mV
     - 21.6 mV
     - 35.0 mV (fastn_slowp_hot)
     - 10.0 mV
     - met
   * - Peak step deviation, load returned 3 us after the rise
     - 45 mV
     - 21.6 mV
     - 35.4 mV (fastn_slowp_hot)
     - 9.6 mV
     - met
   * - Source loop phase margin, 0.1, 1, 10 mA
     - 45 deg
     - 62.3 deg
     - 48.5 deg (slown_fastp_cold, 0.1 mA)
     - 3.5 deg
     - met
   * - Sink loop phase margin, 0.1, 1, 10 mA
     - 45 deg
     - 52.2 deg
     - 47.1 deg (slown_fastp_cold, 1 mA)
     - 2.1 deg
     - met
   * - Sink loop phase margin, 0.1, 1, 10 mA, ff and sf devices at -20 C, VCC 3.6 V, VDDQ 1.62
       and 1.98 V
     - 45 deg
     -
     - 47.3 deg (sf, 10 mA, VDDQ 1.98 V)
     - 2.3 deg
     - met
   * - Phase margin at 10 uA each way
     - 45 deg
     - 54.8 deg
     - 52.9 deg (fastn_slowp_hot, sink)
     - 7.9 deg
     - met
   * - Shoot-through at zero load, 30 samples, read 17 us after the VCC ramp
     - 20 uA
     - 4.9 uA
     - 9.9 uA (fast_hot)
     - 10.1 uA
     - met
   * - VCC rejection at 1 MHz, 5 mA sourced
     - 26 dB
     - 29.2 dB
     - 26.5 dB (fastn_slowp_hot)
     - 0.5 dB
     - met
   * - VCC quiescent current, zero load
     - 300 uA
     - 282.4 uA
     - typical only
     - 17.7 uA
     - met
   * - Start-up error, 20 us after VCC at 90%
     - 2 %
     - 0.62 %
     - 0.62 % (typical)
     - 1.38 %
     - met
   * - Peak VDDQ current during start-up from a discharged VTT
     - 2 mA
     - 0.46 mA
     - 1.32 mA (slown_fastp_cold)
     - 0.68 mA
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
     - 1.29 % (fast_hot, source)
     - 18.7 %
     - met
   * - Handover drive's current at DC loads, 30 samples, in units of the step
     - 0.1
     - 0.060
     - 0.065 (slown_fastp_cold)
     - 0.035
     - met
   * - Phase margin with the drive's diode held on, 0.1 and 1 mA each way
     - 45 deg
     - 89.6 deg
     - 77.5 deg (slow_cold, 1 mA sunk)
     - 32.5 deg
     - met
   * - Dead-band step, sigma over mean, 30 samples, core alone
     - 0.063
     - 0.042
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
     - 4.6 %
     - typical only
     - 10.4 %
     - met
   * - Model against transistors, peak step, the other four corners (model)
     - 15 %
     - (row above)
     - 7.7 % (fast_hot)
     - 7.3 %
     - met

The shoot-through row reads the VDDQ current 17 to 19 us after the VCC ramp, before the rest
current settles. Settled (a copy of the idle deck run to 150 us, extracted core), it is 5.7 uA
nominal and 7.3 uA worst of 30 samples at typical, and 10.4 uA worst at any corner (fast_hot).

The model runs the step bench's 92 us in Verilator 150 to 229 times faster than ngspice runs the
transistors (0.29 to 0.38 s against 54 to 71 s in the CI run, with every bench running beside it),
and 1 ms of load traffic 101 to 171 times faster (``make traffic``, ten seeds at typical). In
Icarus Verilog the model runs 1.8 to 2.9 times as fast as the transistors. These are wall times and
are not gated.

Curves
------

``make datasheet`` runs ``doc/plot_datasheet.py``, which simulates the step, loop, dc, psrr and
startup benches at typical and at fastn_slowp_hot with the extracted core, without mismatch, and
draws these plots from those runs.

Load step at typical and at fastn_slowp_hot, the step's worst corner. The source edge is held by the
source follower, and VTT peaks about 22 mV beyond the band at typical. On the return edge the
handover drive lifts the sink output while the source output falls, so VTT peaks about 19 mV beyond
the band at typical. With the load back 3, 6 or 15 us after the rise instead of 30 us, the return
edge moves by 0.6 mV at most at any corner. After the edge VTT dips towards the source side's
level and comes within 0.5 mV of the sink side's settled level about 4 us later (6 us at
fastn_slowp_hot), while the drive's gate line returns to its rest. VTT stays inside the band
meanwhile.

Copies of the step deck on the extracted core give the figures that no row takes. With 30 mismatch
samples at fastn_slowp_hot the worst edge is 42.5 mV for holds of 6 to 30 us and 42.2 mV for 3 us.
Steps from zero load go further, because the loop that takes the load starts from rest: on nominal
devices, zero to -10 mA peaks 78.6 mV beyond the band at typical and 106.8 mV at fastn_slowp_hot,
and zero to +10 mA 55.0 and 96.2 mV. Steps back to zero load stay within 27 mV at every corner.

.. image:: datasheet/step.png

Loop gain of both loops at typical, opened at the sense input, at 0.1, 1 and 10 mA each way.

.. image:: datasheet/loop.png

DC regulation at typical over the load range. The step near zero load is the dead band: VTT sits a
few mV below VDDQ/2 while sourcing and above it while sinking.

.. image:: datasheet/dc.png

VCC rejection over frequency at 5 mA sourced, typical. The specification sets it at 1 MHz (26 dB);
between 1.4 and 32 MHz, around the loops' crossover, it is under 26 dB, with 20 dB at 4.5 MHz (typical).

.. image:: datasheet/psrr.png

Start-up with VDDQ present and a 10 us VCC ramp, typical. The hold block releases VTT once the
bias lines are up, about 1.5 us after the ramp ends.

.. image:: datasheet/startup.png

Layout of kreg_core (``make layout-plot``), about 0.90 by 1.16 mm. The long-channel unit groups of
the amplifier fill the upper and lower blocks; the signal path sits in the rows between them.

.. image:: kreg_core_layout.png
