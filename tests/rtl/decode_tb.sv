// Self-checking bench of the raw-code decode over every step count of a full count window.
`timescale 1ns / 1ps

module decode_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic        capture = 1'b0;
    logic [7:0]  fq = '0;
    logic [6:0]  count_a = '0;
    logic [6:0]  count_b = '0;
    logic [10:0] raw;
    logic        raw_valid;

    int passed = 0;
    int failed = 0;

    elkvco_decode dut (.*);

    // STIMULUS FROM A STEP COUNT
    // After n phase steps the odd phases show a circular thermometer code,
    // ph1 has risen floor((n + 15) / 16) times and ph2 floor((n + 7) / 16) times.
    function automatic logic [7:0] phases(int n);
        int p = n % 16;
        logic [7:0] bits;
        for (int k = 0; k < 8; k++)
            bits[k] = (p > k) && (p <= k + 8);
        return bits;
    endfunction

    task automatic check(int n, int a_offset, int b_offset, string label);
        fq      = phases(n);
        count_a = 7'((n + 15) / 16 + a_offset);
        count_b = 7'((n + 7) / 16 + b_offset);
        capture = 1'b1;
        #5 clk = 1'b0;
        #5 clk = 1'b1;
        if (raw === 11'(n) && raw_valid === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s n=%0d fq=%b count_a=%0d count_b=%0d raw=%0d valid=%b",
                     label, n, fq, count_a, count_b, raw, raw_valid);
        end
    endtask

    initial begin
        // RESET
        #5 clk = 1'b0;
        #5 clk = 1'b1;
        if (raw === '0 && raw_valid === 1'b0) passed++;
        else begin
            failed++;
            $display("FAIL reset raw=%b valid=%b", raw, raw_valid);
        end
        rst_n = 1'b1;

        // EVERY STEP COUNT
        for (int n = 0; n <= 1700; n++)
            check(n, 0, 0, "exact");

        // ONE-OFF ERRORS IN THE COUNTER NOT READ
        for (int n = 0; n <= 1700; n++) begin
            if (n % 16 >= 5 && n % 16 <= 12) begin
                check(n, 0, 1, "count_b+1");
                check(n, 0, -1, "count_b-1");
            end else begin
                check(n, 1, 0, "count_a+1");
                check(n, -1, 0, "count_a-1");
            end
        end

        // HOLD WITHOUT CAPTURE
        check(100, 0, 0, "before hold");
        fq = phases(37);
        capture = 1'b0;
        #5 clk = 1'b0;
        #5 clk = 1'b1;
        if (raw === 11'd100 && raw_valid === 1'b0) passed++;
        else begin
            failed++;
            $display("FAIL hold raw=%0d valid=%b", raw, raw_valid);
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $finish_and_return(1);
        $finish(0);
    end

endmodule
