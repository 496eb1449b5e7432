KoltermReg static error over the DC load range
.include ../cells/kreg_top.sp

* supplies through their series resistance
vvcc vccs 0 {vdd}
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* load
iload vtt 0 dc 0

.control
set num_threads=1
save v(vtt) v(vddq)

* sweep through zero
dc iload -10m 10m 0.25m
let err = abs(v(vtt) - v(vddq) / 2)
let err_abs_mv = 1000 * vecmax(err)
echo "err_abs_mv = $&err_abs_mv"
.endc
.end
