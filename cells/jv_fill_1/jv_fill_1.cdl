* jv_fill_1: rails and nwell only, no devices
.SUBCKT jv_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS jv_fill_1
