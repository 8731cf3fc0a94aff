* jv_inv_1
.subckt jv_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
