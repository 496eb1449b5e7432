* kreg_top
.include kreg_div.sp
.include kreg_bias.sp
.include kreg_core.sp
.include kreg_comp.sp
.include kreg_pass.sp
.include kreg_cout.sp

.subckt kreg_top vcc vddq vddqp vtt vttsns vss
xdiv vddq vref vss kreg_div
xbias vcc vss isrc isnk kreg_bias
xcore vcc vss vref vttsns vtt snks isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk kreg_core
xcomp outsrc zsrc outsnk zsnk vss kreg_comp
xpass vddqp gsrc gsnk vtt snks vss kreg_pass
xcout vtt vss kreg_cout

* wire loads
* estimated at 0.1 fF/um of metal 2 over the expected runs between blocks, outside kreg_core;
* the wiring inside the core comes from its extraction
cwvref vref vss 20f
cwgsrc gsrc vss 60f
cwgsnk gsnk vss 60f
cwoutsrc outsrc vss 10f
cwoutsnk outsnk vss 10f
cwzsrc zsrc vss 10f
cwzsnk zsnk vss 10f
cwsns vttsns vss 50f
cwisrc isrc vss 20f
cwisnk isnk vss 20f
cwsnks snks vss 20f
.ends kreg_top
