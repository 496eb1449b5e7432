KoltermReg handover drive current at DC loads
.include ../cells/kreg_top.sp

* supplies through their series resistance, VCC ramped from 1 us
vvcc vccs 0 pwl(0 0 1u 0 11u {vdd})
rvcc vccs vcc 1
vvddq vddqs 0 {vddq}
rvddq vddqs vddq 10
rvddqp vddqs vddqp 0.5

* regulator, sensed at the load
xreg vcc vddq vddqp vtt vtt 0 kreg_top

* Load: zero, 10 uA sunk and 10 mA sunk
* After a step that pulls the source output down, the drive's diode recharges its 1 pF on its own
* falling current, so the drive decays as about 24 C nVt / t (0.1 uA 8 us after the step): each
* plateau lasts 30 us, and zero load is read 34 us after VCC's ramp.
iload vtt 0 pwl(0 0 45u 0 45.2u -10u 75u -10u 75.2u -10m)

* Drive current
* The extracted core keeps net names but not device names, so the drive's output group xpo is
* copied here on the drive's own gate line drvg, with its source at VCC and its drain 1.6 V under
* it, near the sink output's level at DC loads. The copy's current is the drive's current into
* outsnk; the copy draws a mismatch sample of its own.
ecopy drvg 0 xreg.xcore.drvg 0 1
vcopy vccc 0 {vdd}
xcopy vout drvg vccc vccc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
vout vout 0 {vdd - 1.6}

* Matched unit
* a copy of one NMOS unit of the 40:38 groups on the reference line isrc, so the drive's current is
* counted in units of the corner's own step (three units)
eunit isrcc 0 xreg.isrc 0 1
xunit1 vunit isrcc unit2 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2 unit2 isrcc unit3 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 unit3 isrcc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit vunit 0 0.5

.control
set num_threads=1
save v(vtt) i(vout) i(vunit)
tran 50n 105u 0 50n

* read each plateau at its end
meas tran izero find i(vout) at=44.9u
meas tran ilight find i(vout) at=74.9u
meas tran iheavy find i(vout) at=104.9u
meas tran iunit find i(vunit) at=104.9u
let drive_ua = 1e6 * max(abs(izero), max(abs(ilight), abs(iheavy)))
let step_ua = 3e6 * abs(iunit)
let drive_step = drive_ua / step_ua
echo "drive_ua = $&drive_ua"
echo "step_ua = $&step_ua"
echo "drive_step = $&drive_step"
.endc
.end
