// buscam_seq in vector ports for ngspice d_cosim under Icarus
//
// The shim in ngspice maps a port of at most 32 bits, so the inputs and the
// outputs are each split into ports of 32 bits or fewer. d_cosim joins them
// in declaration order, and the first node of each port is its bit 0 (the
// left index), so the node lists read as one vector:
//
//   inputs   0 clk, 1 rst_n, 2 sleep, 3-4 op[0:1], 5-7 addr[0:2],
//            8-23 data[0:15], 24-39 care[0:15], 40-55 key[0:15], 56-71 kcare[0:15]
//   outputs  0 eval, 1 wen, 2-17 key_q[0:15], 18-33 kcare_q[0:15],
//            34-49 data_q[0:15], 50-65 care_q[0:15], 66-73 wl_req[0:7],
//            74 wake1, 75 wake2, 76 awake, 77 ready, 78 run
`timescale 1ns/1ps

module buscam_seq_cosim (
    input  logic [0:7]  control_in,
    input  logic [0:31] write_in,
    input  logic [0:31] search_in,
    output logic [0:1]  phase_out,
    output logic [0:31] search_out,
    output logic [0:31] write_out,
    output logic [0:12] control_out
);

    logic [1:0]  op;
    logic [2:0]  addr;
    logic [15:0] data, care, key, kcare;
    logic [15:0] key_q, kcare_q, data_q, care_q;
    logic [7:0]  wl_req;

    // Unpacked in bit order
    for (genvar i = 0; i < 16; i++) begin : g_word
        assign data[i]  = write_in[i];
        assign care[i]  = write_in[16 + i];
        assign key[i]   = search_in[i];
        assign kcare[i] = search_in[16 + i];
        assign search_out[i]      = key_q[i];
        assign search_out[16 + i] = kcare_q[i];
        assign write_out[i]       = data_q[i];
        assign write_out[16 + i]  = care_q[i];
    end

    for (genvar i = 0; i < 8; i++) begin : g_word_line
        assign control_out[i] = wl_req[i];
    end

    assign op   = {control_in[4], control_in[3]};
    assign addr = {control_in[7], control_in[6], control_in[5]};

    buscam_seq sequencer (
        .clk(control_in[0]), .rst_n(control_in[1]), .sleep(control_in[2]),
        .op(op), .addr(addr), .data(data), .care(care), .key(key), .kcare(kcare),
        .eval(phase_out[0]), .wen(phase_out[1]),
        .key_q(key_q), .kcare_q(kcare_q), .data_q(data_q), .care_q(care_q),
        .wl_req(wl_req),
        .wake1(control_out[8]), .wake2(control_out[9]), .awake(control_out[10]),
        .ready(control_out[11]), .run(control_out[12])
    );

endmodule
