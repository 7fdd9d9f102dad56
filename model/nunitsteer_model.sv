// Real-number model of the nunitsteer DAC outputs and its full-scale comparator.
`timescale 1ns / 1ps

module nunitsteer_model #(
    parameter real STEP = 0.1  // ns between output updates while settling
) (
    input  logic       clk,
    input  logic [7:0] d,
    input  logic [4:0] trim,
    input  logic       search,
    input  logic       trial,
    input  logic       pd,
    input  logic       hold,
    output real        v_p,
    output real        v_n
);

    localparam int SEGMENTS = 19;
    localparam int UNARY = 15;
    localparam int CODES = 32;
    localparam real SETTLED = 1.0e-12;  // V left to the final value when updates stop

    // PARAMETERS
    real r_load_p;
    real r_load_n;
    real c_load_p;
    real c_load_n;
    int  ref_code;
    real seg_current[SEGMENTS];
    real seg_conductance[SEGMENTS];
    real fs_current[CODES];
    real half_step;
    bit  loaded = 1'b0;

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    task automatic read_params(input string file);
        int    fd;
        int    line_number = 0;
        int    count;
        int    index;
        real   first;
        real   second;
        string line;
        string key;
        string extra;
        bit    seen_r_load_p = 1'b0;
        bit    seen_r_load_n = 1'b0;
        bit    seen_c_load_p = 1'b0;
        bit    seen_c_load_n = 1'b0;
        bit    seen_ref_code = 1'b0;
        bit    seen_half_step = 1'b0;
        bit    seen_seg[SEGMENTS];
        bit    seen_fs[CODES];

        foreach (seen_seg[k]) seen_seg[k] = 1'b0;
        foreach (seen_fs[c]) seen_fs[c] = 1'b0;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "model parameters: cannot open %s", file);

        while ($fgets(line, fd) > 0) begin
            line_number++;
            key = "";
            if ($sscanf(line, "%s", key) < 1) continue;

            // Icarus 13 cannot take a string as a case selector, so the keys go through an if chain.
            if (key == "r_load_p" || key == "r_load_n" || key == "c_load_p" || key == "c_load_n" ||
                key == "half_step") begin
                count = $sscanf(line, "%s %f %s", key, first, extra);
                if (count != 2 || !(first > 0.0))
                    $fatal(1, "model parameters: %s line %0d needs one positive number: %s",
                           file, line_number, line);
                if (key == "r_load_p") begin
                    r_load_p = first;
                    seen_r_load_p = 1'b1;
                end else if (key == "r_load_n") begin
                    r_load_n = first;
                    seen_r_load_n = 1'b1;
                end else if (key == "c_load_p") begin
                    c_load_p = first;
                    seen_c_load_p = 1'b1;
                end else if (key == "c_load_n") begin
                    c_load_n = first;
                    seen_c_load_n = 1'b1;
                end else begin
                    half_step = first;
                    seen_half_step = 1'b1;
                end
            end else if (key == "ref_code") begin
                count = $sscanf(line, "%s %d %s", key, index, extra);
                if (count != 2 || index < 0 || index >= CODES)
                    $fatal(1, "model parameters: %s line %0d needs a trim code 0 to 31: %s",
                           file, line_number, line);
                ref_code = index;
                seen_ref_code = 1'b1;
            end else if (key == "seg") begin
                count = $sscanf(line, "%s %d %f %f %s", key, index, first, second, extra);
                if (count != 4 || index < 0 || index >= SEGMENTS || !(first > 0.0) || is_nan(second))
                    $fatal(1, "model parameters: %s line %0d needs 'seg k current conductance': %s",
                           file, line_number, line);
                if (seen_seg[index])
                    $fatal(1, "model parameters: %s line %0d repeats segment %0d", file, line_number, index);
                seg_current[index] = first;
                seg_conductance[index] = second;
                seen_seg[index] = 1'b1;
            end else if (key == "fs") begin
                count = $sscanf(line, "%s %d %f %s", key, index, first, extra);
                if (count != 3 || index < 0 || index >= CODES || !(first > 0.0))
                    $fatal(1, "model parameters: %s line %0d needs 'fs code current': %s",
                           file, line_number, line);
                if (seen_fs[index])
                    $fatal(1, "model parameters: %s line %0d repeats trim code %0d", file, line_number, index);
                fs_current[index] = first;
                seen_fs[index] = 1'b1;
            end else begin
                $fatal(1, "model parameters: %s line %0d has an unknown record: %s", file, line_number, line);
            end
        end
        $fclose(fd);

        if (!(seen_r_load_p && seen_r_load_n && seen_c_load_p && seen_c_load_n && seen_ref_code && seen_half_step))
            $fatal(1, "model parameters: %s lacks one of r_load_p, r_load_n, c_load_p, c_load_n, ref_code, half_step",
                   file);
        foreach (seen_seg[k])
            if (!seen_seg[k]) $fatal(1, "model parameters: %s has no record for segment %0d", file, k);
        foreach (seen_fs[c])
            if (!seen_fs[c]) $fatal(1, "model parameters: %s has no full-scale record for trim code %0d", file, c);
        foreach (fs_current[c])
            if (!(half_step < fs_current[c]))
                $fatal(1, "model parameters: %s has a half step not below the full scale of code %0d", file, c);
    endtask

    string params_file;

    initial begin
        if (!$value$plusargs("params=%s", params_file)) $fatal(1, "model parameters: no +params=FILE");
        read_params(params_file);
        loaded = 1'b1;
    end

    // LATCH CLOCK
    // The clock gate holds the latch clock low while SEARCH or PD is high, so the latches stay
    // transparent through a search. Its enable is latched while CLK is low.
    logic enable;
    logic latch_clk;
    logic [7:0] latched;

    always_latch if (!clk) enable = !search && !pd;
    assign latch_clk = clk && enable;

    // SEGMENT LATCHES
    always_latch if (!latch_clk) latched = d;

    // STEADY STATE
    // I_k(trim) = I_k x I_FS(trim) / I_FS(ref_code), times (I_FS(trim) - i_half) / I_FS(trim)
    // while TRIAL is high, and 0 with g_k = 0 for every segment while PD or HOLD is high
    // V = R_L x sum(I_k) / (1 + R_L x sum(g_k)) and tau = C_L x R_L / (1 + R_L x sum(g_k)),
    // each sum over the segments steered to that output
    real final_p;
    real final_n;
    real tau_p;  // ns
    real tau_n;

    task automatic steady_state(output real level_p, output real level_n, output real time_p, output real time_n);
        real scale;
        real current_p = 0.0;
        real current_n = 0.0;
        real conductance_p = 0.0;
        real conductance_n = 0.0;
        bit  on;

        if (^{latched, trim, trial, pd, hold} === 1'bx) begin
            level_p = 0.0 / 0.0;
            level_n = level_p;
            time_p = 0.0;
            time_n = 0.0;
            return;
        end

        scale = fs_current[trim] / fs_current[ref_code];
        if (trial) scale = scale * (fs_current[trim] - half_step) / fs_current[trim];

        if (!pd && !hold) begin
            for (int k = 0; k < SEGMENTS; k++) begin
                on = (k < UNARY) ? (latched[7:4] > k) : latched[k - UNARY];
                if (on) begin
                    current_p += seg_current[k] * scale;
                    conductance_p += seg_conductance[k];
                end else begin
                    current_n += seg_current[k] * scale;
                    conductance_n += seg_conductance[k];
                end
            end
        end

        level_p = r_load_p * current_p / (1.0 + r_load_p * conductance_p);
        level_n = r_load_n * current_n / (1.0 + r_load_n * conductance_n);
        time_p = 1.0e9 * c_load_p * r_load_p / (1.0 + r_load_p * conductance_p);
        time_n = 1.0e9 * c_load_n * r_load_n / (1.0 + r_load_n * conductance_n);
    endtask

    // OUTPUT RESPONSE
    // Each output relaxes towards its final value from where it stood at the last change. The
    // exponential is evaluated in closed form, so the outputs are exact at every update, and a
    // bench that calls update_outputs just before it reads them gets exact values at any time.
    real start_p;
    real start_n;
    real start_time;
    bit  settling = 1'b0;

    initial begin
        v_p = 0.0 / 0.0;
        v_n = v_p;
    end

    task automatic update_outputs;
        real elapsed = $realtime - start_time;
        if (settling) begin
            v_p = final_p + (start_p - final_p) * $exp(-elapsed / tau_p);
            v_n = final_n + (start_n - final_n) * $exp(-elapsed / tau_n);
            if (magnitude(v_p - final_p) < SETTLED && magnitude(v_n - final_n) < SETTLED) begin
                v_p = final_p;
                v_n = final_n;
                settling = 1'b0;
            end
        end
    endtask

    always @(latched, trim, trial, pd, hold, loaded) begin
        if (loaded) begin
            update_outputs();
            steady_state(final_p, final_n, tau_p, tau_n);
            if (is_nan(final_p) || is_nan(v_p) || is_nan(v_n)) begin
                // Unknown inputs give NaN outputs. The first known code after them starts
                // at its final value, because no earlier level is known.
                v_p = final_p;
                v_n = final_n;
                settling = 1'b0;
            end else begin
                start_p = v_p;
                start_n = v_n;
                start_time = $realtime;
                settling = 1'b1;
            end
        end
    end

    // UPDATE GRID
    longint step_ps;
    longint now_ps;

    initial begin
        step_ps = longint'(STEP * 1000.0);
        if (step_ps < 1) $fatal(1, "model STEP must be at least 1 ps");
    end

    always begin
        wait (settling);
        now_ps = longint'($realtime * 1000.0);
        #(((now_ps / step_ps + 1) * step_ps - now_ps) / 1000.0);
        update_outputs();
    end

endmodule


module nunitsteer_comparator #(
    parameter real DELAY = 3.0  // ns from the clock edge to the held decision
) (
    input  logic cmp_clk,
    input  real  v_in,
    input  real  vref,
    input  real  offset,  // V, added to vref
    output logic cmp_out
);

    // The latch powers up undecided, and a NaN input gives an unknown decision.
    initial cmp_out = 1'bx;

    always @(posedge cmp_clk) begin
        if (v_in != v_in || vref != vref || offset != offset) cmp_out <= #DELAY 1'bx;
        else cmp_out <= #DELAY (v_in > vref + offset);
    end

endmodule
