* jv_tap_1: the nwell is tied to VPWR and the substrate to VGND inside the cell
.SUBCKT jv_tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS jv_tap_1
