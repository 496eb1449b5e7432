KoltermReg loop gain with the handover drive's diode held on
.include ../cells/kreg_top.sp

* supplies through their series resistance
vvcc vccs 0 {vdd}
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator with the loop broken at the sense input
xreg vcc vddq vddqp vtt sns 0 kreg_top
vinject sns vtt dc 0 ac 1

* load
iload vtt 0 dc {iload}

* Drive held engaged
* 0.5 uA drawn out of the drive's gate line turns its diode on, so the capacitor from the source
* output reaches the sink output through the 1:24 mirror at about 12 uA, as during a handover
ihold xreg.xcore.drvg 0 dc 0.5u

.control
set num_threads=1

* Find the operating point by a 40 us power-up transient alone. At the cold corners gmin and
* source stepping fail at full sink current, and their fallback settles where the rest chain
* drives the source device to conduct backwards with VTT far above VDDQ.
optran 0 0 0 50n 40u 0
set wr_singlescale
set wr_vecnames
save v(vtt) v(sns)
op
ac dec 40 1 1g
wrdata loop.dat v(vtt) v(sns)
.endc
.end
