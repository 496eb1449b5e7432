* kreg_drive
.subckt kreg_drive vcc vss isrc relb outsrc drvg outsnk

* Rate coupling
* 1 pF from the source output: while the source loop lets go of its load, outsrc falls at 0.7 to
* 6 V/us and pulls about 1 to 6 uA out of the gate line through the diode
xcd outsrc drvg sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Output mirror
* 1:24 into the sink output's pull-up, so the sink output moves with the source output's fall; a
* half-width diode and twelve output fingers keep drvg light, because drvg in series with the
* coupling capacitor loads outsrc
xpd drvg drvg vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2.0 ps=2.0
xpo outsnk drvg vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate line clamp
* A PMOS follower sinks whatever lifts drvg above its rest, so a rising source output or VCC
* leaves the diode where it was. A copy of the replica's diode gives it a standing 45 nA, so a lift
* decays with a time constant near 1 us and the return edge finds drvg at its rest after any hold.
* The follower, the diode and the replica stack form a translinear loop: the diode's current times
* the follower's is 45 nA squared times (0.5 / 4) x (4 / 38), so the diode rests near 0.6 nA,
* the mirror carries a few per cent of the 40:38 step at every DC load and the diode starts from
* conduction rather than from cut-off.
xcl vss vb drvg vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib drvg r1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 m=8 mult=8 ad=0.15 as=0.15 pd=2.0 ps=2.0
xr1 r1 r1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 m=8 mult=8 ad=0.15 as=0.15 pd=2.0 ps=2.0
xr2 vb vb r1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=19 mult=19 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter-width NMOS unit with one more l 20 level on the isrc line, about 45 nA
xri1 vb isrc ri2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=2.0 ps=2.0
xri2 ri2 isrc ri3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=2.0 ps=2.0
xri3 ri3 isrc ri4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=2.0 ps=2.0
xri4 ri4 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=2.0 ps=2.0
* 0.8 pF filters VCC ripple off the follower's gate (a pole near 0.2 MHz), so less of it reaches
* drvg and, through the coupling capacitor, the source output
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Start-up hold
* drvg stays at VCC until kreg_hold's relb rises after the soft start
xoff drvg relb vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kreg_drive
