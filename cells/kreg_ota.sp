* kreg_ota
.subckt kreg_ota vcc vss vref vttsns vbp vbn vcasn outsrc outsnk

* PMOS reference
* isnk from kreg_bias (2.4 uA) enters five units, the unit of every PMOS source
* every critical PMOS unit is cascoded at the same 0.5 V drop, so the 20:19 step is not lost to
* output conductance (2% between 0.9 V and 2.4 V of drop); vbp is taken at the cascode's drain
xpref1 prefx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref2 prefx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref3 prefx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref4 prefx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpref5 prefx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode at 0.5 uA/um, the density of every PMOS cascode here
xprefc vbp vcasp prefx vcc sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascode bias
* a weak diode puts vcasp 1.55 V under vcc, leaving 0.5 V on the units
* its current is a copy of the vcasn diode, not of vbn: fed from vbn the cascodes and the
* NMOS reference can hold each other off at power-up
xpcasd vcasp vcasp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcasi vcasp vcasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS reference
* four cascoded PMOS units into four NMOS units, so one NMOS unit carries one PMOS unit's current
* the NMOS cascode holds the units at the fold nodes' drain voltage
xpn1 pnx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn2 pnx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn3 pnx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn4 pnx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnc vbn vcasp pnx vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrefc vbn vcasn nrefc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref1 nrefc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 nrefc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref3 nrefc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref4 nrefc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias
* isrc (2.4 uA) into a long diode sets vcasn near 1.25 V, so the fold nodes sit near 0.3 V
xncas vcasn vcasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias decoupling
* gate lines cross the whole core, so each is held by 2 pF of MIM against its rail
xcdp vbp vcc sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xcdn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xcdc vcasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xcdpc vcasp vcc sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* tail
* 120 cascoded units give 60 uA, 30 uA a side
* Groups whose total alone meets another current are one instance with m=N mult=N. The kit divides
* its mismatch draw by sqrt(w l mult), so the group draws the spread of N units; as separate
* instances the whole regulator ran 4.3 times slower. The 20:19 step units stay separate.
xtail tailx vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=120 mult=120 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtailc tail vcasp tailx vcc sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 m=6 mult=6 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair
* 288 um2 a side at W/L 200 keeps gm/Id near 18 at 30 uA and the fold nodes light; each in its own n-well at the tail
xinsns foldsrc vttsns tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.2 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinref foldsnk vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1.2 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair current sinks
* 60 NMOS units a side take exactly the pair's standing 30 uA, unskewed
xcansrc foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=60 mult=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcansnk foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=60 mult=60 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes
* 20 uA each in weak inversion puts the fold node pole near 100 MHz
xcassrc outsrc vcasn foldsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcassnk outsnk vcasn foldsnk vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* branch sinks, 40 side
* 20 separate NMOS units a side (10 uA) pull each output down against 19 PMOS units: the 40:38 step
xbrsrc1 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc2 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc3 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc4 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc5 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc6 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc7 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc8 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc9 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc10 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc11 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc12 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc13 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc14 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc15 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc16 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc17 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc18 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc19 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsrc20 foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk1 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk2 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk3 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk4 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk5 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk6 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk7 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk8 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk9 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk10 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk11 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk12 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk13 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk14 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk15 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk16 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk17 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk18 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk19 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbrsnk20 foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slew pair
* 10 uA more on both sides of each cascode doubles the pull-up an output has during handover,
* where the compensation capacitor must follow the output; it leaves the 40:38 step alone
xslsrc foldsrc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslsnk foldsnk vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsltsrc topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsltsnk topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output sources, 38 side
* 19 separate PMOS units a side (9.5 uA)
xtopsrc1 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc2 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc3 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc4 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc5 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc6 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc7 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc8 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc9 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc10 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc11 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc12 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc13 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc14 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc15 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc16 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc17 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc18 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsrc19 topxsrc vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk1 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk2 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk3 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk4 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk5 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk6 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk7 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk8 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk9 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk10 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk11 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk12 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk13 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk14 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk15 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk16 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk17 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk18 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopsnk19 topxsnk vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output cascodes
* 19.5 uA at the cascode density; the outputs can rise to 0.7 V under vcc
xtopcsrc outsrc vcasp topxsrc vcc sky130_fd_pr__pfet_g5v0d10v5 w=39 l=1 ad=11.31 as=11.31 pd=78.58 ps=78.58
xtopcsnk outsnk vcasp topxsnk vcc sky130_fd_pr__pfet_g5v0d10v5 w=39 l=1 ad=11.31 as=11.31 pd=78.58 ps=78.58

.ends kreg_ota
