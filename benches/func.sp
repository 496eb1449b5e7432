KoltermReg function: power-up, 0, +10 mA, -10 mA, 0
.include ../cells/kreg_top.sp

* supplies through their series resistance
vvcc vccs 0 pwl(0 0 1u 0 11u {vdd})
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* load with 1 us edges
vmon vtt load 0
iload load 0 pwl(0 0 60u 0 61u 10m 100u 10m 101u -10m 140u -10m 141u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtt) v(vddq) i(vmon)
tran 10n 180u 0 20n
wrdata func.dat v(vtt) v(vddq) i(vmon)
.endc
.end
