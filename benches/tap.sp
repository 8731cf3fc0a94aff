* jv_tap_1: supply current between the rails at vdd
xtap vgnd vpwr jv_tap_1
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
.control
op
let current_pa = abs(i(vpwr)) * 1e12
print current_pa
.endc
.end
