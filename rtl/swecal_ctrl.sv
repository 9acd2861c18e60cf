// ---------------------------------------------------------------------------
// swecal_ctrl.sv  Start-up offset trim search of the stage
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_ctrl #(
    parameter int WAIT_CYCLES      = 32,
    parameter int RESET_CYCLES     = 1,
    parameter int INTEGRATE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    input  logic       bias_ok,
    output logic [7:0] trim,
    output logic       round,
    output logic       cal,
    output logic       cal_reset,
    output logic       strobe,
    output logic       bias_pd,
    output logic       done
);

    localparam int BIT_CYCLES = RESET_CYCLES + INTEGRATE_CYCLES + 1;
    localparam logic [7:0] START_CODE = 8'd127;

    typedef enum logic [1:0] {
        WAIT   = 2'd0,
        SEARCH = 2'd1,
        FINISH = 2'd2
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [1:0] bias_ok_sync;

    // bias_ok synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) bias_ok_sync <= 2'b00;
        else        bias_ok_sync <= {bias_ok_sync[0], bias_ok};
    end

    wire bias_ready = bias_ok_sync[1];
    wire last_cycle = (count == 6'(BIT_CYCLES - 1));

    // Search sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd7;
            trim      <= START_CODE;
            round     <= 1'b1;
            cal       <= 1'b1;
            cal_reset <= 1'b1;
            strobe    <= 1'b0;
            bias_pd   <= 1'b1;
            done      <= 1'b0;
        end else begin
            bias_pd <= 1'b0;

            // Restart whenever the bias drops, so that no decision is taken unbiased
            if (!bias_ready) begin
                state     <= WAIT;
                count     <= '0;
                bit_index <= 3'd7;
                trim      <= START_CODE;
                round     <= 1'b1;
                cal       <= 1'b1;
                cal_reset <= 1'b1;
                strobe    <= 1'b0;
                done      <= 1'b0;
            end else begin
                case (state)
                    WAIT: begin
                        if (count == 6'(WAIT_CYCLES - 1)) begin
                            state     <= SEARCH;
                            count     <= '0;
                            bit_index <= 3'd7;
                            trim      <= 8'b1000_0000;
                            cal_reset <= 1'b1;
                        end else begin
                            count <= count + 6'd1;
                        end
                    end

                    SEARCH: begin
                        count     <= last_cycle ? '0 : count + 6'd1;
                        cal_reset <= last_cycle && (bit_index != 3'd0);
                        strobe    <= (count == 6'(BIT_CYCLES - 2));

                        // Decision taken at the end of the strobe cycle
                        if (last_cycle) begin
                            trim[bit_index] <= decision;
                            if (bit_index == 3'd0) begin
                                state     <= FINISH;
                                round     <= 1'b0;
                                cal       <= 1'b0;
                                cal_reset <= 1'b0;
                                done      <= 1'b1;
                            end else begin
                                trim[bit_index - 3'd1] <= 1'b1;
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end

                    default: begin
                        count <= '0;
                    end
                endcase
            end
        end
    end

endmodule
