# KoltermReg

KoltermReg is an on-die VTT termination regulator for a memory interface on SKY130. It holds VTT at
VDDQ/2 (0.81 to 0.99 V) while it sources or sinks up to 10 mA into a 1 nF MIM capacitor, from a 3.0
to 3.6 V analog supply, over -20 to 110 C, untrimmed. One PMOS input pair compares the sensed VTT
with half of VDDQ and folds into two outputs. At each output the matched pull-down group and the
pull-up group stand 40:38 above the pair's own share, so at zero error both outputs rest on their
off sides inside a dead band of a few millivolts. Every standing current at those nodes is a
multiple of one of two long-channel units in strong inversion, and the NMOS to PMOS ratio is taken
once, by large groups. A native level shift lifts each output above the floor of its pull-down
group. A PMOS follower drives the NMOS source device and a native NMOS follower drives the NMOS sink
device. A rest clamp per output, set by a replica chain of the pass device, follower and level
shift, holds the idle pass device near 5 uA; the clamp's current beyond a threshold lifts the other
output during the handover. Each loop is compensated by a capacitor and a resistor that a
deep-triode NMOS shunts; a replica of each pass device biases that triode, so the compensation zero
follows the load (adaptive zero compensation, after "Design and implementation of a 3-A source and
sink linear regulator for bus terminators", sections 3 and 4). A handover drive couples the source
output's fall through 1 pF into a clamped PMOS diode, mirrored 1:24 into the sink output's pull-up,
so the sink output rises while the source loop lets go of its load; the diode's clamp carries a
standing 45 nA, so the coupling's lift from a rising source output is gone within a few us. At
power-up a hold block keeps both outputs and both pass gates low until the bias is ready and then
lets VTT rise with a soft start.

## Block diagram

```
 vddq ──[kreg_div]── vref (20 pF filter) ──┐
                                           │       kreg_core (drawn)
 vttsns ──────────────────────────────┐    │  ┌──────────────────────────────────────────────┐
                                      └────┼──┤ kreg_ota: PMOS pair, matched fold groups,     │
                                           └──┤ cascodes, 40:38 pull-up groups               │
 vcc ──[kreg_bias]── isrc (12 uA), isnk ──────┤ kreg_sfp: level shift, PMOS follower ─ gsrc ─┼──┐
                                              │ kreg_sfn: level shift, native follower ─ gsnk┼─┐│
                                              │ kreg_rest: replica chains, rest clamps, boost│ ││
                                              │ kreg_sense: pass replicas, triode bias       │ ││
                                              │ kreg_hold: start-up hold and soft start      │ ││
                                              │ kreg_drive: outsrc's fall lifts outsnk       │ ││
                                              └───┬──────────┬────────────────────────────────┘ ││
                                             zsrc │          │ zsnk                             ││
                                   [kreg_comp] Cc, Rc per loop, shunted by the triodes          ││
                                                                                                ││
 vddqp ──────────────────────────────── [kreg_pass] source NMOS (gate gsrc) ◄───────────────────┘│
                                                    sink NMOS (gate gsnk)  ◄────────────────────┘
                                             │
 vtt ────────────────────────────────────────┴──── [kreg_cout] 1 nF cap_mim_m3_1
```

## Results

Figures from `signoff run signoff/koltermreg.toml`, which simulates the drawn core's extracted
netlist (`make extract`) with the other blocks from their schematics (five corners, 30 mismatch
samples on the sampled rows), and from `signoff run signoff/kreg_core.toml` on the drawn core alone,
both in the CI run recorded below (commit 0690aac). The last column is the worst figure of the
landing before the handover drive (its CI run, also on the extracted core), for comparison. The
model rows compare the real-number model, fitted from runs of the blocks at each corner, with the
transistors (doc/model.rst).

| Row | Limit | Typical (extracted core) | Worst corner (extracted core) | Worst before the drive | Status |
|---|---|---|---|---|---|
| Static error over +-10 mA, 30 samples | 15 mV | 7.6 mV (worst of 30 samples) | 10.1 mV (fastn_slowp_hot sample 21) | 11.6 mV | met |
| Peak step deviation, -10 to +10 mA and back, 30 us at each level | 45 mV | 21.6 mV | 35.0 mV (fastn_slowp_hot) | 199.6 mV | met |
| Peak step deviation, load returned 3 us after the rise | 45 mV | 21.6 mV | 35.4 mV (fastn_slowp_hot) | | met |
| Source loop phase margin, 0.1, 1, 10 mA | 45 deg | 62.3 deg (0.1 mA) | 48.5 deg (slown_fastp_cold, 0.1 mA) | 49.6 deg | met |
| Sink loop phase margin, 0.1, 1, 10 mA | 45 deg | 52.2 deg (10 mA) | 47.1 deg (slown_fastp_cold, 1 mA) | 47.4 deg | met |
| Sink loop phase margin, ff and sf at -20 C, VCC 3.6 V, VDDQ 1.62 and 1.98 V | 45 deg | | 47.3 deg (sf, 10 mA, VDDQ 1.98 V) | | met |
| Loop phase margin at 10 uA each way | 45 deg | 54.8 deg (sink) | 52.9 deg (fastn_slowp_hot, sink) | 50.5 deg | met |
| Shoot-through at zero load, 30 samples, read 17 us after the VCC ramp | 20 uA | 4.9 uA (worst of 30 samples) | 9.9 uA (fast_hot sample 16) | 10.4 uA | met |
| VCC rejection at 1 MHz, 5 mA sourced | 26 dB | 29.2 dB | 26.5 dB (fastn_slowp_hot) | 26.5 dB | met |
| VCC quiescent current | 300 uA | 282.4 uA | typical only | 282.3 uA | met |
| Start-up error from 20 us after VCC at 90% | 2 % | 0.62 % | 0.62 % (typical) | 0.62 % | met |
| Peak VDDQ current during start-up from a discharged VTT | 2 mA | 0.46 mA | 1.32 mA (slown_fastp_cold) | 1.54 mA | met |
| VTT above its final value during start-up | 45 mV | 0 mV | 1.2 mV (slown_fastp_cold) | 1.2 mV | met |
| Function: worst settled error over 0, +10, -10, 0 mA | 15 mV | 4.7 mV | 7.1 mV (fastn_slowp_hot) | 7.1 mV | met |
| Bias start-up, 10 us ramp / 1 ms ramp / after a dip | 20 us | 1.0 / 0 / 0.31 us | 1.03 / 0 / 0.77 us | same | met |
| Rest replica loops: overshoot after a step | 20 % | 0.29 % | 1.29 % (fast_hot, source) | 0.63 % | met |
| Handover drive at DC loads, 30 samples (fraction of the 40:38 step) | 0.1 | 0.060 | 0.065 (slown_fastp_cold sample 12) | | met |
| Phase margin with the drive's diode held on, 0.1 and 1 mA each way | 45 deg | 89.6 deg | 77.5 deg (slow_cold, 1 mA sunk) | | met |
| Dead-band step, sigma over mean, 30 samples (core alone) | 0.063 | 0.042 | 0.047 (slown_fastp_cold) | 0.043 | met |
| kreg_core DRC, LVS | clean | | clean, match | clean, match | met |
| Adaptive zero: triode resistance at 0.1 mA over 10 mA, each loop | 4 | 18.4 (source), 16.0 (sink) | 10.1 (fastn_slowp_hot, sink) | 10.1 | met |
| Model against transistors, peak step (typical) | 15 % | 4.6 % (22.6 against 21.6 mV) | typical only | 2.4 % (without the drive) | met |
| Model against transistors, peak step, the other four corners | 15 % | | 7.7 % (fast_hot, 23.5 against 21.8 mV) | | met |

The step rows run on nominal devices, the start-up rows start from a discharged VTT with VDDQ
present, and the shoot-through row reads 17 us after the VCC ramp, before the rest current
settles. No row covers what lies outside those conditions; doc/datasheet.rst gives it from copies
of the decks: 42.5 mV worst with mismatch at fastn_slowp_hot, steps from zero load up to 106.8 mV,
up to 27.7 mA from VDDQ on a VCC restart with VTT charged, and 10.4 uA of settled shoot-through.

The model runs the step bench's 92 us 150 to 229 times faster than the transistors in Verilator
(its bench's `speed_ratio` in the CI run below, with every bench running beside it; doc/model.rst), and 1 ms of load traffic 101 to 171 times faster
(`make traffic`). These are wall times and are not gated.

VCC rejection keeps 0.5 dB of margin on the extracted core at fastn_slowp_hot, and the sink loop
2.1 degrees at slown_fastp_cold; doc/design_notes.rst says why the bypass capacitors and the
filtered bias copies that would raise the rejection were taken out, what the drive costs the
loops, and what the drive clamp's standing current costs the rejection and the rise edge.

The datasheet for the integrator, with the main curves, is doc/datasheet.rst. The stretch rows
(8 mV static error, 40 dB rejection) are printed and missed. The crossings of the
ranges are in doc/crossings.rst. The core's layout, drawn by `make layout`:

![kreg_core layout](doc/kreg_core_layout.png)

## Setting up and running

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Verilator and Icarus Verilog (for the
model, its bench and its tests), GNU make, Python 3 and the `signoff` command.
`signoff` is the project's sign-off tool: it runs the benches at every corner and judges each
figure against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands do the whole set-up. The first runs the main job (the
function and step benches at typical, with their figures), the second passes the tests:

```
python3 -m pip install numpy pytest && make main
make test
```

`make main`, `make signoff`, `make loop` and `make crossings` first draw and extract kreg_core
(`make layout`, `make extract`, Magic from the kit's device generators, 2 to 4 minutes), because
every bench simulates the extracted core. `make signoff` runs every row at every corner, as CI does, and
`make loop` runs both loops at every locked load at typical. `make crossings` runs each block's
short benches at the crossings of the ranges (doc/crossings.rst), outside CI.
`make traffic` fits the model at typical and runs ten seeded 1 ms load-traffic profiles on it,
the first also on the transistors, with the speed ratio of each (doc/model.rst records the
results); outside CI.
`make layout-plot` redraws doc/kreg_core_layout.png, and `make datasheet` runs the benches
behind the datasheet's curves and redraws them in doc/datasheet/ (it needs matplotlib:
`python3 -m pip install matplotlib`). To run one bench at one corner while you work,
use `signoff sim signoff/koltermreg.toml BENCH --corner typical --samples 0`.

The whole CI run (`.ci/run` in a fresh clone: package install, tests, drawing and extracting
the core, and `signoff run` on both configurations) took 3565 s on an 8-core machine, at commit
0690aac; both configurations ended in SIGNOFF PASS with nothing pending. That is over the 30-minute
aim. The same run took 1373 s at 19fb3ef, where the transistors' step bench took 19 s; here it took
45 to 68 s, so most of the difference is the machine's speed. The new step_hold bench adds five
transient runs.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `kreg_top.sp` is the assembly with the wire loads of the undrawn routes |
| `benches/` | ngspice decks for dc, step, step_hold, loop, loop_drive, idle, psrr, startup, func, drive, bias, bias_ramp, bias_dip, rest and ratio |
| `layout/` | the Magic script that draws kreg_core, the merge of its extracted units, the layout plot |
| `model/` | the real-number SystemVerilog model of the regulator (Verilator, `verilator --binary --timing`, and Icarus Verilog, `iverilog -g2012`), its testbench under a piecewise-linear load, the parameter fit from block runs (`fit.py`, decks in `model/fit/`), the model and zero benches (`bench.py`) and the traffic runs (`traffic.py`); doc/model.rst |
| `crossings/` | configurations with the four crossing corners, run by `make crossings` |
| `benches/measure.py` | waveform measurements beyond a plain `.meas`, run as the benches' post step |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, of the model (its testbenches and parameters in `tests/cases/`) and of its fits and traffic figures; `tests/faults/` holds the planted faults (38:40 ratio, triode gates, drive off, a pair finger) |
| `doc/` | the datasheet and its plot script, the model, the design review table, the design notes, the crossings and the layout plot |

## Ports of kreg_top

| Port | Use |
|---|---|
| vcc | 3.3 V analog supply |
| vddq | VDDQ sense for the reference divider |
| vddqp | drain of the source device, tied to VDDQ on the die |
| vtt | VTT, the pass devices and the output capacitor |
| vttsns | feedback sense, tied to vtt at the load |
| vss | ground |
