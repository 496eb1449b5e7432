* kreg_sfn
.subckt kreg_sfn vcc vss vbn2 outsnk gsnk

* Level shift
xns vcc outsnk lssnk vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnis lssnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Native follower
* 77 uA holds the sink gate pole near 200 MHz against about 1.1 pF
xsf vcc lssnk gsnk vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Follower current sink
xisf gsnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kreg_sfn
