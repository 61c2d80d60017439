* the pair of inverters with every capacitor to a supply, as Magic writes it with coupling turned off
.subckt pair Y VGND VPWR A
X0 a_120_340# A VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X1 a_120_340# A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X2 Y a_120_340# VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X3 Y a_120_340# VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
C0 a_120_340# VGND 0.11f
C1 a_120_340# VGND 0.42f $ **FLOATING
C2 Y VGND 0.37f
.ends
