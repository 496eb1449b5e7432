* kreg_core
.include kreg_ota.sp
.include kreg_rest.sp
.include kreg_sfp.sp
.include kreg_sfn.sp
.include kreg_sense.sp
.include kreg_hold.sp
.include kreg_drive.sp

.subckt kreg_core vcc vss vref vttsns vtt snks isrc isnk outsrc outsnk gsrc gsnk zsrc zsnk
xota vcc vss vref vttsns isnk isrc vbp vbn2 vcasn vcasp outsrc outsnk kreg_ota
xrest vcc vss vttsns vbp isrc vbn2 isnk outsrc outsnk kreg_rest
xsfp vcc vss vbn2 isnk outsrc gsrc kreg_sfp
xsfn vcc vss vbn2 outsnk gsnk kreg_sfn
xsense vcc vss vtt snks gsrc gsnk zsrc zsnk kreg_sense
xhold vcc vss vbp vbn2 isrc isnk vref outsrc outsnk gsrc gsnk relb kreg_hold
xdrive vcc vss isrc relb outsrc drvg outsnk kreg_drive
.ends kreg_core
