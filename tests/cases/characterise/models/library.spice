.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice

* Legacy discrete models
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/models_fet.spice
.endl tt_mm

.lib ss
.param MC_MM_SWITCH=0
.include continuous/models_bjt.spice
.endl ss

.lib ff
.param MC_MM_SWITCH=0
.option scale=1e-6
.include continuous/models_fet.spice
.endl ff

.lib sf
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
