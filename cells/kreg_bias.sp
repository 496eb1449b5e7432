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
xpout pmid_out pgate vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode of the unit width
xpcout isrc pcas pmid_out vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Sunk output
* copy of the unit NMOS
xnout nmid_out ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode of the stack's size
xncout isnk ncas nmid_out vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Start-up
* The pull-up holds the sense node high while the reference is off, and the start device then
* pulls the PMOS cascode gate low. Once the reference runs, the mirror device holds the sense node
* under 10 mV and the start device carries only its leakage. The pull-up's gate is on ncas, so it
* is fully on while the reference is off and weaker once it runs.
* 0.42/20 passes 0.1 uA at typical once running, 0.4 uA at 110 C and under 1 nA cold
xpull sense ncas vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* copy of the unit NMOS, at least eight times the pull-up's current at every corner
xsense sense ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1/2 leaks about 20 pA at 110 C, and the string above pcas limits its pull to a few uA
xstart pcas sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kreg_bias
