* FILL1: one site of rails and wells
.subckt FILL1 VGND VNB VPB VPWR
.ends FILL1
