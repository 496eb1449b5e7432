* kreg_comp
.subckt kreg_comp outsrc zsrc outsnk zsnk vss

* source loop capacitor
* 2 pF, small because it swings with the output during a handover; bottom plate on zsrc
xccsrc outsrc zsrc sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* bottom plate to substrate, estimated at 0.035 fF/um2
cbpsrc zsrc vss 36f

* source loop resistor
* 130 kOhm gives gm_in Rc of about 35 with the triode off
xrcsrc1 zsrc nrsrc1 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc2 nrsrc1 nrsrc2 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc3 nrsrc2 nrsrc3 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsrc4 nrsrc3 vss vss sky130_fd_pr__res_high_po w=1.41 l=140

* sink loop capacitor
* 2.6 pF holds 45 degrees at 10 mA sunk, where two integrators sit below the zero
xccsnk outsnk zsnk sky130_fd_pr__cap_mim_m3_1 w=52 l=52
cbpsnk zsnk vss 36f

* sink loop resistor
xrcsnk1 zsnk nrsnk1 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsnk2 nrsnk1 nrsnk2 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsnk3 nrsnk2 nrsnk3 vss sky130_fd_pr__res_high_po w=1.41 l=140
xrcsnk4 nrsnk3 vss vss sky130_fd_pr__res_high_po w=1.41 l=140

.ends kreg_comp
