* jv_fill_1 and jv_fill_2: supply current between the rails at vdd, wells tied as a tap ties them
xfill1 vgnd vgnd vpwr1 vpwr1 jv_fill_1
xfill2 vgnd vgnd vpwr2 vpwr2 jv_fill_2
vpwr1 vpwr1 0 {vdd}
vpwr2 vpwr2 0 {vdd}
vgnd vgnd 0 0
.control
op
let fill_1_current_pa = abs(i(vpwr1)) * 1e12
let fill_2_current_pa = abs(i(vpwr2)) * 1e12
print fill_1_current_pa fill_2_current_pa
.endc
.end
