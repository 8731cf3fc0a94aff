* jv_fill_2: rails and nwell only, no devices
.SUBCKT jv_fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS jv_fill_2
