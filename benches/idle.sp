KoltermReg idle currents at zero load after power-up
.include ../cells/kreg_top.sp

* supplies through their series resistance
vvcc vccs 0 pwl(0 0 1u 0 11u {vdd})
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
vvddqp vddqps 0 {vddq}
rvddqp vddqps vddqp 0.5

* regulator at zero load, sensed at the output
xreg vcc vddq vddqp vtt vtt 0 kreg_top

.control
set num_threads=1
save i(vvcc) i(vvddqp)
tran 20n 30u 0 20n

* average over the last 2 us, 17 to 19 us after the VCC ramp, where the rest current has not yet
* settled (it has by 80 us at every corner, and is higher at most)
meas tran ivcc avg i(vvcc) from=28u to=30u
meas tran ivddqp avg i(vvddqp) from=28u to=30u
let iq_ua = -1e6 * ivcc
let shoot_ua = -1e6 * ivddqp
echo "iq_ua = $&iq_ua"
echo "shoot_ua = $&shoot_ua"
.endc
.end
