* Stand-in model library: each section sets parameters and includes model files, as the kit's does.

* Typical corner
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models.spice
.endl tt

* Slow corner
.lib ss
.param MC_MM_SWITCH=0
.param corner_factor=1
.include continuous/models.spice
.include "corners/ss.spice"
.endl ss
