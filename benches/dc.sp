KoltermReg static error over the DC load range
.include ../cells/kreg_top.sp

* supplies through their series resistance, VCC ramped from 1 us
vvcc vccs 0 pwl(0 0 1u 0 11u {vdd})
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* Load stepped through its range
* Plateaus of 8 us from -10 to +10 mA in 1 mA steps, read at their ends, stand in for a DC sweep:
* the DC solver lost the operating branch at cold corners and landed on a solution with both
* pass devices off.
iload vtt 0 pwl(0 0 22u 0 22.2u -10m
+ 30u -10m 30.2u -9m 38u -9m 38.2u -8m 46u -8m 46.2u -7m 54u -7m 54.2u -6m 62u -6m 62.2u -5m
+ 70u -5m 70.2u -4m 78u -4m 78.2u -3m 86u -3m 86.2u -2m 94u -2m 94.2u -1m 102u -1m 102.2u 0
+ 110u 0 110.2u 1m 118u 1m 118.2u 2m 126u 2m 126.2u 3m 134u 3m 134.2u 4m 142u 4m 142.2u 5m
+ 150u 5m 150.2u 6m 158u 6m 158.2u 7m 166u 7m 166.2u 8m 174u 8m 174.2u 9m 182u 9m 182.2u 10m)

.control
set num_threads=1
save v(vtt) v(vddq)
tran 50n 190u 0 50n

* read each plateau at its end
let err = 0
let k = 0
while k < 21
  let tend = 29.9u + 8u * k
  meas tran vend find v(vtt) at=$&tend
  meas tran hend find v(vddq) at=$&tend
  let err = max(err, abs(vend - hend / 2))
  let k = k + 1
end
let err_abs_mv = 1000 * err
echo "err_abs_mv = $&err_abs_mv"
.endc
.end
