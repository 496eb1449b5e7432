* kreg_pass
.subckt kreg_pass vddqp gsrc gsnk vtt snks vss

* source device
* 12 mA at slow_cold with gate 2.15 V and VDDQ 1.62 V; 6 um fingers so a one-finger replica is 1:100
xsrc vddqp gsrc vtt vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=100 mult=100 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink device
* twice the width that 12 mA needs, so the gate travels less from rest at handover
xsnk vtt gsnk snks vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=150 mult=150 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink degeneration
* 25 Ohm lowers the sink's gm at 10 mA, where it sets the sink loop's crossover, and barely
* touches it near zero load
xrdeg snks vss sky130_fd_pr__res_generic_po w=20 l=1

.ends kreg_pass
