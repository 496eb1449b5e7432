Real-number model
=================

model/kreg_model.sv is a real-number SystemVerilog model of kreg_top for the chip's simulations. Its
ports are kreg_top's as real voltages (vcc, vddq, vddqp, vttsns, vss, vtt) plus the load current
drawn from vtt. vddqp is a port only, and vcc serves only as the reference of the handover drive's
diode, clamp and mirror (see "What the model leaves out"). It runs in Verilator
(``verilator --binary --timing``) and in Icarus Verilog (``iverilog -g2012``), with a step that
grows where nothing moves (see "Integration"). The equations are in the file's header, one line
each:

- amplifier: each output's current is ``ia s(±e / va) - ic``, limited to ``-idn`` and ``iup``,
  with its own ``ia``, ``ic`` and limits, the error ``e`` taken from VDDQ/2 plus an offset and
  ``s(u) = 1 / (1 + e^-u)``. ``s`` is the share of the pair's tail on its sense side, ``ia`` the
  part of the tail that the output's own input device can take and ``ic`` its fold group's standing
  current beyond its pull-up. Both outputs pull down in the dead band between their turn-on points.
  With the 40:40 pair the fit finds both outputs alike (``ia`` and ``ic`` within 0.02% of each
  other, ``vos`` 0.03 mV at typical). Each output's current follows that law through the pole of
  its fold nodes, ``ta`` (3.5 ns at fast_hot to 5.5 ns at slow_cold);
- rest clamps: each output's clamp supplies current as the output falls, in the law of the pass
  devices behind a series resistance ``cl_rs`` (3 to 8 kOhm). The native followers leave the law's
  exponential above a few uA, most of all at the cold corners, and the resistance holds the law to
  them from the rest current to 30 uA. At rest each clamp supplies what its amplifier pulls with
  VTT at VDDQ/2, less the drive's rest current on the sink output;
- slew boost: the current of one output's clamp beyond a threshold lifts the other output;
- handover drive: the gate line drvg is a state of its own, the charge
  ``cd_drv (vd - vo_src) + cg_drv vd`` of the coupling capacitor from the source output and of
  drvg's own capacitance. The PMOS diode from VCC charges it with
  ``is_dio f((vcc - vd - vth_dio) / (2 n_dio ut))``, the clamp's bias source (a copy of the
  replica's diode) charges it with a constant ``ib_drv``, and the PMOS follower clamp discharges it
  with ``is_dcl f((vd - vcc + vth_dcl) / (2 n_dcl ut))``, where ``f(u) = ln(1 + e^u)^2`` is the
  pass devices' law, exponential in weak inversion. drvg's net current is
  ``idio + ib_drv - idcl``. At rest the clamp sinks ``ib_drv`` (30 nA at slow_cold to 67 nA at
  fast_hot) and the diode's own current of 0.3 to 0.9 nA. The mirror puts
  ``km_drv is_dio f((vcc - vd - vth_mir) / (2 n_mir ut))`` into the sink output. Its fingers are
  twice the diode's width, so it has a threshold and slope of its own, and its ratio to the diode
  comes out at about 21 at 16 uA of drive. The source output carries the coupling capacitor in
  series with ``cg_drv``, and drvg's net current reaches it through the capacitor.

  When the source output rises, drvg rises with it until the clamp takes ``cd_drv`` times the rate.
  Once the rise stops, the lift decays on the clamp with a time constant of about
  ``(cd_drv + cg_drv) n_dcl ut / ib_drv``, 0.6 to 1.2 us. When the source output falls, drvg
  follows it until the diode conducts, and the diode then carries ``cd_drv`` times the rate less
  ``ib_drv``. Once the fall stops, the clamp is off and drvg recovers at
  ``(idio + ib_drv) / (cd_drv + cg_drv)``. The diode's own current soon falls below ``ib_drv``,
  which then lifts drvg at 24 to 67 mV/us, so the drive decays with a time constant of about
  ``(cd_drv + cg_drv) n_mir ut / ib_drv`` (0.8 to 1.6 us). In drive.sp drvg came back within
  25 mV (typical) and 55 mV (fastn_slowp_hot) of its rest level 5 us after falls of 0.3 to 0.65 V;
- compensation: Cc in series with Rc, which the triode shunts. The triode is a device of the pass
  devices' law on the gate of its sense diode, with its drain on the zero node. Its current is
  ``(nt ut sqrt(ik) / kt) (l^2 - ln(1 + e^(w - vz / (2 nt ut)))^2)``, where ``l = sqrt(ipf / ik)``,
  ``w = ln(e^l - 1)``, ``ipf`` is the current of the sense diode and ``vz`` the zero node's voltage.
  Near ``vz = 0`` its conductance is ``h(ipf) / kt`` with ``h(i) = sqrt(i) (1 - e^(-sqrt(i / ik)))``,
  which runs from the square law's ``sqrt(i)`` at heavy currents to ``i / sqrt(ik)`` at light ones.
  With the zero node below ground it conducts far more, and above it saturates. The sense diode
  follows the pass current with ``dipf/dt = (ipass - ipf) h(ipf) / ks``, so after the pass current
  falls the triode turns off over hundreds of ns;
- followers: a DC line of gain ``fa`` with a part ``fs`` that settles over ``ts``, and a pole;
- pass devices: ``is ln(1 + e^u)^2`` with ``u`` from their gate drive less ``rs`` times their own
  current, which holds their slope at 10 mA. The source device's threshold also rises by
  ``body_src`` times VTT's offset from VDDQ/2. Each step solves the law by Newton from the last
  step's current;
- the 1 nF capacitor and its series resistance.

Its 69 parameters come from a file of ``name = value`` lines; a missing file, an unknown, repeated,
unreadable, missing or negative value, a follower or amplifier time constant of zero, a triode knee
or slope of zero, an amplifier law without a dead band or with an output that does not pull down at rest, a
drive gate line with a capacitance or slope of zero or without a rest level, or any other
capacitance, resistance, delay or slope of zero stops it. The model takes its rest level a
picosecond after time 0, once the testbench has set the supplies.

Integration
-----------

Each step moves the states in the order of the signal, from the amplifier to the output capacitor,
each by an update that stays exact or stable at steps far above its time constant:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - States
     - Update
     - Why
   * - amplifier outputs
     - exponential towards their law through the fold nodes' pole, at the error of the step's
       start
     - exact for an error that holds over the step
   * - source output and drvg
     - backward Euler, solved together by Newton inside the bracket of the residual's signs, with
       drvg solved for each trial level of the output and the clamp's current behind its series
       resistance by Newton
     - the stiffest pair (0.1 ns on the clamp, 5 ns on the diode); the root lies between the old
       level and the clamp's, so the node never steps past its clamp
   * - sink output
     - backward Euler in the same way, with the mirror's current at the new drvg
     - stiff on its clamp and triode
   * - zero nodes (Cc)
     - exponential at the branch's conductance, the output held at its new level; the output
       takes the branch's charge averaged over the step
     - exact for Rc alone; without the average a 1 ns step cost 0.7% of the step peak
   * - sense diodes
     - exponential towards the pass current at the rate of the level half a step reaches
     - the rate falls with the current
   * - followers
     - exponential towards their targets from the new output level
     - exact for an input that holds over the step
   * - output capacitor, vtt
     - backward Euler on the source device's slope, then each pass current by Newton
     - the source device's own feedback through vtt

The amplifier reads the sense line as the model's own vtt plus the offset that vttsns showed from
vtt at the last event, so the loop closes inside every step. After each step the largest move sets
the next length: 0.5 mV on the output nodes, drvg and the pass gates (``VMOVE``), 0.02 mV on vtt
(``VTTMOVE``), 20 uA plus 2% on the pass currents (``IMOVE``). A step grows by at most 1.5 times,
from 0.05 ns (``DT_MIN``) to 50 ns (``DT_MAX``); one that moved more than twice its tolerance is
taken again, shorter. The model wakes when its next step is due, and at once when the load or a
supply moves; a load step reaches vtt at once through the capacitor's series resistance and
shortens the next step. Each of these is a module parameter, so you can trade speed for accuracy
with ``kreg_model #(.DT_MAX(5e-9))`` and the like.

On the step bench, with the fitted parameters of the extracted core, the adaptive runs agree with
runs at a fixed 0.05 ns step within 0.05% on the rise edge and 0.13% on the return edge, at typical,
fast_hot and slown_fastp_cold (parameters of that five-corner run, below), in about 24,000 to 26,000
steps for the 92 us (1.84 million at 0.05 ns). Half the steps go to the first 2 us, where the model
starts at rest at zero load and the bench's load is already -10 mA.

The model's tests (tests/test_model.py) give the integrator known answers at its own steps. A
follower and a zero node stepped by their output at 5 ns, ten time constants, end one step later
within 1% of the exponential's ``e^-10`` of the swing, where forward Euler would overshoot by nine
swings. The source output, freed from 2.5 V at the longest step of 50 ns, falls onto its clamp
level and never below it. At rest the model takes 200 steps in 10 us, and a 5 mA load step cuts
the next step to 1.2 ns. These run in both simulators, as do the checks of the parameter file.

Fit from the blocks
-------------------

model/fit.py fits every parameter at one corner from runs of the blocks, as kreg_top wires them and
as signoff gives them to a command bench (kreg_core extracted, the other blocks from their
schematics). Its decks are in model/fit/; each holds VTT and so opens both loops.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Deck
     - Run
     - Parameters
   * - sweep.sp
     - each amplifier output swept by a slow ramp while the other rests, the zero node held at
       10 mV and, on two further harnesses, at -100 mV; 0 to 30 uA pulled out of each free output
       on top of what its amplifier pulls
     - pass device law with its series resistance, follower DC line, triode law (kt, ik, nt), clamp
       law with its series resistance
   * - idle.sp
     - VTT on vref, outputs free, after a power-up transient
     - rest levels (the clamp law's rest point)
   * - sense.sp
     - each output stepped from its 10 mA level to rest and back
     - the sense diode's delay ks, the triode law matched to the fall on a log scale
   * - amp.sp
     - VTT ramped 150 mV either side of VDDQ/2, outputs held at their 1 mA levels or free; the
       drive's current into each held sink output read apart; the held source device's current
     - va and vos, and ia, ic, iup and idn of each output; boost gain and threshold; body_src
   * - drive.sp
     - the source output held and ramped from its rest level to its 10 mA level and back in 2,
       0.6 and 0.2 us, with pauses of 3 and 5 us; the sink output held at its 1 mA level; drvg
       free on one harness and held on the other
     - the coupling capacitor (from the held harness); the mirror's law, the diode's law with
       drvg's capacitance and the clamp's bias, and the clamp's law (from the free harness)
   * - ac.sp
     - admittances and transfers from 1 kHz to 1 GHz; on one harness VTT driven and both outputs
       held
     - output node capacitances (plus kreg_top's wire loads, and on the source output less the
       coupling capacitor in series with drvg's capacitance, which the model adds itself),
       follower slow part and pole, Cc and Rc, Cout and its series resistance; the amplifier's pole
       ``ta`` on its transconductance into each held output from 1 to 30 MHz

The drive is read through the net drvg, because the extracted core keeps its net names but not its
device names. Each deck that needs it copies drvg with an E source onto the gate of a copy of the
drive's output group, whose drain is held at the sink output's level. The fit reads the copy's size
from xpo in cells/kreg_drive.sp, so the copy follows the design. The copy's own gate-drain
capacitance (3.1 to 3.8 fF) is fitted where drvg is more than 0.1 V above its rest level, where the
diode is off, and taken out of the drive. The clamp's bias keeps the lift small, and at
slown_fastp_cold drvg never rises 0.2 V above its rest level in that deck.

On the free harness of drive.sp, drvg's charge balance is
``cd_drv (dvo/dt - dvd/dt) = cg_drv dvd/dt - idio - ib_drv + idcl``. Where drvg is more than 0.1 V
below its rest level the clamp is nearly off, and the balance gives the diode's law, ``cg_drv`` and
``ib_drv`` together, each point weighed by the inverse of its current so that every decade counts
alike. The bias is what lifts drvg back to rest once the diode has let go, so the recovery after
each fall tells it from the diode's exponential. Above its rest level the diode carries a few per
cent of the bias at most, and the balance with the diode and the bias added back gives the clamp's
current. Its law is fitted where the clamp carries at least a quarter of the capacitor's current,
down to the rest level, where it sinks the bias, so the rest level ties the clamp's law to
``ib_drv``. Just below the 0.1 V margin the clamp still carries a few per cent of the bias, which
set the diode's ``is`` 20% high and ``ib_drv`` 8% low in a run of the model's own equations. The fit
therefore takes the clamp's law out of the diode's balance and fits both again, three times in all,
which brings that run's laws back within 0.5%. The mirror's law is fitted on the copy's current
against drvg. The fit then runs the model's own drvg along the deck's source output and compares it
with the run, and compares the model's rest level of drvg with the run's. In amp.sp the freed source
output sets the drive off as it falls onto its clamp. Its drive is read apart and taken out of the
sink boost, which is fitted only where the copy reads under 0.1 uA, because the copy's few per cent
of error on a strong drive would pass for a boost.

The pass device law is fitted on the gate voltage, which it gives in closed form for each ``is``.
Where the data would take the threshold above the highest gate voltage of the fit, which a device
that leaves the square law invites, the threshold is held there. The rest clamps take the same law
and fit, on the output level. In sweep.sp each clamp supplies the pulled current and, on top of it,
what its amplifier pulls with VTT at VDDQ/2 (less the drive's rest current on the sink output), so
the fit adds that current to the pulled one. Its points are binned in log current, so the region
near the rest current, where the load step's plateaus leave the idle output, weighs as much as each
decade above it. The amplifier's ``va`` and ``vos`` are common to both outputs, because both read
one pair. The fits agree with their block runs as follows at typical on the extracted core, in a
five-corner run of the model bench (``-j 3``) on the cells without the 0.8 pF capacitor on the drive
clamp's gate; these notes were not read again in the CI run (the slopes and resistances at 10 mA
come from an earlier run of the same blocks, which the drive does not touch):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Law
     - Agreement
   * - pass devices
     - 0.6% (source) and 1.4% (sink) rms in current; slope at 10 mA 0.053 against 0.054 S and
       0.058 against 0.057 S
   * - triodes
     - 7.2% and 7.6% rms in current over both levels of the zero node; 4.67 against 4.72 kOhm and
       8.23 against 8.66 kOhm at 10 mA
   * - amplifier
     - 3.9 nA rms inside the output limits
   * - amplifier's pole
     - 4.48 ns (source) and 4.65 ns (sink), 4.1% and 5.0% rms on the response from 1 to 30 MHz
   * - rest clamps
     - 0.30% and 0.37% rms in current from the rest current (0.74 uA) to 31 uA; ``cl_rs`` 3.5 and
       3.4 kOhm
   * - body_src
     - 0.215, 0.47 mV rms on the gate
   * - drive's coupling capacitor
     - 1.026 pF (the MIM capacitor and 44 fF of wiring), 0.37% rms in current along the ramps
   * - drive's diode, cg_drv and the clamp's bias
     - 4.8% rms in current below drvg's rest level, ``cg_drv`` 87 fF, ``ib_drv`` 43.6 nA
   * - drive's clamp
     - 1.6% rms in current
   * - drive's mirror
     - 3.3% rms in current from its rest current (19 nA) to 28 uA
   * - drvg along the drive run
     - 0.83 mV rms; the drive 2.8% rms where it exceeds 0.1 uA
   * - drvg's rest level
     - the model's 0.6 mV below the run's

The drive's parameters came out as follows at typical, on the schematic core in the schematic run of
the next section and on the extracted core in its CI run. The extracted core adds 44 fF of
wiring between outsrc and drvg to the coupling capacitor, and about 55 fF from drvg to VCC, ground,
outsnk and the bias lines to ``cg_drv``. The diode's law is fitted mostly in moderate inversion and
gives about 0.5 nA at rest, where the translinear loop sets about 0.6 nA. At the other corners
``ib_drv`` came out at 29.0 nA (slow_cold), 66.0 nA (fast_hot), 49.8 nA (fastn_slowp_hot) and
38.3 nA (slown_fastp_cold).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - Meaning
     - Schematic core
     - Extracted core
   * - ``cd_drv``
     - coupling capacitor
     - 0.979 pF
     - 1.024 pF
   * - ``cg_drv``
     - drvg to ground
     - 28.6 fF
     - 84.1 fF
   * - ``is_dio``, ``vth_dio``, ``n_dio``
     - diode
     - 60.0 nA, 0.902 V, 1.41
     - 63.3 nA, 0.903 V, 1.44
   * - ``is_dcl``, ``vth_dcl``, ``n_dcl``
     - clamp
     - 943 nA, 0.639 V, 1.26
     - 954 nA, 0.637 V, 1.27
   * - ``ib_drv``
     - clamp's bias
     - 43.1 nA
     - 42.9 nA
   * - ``km_drv``, ``vth_mir``, ``n_mir``
     - mirror
     - 45.5, 0.950 V, 1.70
     - 44.3, 0.952 V, 1.70

The fit took 252 s at typical with kreg_core from its schematic (with other runs beside it), and
541 to 622 s at each of the five corners with it extracted (``fit_s`` in the CI run, with every
bench running beside it), of which drive.sp takes about half. The DC sweeps are slow transient ramps because a DC sweep of these decks needed gmin stepping at every point under
signoff's ngspice settings (doc/design_notes.rst, "Model against the transistors' load step").

Agreement with the transistors
------------------------------

The command bench ``model`` (``python3 model/bench.py model``, cells kreg_div, kreg_bias, kreg_core,
kreg_comp, kreg_pass, kreg_cout) runs the fit, writes the parameter file into its run folder, runs
the model under the load step of benches/step.sp (-10 to +10 mA and back, 1 us edges) and runs that
bench's deck on the transistors, and prints ``step_err_pct``, the model's peak deviation against the
transistors' in percent. The locked row model_agreement holds it within 15% at typical, and the
project row model_agreement_corners within 15% at the other four corners, each model fitted at its
own corner.

The table gives the peak of each edge, first the rise edge (-10 to +10 mA at 30 us, VTT dips) and
then the return edge (back to -10 mA at 61 us, VTT peaks). The error compares the larger edge of
each. The extracted core is the one that CI simulates, after ``make extract``. The extracted rows
come from ``signoff sim signoff/koltermreg.toml model zero --corner`` (the five corners)
``--samples 0 -j 5`` at commit 3cad2ce (the CI run at 0690aac gave the same peaks), the schematic
row from ``signoff sim signoff/koltermreg.toml model --corner typical --samples 0
--schematic`` on the same cells.

.. list-table::
   :header-rows: 1
   :widths: 22 17 17 10 34

   * - Core, corner
     - Model, rise and return
     - Transistors, rise and return
     - Error
     - Run
   * - schematic, typical
     - 22.2 and 14.7 mV
     - 21.3 and 15.5 mV
     - 4.4 %
     - ``signoff sim signoff/koltermreg.toml model --corner typical --samples 0 --schematic``
   * - extracted, typical
     - 22.6 and 16.7 mV
     - 21.6 and 18.6 mV
     - 4.6 %
     - five-corner run
   * - extracted, slow_cold
     - 25.2 and 15.9 mV
     - 24.1 and 17.5 mV
     - 4.7 %
     - the same run
   * - extracted, fast_hot
     - 23.5 and 18.4 mV
     - 21.8 and 21.4 mV
     - 7.7 %
     - the same run
   * - extracted, fastn_slowp_hot
     - 36.1 and 30.1 mV
     - 35.0 and 32.8 mV
     - 3.1 %
     - the same run
   * - extracted, slown_fastp_cold
     - 16.7 and 12.3 mV
     - 15.9 and 14.9 mV
     - 5.4 %
     - the same run

The rise edge is the larger edge at every corner in both. The model's rise edge is 0.9 to 1.7 mV
deep. The node comparisons below come from a five-corner run of the bench on the cells before the
0.8 pF capacitor on the clamp's gate, which moves the transistors' edges by under 0.4 mV. Its VTT reaches its lowest at the same time as the transistors' within 30 ns, 31.2 mV below
VDDQ/2 against 29.3 mV at typical and 36.4 mV against 33.4 mV at fast_hot. Its drvg rests within
0.4 mV of the transistors' before the edge at every corner, and its lift through the edge peaks 6 to
9 mV below theirs, a difference of about 10 fC through the coupling capacitor. Scaling the clamp's
current by 0.8 in the model moved the rise edge by 0.1 mV. The difference lies before the edge.
At -10 mA the model's source gate rests 5 mV (slown_fastp_cold) to 13 mV (fastn_slowp_hot) below the
transistors', and its source output 45 mV below at fast_hot and within 9 mV at the other corners
(see the rest replica loops below), so its source loop has further to go. The clamp's bias made that
count for more. The clamp takes the coupling capacitor's current from the start of the edge, so
the source output and the loop take over later and VTT falls further. In the model, the same parameters without the bias and with the clamp's law scaled to keep drvg's rest
level gave 20.4 mV at typical against 26.6 mV with it.

On the return edge the model's drvg follows the transistors' within 12 mV at typical (8 to 29 mV at
the other corners), and its drive peaks at 12.1 uA against the 10.9 uA that a copy of the mirror
read on the transistors. After the edge both drvg recover on the clamp's bias, and the model's stays
within 8 mV of the transistors' at typical (13 mV at fastn_slowp_hot) until both are back at rest.
The transistors' sink loop turns on 5 to 10 ns after the model's and rings, which the model does
not, so their VTT reaches 23.1 mV above VDDQ/2 0.52 us into the edge against the model's 21.2 mV
0.54 us into it at typical, and the model's return edge is 8% (fastn_slowp_hot) to 18%
(slown_fastp_cold) low on the extracted core. On the schematic core, where the ring is smaller, it
is 5% low.

Speed
-----

The bench builds the model with Verilator and with Icarus, runs both under the same load step and
runs the transistors' deck beside them, in the same run folder on the same machine. It prints the
wall time of each run (``model_s`` for Verilator, ``icarus_s``, ``tran_s``), the Verilator build's
time (``build_s``, not counted in ``model_s``) and the ratios ``speed_ratio`` (``tran_s / model_s``)
and ``icarus_ratio``. Both simulators give the same peak within 0.003 mV. Each model run writes one
line every 5 ns, the print step of the transistors' deck. In the CI run at commit 0690aac, with
every bench of the configuration running beside the model on an 8-core machine:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - ``model_s``
     - ``icarus_s``
     - ``tran_s``
     - ``speed_ratio``
     - ``icarus_ratio``
     - ``build_s``
   * - typical
     - 0.361 s
     - 26.0 s
     - 54.1 s
     - 150
     - 2.1
     - 14.3 s
   * - slow_cold
     - 0.363 s
     - 27.3 s
     - 70.5 s
     - 194
     - 2.6
     - 14.0 s
   * - fast_hot
     - 0.338 s
     - 31.9 s
     - 58.2 s
     - 173
     - 1.8
     - 15.5 s
   * - fastn_slowp_hot
     - 0.289 s
     - 29.1 s
     - 66.3 s
     - 229
     - 2.3
     - 14.7 s
   * - slown_fastp_cold
     - 0.377 s
     - 23.8 s
     - 69.7 s
     - 185
     - 2.9
     - 15.0 s

These are wall times of runs of a few tenths of a second, so they move with the machine's load; CI
prints them but gates none of them. Under Icarus the same model runs only about twice as fast as the
transistors, because Icarus interprets every step; it serves where Verilator can't be used. The old
model, at a fixed 0.1 ns step and forward Euler in Icarus, took 28.8 s against 21.4 s for the
transistors at typical.

A run of 92 us takes about 24,000 to 33,000 steps. In Verilator about a third of its instructions
go to the exponentials and logarithms of the device laws, and a fifth to the testbench's output
(valgrind's callgrind, one typical run).

What the model leaves out
-------------------------

Two of the omissions below set most of the error that remains. The model's clamps stand still where
the rest replica loops move them, and at -10 mA its source gate rests 5 to 13 mV below the
transistors'. With the clamp's bias the source loop takes over late enough for that to matter, and
the model's rise edge, the larger edge at every corner, is 0.9 to 1.7 mV deep (3.1% to 7.7% of the
step). The transistors' sink loop turns on 5 to 10 ns after the model's at the handover and rings, so
the model's return edge is 8% (fastn_slowp_hot) to 18% (slown_fastp_cold) low on the extracted
core. The other omissions were not costed one by one.

- Supplies: vddqp is a port only, and vcc serves only as the reference of the drive's diode, clamp
  and mirror. drvg's capacitance is taken to ground, so a step of vcc would move the diode's gate
  drive at once. The model has no VCC rejection and no headroom limit at VCC 3.0 V; its corner
  comes only from the fitted parameters.
- The rest replica loops: their replicas sit on the sense line, so each clamp's level follows VTT
  (amp.sp shows it on the free outputs). After a step of the sense line with free outputs at
  fast_hot, the source clamp moved 1.07 mV per mV over about 1 us and the sink clamp 0.65 mV per mV
  over about 0.3 us. The model's clamps stand still. At -10 mA, where VTT rests 4 to 5.5 mV above
  VDDQ/2, its source output rests between 1 mV above (slow_cold) and 9 mV below (fastn_slowp_hot)
  the transistors', and its source gate 5 to 13 mV below. At fast_hot the source output rests
  45 mV below while its gate rests 9 mV below, so the follower's line at that level also differs
  from its fit there. In a what-if run at fast_hot on the model without the clamp's bias, 9 mV more
  on the source clamp's level lowered the rise edge by 0.8 mV.
- The slew boost's own delay (its PMOS mirror, threshold sink and diode).
- The triode above ground: its law is fitted with the zero node at 10 mV and -100 mV. Above ground
  it saturates in the law's own way, within 0.18 rms in log current at +100 mV and 0.26 at
  +300 mV in one check at typical.
- The sink device's body effect and both devices' drain voltage.
- The drive's drain voltage and the voltage dependence of its capacitances: the mirror's law is
  fitted with its drain at the sink output's 1 mA level, and ``cg_drv`` is one value over drvg's
  swing.
- The clamp's bias is a constant. The transistors' copy of the replica diode droops when drvg comes
  within about 0.2 V of VCC, which drvg does not reach in the benches (its highest lift in drive.sp
  left it 0.35 V below VCC at fastn_slowp_hot). With a constant bias the diode's law matches its
  block run within 4 to 6% rms in current; whether the bias's own slope against drvg takes part
  was not checked.
- The amplifier's output resistance, any pole of the amplifier beyond the one that ``ta`` fits
  between 1 and 30 MHz, and every mismatch: the fit runs without samples.
- Start-up and the hold block: the model starts at rest with VTT at VDDQ/2 and drvg at its rest
  level. The transistors' drvg recovers from the power-up on the clamp's bias, and before the first
  edge both rest within 0.4 mV of each other at every corner.

Load traffic
------------

``make traffic`` runs the model bench at typical, copies its parameter file, header and cells to
build/traffic/fit, and runs model/traffic.py: ten seeded 1 ms profiles of bursts of 2 to 20 us
between -10 and +10 mA and idle gaps (a quarter of the bursts), joined by 1 us edges, on the model
built by Verilator, and the first seed also on the transistors (the step bench's circuit, with the
profile as its load). It records the peak deviation from VDDQ/2 and the time spent more than 15
and 45 mV away, from 20 us on, and for each model run the speed ratio, the transistors' wall time
on the first seed over the model's own.

Results of one ``make traffic`` run on the cells of commit 3cad2ce, at typical on the extracted
core (build/traffic/results.txt, an 8-core machine with the CI run going on beside it for most of
the time; the Verilator build took 8.3 s and is not counted). Its model bench gave
``speed_ratio`` 159 at typical (0.21 against 33.3 s) and the same peaks as the five-corner run.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 16 16 12 12

   * - Run
     - Seed
     - Peak deviation
     - Outside 15 mV
     - Outside 45 mV
     - Wall time
     - Speed ratio
   * - model
     - 1
     - 58.7 mV
     - 25.3 us
     - 1.29 us
     - 2.47 s
     - 171
   * - transistors
     - 1
     - 72.8 mV
     - 26.3 us
     - 1.65 us
     - 422 s
     - -
   * - model
     - 2
     - 67.0 mV
     - 24.8 us
     - 3.97 us
     - 3.04 s
     - 139
   * - model
     - 3
     - 61.7 mV
     - 19.0 us
     - 1.14 us
     - 4.07 s
     - 104
   * - model
     - 4
     - 60.2 mV
     - 20.8 us
     - 1.76 us
     - 3.61 s
     - 117
   * - model
     - 5
     - 60.6 mV
     - 23.8 us
     - 2.10 us
     - 3.66 s
     - 116
   * - model
     - 6
     - 67.6 mV
     - 20.9 us
     - 2.32 us
     - 2.90 s
     - 146
   * - model
     - 7
     - 67.2 mV
     - 19.5 us
     - 2.77 us
     - 4.17 s
     - 101
   * - model
     - 8
     - 63.9 mV
     - 22.5 us
     - 2.67 us
     - 3.41 s
     - 124
   * - model
     - 9
     - 62.5 mV
     - 21.2 us
     - 1.37 us
     - 2.82 s
     - 150
   * - model
     - 10
     - 67.0 mV
     - 24.8 us
     - 2.92 us
     - 3.35 s
     - 126

The model runs a millisecond of traffic in 2.5 to 4.2 s, 101 to 171 times faster than the
transistors' 422 s. On the first seed it spends 1.0 us less than the transistors beyond 15 mV
and 0.36 us less beyond 45 mV. Both peak on the same edge, at 973 us,
where the load leaves an idle gap towards sinking and the sink loop starts from rest. The
transistors' VTT rises faster there and peaks 14 mV higher, so the model's peak is 19% low on that
edge; the step bench's return edge, 10% low at typical, shows the same gap.
