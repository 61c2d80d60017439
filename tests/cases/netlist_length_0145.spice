* INVX1 with the pfet at l=0.145
.SUBCKT INVX1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0954 pd=1.25 as=0.0954 ps=1.25 w=0.52 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.145
Cw0 A VGND 2e-17
Cw1 A VNB 2.5e-16
Cw2 A VPB 9e-17
Cw3 A VPWR 2e-17
Cw4 A Y 6.5e-17
Cw5 VGND VNB 2.6e-16
Cw6 VGND VPWR 2.3e-17
Cw7 VGND Y 6.6e-17
Cw8 VNB VPB 4.6e-16
Cw9 VNB Y 2e-16
Cw10 VPB VPWR 7.9e-17
Cw11 VPWR Y 8.7e-17
.ENDS INVX1
