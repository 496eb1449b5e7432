* kreg_drive
.subckt kreg_drive vcc vss isrc vbp vcasn vcasp relb drvf drvg outsnk
* replica fold group, 33 units
xf1 drvf isrc f2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=33 mult=33 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf2 f2 isrc f3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=33 mult=33 ad=0.58 as=0.58 pd=4.58 ps=4.58
xf3 f3 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=33 mult=33 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfc drvg vcasn drvf vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=1 ad=2.18 as=2.18 pd=15.58 ps=15.58
* threshold pull-up, 17 units
xu1 ux vbp u2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=17 mult=17 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2 u2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=17 mult=17 ad=0.58 as=0.58 pd=4.58 ps=4.58
xuc drvg vcasp ux vcc sky130_fd_pr__pfet_g5v0d10v5 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
* output mirror
xpd drvg drvg vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo outsnk drvg vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp and its replica
xcl vss vb drvg vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.15 as=0.15 pd=2.0 ps=2.0
xr1 r1 r1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=200 mult=200 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 vb vb r1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xri1 vb isrc ri2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xri2 ri2 isrc ri3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xri3 ri3 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff drvg relb vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kreg_drive
