* kreg_sfp
.subckt kreg_sfp vcc vss vbp outsrc gsrc

* follower current source
* 80 units give 40 uA
xisf gsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=80 mult=80 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS follower
* in its own n-well tied to gsrc, so VCC has no body path into the source gate
xsf vss outsrc gsrc gsrc sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends kreg_sfp
