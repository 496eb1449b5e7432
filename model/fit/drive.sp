KoltermReg model fit: the handover drive's lag behind steps of the error
* Both outputs are held at their 1 mA levels (vh_src, vh_snk, from the sweep deck) and vtt steps
* from VDDQ/2 to 20, 30 and 50 mV above it and back, with 1 ns edges, 2 us apart. The drive's
* current into outsnk is read as in amp.sp.
vvcc vcc 0 {vdd}
vvddq vddq 0 {vddq}
vmid mid 0 {vddq/2}
vx vtt mid pwl(0 0 2u 0 2.001u 20m 4u 20m 4.001u 0 6u 0 6.001u 30m 8u 30m 8.001u 0
+ 10u 0 10.001u 50m 12u 50m 12.001u 0)

vhs outsrc 0 {vh_src}
vhk outsnk 0 {vh_snk}
vdp vddqp 0 {vddq}
xh vcc vddq vddqp vtt vref outsrc outsnk gsrc gsnk zsrc zsnk 0 kreg_fit
xc outsrc zsrc outsnk zsnk 0 kreg_comp

* copy of the drive's output mirror on a copy of its gate line
edg drvg 0 xh.xcore.drvg 0 1
vdr drv 0 {vh_snk}
xdr drv drvg vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* vtt is held, so both loops are open and the operating point converges by gmin stepping
tran 1n 14u 0 1n
let idrv = i(vdr)
wrdata drive.dat v(vtt,mid) idrv
.endc
.end
