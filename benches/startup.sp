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
save v(vtt) v(vcc) i(vvddq)
tran 20n 45u 0 20n
wrdata startup.dat v(vtt) v(vcc)

* Crowbar check over the whole start-up: peak current drawn from VDDQ, and how far VTT rises
* above its final value
meas tran iddq_min min i(vvddq) from=0 to=45u
meas tran vtt_peak max v(vtt) from=0 to=45u
meas tran vtt_final avg v(vtt) from=43u to=45u
let vddq_peak_ma = -1000 * iddq_min
let vtt_over_mv = 1000 * (vtt_peak - vtt_final)
echo "vddq_peak_ma = $&vddq_peak_ma"
echo "vtt_over_mv = $&vtt_over_mv"
.endc
.end
