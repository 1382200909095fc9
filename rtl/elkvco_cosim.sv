// Sequencer and decode behind one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module elkvco_cosim (
    input  logic [23:0] from_analog,   // {count_b, count_a, fq, rst_n, clk}
    output logic [14:0] to_analog      // {raw_valid, raw, count_clear, count_enable, phis_req}
);

    logic        capture;
    logic [10:0] raw;
    logic        raw_valid;
    logic        phis_req;
    logic        count_enable;
    logic        count_clear;

    elkvco_sequencer sequencer (
        .clk          (from_analog[0]),
        .rst_n        (from_analog[1]),
        .phis_req     (phis_req),
        .count_enable (count_enable),
        .count_clear  (count_clear),
        .capture      (capture)
    );

    elkvco_decode decode (
        .clk       (from_analog[0]),
        .rst_n     (from_analog[1]),
        .capture   (capture),
        .fq        (from_analog[9:2]),
        .count_a   (from_analog[16:10]),
        .count_b   (from_analog[23:17]),
        .raw       (raw),
        .raw_valid (raw_valid)
    );

    assign to_analog = {raw_valid, raw, count_clear, count_enable, phis_req};

endmodule
