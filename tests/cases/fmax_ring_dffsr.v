// the ring with a DFFSRX1 as its first flip-flop and SET_B from a port
module ring3 (CLK,
    RESET_B,
    SET_B,
    Q,
    VGND,
    VPWR);
 input CLK;
 input RESET_B;
 input SET_B;
 output [2:0] Q;
 inout VGND;
 inout VPWR;

 wire clock;
 wire feedback;
 wire buffered;

 TAP TAP_0 ();
 BUFX2 clock_buffer (.A(CLK),
    .X(clock));
 DFFSRX1 _0_ (.CLK(clock),
    .D(feedback),
    .RESET_B(RESET_B),
    .SET_B(SET_B),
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
