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
        (posedge CLK => (Q +: D)) = (0.4104, 0.4081);
        (negedge RESET_B => (Q +: RESET_B)) = (0.4565);  // one value, as in the kit's models: Q only falls here
        (negedge SET_B => (Q -: SET_B)) = (0.6054);  // Q only rises here

        // checks at clock transition 0.01 ns, constrained pin transition 0.01 ns
        $setuphold(posedge CLK, posedge D, 0.2621, -0.0363);
        $setuphold(posedge CLK, negedge D, 0.2796, -0.1095);
        $recrem(posedge RESET_B, posedge CLK, 0.2070, -0.0021);
        $recrem(posedge SET_B, posedge CLK, -0.0208, 0.0566);
        $setuphold(posedge SET_B, posedge RESET_B, 0.4307, -0.3410);
        $width(posedge CLK, 0.2096);
        $width(negedge CLK, 0.4240);
        $width(negedge RESET_B, 0.2852);
        $width(negedge SET_B, 0.3995);
    endspecify
endmodule
`endcelldefine
