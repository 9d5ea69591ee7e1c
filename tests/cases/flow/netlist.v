module startup_ctrl (cal,
    clk,
    cmp,
    ready,
    rst_n,
    trim);
 output cal;
 input clk;
 input cmp;
 output ready;
 input rst_n;
 output [5:0] trim;

 wire _00_;
 wire \stage[0] ;
 wire net1;

 sg13g2_dfrbp_1 \stage[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(cmp),
    .Q(\stage[0] ),
    .Q_N(),
    .CLK(clk));
 sg13g2_inv_1 _01_ (.A(\stage[0] ),
    .Y(_00_));
 sg13g2_buf_1 output1 (.A(_00_),
    .X(cal));
 sg13g2_buf_1 output2 (.A(\stage[0] ),
    .X(ready));
 sg13g2_buf_1 output3 (.A(\stage[0] ),
    .X(trim[5]));
 sg13g2_buf_1 output4 (.A(_00_),
    .X(trim[4]));
 sg13g2_buf_1 output5 (.A(\stage[0] ),
    .X(trim[3]));
 sg13g2_buf_1 output6 (.A(_00_),
    .X(trim[2]));
 sg13g2_buf_1 output7 (.A(\stage[0] ),
    .X(trim[1]));
 sg13g2_buf_1 output8 (.A(_00_),
    .X(trim[0]));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
