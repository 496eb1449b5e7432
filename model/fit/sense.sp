KoltermReg model fit: the triodes' delay behind a step of the pass current
* As sweep.sp, but each swept output steps from the level of 10 mA (vh_src, vh_snk) down to its
* rest level (vl_src, vl_snk) and back, with 10 ns edges; the other output rests.
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
vvtt vtt 0 {vddq/2}

* source side
vdpa vddqpa 0 {vddq}
vosa outsrca 0 pwl(0 {vh_src} 2u {vh_src} 2.01u {vl_src} 8u {vl_src} 8.01u {vh_src})
vzsa zsrca 0 10m
vzka zsnka 0 0
vpa pvssa 0 0
xa vcc vddq vddqpa vtt vrefa outsrca outsnka gsrca gsnka zsrca zsnka pvssa kreg_fit

* sink side
vdpb vddqpb 0 {vddq}
vokb outsnkb 0 pwl(0 {vh_snk} 2u {vh_snk} 2.01u {vl_snk} 8u {vl_snk} 8.01u {vh_snk})
vzsb zsrcb 0 0
vzkb zsnkb 0 10m
vpb pvssb 0 0
xb vcc vddq vddqpb vtt vrefb outsrcb outsnkb gsrcb gsnkb zsrcb zsnkb pvssb kreg_fit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vtt is held, so both loops are open and the operating point converges by gmin stepping
tran 1n 12u 0 2n
let ipsrc = -i(vdpa)
let ipsnk = i(vpb)
let itsrc = -i(vzsa)
let itsnk = -i(vzkb)
wrdata sense.dat ipsrc itsrc ipsnk itsnk
.endc
.end
