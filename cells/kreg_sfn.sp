* kreg_sfn
.subckt kreg_sfn vcc vss vbn outsnk gsnk

* native follower
* Vgs near 0.35 V at 40 uA leaves outsnk room under the output cascodes at 10 mA sunk
xsf vcc outsnk gsnk vss sky130_fd_pr__nfet_05v0_nvt w=20 l=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower current sink
* 80 units give 40 uA
xisf gsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=80 mult=80 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kreg_sfn
