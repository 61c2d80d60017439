// johnson8: an 8-bit Johnson counter with an active-low asynchronous reset.
// The ring of eight flip-flops is inferred and mapped by dfflibmap. The feedback inverter and
// the clock and reset buffers are instantiated by name, so that abc is left no logic to map.
module johnson8 (
    input  wire       CLK,
    input  wire       RESET_B,
    output wire [7:0] Q
);
    // Inner nets differ from the ports by more than case, because SPICE and netgen
    // read names without case.
    wire clock;
    wire reset_buffered_b;
    wire feedback;
    reg  [7:0] ring;

    BUFX2 clock_buffer (.A(CLK), .X(clock));
    BUFX2 reset_buffer (.A(RESET_B), .X(reset_buffered_b));
    INVX1 feedback_inverter (.A(ring[7]), .Y(feedback));

    always @(posedge clock or negedge reset_buffered_b)
        if (!reset_buffered_b)
            ring <= 8'b0;
        else
            ring <= {ring[6:0], feedback};

    assign Q = ring;
endmodule
