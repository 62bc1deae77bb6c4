module lk_ctrl (BUSY,
    CLK,
    PRE_N,
    A);
 output BUSY;
 input CLK;
 output PRE_N;
 input [1:0] A;

 sg13g2_buf_2 drive_busy (.A(net4),
    .X(BUSY));
 sg13g2_buf_8 drive_pre_n (.X(PRE_N),
    .A(run));
 sg13g2_buf_1 input1 (.A(A[0]),
    .X(net1));
endmodule
