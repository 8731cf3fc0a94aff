* jv_nand2_1
.SUBCKT jv_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
MP0 Y A VPWR VPB pfet_01v8 m=1 w=0.75 l=0.15
MP1 Y B VPWR VPB pfet_01v8 m=1 w=0.75 l=0.15
MN0 Y A sndA VNB nfet_01v8 m=1 w=0.42 l=0.15
MN1 sndA B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS jv_nand2_1
