KoltermReg bias restart after a VCC dip
.include ../cells/kreg_bias.sp

* Supply up in 10 us, settled by 40 us, then 10 us at 1.5 V with 1 us edges
vsupply supply 0 pwl(0 0 1u 0 11u {vdd} 40u {vdd} 41u 1.5 51u 1.5 52u {vdd})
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
save v(vcc) i(vmeas) i(vsink) v(xbias.sense)

* Cap the step at 50 ns, so the 1 us edges are followed
tran 20n 92u 0 50n

* Average the outputs before the dip and at the end, and find the low point and the sense peak
meas tran before avg i(vmeas) from=35u to=40u
meas tran isrc avg i(vmeas) from=87u to=92u
meas tran isnk avg i(vsink) from=87u to=92u
meas tran dip_low min i(vmeas) from=41u to=52u
meas tran sense_peak max v(xbias.sense) from=40u to=92u
let before_ua = before*1e6
let isrc_ua = isrc*1e6
let isnk_ua = isnk*1e6
let dip_low_ua = dip_low*1e6
echo "before_ua = $&before_ua"
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"
echo "dip_low_ua = $&dip_low_ua"
echo "sense_peak_v = $&sense_peak"

* Write the supply and the sourced current for the settling check
set wr_singlescale
set wr_vecnames
wrdata bias_dip.dat v(vcc) i(vmeas)
.endc
.end
