Real-number model
=================

model/kreg_model.sv is a real-number SystemVerilog model of kreg_top for the chip's simulations. Its
ports are kreg_top's as real voltages (vcc, vddq, vddqp, vttsns, vss, vtt) plus the load current
drawn from vtt. vcc and vddqp are ports only: the model has no supply dependence (see "What the
model leaves out"). It runs in Icarus Verilog (``iverilog -g2012``) at a fixed step of 0.1 ns,
forward Euler. The equations are in the file's header, one line each:

- amplifier: each output's current is ``ia tanh(gm e / ia) - istep``, limited to ``-idn`` and
  ``iup``, with the error ``e`` taken from VDDQ/2 plus an offset; the 40:38 step ``istep`` gives the
  dead band;
- rest clamps: each output's clamp supplies current as the output falls, in the law of the pass
  devices; at rest it supplies the step;
- slew boost: the current of one output's clamp beyond a threshold lifts the other output;
- handover drive: a current into the sink output of ``kd idw ln(1 + e^((i_snk - idth) / idw))``,
  limited to ``idmax``, where ``i_snk`` is the sink amplifier's own current. The drive follows that
  level through the square-law diode on its gate line drvg
  (``did/dt = (ids - id) sqrt(id + idon) / ksd``), so it starts from its rest current ``idon`` within
  tens of ns;
- compensation: Cc in series with Rc, which the triode shunts. The triode follows the pass current
  through its square-law sense diode (``dipf/dt = (ipass - ipf) sqrt(ipf + ion) / ks``), so after
  the pass current falls the triode turns off over hundreds of ns;
- followers: a DC line of gain ``fa`` with a part ``fs`` that settles over ``ts``, and a pole;
- pass devices: ``is ln(1 + e^u)^2`` with ``u`` from their gate drive;
- the 1 nF capacitor and its series resistance.

Its 50 parameters come from a file of ``name = value`` lines; a missing file, an unknown, repeated,
unreadable, missing or negative value, a follower time constant under two steps, or a drive with no
knee or with a lag under two steps at its cap stops it.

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
       10 mV; 3 to 30 uA pulled out of each output
     - pass device law, follower DC line, triode law (kt, ion), clamp law
   * - idle.sp
     - VTT on vref, outputs free, after a power-up transient
     - rest levels (the clamp law's rest point)
   * - sense.sp
     - each output stepped from its 10 mA level to rest and back
     - the triode's delay ks
   * - amp.sp
     - VTT ramped 150 mV either side of VDDQ/2, outputs held at their 1 mA levels or free; the
       drive's current into the held sink output read apart
     - gm, ia, istep, iup, idn, offset; boost gain and threshold; the drive's law (kd, idth, idw,
       idmax)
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
level. The drive's law is fitted against the model's own sink current along the sweep, not the
sink amplifier's measured current: one amplifier law serves both outputs of the 50:40 pair and gives
the sink side about 15% too little current at 30 mV, and the drive reads the model's current. For
the same reason the lag is fitted behind the steps of VTT, so ``ksd`` also holds the amplifier's
own delay.

The fit takes about 45 s at typical with kreg_core from its schematic. The DC sweeps are slow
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
     - 37.9 mV
     - 27.2 mV
     - 39.3 %
     - ``signoff sim signoff/koltermreg.toml model --corner typical --samples 0 --schematic``
   * - slow_cold
     - 29.8 mV
     - 26.4 mV
     - 12.9 %
     - the same bench at slow_cold
   * - fastn_slowp_hot
     - 66.9 mV
     - 39.5 mV
     - 69.5 %
     - the same bench at fastn_slowp_hot

With the handover drive the model misses the row at typical. The return edge is now set by the
moment VTT reaches the drive's knee, near 15 mV, and the model's VTT runs 2 to 3 mV under the
transistors' from the start of the edge. In the first 50 ns of the return edge VTT rises by 5.0 mV
in the model against 7.0 mV, and 0.5 us into the edge it stands at 18.1 mV against 21.4 mV, where
the drive carries 0.56 uA against 1.08 uA. A likely cause is the pass devices' law at high current.
At 10 mA its slope is 0.070 S against the transistors' 0.053 S on the source device, and 0.075 S
against 0.056 S on the sink device (sweep.sp at typical), so the model's pass devices answer the
start of an edge too strongly. Before the drive, the return edge was set by the sink loop's slow
start, and a few mV at the start of the edge did not show. The rise edge is 23.8 mV in the model
against 25.2 mV on the transistors at typical.

Speed: in the typical run above the model took 18.3 s for the bench's 92 us and the transistors,
with kreg_core from its schematic, 11.7 s (``model_s`` and ``tran_s`` in the bench's output). At a
0.1 ns step the model is no faster than ngspice on this circuit, whose time steps grow while nothing
moves.

What the model leaves out
-------------------------

- Supplies: vcc and vddqp are ports only. The model has no VCC rejection, no headroom limit at
  VCC 3.0 V and no pass-device drain dependence; its corner comes only from the fitted parameters.
- The rest replica loops: their replicas sit on the sense line, so in DC each clamp's level rises
  with VTT (amp.sp shows it on the free outputs); the model's clamps stand still, as the replica
  loops nearly do during an edge.
- The slew boost's own delay (its PMOS mirror, threshold sink and diode).
- The pair's asymmetry: the drive's ten fingers make the pair 50:40, so the sink output's gain is
  about a quarter above the source output's, while one amplifier law serves both.
- The pass devices' loss of transconductance at high current: their law is square at high
  overdrive.
- The fold nodes' pole, the amplifier's output resistance and every mismatch: the fit runs
  without samples.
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
