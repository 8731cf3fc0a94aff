* FO4 delay balance of a schematic inverter and NAND2 against pfet width
* make study runs it at tt and ss
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option klu
.param wp_inv=1.0 wp_nand=0.75

.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_inv} l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* input a is next to the output, b next to ground
.subckt nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nand} l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp_nand} l=0.15
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

vdd vdd 0 1.8
vin in 0 pulse(0 1.8 100p 50p 50p 1n 2n)

* INVERTER CHAIN, FO4 ON STAGE 3
xi1 in i1 vdd 0 inverter
xi2 i1 i2 vdd 0 inverter
xi3 i2 i3 vdd 0 inverter
xi3a i2 i3a vdd 0 inverter
xi3b i2 i3b vdd 0 inverter
xi3c i2 i3c vdd 0 inverter
xi4 i3 i4 vdd 0 inverter
xi4a i3 i4a vdd 0 inverter
xi4b i3 i4b vdd 0 inverter
xi4c i3 i4c vdd 0 inverter

* NAND CHAINS, SWITCHING A AND SWITCHING B
xa1 in vdd a1 vdd 0 nand
xa2 a1 vdd a2 vdd 0 nand
xa3 a2 vdd a3 vdd 0 nand
xa3a a2 vdd a3a vdd 0 nand
xa3b a2 vdd a3b vdd 0 nand
xa3c a2 vdd a3c vdd 0 nand
xa4 a3 vdd a4 vdd 0 nand
xa4a a3 vdd a4a vdd 0 nand
xa4b a3 vdd a4b vdd 0 nand
xa4c a3 vdd a4c vdd 0 nand
xb1 vdd in b1 vdd 0 nand
xb2 vdd b1 b2 vdd 0 nand
xb3 vdd b2 b3 vdd 0 nand
xb3a vdd b2 b3a vdd 0 nand
xb3b vdd b2 b3b vdd 0 nand
xb3c vdd b2 b3c vdd 0 nand
xb4 b3 vdd b4 vdd 0 nand
xb4a b3 vdd b4a vdd 0 nand
xb4b b3 vdd b4b vdd 0 nand
xb4c b3 vdd b4c vdd 0 nand

.tran 1p 4n

.control
set num_threads=1
foreach width 0.5 0.84 1.0 1.2
  alterparam wp_inv=$width
  foreach nand 0.5 0.75
    alterparam wp_nand=$nand
    reset
    run
    meas tran inv_fall trig v(i2) val=0.9 rise=1 targ v(i3) val=0.9 fall=1
    meas tran inv_rise trig v(i2) val=0.9 fall=1 targ v(i3) val=0.9 rise=1
    meas tran a_fall trig v(a2) val=0.9 rise=1 targ v(a3) val=0.9 fall=1
    meas tran a_rise trig v(a2) val=0.9 fall=1 targ v(a3) val=0.9 rise=1
    meas tran b_fall trig v(b2) val=0.9 rise=1 targ v(b3) val=0.9 fall=1
    meas tran b_rise trig v(b2) val=0.9 fall=1 targ v(b3) val=0.9 rise=1
    let inv_skew = 200 * (inv_rise - inv_fall) / (inv_rise + inv_fall)
    let a_skew = 200 * (a_rise - a_fall) / (a_rise + a_fall)
    let b_skew = 200 * (b_rise - b_fall) / (b_rise + b_fall)
    echo "wp_inv $width wp_nand $nand"
    print inv_skew a_skew b_skew
  end
end
.endc
.end
