* INVX1 with the narrow nfet model at w=0.42
.subckt INVX1 A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends INVX1
