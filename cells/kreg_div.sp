* kreg_div
.subckt kreg_div vddq vref vss

* upper string
* four 25 kOhm units of res_high_po (w 1.41, about 330 Ohm a square) for 100 kOhm, 9 uA at 1.8 V
xru1 vddq nu1 vss sky130_fd_pr__res_high_po w=1.41 l=105
xru2 nu1 nu2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xru3 nu2 nu3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xru4 nu3 vref vss sky130_fd_pr__res_high_po w=1.41 l=105

* lower string
xrl1 vref nl1 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrl2 nl1 nl2 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrl3 nl2 nl3 vss sky130_fd_pr__res_high_po w=1.41 l=105
xrl4 nl3 vss vss sky130_fd_pr__res_high_po w=1.41 l=105

* reference filter
* 20 pF against 50 kOhm keeps the pair from kicking vref on a fast step, and sets the 1 us soft
* start when the core releases vref at power-up
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends kreg_div
