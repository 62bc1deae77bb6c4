module lk_small (CLK,
    RST_N,
    Y,
    D,
    Q);
 input CLK;
 input RST_N;
 output Y;
 input [1:0] D;
 output [1:0] Q;

 wire clknet_leaf_CLK;
 wire \phase[0] ;
 wire _1_;
 wire net1;

 sg13g2_buf_4 clkbuf_leaf_CLK (.A(CLK),
    .X(clknet_leaf_CLK));
 sg13g2_dfrbpq_1 \Q[0]$_DFF_PN0_  (.RESET_B(RST_N),
    .D(D[0]),
    .Q(Q[0]),
    .CLK(clknet_leaf_CLK));
 sg13g2_dfrbp_1 \phase[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(D[1]),
    .Q(\phase[0] ),
    .Q_N(),
    .CLK(clknet_leaf_CLK));
 sg13g2_tiehi \phase[0]$_DFF_PN0__1  (.L_HI(net1));
 sg13g2_inv_1 _2_ (.A(\phase[0] ),
    .Y(_1_));
 sg13g2_buf_8 drive_y (.A(_1_),
    .X(Y));
 sg13g2_buf_1 output1 (.A(\phase[0] ),
    .X(Q[1]));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
