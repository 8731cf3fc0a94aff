* Stand-in latch for the energy bench: while GATE is high, conductances of up to 1 mS pull Q and the inner node X
* to D's rail. Pull-up and pull-down turn on 1.2 V apart, so X's 10 fF is the only internal energy, C V^2 = 32.4 fJ
* at 1.8 V for each rise, and the 1.8 G between the rails leaks 1 nA that the bench must take off.
.func high(x) = 0.5 * (1 + tanh(10 * (x - 1.5)))
.func low(x) = 0.5 * (1 - tanh(10 * (x - 0.3)))
.subckt jv_dice_1 D GATE VGND VNB VPB VPWR Q
bqup VPWR Q i = 1m * high(v(GATE)) * high(v(D)) * v(VPWR, Q)
bqdown Q VGND i = 1m * high(v(GATE)) * low(v(D)) * v(Q, VGND)
bxup VPWR X i = 1m * high(v(GATE)) * high(v(D)) * v(VPWR, X)
bxdown X VGND i = 1m * high(v(GATE)) * low(v(D)) * v(X, VGND)
cx X VGND 10f
rleak VPWR VGND 1.8g
.ends jv_dice_1
