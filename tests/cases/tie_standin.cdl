* jv_tie_1 stand-in for the chain bench's tests and trials, until the drawn cell's schematic lands
.SUBCKT jv_tie_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
MN0 gn gn VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 HI gn VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MP1 gp gp VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN1 LO gp VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS jv_tie_1
