// ---------------------------------------------------------------------------
// swecal_stage.sv  Real-number model of the analog stage
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_stage (
    input  real        avdd,
    input  real        avss,
    input  real        dvdd,
    input  real        inp,
    input  real        inn,
    output real        outp,
    output real        outn,
    input  real        vcm,
    input  logic       phi1,
    input  logic       phi1e,
    input  logic       phi2,
    input  logic [7:0] trim,
    input  logic       round,
    input  logic       cal,
    input  logic       cal_reset,
    input  logic       strobe,
    input  logic       bias_pd,
    output logic       decision,
    output logic       bias_ok
);

    localparam real PI             = 3.14159265358979;
    localparam real DECISION_DELAY = 2.0;    // ns, latch and level_down
    localparam real OUTPUT_GRID    = 0.5;    // ns, only while settling in phi2
    localparam int  CURVE_LIMIT    = 1024;

    // -----------------------------------------------------------------------
    // Parameters, typical values
    // -----------------------------------------------------------------------

    real a0         = 5100.0;
    real gm         = 0.8e-3;
    real c_cal      = 0.40e-12;
    real c_refresh  = 0.10e-12;
    real c_amp      = 1.0e-12;
    real i_tail     = 81e-6;
    real beta       = 0.43;
    real ugf_loop   = 70e6;
    real gain_ideal = 2.0;
    real t0         = 8.9e-3;
    real lsb        = 70e-6;
    real weight [8] = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0};
    real round_lsb  = 0.5;

    // Fitted weights, which t0 holds at code 0 with round off
    real weight_nominal [8] = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0};
    real round_nominal      = 0.5;
    real bias_avdd  = 2.3;
    real bias_delay = 1e-6;

    // Input-referred noise of one decision over its integration window, and
    // the seed of its draws
    real    decision_noise = 0.0;
    integer noise_seed     = 1;
    real    noise_now      = 0.0;

    // DC transfer of the OTA, empty for a linear OTA
    int  curve_points = 0;
    real curve_vout [CURVE_LIMIT];
    real curve_ve   [CURVE_LIMIT];

    // Mismatch of one draw
    real vos   = 0.0;
    real scale = 1.0;
    real latch = 0.0;

    // Count of parameter and curve changes, which voids the kept settled output
    int revision = 0;

    function automatic bit set_parameter(input string name, input real value);
        revision++;
        set_parameter = 1'b1;
        if      (name == "a0")         a0         = value;
        else if (name == "gm")         gm         = value;
        else if (name == "c_cal")      c_cal      = value;
        else if (name == "c_refresh")  c_refresh  = value;
        else if (name == "c_amp")      c_amp      = value;
        else if (name == "i_tail")     i_tail     = value;
        else if (name == "beta")       beta       = value;
        else if (name == "ugf_loop")   ugf_loop   = value;
        else if (name == "gain_ideal") gain_ideal = value;
        else if (name == "t0")         t0         = value;
        else if (name == "lsb")        lsb        = value;
        else if (name == "round_lsb")  begin round_lsb = value; round_nominal = value; end
        else if (name == "bias_avdd")  bias_avdd  = value;
        else if (name == "bias_delay") bias_delay = value;
        else if (name == "decision_noise") decision_noise = value;
        else begin
            set_parameter = 1'b0;
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (name == $sformatf("w%0d", bit_index)) begin
                    weight[bit_index]         = value;
                    weight_nominal[bit_index] = value;
                    set_parameter = 1'b1;
                end
        end
    endfunction

    function automatic bit add_curve_point(input real vout, input real ve);
        if (curve_points >= CURVE_LIMIT) return 1'b0;
        revision++;
        curve_vout[curve_points] = vout;
        curve_ve[curve_points]   = ve;
        curve_points++;
        return 1'b1;
    endfunction

    // -----------------------------------------------------------------------
    // Equations
    // -----------------------------------------------------------------------

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic real sign(input real value);
        return (value < 0.0) ? -1.0 : 1.0;
    endfunction

    // Every unit is steered to one side or the other, so the DAC term is taken
    // from the centre of its span, where the replica's scale error acts:
    //   v_res = t0 - lsb (W0 - R0) / 2 + vos + lsb scale (W / 2 - sum c_k w_k + (r - 1/2) R)
    // with W, R the weights of the draw and W0, R0 the fitted ones. With no
    // mismatch this is t0 - lsb (sum c_k w_k) + r lsb round_lsb.
    function automatic real residual(input logic [7:0] code, input logic round_on);
        real span;
        real span_nominal;
        real steps;
        span = 0.0;
        span_nominal = 0.0;
        steps = 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            span         += weight[bit_index];
            span_nominal += weight_nominal[bit_index];
            if (code[bit_index] === 1'b1) steps += weight[bit_index];
        end
        steps -= ((round_on === 1'b1) ? 0.5 : -0.5) * round_lsb;
        return t0 - lsb * (span_nominal - round_nominal) / 2.0 + vos + lsb * scale * (span / 2.0 - steps);
    endfunction

    function automatic real interpolate(input real x, input real x0, input real x1,
                                        input real y0, input real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // First point from 1 up that reaches x, in ve or in vout, found by
    // bisection because the settled output calls it some 60 times a phase
    function automatic int point_reaching(input real x, input bit in_vout);
        int low;
        int high;
        int middle;
        low  = 1;
        high = curve_points - 1;
        while (low < high) begin
            middle = (low + high) / 2;
            if ((in_vout ? curve_vout[middle] : curve_ve[middle]) < x) low = middle + 1;
            else                                                         high = middle;
        end
        return low;
    endfunction

    // OTA DC output for input ve, clipped at the ends of the curve
    function automatic real curve_output(input real ve);
        int point;
        if (ve <= curve_ve[0]) return curve_vout[0];
        if (ve >= curve_ve[curve_points - 1]) return curve_vout[curve_points - 1];
        point = point_reaching(ve, 1'b0);
        return interpolate(ve, curve_ve[point - 1], curve_ve[point],
                           curve_vout[point - 1], curve_vout[point]);
    endfunction

    // OTA input that holds output vout, clipped at the ends of the curve
    function automatic real curve_input(input real vout);
        int point;
        if (vout <= curve_vout[0]) return curve_ve[0];
        if (vout >= curve_vout[curve_points - 1]) return curve_ve[curve_points - 1];
        point = point_reaching(vout, 1'b1);
        return interpolate(vout, curve_vout[point - 1], curve_vout[point],
                           curve_ve[point - 1], curve_ve[point]);
    endfunction

    // Calibration: c_cal dv/dt = gm v_res_eff - g_out v, g_out = gm / a0.
    // With a curve, v_res_eff is the input that gives the curve's DC output
    // in the linear equation, so that v settles on the curve.
    function automatic real effective_residual(input real v_res);
        if (curve_points == 0) return v_res;
        return curve_output(v_res) / a0;
    endfunction

    function automatic real calibration_tau();
        return c_cal * a0 / gm;
    endfunction

    // Flip-around charge balance. In phi1 the top plates sit at vcmi and the
    // bottom plates at vin. In phi2 Cs goes to vcm and Cf to the output v,
    // with vx the difference of the summing nodes:
    //   (Cs + Cf) (0 - vin) = Cs vx + Cf (vx - v) + Cp vx
    //   v = gain_ideal vin + vx / beta,  gain_ideal = (Cs + Cf) / Cf,  beta = Cf / (Cs + Cf + Cp)
    // The OTA input ve = v_res - vx holds the output, ve = ve(v), so
    //   v_final = gain_ideal vin + v_res / beta - ve(v_final) / beta
    // and with a linear OTA, ve(v) = v / a0,
    //   v_final = (gain_ideal vin + v_res / beta) / (1 + 1 / (a0 beta))
    function automatic real balance(input real v, input real vin, input real v_res);
        return v - gain_ideal * vin - (v_res - curve_input(v)) / beta;
    endfunction

    // The last bisection is kept, because every phase between two background
    // searches asks for the same output again
    int  kept_revision = -1;
    int  kept_points   = -1;
    real kept_vin;
    real kept_v_res;
    real kept_output;

    function automatic real settled_output(input real vin, input real v_res);
        if (curve_points == 0) return (gain_ideal * vin + v_res / beta) / (1.0 + 1.0 / (a0 * beta));
        if (revision != kept_revision || curve_points != kept_points || vin != kept_vin || v_res != kept_v_res) begin
            kept_output   = bisect_output(vin, v_res);
            kept_revision = revision;
            kept_points   = curve_points;
            kept_vin      = vin;
            kept_v_res    = v_res;
        end
        return kept_output;
    endfunction

    function automatic real bisect_output(input real vin, input real v_res);
        real low;
        real high;
        real middle;

        // balance rises with v, so bisect between the rails of the curve
        low  = curve_vout[0];
        high = curve_vout[curve_points - 1];
        if (balance(low, vin, v_res) >= 0.0) return low;
        if (balance(high, vin, v_res) <= 0.0) return high;
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (balance(middle, vin, v_res) > 0.0) high = middle;
            else                                    low  = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Slew at i_tail / c_amp while the error is above slew * tau, where the
    // linear rate error / tau equals the slew rate, then settle with tau
    function automatic real settling(input real elapsed, input real start, input real final_value);
        real tau;
        real slew;
        real error;
        real boundary;
        real slewing;
        tau      = 1.0 / (2.0 * PI * ugf_loop);
        slew     = i_tail / c_amp;
        error    = final_value - start;
        boundary = slew * tau;
        if (magnitude(error) <= boundary) return final_value - error * $exp(-elapsed / tau);
        slewing = (magnitude(error) - boundary) / slew;
        if (elapsed < slewing) return start + sign(error) * slew * elapsed;
        return final_value - sign(error) * boundary * $exp(-(elapsed - slewing) / tau);
    endfunction

    // -----------------------------------------------------------------------
    // Output state, solved exactly between events
    // -----------------------------------------------------------------------

    typedef enum {ZERO, HOLD, INTEGRATE, SETTLE} segment_t;

    segment_t segment  = ZERO;
    realtime  t_start  = 0.0;
    real      v_start  = 0.0;
    real      v_target = 0.0;
    real      vin_held = 0.0;

    function automatic real value_at(input realtime now);
        real elapsed;
        elapsed = (now - t_start) * 1e-9;
        case (segment)
            INTEGRATE: return v_target + (v_start - v_target) * $exp(-elapsed / calibration_tau());
            SETTLE:    return settling(elapsed, v_start, v_target);
            default:   return v_start;
        endcase
    endfunction

    // Outputs shorted in cal_reset and in phi1 of the amplify mode, and
    // taken to zero while the OTA is unbiased
    function automatic segment_t segment_now();
        if (bias_ok !== 1'b1) return ZERO;
        if (cal === 1'b1) return (cal_reset === 1'b1) ? ZERO : INTEGRATE;
        if (cal !== 1'b0) return ZERO;
        if (phi1 === 1'b1) return ZERO;
        if (phi2 === 1'b1) return SETTLE;
        return HOLD;
    endfunction

    task automatic drive(input real value);
        outp = vcm + 0.5 * value;
        outn = vcm - 0.5 * value;
    endtask

    // A new noise sample for each integration, held through its refreshes
    function automatic real noise_sample();
        return decision_noise * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    endfunction

    task automatic restart(input real value);
        segment_t previous;
        previous = segment;
        segment = segment_now();
        if (segment == INTEGRATE && previous != INTEGRATE) noise_now = noise_sample();
        t_start = $realtime;
        v_start = (segment == ZERO) ? 0.0 : value;
        case (segment)
            INTEGRATE: v_target = a0 * effective_residual(residual(trim, round) + noise_now);
            SETTLE:    v_target = settled_output(vin_held, residual(trim, round));
            default:   v_target = v_start;
        endcase
        drive(v_start);
    endtask

    always @(bias_ok, cal, cal_reset, phi1, phi2, trim, round) restart(value_at($realtime));

    always @(vcm) drive(value_at($realtime));

    // CMFB refresh in calibration
    always @(posedge phi2)
        if (cal === 1'b1) restart(value_at($realtime) * c_cal / (c_cal + c_refresh));

    // Bottom-plate sampling ends when phi1e falls. Calibration parks Cs and
    // Cf at vcm, so a conversion that starts as cal falls amplifies zero.
    always @(negedge phi1e) if (cal === 1'b0) vin_held = inp - inn;
    always @(posedge cal) vin_held = 0.0;

    // Cleared by a harness that reads no output, because the grid costs
    // about a third of a background search
    bit follow_output = 1'b1;

    always begin
        wait (segment == SETTLE && follow_output);
        #(OUTPUT_GRID);
        if (segment == SETTLE) drive(value_at($realtime));
    end

    // -----------------------------------------------------------------------
    // Latch
    // -----------------------------------------------------------------------

    // A positive output means the bit under test still leaves the residual
    // positive, so decision is high and swecal_ctrl keeps the bit
    real strobe_value;

    initial decision = 1'b0;

    always @(posedge strobe) begin
        strobe_value = value_at($realtime);
        drive(strobe_value);
        decision <= #(DECISION_DELAY) (strobe_value + latch > 0.0);
    end

    // -----------------------------------------------------------------------
    // Bias flag
    // -----------------------------------------------------------------------

    wire powered = (bias_pd === 1'b0) && (avdd >= bias_avdd);

    // Levels, not edges, so that a supply already up at time zero is seen
    always begin
        bias_ok = 1'b0;
        wait (powered === 1'b1);
        fork
            #(bias_delay * 1e9) bias_ok = 1'b1;
            wait (powered !== 1'b1);
        join_any
        disable fork;
        wait (powered !== 1'b1);
    end

endmodule
