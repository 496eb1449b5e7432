* kreg_rest
.subckt kreg_rest vcc vss vttsns vbp vbn vbn2 isnk outsrc outsnk

* Source side replica current
* one PMOS unit (0.25 uA) through a 1:16.7 replica of the source device sets 4 uA of rest current
xisrc1 restdsrc vbp risrc2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc2 risrc2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Source device replica
* six fingers of the pass device's 6/0.5, source on the sense line for the same body bias
* the sense line, not vtt, keeps the rest chain inside the loop that the loop bench breaks
xrpsrc rcsrc restgsrc vttsns vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=6 mult=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica drain cascode
* A native device with its gate on the replica's gate holds the replica near the pass device's
* own drain-source voltage (about VTT), because at L 0.5 um the pass device's threshold falls by
* some 100 mV per volt of drain voltage at the cold corners.
xrcsrc restdsrc restgsrc rcsrc vss sky130_fd_pr__nfet_05v0_nvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Buffer to the output level
* its sink is three matched units (0.75 uA), the step that the clamp carries at rest, so the clamp
* and this buffer sit at one gate-source voltage; 16 um2 keeps their offset near 2 mV. Its drain
* sits one diode under vcc like the clamp's, so both see one drain voltage.
xbdsrc bdrsrc bdrsrc vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbsrc bdrsrc restdsrc restasrc vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbisrc1 restasrc vbn rbsrc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbisrc2 rbsrc2 vbn rbsrc3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbisrc3 rbsrc3 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Level shift replica
* one finger of the native shift in kreg_sfp at its current density
xnsrc vcc restasrc restlssrc vss sky130_fd_pr__nfet_05v0_nvt w=0.75 l=2 ad=0.22 as=0.22 pd=2.08 ps=2.08
xnisrc restlssrc vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS follower replica
* one of the follower's eight fingers at the same current, in its own n-well like the follower
xfrsrc vss restlssrc restgsrc restgsrc sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfisrc restgsrc isnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=2 mult=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Replica loop compensation
* 3.6 pF on the high-impedance replica drain: 0.45 pF let the loop overshoot 80% at typical, and
* 1.8 pF 32 to 41% at fast_hot once the core's wiring was extracted
xcdsrc restdsrc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=60

* Source clamp
* a copy of the buffer: sources current into outsrc only when it falls to restasrc
xclsrc cdsrc restdsrc outsrc vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Slew boost into the sink output
* The source clamp's current passes a PMOS diode, and its copy beyond a threshold enters
* outsnk through an NMOS diode; a native one leaks at 110 C, where its threshold falls below zero,
* and pulled 0.75 uA from the output at rest. At rest and in regulation the clamp carries under 3 uA, so the
* threshold sink (4.8 uA) holds the boost node low and the sink output sees nothing. When the
* handover drives the source output hard onto its clamp, up to about 15 uA more lifts the sink output.
xcdrsrc cdsrc cdsrc vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbmsrc bxsnk cdsrc vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtsnk bxsnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbisnk bxsnk bxsnk outsnk vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sink side replica current
xisnk1 restdsnk vbp risnk2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisnk2 risnk2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sink device replica
* eight fingers of the sink device's 150 (1:18.75)
xrpsnk rcsnk restgsnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 m=8 mult=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Replica drain cascode
* gate on the sense line, so the replica's drain sits near VTT like the sink device's
xrcsnk restdsnk vttsns rcsnk vss sky130_fd_pr__nfet_05v0_nvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Buffer to the output level
xbdsnk bdrsnk bdrsnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbsnk bdrsnk restdsnk restasnk vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbisnk1 restasnk vbn rbsnk2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbisnk2 rbsnk2 vbn rbsnk3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbisnk3 rbsnk3 vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=3 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Level shift replica
xnsnk vcc restasnk restlssnk vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnisnk restlssnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Native follower replica
* one of the sink follower's eight fingers at the same current
xfrsnk vcc restlssnk restgsnk vss sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfisnk restgsnk vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Replica loop compensation
xcdsnk restdsnk vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Sink clamp
xclsnk cdsnk restdsnk outsnk vss sky130_fd_pr__nfet_05v0_nvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Slew boost into the source output
xcdrsnk cdsnk cdsnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbmsnk bxsrc cdsnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtsrc bxsrc vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbisrc bxsrc bxsrc outsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kreg_rest
