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
    reg notifier;
    wire CLK_delayed;
    wire D_delayed;
    wire RESET_B_delayed;
    wire SET_B_delayed;
    wire cond_clock;
    wire cond_reset_b;
    wire cond_set_b;

    // Timing checks drive the delayed nets. With FUNCTIONAL defined there are none, and the
    // nets follow their pins here.
`ifdef FUNCTIONAL
    assign CLK_delayed = CLK;
    assign D_delayed = D;
    assign RESET_B_delayed = RESET_B;
    assign SET_B_delayed = SET_B;
`endif
    assign cond_clock = RESET_B_delayed === 1'b1 && SET_B_delayed === 1'b1;
    assign cond_reset_b = SET_B_delayed === 1'b1;
    assign cond_set_b = RESET_B_delayed === 1'b1;

    // RESET_B and SET_B act by level, because an edge-triggered block sees no event when
    // one of two low pins is released. With both low the clear wins and the state is 0.
    always @(RESET_B_delayed or SET_B_delayed)
        if (RESET_B_delayed === 1'b0)
            IQ <= 1'b0;
        else if (RESET_B_delayed === 1'b1 && SET_B_delayed === 1'b0)
            IQ <= 1'b1;
        else if (RESET_B_delayed !== 1'b1 || SET_B_delayed !== 1'b1)
            IQ <= 1'bx;

    // a pin held from time 0 makes no event, so its level is also read once at time 0
    initial #0
        if (RESET_B_delayed === 1'b0)
            IQ <= 1'b0;
        else if (RESET_B_delayed === 1'b1 && SET_B_delayed === 1'b0)
            IQ <= 1'b1;
        else if (RESET_B_delayed !== 1'b1 || SET_B_delayed !== 1'b1)
            IQ <= 1'bx;

    always @(posedge CLK_delayed)
        if (RESET_B_delayed === 1'b1 && SET_B_delayed === 1'b1)
            IQ <= D_delayed;
        else if (RESET_B_delayed !== 1'b0 && SET_B_delayed !== 1'b0)
            IQ <= 1'bx;

    // a failed timing check
    always @(notifier)
        IQ <= 1'bx;

    buf (Q, IQ);

`ifndef FUNCTIONAL
    specify
        // delays at input transition 0.06 ns, load 5 fF
        (posedge CLK => (Q +: D)) = (0.4095, 0.4105);
        if (CLK) (negedge RESET_B => (Q +: RESET_B)) = (0.4482);  // one value, as in the kit's models: Q only falls here
        if (!CLK) (negedge RESET_B => (Q +: RESET_B)) = (0.4121);
        if (CLK) (negedge SET_B => (Q -: SET_B)) = (0.5954);  // Q only rises here
        if (!CLK) (negedge SET_B => (Q -: SET_B)) = (0.6421);

        // checks at clock transition 0.01 ns, constrained pin transition 0.01 ns
        $setuphold(posedge CLK &&& cond_clock, posedge D &&& cond_clock, 0.2673, -0.0384, notifier, , , CLK_delayed, D_delayed);
        $setuphold(posedge CLK &&& cond_clock, negedge D &&& cond_clock, 0.2797, -0.0948, notifier, , , CLK_delayed, D_delayed);
        $recrem(posedge RESET_B &&& cond_reset_b, posedge CLK &&& cond_reset_b, 0.2116, 0.0016, notifier, , , RESET_B_delayed, CLK_delayed);
        $recrem(posedge SET_B &&& cond_set_b, posedge CLK &&& cond_set_b, -0.0177, 0.0575, notifier, , , SET_B_delayed, CLK_delayed);
        $setuphold(posedge SET_B, posedge RESET_B, 0.4454, -0.3490, notifier, , , SET_B_delayed, RESET_B_delayed);
        $width(posedge CLK &&& cond_clock, 0.1777, 0, notifier);
        $width(negedge CLK &&& cond_clock, 0.4480, 0, notifier);
        $width(negedge RESET_B &&& cond_reset_b, 0.2902, 0, notifier);
        $width(negedge SET_B &&& cond_set_b, 0.4137, 0, notifier);
    endspecify
`endif
endmodule
`endcelldefine
