// Phase-folding decode of the fine code and the two ring counters into the raw code.
`timescale 1ns / 1ps

module elkvco_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        capture,
    input  logic [7:0]  fq,        // sampled odd phases, fq[k-1] = ph[2k-1]
    input  logic [6:0]  count_a,   // rising edges of ph1
    input  logic [6:0]  count_b,   // rising edges of ph2
    output logic [10:0] raw,
    output logic        raw_valid
);

    // FOLD
    logic [3:0] ones;
    logic [3:0] position;

    always_comb begin
        ones = '0;
        for (int k = 0; k < 8; k++)
            ones = ones + {3'b000, fq[k]};
    end

    assign position = fq[7] ? 4'd0 - ones : ones;

    // COUNTER SELECT
    // count_a is read only in the middle of the period (P = 5 to 12) and
    // count_b elsewhere, so the counter in use is at least four phase steps
    // away from its own clock edge. The offsets undo the counters' start
    // points (ph1 first rises at step 1, ph2 at step 9).
    logic [6:0] periods;

    always_comb begin
        if (position >= 4'd5 && position <= 4'd12)
            periods = count_a - 7'd1;
        else if (position >= 4'd13)
            periods = count_b - 7'd1;
        else
            periods = count_b;
    end

    // CAPTURE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw       <= '0;
            raw_valid <= 1'b0;
        end else begin
            raw_valid <= capture;
            if (capture)
                raw <= {periods, position};
        end
    end

endmodule
