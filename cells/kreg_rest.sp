* kreg_rest
.subckt kreg_rest vcc vss vttsns vbp vbn outsrc outsnk

* source side replica current
* a quarter unit (125 nA) through a two-finger 1:50 replica of the source device sets 6 uA of rest current
xisrc restdsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source device replica
* same L and finger width as the pass device, source on the VTT sense line for the same body bias
* the sense line, not vtt, keeps the rest chain inside the loop that the loop bench breaks
xrpsrc restdsrc restgsrc vttsns vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=2 mult=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level shift to the rest level
* its gate also drives the clamp, a copy of it, so the clamp conducts its 0.5 uA with outsrc at restsrc
xlssrc vcc restdsrc restsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsisrc restsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS follower replica
* 1:8 of the follower in width and current, in its own n-well like the follower
xfrsrc vss restsrc restgsrc restgsrc sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfisrc restgsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica loop compensation
* dominant pole of the replica loop at the high-impedance drain
xcdsrc restdsrc vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* source clamp
* one-sided: sources current into outsrc only when it falls to restsrc
xclsrc vcc restdsrc outsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink side replica current
xisnk restdsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink device replica
* one finger, 1:50 of the sink device
xrpsnk restdsnk restgsnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* level shift to the rest level
xlssnk vcc restdsnk restsnk vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlsisnk restsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* native follower replica
* 1:8 of the sink follower in width and current
xfrsnk vcc restsnk restgsnk vss sky130_fd_pr__nfet_05v0_nvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfisnk restgsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica loop compensation
xcdsnk restdsnk vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* sink clamp
xclsnk vcc restdsnk outsnk vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kreg_rest
