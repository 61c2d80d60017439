// Written by eftune views --corners tt_025C_1v80,ss_100C_1v60; specify values from views/lib/eftune__tt_025C_1v80.lib
`timescale 1ns/1ps

`celldefine
module DFFRX1 (
    CLK,
    D,
    RESET_B,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    Q
);
    input CLK;
    input D;
    input RESET_B;
    output Q;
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

    reg IQ;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            IQ <= 1'b0;
        else
            IQ <= D;

    buf (Q, IQ);

    specify
        // delays at input transition 0.06 ns, load 5 fF
        (posedge CLK => (Q +: D)) = (0.3706, 0.3478);
        (negedge RESET_B => (Q +: RESET_B)) = (0.4118);  // one value, as in the kit's models: Q only falls here

        // checks at clock transition 0.01 ns, constrained pin transition 0.01 ns
        $setuphold(posedge CLK, posedge D, 0.0115, 0.0516);
        $setuphold(posedge CLK, negedge D, 0.1156, -0.0056);
        $recrem(posedge RESET_B, posedge CLK, -0.0423, 0.0760);
        $width(posedge CLK, 0.1934);
        $width(negedge CLK, 0.2246);
        $width(negedge RESET_B, 0.2543);
    endspecify
endmodule
`endcelldefine
