* jv_maj3_1
.SUBCKT jv_maj3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
MN0 y C nm VNB nfet_01v8 m=1 w=0.42 l=0.15
MN1 nm A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN2 nm B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN3 y B ns VNB nfet_01v8 m=1 w=0.42 l=0.15
MN4 ns A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP0 pm C VPWR VPB pfet_01v8 m=1 w=0.875 l=0.15
MP1 y A pm VPB pfet_01v8 m=1 w=0.875 l=0.15
MP2 y B pm VPB pfet_01v8 m=1 w=0.875 l=0.15
MP3 y A ps VPB pfet_01v8 m=1 w=0.875 l=0.15
MP4 ps B VPWR VPB pfet_01v8 m=1 w=0.875 l=0.15
MN5 X y VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP5 X y VPWR VPB pfet_01v8 m=1 w=0.84 l=0.15
.ENDS jv_maj3_1
