* DFFRX1: rising-edge D flip-flop, RESET_B low clears Q
* Transmission-gate master and slave with a local clock inverter pair. RESET_B acts on
* the master through the NAND that drives mb and on the slave through the NAND in its
* feedback, so Q clears in either clock phase.
.subckt DFFRX1 CLK D RESET_B VGND VNB VPB VPWR Q
* clock pair
MN_CLKN clkn CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_CLKN clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.51 l=0.15
MN_CLKP clkp clkn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_CLKP clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.51 l=0.15
* master: open while CLK is low
MN_TG1 D clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP_TG1 D clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_M1A mb m x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN_M1B x1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP_M1A mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_M1B mb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_MF mf mb VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_MF mf mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_TG2 mf clkp m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_TG2 mf clkn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave: open while CLK is high
MN_TG3 mb clkp s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_TG3 mb clkn s VPB sky130_fd_pr__pfet_01v8_hvt w=0.48 l=0.15
MN_S sb s VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_S sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_SFA sf sb x2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MN_SFB x2 RESET_B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_SFA sf sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP_SFB sf RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MN_TG4 sf clkn s VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
MP_TG4 sf clkp s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
MN_Q Q s VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.385 l=0.15
MP_Q Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends DFFRX1
