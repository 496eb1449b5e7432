KoltermReg VCC ripple rejection at 5 mA sourced
.include ../cells/kreg_top.sp

* supplies through their series resistance, ripple on VCC
vvcc vccs 0 dc {vdd} ac 1
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* load
iload vtt 0 dc 5m


.control
set num_threads=1

* Find the operating point by a 40 us power-up transient alone. At the cold corners gmin and
* source stepping fail at full sink current, and their fallback settles where the rest chain
* drives the source device to conduct backwards with VTT far above VDDQ.
optran 0 0 0 50n 40u 0
save v(vtt) v(vcc)
op
ac dec 20 1k 100meg
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(vtt) v(vcc)
let rejection = -20 * log10(abs(v(vtt) / v(vcc)))
meas ac vcc_1mhz_db find rejection at=1meg
.endc
.end
