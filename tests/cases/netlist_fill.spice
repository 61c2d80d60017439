* FILL1 with floating wells held by resistors
.subckt FILL1 VGND VNB VPB VPWR
Cw0 VGND VPWR 8.25e-18
Cw1 VGND VNB 1.1694e-16
Cw2 VPWR VPB 3.032e-17
Rfloat0 VNB 0 1e15
Rfloat1 VPB 0 1e15
.ends FILL1
