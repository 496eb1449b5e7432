KoltermReg load step: -10 mA to +10 mA and back with 1 us edges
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
vmon vtt load 0
iload load 0 pwl(0 -10m 30u -10m 31u 10m 61u 10m 62u -10m)

.control
set num_threads=1
* Find the operating point at -10 mA by a 40 us power-up transient alone, as the loop bench does:
* on the extracted core gmin and source stepping fail at slown_fastp_cold.
optran 0 0 0 50n 40u 0
set wr_singlescale
set wr_vecnames
save v(vtt) i(vmon)
tran 5n 92u 0 5n
wrdata step.dat v(vtt) i(vmon)
.endc
.end
