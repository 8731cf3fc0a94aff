* jv_nand2_1
.subckt jv_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
X2 Y A a_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 a_n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
