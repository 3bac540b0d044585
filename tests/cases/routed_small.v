module plumwell_sequencer (CLK,
    A,
    Q);
 input CLK;
 input [1:0] A;
 output [1:0] Q;

 wire \g_wake[0].tap ;
 wire net1;

 sky130_fd_sc_hd__inv_1 _1_ (.A(CLK),
    .Y(net1));
 sky130_fd_sc_hd__buf_4 \g_wake[0].u_delay  (.A(net1),
    .X(\g_wake[0].tap ));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(\g_wake[0].tap ),
    .B(A[0]),
    .Y(Q[0]));
 assign Q[1] = A[1];
endmodule
