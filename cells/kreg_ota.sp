* kreg_ota
.subckt kreg_ota vcc vss vref vttsns isnk isrc vbp vbn2 vcasn vcasp outsrc outsnk

* Matched units
* Every standing current that meets at a fold or output node is a multiple of one of two units
* at 0.25 uA in strong inversion: NMOS w 2 l 42 (l 2, 20, 20 in series, about 0.3 V of overdrive)
* on the isrc line and PMOS w 2 l 35 (l 17.5, 17.5, about 0.5 V) on vbp. A group of N units is one
* instance per stacked device with m=N mult=N, so the group draws the spread of its whole area.
* The short top device keeps the channel charge of a long stack off the fold nodes, which cost
* 1.2 pF and a pole near 30 MHz with a long one.

* Unmatched bias lines
* isnk (2.4 uA) out of a short PMOS diode sets vbp2 for the follower sources
xpb2 isnk isnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* a copy into a short NMOS diode sets vbn2 for every sink that no ratio rests on
xpn2 vbn2 isnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS reference
* The reference's 12 uA enters 48 units under a cascode, so the isrc line sets 0.25 uA a unit and
* charges its 45 pF of gate within a few us. Its own error scales every matched current alike.
xnrefc isrc vcasn nrefx vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnref1 nrefx isrc nref2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref2 nref2 isrc nref3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref3 nref3 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode bias
* 2.4 uA into four units stacked as a diode sets vcasn, so every matched NMOS drain sits near the
* units' own saturation voltage (0.3 to 0.5 V over the corners) under a cascode of one density
xpcn vcasn isnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncd1 vcasn vcasn vcd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncd2 vcd2 vcasn vcd3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncd3 vcd3 vcasn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcdn vcasn vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 2.4 uA out of a PMOS diode sets vcasp, so the matched PMOS drains sit 0.3 to 0.6 V under vcc,
* which leaves the outputs the headroom that 10 mA needs at VCC 3.0 V
xncp vcasp vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcasd vcasp vcasp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcdp vcasp vcc sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* NMOS to PMOS ratio
* The one place where the NMOS family sets the PMOS family: 96 NMOS units pull 24 uA out of 96
* PMOS units that form the vbp diode. Both groups are the largest of their kind, because their
* error reaches every output's step in full.
xsetc vbp vcasn setx vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xset1 setx isrc set2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=96 mult=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset2 set2 isrc set3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=96 mult=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset3 set3 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=96 mult=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdc vbp vcasp pdx vcc sky130_fd_pr__pfet_g5v0d10v5 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpd1 pdx vbp pd2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=96 mult=96 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd2 pd2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=96 mult=96 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail
* 144 units (36 uA), 72 units a side
xtail1 tailx vbp tail2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=144 mult=144 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=144 mult=144 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtailc tail vcasp tailx vcc sky130_fd_pr__pfet_g5v0d10v5 w=72 l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58

* Input pair
* W/L 800 keeps the pair in weak inversion (gm/Id near 19 at 18 uA); 200 um2 a side puts its
* offset near 1.2 mV and keeps the fold nodes light. Each device in its own n-well at the tail.
xinsns foldsrc vttsns tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=40 mult=40 ad=1.45 as=1.45 pd=10.29 ps=10.29
xinref foldsnk vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=40 mult=40 ad=1.45 as=1.45 pd=10.29 ps=10.29

* Fold groups
* 132 units a side: 72 take the pair's standing current and 60 pull the output down against the
* 57 units of its pull-up group, the 40:38 step of 3 units (0.75 uA)
xfsrc1 foldsrc isrc fsrc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=132 mult=132 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsrc2 fsrc2 isrc fsrc3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=132 mult=132 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsrc3 fsrc3 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=132 mult=132 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsnk1 foldsnk isrc fsnk2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=132 mult=132 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsnk2 fsnk2 isrc fsnk3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=132 mult=132 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfsnk3 fsnk3 isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=132 mult=132 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fold cascodes
* 15 uA at 0.5 uA/um, the density of every matched NMOS cascode, so all units see one drain voltage
xcassrc outsrc vcasn foldsrc vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcassnk outsnk vcasn foldsnk vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Pull-up groups
* 57 units a side (14.25 uA)
xusrc1 usrcx vbp usrc2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=57 mult=57 ad=0.58 as=0.58 pd=4.58 ps=4.58
xusrc2 usrc2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=57 mult=57 ad=0.58 as=0.58 pd=4.58 ps=4.58
xusnk1 usnkx vbp usnk2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=57 mult=57 ad=0.58 as=0.58 pd=4.58 ps=4.58
xusnk2 usnk2 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=17.5 m=57 mult=57 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output cascodes
* 0.5 uA/um, the density of every matched PMOS cascode
xucsrc outsrc vcasp usrcx vcc sky130_fd_pr__pfet_g5v0d10v5 w=28.5 l=1 ad=8.27 as=8.27 pd=57.58 ps=57.58
xucsnk outsnk vcasp usnkx vcc sky130_fd_pr__pfet_g5v0d10v5 w=28.5 l=1 ad=8.27 as=8.27 pd=57.58 ps=57.58

.ends kreg_ota
