* kreg_cout
.subckt kreg_cout vtt vss

* array series resistance
* estimated metal 3 and via resistance of a 0.5 mm2 array fed from one edge
rarray vtt plate 0.4

* MIM array
* 1 nF nominal as 550 units of 30 x 30 um (1.82 pF each), 0.5 mm2
xcap plate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=550 mult=550

.ends kreg_cout
