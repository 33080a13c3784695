/* A routed netlist in the flow's layout, for tests/test_pd_liberty.py */
module blk (Q,
    Q2,
    A,
    CLK);
 output Q;
 output Q2;
 input A;
 input CLK;

 wire n1;
 wire \k[0] ;
 wire net;

 sky130_fd_sc_hd__inv_1 _1_ (.A(A),
    .Y(n1));
 sky130_fd_sc_hd__inv_1 _2_ (.A(n1),
    .Y(\k[0] ));
 sky130_fd_sc_hd__dfrtp_1 \Q[0]$_DFF_PN0_  (.D(\k[0] ),
    .Q(Q),
    .RESET_B(net),
    .CLK(CLK));
 sky130_fd_sc_hd__conb_1 tie (.HI(net));
 assign Q2 = Q;
endmodule
