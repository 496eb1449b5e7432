KoltermReg load step: -10 mA to +10 mA, held 3 us, and back, with 1 us edges
.include ../cells/kreg_top.sp

* supplies through their series resistance
vvcc vccs 0 {vdd}
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* Load
* The return edge comes 3 us after the rise, once VTT has settled but before every slow node in
* the core has, so the figure shows whether the return edge depends on how long the load was held.
vmon vtt load 0
iload load 0 pwl(0 -10m 30u -10m 31u 10m 34u 10m 35u -10m)

.control
set num_threads=1
* operating point at -10 mA by a 40 us power-up transient, as in the step bench
optran 0 0 0 50n 40u 0
set wr_singlescale
set wr_vecnames
save v(vtt) i(vmon)
tran 5n 65u 0 5n
wrdata step.dat v(vtt) i(vmon)
.endc
.end
