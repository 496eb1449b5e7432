KoltermReg dead-band step of the core at balance
.include ../cells/kreg_bias.sp
.include ../cells/kreg_core.sp

* supply and reference
vvcc vccs 0 {vdd}
rvcc vccs vcc 1
xbias vcc 0 isrc isnk kreg_bias

* pair inputs, tied together at VDDQ/2 for the step
vref refs 0 {vddq/2}
rref refs vref 10
vsns snss 0 {vddq/2}
rsns snss vsns 10

* core, with the sense replicas' source on the sense line and the sink's at ground
xcore vcc 0 vref vsns vsns 0 isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk kreg_core

* output holders, open for the first operating point
vhsrc hsrc 0 0
rhsrc hsrc outsrc 1e12
vhsnk hsnk 0 0
rhsnk hsnk outsnk 1e12

.control
set num_threads=1

* find each output's rest level, held by its clamp
op
let low = v(refs) - 0.3
let high = v(refs) + 0.3
set low = $&low
set high = $&high
let holdsrc = v(outsrc) + 0.09
let holdsnk = v(outsnk) + 0.09
set restsrc = $&v(outsrc)
set restsnk = $&v(outsnk)

* hold each output 90 mV above its rest level, where its clamp is off
alter vhsrc dc = $&holdsrc
alter vhsnk dc = $&holdsnk
alter rhsrc 1
alter rhsnk 1
op
let stepsrc = -1e6 * i(vhsrc)
let stepsnk = -1e6 * i(vhsnk)
set stepsrc = $&stepsrc
set stepsnk = $&stepsnk

* Steer the whole tail to one fold node, then the other, so each output shows its pull-up
* group alone. Every matched current is a multiple of one unit current, so dividing by the
* pull-up groups takes the reference's own spread out of the figure and leaves the ratio error.
alter vsns dc = $low
op
let upsrc = 1e6 * i(vhsrc)
set upsrc = $&upsrc
alter vsns dc = $high
op
let upsnk = 1e6 * i(vhsnk)
set upsnk = $&upsnk

* mean step at the nominal pull-up of 57 units of 0.25 uA
let step_raw_ua = ($stepsrc + $stepsnk) / 2
let step_ua = 14.25 * ($stepsrc + $stepsnk) / ($upsrc + $upsnk)
echo "rest_src_v = $restsrc"
echo "rest_snk_v = $restsnk"
echo "step_src_ua = $stepsrc"
echo "step_snk_ua = $stepsnk"
echo "up_src_ua = $upsrc"
echo "up_snk_ua = $upsnk"
echo "step_raw_ua = $&step_raw_ua"
echo "step_ua = $&step_ua"
.endc
.end
