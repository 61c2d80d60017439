* INVX1 with no pfet
.subckt INVX1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends INVX1
