KoltermReg rest replica loops: step responses
.include ../cells/kreg_core.sp

* supply
vvcc vccs 0 {vdd}
rvcc vccs vcc 1

* reference currents at their nominal values, the follower bias stepped by 10% at 40 us
ibsrc vcc isrc 12u
ibsnk isnk 0 pwl(0 2.4u 40u 2.4u 40.01u 2.64u)

* pair inputs at VDDQ/2, the sense line stepped by 10 mV at 20 us
vref refs 0 {vddq/2}
rref refs vref 10
vsns snss 0 pwl(0 {vddq/2} 20u {vddq/2} 20.01u {vddq/2+0.01})
rsns snss vsns 10

* core at rest, both outputs on their clamps
xcore vcc 0 vref vsns vsns 0 isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk kreg_core

.control
set num_threads=1
optran 0 0 0 50n 20u 0
save v(xcore.xrest.restasrc) v(xcore.xrest.restasnk)
tran 2n 60u 15u 2n

* Each loop's excursion beyond its new settled value, in percent of its settled change. The sense
* step moves the source replica's source; the bias step moves the follower replicas' currents.
meas tran src0 avg v(xcore.xrest.restasrc) from=18u to=20u
meas tran src1 avg v(xcore.xrest.restasrc) from=37u to=39.9u
meas tran srcmax max v(xcore.xrest.restasrc) from=20u to=39.9u
meas tran srcmin min v(xcore.xrest.restasrc) from=20u to=39.9u
meas tran snk0 avg v(xcore.xrest.restasnk) from=38u to=40u
meas tran snk1 avg v(xcore.xrest.restasnk) from=57u to=60u
meas tran snkmax max v(xcore.xrest.restasnk) from=40u to=60u
meas tran snkmin min v(xcore.xrest.restasnk) from=40u to=60u
let dsrc = src1 - src0
let dsnk = snk1 - snk0
let oversrc = src1 - srcmin
if dsrc > 0
  let oversrc = srcmax - src1
end
let oversnk = snk1 - snkmin
if dsnk > 0
  let oversnk = snkmax - snk1
end
let over_src_pct = 100 * oversrc / abs(dsrc)
let over_snk_pct = 100 * oversnk / abs(dsnk)
let step_src_mv = 1000 * abs(dsrc)
let step_snk_mv = 1000 * abs(dsnk)
echo "step_src_mv = $&step_src_mv"
echo "step_snk_mv = $&step_snk_mv"
echo "over_src_pct = $&over_src_pct"
echo "over_snk_pct = $&over_snk_pct"
.endc
.end
