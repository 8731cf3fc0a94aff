* jv_buf_2
.SUBCKT jv_buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP0 b A VPWR VPB pfet_01v8 m=2 w=0.6 l=0.15
MN0 b A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP1 X b VPWR VPB pfet_01v8 m=3 w=0.8 l=0.15
MN1 X b VGND VNB nfet_01v8 m=2 w=0.42 l=0.15
.ENDS jv_buf_2
