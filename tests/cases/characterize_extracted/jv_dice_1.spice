* Stand-in latch for the constraint copies: a switch samples D onto S0 while GATE is above 1 V,
* and a smooth comparator drives Q from S0. The switch's 10k into 5 fF gives a setup near 35 ps,
* and a pulse that peaks at half supply never closes it. S1 to S3 carry the storage labels.
.model gate_switch sw vt=1.0 vh=0.01 ron=10k roff=1e12
.subckt jv_dice_1 D GATE VGND VNB VPB VPWR Q
sw0 D S0 GATE VGND gate_switch
c0 S0 VGND 5f
b0 S2 VGND v = v(VPWR) * 0.5 * (1 + tanh(50 * (v(S0) - 0.9)))
b1 S1 VGND v = v(VPWR) - v(S2)
r1 S1 S3 1k
r2 S2 Q 1k
c1 Q VGND 1f
.ends jv_dice_1
