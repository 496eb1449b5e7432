Real-number model
=================

model/kreg_model.sv is a real-number SystemVerilog model of kreg_top for the chip's simulations. Its
ports are kreg_top's as real voltages (vcc, vddq, vddqp, vttsns, vss, vtt) plus the load current
drawn from vtt. vcc and vddqp are ports only: the model has no supply dependence (see "What the
model leaves out"). It runs in Icarus Verilog (``iverilog -g2012``) at a fixed step of 0.1 ns,
forward Euler. The equations are in the file's header, one line each:

- amplifier: each output's current is ``ia s(±e / va) - ic``, limited to ``-idn`` and ``iup``,
  with its own ``ia``, ``ic`` and limits, the error ``e`` taken from VDDQ/2 plus an offset and
  ``s(u) = 1 / (1 + e^-u)``. ``s`` is the share of the 50:40 pair's tail on its sense side, ``ia`` the
  part of the tail that the output's own input device can take and ``ic`` its fold group's standing
  current beyond its pull-up. Both outputs pull down in the dead band between their turn-on points;
- rest clamps: each output's clamp supplies current as the output falls, in the law of the pass
  devices; at rest it supplies what its amplifier pulls with VTT at VDDQ/2;
- slew boost: the current of one output's clamp beyond a threshold lifts the other output;
- handover drive: a current into the sink output of ``kd idw ln(1 + e^((i_snk - idth) / idw))``,
  limited to ``idmax``, where ``i_snk`` is the sink amplifier's own current. The drive follows that
  level through the square-law diode on its gate line drvg
  (``did/dt = (ids - id) sqrt(id + idon) / ksd``), so it starts from its rest current ``idon`` within
  tens of ns;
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
  ``body_src`` times VTT's offset from VDDQ/2. The model takes one Newton step a time step from the
  last step's current;
- the 1 nF capacitor and its series resistance.

Its 59 parameters come from a file of ``name = value`` lines; a missing file, an unknown, repeated,
unreadable, missing or negative value, a follower time constant under two steps, a triode knee or
slope of zero, an amplifier law without a dead band or with an output that does not pull down at
rest, or a drive with no knee or with a lag under two steps at its cap stops it.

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
       10 mV and, on two further harnesses, at -100 mV; 3 to 30 uA pulled out of each output
     - pass device law with its series resistance, follower DC line, triode law (kt, ik, nt), clamp
       law
   * - idle.sp
     - VTT on vref, outputs free, after a power-up transient
     - rest levels (the clamp law's rest point)
   * - sense.sp
     - each output stepped from its 10 mA level to rest and back
     - the sense diode's delay ks, the triode law matched to the fall on a log scale
   * - amp.sp
     - VTT ramped 150 mV either side of VDDQ/2, outputs held at their 1 mA levels or free; the
       drive's current into the held sink output read apart; the held source device's current
     - va and vos, and ia, ic, iup and idn of each output; boost gain and threshold; the drive's law
       (kd, idth, idw, idmax); body_src
   * - drive.sp
     - VTT stepped from VDDQ/2 to 20, 30 and 50 mV above it and back, outputs held at their 1 mA
       levels
     - the drive's rest current idon and lag ksd
   * - ac.sp
     - admittances and transfers from 1 kHz to 1 GHz
     - output node capacitances (plus kreg_top's wire loads), follower slow part and pole, Cc and
       Rc, Cout and its series resistance

The drive is read through the net drvg, because the extracted core keeps its net names but not its
device names. Each deck that needs it copies drvg with an E source onto the gate of a copy of the
drive's output mirror (``pfet_g5v0d10v5`` w 1 l 1, m=12), whose drain is held at the sink output's
level. The drive's law is fitted against the model's own sink current along the sweep, and the lag
behind the steps of VTT, so ``ksd`` also holds the amplifier's own delay.

The pass device law is fitted on the gate voltage, which it gives in closed form for each ``is``.
Where the data would take the threshold above the highest gate voltage of the fit, which a device
that leaves the square law invites, the threshold is held there. The amplifier's ``va`` and ``vos``
are common to both outputs, because both read one pair. The fits agree with their block runs as
follows at typical:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Law
     - Agreement
   * - pass devices
     - 0.6% (source) and 1.4% (sink) rms in current; slope at 10 mA 0.053 against 0.054 S and
       0.057 against 0.056 S
   * - triodes
     - 7.4% and 7.7% rms in current over both levels of the zero node; 4.68 against 4.71 kOhm and
       8.25 against 8.68 kOhm at 10 mA
   * - amplifier
     - 3.7 nA rms inside the output limits
   * - body_src
     - 0.215, 0.47 mV rms on the gate
   * - drive
     - 0.023 uA rms on the sweep, 5.5% rms on the steps

The fit takes about 60 s at typical with kreg_core from its schematic. The DC sweeps are slow
transient ramps because a DC sweep of these decks needed gmin stepping at every point under
signoff's ngspice settings (doc/design_notes.rst, "Model against the transistors' load step").

Agreement with the transistors
------------------------------

The command bench ``model`` (``python3 model/bench.py model``, cells kreg_div, kreg_bias, kreg_core,
kreg_comp, kreg_pass, kreg_cout) runs the fit, writes the parameter file into its run folder, runs
the model under the load step of benches/step.sp (-10 to +10 mA and back, 1 us edges) and runs that
bench's deck on the transistors, and prints ``step_err_pct``, the model's peak deviation against the
transistors' in percent. The locked row model_agreement holds it within 15% at typical.

The figures below are for kreg_core from its schematic, because the drawn core does not have the
handover drive yet.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 16 26

   * - Corner
     - Model peak
     - Transistors' peak
     - Error
     - Run
   * - typical
     - 29.9 mV
     - 27.3 mV
     - 9.7 %
     - ``signoff sim signoff/koltermreg.toml model --corner typical --samples 0 --schematic``
   * - slow_cold
     - 27.2 mV
     - 26.4 mV
     - 3.2 %
     - the same bench at slow_cold
   * - fastn_slowp_hot
     - 49.6 mV
     - 39.6 mV
     - 25.3 %
     - the same bench at fastn_slowp_hot

The peak is the larger of the two edges. At typical the model's return edge peaks at 29.9 mV
against 27.3 mV and its rise edge at 28.2 mV against 25.4 mV; at slow_cold the rise edge is
27.2 mV against 25.5 mV and at fastn_slowp_hot 38.4 mV against 35.4 mV. Until the handover the
model's VTT follows the transistors' within about 1 mV on both edges at typical. On the return edge
the transistors' sink loop then turns on with a ring of about 30 ns, which the model does not have,
so their VTT dips by 4 mV 50 ns after the handover and peaks 3 mV lower. On the rise edge the
model's source device lags the transistors' by about 10% in current from 0.4 us into the edge.
At fastn_slowp_hot the drive turns on later in the model (1.5 uA against 4.1 uA at 61.5 us) and
the source output falls faster once its device is off (the zero node reaches -119 mV against
-82 mV at 61.55 us), so the return edge peaks 10 mV high there.

Speed: in the typical run above the model took 25.1 s for the bench's 92 us and the transistors,
with kreg_core from its schematic, 12.1 s (``model_s`` and ``tran_s`` in the bench's output, with a
second bench running beside it). At a 0.1 ns step the model is no faster than ngspice on this
circuit, whose time steps grow while nothing moves.

What the model leaves out
-------------------------

- Supplies: vcc and vddqp are ports only. The model has no VCC rejection and no headroom limit at
  VCC 3.0 V; its corner comes only from the fitted parameters.
- The rest replica loops: their replicas sit on the sense line, so in DC each clamp's level rises
  with VTT (amp.sp shows it on the free outputs); the model's clamps stand still, as the replica
  loops nearly do during an edge.
- The slew boost's own delay (its PMOS mirror, threshold sink and diode).
- The triode above ground: its law is fitted with the zero node at 10 mV and -100 mV. Above ground
  it saturates in the law's own way, within 0.18 rms in log current at +100 mV and 0.26 at
  +300 mV in one check at typical.
- The sink device's body effect and both devices' drain voltage.
- The fold nodes' pole, the amplifier's output resistance and every mismatch: the fit runs
  without samples. The sink loop's ring at the handover may come from the first of these.
- Start-up and the hold block: the model starts at rest with VTT at VDDQ/2.

Load traffic
------------

``make traffic`` runs the model bench at typical, copies its parameter file, header and cells to
build/traffic/fit, and runs model/traffic.py: three seeded 1 ms profiles of bursts of 2 to 20 us
between -10 and +10 mA and idle gaps (a quarter of the bursts), joined by 1 us edges, on the model,
and the first seed also on the transistors (the step bench's circuit, with the profile as its load).
It records the peak deviation from VDDQ/2 and the time
spent more than 15 and 45 mV away, from 20 us on.

Results of ``make traffic`` at the commit that added this page (build/traffic/results.txt; the
model's parameters from that run's fit at typical on the extracted core; wall times on an 8-core
machine with nothing else running):

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 18 18 12 14

   * - Run
     - Seed
     - Peak deviation
     - Outside 15 mV
     - Outside 45 mV
     - Wall time
     - Simulated us per s
   * - model
     - 1
     - 110.6 mV
     - 23.0 us
     - 5.5 us
     - 171 s
     - 5.9
   * - transistors
     - 1
     - 104.4 mV
     - 24.4 us
     - 6.2 us
     - 179 s
     - 5.6
   * - model
     - 2
     - 109.2 mV
     - 22.0 us
     - 4.9 us
     - 198 s
     - 5.1
   * - model
     - 3
     - 100.5 mV
     - 16.5 us
     - 3.0 us
     - 210 s
     - 4.8

On the same 1 ms profile the model's peak is 6% above the transistors' and it spends 6% less time
beyond 15 mV and 12% less beyond 45 mV. Every profile leaves the 45 mV band for 3 to 6 us of the
millisecond, at the edges that swing the load far across zero: the step row's miss, seen in traffic.
The model ran no faster than the transistors (171 against 179 s for the same millisecond), so its
use is in simulations of the chip around the regulator, not in speed.
