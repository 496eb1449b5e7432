KoltermReg start-up with VDDQ present and a 10 us VCC ramp
.include ../cells/kreg_top.sp

* supplies through their series resistance, VCC ramped from 1 us
vvcc vccs 0 pwl(0 0 1u 0 11u {vdd})
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator at zero load, sensed at the output
xreg vcc vddq vddqp vtt vtt 0 kreg_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtt) v(vcc)
tran 20n 45u 0 20n
wrdata startup.dat v(vtt) v(vcc)
.endc
.end
