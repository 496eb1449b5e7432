* KoltermReg model fit: the harness that every fit deck instantiates
* The regulator's blocks as kreg_top wires them, with vtt, the sense line, both amplifier outputs
* and the zero nodes brought out, so each deck can hold or free them. The sense line is vtt itself.
* pvss is the sink device's ground, brought out so its current reads apart.
.subckt kreg_fit vcc vddq vddqp vtt vref outsrc outsnk gsrc gsnk zsrc zsnk pvss
xdiv vddq vref 0 kreg_div
xbias vcc 0 isrc isnk kreg_bias
xcore vcc 0 vref vtt vtt snks isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk kreg_core
xpass vddqp gsrc gsnk vtt snks pvss kreg_pass
.ends kreg_fit
