// Written by eftune views --corners tt_025C_1v80,ss_100C_1v60; FILL1 holds no logic and no specify block
`timescale 1ns/1ps

`celldefine
module FILL1 (
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
endmodule
`endcelldefine
