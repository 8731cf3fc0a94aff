* Ideal buffers for the measurement path. Each drives its output through a
* 10k resistor, and its output current flows through VPWR, so the supply
* delivers the load's charge on a rising output and takes it back on a fall.
* Each input is 2 fF to VGND.

.subckt rc_buffer A VGND VNB VPB VPWR Y
e1 n VPWR A VPWR 1
c1 A VGND 2f
r1 n Y 10k
.ends

.subckt rc_inverter A VGND VNB VPB VPWR Y
e1 n VPWR A VGND -1
c1 A VGND 2f
r1 n Y 10k
.ends
