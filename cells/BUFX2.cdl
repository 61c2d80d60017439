* BUFX2: X = A, through an inverter into an inverter of twice the drive
.subckt BUFX2 A VGND VNB VPB VPWR X
MN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.04 l=0.15
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.40 l=0.15
.ends BUFX2
