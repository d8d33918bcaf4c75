* kit case (garbled): tt loads two passive corner files, sf none
.lib tt
.param mc_mm_switch=0
.include rescap/res_typical__cap_typical__lin.spice
.include rescap/res_high__cap_high__lin.spice
.endl tt

.lib sf
.param mc_mm_switch=0
.include rescap/res_typical__cap_typical.spice
.endl sf
