* kreg_sfp
.subckt kreg_sfp vcc vss vbn2 isnk outsrc gsrc

* Level shift
* a native follower lifts the amplifier output by its gate-source voltage (0.3 to 0.6 V), so the
* idle output rests above the floor of its matched pull-down group at every corner
xns vcc outsrc lssrc vss sky130_fd_pr__nfet_05v0_nvt w=0.75 l=2 m=2 mult=2 ad=0.22 as=0.22 pd=2.08 ps=2.08
xnis lssrc vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Follower current source
* 16 copies of the 2.4 uA diode give 38 uA, 4.8 uA a finger like the replica
xisf gsrc isnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=16 mult=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS follower
* in its own n-well tied to gsrc, so VCC has no body path into the source gate
* eight fingers of the replica's w 5
xsf vss lssrc gsrc gsrc sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends kreg_sfp
