* a made-up flat latch netlist with its storage nets labelled
.subckt latch_cell D GATE VGND VNB VPB VPWR Q
X0 s0 s3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 S1 s0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 s2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 Q S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 s3 VGND 1e-16
.ends latch_cell
.subckt other_cell A Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends other_cell
