module lk_ctrl (BUSY,
    CLK,
    PRE_N,
    A);
 output BUSY;
 input CLK;
 output PRE_N;
 input [1:0] A;

 wire clknet_0_CLK;
 wire run;
 wire \release_q[1] ;
 wire net1;
 wire net4;

 sg13g2_buf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_dfrbpq_1 \run$_DFF_PN0_  (.RESET_B(net1),
    .D(A[0]),
    .Q(run),
    .CLK(clknet_0_CLK));
 sg13g2_dfrbpq_1 \release_q[1]$_DFF_PN0_  (.RESET_B(net1),
    .D(A[1]),
    .Q(\release_q[1] ),
    .CLK(clknet_0_CLK));
 sg13g2_tiehi tie_reset (.L_HI(net1));
 sg13g2_or2_1 _1_ (.A(run),
    .B(\release_q[1] ),
    .X(net4));
 sg13g2_buf_2 drive_busy (.A(net4),
    .X(BUSY));
 sg13g2_buf_16 drive_pre_n (.X(PRE_N),
    .A(run));
endmodule
