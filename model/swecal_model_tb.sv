// ---------------------------------------------------------------------------
// swecal_model_tb.sv  Harness of the stage model and trim logic
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module swecal_model_tb;

    // Timing in ns
    localparam real AMPLIFY       = 100.0;
    localparam real LONG_AMPLIFY  = 400.0;
    localparam real SAMPLE_BEFORE = 2.0;
    localparam real DISCARD_AFTER = 200.0;
    localparam int  PHASE_PERIOD  = 200;

    localparam int  CYCLE_LIMIT   = 160;
    localparam int  START_LIMIT   = 200;
    localparam int  SEARCH_LIMIT  = 120;
    localparam real AVDD          = 3.3;
    localparam real DVDD          = 1.2;
    localparam real VCM           = 1.65;
    localparam real STAGE_GAIN    = 2.0;

    // -----------------------------------------------------------------------
    // Stage and logic
    // -----------------------------------------------------------------------

    real        avdd = AVDD;
    real        avss = 0.0;
    real        dvdd = DVDD;
    real        vcm  = VCM;
    real        inp  = VCM;
    real        inn  = VCM;
    real        outp;
    real        outn;
    logic       clk;
    logic       rst_n = 1'b0;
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
    logic [7:0] code;
    logic       busy;
    logic       at_limit;

    // The harness takes over the trim inputs for the held-code measures
    logic       held = 1'b0;
    logic [7:0] held_code = 8'd127;
    logic       held_round = 1'b1;
    logic       long_amplify = 1'b0;

    swecal_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .decision  (decision),
        .bias_ok   (bias_ok),
        .idle      (idle),
        .recal     (1'b0),
        .code_in   (8'd0),
        .code_load (1'b0),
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

    swecal_stage stage (
        .avdd      (avdd),
        .avss      (avss),
        .dvdd      (dvdd),
        .inp       (inp),
        .inn       (inn),
        .outp      (outp),
        .outn      (outn),
        .vcm       (vcm),
        .phi1      (phi1),
        .phi1e     (phi1e),
        .phi2      (phi2),
        .trim      (held ? held_code  : trim),
        .round     (held ? held_round : round),
        .cal       (held ? 1'b0 : cal),
        .cal_reset (held ? 1'b0 : cal_reset),
        .strobe    (held ? 1'b0 : strobe),
        .bias_pd   (held ? 1'b0 : bias_pd),
        .decision  (decision),
        .bias_ok   (bias_ok)
    );

    // -----------------------------------------------------------------------
    // Clock and phases
    // -----------------------------------------------------------------------

    swecal_phases phases (.long_amplify(long_amplify), .clk, .phi1, .phi1e, .phi2);

    // -----------------------------------------------------------------------
    // Files
    // -----------------------------------------------------------------------

    string required [] = '{"a0", "gm", "c_cal", "c_refresh", "c_amp", "i_tail", "beta",
                           "ugf_loop", "gain_ideal", "t0", "lsb", "w0", "w1", "w2", "w3",
                           "w4", "w5", "w6", "w7", "round_lsb", "bias_avdd", "bias_delay",
                           "decision_noise"};

    task automatic fail(input string message);
        $display("error: %s", message);
        $fatal(1);
    endtask

    function automatic bit is_comment(input string line);
        for (int index = 0; index < line.len(); index++) begin
            if (line[index] == "#") return 1'b1;
            if (line[index] != " " && line[index] != "\t") return 1'b0;
        end
        return 1'b0;
    endfunction

    // Lines are split into words by hand and each word is read alone,
    // because $sscanf returns -1 in Verilator, where Icarus returns the
    // count, when a line ends before the format does
    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'd13;
    endfunction

    // Word number wanted of the line, counted from 0, or "" past the last
    function automatic string word_of(input string line, input int wanted);
        int start;
        int found;
        start = -1;
        found = 0;
        for (int index = 0; index <= line.len(); index++) begin
            if (index == line.len() || is_space(line[index])) begin
                if (start >= 0) begin
                    if (found == wanted) return line.substr(start, index - 1);
                    found++;
                end
                start = -1;
            end else if (start < 0) begin
                start = index;
            end
        end
        return "";
    endfunction

    function automatic int word_count(input string line);
        int count;
        count = 0;
        while (word_of(line, count) != "") count++;
        return count;
    endfunction

    function automatic bit is_blank(input string line);
        return word_count(line) == 0;
    endfunction

    // A number is a whole word of the form [sign] digits [. digits]
    // [e [sign] digits], with a digit before or after the point
    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_number_word(input string word);
        int place;
        int digits;
        place = 0;
        digits = 0;
        if (place < word.len() && (word[place] == "+" || word[place] == "-")) place++;
        while (place < word.len() && is_digit(word[place])) begin place++; digits++; end
        if (place < word.len() && word[place] == ".") begin
            place++;
            while (place < word.len() && is_digit(word[place])) begin place++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (place < word.len() && (word[place] == "e" || word[place] == "E")) begin
            place++;
            if (place < word.len() && (word[place] == "+" || word[place] == "-")) place++;
            digits = 0;
            while (place < word.len() && is_digit(word[place])) begin place++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return place == word.len();
    endfunction

    // A draw index is a whole word of digits
    function automatic bit is_index_word(input string word);
        if (word.len() == 0) return 1'b0;
        for (int place = 0; place < word.len(); place++)
            if (!is_digit(word[place])) return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_number(input string word, output real value, output bit ok);
        value = 0.0;
        ok = is_number_word(word) && ($sscanf(word, "%f", value) == 1);
    endtask

    // Parameters in file order, with their values at the far end of a ramp,
    // which are the same values where no ramp is given
    string param_name [$];
    real   param_near [$];
    real   param_far  [$];
    bit    far_given  [$];
    real   curve_near_vout [$];
    real   curve_near_ve   [$];
    real   curve_far_vout  [$];
    real   curve_far_ve    [$];

    function automatic int param_position(input string name);
        foreach (param_name[index]) if (param_name[index] == name) return index;
        return -1;
    endfunction

    function automatic real blend(input real near, input real far, input real fraction);
        return near + fraction * (far - near);
    endfunction

    task automatic read_params(input string path, input bit far_end);
        int    file;
        int    line_number;
        int    count;
        int    position;
        string line;
        string name;
        string first;
        string second;
        real   value;
        real   ve;
        bit    first_ok;
        bit    second_ok;

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot read the params file %s", path));
        if (far_end) begin
            far_given = {};
            foreach (param_name[index]) far_given.push_back(1'b0);
            curve_far_vout = {};
            curve_far_ve   = {};
        end
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (is_blank(line) || is_comment(line)) continue;
            count  = word_count(line);
            name   = word_of(line, 0);
            first  = word_of(line, 1);
            second = word_of(line, 2);
            read_number(first, value, first_ok);
            read_number(second, ve, second_ok);
            if (name == "curve") begin
                if (count != 3 || !first_ok || !second_ok)
                    fail($sformatf("%s line %0d: a curve line needs vout and ve", path, line_number));
                if (far_end) begin
                    curve_far_vout.push_back(value);
                    curve_far_ve.push_back(ve);
                end else begin
                    curve_near_vout.push_back(value);
                    curve_near_ve.push_back(ve);
                end
                continue;
            end
            if (count != 2 || !first_ok)
                fail($sformatf("%s line %0d: expected a name and one value", path, line_number));
            position = param_position(name);
            if (far_end) begin
                if (position < 0)
                    fail($sformatf("%s line %0d: %s is not in the first params file", path, line_number, name));
                if (far_given[position])
                    fail($sformatf("%s line %0d: %s given twice", path, line_number, name));
                param_far[position] = value;
                far_given[position] = 1'b1;
            end else begin
                if (position >= 0)
                    fail($sformatf("%s line %0d: %s given twice", path, line_number, name));
                if (!stage.set_parameter(name, value))
                    fail($sformatf("%s line %0d: unknown parameter %s", path, line_number, name));
                param_name.push_back(name);
                param_near.push_back(value);
                param_far.push_back(value);
            end
        end
        $fclose(file);

        if (far_end) begin
            foreach (param_name[index])
                if (!far_given[index]) fail($sformatf("%s: no value for %s", path, param_name[index]));
            if (curve_far_vout.size() != curve_near_vout.size())
                fail($sformatf("%s: the curve has %0d points against %0d in the first params file",
                               path, curve_far_vout.size(), curve_near_vout.size()));
        end else begin
            foreach (required[index])
                if (param_position(required[index]) < 0)
                    fail($sformatf("%s: no value for %s", path, required[index]));
            curve_far_vout = curve_near_vout;
            curve_far_ve   = curve_near_ve;
        end
        apply_params(far_end ? 1.0 : 0.0);
        check_params(path);
    endtask

    // Every parameter and curve point set a fraction of the way along the ramp
    task automatic apply_params(input real fraction);
        foreach (param_name[index])
            if (!stage.set_parameter(param_name[index], blend(param_near[index], param_far[index], fraction)))
                fail($sformatf("unknown parameter %s", param_name[index]));
        stage.curve_points = 0;
        foreach (curve_near_vout[point])
            if (!stage.add_curve_point(blend(curve_near_vout[point], curve_far_vout[point], fraction),
                                       blend(curve_near_ve[point], curve_far_ve[point], fraction)))
                fail("too many curve points");
    endtask

    task automatic check_params(input string path);
        if (stage.a0 <= 0.0 || stage.gm <= 0.0 || stage.c_cal <= 0.0 || stage.c_refresh < 0.0
            || stage.c_amp <= 0.0 || stage.i_tail <= 0.0 || stage.ugf_loop <= 0.0
            || stage.lsb <= 0.0 || stage.bias_delay < 0.0)
            fail($sformatf("%s: a0, gm, c_cal, c_amp, i_tail, ugf_loop and lsb must be positive, %s",
                           path, "and c_refresh and bias_delay not negative"));
        if (stage.beta <= 0.0 || stage.beta > 1.0)
            fail($sformatf("%s: beta must lie in (0, 1]", path));
        if (stage.curve_points == 0) return;

        if (stage.curve_points < 9)
            fail($sformatf("%s: the curve has %0d points, at least 9 are needed", path, stage.curve_points));
        for (int point = 1; point < stage.curve_points; point++)
            if (stage.curve_vout[point] <= stage.curve_vout[point - 1]
                || stage.curve_ve[point] <= stage.curve_ve[point - 1])
                fail($sformatf("%s: curve point %0d does not ascend in vout and ve", path, point + 1));
        if (stage.curve_vout[0] > -1.2 || stage.curve_vout[stage.curve_points - 1] < 1.2)
            fail($sformatf("%s: the curve does not span -1.2 to +1.2 V", path));
    endtask

    // One draw: index vos scale w0 ... w7 round latch, and the same die at
    // the far end of a ramp
    int  draw_index [$];
    real draw_value [$];
    int  far_index  [$];
    real far_value  [$];

    localparam int DRAW_VALUES = 12;

    task automatic read_draws(input string path, input bit far_end);
        int    file;
        int    line_number;
        int    index;
        string line;
        bit    ok;
        bit    good;
        real   number;
        real   column [DRAW_VALUES];

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot read the draws file %s", path));
        if (far_end) begin
            far_index = {};
            far_value = {};
        end
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (is_blank(line) || is_comment(line)) continue;
            ok = word_count(line) == DRAW_VALUES + 1 && is_index_word(word_of(line, 0))
                 && $sscanf(word_of(line, 0), "%d", index) == 1;
            for (int place = 0; place < DRAW_VALUES; place++) begin
                read_number(word_of(line, place + 1), number, good);
                column[place] = number;
                ok = ok && good;
            end
            if (!ok)
                fail($sformatf("%s line %0d: expected 13 numbers", path, line_number));
            if (far_end) begin
                far_index.push_back(index);
                foreach (column[value]) far_value.push_back(column[value]);
            end else begin
                draw_index.push_back(index);
                foreach (column[value]) draw_value.push_back(column[value]);
            end
        end
        $fclose(file);

        if (!far_end) begin
            if (draw_index.size() == 0) fail($sformatf("%s holds no draw", path));
            far_index = draw_index;
            far_value = draw_value;
        end else begin
            if (far_index.size() != draw_index.size())
                fail($sformatf("%s holds %0d draws against %0d in the first draws file",
                               path, far_index.size(), draw_index.size()));
            foreach (far_index[draw])
                if (far_index[draw] != draw_index[draw])
                    fail($sformatf("%s: draw %0d stands where the first draws file has draw %0d",
                                   path, far_index[draw], draw_index[draw]));
        end
    endtask

    task automatic apply_draw(input int draw, input real fraction);
        int base;
        base = draw * DRAW_VALUES;
        stage.vos   = blend(draw_value[base], far_value[base], fraction);
        stage.scale = blend(draw_value[base + 1], far_value[base + 1], fraction);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            stage.weight[bit_index] = blend(draw_value[base + 2 + bit_index], far_value[base + 2 + bit_index],
                                            fraction);
        stage.round_lsb = blend(draw_value[base + 10], far_value[base + 10], fraction);
        stage.latch     = blend(draw_value[base + 11], far_value[base + 11], fraction);
    endtask

    real input_value [$];

    task automatic read_inputs(input string path);
        int    file;
        int    line_number;
        string line;
        real   value;
        bit    ok;

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot read the inputs file %s", path));
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (is_blank(line) || is_comment(line)) continue;
            ok = word_count(line) == 1;
            if (ok) read_number(word_of(line, 0), value, ok);
            if (!ok)
                fail($sformatf("%s line %0d: expected one input voltage", path, line_number));
            input_value.push_back(value);
        end
        $fclose(file);
        if (input_value.size() == 0) fail($sformatf("%s holds no input", path));
    endtask

    // -----------------------------------------------------------------------
    // Measures
    // -----------------------------------------------------------------------

    // Differential output near the end of an amplify phase that has just begun
    task automatic phase_end(output real value);
        #((long_amplify ? LONG_AMPLIFY : AMPLIFY) - SAMPLE_BEFORE);
        value = outp - outn;
    endtask

    // Zero-input offset at the stage input, over the first two conversions
    // that begin DISCARD_AFTER or later after the mode change
    task automatic stage_offset(input realtime since, output real offset);
        real first;
        real second;
        do @(posedge phi2); while ($realtime - since < DISCARD_AFTER);
        phase_end(first);
        @(posedge phi2);
        phase_end(second);
        offset = 0.5 * (first + second) / STAGE_GAIN;
    endtask

    task automatic start_bias(output bit ready);
        int cycles;
        cycles = 0;
        while (bias_ok !== 1'b1 && cycles < START_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        ready = (bias_ok === 1'b1);
    endtask

    // -----------------------------------------------------------------------
    // Background searches and ramps
    // -----------------------------------------------------------------------

    // Zero-input offset at the stage input for a kept code with rounding off.
    // It is the settled output that stage_offset reads from two conversions,
    // taken from the model's equations, because with idle held high no
    // conversion runs between two searches.
    function automatic real kept_offset(input logic [7:0] value);
        return stage.settled_output(0.0, stage.residual(value, 1'b0)) / STAGE_GAIN;
    endfunction

    // Waits for one background search to end, cal falling and busy after it
    task automatic next_search(output bit ended);
        int cycles;
        bit started;
        cycles  = 0;
        started = 1'b0;
        while (!(started && cal === 1'b0) && cycles < SEARCH_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
            if (cal === 1'b1) started = 1'b1;
        end
        while (busy !== 1'b0 && cycles < SEARCH_LIMIT) begin
            @(posedge clk);
            #1 cycles++;
        end
        ended = started && cal === 1'b0 && busy === 1'b0;
    endtask

    // One row a read: draw, step, kept code, search result (-1 where no
    // search ended) and offset in uV. Step 0 is the start-up code. With a
    // ramp, each step moves the parameters and the draw first and reads the
    // code kept so far; with idle on, a background search follows and its
    // kept code is read.
    task automatic run_steps(input int draw, input int out, input int steps, input bit idle_on,
                             input bit ramp, output bit ended);
        real fraction;
        ended = 1'b1;
        held  = 1'b0;
        stage.follow_output = 1'b0;
        $fdisplay(out, "%0d 0 %0d %0d %.3f", draw_index[draw], code, code, kept_offset(code) * 1e6);

        @(negedge clk) idle = idle_on;
        for (int step = 1; step <= steps && ended; step++) begin
            if (ramp) begin
                fraction = real'(step) / real'(steps);
                apply_params(fraction);
                apply_draw(draw, fraction);
                $fdisplay(out, "%0d %0d %0d -1 %.3f", draw_index[draw], step, code, kept_offset(code) * 1e6);
            end
            if (idle_on) begin
                next_search(ended);
                if (ended)
                    $fdisplay(out, "%0d %0d %0d %0d %.3f", draw_index[draw], step, code, ctrl.last_result,
                              kept_offset(code) * 1e6);
            end
        end
        idle = 1'b0;
        stage.follow_output = 1'b1;
    endtask

    // -----------------------------------------------------------------------
    // Search mode
    // -----------------------------------------------------------------------

    task automatic run_draws(input string out_path, input string steps_path, input int steps,
                             input bit idle_on, input bit ramp);
        int      out;
        int      steps_out;
        int      failed;
        int      cycles;
        int      trim_code;
        bit      ready;
        bit      ended;
        realtime done_time;
        real     trimmed;
        real     untrimmed;

        out = $fopen(out_path, "w");
        if (out == 0) fail($sformatf("cannot write %s", out_path));
        steps_out = 0;
        if (steps > 0) begin
            steps_out = $fopen(steps_path, "w");
            if (steps_out == 0) fail($sformatf("cannot write %s", steps_path));
        end
        failed = 0;

        foreach (draw_index[draw]) begin
            apply_params(0.0);
            apply_draw(draw, 0.0);
            stage.noise_seed = draw_index[draw] + 1;

            held = 1'b0;
            // Reset at a clock fall half a phase period into the phases, as
            // in the first draw, so that the search does not depend on how
            // long the draw before it ran
            do @(negedge clk); while ($time % PHASE_PERIOD != PHASE_PERIOD / 2);
            rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;

            start_bias(ready);
            if (!ready) begin
                failed++;
                $display("error: draw %0d: bias_ok not high within %0d cycles of reset release",
                         draw_index[draw], START_LIMIT);
                continue;
            end
            cycles = 0;
            while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
                @(posedge clk);
                #1 cycles++;
            end
            if (done !== 1'b1) begin
                failed++;
                $display("error: draw %0d: done not high within %0d cycles of bias_ok",
                         draw_index[draw], CYCLE_LIMIT);
                continue;
            end
            done_time = $realtime;
            trim_code = trim;
            stage_offset(done_time, trimmed);

            @(negedge phi2);
            held_code  = 8'd127;
            held_round = 1'b1;
            held       = 1'b1;
            stage_offset($realtime, untrimmed);

            $fdisplay(out, "%0d %0d %.3f %.3f", draw_index[draw], trim_code, untrimmed * 1e6, trimmed * 1e6);

            if (steps > 0) begin
                run_steps(draw, steps_out, steps, idle_on, ramp, ended);
                if (!ended) begin
                    failed++;
                    $display("error: draw %0d: a background search did not end within %0d cycles",
                             draw_index[draw], SEARCH_LIMIT);
                end
            end
        end
        $fclose(out);
        if (steps > 0) $fclose(steps_out);

        $display("draws = %0d", draw_index.size());
        $display("failed_draws = %0d", failed);
        if (failed > 0) fail($sformatf("%0d of %0d draws did not finish", failed, draw_index.size()));
    endtask

    // -----------------------------------------------------------------------
    // Held-code mode
    // -----------------------------------------------------------------------

    task automatic run_inputs(input string out_path, input int code, input int round_on);
        int  out;
        bit  ready;
        real settled;

        out = $fopen(out_path, "w");
        if (out == 0) fail($sformatf("cannot write %s", out_path));

        held_code  = 8'(code);
        held_round = round_on[0];
        held       = 1'b1;
        start_bias(ready);
        if (!ready) fail("bias_ok did not rise with the code held");

        foreach (input_value[index]) begin
            @(negedge phi2);
            inp = vcm - 0.5 * input_value[index];
            inn = vcm + 0.5 * input_value[index];
            @(negedge phi2);
            inp = vcm + 0.5 * input_value[index];
            inn = vcm - 0.5 * input_value[index];
            long_amplify = 1'b1;
            @(posedge phi2);
            phase_end(settled);
            @(negedge phi2) long_amplify = 1'b0;
            $fdisplay(out, "%.6g %0d %.9f", input_value[index], code, settled);
        end
        $fclose(out);
        $display("inputs = %0d", input_value.size());
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        string params_path;
        string draws_path;
        string inputs_path;
        string out_path;
        string steps_path;
        string far_params_path;
        string far_draws_path;
        int    code;
        int    round_on;
        int    steps;
        int    idle_on;
        bit    search;
        bit    hold;
        bit    ramp;

        if (!$value$plusargs("params=%s", params_path)) fail("no +params=PARAMS given");
        if (!$value$plusargs("out=%s", out_path)) fail("no +out=OUT given");
        search = $value$plusargs("draws=%s", draws_path);
        hold   = $value$plusargs("inputs=%s", inputs_path);
        if (search == hold) fail("give exactly one of +draws=DRAWS and +inputs=INPUTS");

        read_params(params_path, 1'b0);

        if (search) begin
            read_draws(draws_path, 1'b0);

            // Background searches, or a ramp to a second set of parameters
            steps   = 0;
            idle_on = 0;
            ramp    = $value$plusargs("far_params=%s", far_params_path);
            if (ramp != $value$plusargs("far_draws=%s", far_draws_path))
                fail("a ramp needs both +far_params=PARAMS and +far_draws=DRAWS");
            if ($value$plusargs("steps=%d", steps)) begin
                if (steps < 1) fail("+steps needs a count of 1 or more");
                if (!$value$plusargs("idle=%d", idle_on) || idle_on < 0 || idle_on > 1)
                    fail("+steps needs +idle=0 or 1");
                if (!ramp && idle_on == 0) fail("+steps without a ramp needs +idle=1");
                if (!$value$plusargs("background=%s", steps_path)) fail("+steps needs +background=OUT");
            end else if (ramp) begin
                fail("a ramp needs +steps=COUNT");
            end
            if (ramp) begin
                read_params(far_params_path, 1'b1);
                read_draws(far_draws_path, 1'b1);
                apply_params(0.0);
            end
            run_draws(out_path, steps_path, steps, idle_on[0], ramp);
        end else begin
            if (!$value$plusargs("code=%d", code) || code < 0 || code > 255)
                fail("held-code mode needs +code=0 to 255");
            if (!$value$plusargs("round=%d", round_on) || round_on < 0 || round_on > 1)
                fail("held-code mode needs +round=0 or 1");
            read_inputs(inputs_path);
            run_inputs(out_path, code, round_on);
        end
        $finish;
    end

endmodule
