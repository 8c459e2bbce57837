* nokit model library, two sections in the layout of the sky130A combined library

* typical corner (tt)
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include "continuous/models_fet.spice"
.include corners/tt.spice
.endl tt

* slow corner (ss)
.lib ss
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_ss.spice
.include "continuous/models_fet.spice"
.endl ss
