* INVX1 with an nfet of three nodes
.subckt INVX1 A VGND VNB VPB VPWR Y
X0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
Cw0 A VGND 2e-17
Cw1 A Y 6.5e-17
Cw2 VNB VPB 4.6e-16
.ends INVX1
