// ---------------------------------------------------------------------------
// swecal_ctrl_tb.sv  Self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_ctrl_tb;

    // Stage seen by the search, in LSB at the comparator input. A set trim
    // bit moves the output down, and round on moves it up by a quarter LSB
    // against a quarter LSB down with round off.
    localparam real ROUND_HALF_SHIFT = 0.25;
    localparam int  CYCLE_LIMIT      = 160;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       decision;
    logic       bias_ok = 1'b0;
    logic [7:0] trim;
    logic       round;
    logic       cal;
    logic       cal_reset;
    logic       strobe;
    logic       bias_pd;
    logic       done;

    int  code_list[7] = '{1, 64, 127, 128, 129, 200, 254};
    real offset_lsb;
    real latch_offset_lsb;
    int  failures = 0;
    int  unknown_outputs = 0;
    int  checks = 0;

    swecal_ctrl dut (.*);

    always #50 clk = ~clk;

    function automatic real residual(input logic [7:0] code, input logic round_on);
        return offset_lsb - (real'(code) - 127.5) + (round_on ? ROUND_HALF_SHIFT : -ROUND_HALF_SHIFT);
    endfunction

    // Comparator with its own offset, deciding at the strobe edge
    always @(posedge strobe) decision <= (residual(trim, round) > latch_offset_lsb);

    // Unknown outputs at any edge after reset
    always @(negedge clk) begin
        if ((^{trim, round, cal, cal_reset, strobe, bias_pd, done}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs < 5) $display("unknown output at %0t: %b %b %b %b %b %b %b", $time, trim, round, cal, cal_reset, strobe, bias_pd, done);
        end
    end

    // Expected result of the search, by exhaustive reference
    function automatic int best_code();
        int code;
        best_code = 0;
        for (code = 0; code < 256; code++)
            if (residual(8'(code), 1'b1) > latch_offset_lsb) best_code = code;
    endfunction

    task automatic check(input string name, input logic condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: offset %.3f LSB, trim %0d, round %b", name, offset_lsb, trim, round);
        end
    endtask

    task automatic run_calibration(input real offset, input real latch_offset, input int drop_at);
        int cycles;
        int expected;
        logic dropped;
        dropped = 1'b0;
        offset_lsb = offset;
        latch_offset_lsb = latch_offset;
        decision = 1'b0;
        rst_n = 1'b0;
        bias_ok = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        cycles = 0;

        @(posedge clk);
        #1;
        check("bias released after reset", bias_pd === 1'b0);
        repeat (3) @(posedge clk);
        #20 bias_ok = 1'b1;

        while (!done && cycles < 400) begin
            @(posedge clk);
            cycles++;
            check("calibration mode held", done || (cal === 1'b1 && round === 1'b1));
            if (cycles == drop_at && !dropped) begin
                dropped = 1'b1;
                #20 bias_ok = 1'b0;
                repeat (3) @(posedge clk);
                #1;
                check("search restarted on bias loss", trim === 8'd127 && cal === 1'b1);
                #20 bias_ok = 1'b1;
                cycles = 0;
            end
        end

        expected = best_code();
        #1;
        check("search finished", done === 1'b1);
        check("cycle count", cycles + 4 <= CYCLE_LIMIT);
        check("code", trim == 8'(expected));
        check("round off and cal low", round === 1'b0 && cal === 1'b0 && cal_reset === 1'b0);
        if (expected > 0 && expected < 255)
            check("residual within half an LSB", residual(trim, 1'b0) - latch_offset_lsb > -0.5 - 1e-9
                                                  && residual(trim, 1'b0) - latch_offset_lsb <= 0.5 + 1e-9);
    endtask

    initial begin
        real offset;
        int  code;

        // Reset asserted before the first clock
        #1 rst_n = 1'b0;
        #1;
        check("reset code", trim === 8'd127 && round === 1'b1 && bias_pd === 1'b1 && done === 1'b0);

        // Whole range, both signs
        for (offset = -130.0; offset <= 130.0; offset += 3.7)
            run_calibration(offset, 0.0, 0);

        // Just either side of a code
        foreach (code_list[index]) begin
            code = code_list[index];
            run_calibration(real'(code) - 127.75 + 0.3, 0.0, 0);
            run_calibration(real'(code) - 127.75 - 0.3, 0.0, 0);
        end

        // Comparator offset of both signs
        run_calibration(12.4, 0.2, 0);
        run_calibration(-40.1, -0.2, 0);

        // Bias lost mid-search, and just after the start-up count
        run_calibration(5.2, 0.0, 57);
        run_calibration(-77.6, 0.0, 33);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
