// ---------------------------------------------------------------------------
// swecal_ctrl_tb.sv  Self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_ctrl_tb;

    localparam int  CYCLE_LIMIT  = 160;
    localparam int  RUN_LIMIT    = 400;
    localparam real AVDD         = 3.3;
    localparam real AVDD_LOW     = 2.0;
    localparam real VCM          = 1.65;
    localparam real GAIN_MIN     = 700.0;
    localparam real LATCH_OFFSET = 15e-3;

    typedef enum {NONE, BIAS_LOSS, RESET} disturbance_t;

    real        avdd = AVDD;
    real        avss = 0.0;
    real        dvdd = 1.2;
    real        vcm  = VCM;
    real        inp  = VCM;
    real        inn  = VCM;
    real        outp;
    real        outn;
    logic       clk;
    logic       rst_n;
    logic       phi1;
    logic       phi1e;
    logic       phi2;
    logic       decision;
    logic       bias_ok;
    logic [7:0] trim;
    logic       round;
    logic       cal;
    logic       cal_reset;
    logic       strobe;
    logic       bias_pd;
    logic       done;

    int failures = 0;
    int checks   = 0;

    swecal_ctrl dut (.*);

    swecal_stage stage (.*);

    // -----------------------------------------------------------------------
    // Clock and phases
    // -----------------------------------------------------------------------

    swecal_phases phases (.long_amplify(1'b0), .clk, .phi1, .phi1e, .phi2);

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    // Search result over the model's DAC: the highest code whose residual
    // with the rounding cell on stays above the decision threshold
    function automatic int reference_code(input real threshold);
        reference_code = 0;
        for (int code = 0; code < 256; code++)
            if (stage.residual(8'(code), 1'b1) > threshold) reference_code = code;
    endfunction

    // Offset that puts the residual of code at share LSB, rounding cell on
    function automatic real offset_for(input int code, input real share);
        return stage.vos + share * stage.lsb * stage.scale - stage.residual(8'(code), 1'b1);
    endfunction

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: vos %.4f mV, latch %.1f mV, trim %0d, round %b, at %0t",
                     name, stage.vos * 1e3, stage.latch * 1e3, trim, round, $time);
        end
    endtask

    task automatic check_reset_state(input string name);
        check(name, trim === 8'd127 && round === 1'b1 && cal === 1'b1 && cal_reset === 1'b1
                    && strobe === 1'b0 && done === 1'b0);
    endtask

    // -----------------------------------------------------------------------
    // One calibration
    // -----------------------------------------------------------------------

    // The latch moves the threshold by -latch / G, with the integration gain
    // G between GAIN_MIN and a0. A case counts only if the reference code is
    // the same at both ends of that range.
    task automatic run_calibration(input real offset, input real latch,
                                   input disturbance_t disturbance, input int disturb_at);
        int  cycles;
        int  expected;
        int  expected_high_gain;
        int  final_code;
        real tolerance;
        real final_residual;
        bit  disturbed;

        stage.vos   = offset;
        stage.latch = latch;
        expected     = reference_code(-latch / GAIN_MIN);
        expected_high_gain = reference_code(-latch / stage.a0);
        check("latch case unambiguous", expected == expected_high_gain);
        tolerance = 0.5 + ((latch < 0.0) ? -latch : latch) / GAIN_MIN / (stage.lsb * stage.scale);

        // Reset and start
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        @(posedge clk);
        #1 check("bias released after reset", bias_pd === 1'b0);
        cycles = 1;
        disturbed = 1'b0;

        while (done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
            check("calibration mode held", done === 1'b1 || (cal === 1'b1 && round === 1'b1));

            if (cycles == disturb_at && disturbance == BIAS_LOSS && !disturbed) begin
                disturbed = 1'b1;
                avdd = AVDD_LOW;
                #1 check("bias_ok low at once with AVDD down", bias_ok === 1'b0);
                repeat (3) @(posedge clk);
                #1 check_reset_state("search restarted on bias loss");
                avdd = AVDD;
                @(posedge bias_ok);
                cycles = 0;
            end

            if (cycles == disturb_at && disturbance == RESET && !disturbed) begin
                disturbed = 1'b1;
                #22 rst_n = 1'b0;
                #1 check_reset_state("reset state at once");
                check("bias power-down in reset", bias_pd === 1'b1);
                #1 check("bias_ok low in reset", bias_ok === 1'b0);
                repeat (2) @(posedge clk);
                #10 rst_n = 1'b1;
                cycles = 0;
            end
        end

        check("search finished", done === 1'b1);
        check("cycle count", cycles <= CYCLE_LIMIT);
        final_code = trim;
        check("code", final_code == expected);
        check("round off and cal low", round === 1'b0 && cal === 1'b0 && cal_reset === 1'b0);

        final_residual = stage.residual(trim, round) / (stage.lsb * stage.scale);
        if (expected > 0 && expected < 255)
            check("residual within half an LSB", final_residual > -tolerance && final_residual <= tolerance);

        repeat (5) @(posedge clk);
        #1 check("code held after done", done === 1'b1 && trim === 8'(final_code) && strobe === 1'b0);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int  code_list [7] = '{1, 64, 127, 128, 129, 200, 254};
    int  latch_code_list [2] = '{90, 170};

    initial begin
        real offset;
        int  code;

        // Reset before the first clock
        #1 rst_n = 1'b0;
        #1 check_reset_state("reset state before the first clock");
        check("bias power-down before the first clock", bias_pd === 1'b1);

        // Whole range, both signs
        for (offset = -9.6e-3; offset <= 9.6e-3; offset += 0.263e-3)
            run_calibration(offset, 0.0, NONE, 0);

        // Residual 0.3 LSB either side of a code
        foreach (code_list[index]) begin
            code = code_list[index];
            offset = offset_for(code, 0.3);
            stage.vos = offset;
            check("reference above a code", reference_code(0.0) == code);
            run_calibration(offset, 0.0, NONE, 0);
            offset = offset_for(code, -0.3);
            stage.vos = offset;
            check("reference below a code", reference_code(0.0) == code - 1);
            run_calibration(offset, 0.0, NONE, 0);
        end

        // Latch offset of both signs, each moving the result by one code
        foreach (latch_code_list[index]) begin
            code = latch_code_list[index];
            offset = offset_for(code, -0.02);
            stage.vos = offset;
            check("positive latch offset keeps the bit",
                  reference_code(-LATCH_OFFSET / GAIN_MIN) == code);
            run_calibration(offset, LATCH_OFFSET, NONE, 0);
            offset = offset_for(code, 0.02);
            stage.vos = offset;
            check("negative latch offset clears the bit",
                  reference_code(LATCH_OFFSET / GAIN_MIN) == code - 1);
            run_calibration(offset, -LATCH_OFFSET, NONE, 0);
        end

        // AVDD below the bias flag in the wait, as the search starts, and mid-search
        run_calibration(-3.1e-3, 0.0, BIAS_LOSS, 30);
        run_calibration(5.2e-3, 0.0, BIAS_LOSS, 46);
        run_calibration(1.7e-3, 0.0, BIAS_LOSS, 67);
        run_calibration(-7.6e-3, 0.0, BIAS_LOSS, 118);

        // Reset mid-search and in the last bit
        run_calibration(2.9e-3, 0.0, RESET, 70);
        run_calibration(-0.4e-3, 0.0, RESET, 121);

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
