// ---------------------------------------------------------------------------
// swecal_ctrl.sv  Offset trim search and background recalibration
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_ctrl #(
    parameter int WAIT_CYCLES      = 32,
    parameter int RESET_CYCLES     = 1,
    parameter int INTEGRATE_CYCLES = 8,
    parameter int TAIL_CYCLES      = 4,
    parameter int QUIET_CYCLES     = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       bias_ok,
    input  logic       idle,
    input  logic       recal,
    input  logic [7:0] code_in,
    input  logic       code_load,
    output logic [7:0] trim,
    output logic       round,
    output logic       cal,
    output logic       cal_reset,
    output logic       strobe,
    output logic       bias_pd,
    output logic       done,
    output logic [7:0] code,
    output logic       busy,
    output logic       at_limit
);

    localparam int BIT_CYCLES = RESET_CYCLES + INTEGRATE_CYCLES + 1;
    localparam logic [7:0] START_CODE  = 8'd127;
    localparam logic [7:0] FIRST_TRIAL = 8'b1000_0000;

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        SEARCH = 2'd1,
        READY  = 2'd2,
        SLOT   = 2'd3
    } state_t;

    // -----------------------------------------------------------------------
    // Registers and their next values
    // -----------------------------------------------------------------------

    state_t     state,       state_next;
    logic [5:0] count,       count_next;
    logic [2:0] bit_index,   bit_index_next;
    logic [7:0] trial,       trial_next;
    logic [7:0] trim_next;
    logic       round_next;
    logic       cal_next;
    logic       cal_reset_next;
    logic       strobe_next;
    logic       done_next;
    logic [7:0] code_next;
    logic       at_limit_next;
    logic       warm,        warm_next;
    logic [7:0] last_result, last_result_next;
    logic       history,     history_next;
    logic [2:0] tail;
    logic [1:0] quiet;
    logic [1:0] bias_ok_sync;

    wire bias_ready   = bias_ok_sync[1];
    wire last_cycle   = (count == 6'(BIT_CYCLES - 1));
    wire slot_allowed = !busy && (quiet == 2'(QUIET_CYCLES - 1));

    // bias_ok synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bias_ok_sync <= 2'b00;
        else        bias_ok_sync <= {bias_ok_sync[0], bias_ok};
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    function automatic logic [7:0] with_bit(input logic [7:0] value, input logic [2:0] index,
                                            input logic level);
        with_bit = value;
        with_bit[index] = level;
    endfunction

    function automatic logic at_range_end(input logic [7:0] value);
        return (value == 8'd0) || (value == 8'd255);
    endfunction

    // Results more than one code from the kept code need a second, equal result
    function automatic logic near(input logic [7:0] result, input logic [7:0] kept);
        logic [8:0] difference;
        difference = (result > kept) ? {1'b0, result} - {1'b0, kept} : {1'b0, kept} - {1'b0, result};
        return difference <= 9'd1;
    endfunction

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    always_comb begin
        logic [7:0] result;
        logic       take;
        logic       begin_search;
        logic       rewind;
        logic       finish;
        logic [7:0] finish_code;

        state_next       = state;
        count_next       = count;
        bit_index_next   = bit_index;
        trial_next       = trial;
        trim_next        = trim;
        round_next       = round;
        cal_next         = cal;
        cal_reset_next   = cal_reset;
        strobe_next      = 1'b0;
        done_next        = done;
        code_next        = code;
        at_limit_next    = at_limit;
        warm_next        = warm;
        last_result_next = last_result;
        history_next     = history;
        result           = '0;
        take             = 1'b0;
        begin_search     = 1'b0;
        rewind           = 1'b0;
        finish           = 1'b0;
        finish_code      = code;

        // Restart whenever the bias drops, so that no decision is taken unbiased
        if (!bias_ready) begin
            state_next     = WAIT;
            count_next     = '0;
            rewind         = 1'b1;
            trim_next      = START_CODE;
            round_next     = 1'b1;
            cal_next       = 1'b1;
            cal_reset_next = 1'b1;
            done_next      = 1'b0;
            code_next      = START_CODE;
            at_limit_next  = 1'b0;
            warm_next      = 1'b0;
            history_next   = 1'b0;

        // Bias settling; a loaded code skips the search
        end else if (state == WAIT) begin
            if (code_load) begin
                code_next = code_in;
                warm_next = 1'b1;
            end else if (recal) begin
                warm_next = 1'b0;
            end

            if (count == 6'(WAIT_CYCLES - 1)) begin
                finish       = warm_next;
                finish_code  = code_next;
                begin_search = !warm_next;
            end else begin
                count_next = count + 6'd1;
            end

        // Loaded code, in every other state
        end else if (code_load) begin
            code_next    = code_in;
            history_next = 1'b0;
            rewind       = 1'b1;
            finish       = 1'b1;
            finish_code  = code_in;

        end else if (recal) begin
            begin_search = 1'b1;

        // Normal operation between background slots
        end else if (state == READY) begin
            if (idle && slot_allowed) begin
                state_next     = SLOT;
                count_next     = '0;
                trim_next      = trial;
                round_next     = 1'b1;
                cal_next       = 1'b1;
                cal_reset_next = 1'b1;
            end

        // Abandoned slot: no decision, the same bit runs again later
        end else if (state == SLOT && !idle) begin
            finish = 1'b1;

        // Start-up or recal search, and background slots
        end else begin
            count_next     = last_cycle ? '0 : count + 6'd1;
            cal_reset_next = 1'b0;
            strobe_next    = (count == 6'(BIT_CYCLES - 2));

            // Decision taken at the end of the strobe cycle
            if (last_cycle) begin
                result = with_bit(trial, bit_index, decision);
                if (bit_index != 3'd0) begin
                    bit_index_next = bit_index - 3'd1;
                    trial_next     = with_bit(result, bit_index - 3'd1, 1'b1);
                    trim_next      = trial_next;
                    cal_reset_next = 1'b1;
                end else begin
                    if (state == SEARCH) begin
                        take         = 1'b1;
                        history_next = 1'b0;
                    end else begin
                        take             = near(result, code) || (history && result == last_result);
                        last_result_next = result;
                        history_next     = 1'b1;
                    end
                    if (take) begin
                        code_next     = result;
                        at_limit_next = at_range_end(result);
                    end

                    // The kept code changes as cal falls
                    rewind      = 1'b1;
                    finish      = 1'b1;
                    finish_code = code_next;
                end
            end
        end

        // Shared transitions
        if (begin_search) begin
            state_next     = SEARCH;
            count_next     = '0;
            rewind         = 1'b1;
            trim_next      = FIRST_TRIAL;
            round_next     = 1'b1;
            cal_next       = 1'b1;
            cal_reset_next = 1'b1;
            done_next      = 1'b0;
        end
        if (rewind) begin
            bit_index_next = 3'd7;
            trial_next     = FIRST_TRIAL;
        end
        if (finish) begin
            state_next     = READY;
            count_next     = '0;
            trim_next      = finish_code;
            round_next     = 1'b0;
            cal_next       = 1'b0;
            cal_reset_next = 1'b0;
            done_next      = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            count       <= '0;
            bit_index   <= 3'd7;
            trial       <= FIRST_TRIAL;
            trim        <= START_CODE;
            round       <= 1'b1;
            cal         <= 1'b1;
            cal_reset   <= 1'b1;
            strobe      <= 1'b0;
            bias_pd     <= 1'b1;
            done        <= 1'b0;
            code        <= START_CODE;
            at_limit    <= 1'b0;
            warm        <= 1'b0;
            last_result <= '0;
            history     <= 1'b0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            bit_index   <= bit_index_next;
            trial       <= trial_next;
            trim        <= trim_next;
            round       <= round_next;
            cal         <= cal_next;
            cal_reset   <= cal_reset_next;
            strobe      <= strobe_next;
            bias_pd     <= 1'b0;
            done        <= done_next;
            code        <= code_next;
            at_limit    <= at_limit_next;
            warm        <= warm_next;
            last_result <= last_result_next;
            history     <= history_next;
        end
    end

    // -----------------------------------------------------------------------
    // Busy tail
    // -----------------------------------------------------------------------

    // busy falls TAIL_CYCLES edges after cal, and a slot waits until busy
    // has been low for QUIET_CYCLES, so a toggling idle still leaves
    // conversions
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tail  <= 3'(TAIL_CYCLES);
            busy  <= 1'b1;
            quiet <= '0;
        end else begin
            tail  <= cal_next ? 3'(TAIL_CYCLES) : tail - 3'(tail != 3'd0);
            busy  <= cal_next || (tail != 3'd0);
            quiet <= busy ? '0 : (quiet == 2'(QUIET_CYCLES - 1)) ? quiet : quiet + 2'd1;
        end
    end

endmodule
