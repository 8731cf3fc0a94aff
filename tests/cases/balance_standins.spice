* Stand-in cells for the balance bench's measurement path: ideal switches into RC loads.
* Each input is 2 fF and each output 1 fF, so an output loaded by four inputs carries 9 fF,
* and a switch of R ohms gives a 50% delay of R * 9 fF * ln 2 from the input's 50% point.

.model r5k sw vt=0.9 vh=0.001 ron=5k roff=1e12
.model r10k sw vt=0.9 vh=0.001 ron=10k roff=1e12
.model r20k sw vt=0.9 vh=0.001 ron=20k roff=1e12
.model r30k sw vt=0.9 vh=0.001 ron=30k roff=1e12

* tplh 124.8 ps, tphl 62.4 ps
.subckt jv_inv_1 A VGND VNB VPB VPWR Y
sup Y VPWR VPWR A r20k
sdown Y VGND A VGND r10k
cin A VGND 2f
cout Y VGND 1f
.ends jv_inv_1

* A: tplh 124.8 ps, tphl 62.4 ps; B: tplh 187.2 ps, tphl 62.4 ps
.subckt jv_nand2_1 A B VGND VNB VPB VPWR Y
supa Y VPWR VPWR A r20k
supb Y VPWR VPWR B r30k
sdowna Y stack A VGND r5k
sdownb stack VGND B VGND r5k
cina A VGND 2f
cinb B VGND 2f
cout Y VGND 1f
.ends jv_nand2_1

* positive unate; every arc: tplh 62.4 ps through two 5k switches, tphl 124.8 ps through two 10k switches
.subckt jv_maj3_1 A B C VGND VNB VPB VPWR X
supa1 X upab A VGND r5k
supb1 upab VPWR B VGND r5k
supc1 X upc C VGND r5k
supa2 upc VPWR A VGND r5k
supb2 upc VPWR B VGND r5k
sdowna1 X downab VPWR A r10k
sdownb1 downab VGND VPWR B r10k
sdownc1 X downc VPWR C r10k
sdowna2 downc VGND VPWR A r10k
sdownb2 downc VGND VPWR B r10k
cina A VGND 2f
cinb B VGND 2f
cinc C VGND 2f
cout X VGND 1f
.ends jv_maj3_1
