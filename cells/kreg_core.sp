* kreg_core
.include kreg_ota.sp
.include kreg_rest.sp
.include kreg_sfp.sp
.include kreg_sfn.sp
.include kreg_sense.sp

.subckt kreg_core vcc vss vref vttsns vtt snks isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk
xota vcc vss vref vttsns isnk vbn isrc outsrc outsnk kreg_ota
xrest vcc vss vttsns isnk vbn outsrc outsnk kreg_rest
xsfp vcc vss isnk outsrc gsrc kreg_sfp
xsfn vcc vss vbn outsnk gsnk kreg_sfn
xsense vcc vss vtt snks gsrc gsnk zsrc zsnk kreg_sense
.ends kreg_core
