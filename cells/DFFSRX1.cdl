* DFFSRX1: rising-edge D flip-flop, RESET_B low clears Q, SET_B low presets Q,
* and with both low Q is 0 (the clear wins)
* A clocked inverter takes D into the master, so D loads only two gates in either clock
* phase. rst is RESET_B inverted. Each latch's node that the next stage reads is driven by
* an AOI21 that rst pulls low and SET_B low pulls high, so Q holds under either pin in
* both clock phases without a race at the clock edge.
.subckt DFFSRX1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
* clock pair
MN_CLKN clkn CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_CLKN clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.495 l=0.15
MN_CLKP clkp clkn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_CLKP clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.495 l=0.15
* reset inverter
MN_RST rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP_RST rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master input: clocked inverter, open while CLK is low, m = !D
MP_D xd D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_TG1 m clkp xd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_TG1 m clkn yd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN_D yd D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: mb = !(rst | (m & SET_B)), mf = !mb back to m while CLK is high
MN_M1A mb m x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN_M1B x1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN_M1C mb rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP_M1A y1 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MP_M1B y1 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MP_M1C mb rst y1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MN_MF mf mb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_MF mf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_TG2 mf clkp m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_TG2 mf clkn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: open while CLK is high, s = mb
MN_TG3 mb clkp s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_TG3 mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.605 l=0.15
MN_S sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
MP_S sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.83 l=0.15
* slave feedback: sf = !(rst | (sb & SET_B)) back to s while CLK is low
MN_SFA sf sb x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN_SFB x2 SET_B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN_SFC sf rst VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_SFA y2 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_SFB y2 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_SFC sf rst y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_TG4 sf clkn s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_TG4 sf clkp s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output: Q = !sb = s
MN_Q Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.515 l=0.15
MP_Q Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.60 l=0.15
.ends DFFSRX1
