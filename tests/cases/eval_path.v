module buscam_seq (clk, rst_n, go_n, eval);
 input clk;
 input rst_n;
 input go_n;
 output eval;

 wire clknet_0_clk;
 wire clknet_1_1__leaf_clk;
 wire eval_fall;
 wire eval_rise;
 wire _001_;
 wire net2;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtn_1 \eval_fall$_DFF_NN0_  (.D(_001_),
    .Q(eval_fall),
    .RESET_B(rst_n),
    .CLK_N(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \eval_rise$_DFF_PN0_  (.D(eval_fall),
    .Q(eval_rise),
    .RESET_B(rst_n),
    .CLK(clknet_1_1__leaf_clk));
 sky130_fd_sc_hd__xnor2_1 _122_ (.A(eval_rise),
    .B(go_n),
    .Y(_001_));
 sky130_fd_sc_hd__xor2_2 _124_ (.A(eval_rise),
    .B(eval_fall),
    .X(net2));
 sky130_fd_sc_hd__buf_8 place6 (.A(net2),
    .X(eval));
endmodule
