// ---------------------------------------------------------------------------
// swecal_ctrl_reset_tb.sv  Unknown-output test of the trim logic reset
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_ctrl_reset_tb;

    localparam int  RUN_LIMIT    = 400;
    localparam int  REPORT_LIMIT = 5;

    real        avdd = 3.3;
    real        avss = 0.0;
    real        dvdd = 1.2;
    real        vcm  = 1.65;
    real        inp  = 1.65;
    real        inn  = 1.65;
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
    logic       idle = 1'b0;
    logic       recal = 1'b0;
    logic [7:0] code_in = 8'd0;
    logic       code_load = 1'b0;
    logic [7:0] code;
    logic       busy;
    logic       at_limit;

    logic       reset_seen = 1'b0;
    int         unknown_outputs = 0;

    // Inputs unknown until reset is released, as at power-up
    swecal_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .decision  ((rst_n === 1'b1) ? decision : 1'bx),
        .bias_ok   ((rst_n === 1'b1) ? bias_ok  : 1'bx),
        .idle      ((rst_n === 1'b1) ? idle      : 1'bx),
        .recal     ((rst_n === 1'b1) ? recal     : 1'bx),
        .code_in   ((rst_n === 1'b1) ? code_in   : 8'bx),
        .code_load ((rst_n === 1'b1) ? code_load : 1'bx),
        .trim      (trim),
        .round     (round),
        .cal       (cal),
        .cal_reset (cal_reset),
        .strobe    (strobe),
        .bias_pd   (bias_pd),
        .done      (done),
        .code      (code),
        .busy      (busy),
        .at_limit  (at_limit)
    );

    swecal_stage stage (.*);

    swecal_phases phases (.long_amplify(1'b0), .clk, .phi1, .phi1e, .phi2);

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    // The reduction gives x for any x or z bit. $isunknown is not used,
    // because Icarus takes its result as true in an if whatever its value.
    task automatic sample_outputs(input string where);
        if ((^{trim, round, cal, cal_reset, strobe, bias_pd, done, code, busy, at_limit}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORT_LIMIT) begin
                $display("unknown output %s at %0t: trim %b round %b cal %b cal_reset %b",
                         where, $time, trim, round, cal, cal_reset);
                $display("    strobe %b bias_pd %b done %b code %b busy %b at_limit %b",
                         strobe, bias_pd, done, code, busy, at_limit);
            end
        end
    endtask

    always @(clk) if (reset_seen) sample_outputs("at a clock edge");

    task automatic assert_reset();
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1 sample_outputs("right after reset");
    endtask

    task automatic wait_done();
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < RUN_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (done !== 1'b1) $fatal(1, "error: the search did not finish, so the reset test is incomplete");
    endtask

    task automatic wait_slot();
        int cycles;
        cycles = 0;
        while (!(cal === 1'b1 && done === 1'b1) && cycles < RUN_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
        end
        if (!(cal === 1'b1 && done === 1'b1))
            $fatal(1, "error: no background slot started, so the reset test is incomplete");
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        stage.vos = 1.3e-3;

        // Power-up: rst_n and the inputs unknown, then reset before the first clock
        #5 assert_reset();
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        wait_done();

        // Reset after done, then between clock edges mid-search
        @(posedge clk) #10 assert_reset();
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (70) @(posedge clk);
        #23 assert_reset();
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        wait_done();

        // Background slots, then reset between clock edges in a slot
        @(posedge clk) #1 idle = 1'b1;
        wait_slot();
        repeat (14) @(posedge clk);
        #23 assert_reset();
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        wait_done();
        wait_slot();
        repeat (5) @(posedge clk);

        // Code load and recal pulses
        @(posedge clk) #1 begin
            code_in   = 8'd90;
            code_load = 1'b1;
        end
        @(posedge clk) #1 code_load = 1'b0;
        @(posedge clk) #1 recal = 1'b1;
        @(posedge clk) #1 recal = 1'b0;
        idle = 1'b0;
        wait_done();

        // Reset on a clock edge, then held through several edges
        @(posedge clk) assert_reset();
        repeat (4) @(posedge clk);
        #10 rst_n = 1'b1;
        repeat (20) @(posedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
