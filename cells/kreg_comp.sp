* kreg_comp
.subckt kreg_comp outsrc zsrc outsnk zsnk vss

* source loop capacitor
* 2.6 pF; bottom plate on zsrc
xccsrc outsrc zsrc sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* bottom plate to substrate, estimated at 0.035 fF/um2
cbpsrc zsrc vss 45f

* source loop resistor
* 195 kOhm puts the zero low enough for 50 degrees at 100 uA sourced at every corner
xrcsrc1 zsrc nrcsrc1 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc2 nrcsrc1 nrcsrc2 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc3 nrcsrc2 nrcsrc3 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc4 nrcsrc3 nrcsrc4 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc5 nrcsrc4 nrcsrc5 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc6 nrcsrc5 vss vss sky130_fd_pr__res_high_po w=1.41 l=140

* sink loop capacitor
* 5.4 pF holds 45 degrees from 1 to 10 mA sunk at slown_fastp_cold, where the crossover peaks;
* it costs the return edge of the load step its speed
xccsnk outsnk zsnk sky130_fd_pr__cap_mim_m3_1 w=52 l=52
cbpsnk zsnk vss 95f

* sink loop resistor
* 130 kOhm; more lowers the phase margin at 1 mA sunk at slown_fastp_cold
xrcsnk1 zsnk nrcsnk1 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsnk2 nrcsnk1 nrcsnk2 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsnk3 nrcsnk2 nrcsnk3 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsnk4 nrcsnk3 vss vss sky130_fd_pr__res_high_po w=1.41 l=140

.ends kreg_comp
