KoltermReg model fit: the handover drive's gate line under ramps of the source output
* Both outputs are held, outsnk at its 1 mA level (vh_snk). outsrc rises from its rest level
* (vl_src) to its 10 mA level (vh_src) and falls back, in 2 us, 0.6 us and 0.2 us, with a 3 us
* pause after each rise and 5 us after each fall. Harness a leaves drvg free. Harness b holds
* drvg, so the current of its source is the coupling capacitor's.
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
vvtt vtt 0 {vddq/2}
vramp ramp 0 pwl(0 {vl_src} 2u {vl_src} 4u {vh_src} 7u {vh_src} 9u {vl_src} 14u {vl_src}
+ 14.6u {vh_src} 17.6u {vh_src} 18.2u {vl_src} 23.2u {vl_src} 23.4u {vh_src} 26.4u {vh_src}
+ 26.6u {vl_src})

* drvg free
vsa outsrca ramp 0
vka outsnka 0 {vh_snk}
vdpa vddqpa 0 {vddq}
xa vcc vddq vddqpa vtt vrefa outsrca outsnka gsrca gsnka zsrca zsnka 0 kreg_fit
xca outsrca zsrca outsnka zsnka 0 kreg_comp

* Drive current
* The extracted core keeps net names but not device names, so the drive's output group is copied
* here on a copy of drvg, with its drain at the held sink output's level. The fit gives the copy the
* size of xpo in kreg_drive.sp (mirror_w, mirror_l, mirror_m).
edga drvga 0 xa.xcore.drvg 0 1
vdra drva 0 {vh_snk}
xdra drva drvga vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w} l={mirror_l} m={mirror_m} mult={mirror_m}
+ ad={0.29*mirror_w} as={0.29*mirror_w} pd={2*mirror_w+0.58} ps={2*mirror_w+0.58}

* drvg held near its rest level
vsb outsrcb ramp 0
vkb outsnkb 0 {vh_snk}
vdpb vddqpb 0 {vddq}
xb vcc vddq vddqpb vtt vrefb outsrcb outsnkb gsrcb gsnkb zsrcb zsnkb 0 kreg_fit
xcb outsrcb zsrcb outsnkb zsnkb 0 kreg_comp
vdgb xb.xcore.drvg 0 {vdd - 0.7}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vtt is held, so both loops are open and the operating point converges by gmin stepping
tran 1n 32u 0 1n
let idrv = i(vdra)
let icd = i(vdgb)
wrdata drive.dat v(outsrca) v(drvga) idrv icd
.endc
.end
