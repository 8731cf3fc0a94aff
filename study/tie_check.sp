* Drain voltage at which one jv_tie_1 output device, gate at the far rail, carries 10 uA
* ngspice -b study/tie_check.sp, with PDK_ROOT set; the tie bench's hi_drop_mv and lo_rise_mv at tt should match
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

xp drain_p 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn drain_n vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vdd vdd 0 1.8
vp vdd drain_p 0
vn drain_n 0 0

.control
dc vp 0 0.2 0.0005
meas dc hi_drop when i(vp)=-10u
let hi_drop_mv = hi_drop * 1e3
print hi_drop_mv
dc vn 0 0.2 0.0005
meas dc lo_rise when i(vn)=-10u
let lo_rise_mv = lo_rise * 1e3
print lo_rise_mv
.endc
.end
