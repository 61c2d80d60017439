// DFFSRX1 in the usual edge-triggered form, which must fail the release test: when one of two
// low pins is released, no event reaches the block, so Q keeps its both-low value.
`timescale 1ns/1ps

module DFFSRX1 (CLK, D, RESET_B, SET_B, Q);
    input CLK;
    input D;
    input RESET_B;
    input SET_B;
    output Q;

    reg IQ;

    always @(posedge CLK or negedge RESET_B or negedge SET_B)
        if (!RESET_B)
            IQ <= 1'b0;
        else if (!SET_B)
            IQ <= 1'b1;
        else
            IQ <= D;

    buf (Q, IQ);
endmodule
