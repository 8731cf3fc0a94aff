* jv_tie_1
.SUBCKT jv_tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
MN0 nlo nlo VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 HI nlo VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP1 nhi nhi VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN1 LO nhi VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS jv_tie_1
