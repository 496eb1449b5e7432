KoltermReg model fit: amplifier output currents and slew boosts against the error
* vtt (the sense line) is swept 150 mV either side of VDDQ/2. Harness a holds both outputs,
* harness b frees the source output so it falls onto its clamp, harness c frees the sink output.
* The current into harness a's held sink output contains the handover drive's rest current, and
* harness b's the drive that its falling source output sets off; both are read apart. Harness a's
* source device, its gate held, gives the rise of its threshold with its source.
* The held levels vh_src and vh_snk come from the sweep deck (1 mA in each pass device).
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
vmid mid 0 {vddq/2}
* the sweep: a ramp of 1.5 mV/us (see sweep.sp)
vx vtt mid pwl(0 -150m 2u -150m 202u 150m)

* both outputs held
vhsa outsrca 0 {vh_src}
vhka outsnka 0 {vh_snk}
vdpa vddqpa 0 {vddq}
xa vcc vddq vddqpa vtt vrefa outsrca outsnka gsrca gsnka zsrca zsnka 0 kreg_fit
xca outsrca zsrca outsnka zsnka 0 kreg_comp
* the handover drive's current into outsnka, read through a copy of its output mirror (sized as in
* drive.sp) on a copy of its gate line, because the extracted core keeps the net drvg but not the
* device names
edga drvga 0 xa.xcore.drvg 0 1
vdra drva 0 {vh_snk}
xdra drva drvga vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l} m={mirror_m} mult={mirror_m}
+ ad={0.29*mirror_w} as={0.29*mirror_w} pd={2*mirror_w+0.58} ps={2*mirror_w+0.58}

* source output free, sink output held
vhkb outsnkb 0 {vh_snk}
vdpb vddqpb 0 {vddq}
xb vcc vddq vddqpb vtt vrefb outsrcb outsnkb gsrcb gsnkb zsrcb zsnkb 0 kreg_fit
xcb outsrcb zsrcb outsnkb zsnkb 0 kreg_comp
edgb drvgb 0 xb.xcore.drvg 0 1
vdrb drvb 0 {vh_snk}
xdrb drvb drvgb vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l} m={mirror_m} mult={mirror_m}
+ ad={0.29*mirror_w} as={0.29*mirror_w} pd={2*mirror_w+0.58} ps={2*mirror_w+0.58}

* sink output free, source output held
vhsc outsrcc 0 {vh_src}
vdpc vddqpc 0 {vddq}
xc vcc vddq vddqpc vtt vrefc outsrcc outsnkc gsrcc gsnkc zsrcc zsnkc 0 kreg_fit
xcc outsrcc zsrcc outsnkc zsnkc 0 kreg_comp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vtt is held, so both loops are open and the operating point converges by gmin stepping
tran 50n 202u 2u 100n
* current that each circuit drives into a held output
let isrca = i(vhsa)
let isnka = i(vhka)
let isnkb = i(vhkb)
let isrcc = i(vhsc)
let idrva = i(vdra)
let idrvb = i(vdrb)
let ipsrca = -i(vdpa)
wrdata amp.dat v(vtt,mid) isrca isnka isnkb isrcc v(outsrcb) v(outsnkc) idrva ipsrca v(gsrca) idrvb
.endc
.end
