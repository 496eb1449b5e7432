* kreg_comp
.subckt kreg_comp outsrc zsrc outsnk zsnk vss

* source loop capacitor
* 3.2 pF; bottom plate on zsrc
xccsrc outsrc zsrc sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* bottom plate to substrate, estimated at 0.035 fF/um2
cbpsrc zsrc vss 56f

* source loop resistor
* 167 kOhm with 3.2 pF keeps the zero within 5% of where 195 kOhm with 2.6 pF had it, and moves the pole that
* this resistance makes with the wiring of outsrc up; 195 kOhm left 45.9 degrees at 100 uA sourced at
* slown_fastp_cold on the extracted core
xrcsrc1 zsrc nrcsrc1 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrcsrc2 nrcsrc1 nrcsrc2 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrcsrc3 nrcsrc2 nrcsrc3 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrcsrc4 nrcsrc3 nrcsrc4 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrcsrc5 nrcsrc4 nrcsrc5 vss sky130_fd_pr__res_high_po w=1.41 l=120
xrcsrc6 nrcsrc5 vss vss sky130_fd_pr__res_high_po w=1.41 l=120

* sink loop capacitor
* 8.5 pF keeps the adaptive zero at least 1.8 times under the crossover at 10 mA sunk with fast NMOS
* at -20 C, where the cold triode is strongest; a larger one slows the sink side's start from rest
xccsnk outsnk zsnk sky130_fd_pr__cap_mim_m3_1 w=65.3 l=65.3
cbpsnk zsnk vss 149f

* sink loop resistor
* 55 kOhm; with the triode weak at 10 uA sunk it sets the zero's lead there (50 kOhm left 46.5
* degrees at slow_cold and VDDQ 1.98 V), and with the wiring and bottom plate on outsnk and zsnk it
* makes a pole that costs the 1 mA sink loop at slown_fastp_cold (60 kOhm left 45.8 degrees)
xrcsnk1 zsnk nrcsnk1 vss sky130_fd_pr__res_high_po w=1.41 l=59.6
xrcsnk2 nrcsnk1 nrcsnk2 vss sky130_fd_pr__res_high_po w=1.41 l=59.6
xrcsnk3 nrcsnk2 nrcsnk3 vss sky130_fd_pr__res_high_po w=1.41 l=59.6
xrcsnk4 nrcsnk3 vss vss sky130_fd_pr__res_high_po w=1.41 l=59.6

.ends kreg_comp
