* a DFFRX1 whose Q falls 300 ps after RESET_B's 50 % point at 6.05 ns (CLK high) and 200 ps
* after the one at 13.05 ns (CLK low), with 50 ps ramps, and is high before each
.subckt DFFRX1 CLK D RESET_B VGND VNB VPB VPWR Q
VQ Q VGND PWL(0 0 2000p 0 2050p {vdd} 6325p {vdd} 6375p 0 10000p 0 10050p {vdd} 13225p {vdd} 13275p 0)
.ends DFFRX1
