// wake_seq for d_cosim, which takes one input and one output vector, MSB first
`timescale 1ns / 1ps

module wake_seq_cosim (
    input  logic [0:3] in,
    output logic [0:2] out
);

    wake_seq dut (
        .clk(in[0]),
        .rst_n(in[1]),
        .pd_req(in[2]),
        .start_req(in[3]),
        .pd(out[0]),
        .start(out[1]),
        .ready(out[2])
    );

endmodule
