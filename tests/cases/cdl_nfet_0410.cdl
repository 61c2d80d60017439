* INVX1 with the plain nfet model at w=0.41
.subckt INVX1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.41 l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends INVX1
