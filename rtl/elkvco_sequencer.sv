// Conversion sequencer: divides CLK by five into sample, capture and count phases.
`timescale 1ns / 1ps

module elkvco_sequencer (
    input  logic clk,
    input  logic rst_n,
    output logic phis_req,
    output logic count_enable,
    output logic count_clear,
    output logic capture          // decode takes its inputs on the falling edge while high
);

    // STATE
    logic [2:0] state;
    logic       capture_window;   // falling-edge copy, high from t = 10 to 30 ns

    // Reset leaves state 0 with the capture window open, which is the
    // configuration of the 10 to 20 ns window, so the first rising edge
    // after reset release is the release edge. capture stays low until a
    // full count has run.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= 3'd0;
            phis_req <= 1'b1;
            capture  <= 1'b0;
        end else begin
            state    <= (state == 3'd4) ? 3'd0 : state + 3'd1;
            phis_req <= (state == 3'd4);
            capture  <= (state == 3'd4);
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            capture_window <= 1'b1;
        else
            capture_window <= (state == 3'd0);
    end

    // OUTPUTS
    // Each output combines two registers that never switch at the same
    // edge, so neither can glitch.
    assign count_clear  = phis_req & capture_window;
    assign count_enable = ~phis_req | capture_window;

endmodule
