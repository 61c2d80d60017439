// the ring of fmax_ring.v with an assign statement, which a routed netlist never holds
module ring3 (CLK,
    RESET_B,
    Q,
    VGND,
    VPWR);
 input CLK;
 input RESET_B;
 output [2:0] Q;
 inout VGND;
 inout VPWR;

 wire clock;
 wire feedback;
 wire buffered;
 assign buffered = Q[0];

 TAP TAP_0 ();
 BUFX2 clock_buffer (.A(CLK),
    .X(clock));
 DFFRX1 _0_ (.CLK(clock),
    .D(feedback),
    .RESET_B(RESET_B),
    .Q(Q[0]));
 DFFRX1 _1_ (.CLK(clock),
    .D(buffered),
    .RESET_B(RESET_B),
    .Q(Q[1]));
 BUFX2 stage (.A(Q[0]),
    .X(buffered));
 DFFRX1 _2_ (.CLK(clock),
    .D(Q[1]),
    .RESET_B(RESET_B),
    .Q(Q[2]));
 INVX1 feedback_inverter (.A(Q[2]),
    .Y(feedback));
endmodule
