// Buscam sequencer
//
// The sequencer registers one search or write a cycle and marks its evaluate
// phase E (the low half of the cycle) on eval, and on wen for writes. Each of
// eval and wen is the XOR of a rising-edge and a falling-edge flop, so it
// changes on one flop only and cannot glitch. It also walks the header through
// power-down and wake-up and lowers run once power-down is complete, which
// lets clk_buf stop its clock; the operand registers sit behind their own
// latch clock gates so that idle cycles clock only the control flops.
//
// run rises with wake1 at the first edge that samples sleep low, and falls
// only after both headers are off. clk_buf's gate enable is run OR NOT sleep,
// so a falling sleep pin restarts the clock by itself, and a low on sleep that
// no edge samples leaves the macro powered down.

`timescale 1ns/1ps

module buscam_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sleep,
    input  logic [1:0]  op,
    input  logic [2:0]  addr,
    input  logic [15:0] data,
    input  logic [15:0] care,
    input  logic [15:0] key,
    input  logic [15:0] kcare,
    output logic        eval,
    output logic        wen,
    output logic [15:0] key_q,
    output logic [15:0] kcare_q,
    output logic [15:0] data_q,
    output logic [15:0] care_q,
    output logic [7:0]  wl_req,
    output logic        wake1,
    output logic        wake2,
    output logic        awake,
    output logic        ready,
    output logic        run
);

    localparam logic [1:0] OP_SEARCH = 2'd1;
    localparam logic [1:0] OP_WRITE  = 2'd2;

    // Op acceptance
    logic search_load, write_load;
    assign search_load = ready && !sleep && (op == OP_SEARCH);
    assign write_load  = ready && !sleep && (op == OP_WRITE);

    // Power state
    // stopping marks an entry in progress: the first edge that samples
    // sleep drops ready, the second the headers, the third run.
    logic stopping;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake1    <= 1'b0;
            wake2    <= 1'b0;
            ready    <= 1'b0;
            run      <= 1'b0;
            stopping <= 1'b0;
        end else if (sleep) begin
            ready    <= 1'b0;
            stopping <= 1'b1;
            if (stopping) begin
                wake1 <= 1'b0;
                wake2 <= 1'b0;
            end
            if (stopping && !wake1 && !wake2)
                run <= 1'b0;
        end else begin
            stopping <= 1'b0;
            run      <= 1'b1;
            wake1    <= 1'b1;
            wake2    <= wake2 || wake1;
            ready    <= wake1;
        end
    end

    // Phase pairs
    logic search_go, write_go;
    logic eval_rise, eval_fall, wen_rise, wen_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_go <= 1'b0;
            write_go  <= 1'b0;
            eval_rise <= 1'b0;
            wen_rise  <= 1'b0;
        end else begin
            search_go <= search_load;
            write_go  <= write_load;
            eval_rise <= eval_fall;
            wen_rise  <= wen_fall;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eval_fall <= 1'b0;
            wen_fall  <= 1'b0;
        end else begin
            eval_fall <= eval_rise ^ (search_go || write_go);
            wen_fall  <= wen_rise ^ write_go;
        end
    end

    assign eval = eval_rise ^ eval_fall;
    assign wen  = wen_rise ^ wen_fall;

    // Output release
    // awake_fall rises at the falling edge of the first search after wake;
    // ready, a rising-edge flop, clears awake at the edge that samples sleep.
    // The two flops change on opposite edges, so their AND cannot glitch.
    logic awake_fall;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            awake_fall <= 1'b0;
        else
            awake_fall <= ready && (awake_fall || search_go);
    end

    assign awake = ready && awake_fall;

    // Operand clock gates
    // Latches are transparent while clk is low, so an enable that settles
    // in the low half cannot cut a gated pulse short.
    logic search_enable, write_enable, word_enable;
    logic search_clk, write_clk, word_clk;

    always_latch begin
        if (!clk) begin
            search_enable = search_load;
            write_enable  = write_load;
            word_enable   = write_load || (wl_req != 8'd0);
        end
    end

    assign search_clk = clk && search_enable;
    assign write_clk  = clk && write_enable;
    assign word_clk   = clk && word_enable;

    // Search operands
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            key_q   <= 16'd0;
            kcare_q <= 16'd0;
        end else begin
            key_q   <= key;
            kcare_q <= kcare;
        end
    end

    // Write operands
    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            data_q <= 16'd0;
            care_q <= 16'd0;
        end else begin
            data_q <= data;
            care_q <= care;
        end
    end

    // Word select
    // Clocked on writes and on the first edge after one, which clears it.
    // It takes the latched write_enable, not write_load, because ready
    // changes at the same edge and the gated clock arrives after it.
    always_ff @(posedge word_clk or negedge rst_n) begin
        if (!rst_n)
            wl_req <= 8'd0;
        else
            wl_req <= write_enable ? (8'd1 << addr) : 8'd0;
    end

endmodule
