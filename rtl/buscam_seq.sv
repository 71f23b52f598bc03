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
    // One for each op, so that a search clocks only key and kcare and a write
    // only data, care and addr. In the flow the search gate is the kit's
    // dlclkp_4, which drives the 32 search flops with no tree behind it: buffer
    // levels on their clock would add hold cells on every key and kcare input,
    // which switch at every search.
    logic search_clk, write_clk;

`ifdef OPENROAD_CLKGATE
    sky130_fd_sc_hd__dlclkp_4 search_gate (.CLK(clk), .GATE(search_load), .GCLK(search_clk));
`else
    OPENROAD_CLKGATE search_gate (.CK(clk), .E(search_load), .GCK(search_clk));
`endif
    OPENROAD_CLKGATE write_gate  (.CK(clk), .E(write_load),  .GCK(write_clk));

    // Search operands
    // Held clear while ready is low, which covers reset, power-down and wake:
    // the search-line drivers take them through transmission gates on vddp,
    // and a high operand would feed the collapsed rail through them in
    // power-down. The clear goes to the flops' reset rather than through D,
    // so that no gate behind each key pin's hold cells switches with the key.
    // ready changes only in reset and at edges where the search gate is
    // closed, since a search is taken only with ready high and sleep low.
    always_ff @(posedge search_clk or negedge ready) begin
        if (!ready) begin
            key_q   <= 16'd0;
            kcare_q <= 16'd0;
        end else begin
            key_q   <= key;
            kcare_q <= kcare;
        end
    end

    // Write operands
    // addr is registered decoded, which leaves one gate between the word
    // flops and wl_req
    logic [7:0] word_q;

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            data_q <= 16'd0;
            care_q <= 16'd0;
            word_q <= 8'd0;
        end else begin
            data_q <= data;
            care_q <= care;
            word_q <= 8'd1 << addr;
        end
    end

    // Word select
    // write_go and word_q change at the same edge, so wl_req may glitch
    // there; it only acts with phase_gen's word-line pulse, which starts at
    // the falling edge.
    assign wl_req = write_go ? word_q : 8'd0;

endmodule

// Latch clock gate, transparent while CK is low, so an enable that settles in
// the low half cannot cut a gated pulse short. The flow defines
// OPENROAD_CLKGATE and maps this module to the kit's integrated clock gate.
`ifndef OPENROAD_CLKGATE
module OPENROAD_CLKGATE (
    input  logic CK,
    input  logic E,
    output logic GCK
);

    logic enable;

    always_latch begin
        if (!CK)
            enable = E;
    end

    assign GCK = CK && enable;

endmodule
`endif
