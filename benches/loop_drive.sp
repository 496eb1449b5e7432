KoltermReg sink loop gain with the handover drive held engaged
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
* 10 uA drawn out of the sink output must come from the amplifier and the drive at DC, so the
* loop settles with the drive carrying about two thirds of it, in the middle of its range
ihold xreg.outsnk 0 dc 10u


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
