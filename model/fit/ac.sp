KoltermReg model fit: admittances of the output nodes, the compensation and the capacitor
* Harness a drives outsrc with both outputs held, harness b drives outsnk; vtt follows harness a's
* vref, inside the dead band. Harness c holds both outputs and drives its own vtt, so the currents
* into its outputs give the amplifier's transconductance and its pole. The compensation and the
* output capacitor are driven alone.
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
evtt vtt 0 vrefa 0 1

vhsa outsrca 0 dc {vh_src} ac 1
vhka outsnka 0 {vh_snk}
vdpa vddqpa 0 {vddq}
xa vcc vddq vddqpa vtt vrefa outsrca outsnka gsrca gsnka zsrca zsnka 0 kreg_fit
vzsa zsrca 0 0
vzka zsnka 0 0

vhsb outsrcb 0 {vh_src}
vhkb outsnkb 0 dc {vh_snk} ac 1
vdpb vddqpb 0 {vddq}
xb vcc vddq vddqpb vtt vrefb outsrcb outsnkb gsrcb gsnkb zsrcb zsnkb 0 kreg_fit
vzsb zsrcb 0 0
vzkb zsnkb 0 0

* vtt driven, both outputs held
evtc vttm 0 vrefa 0 1
vxc vttc vttm dc 0 ac 1
vhsc outsrcc 0 {vh_src}
vhkc outsnkc 0 {vh_snk}
vdpc vddqpc 0 {vddq}
xc vcc vddq vddqpc vttc vrefc outsrcc outsnkc gsrcc gsnkc zsrcc zsnkc 0 kreg_fit
vzsc zsrcc 0 0
vzkc zsnkc 0 0

* compensation, both sides driven
vcs cs 0 dc 0 ac 1
vck ck 0 dc 0 ac 1
xcomp cs zcs ck zck 0 kreg_comp

* output capacitor
vco co 0 dc 0 ac 1
xcout co 0 kreg_cout

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vtt is held, so both loops are open and the operating point converges by gmin stepping
ac dec 10 1k 1g
* admittance seen by each source: the current it drives into its node
let ysre = real(-i(vhsa))
let ysim = imag(-i(vhsa))
let ykre = real(-i(vhkb))
let ykim = imag(-i(vhkb))
let gsre = real(v(gsrca))
let gsim = imag(v(gsrca))
let gkre = real(v(gsnkb))
let gkim = imag(v(gsnkb))
let csre = real(-i(vcs))
let csim = imag(-i(vcs))
let ckre = real(-i(vck))
let ckim = imag(-i(vck))
let core = real(-i(vco))
let coim = imag(-i(vco))
* transconductance: the current that each amplifier output drives into its held output
let asre = real(i(vhsc))
let asim = imag(i(vhsc))
let akre = real(i(vhkc))
let akim = imag(i(vhkc))
wrdata ac.dat ysre ysim ykre ykim gsre gsim gkre gkim csre csim ckre ckim core coim asre asim akre akim
.endc
.end
