// Self-checking testbench for buscam_seq with the clk_buf clock gate modelled
`timescale 1ns/1ps

module buscam_seq_tb;

    localparam real PERIOD = 10.0;

    logic        clk_in = 1'b0;
    logic        rst_n;
    logic        sleep = 1'b1;
    logic [1:0]  op = 2'd0;
    logic [2:0]  addr = 3'd0;
    logic [15:0] data = 16'd0, care = 16'd0, key = 16'd0, kcare = 16'd0;

    logic        eval, wen, wake1, wake2, awake, ready, run;
    logic [15:0] key_q, kcare_q, data_q, care_q;
    logic [7:0]  wl_req;

    // clk_buf gate: latch transparent while the clock is low
    logic gate_enable = 1'b0;
    logic clk;
    always_latch if (!clk_in) gate_enable = run || !sleep;
    assign clk = clk_in && gate_enable;

    always #(PERIOD / 2) clk_in = !clk_in;

    buscam_seq dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .op(op), .addr(addr),
        .data(data), .care(care), .key(key), .kcare(kcare),
        .eval(eval), .wen(wen), .key_q(key_q), .kcare_q(kcare_q),
        .data_q(data_q), .care_q(care_q), .wl_req(wl_req),
        .wake1(wake1), .wake2(wake2), .awake(awake), .ready(ready), .run(run)
    );

    // Reference model, advanced at every gated rising edge
    logic        m_wake1, m_wake2, m_ready, m_run, m_awake, m_awake_next;
    int          m_entry;
    logic        m_eval, m_wen;
    logic [15:0] m_key_q, m_kcare_q, m_data_q, m_care_q;
    logic [7:0]  m_wl_req;
    int          edges = 0;

    task automatic model_reset();
        m_wake1 = 0; m_wake2 = 0; m_ready = 0; m_run = 0; m_awake = 0;
        m_awake_next = 0; m_entry = 0; m_eval = 0; m_wen = 0;
        m_key_q = 0; m_kcare_q = 0; m_data_q = 0; m_care_q = 0; m_wl_req = 0;
    endtask

    initial model_reset();

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset();
        end else begin
            logic accept_search, accept_write;
            edges++;
            accept_search = m_ready && !sleep && op == 2'd1;
            accept_write  = m_ready && !sleep && op == 2'd2;
            m_eval = accept_search || accept_write;
            m_wen  = accept_write;
            if (accept_search) begin
                m_key_q = key;
                m_kcare_q = kcare;
            end
            if (m_ready && sleep) begin
                m_key_q = 0;
                m_kcare_q = 0;
            end
            if (accept_write) begin
                m_data_q = data;
                m_care_q = care;
            end
            m_wl_req = accept_write ? 8'(1 << addr) : 8'd0;
            if (sleep) begin
                case (m_entry)
                    0: begin m_ready = 0; m_awake = 0; m_entry = 1; end
                    1: begin m_wake1 = 0; m_wake2 = 0; m_entry = 2; end
                    default: m_run = 0;
                endcase
            end else begin
                m_entry = 0;
                m_run = 1;
                m_ready = m_wake1;
                m_wake2 = m_wake2 || m_wake1;
                m_wake1 = 1;
            end
            m_awake_next = m_ready && (m_awake || accept_search);
        end
    end

    // awake rises with the first eval, in the low half
    always @(negedge clk) m_awake = m_awake_next;

    // Checks: in P (high half) and in E (low half) of every clk_in cycle
    int failures = 0;
    int checks = 0;
    string phase;

    task automatic expect_bit(string name, logic actual, logic expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t %s: %s = %b, expected %b", $time, phase, name, actual, expected);
        end
    endtask

    task automatic expect_word(string name, logic [15:0] actual, logic [15:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t %s: %s = %h, expected %h", $time, phase, name, actual, expected);
        end
    endtask

    task automatic check_state();
        expect_bit("wake1", wake1, m_wake1);
        expect_bit("wake2", wake2, m_wake2);
        expect_bit("ready", ready, m_ready);
        expect_bit("run", run, m_run);
        expect_bit("awake", awake, m_awake);
        expect_word("key_q", key_q, m_key_q);
        expect_word("kcare_q", kcare_q, m_kcare_q);
        expect_word("data_q", data_q, m_data_q);
        expect_word("care_q", care_q, m_care_q);
        expect_word("wl_req", {8'd0, wl_req}, {8'd0, m_wl_req});
    endtask

    always @(posedge clk_in) begin
        #(PERIOD / 4);
        phase = "P";
        expect_bit("eval", eval, 1'b0);
        expect_bit("wen", wen, 1'b0);
        check_state();
    end

    always @(negedge clk_in) begin
        #(PERIOD / 4);
        phase = "E";
        expect_bit("eval", eval, m_eval);
        expect_bit("wen", wen, m_wen);
        check_state();
    end

    // Stimulus: inputs change 1 ns after the rising edge of clk_in
    task automatic cycle(input logic s, input logic [1:0] o = 2'd0, input logic [2:0] a = 3'd0,
                         input logic [15:0] d = 16'h0, input logic [15:0] c = 16'h0,
                         input logic [15:0] k = 16'h0, input logic [15:0] kc = 16'h0);
        sleep = s; op = o; addr = a; data = d; care = c; key = k; kcare = kc;
        @(posedge clk_in);
        #1;
    endtask

    task automatic idle(input int n, input logic s = 1'b0);
        repeat (n) cycle(s);
    endtask

    // Directed figures
    task automatic expect_directed(string name, logic ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t directed: %s", $time, name);
        end
    endtask

    int edge_mark;
    int seed;
    logic [15:0] pattern;

    initial begin
        // Reset with the clock running and sleep high
        rst_n = 1'b0;
        repeat (3) @(posedge clk_in);
        #1;
        rst_n = 1'b1;
        edge_mark = edges;
        idle(4, 1'b1);
        expect_directed("no clock while powered down after reset", edges == edge_mark);
        expect_directed("reset leaves run and the headers off", !run && !wake1 && !wake2 && !ready);

        // Wake: sleep falls just after rising edge 0
        cycle(1'b0);
        expect_directed("edge 1 raises wake1 and run only", wake1 && run && !wake2 && !ready);
        cycle(1'b0, 2'd1, 3'd0, 16'h0, 16'h0, 16'h1234, 16'hffff);  // too early, ignored
        expect_directed("edge 2 raises wake2 and ready", wake2 && ready && !awake);
        expect_directed("search before ready is ignored", key_q == 16'h0);
        cycle(1'b0, 2'd1, 3'd0, 16'h0, 16'h0, 16'hbeef, 16'hff0f);  // sampled at edge 3
        expect_directed("first search at edge 3", key_q == 16'hbeef && kcare_q == 16'hff0f);
        expect_directed("awake waits for the first eval", !awake && !eval);
        #(PERIOD / 2 + 1);
        expect_directed("awake rises with the first eval", awake && eval);
        @(posedge clk_in);
        #1;

        // Writes to every word back to back, a search right after
        for (int w = 0; w < 8; w++) begin
            pattern = (w % 2) ? 16'ha5c3 : 16'h5a3c;
            cycle(1'b0, 2'd2, 3'(w), pattern ^ 16'(w), 16'hfff0 | 16'(w), 16'h0, 16'h0);
        end
        cycle(1'b0, 2'd1, 3'd0, 16'h0, 16'h0, 16'h0f0f, 16'h00ff);
        cycle(1'b0, 2'd3);                       // reserved op, ignored
        cycle(1'b0, 2'd2, 3'd5, 16'hffff, 16'h0, 16'h0, 16'h0);
        cycle(1'b0, 2'd0, 3'd6, 16'h1111, 16'h2222, 16'h3333, 16'h4444);
        expect_directed("operands hold on idle", data_q == 16'hffff && key_q == 16'h0f0f);
        idle(2);

        // Power-down entry with an op pending: sleep wins
        cycle(1'b1, 2'd1, 3'd0, 16'h0, 16'h0, 16'hdead, 16'hffff);  // sampled at edge A
        expect_directed("edge A drops ready and awake", !ready && !awake && wake1 && wake2 && run);
        expect_directed("op ignored under sleep, search operands cleared", key_q == 16'h0 && kcare_q == 16'h0);
        cycle(1'b1);
        expect_directed("edge B turns the headers off", !wake1 && !wake2 && run);
        cycle(1'b1);
        expect_directed("edge C lowers run", !run);
        edge_mark = edges;
        idle(5, 1'b1);
        expect_directed("clock stops after entry", edges == edge_mark);

        // Wake, then sleep again after edge 2 with a search pending
        cycle(1'b0);
        cycle(1'b0);
        expect_directed("edge 2 of the second wake", wake1 && wake2 && ready && run);
        cycle(1'b1, 2'd1, 3'd0, 16'h0, 16'h0, 16'h4321, 16'hffff);
        expect_directed("search at edge A after wake ignored", key_q == 16'h0 && !ready);
        #(PERIOD / 2 + 1);
        expect_directed("no eval and no awake at edge A", !eval && !awake);
        @(posedge clk_in);                 // edge B, sleep still high
        #1;
        expect_directed("headers off after a short wake", !wake1 && !wake2 && run);
        cycle(1'b1);
        expect_directed("run off after a short wake", !run);
        idle(3, 1'b1);

        // Wake, then sleep again after edge 1
        cycle(1'b0);
        cycle(1'b1);
        expect_directed("sleep during wake keeps wake2 off", wake1 && !wake2 && !ready);
        cycle(1'b1);
        expect_directed("then headers off", !wake1 && !wake2 && run);
        cycle(1'b1);
        expect_directed("then run off", !run);
        idle(3, 1'b1);

        // Full wake, then sleep falls during entry after edge A
        idle(4);
        cycle(1'b0, 2'd1, 3'd0, 16'h0, 16'h0, 16'h7777, 16'hffff);
        cycle(1'b1);
        cycle(1'b0);
        expect_directed("wakes from the state reached", wake1 && wake2 && ready && !awake);
        cycle(1'b0, 2'd1, 3'd0, 16'h0, 16'h0, 16'h8888, 16'hffff);
        #(PERIOD / 2 + 1);
        expect_directed("awake back with the next search", awake);
        @(posedge clk_in);
        #1;

        // Sleep falls after edge B, with the headers already off
        cycle(1'b1);
        cycle(1'b1);
        cycle(1'b0);
        expect_directed("after edge B wake restarts at wake1", wake1 && !wake2 && run);
        cycle(1'b0);
        expect_directed("then wake2 and ready", wake2 && ready);

        // Power-down entry with a write pending: sleep wins
        cycle(1'b1, 2'd2, 3'd4, 16'hdead, 16'hbeef, 16'h0, 16'h0);  // sampled at edge A
        #(PERIOD / 2 + 1);
        expect_directed("write under sleep: no wen, no word line", !wen && !eval && wl_req == 8'd0);
        expect_directed("write under sleep: operands hold", data_q == 16'hffff && care_q == 16'h0);
        @(posedge clk_in);
        #1;
        idle(2, 1'b1);
        expect_directed("powered down after the write under sleep", !run && !wake1 && !wake2);

        // Full power-down, then a one-cycle low on sleep
        idle(3, 1'b1);
        sleep = 1'b0;
        @(posedge clk_in);
        #1;
        expect_directed("one-cycle low: trickle and run on", wake1 && run);
        sleep = 1'b1;
        idle(3, 1'b1);
        expect_directed("one-cycle low: back off", !wake1 && !wake2 && !run && !ready);
        edge_mark = edges;
        idle(4, 1'b1);
        expect_directed("one-cycle low: clock stopped", edges == edge_mark);

        // Power-down, a low on sleep inside one clk_in cycle: no edge may pass
        // Falls after a rising edge, rises after the falling edge.
        sleep = 1'b0;
        @(negedge clk_in);
        #1 sleep = 1'b1;
        @(posedge clk_in);
        #1;
        // Falls after the falling edge, rises just before the rising edge.
        @(negedge clk_in);
        #1 sleep = 1'b0;
        #(PERIOD / 2 - 2) sleep = 1'b1;
        @(posedge clk_in);
        #1;
        idle(3, 1'b1);
        expect_directed("short low: clock stays stopped", edges == edge_mark);
        expect_directed("short low: stays powered down", !wake1 && !wake2 && !run && !ready);

        // Random ops and sleep toggles against the model
        seed = 32'h5eed;
        void'($urandom(seed));
        for (int n = 0; n < 600; n++) begin
            logic s;
            s = ($urandom % 100) < 12 ? !sleep : sleep;
            cycle(s, 2'($urandom % 4), 3'($urandom % 8), 16'($urandom), 16'($urandom),
                  16'($urandom), 16'($urandom));
        end

        // Asynchronous reset mid-operation
        idle(4);
        #2 rst_n = 1'b0;
        #1;
        expect_directed("reset powers down", !wake1 && !wake2 && !ready && !run && !awake
                        && !eval && !wen && wl_req == 8'd0);
        #2 rst_n = 1'b1;
        idle(3, 1'b1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
