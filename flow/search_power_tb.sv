// Gate-level activity for report_power: searches every cycle at 100 MHz, the key
// inverting all 16 bits at each search as in the energy bench, kcare all ones
`timescale 1ns/1ps
module search_power_tb;
    localparam real PERIOD = 10.0;
    logic clk = 0, rst_n = 0, sleep = 1;
    logic [1:0] op = 0; logic [2:0] addr = 0;
    logic [15:0] data = 0, care = 0, key = 0, kcare = 16'hffff;
    wire eval, wen, wake1, wake2, awake, ready, run;
    wire [15:0] key_q, kcare_q, data_q, care_q; wire [7:0] wl_req;
    buscam_seq dut (.clk(clk), .rst_n(rst_n), .sleep(sleep), .op(op), .addr(addr),
        .data(data), .care(care), .key(key), .kcare(kcare), .eval(eval), .wen(wen),
        .key_q(key_q), .kcare_q(kcare_q), .data_q(data_q), .care_q(care_q), .wl_req(wl_req),
        .wake1(wake1), .wake2(wake2), .awake(awake), .ready(ready), .run(run));
    always #(PERIOD/2) clk = !clk;
    int n_eval = 0;
    always @(posedge eval) n_eval++;
    initial begin
        #12 rst_n = 1;
        @(posedge clk); #1 sleep = 0;
        repeat (3) begin @(posedge clk); #1; end
        // four searches to settle, then 100 recorded
        op = 1;
        repeat (4) begin @(posedge clk); #1 key = ~key; end
        $dumpfile("build/flow_power/search.vcd");
        $dumpvars(0, search_power_tb.dut);
        repeat (100) begin @(posedge clk); #1 key = ~key; end
        $dumpoff;
        $display("evals %0d", n_eval);
        $finish;
    end
endmodule
