KoltermReg handover drive current at DC loads
.include ../cells/kreg_top.sp

* supplies through their series resistance, VCC ramped from 1 us
vvcc vccs 0 pwl(0 0 1u 0 11u {vdd})
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* load: zero, 10 uA sunk, 10 mA sunk, 8 us each from 37 us
iload vtt 0 pwl(0 0 45u 0 45.2u -10u 53u -10u 53.2u -10m)

* copy of the drive's output group on the drive's own gate line
ecopy drvg 0 xreg.xcore.drvg 0 1
vcopy vccc 0 {vdd}
xcopy vout drvg vccc vccc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
vout vout 0 1.2

.control
set num_threads=1
save v(vtt) i(vout) v(drvg) v(xreg.xcore.drvf)
tran 50n 61u 0 50n
meas tran i0 find i(vout) at=36.9u
meas tran i1 find i(vout) at=44.9u
meas tran i2 find i(vout) at=52.9u
meas tran s2 find v(xreg.xcore.drvf) at=52.9u
meas tran s0 find v(xreg.xcore.drvf) at=36.9u
.endc
.end
