KoltermReg model fit: rest levels of both amplifier outputs
* vtt follows vref, so the amplifier sees no error and both outputs rest on their clamps.
* The compensation is attached; the outputs are free.
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
evtt vtt 0 vref 0 1
vdp vddqp 0 {vddq}
vp pvss 0 0
xh vcc vddq vddqp vtt vref outsrc outsnk gsrc gsnk zsrc zsnk pvss kreg_fit
xcomp outsrc zsrc outsnk zsnk 0 kreg_comp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 0 0 0 50n 40u 0
* a 10 us transient from the power-up point, whose last sample is read
tran 10n 10u
let ipsrc = -i(vdp)
let ipsnk = i(vp)
wrdata idle.dat v(outsrc) v(outsnk) v(gsrc) v(gsnk) ipsrc ipsnk v(vref)
.endc
.end
