KoltermReg model fit: pass devices, followers and triodes against one swept amplifier output
* Harness a sweeps outsrc and leaves outsnk free at rest; harness b the reverse. vtt is held at
* VDDQ/2, each zero node at 10 mV, so the triode's current gives its resistance (Rc is not attached).
* Harnesses e and f repeat a and b with the zero node at -100 mV, where the triode conducts far
* more, as it does while Cc pulls the zero node down on a fast edge.
* Harnesses c and d pull 10 uA per volt of a ramp of their own (0 to 30 uA) out of outsrc and outsnk,
* which their rest clamps supply on top of what their amplifier pulls, so the clamp law reaches down
* to the rest currents.
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
vvtt vtt 0 {vddq/2}
* the sweep: a ramp of 13.5 mV/us, slow enough that every node holds its DC level within the
* accuracy of the fit (a DC sweep needs gmin stepping at each point under signoff's ngspice settings)
vsw sw 0 pwl(0 0.3 2u 0.3 202u 3.0)
vpull pull 0 pwl(0 0 2u 0 202u 3.0)

* source side
vdpa vddqpa 0 {vddq}
vosa outsrca sw 0
vzsa zsrca 0 10m
vzka zsnka 0 0
vpa pvssa 0 0
xa vcc vddq vddqpa vtt vrefa outsrca outsnka gsrca gsnka zsrca zsnka pvssa kreg_fit

* sink side
vdpb vddqpb 0 {vddq}
vokb outsnkb sw 0
vzsb zsrcb 0 0
vzkb zsnkb 0 10m
vpb pvssb 0 0
xb vcc vddq vddqpb vtt vrefb outsrcb outsnkb gsrcb gsnkb zsrcb zsnkb pvssb kreg_fit

* source side, zero node low
vdpe vddqpe 0 {vddq}
vose outsrce sw 0
vzse zsrce 0 -100m
vzke zsnke 0 0
vpe pvsse 0 0
xe vcc vddq vddqpe vtt vrefe outsrce outsnke gsrce gsnke zsrce zsnke pvsse kreg_fit

* sink side, zero node low
vdpf vddqpf 0 {vddq}
vokf outsnkf sw 0
vzsf zsrcf 0 0
vzkf zsnkf 0 -100m
vpf pvssf 0 0
xf vcc vddq vddqpf vtt vreff outsrcf outsnkf gsrcf gsnkf zsrcf zsnkf pvssf kreg_fit

* source clamp
vdpc vddqpc 0 {vddq}
gpc outsrcc 0 pull 0 10u
xc vcc vddq vddqpc vtt vrefc outsrcc outsnkc gsrcc gsnkc zsrcc zsnkc 0 kreg_fit
xcc outsrcc zsrcc outsnkc zsnkc 0 kreg_comp

* sink clamp
vdpd vddqpd 0 {vddq}
gpd outsnkd 0 pull 0 10u
xd vcc vddq vddqpd vtt vrefd outsrcd outsnkd gsrcd gsnkd zsrcd zsnkd 0 kreg_fit
xcd outsrcd zsrcd outsnkd zsnkd 0 kreg_comp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vtt is held, so both loops are open and the operating point converges by gmin stepping
tran 50n 202u 2u 100n
let ipsrc = -i(vdpa)
let ipsnk = i(vpb)
let itsrc = -i(vzsa)
let itsnk = -i(vzkb)
let ipsrce = -i(vdpe)
let itsrce = -i(vzse)
let ipsnkf = i(vpf)
let itsnkf = -i(vzkf)
wrdata sweep.dat v(sw) v(gsrca) ipsrc itsrc v(gsnkb) ipsnk itsnk v(outsrcc) v(outsnkd) ipsrce itsrce ipsnkf itsnkf v(pull)
.endc
.end
