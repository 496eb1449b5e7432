* kreg_pass
.subckt kreg_pass vddqp gsrc gsnk vtt snks vss

* source device
* 12 mA at slow_cold with gate 2.15 V and VDDQ 1.62 V; 6 um fingers so a one-finger replica is 1:100
xsrc vddqp gsrc vtt vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=100 mult=100 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink device
* 150 fingers, so 10 mA needs little gate travel from rest and little outsnk headroom at VCC 3.0 V
xsnk vtt gsnk snks vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=150 mult=150 ad=1.74 as=1.74 pd=12.58 ps=12.58

* sink degeneration
* 2.4 Ohm, about the source node's own wiring; the sink loop is held by its compensation,
* and more resistance would cost outsnk headroom at 10 mA
xrdeg snks vss sky130_fd_pr__res_generic_po w=20 l=1

.ends kreg_pass
