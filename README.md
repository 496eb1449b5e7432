# KoltermReg

KoltermReg is an on-die VTT termination regulator for a memory interface on SKY130. It holds VTT
at VDDQ/2 (0.81 to 0.99 V) while it sources or sinks up to 10 mA into a 1 nF MIM capacitor, from a
3.0 to 3.6 V analog supply, over -20 to 110 C, untrimmed. One PMOS input pair compares the sensed
VTT with half of VDDQ and folds into two outputs whose static currents differ by a 40:38 step, so
at zero error both outputs rest on their off sides inside a dead band of a few millivolts. A PMOS
follower drives the NMOS source device and a native NMOS follower drives the NMOS sink device.
Each loop is compensated by a capacitor and a resistor that a deep-triode NMOS shunts; a 1:500
replica of each pass device biases that triode, so the compensation zero follows the load
(adaptive zero compensation, after "Design and implementation of a 3-A source and sink linear
regulator for bus terminators", sections 3 and 4).

## Block diagram

```
 vddq ──[kreg_div]── vref ─────────┐
                                   │        kreg_core
 vttsns ─────────────────────┐     │  ┌───────────────────────────────────────────┐
                             └─────┼──┤ kreg_ota: shared PMOS pair, folded         │
                                   └──┤ cascodes, 40:38 static sources            │
 vcc ──[kreg_bias]── isrc, isnk ──────┤                                            │
                                      │  outsrc ──[kreg_sfp]── gsrc ───────────────┼──┐
                                      │  outsnk ──[kreg_sfn]── gsnk ───────────────┼─┐│
                                      │  kreg_rest: rest clamps from pass replicas │ ││
                                      │  kreg_sense: 1:500 replicas, triode bias   │ ││
                                      └───┬──────────┬─────────────────────────────┘ ││
                                     zsrc │          │ zsnk                          ││
                           [kreg_comp] Cc, Rc per loop, shunted by the triodes       ││
                                                                                     ││
 vddqp ─────────────────────────────── [kreg_pass] source NMOS (gate gsrc) ◄─────────┘│
                                                   sink NMOS (gate gsnk)  ◄──────────┘
                                            │
 vtt ───────────────────────────────────────┴──── [kreg_cout] 1 nF cap_mim_m3_1
```

## Results

Schematic figures from `signoff run signoff/koltermreg.toml` (kind models, five corners, 30
mismatch samples on the two sampled rows). Nothing is drawn or extracted yet, and there is no
model yet.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Static error over +-10 mA, 30 samples | 15 mV | 12.1 mV | 13.4 mV (slow_cold) | met |
| Peak step deviation, -10 to +10 mA and back | 45 mV | 37.7 mV | 45.3 mV (slow_cold) | pending |
| Source loop phase margin, 0.1, 1, 10 mA | 45 deg | 58.7 deg | 48.4 deg (slown_fastp_cold, 1 mA) | met |
| Sink loop phase margin, 0.1, 1, 10 mA | 45 deg | 53.1 deg | 37.9 deg (slown_fastp_cold, 1 mA) | pending |
| Loop phase margin at 10 uA, each way (project rows) | 45 deg | 70.4 deg | 67.1 deg (slow_cold, sink) | met |
| Shoot-through at zero load, 30 samples | 20 uA | 6.2 uA nominal | 30.8 mA (fast_hot sample 15) | pending |
| Shoot-through at zero load, nominal (project row) | 20 uA | 6.2 uA | typical only | met |
| VCC rejection at 1 MHz, 5 mA sourced | 26 dB | 37.7 dB | 37.7 dB (typical) | met |
| VCC quiescent current | 300 uA | 199 uA | typical only | met |
| Start-up error from 20 us after VCC at 90% | 2 % | 0.000003 % | 0.11 % (slow_cold) | met |
| Function: worst settled error over 0, +10, -10, 0 mA | 15 mV | 5.2 mV | 6.5 mV (slow_cold) | met |
| Bias start-up time | 20 us | 1.0 us | 1.0 us (slow_cold) | met |
| Bias start-up on a 1 ms VCC ramp (project row) | 20 us | 0 us | 0 us (every corner) | met |
| Bias restart after VCC dips to 1.5 V for 10 us (project row) | 20 us | 0.28 us | 0.66 us (slown_fastp_cold) | met |
| Model against transistors | 15 % | | | not built |

The two bias rows on the 1 ms ramp and the dip, and the start-up row after the change of the bias
start-up, were run with `signoff sim` at each corner, not yet in a whole `signoff run`. A figure of 0 us means that the current was within 2% of final before
VCC reached 90%.

The pending rows and the parts not yet built are listed, with their reasons, in
`signoff/pending`. The stretch rows (8 mV static error, 40 dB rejection) are printed and missed.

## Setting up and running

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, GNU make, Python 3 and the `signoff` command.
`signoff` is the project's sign-off tool: it runs the benches at every corner and judges each
figure against the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands do the whole set-up. The first runs the main job (the
function and step benches at typical, with their figures), the second passes the tests:

```
python3 -m pip install numpy pytest && make main
make test
```

`make signoff` runs every row at every corner, as CI does, and
`make loop` runs both loops at every locked load at typical. To run one bench at one corner while
you work, use `signoff sim signoff/koltermreg.toml BENCH --corner typical --samples 0`.

The whole CI run (`.ci/run` in a fresh clone: package install, tests and `signoff run`) took
589 s on an 8-core machine.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `kreg_top.sp` is the assembly with its wire loads |
| `benches/` | ngspice decks for dc, step, loop, idle, psrr, startup, func, bias, bias_ramp and bias_dip |
| `benches/measure.py` | waveform measurements beyond a plain `.meas`, run as the benches' post step |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements; `tests/faults/` holds planted faults |
| `doc/` | the design review table and the design notes |

## Ports of kreg_top

| Port | Use |
|---|---|
| vcc | 3.3 V analog supply |
| vddq | VDDQ sense for the reference divider |
| vddqp | drain of the source device, tied to VDDQ on the die |
| vtt | VTT, the pass devices and the output capacitor |
| vttsns | feedback sense, tied to vtt at the load |
| vss | ground |
