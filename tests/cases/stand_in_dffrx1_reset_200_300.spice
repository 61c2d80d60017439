* a DFFRX1 whose Q falls 200 ps after RESET_B's 50 % point at 6.05 ns (CLK high) and 300 ps
* after the one at 13.05 ns (CLK low), with 50 ps ramps, and is high before each
.subckt DFFRX1 CLK D RESET_B VGND VNB VPB VPWR Q
VQ Q VGND PWL(0 0 2000p 0 2050p {vdd} 6225p {vdd} 6275p 0 10000p 0 10050p {vdd} 13325p {vdd} 13375p 0)
.ends DFFRX1
