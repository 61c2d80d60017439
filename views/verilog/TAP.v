// Written by eftune views --corners tt_025C_1v80,ss_100C_1v60; TAP holds no logic and no specify block
`timescale 1ns/1ps

`celldefine
module TAP (
`ifdef USE_POWER_PINS
    VGND,
    VPWR
`endif
);
`ifdef USE_POWER_PINS
    input VGND;
    input VPWR;
`else
    supply0 VGND;
    supply1 VPWR;
`endif
endmodule
`endcelldefine
