* kreg_sense
.subckt kreg_sense vcc vss vtt snks gsrc gsnk zsrc zsnk

* source current replica
* 1:500 of the source device (20 uA at 10 mA), sharing its gate and source
xrsrc sensdsrc gsrc vtt vss sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* source mirror
xmdsrc sensdsrc sensdsrc vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmosrc senssrc sensdsrc vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* source triode bias
* the triode follows the diode, so its resistance falls as 1/sqrt(I) of the load
xdsrc senssrc senssrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsrc zsrc senssrc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink current replica
* 1:600 of the sink device, its source on the sink's source node
xrsnk sensdsnk gsnk snks vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* sink mirror
xmdsnk sensdsnk sensdsnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmosnk senssnk sensdsnk vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink triode bias
* the triode sets the zero under the crossover from 1 to 10 mA at every corner
xdsnk senssnk senssnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsnk zsnk senssnk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=1 ad=0.64 as=0.64 pd=5.18 ps=5.18

.ends kreg_sense
