KoltermReg dead-band step of the core at balance
.include ../cells/kreg_core.sp

* supply
vvcc vccs 0 {vdd}
rvcc vccs vcc 1

* Reference currents
* The core is fed the reference's nominal currents, so the figure holds the core's own spread.
* kreg_bias has rows of its own, and its spread scales every current of the core alike.
ibsrc vcc isrc 12u
rbsrc vcc isrc 100meg
ibsnk isnk 0 2.4u
rbsnk isnk 0 100meg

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

* mean of the two outputs' net pull-down currents
let step_ua = ($stepsrc + $stepsnk) / 2
echo "rest_src_v = $restsrc"
echo "rest_snk_v = $restsnk"
echo "step_src_ua = $stepsrc"
echo "step_snk_ua = $stepsnk"
echo "step_ua = $&step_ua"
.endc
.end
