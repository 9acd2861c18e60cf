// ---------------------------------------------------------------------------
// swecal_ctrl_tb.sv  Self-checking testbench of the trim search
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_ctrl_tb;

    localparam int  CYCLE_LIMIT     = 160;
    localparam int  RUN_LIMIT       = 400;
    localparam real AVDD            = 3.3;
    localparam real AVDD_LOW        = 2.0;
    localparam real VCM             = 1.65;
    localparam real GAIN_MIN        = 700.0;
    localparam real LATCH_OFFSET    = 15e-3;
    localparam int  SLOT_CYCLES     = 10;
    localparam int  SEARCH_CYCLES   = 80;
    localparam int  TAIL_EDGES      = 4;
    localparam int  QUIET_EDGES     = 2;
    localparam int  SLOT_WAIT_LIMIT = 30;
    localparam int  TOGGLE_EDGES    = 400;
    localparam int  FIRST_TRIAL     = 128;

    // A one-cycle slot, the tail, the quiet cycles and the low half of idle
    localparam int  TOGGLE_PERIOD   = 1 + TAIL_EDGES + QUIET_EDGES + 1;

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
    logic       idle = 1'b0;
    logic       recal = 1'b0;
    logic [7:0] code_in = 8'd0;
    logic       code_load = 1'b0;
    logic [7:0] code;
    logic       busy;
    logic       at_limit;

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
            $display("FAIL %s: vos %.4f mV, latch %.1f mV, trim %0d, round %b, code %0d, busy %b, at %0t",
                     name, stage.vos * 1e3, stage.latch * 1e3, trim, round, code, busy, $time);
        end
    endtask

    task automatic check_reset_state(input string name);
        check(name, trim === 8'd127 && round === 1'b1 && cal === 1'b1 && cal_reset === 1'b1
                    && strobe === 1'b0 && done === 1'b0 && code === 8'd127 && at_limit === 1'b0
                    && busy === 1'b1);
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
        check("code read back", code === 8'(final_code));
        check("range flag after start-up", at_limit === (final_code == 0 || final_code == 255));

        final_residual = stage.residual(trim, round) / (stage.lsb * stage.scale);
        if (expected > 0 && expected < 255)
            check("residual within half an LSB", final_residual > -tolerance && final_residual <= tolerance);

        repeat (5) @(posedge clk);
        #1 check("code held after done", done === 1'b1 && trim === 8'(final_code) && strobe === 1'b0);
    endtask

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    int   edges_since_cal_fall = -1;
    logic cal_sampled          = 1'b1;
    logic busy_sampled [2]     = '{1'b1, 1'b1};

    always @(posedge clk) begin
        #1;
        if (rst_n !== 1'b1) begin
            edges_since_cal_fall = -1;
        end else begin
            check("busy high while cal is high", cal !== 1'b1 || busy === 1'b1);
            check("round on exactly while cal is high", round === cal);
            check("strobe only in calibration", strobe !== 1'b1 || cal === 1'b1);
            if (done === 1'b1 && cal === 1'b0) check("trim follows the kept code", trim === code);

            // Busy tail
            if (cal === 1'b1)             edges_since_cal_fall = -1;
            else if (cal_sampled === 1'b1) edges_since_cal_fall = 0;
            else if (edges_since_cal_fall >= 0) edges_since_cal_fall++;
            if (edges_since_cal_fall >= 0)
                check("busy falls four edges after cal", busy === (edges_since_cal_fall < TAIL_EDGES));

            // Quiet cycles before a slot
            if (cal === 1'b1 && cal_sampled === 1'b0 && done === 1'b1)
                check("slot only after two quiet cycles",
                      busy_sampled[0] === 1'b0 && busy_sampled[1] === 1'b0);
        end
        cal_sampled     = cal;
        busy_sampled[1] = busy_sampled[0];
        busy_sampled[0] = busy;
    end

    // -----------------------------------------------------------------------
    // Background search reference
    // -----------------------------------------------------------------------

    // Expected kept code and flag, and the shadow search as the bench
    // follows it from the decisions that the logic registers
    int kept                = 127;
    bit kept_limit          = 1'b0;
    int shadow              = FIRST_TRIAL;
    int search_bit          = 7;
    int slot_edge           = -1;
    int last_background     = -1;
    int background_searches = 0;
    int cold_trial_edges    = -1;
    bit decision_forced     = 1'b0;

    function automatic int trial_for(input int result, input int bit_index);
        return ((result >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    function automatic bit near(input int result, input int reference);
        return result - reference <= 1 && reference - result <= 1;
    endfunction

    task automatic forget_background();
        shadow          = FIRST_TRIAL;
        search_bit      = 7;
        slot_edge       = -1;
        last_background = -1;
    endtask

    task automatic keep(input int result);
        kept       = result;
        kept_limit = (result == 0 || result == 255);
    endtask

    task automatic check_kept(input string name);
        check(name, code === 8'(kept) && at_limit === kept_limit);
    endtask

    // Offset whose search ends on code, beyond the trim range at 0 and 255
    task automatic move_offset(input int target);
        real share;
        share = (target == 255) ? 3.0 : (target == 0) ? -3.0 : 0.3;
        stage.vos = offset_for(target, share);
        check("offset placed on its code", reference_code(0.0) == target);
    endtask

    // -----------------------------------------------------------------------
    // Steps of the modes
    // -----------------------------------------------------------------------

    task automatic step();
        @(posedge clk);
        #1;
    endtask

    task automatic start_up(input int result);
        idle = 1'b0;
        move_offset(result);
        run_calibration(stage.vos, 0.0, NONE, 0);
        keep(result);
        forget_background();
        check_kept("kept code after start-up");
    endtask

    task automatic release_reset();
        idle      = 1'b0;
        recal     = 1'b0;
        code_load = 1'b0;
        rst_n     = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        step();
        keep(127);
        forget_background();
    endtask

    // Edges from the release to the first trial of the start-up search
    task automatic wait_first_trial(input string name, output int edges);
        edges = 1;
        while (!(trim === 8'(FIRST_TRIAL) && cal_reset === 1'b1) && edges < RUN_LIMIT) begin
            step();
            edges++;
            check($sformatf("%s: no strobe in the wait", name), strobe === 1'b0);
        end
        check($sformatf("%s: first trial loaded", name), trim === 8'(FIRST_TRIAL) && cal === 1'b1);
    endtask

    task automatic wait_bias_ready();
        int edges;
        edges = 0;
        while (bias_ok !== 1'b1 && edges < RUN_LIMIT) begin
            step();
            edges++;
        end
        check("bias flag up", bias_ok === 1'b1);
        repeat (3) step();
    endtask

    task automatic pulse_recal();
        recal = 1'b1;
        step();
        recal = 1'b0;
    endtask

    task automatic pulse_code_load(input int value);
        code_in   = 8'(value);
        code_load = 1'b1;
        step();
        code_load = 1'b0;
    endtask

    task automatic check_search_start(input string name);
        check($sformatf("%s: search restarted", name),
              done === 1'b0 && cal === 1'b1 && cal_reset === 1'b1 && trim === 8'(FIRST_TRIAL)
              && busy === 1'b1);
        check_kept($sformatf("%s: kept code read back in the search", name));
    endtask

    // A full search that has just started; ends with the result kept
    task automatic finish_full_search(input string name, input int expected_edges);
        int edges;
        int result;
        result = reference_code(0.0);
        edges  = 0;
        while (done !== 1'b1 && edges < RUN_LIMIT) begin
            step();
            edges++;
            if (done !== 1'b1) check_kept($sformatf("%s: kept code read back in the search", name));
        end
        check($sformatf("%s: search cycles", name), edges == expected_edges);
        keep(result);
        forget_background();
        check($sformatf("%s: result kept without confirmation", name),
              trim === 8'(result) && cal === 1'b0 && cal_reset === 1'b0);
        check_kept($sformatf("%s: kept code", name));
    endtask

    // busy stays high for the tail after cal falls, and then drops
    task automatic check_tail(input string name);
        repeat (TAIL_EDGES - 1) begin
            step();
            check($sformatf("%s: busy in the tail", name), busy === 1'b1 && cal === 1'b0);
        end
        step();
        check($sformatf("%s: busy low after the tail", name), busy === 1'b0);
    endtask

    // Raises idle and waits for the next slot; expected_edges < 0 takes any
    task automatic await_slot(input string name, input int expected_edges);
        int edges;
        idle  = 1'b1;
        edges = 0;
        while (cal !== 1'b1 && edges < SLOT_WAIT_LIMIT) begin
            step();
            edges++;
        end
        if (expected_edges >= 0) check($sformatf("%s: slot start", name), edges == expected_edges);
        check($sformatf("%s: slot trial", name),
              cal === 1'b1 && cal_reset === 1'b1 && done === 1'b1 && trim === 8'(shadow));
        check_kept($sformatf("%s: kept code read back in a slot", name));
        slot_edge = 0;
    endtask

    // Decision of the bit under test, as registered at the last slot edge
    task automatic take_decision(input string name);
        int  decided;
        bit  taken;
        decided = dut.decision ? (shadow | (1 << search_bit)) : (shadow & ~(1 << search_bit));
        if (search_bit > 0) begin
            search_bit--;
            shadow    = decided | (1 << search_bit);
            slot_edge = 0;
            check($sformatf("%s: next slot back to back", name),
                  cal === 1'b1 && cal_reset === 1'b1 && trim === 8'(shadow));
            return;
        end

        // Search end
        background_searches++;
        if (!decision_forced)
            check($sformatf("%s: background result", name), decided == reference_code(0.0));
        taken = near(decided, kept) || decided == last_background;
        if (taken) keep(decided);
        last_background = decided;
        shadow          = FIRST_TRIAL;
        search_bit      = 7;
        slot_edge       = -1;
        check($sformatf("%s: search end", name),
              cal === 1'b0 && cal_reset === 1'b0 && done === 1'b1 && trim === 8'(kept));
        check_kept($sformatf("%s: kept code after a search", name));
        check_tail(name);
    endtask

    // Edges of the running slots with idle held high
    task automatic slot_edges(input string name, input int count);
        repeat (count) begin
            step();
            if (slot_edge < 0) begin
                check($sformatf("%s: slot running", name), 1'b0);
                return;
            end
            slot_edge++;
            if (slot_edge == SLOT_CYCLES) begin
                take_decision(name);
            end else begin
                check($sformatf("%s: slot held", name),
                      cal === 1'b1 && cal_reset === 1'b0 && trim === 8'(shadow) && done === 1'b1
                      && strobe === (slot_edge == SLOT_CYCLES - 1));
                check_kept($sformatf("%s: kept code read back in a slot", name));
            end
        end
    endtask

    // Background search in progress, or a new one, run to its end
    task automatic run_search(input string name, input int start_edges);
        int searches;
        searches = background_searches;
        if (slot_edge < 0) await_slot(name, start_edges);
        while (background_searches == searches && slot_edge >= 0)
            slot_edges(name, SLOT_CYCLES - slot_edge);
    endtask

    // idle low at the next edge abandons the running slot
    task automatic abandon(input string name);
        int trial;
        trial = shadow;
        idle  = 1'b0;
        step();
        slot_edge = -1;
        check($sformatf("%s: slot abandoned", name),
              cal === 1'b0 && cal_reset === 1'b0 && strobe === 1'b0 && done === 1'b1
              && trim === 8'(kept) && busy === 1'b1 && shadow == trial);
        check_kept($sformatf("%s: kept code after an abandoned slot", name));
        check_tail(name);
    endtask

    // -----------------------------------------------------------------------
    // Cases of the modes
    // -----------------------------------------------------------------------

    // Offsets of successive background searches with idle held high, and
    // the code kept after each: one code away, single and confirmed far
    // results in both directions, and two different far results
    int drift_codes [15] = '{100, 101, 100, 102, 100, 98, 100, 103, 103, 97, 97, 96, 92, 90, 96};
    int drift_kept  [15] = '{100, 101, 100, 100, 100, 100, 100, 100, 103, 103, 97, 96, 96, 96, 96};

    task automatic held_idle_case();
        start_up(100);
        foreach (drift_codes[index]) begin
            move_offset(drift_codes[index]);
            run_search($sformatf("held idle, search %0d", index), (index == 0) ? 1 : QUIET_EDGES);
            check("held idle: kept code", kept == drift_kept[index]);
            check_kept("held idle: kept code read back");
        end
        idle = 1'b0;
    endtask

    // A wrong bit-1 decision gives one result two codes away
    task automatic wrong_decision_case(input int start, input int wrong_result);
        string name;
        name = $sformatf("wrong bit 1 from %0d", start);
        start_up(start);
        await_slot(name, 1);
        slot_edges(name, 6 * SLOT_CYCLES + SLOT_CYCLES - 1);
        check($sformatf("%s: bit 1 strobed", name), search_bit == 1 && strobe === 1'b1);
        // Forced on the logic's own input, because the bench's decision is a variable
        #5 decision_forced = 1'b1;
        if (decision) force dut.decision = 1'b0;
        else          force dut.decision = 1'b1;
        slot_edges(name, 1);
        release dut.decision;
        run_search(name, -1);
        decision_forced = 1'b0;
        check($sformatf("%s: far result", name), last_background == wrong_result);
        check($sformatf("%s: far result not kept", name), kept == start);
        run_search(name, QUIET_EDGES);
        check($sformatf("%s: kept after a good search", name), kept == start);
        idle = 1'b0;
    endtask

    // idle falling at several edges of a slot, ending with the bit 0 slot
    // abandoned at its decision edge while the result would be taken
    task automatic abandon_case();
        int trial;
        start_up(100);
        move_offset(101);

        await_slot("abandon at edge 1", 1);
        abandon("abandon at edge 1");
        await_slot("same bit after edge 1", QUIET_EDGES);
        check("bit 7 again", trim === 8'(FIRST_TRIAL));
        slot_edges("abandon at edge 4", 3);
        abandon("abandon at edge 4");
        await_slot("same bit after edge 4", QUIET_EDGES);
        check("bit 7 again", trim === 8'(FIRST_TRIAL));
        slot_edges("bit 7 decided", SLOT_CYCLES);

        trial = shadow;
        slot_edges("abandon bit 6 at its decision", SLOT_CYCLES - 1);
        abandon("abandon bit 6 at its decision");
        await_slot("same bit after a decision edge", QUIET_EDGES);
        check("bit 6 again", trim === 8'(trial) && search_bit == 6);

        while (search_bit > 0) slot_edges("bits down to 0", SLOT_CYCLES);
        slot_edges("abandon bit 0 at its decision", SLOT_CYCLES - 1);
        abandon("abandon bit 0 at its decision");
        check("no result from an abandoned slot", kept == 100 && code === 8'd100);
        await_slot("bit 0 again", QUIET_EDGES);
        run_search("bit 0 again", -1);
        check("result one code away kept", kept == 101);
        idle = 1'b0;
    endtask

    // idle toggling every cycle from the middle of a search
    task automatic toggle_case();
        int  windows;
        int  low_run;
        int  since_window;
        int  longest_gap;
        int  slot_starts;
        logic cal_before;

        start_up(100);
        move_offset(101);
        await_slot("toggle", 1);
        slot_edges("toggle", 3 * SLOT_CYCLES + 4);

        windows      = 0;
        low_run      = 0;
        since_window = 0;
        longest_gap  = 0;
        slot_starts  = 0;
        cal_before   = cal;
        repeat (TOGGLE_EDGES) begin
            idle = !idle;
            step();
            if (cal === 1'b1) begin
                if (cal_before === 1'b0) slot_starts++;
                check("toggle: cal high for one cycle only", cal_before === 1'b0);
                check("toggle: same trial", trim === 8'(shadow) && cal_reset === 1'b1);
            end else begin
                check("toggle: kept code on the DAC", trim === 8'(kept));
            end
            check("toggle: no strobe", strobe === 1'b0);
            check_kept("toggle: kept code read back");
            cal_before = cal;

            // Two whole cycles of busy low make a valid conversion
            low_run = (busy === 1'b0) ? low_run + 1 : 0;
            since_window++;
            if (low_run == 2) begin
                windows++;
                if (since_window > longest_gap) longest_gap = since_window;
                since_window = 0;
            end
        end
        check("toggle: valid conversions again and again",
              windows >= TOGGLE_EDGES / TOGGLE_PERIOD - 1 && longest_gap <= TOGGLE_PERIOD
              && since_window <= TOGGLE_PERIOD);
        check("toggle: slots keep starting", slot_starts >= TOGGLE_EDGES / TOGGLE_PERIOD - 1);
        check("toggle: search where it was", search_bit == 4);

        idle = 1'b0;
        repeat (TAIL_EDGES + QUIET_EDGES) step();
        slot_edge = -1;
        run_search("after toggling", -1);
        check("toggle: search finished", kept == 101);
        idle = 1'b0;
    endtask

    // Windows of 14 idle cycles decide one bit each
    task automatic window_case();
        start_up(100);
        move_offset(101);
        for (int window = 0; window < 8; window++) begin
            await_slot("windows", 1);
            slot_edges("windows", SLOT_CYCLES);
            if (slot_edge >= 0) begin
                slot_edges("windows", 3);
                abandon("windows");
                repeat (3) step();
            end
            check("windows: one bit each",
                  kept == ((window == 7) ? 101 : 100) && search_bit == ((window == 7) ? 7 : 6 - window));
        end
        idle = 1'b0;
    endtask

    task automatic wait_done(input string name);
        int edges;
        edges = 0;
        while (done !== 1'b1 && edges < RUN_LIMIT) begin
            step();
            edges++;
            if (done !== 1'b1) check_kept($sformatf("%s: kept code read back in the search", name));
        end
        check($sformatf("%s: search finished", name), done === 1'b1 && cal === 1'b0);
    endtask

    // recal in operation, in a slot, in a search and in the wait
    task automatic recal_case();
        int edges;

        start_up(100);
        move_offset(140);
        pulse_recal();
        check_search_start("recal in operation");
        finish_full_search("recal in operation", SEARCH_CYCLES);
        check("recal in operation: far result kept", kept == 140);

        move_offset(60);
        await_slot("recal in a slot", TAIL_EDGES + QUIET_EDGES);
        slot_edges("recal in a slot", SLOT_CYCLES + 5);
        pulse_recal();
        check_search_start("recal in a slot");
        finish_full_search("recal in a slot", SEARCH_CYCLES);
        check("recal in a slot: far result kept", kept == 60);
        run_search("background after recal", TAIL_EDGES + QUIET_EDGES);
        check("background after recal: code held", kept == 60);
        idle = 1'b0;

        move_offset(100);
        release_reset();
        wait_first_trial("recal in the start-up search", cold_trial_edges);
        repeat (35) step();
        pulse_recal();
        check_search_start("recal in the start-up search");
        finish_full_search("recal in the start-up search", SEARCH_CYCLES);
        check("recal in the start-up search: code", kept == 100);

        move_offset(180);
        pulse_recal();
        check_search_start("recal in a recal search, first");
        repeat (30) step();
        pulse_recal();
        check_search_start("recal in a recal search, second");
        finish_full_search("recal in a recal search", SEARCH_CYCLES);
        check("recal in a recal search: code", kept == 180);

        // A recal in the wait cancels a loaded code
        move_offset(100);
        release_reset();
        wait_bias_ready();
        pulse_code_load(77);
        kept = 77;
        check("recal in the wait: code loaded", done === 1'b0 && trim === 8'd127 && cal === 1'b1);
        check_kept("recal in the wait: loaded code read back");
        repeat (3) step();
        pulse_recal();
        check("recal in the wait: still waiting", done === 1'b0 && trim === 8'd127 && cal_reset === 1'b1);
        check_kept("recal in the wait: loaded code read back");
        wait_first_trial("recal in the wait", edges);
        finish_full_search("recal in the wait", SEARCH_CYCLES);
        check("recal in the wait: search result replaces the loaded code", kept == 100);
    endtask

    // code_load in a slot, between slots, in a search and in the wait
    task automatic code_load_case();
        int edges;

        // In a slot, after a far result
        start_up(100);
        move_offset(104);
        run_search("load in a slot, far result", 1);
        check("load in a slot: far result pending", kept == 100 && last_background == 104);
        await_slot("load in a slot", QUIET_EDGES);
        slot_edges("load in a slot", 2 * SLOT_CYCLES + 3);
        pulse_code_load(50);
        kept = 50;
        forget_background();
        check("load in a slot: slot abandoned",
              cal === 1'b0 && cal_reset === 1'b0 && done === 1'b1 && trim === 8'd50 && busy === 1'b1);
        check_kept("load in a slot: loaded code read back");
        check_tail("load in a slot");
        await_slot("load in a slot: search from bit 7", QUIET_EDGES);
        check("load in a slot: search from bit 7", trim === 8'(FIRST_TRIAL));
        run_search("load in a slot, first result", -1);
        check("load in a slot: history cleared", kept == 50);
        run_search("load in a slot, second result", QUIET_EDGES);
        check("load in a slot: confirmed result kept", kept == 104);

        // Between slots, with a search half done
        move_offset(107);
        run_search("load between slots, far result", QUIET_EDGES);
        check("load between slots: far result pending", kept == 104 && last_background == 107);
        await_slot("load between slots", QUIET_EDGES);
        slot_edges("load between slots", 2 * SLOT_CYCLES + 5);
        abandon("load between slots");
        pulse_code_load(101);
        kept = 101;
        forget_background();
        check("load between slots: code loaded", done === 1'b1 && cal === 1'b0 && trim === 8'd101);
        check_kept("load between slots: loaded code read back");
        run_search("load between slots, search from bit 7", 1);
        check("load between slots: history cleared", kept == 101);
        idle = 1'b0;

        // In the start-up search
        move_offset(100);
        release_reset();
        wait_first_trial("load in the start-up search", edges);
        repeat (25) step();
        pulse_code_load(200);
        kept = 200;
        forget_background();
        check("load in the start-up search: done at once",
              done === 1'b1 && cal === 1'b0 && cal_reset === 1'b0 && trim === 8'd200);
        check_kept("load in the start-up search: loaded code read back");
        check_tail("load in the start-up search");
        run_search("load in the start-up search, background", QUIET_EDGES);
        check("load in the start-up search: far result not kept", kept == 200);
        idle = 1'b0;

        // In a recal search
        pulse_recal();
        check_search_start("load in a recal search");
        repeat (43) step();
        pulse_code_load(10);
        kept = 10;
        forget_background();
        check("load in a recal search: done at once",
              done === 1'b1 && cal === 1'b0 && cal_reset === 1'b0 && trim === 8'd10);
        check_kept("load in a recal search: loaded code read back");
        check_tail("load in a recal search");

        // In the wait: done at the edge of the first trial of a cold start
        release_reset();
        edges = 1;
        while (bias_ok !== 1'b1 && edges < RUN_LIMIT) begin
            step();
            edges++;
        end
        repeat (3) begin
            step();
            edges++;
        end
        pulse_code_load(90);
        edges++;
        kept = 90;
        check("warm start: code loaded in the wait",
              done === 1'b0 && trim === 8'd127 && cal === 1'b1 && cal_reset === 1'b1);
        check_kept("warm start: loaded code read back");
        while (done !== 1'b1 && edges < RUN_LIMIT) begin
            step();
            edges++;
            check("warm start: no search", strobe === 1'b0 && (done === 1'b1 || trim === 8'd127));
        end
        check("warm start: done at the end of the wait", edges == cold_trial_edges);
        check("warm start: loaded code on the DAC",
              trim === 8'd90 && cal === 1'b0 && cal_reset === 1'b0 && round === 1'b0);
        check_kept("warm start: loaded code read back");
        run_search("warm start, background", TAIL_EDGES + QUIET_EDGES);
        check("warm start: far result not kept", kept == 90);
        idle = 1'b0;
    endtask

    // code_load over recal at one edge, and the bias flag over code_load
    task automatic priority_case();
        start_up(100);
        code_in   = 8'd120;
        code_load = 1'b1;
        recal     = 1'b1;
        step();
        code_load = 1'b0;
        recal     = 1'b0;
        kept = 120;
        forget_background();
        check("load over recal in operation", done === 1'b1 && cal === 1'b0 && trim === 8'd120);
        check_kept("load over recal in operation: code read back");
        repeat (5) step();
        check("load over recal in operation: no search", done === 1'b1 && cal === 1'b0);

        release_reset();
        wait_bias_ready();
        code_in   = 8'd130;
        code_load = 1'b1;
        recal     = 1'b1;
        step();
        code_load = 1'b0;
        recal     = 1'b0;
        kept = 130;
        wait_done("load over recal in the wait");
        check("load over recal in the wait: warm start", trim === 8'd130);
        check_kept("load over recal in the wait: code read back");

        release_reset();
        pulse_code_load(140);
        check("load with the bias down: lost", code === 8'd127);
        wait_done("load with the bias down");
        keep(100);
        check_kept("load with the bias down: search result");
        forget_background();
    endtask

    // Bias loss and reset in a slot
    task automatic slot_disturbance_case();
        start_up(255);
        await_slot("bias loss in a slot", 1);
        slot_edges("bias loss in a slot", SLOT_CYCLES + 4);
        avdd = AVDD_LOW;
        #1 check("bias_ok low at once in a slot", bias_ok === 1'b0);
        repeat (3) @(posedge clk);
        #1 check_reset_state("restart on bias loss in a slot");
        keep(127);
        forget_background();
        avdd = AVDD;
        wait_done("bias loss in a slot");
        idle = 1'b0;
        keep(255);
        check_kept("bias loss in a slot: start-up result");

        start_up(0);
        await_slot("reset in a slot", 1);
        slot_edges("reset in a slot", 2 * SLOT_CYCLES + 6);
        #22 rst_n = 1'b0;
        #1 check_reset_state("reset state at once in a slot");
        check("bias power-down in reset in a slot", bias_pd === 1'b1);
        idle = 1'b0;
        repeat (2) @(posedge clk);
        #10 rst_n = 1'b1;
        keep(127);
        forget_background();
        wait_done("reset in a slot");
        keep(0);
        check_kept("reset in a slot: start-up result");
    endtask

    // at_limit from start-up, background and recal results
    task automatic range_flag_case();
        start_up(255);
        check("range flag: start-up at 255", at_limit === 1'b1);
        move_offset(254);
        run_search("range flag, 254", 1);
        check("range flag: cleared inside the range", kept == 254 && at_limit === 1'b0);
        move_offset(255);
        run_search("range flag, 255", QUIET_EDGES);
        check("range flag: set by a background result", kept == 255 && at_limit === 1'b1);
        idle = 1'b0;
        repeat (2) step();
        pulse_code_load(128);
        kept = 128;
        forget_background();
        check("range flag: held over a code load", at_limit === 1'b1 && code === 8'd128);
        move_offset(255);
        run_search("range flag, single 255", 1);
        check("range flag: unchanged by a result not kept", kept == 128 && at_limit === 1'b1);
        move_offset(129);
        run_search("range flag, 129", QUIET_EDGES);
        check("range flag: cleared by the next kept result", kept == 129 && at_limit === 1'b0);
        idle = 1'b0;
        repeat (2) step();
        pulse_code_load(0);
        kept = 0;
        check("range flag: a loaded 0 leaves it low", at_limit === 1'b0 && code === 8'd0);

        start_up(0);
        check("range flag: start-up at 0", at_limit === 1'b1);
        move_offset(1);
        run_search("range flag, 1", 1);
        check("range flag: cleared at 1", kept == 1 && at_limit === 1'b0);
        move_offset(0);
        run_search("range flag, 0", QUIET_EDGES);
        check("range flag: set at 0", kept == 0 && at_limit === 1'b1);
        await_slot("range flag, load in a slot", QUIET_EDGES);
        slot_edges("range flag, load in a slot", 5);
        pulse_code_load(3);
        kept = 3;
        forget_background();
        check("range flag: held over a code load in a slot", at_limit === 1'b1 && code === 8'd3);
        check_tail("range flag, load in a slot");
        idle = 1'b0;
        repeat (2) step();
        move_offset(130);
        pulse_recal();
        finish_full_search("range flag, recal to 130", SEARCH_CYCLES);
        check("range flag: cleared by a recal result", kept == 130 && at_limit === 1'b0);
        move_offset(255);
        pulse_recal();
        finish_full_search("range flag, recal to 255", SEARCH_CYCLES);
        check("range flag: set by a recal result", kept == 255 && at_limit === 1'b1);
        pulse_recal();
        repeat (20) step();
        pulse_code_load(140);
        kept = 140;
        forget_background();
        check("range flag: held over a code load in a search", at_limit === 1'b1 && done === 1'b1);
        check_tail("range flag, load in a search");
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

        // Modes after start-up
        held_idle_case();
        wrong_decision_case(100, 102);
        wrong_decision_case(103, 101);
        abandon_case();
        toggle_case();
        window_case();
        recal_case();
        code_load_case();
        priority_case();
        slot_disturbance_case();
        range_flag_case();

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
