KoltermReg bias start-up
.include ../cells/kreg_bias.sp

* Supply ramp, 0 to vdd in 10 us from 1 us
vsupply supply 0 pwl(0 0 1u 0 11u {vdd})
rsupply supply vcc 1

xbias vcc 0 isrc isnk kreg_bias

vmeas isrc nload 0
xnload1 nload nload nl2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload2 nl2 nload nl3 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnload3 nl3 nload 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=48 mult=48 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsink pload isnk 0
xpload pload pload vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
save v(vcc) i(vmeas) i(vsink) @m.xbias.xstart.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbias.xpull.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 20n 40u 0 20n

* Average the settled outputs, the start device and the sense pull-up
meas tran isrc avg i(vmeas) from=35u to=40u
meas tran isnk avg i(vsink) from=35u to=40u
meas tran istart avg @m.xbias.xstart.msky130_fd_pr__nfet_g5v0d10v5[id] from=35u to=40u
meas tran ipull avg @m.xbias.xpull.msky130_fd_pr__pfet_g5v0d10v5[id] from=35u to=40u
let isrc_ua = isrc*1e6
let isnk_ua = isnk*1e6
let startup_na = abs(istart)*1e9
let sense_na = abs(ipull)*1e9
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"
echo "startup_na = $&startup_na"
echo "sense_na = $&sense_na"

* Write the supply and the sourced current for the settling check
set wr_singlescale
set wr_vecnames
wrdata bias.dat v(vcc) i(vmeas)
.endc
.end
