module buscam_seq (clk, rst_n, go_n, eval);
 input clk;
 input rst_n;
 input go_n;
 output eval;

 wire eval_fall;
 wire eval_rise;
 wire _01_;
 wire net2;

 sky130_fd_sc_hd__dfrtn_1 \eval_fall$_DFF_NN0_  (.D(_01_),
    .Q(eval_fall),
    .RESET_B(rst_n),
    .CLK_N(clk));
 sky130_fd_sc_hd__dfrtp_1 \eval_rise$_DFF_PN0_  (.D(eval_fall),
    .Q(eval_rise),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__xnor2_1 _43_ (.A(eval_rise),
    .B(go_n),
    .Y(_01_));
 sky130_fd_sc_hd__xor2_2 _45_ (.A(eval_rise),
    .B(eval_fall),
    .X(net2));
 sky130_fd_sc_hd__buf_8 place5 (.A(net2),
    .X(eval));
endmodule
