// Written by eftune views --corners tt_025C_1v80,ss_100C_1v60; specify values from views/lib/eftune__tt_025C_1v80.lib
`timescale 1ns/1ps

`celldefine
module DFFSRX1 (
    CLK,
    D,
    RESET_B,
    SET_B,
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
    input SET_B;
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

    // RESET_B and SET_B act by level, because an edge-triggered block sees no event when
    // one of two low pins is released. With both low the clear wins and the state is 0.
    always @(RESET_B or SET_B)
        if (RESET_B === 1'b0)
            IQ <= 1'b0;
        else if (RESET_B === 1'b1 && SET_B === 1'b0)
            IQ <= 1'b1;
        else if (RESET_B !== 1'b1 || SET_B !== 1'b1)
            IQ <= 1'bx;

    always @(posedge CLK)
        if (RESET_B === 1'b1 && SET_B === 1'b1)
            IQ <= D;
        else if (RESET_B !== 1'b0 && SET_B !== 1'b0)
            IQ <= 1'bx;

    buf (Q, IQ);

    specify
        // delays at input transition 0.06 ns, load 5 fF
        (posedge CLK => (Q +: D)) = (0.4095, 0.4105);
        (negedge RESET_B => (Q +: RESET_B)) = (0.4482);  // one value, as in the kit's models: Q only falls here
        (negedge SET_B => (Q -: SET_B)) = (0.6426);  // Q only rises here

        // checks at clock transition 0.01 ns, constrained pin transition 0.01 ns
        $setuphold(posedge CLK, posedge D, 0.2673, -0.0384);
        $setuphold(posedge CLK, negedge D, 0.2797, -0.0948);
        $recrem(posedge RESET_B, posedge CLK, 0.2116, 0.0016);
        $recrem(posedge SET_B, posedge CLK, -0.0189, 0.0575);
        $setuphold(posedge SET_B, posedge RESET_B, 0.4454, -0.3490);
        $width(posedge CLK, 0.1777);
        $width(negedge CLK, 0.4480);
        $width(negedge RESET_B, 0.2902);
        $width(negedge SET_B, 0.4137);
    endspecify
endmodule
`endcelldefine
