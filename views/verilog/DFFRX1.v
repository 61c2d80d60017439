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
    reg notifier;
    wire CLK_delayed;
    wire D_delayed;
    wire RESET_B_delayed;
    wire cond_clock;

    // Timing checks drive the delayed nets. With FUNCTIONAL defined there are none, and the
    // nets follow their pins here.
`ifdef FUNCTIONAL
    assign CLK_delayed = CLK;
    assign D_delayed = D;
    assign RESET_B_delayed = RESET_B;
`endif
    assign cond_clock = RESET_B_delayed === 1'b1;

    always @(posedge CLK_delayed or negedge RESET_B_delayed)
        if (RESET_B_delayed === 1'b0)
            IQ <= 1'b0;
        else if (RESET_B_delayed === 1'b1)
            IQ <= D_delayed;
        else
            IQ <= 1'bx;

    // a pin held from time 0 makes no event, so its level is also read once at time 0
    initial #0
        if (RESET_B_delayed === 1'b0)
            IQ <= 1'b0;

    // a failed timing check
    always @(notifier)
        IQ <= 1'bx;

    buf (Q, IQ);

`ifndef FUNCTIONAL
    specify
        // delays at input transition 0.06 ns, load 5 fF
        (posedge CLK => (Q +: D)) = (0.3706, 0.3478);
        if (CLK) (negedge RESET_B => (Q +: RESET_B)) = (0.4118);  // one value, as in the kit's models: Q only falls here
        if (!CLK) (negedge RESET_B => (Q +: RESET_B)) = (0.3485);

        // checks at clock transition 0.01 ns, constrained pin transition 0.01 ns
        $setuphold(posedge CLK &&& cond_clock, posedge D &&& cond_clock, 0.0115, 0.0516, notifier, , , CLK_delayed, D_delayed);
        $setuphold(posedge CLK &&& cond_clock, negedge D &&& cond_clock, 0.1156, -0.0056, notifier, , , CLK_delayed, D_delayed);
        $recrem(posedge RESET_B, posedge CLK, -0.0423, 0.0760, notifier, , , RESET_B_delayed, CLK_delayed);
        $width(posedge CLK &&& cond_clock, 0.1934, 0, notifier);
        $width(negedge CLK &&& cond_clock, 0.2246, 0, notifier);
        $width(negedge RESET_B, 0.2543, 0, notifier);
    endspecify
`endif
endmodule
`endcelldefine
