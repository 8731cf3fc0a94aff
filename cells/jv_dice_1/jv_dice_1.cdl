* jv_dice_1
.SUBCKT jv_dice_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* storage ring: each node has a pfet from the node before it and an nfet from the node after it
MP0 S0 S3 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN0 S0 S1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP1 S1 S0 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN1 S1 S2 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP2 S2 S1 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN2 S2 S3 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP3 S3 S2 VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN3 S3 S0 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
* GATE buffer, so the stacks switch sharply whatever the slew at the pin
MP15 GB GATE VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN15 GB GATE VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MP16 G GB VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN16 G GB VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
* write stacks: S0 and S2 are pulled low while G is high and D low, S1 and S3 while both are high
MP4 DB D VPWR VPB pfet_01v8 m=1 w=0.42 l=0.15
MN4 DB D VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN5 S0 DB W0 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN6 W0 G VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN7 S2 DB W2 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN8 W2 G VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN9 S1 D W1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN10 W1 G VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MN11 S3 D W3 VNB nfet_01v8 m=1 w=0.42 l=0.15
MN12 W3 G VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
* output driver
MP13 Q S1 VPWR VPB pfet_01v8 m=1 w=0.84 l=0.15
MN13 Q S1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS jv_dice_1
