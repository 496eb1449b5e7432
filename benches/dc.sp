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
* Plateaus of 8 us from -10 to +10 mA in 1 mA steps, read at their ends, stand in for a DC sweep.
* The first starts 25 us after VCC reaches 90%, when start-up is over at every corner and sample.
* The DC solver lost the operating branch at cold corners and landed on a solution with both
* pass devices off.
iload vtt 0 pwl(0 0 37u 0 37.2u -10m
+ 45u -10m 45.2u -9m 53u -9m 53.2u -8m 61u -8m 61.2u -7m 69u -7m 69.2u -6m 77u -6m 77.2u -5m
+ 85u -5m 85.2u -4m 93u -4m 93.2u -3m 101u -3m 101.2u -2m 109u -2m 109.2u -1m 117u -1m 117.2u 0
+ 125u 0 125.2u 1m 133u 1m 133.2u 2m 141u 2m 141.2u 3m 149u 3m 149.2u 4m 157u 4m 157.2u 5m
+ 165u 5m 165.2u 6m 173u 6m 173.2u 7m 181u 7m 181.2u 8m 189u 8m 189.2u 9m 197u 9m 197.2u 10m)

.control
set num_threads=1
save v(vtt) v(vddq)
tran 50n 205u 0 50n
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(vtt) v(vddq)

* read each plateau at its end
let err = 0
let k = 0
while k < 21
  let tend = 44.9u + 8u * k
  meas tran vend find v(vtt) at=$&tend
  meas tran hend find v(vddq) at=$&tend
  let err = max(err, abs(vend - hend / 2))
  let k = k + 1
end
let err_abs_mv = 1000 * err
echo "err_abs_mv = $&err_abs_mv"
.endc
.end
