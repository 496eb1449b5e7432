* kreg_bias
.subckt kreg_bias vcc vss isrc isnk

* PMOS mirror, self-biased cascode
* unit PMOS at 8/2 runs in moderate inversion, VSG about 1.2 V at 2.5 uA
xpdiode pmid_diode pgate vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes take the unit width at L=1, only headroom matters
xpcdiode pgate pcas pmid_diode vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of the unit PMOS feeding the NMOS diode stack
xpmirror pmid_mirror pgate vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode of the unit width
xpcmirror ncas pcas pmid_mirror vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Cascode bias resistor
* Keep five segments (about 117 kOhm) so that the PMOS mirror devices see about 0.27 V
* of drain-source voltage. The branch current runs through the same poly as the
* degeneration, so the drop follows temperature alone (0.23 V at -20 C, 0.35 V at 110 C).
* 100 um segment of the 117 kOhm string
xrcas1 pgate rcas1 vss sky130_fd_pr__res_high_po w=1.41 l=100
* 100 um segment
xrcas2 rcas1 rcas2 vss sky130_fd_pr__res_high_po w=1.41 l=100
* 100 um segment
xrcas3 rcas2 rcas3 vss sky130_fd_pr__res_high_po w=1.41 l=100
* 100 um segment
xrcas4 rcas3 rcas4 vss sky130_fd_pr__res_high_po w=1.41 l=100
* 100 um segment
xrcas5 rcas4 pcas vss sky130_fd_pr__res_high_po w=1.41 l=100

* NMOS diode stack
* unit NMOS at 40/2 stays in weak inversion at 2.5 uA, so the current follows kT/q over R
xndiode ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* stacked diode sets the cascode gate one VGS higher, 10/1 fits the 3.0 V headroom
xncdiode ncas ncas ngate vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Ratio device, four units, and degeneration
* unit 1 of 4, a ratio of 4 puts n kT/q ln 4 (about 50 mV) across the resistor
xnratio1 nmid_ratio ngate nres vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* unit 2 of 4
xnratio2 nmid_ratio ngate nres vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* unit 3 of 4
xnratio3 nmid_ratio ngate nres vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* unit 4 of 4
xnratio4 nmid_ratio ngate nres vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* same size as the stacked diode, so both bottom devices see one VGS of drain voltage
xncratio pcas ncas nmid_ratio vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 94 um (about 22 kOhm) puts the typical current at 2.36 uA, the middle of the corner spread
xrdegen nres vss vss sky130_fd_pr__res_high_po w=1.41 l=94

* Sourced output
* copy of the unit PMOS
xpout pmid_out pgate vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode of the unit width
xpcout isrc pcas pmid_out vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sunk output
* copy of the unit NMOS
xnout nmid_out ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode of the stack's size
xncout isnk ncas nmid_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Start-up
* The capacitor lifts the kick node with VCC at power-up, and the kick device pulls the PMOS
* cascode gate low until the reference conducts. The discharge device then holds the kick
* node at vss, so neither device carries current afterwards.
* 15 x 15 um (about 0.45 pF) outweighs the kick node's 25 fF to ground
xckick kick vcc sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 2/1 draws microamps while the kick node is high and leaks under 0.1 nA at 110 C
xkick pcas kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half a unit (about 1.2 uA) beats the ramp current through the capacitor
xdischarge kick ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends kreg_bias
