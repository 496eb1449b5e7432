* kreg_hold
.subckt kreg_hold vcc vss vbp vbn2 isrc isnk vref outsrc outsnk gsrc gsnk relb

* Bias detector
* rdy rises once the PMOS line vbp carries current, which the setter gives it only after vbn is up,
* so every matched pull-down exists by then
xdp rdy vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* an always-on 1.4 uA pull-down keeps rdy low from the first volt of VCC
xdn1 rdy vcc dn2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn2 dn2 vcc dn3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn3 dn3 vcc dn4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn4 dn4 vcc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Start kicks
* Until rdy rises, the NMOS gate line isrc (over 100 pF of unit gates) gets a second 12 uA from
* five copies of the isnk PMOS unit, and the PMOS line vbp (as much again) a second pull-down
* beside the setter, itself gated by isrc, so rdy still cannot rise before the NMOS family is up.
* Both stop once rdy rises, and take no current after.
xkp kp isnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xks isrc rdy kp vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* w 10 l 2 on isrc carries about the setter's 24 uA
xkn kn isrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xkd vbp hold kn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold line
* an inverter of long devices, high from the first volt of VCC until rdy rises; no current flows
* in either state
xhu hold rdy vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhd hold rdy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output holds
* Both amplifier outputs are held at vss until the bias is ready, so no pass device conducts
* while its pull-down group is still missing. w 4 sinks the clamps and pull-ups with under 0.1 V.
xhsrc outsrc hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhsnk outsnk hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate release ramp
* The gate holds let go along a ramp, so gsrc leaves vss over about 1 us instead of jumping to the
* follower's floor near 1 V, where the source device would charge VTT at several mA. Once rdy
* rises, a diode pulls the ramp node quickly down to one threshold, and 0.2 uA then carries it
* through the hold devices' own threshold at about 0.05 V/us.
xrsu rel rdy vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsf rel rdy rfd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsfd rfd rfd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsd rel vbn2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr rel vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Gate holds
* When the reference starts, its start pulse drives the follower current sources to several mA for a
* few hundred ns. w 100 holds gsrc under 0.2 V against that, and the sink gate is held likewise.
xhgsrc gsrc rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xhgsnk gsnk rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Soft start
* vref is held at vss until the gate holds let go, and then rises through the divider's filter (about 1 us),
* so a discharged VTT follows it up and VDDQ sees about 1.3 mA at most. A VCC restart while VTT is
* still charged (the soft start first pulls VTT down), or VDDQ after VCC, draws far more from VDDQ
* for a few us (doc/datasheet.rst, Operating range)
xhref vref rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Drive release
* an inverter on the ramp with a weak pull-up into 1.8 pF, so relb rises over a few us once the
* ramp is under about one NMOS threshold, after the bias lines and the soft start have settled;
* no current flows in either state
xrbu relb rel vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcrb relb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrbd relb rel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends kreg_hold
