// Reset test for buscam_seq: no output may be x or z after reset
`timescale 1ns/1ps

module buscam_seq_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        sleep = 1'b1;
    logic [1:0]  op = 2'd0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] data = 16'd0, care = 16'd0, key = 16'd0, kcare = 16'd0;

    logic        eval, wen, wake1, wake2, awake, ready, run;
    logic [15:0] key_q, kcare_q, data_q, care_q;
    logic [7:0]  wl_req;

    buscam_seq dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .op(op), .addr(addr),
        .data(data), .care(care), .key(key), .kcare(kcare),
        .eval(eval), .wen(wen), .key_q(key_q), .kcare_q(kcare_q),
        .data_q(data_q), .care_q(care_q), .wl_req(wl_req),
        .wake1(wake1), .wake2(wake2), .awake(awake), .ready(ready), .run(run)
    );

    logic [78:0] outputs;
    assign outputs = {eval, wen, key_q, kcare_q, data_q, care_q, wl_req,
                      wake1, wake2, awake, ready, run};

    int unknown_outputs = 0;
    int powered_up = 0;

    initial begin
        // Clock held low, as clk_buf holds it with run low and sleep high
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #20;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown_outputs++;
        powered_up = wake1 + wake2 + awake + ready + run;
        if (powered_up != 0)
            $display("reset left %0d power outputs high", powered_up);
        $display("unknown_outputs = %0d", unknown_outputs + powered_up);
        $finish;
    end

endmodule
