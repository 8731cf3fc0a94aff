* jv_tie_1: output levels under a 10 uA load towards the other rail, and the supply current unloaded
xtie hi lo vgnd vgnd vpwr vpwr jv_tie_1
xloaded hi_loaded lo_loaded vgnd vgnd vpwr_loaded vpwr_loaded jv_tie_1
ihi hi_loaded vgnd 10u
ilo vgnd lo_loaded 10u
vpwr vpwr 0 {vdd}
vpwr_loaded vpwr_loaded 0 {vdd}
vgnd vgnd 0 0
.control
op
let hi_drop_mv = (v(vpwr_loaded) - v(hi_loaded)) * 1e3
let lo_rise_mv = v(lo_loaded) * 1e3
let current_pa = abs(i(vpwr)) * 1e12
print hi_drop_mv lo_rise_mv current_pa
.endc
.end
