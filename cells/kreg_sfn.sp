* kreg_sfn
.subckt kreg_sfn vcc vss vbn2 outsnk gsnk

* Level shift
* a small lift (0.2 to 0.45 V): the idle output rests above its fold floor at the hot corners,
* and at 10 mA sunk outsnk still stays under the pull-up's ceiling at VCC 3.0 V
xns vcc outsnk lssnk vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnis lssnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Native follower
* 77 uA in eight fingers of the replica's size holds the sink gate pole above 100 MHz
xsf vcc lssnk gsnk vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Follower current sink
xisf gsnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kreg_sfn
