* jv_tie_1
.subckt jv_tie_1 HI LO VGND VNB VPB VPWR
X0 nlo nlo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 HI nlo VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 nhi nhi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 LO nhi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
