// johnson8: an 8-bit Johnson counter with an active-low asynchronous reset.
// The first stage is a DFFSRX1 instantiated by name, its SET_B on a port of the block until
// a tie cell exists; the other seven flip-flops are inferred and mapped by dfflibmap. The
// feedback inverter and the clock, reset and set buffers are instantiated by name too, so that
// abc is left no logic to map.
module johnson8 (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire       SET_B,
    output wire [7:0] Q
);
    // Inner nets differ from the ports by more than case, because SPICE and netgen
    // read names without case.
    wire clock;
    wire reset_buffered_b;
    wire set_buffered_b;
    wire feedback;
    reg  [7:1] ring;

    BUFX2 clock_buffer (.A(CLK), .X(clock));
    BUFX2 reset_buffer (.A(RESET_B), .X(reset_buffered_b));
    BUFX2 set_buffer (.A(SET_B), .X(set_buffered_b));
    INVX1 feedback_inverter (.A(Q[7]), .Y(feedback));
    DFFSRX1 first_stage (.CLK(clock), .D(feedback), .RESET_B(reset_buffered_b), .SET_B(set_buffered_b),
                         .Q(Q[0]));

    always @(posedge clock or negedge reset_buffered_b)
        if (!reset_buffered_b)
            ring <= 7'b0;
        else
            ring <= {ring[6:1], Q[0]};

    assign Q[7:1] = ring;
endmodule
