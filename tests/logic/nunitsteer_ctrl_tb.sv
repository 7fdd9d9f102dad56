`timescale 1ns / 1ps

// The message is formatted only for a failed check, which keeps the run short.
`define CHECK(pass, name) if (!(pass)) fail(name)

module nunitsteer_ctrl_tb;

    localparam real PERIOD = 50.0;
    localparam real MODEL_STEP = 5.0;      // ns, the comparator reads settled levels

    // SEQUENCER TIMING, in clock cycles
    // Edges are counted from bias enable. Edge 1 is the first rising edge after reset release,
    // or after the edge on which pd falls.
    localparam int BIAS_WAIT = 48;         // hold falls on this edge
    localparam int READY_WAIT = 64;        // ready rises this many edges later
    localparam int FIRST_SETTLE = 16;      // first trial, from its start to its strobe
    localparam int LATER_SETTLE = 12;      // each later trial and the confirming strobe
    localparam int DECISION_DELAY = 2;     // from the strobe to the edge that reads cmp_out
    localparam int SYNC_STAGES = 2;        // power_down to pd

    localparam int WAIT_CYCLES = BIAS_WAIT + READY_WAIT;
    localparam int FIRST_STROBE = WAIT_CYCLES + FIRST_SETTLE;
    localparam int FIRST_CYCLES = FIRST_SETTLE + DECISION_DELAY;
    localparam int LATER_CYCLES = LATER_SETTLE + DECISION_DELAY;
    localparam int SEARCH_CYCLES = FIRST_CYCLES + 4 * LATER_CYCLES;
    localparam int BOTTOM_CONFIRM_CYCLES = SEARCH_CYCLES + LATER_CYCLES;  // ending at code 0
    localparam int TOP_CONFIRM_CYCLES = SEARCH_CYCLES + FIRST_CYCLES;     // at code 31, half step back on

    localparam logic [4:0] RESET_CODE = 5'd13;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;
    localparam int CODES = 32;
    localparam int SEGMENTS = 19;
    localparam real TIE = 1.0e-6;          // of a step
    localparam real OFF_LEVEL = 1.0e-6;    // V, outputs with every segment off
    localparam int OTHER_SEARCHES = 64;    // checked searches outside the two sweeps

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = 8'd0;
    logic       trim_start = 1'b0;
    logic       power_down = 1'b0;
    logic       cmp_out;
    logic [7:0] d;
    logic [4:0] trim;
    logic       search;
    logic       trial;
    logic       pd;
    logic       hold;
    logic       latch_enable;
    logic       cmp_clk;
    logic       trim_done;
    logic       trim_saturated;
    logic       ready;
    real        v_p;
    real        v_n;

    real vref = 0.5;
    real offset = 0.0;                     // comparator input offset, V

    int  failures = 0;
    int  results = 0;                      // search results checked against the reference
    int  ties = 0;
    bit  random_code = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    nunitsteer_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .trim_start(trim_start),
        .power_down(power_down),
        .cmp_out(cmp_out),
        .d(d),
        .trim(trim),
        .search(search),
        .trial(trial),
        .pd(pd),
        .hold(hold),
        .latch_enable(latch_enable),
        .cmp_clk(cmp_clk),
        .trim_done(trim_done),
        .trim_saturated(trim_saturated),
        .ready(ready)
    );

    nunitsteer_model #(.STEP(MODEL_STEP)) model (
        .clk(clk),
        .d(d),
        .trim(trim),
        .search(search),
        .trial(trial),
        .pd(pd),
        .hold(hold),
        .v_p(v_p),
        .v_n(v_n)
    );

    nunitsteer_comparator comparator (
        .cmp_clk(cmp_clk),
        .v_in(v_p),
        .vref(vref),
        .offset(offset),
        .cmp_out(cmp_out)
    );

    function automatic void fail(input string name);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, name);
    endfunction

    // REFERENCE SEARCH
    // The trimmed full scale of each code (IOUTP at code 255, TRIAL low) and the level the
    // comparator sees at each code in a trial (half-step cell off), from the model's parameters
    // but not through the model.
    real levels[CODES];
    real trial_levels[CODES];
    real step;

    task automatic load_levels;
        real current = 0.0;
        real conductance = 0.0;
        real scale;
        for (int k = 0; k < SEGMENTS; k++) begin
            current += model.seg_current[k];
            conductance += model.seg_conductance[k];
        end
        for (int c = 0; c < CODES; c++) begin
            scale = model.fs_current[c] / model.fs_current[model.ref_code];
            levels[c] = model.r_load_p * current * scale / (1.0 + model.r_load_p * conductance);
            trial_levels[c] = levels[c] * (model.fs_current[c] - model.half_step) / model.fs_current[c];
        end
        step = (levels[CODES - 1] - levels[0]) / (CODES - 1);
    endtask

    // Level at a fractional trim code, carried past both ends with the end steps.
    function automatic real level_at(input real position);
        int low = $floor(position);
        if (low < 0) low = 0;
        if (low > CODES - 2) low = CODES - 2;
        return levels[low] + (position - low) * (levels[low + 1] - levels[low]);
    endfunction

    function automatic real distance(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    // Round to nearest over the 32 levels. A threshold exactly halfway between two levels is a
    // tie that the comparator decides on rounding, so both codes are accepted there. Distances
    // within TIE of a step of each other count as such a tie.
    task automatic nearest_codes(input real threshold, output int best, output int other);
        real gap[CODES];
        best = 0;
        other = -1;
        for (int c = 0; c < CODES; c++) begin
            gap[c] = distance(levels[c], threshold);
            if (gap[c] < gap[best]) best = c;
        end
        for (int c = 0; c < CODES; c++)
            if (c != best && gap[c] - gap[best] < TIE * step) other = c;
    endtask

    // The threshold vref + offset lands on a chosen fractional trim code.
    task automatic set_target(input real position, input real offset_mv);
        offset = 1.0e-3 * offset_mv;
        vref = level_at(position) - offset;
    endtask

    // CODE NOISE
    always @(negedge clk) if (random_code) code = $urandom;

    // CYCLE MONITOR
    // The bench's own account of the sequencer, advanced on every rising edge from the inputs
    // before the edge and compared with the outputs 1 ns after it.
    logic [7:0]  code_before;
    logic [7:0]  d_before;
    logic        search_before;
    logic        cmp_out_before;
    logic        cmp_clk_before;
    logic        trim_start_before;
    logic        power_down_before;
    logic        rst_n_before;
    logic        trim_start_last;          // trim_start at the previous edge
    logic        sync_first;               // power_down one edge ago
    logic        pd_expected;
    logic        pd_was;
    logic        request_expected;
    logic [4:0]  trim_expected;
    logic        done_expected;
    logic        saturated_expected;
    logic [4:0]  trim_kept;                // what an abort restores
    logic        done_kept;
    logic        saturated_kept;
    logic        trial_expected;
    logic [21:0] after_edge;
    bit          after_edge_valid = 1'b0;
    bit          reset_seen = 1'b0;
    bit          start_edge;
    int          enabled;                  // edges since bias enable
    int          since_start;              // edges since search rose, -1 when idle
    int          search_end;               // SEARCH_CYCLES, or one of the two CONFIRM_CYCLES
    int          strobes;
    int          decided;
    int          trial_bit;
    int          searches = 0;
    int          finishes = 0;
    int          aborts = 0;

    // Trial decided on this edge of the search (5 is the confirming strobe), -1 when none is.
    function automatic int decided_trial(input int edges);
        for (int k = 0; k < 5; k++)
            if (edges == FIRST_CYCLES + k * LATER_CYCLES) return k;
        if (search_end > SEARCH_CYCLES && edges == search_end) return 5;
        return -1;
    endfunction

    task automatic monitor_reset;
        trim_start_last = 1'b0;
        sync_first = 1'b0;
        pd_expected = 1'b0;
        request_expected = 1'b0;
        trim_expected = RESET_CODE;
        done_expected = 1'b0;
        saturated_expected = 1'b0;
        trim_kept = RESET_CODE;
        done_kept = 1'b0;
        saturated_kept = 1'b0;
        enabled = 0;
        since_start = -1;
        search_end = SEARCH_CYCLES;
        after_edge_valid = 1'b0;
    endtask

    task automatic check_held(input string state);
        `CHECK(trim === trim_expected && trim_done === done_expected && trim_saturated === saturated_expected,
               $sformatf("%s: trim = %0d, trim_done = %b, trim_saturated = %b, expected %0d, %b, %b",
                         state, trim, trim_done, trim_saturated, trim_expected, done_expected,
                         saturated_expected));
    endtask

    initial monitor_reset();

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        code_before = code;
        d_before = d;
        search_before = search;
        cmp_out_before = cmp_out;
        cmp_clk_before = cmp_clk;
        trim_start_before = trim_start;
        power_down_before = power_down;
        rst_n_before = rst_n;
        #1;

        // A reset that came and went between two edges leaves this edge as the first after it.
        if (!rst_n_before || reset_seen) begin
            reset_seen = 1'b0;
            monitor_reset();
        end

        if (rst_n_before && rst_n) begin
            `CHECK(^{d, trim, search, trial, pd, hold, latch_enable, cmp_clk, trim_done, trim_saturated, ready} !== 1'bx,
                   $sformatf("outputs known: d = %b, trim = %b, search = %b, trial = %b, pd = %b, hold = %b, latch_enable = %b, cmp_clk = %b, trim_done = %b, trim_saturated = %b, ready = %b",
                             d, trim, search, trial, pd, hold, latch_enable, cmp_clk, trim_done, trim_saturated, ready));

            // SYNCHRONISER
            pd_was = pd_expected;
            pd_expected = sync_first;
            sync_first = power_down_before;
            `CHECK(pd === pd_expected, $sformatf("pd = %b, power_down %0d edges ago = %b", pd, SYNC_STAGES, pd_expected));

            // INPUT REGISTER
            if (pd_was) begin
                `CHECK(d === d_before, $sformatf("d frozen in power-down: d = %0d, before the edge %0d", d, d_before));
            end else begin
                `CHECK(d === (search_before ? 8'hff : code_before),
                       $sformatf("d register: d = %0d, code before the edge = %0d, search = %b",
                                 d, code_before, search_before));
            end
            `CHECK(latch_enable === (!search && !pd), "latch_enable = not search and not pd");

            start_edge = trim_start_before && !trim_start_last;
            trim_start_last = trim_start_before;

            if (pd_was) begin
                // POWER-DOWN
                enabled = 0;
                `CHECK(hold === 1'b1 && ready === 1'b0,
                       $sformatf("power-down: hold = %b, ready = %b", hold, ready));
                `CHECK(search === 1'b0 && cmp_clk === 1'b0,
                       $sformatf("power-down: search = %b, cmp_clk = %b", search, cmp_clk));
                if (since_start >= 0) begin
                    trim_expected = trim_kept;
                    done_expected = done_kept;
                    saturated_expected = saturated_kept;
                    request_expected = 1'b1;
                    since_start = -1;
                    aborts++;
                end
                if (start_edge) request_expected = 1'b1;
                check_held("power-down");
            end else begin
                // BIAS AND READY WAITS
                enabled++;
                `CHECK(hold === (enabled < BIAS_WAIT),
                       $sformatf("hold = %b at edge %0d after bias enable", hold, enabled));
                `CHECK(ready === (enabled >= WAIT_CYCLES),
                       $sformatf("ready = %b at edge %0d after bias enable", ready, enabled));
                `CHECK(cmp_clk !== 1'b1 || enabled >= FIRST_STROBE,
                       $sformatf("comparator strobe at edge %0d after bias enable, before edge %0d",
                                 enabled, FIRST_STROBE));

                if (since_start < 0) begin
                    if ((request_expected || start_edge) && enabled >= WAIT_CYCLES) begin
                        // SEARCH START
                        `CHECK(search === 1'b1 && trim === FIRST_TRIAL && trim_done === 1'b0 &&
                               trim_saturated === 1'b0 && cmp_clk === 1'b0,
                               $sformatf("search starts from 10000 with trim_done and trim_saturated low: search = %b, trim = %b, trim_done = %b, trim_saturated = %b",
                                         search, trim, trim_done, trim_saturated));
                        trim_kept = trim_expected;
                        done_kept = done_expected;
                        saturated_kept = saturated_expected;
                        request_expected = request_expected && start_edge;
                        trim_expected = FIRST_TRIAL;
                        done_expected = 1'b0;
                        saturated_expected = 1'b0;
                        since_start = 0;
                        search_end = SEARCH_CYCLES;
                        strobes = 0;
                        searches++;
                    end else begin
                        request_expected = request_expected || start_edge;
                        `CHECK(search === 1'b0 && cmp_clk === 1'b0,
                               $sformatf("no search without a request and ready: search = %b, cmp_clk = %b, request = %b, edge %0d after bias enable",
                                         search, cmp_clk, request_expected, enabled));
                        check_held("idle");
                    end
                end else begin
                    // SEARCH
                    if (start_edge) request_expected = 1'b1;
                    since_start++;
                    `CHECK(cmp_clk === (decided_trial(since_start + DECISION_DELAY) >= 0),
                           $sformatf("cmp_clk = %b at cycle %0d of the search", cmp_clk, since_start));
                    if (cmp_clk && !cmp_clk_before) strobes++;

                    decided = decided_trial(since_start);
                    if (decided == 5) begin
                        saturated_expected = (trim_expected == 5'd0) ? cmp_out_before : !cmp_out_before;
                    end else if (decided >= 0) begin
                        trial_bit = 4 - decided;
                        if (cmp_out_before) trim_expected[trial_bit] = 1'b0;
                        if (trial_bit > 0) begin
                            trim_expected[trial_bit - 1] = 1'b1;
                            `CHECK((trim & ((5'd2 << (trial_bit - 1)) - 5'd1)) === (5'd1 << (trial_bit - 1)),
                                   $sformatf("trial %0d sets its bit and clears the bits below: trim = %b",
                                             trial_bit - 1, trim));
                        end else if (trim_expected == 5'd0 || trim_expected == 5'd31) begin
                            search_end = (trim_expected == 5'd31) ? TOP_CONFIRM_CYCLES : BOTTOM_CONFIRM_CYCLES;
                        end
                    end
                    `CHECK(trim === trim_expected,
                           $sformatf("trim at cycle %0d of the search: trim = %b, expected %b",
                                     since_start, trim, trim_expected));

                    if (since_start == search_end) begin
                        `CHECK(search === 1'b0, $sformatf("search high for exactly %0d cycles", search_end));
                        `CHECK(strobes == (search_end > SEARCH_CYCLES ? 6 : 5),
                               $sformatf("comparator clocks in a search of %0d cycles, counted %0d", search_end, strobes));
                        `CHECK(trim_done === 1'b1, "trim_done rises when search falls");
                        `CHECK(trim_saturated === saturated_expected,
                               $sformatf("trim_saturated = %b with trim_done, expected %b", trim_saturated,
                                         saturated_expected));
                        done_expected = 1'b1;
                        since_start = -1;
                        finishes++;
                    end else begin
                        `CHECK(search === 1'b1, $sformatf("search falls early, after %0d cycles", since_start));
                        `CHECK(trim_done === 1'b0 && trim_saturated === 1'b0,
                               "trim_done and trim_saturated low during a search");
                    end
                end
            end

            // TRIAL
            // The half step is off in every trial and comes back for the confirming strobe at
            // code 31 alone.
            trial_expected = since_start >= 0 &&
                             !(search_end == TOP_CONFIRM_CYCLES && since_start >= SEARCH_CYCLES);
            `CHECK(trial === trial_expected,
                   $sformatf("trial = %b at cycle %0d of the search, expected %b", trial, since_start, trial_expected));

            after_edge = {d, trim, search, trial, pd, hold, latch_enable, cmp_clk, trim_done, trim_saturated, ready};
            after_edge_valid = 1'b1;
        end
    end

    // Outputs must only move on a clock edge or on reset.
    always @(negedge clk) begin
        if (after_edge_valid && rst_n && !reset_seen)
            `CHECK({d, trim, search, trial, pd, hold, latch_enable, cmp_clk, trim_done, trim_saturated, ready} === after_edge,
                   "outputs steady between clock edges");
    end

    // TRIAL EDGES
    // trial switches the half-step cell's gate, so it may change only on a rising edge or on
    // reset, and at most once in a time step.
    realtime last_rise = -1.0;
    realtime trial_changed = -1.0;

    always @(posedge clk) last_rise = $realtime;

    always @(trial) begin
        if ($realtime > 0.0) begin
            `CHECK($realtime != trial_changed, $sformatf("trial changes twice at one time, now %b", trial));
            `CHECK($realtime == last_rise || !rst_n, $sformatf("trial changes to %b away from a rising edge", trial));
        end
        trial_changed = $realtime;
    end

    // SEQUENCES
    // Edges 1 to FIRST_STROBE after bias enable, counted here from the bench's own constants.
    // The caller returns just after reset release or the edge on which pd fell.
    task automatic check_waits(input string label, input bit expect_search);
        for (int count = 1; count <= FIRST_STROBE; count++) begin
            @(posedge clk) #2;
            `CHECK(hold === (count < BIAS_WAIT), $sformatf("%s: hold = %b at edge %0d", label, hold, count));
            `CHECK(ready === (count >= WAIT_CYCLES), $sformatf("%s: ready = %b at edge %0d", label, ready, count));
            `CHECK(search === (expect_search && count >= WAIT_CYCLES) && trial === search,
                   $sformatf("%s: search = %b, trial = %b at edge %0d", label, search, trial, count));
            `CHECK(cmp_clk === (expect_search && count == FIRST_STROBE),
                   $sformatf("%s: cmp_clk = %b at edge %0d", label, cmp_clk, count));
        end
    endtask

    // power_down rises after a falling edge. pd follows on the second rising edge, and hold,
    // ready and an abort on the third.
    task automatic enter_power_down(input string label);
        @(negedge clk) power_down = 1'b1;
        @(posedge clk) #2 `CHECK(pd === 1'b0, $sformatf("%s: pd low one edge after power_down", label));
        @(posedge clk) #2 `CHECK(pd === 1'b1, $sformatf("%s: pd high two edges after power_down", label));
        @(posedge clk) #2 `CHECK(hold === 1'b1 && ready === 1'b0 && search === 1'b0 && trial === 1'b0 && cmp_clk === 1'b0,
                                 $sformatf("%s: hold = %b, ready = %b, search = %b, trial = %b, cmp_clk = %b in power-down",
                                           label, hold, ready, search, trial, cmp_clk));
    endtask

    // Some cycles in power-down with the code moving, then the wake and its waits.
    task automatic stay_and_wake(input int cycles, input string label, input bit expect_search);
        logic [7:0] frozen;
        frozen = d;
        repeat (cycles) @(negedge clk);
        `CHECK(d === frozen, $sformatf("%s: d frozen in power-down, %0d then %0d", label, frozen, d));
        model.update_outputs();
        `CHECK(v_p < OFF_LEVEL && v_n < OFF_LEVEL,
               $sformatf("%s: outputs off in power-down, v_p = %g, v_n = %g", label, v_p, v_n));
        power_down = 1'b0;
        @(posedge clk) #2 `CHECK(pd === 1'b1, $sformatf("%s: pd high one edge after power_down falls", label));
        @(posedge clk) #2 `CHECK(pd === 1'b0, $sformatf("%s: pd low two edges after power_down falls", label));
        check_waits($sformatf("%s, wake", label), expect_search);
    endtask

    task automatic wait_finish(input int started_finishes, output logic [4:0] found, output logic saturated);
        int waited = 0;
        while (!(finishes > started_finishes && search === 1'b0) && waited < WAIT_CYCLES + TOP_CONFIRM_CYCLES + 20) begin
            @(negedge clk);
            waited++;
        end
        `CHECK(finishes == started_finishes + 1 && trim_done === 1'b1 && search === 1'b0, "search finishes");
        found = trim;
        saturated = trim_saturated;
    endtask

    task automatic run_search(input int pulse_cycles, output logic [4:0] found, output logic saturated);
        int started = searches;
        int started_finishes = finishes;
        @(negedge clk) trim_start = 1'b1;
        repeat (pulse_cycles) @(negedge clk);
        trim_start = 1'b0;
        wait_finish(started_finishes, found, saturated);
        `CHECK(searches == started + 1, $sformatf("one search per trim_start pulse, counted %0d",
                                                  searches - started));
    endtask

    task automatic check_result(input logic [4:0] found, input logic saturated, input string label);
        real threshold = vref + offset;
        real position = (threshold - levels[0]) / step;
        int  expected;
        int  other;
        bit  beyond;
        bit  edge_tie = 1'b0;
        string wanted;
        nearest_codes(threshold, expected, other);
        results++;
        if (other >= 0) begin
            ties++;
            wanted = $sformatf("%0d or %0d", expected, other);
        end else begin
            wanted = $sformatf("%0d", expected);
        end
        `CHECK(found === expected || (other >= 0 && found === other),
               $sformatf("%s: threshold %0.6f V (%0.3f steps above code 0), found %0d, expected %s",
                         label, threshold, position, found, wanted));

        // Saturated when the level that the confirming strobe sees still lies beyond the threshold:
        // the trial level at code 0 (code -0.5) and the full level at code 31.
        beyond = 1'b0;
        if (found === 5'd0) begin
            beyond = trial_levels[0] > threshold;
            edge_tie = distance(trial_levels[0], threshold) < TIE * step;
        end else if (found === 5'd31) begin
            beyond = levels[CODES - 1] <= threshold;
            edge_tie = distance(levels[CODES - 1], threshold) < TIE * step;
        end
        `CHECK(saturated === beyond || edge_tie,
               $sformatf("%s: trim_saturated = %b at code %0d, expected %b", label, saturated, found, beyond));
    endtask

    task automatic check_reset_values(input string label);
        `CHECK(trim === RESET_CODE && search === 1'b0 && trial === 1'b0 && cmp_clk === 1'b0 && trim_done === 1'b0 &&
               trim_saturated === 1'b0 && ready === 1'b0 && hold === 1'b1 && pd === 1'b0 &&
               d === 8'd0 && latch_enable === 1'b1,
               $sformatf("%s: trim = %b, search = %b, trial = %b, cmp_clk = %b, trim_done = %b, trim_saturated = %b, ready = %b, hold = %b, pd = %b, d = %0d",
                         label, trim, search, trial, cmp_clk, trim_done, trim_saturated, ready, hold, pd, d));
    endtask

    // Reset with trim_start at a chosen level, released after a falling edge.
    task automatic reset_and_release(input logic start_level, input string label);
        #(PERIOD * 0.3) rst_n = 1'b0;
        trim_start = start_level;
        #1 check_reset_values(label);
        repeat (3) @(negedge clk);
        check_reset_values($sformatf("%s, held", label));
        rst_n = 1'b1;
    endtask

    real        positions[$];
    real        offsets_mv[] = '{-5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0};
    real        fractions[] = '{0.0, 0.4, 0.5, 0.6};
    int         fixed_vref_offsets = 0;
    logic [4:0] found;
    logic       saturated;
    logic [4:0] previous_code;
    logic       previous_saturated;
    int         started;
    int         started_finishes;
    int         index;
    int         abort_edge;

    bit         finishing;
    real        saturation_targets[] = '{-0.4, -0.6, 0.4, 30.4, 30.6, 30.9, 31.1, 31.6};
    logic [4:0] saturation_codes[] = '{5'd0, 5'd0, 5'd0, 5'd30, 5'd31, 5'd31, 5'd31, 5'd31};
    logic       saturation_flags[] = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1};
    real        previous_targets[] = '{-1.5, 6.3, 33.0, 17.6, -0.8, 24.2};
    real        abort_targets[] = '{2.6, 9.4, 14.2, 21.7, 27.4, -1.2, 30.7};

    initial begin
        // TARGETS
        // Trim codes from below code 0 to above code 31, and 0.4, 0.5 and 0.6 of a step above
        // every code.
        positions = '{-2.0, -1.5, -0.6, -0.5, -0.4};
        for (int c = 0; c < CODES; c++)
            foreach (fractions[f]) positions.push_back(c + fractions[f]);
        positions.push_back(32.0);
        positions.push_back(32.5);
        positions.push_back(33.0);
        positions.push_back(34.5);

        wait (model.loaded);
        load_levels();

        // POWER-UP
        // trim_start low, so the waits run with no search.
        #(PERIOD * 2.3);
        check_reset_values("reset at power-up");
        @(negedge clk) rst_n = 1'b1;
        check_waits("power-up, trim_start low", 1'b0);
        repeat (3) @(negedge clk);
        `CHECK(trim === RESET_CODE && trim_done === 1'b0 && search === 1'b0, "reset code kept after the waits");

        // NORMAL OPERATION
        for (int c = 0; c < 256; c++) @(negedge clk) code = c[7:0];
        @(negedge clk);
        `CHECK(d === 8'd255, "d follows code");

        // TARGET SWEEP
        // vref moves with the offset, so every target is met at each offset.
        random_code = 1'b1;
        index = 0;
        foreach (positions[i]) begin
            foreach (offsets_mv[j]) begin
                set_target(positions[i], offsets_mv[j]);
                run_search(1 + index % 3, found, saturated);
                check_result(found, saturated,
                             $sformatf("target %0.2f steps, offset %0.1f mV", positions[i], offsets_mv[j]));
                repeat (2 + index % 4) @(negedge clk);
                index++;
            end
        end

        // OFFSET SWEEP
        // vref stays at 0.5 V, so the offset alone moves the result over about ten codes.
        vref = 0.5;
        for (int i = 0; i <= 32; i++) begin
            offset = 1.0e-3 * (-40.0 + 2.5 * i);
            run_search(1 + i % 3, found, saturated);
            check_result(found, saturated, $sformatf("vref 0.5 V, offset %0.1f mV", 1.0e3 * offset));
            repeat (2 + i % 4) @(negedge clk);
            fixed_vref_offsets++;
        end

        // TRIM_SATURATED AT BOTH ENDS
        // At code 0 the confirming strobe runs with TRIAL high and sees code -0.5, so 0.4 and 0.6
        // of a step below code 0 fall either side of the flag. At code 31 it runs with TRIAL low
        // and sees code 31 itself, so 30.6 and 30.9 store 31 unflagged and 31.1 is flagged, half
        // a step before the load leaves the range.
        foreach (saturation_targets[i]) begin
            set_target(saturation_targets[i], 0.0);
            run_search(1, found, saturated);
            `CHECK(found === saturation_codes[i] && saturated === saturation_flags[i],
                   $sformatf("target %0.1f steps: code %0d, trim_saturated %b, expected %0d and %b",
                             saturation_targets[i], found, saturated, saturation_codes[i], saturation_flags[i]));
            check_result(found, saturated, $sformatf("saturation target %0.1f steps", saturation_targets[i]));
            repeat (3) @(negedge clk);
        end

        // TRIM_START HELD HIGH
        set_target(7.2, 0.0);
        started = searches;
        started_finishes = finishes;
        @(negedge clk) trim_start = 1'b1;
        repeat (SEARCH_CYCLES + 240) @(negedge clk);
        `CHECK(searches == started + 1 && finishes == started_finishes + 1 && search === 1'b0 &&
               trim_done === 1'b1, "trim_start held high does not restart the search");
        check_result(trim, trim_saturated, "held trim_start");
        trim_start = 1'b0;
        repeat (5) @(negedge clk);
        set_target(24.9, -2.0);
        run_search(1, found, saturated);
        check_result(found, saturated, "second search after trim_done");

        // TRIM_START DURING A SEARCH
        // Two more edges during the search ask for exactly one more search.
        set_target(15.7, 2.0);
        started = searches;
        started_finishes = finishes;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        repeat (SEARCH_CYCLES / 3) @(negedge clk);
        trim_start = 1'b1;
        repeat (2) @(negedge clk);
        trim_start = 1'b0;
        repeat (SEARCH_CYCLES / 3) @(negedge clk);
        trim_start = 1'b1;
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "first search with trim_start edges during it");
        @(negedge clk) trim_start = 1'b0;
        wait_finish(started_finishes + 1, found, saturated);
        check_result(found, saturated, "search asked for during the one before");
        repeat (SEARCH_CYCLES + 20) @(negedge clk);
        `CHECK(searches == started + 2, $sformatf("edges during a search ask for one more, counted %0d searches",
                                                  searches - started));

        // RESET DURING A SEARCH
        set_target(4.4, 1.0);
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        repeat (SEARCH_CYCLES * 3 / 4) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset during a search");
        repeat (3) @(negedge clk);
        check_reset_values("held in reset");
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (5) @(negedge clk);
        `CHECK(trim === RESET_CODE && search === 1'b0 && trim_done === 1'b0, "idle after reset in a search");
        run_search(1, found, saturated);
        check_result(found, saturated, "search after a reset");

        // RESET WITH THE COMPARATOR CLOCK HIGH
        set_target(28.6, -1.0);
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        wait (cmp_clk === 1'b1);
        #5 rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset with cmp_clk high");
        @(negedge clk) rst_n = 1'b1;
        run_search(2, found, saturated);
        check_result(found, saturated, "search after a reset at the strobe");

        // RESET AFTER TRIM
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset after trim_done");
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(negedge clk);

        // TRIM_START TIED HIGH THROUGH RESET
        // A power-on trim gives exactly one search, which starts when ready rises.
        set_target(19.4, 0.0);
        reset_and_release(1'b1, "in reset with trim_start high");
        started = searches;
        started_finishes = finishes;
        check_waits("power-on, trim_start high", 1'b1);
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "trim_start tied high through reset");
        repeat (2 * TOP_CONFIRM_CYCLES) @(negedge clk);
        `CHECK(searches == started + 1, $sformatf("one search with trim_start tied high, counted %0d",
                                                  searches - started));
        trim_start = 1'b0;
        repeat (5) @(negedge clk);

        // TRIM_START EDGES IN THE WAITS
        // Pulses in the bias wait and in the ready wait ask for one search, which starts with ready.
        set_target(11.3, -1.0);
        reset_and_release(1'b0, "in reset before the edges in the waits");
        started = searches;
        started_finishes = finishes;
        fork
            check_waits("trim_start edges in the waits", 1'b1);
            begin
                repeat (9) @(negedge clk);
                trim_start = 1'b1;
                @(negedge clk) trim_start = 1'b0;
                repeat (20) @(negedge clk);
                trim_start = 1'b1;
                repeat (3) @(negedge clk);
                trim_start = 1'b0;
                repeat (BIAS_WAIT + 10 - 34) @(negedge clk);
                trim_start = 1'b1;
                @(negedge clk) trim_start = 1'b0;
                repeat (50) @(negedge clk);
                trim_start = 1'b1;
                @(negedge clk) trim_start = 1'b0;
            end
        join
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "trim_start edges in the waits");
        repeat (2 * TOP_CONFIRM_CYCLES) @(negedge clk);
        `CHECK(searches == started + 1, $sformatf("edges in the waits give one search, counted %0d",
                                                  searches - started));

        // TRIM_START ON THE STARTING EDGE
        // A request from the ready wait starts a search on the edge that raises ready, and an
        // edge sampled on that same edge asks for a second search.
        set_target(3.6, 2.0);
        reset_and_release(1'b0, "in reset before an edge on the starting edge");
        started = searches;
        started_finishes = finishes;
        fork
            check_waits("trim_start edge on the starting edge", 1'b1);
            begin
                repeat (BIAS_WAIT + 20) @(negedge clk);
                trim_start = 1'b1;
                @(negedge clk) trim_start = 1'b0;
                repeat (WAIT_CYCLES - BIAS_WAIT - 22) @(negedge clk);
                trim_start = 1'b1;
                @(negedge clk) trim_start = 1'b0;
            end
        join
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "search that starts with ready");
        wait_finish(started_finishes + 1, found, saturated);
        check_result(found, saturated, "search asked for on the starting edge");
        repeat (2 * TOP_CONFIRM_CYCLES) @(negedge clk);
        `CHECK(searches == started + 2, $sformatf("an edge on the starting edge asks for one more search, counted %0d",
                                                  searches - started));

        // POWER-DOWN IN THE BIAS WAIT
        // The request from trim_start high at release is kept through power-down.
        set_target(8.6, 0.0);
        reset_and_release(1'b1, "in reset before power-down in the bias wait");
        started = searches;
        started_finishes = finishes;
        repeat (20) @(negedge clk);
        `CHECK(hold === 1'b1 && ready === 1'b0, "bias wait before power-down");
        enter_power_down("power-down in the bias wait");
        trim_start = 1'b0;
        stay_and_wake(30, "power-down in the bias wait", 1'b1);
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "power-down in the bias wait");
        `CHECK(searches == started + 1, $sformatf("one search after power-down in the bias wait, counted %0d",
                                                  searches - started));

        // POWER-DOWN IN THE READY WAIT
        set_target(-0.9, 1.0);
        reset_and_release(1'b1, "in reset before power-down in the ready wait");
        started = searches;
        started_finishes = finishes;
        repeat (BIAS_WAIT + 40) @(negedge clk);
        `CHECK(hold === 1'b0 && ready === 1'b0, "ready wait before power-down");
        trim_start = 1'b0;
        enter_power_down("power-down in the ready wait");
        stay_and_wake(12, "power-down in the ready wait", 1'b1);
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "power-down in the ready wait");
        `CHECK(searches == started + 1, $sformatf("one search after power-down in the ready wait, counted %0d",
                                                  searches - started));

        // POWER-DOWN IN THE POWER-ON SEARCH
        // The abort restores the reset code and trim_done low.
        set_target(22.3, -2.0);
        reset_and_release(1'b1, "in reset before power-down in the power-on search");
        started = searches;
        started_finishes = finishes;
        wait (since_start == FIRST_CYCLES + LATER_CYCLES + 3);
        enter_power_down("power-down in the power-on search");
        `CHECK(trim === RESET_CODE && trim_done === 1'b0 && trim_saturated === 1'b0,
               $sformatf("abort of the power-on search: trim = %0d, trim_done = %b, trim_saturated = %b",
                         trim, trim_done, trim_saturated));
        trim_start = 1'b0;
        stay_and_wake(7, "power-down in the power-on search", 1'b1);
        wait_finish(started_finishes, found, saturated);
        check_result(found, saturated, "power-down in the power-on search");
        `CHECK(searches == started + 2, $sformatf("the aborted power-on search runs again, counted %0d",
                                                  searches - started));

        // POWER-DOWN AT EVERY TRIAL
        // pd rises on the strobe edge, the edge after it or the decision edge of each trial,
        // the confirming strobes at code 0 (trial 5) and at code 31 (trial 6) included. The
        // search before each aborted one ends saturated every other time.
        for (int k = 0; k <= 6; k++) begin
            for (int variant = 0; variant < 3; variant++) begin
                set_target(previous_targets[(k + variant) % 6], 0.0);
                run_search(1, previous_code, previous_saturated);
                check_result(previous_code, previous_saturated, "search before a power-down");

                set_target(abort_targets[k] + 0.1 * variant, 1.0 - variant);
                started = searches;
                started_finishes = finishes;
                abort_edge = (k == 6 ? SEARCH_CYCLES + FIRST_SETTLE : FIRST_SETTLE + k * LATER_CYCLES) +
                             (variant == 2 ? DECISION_DELAY : variant);
                // the decision edge of the last trial is also the edge on which the search ends
                finishing = variant == 2 && k >= 4;
                @(negedge clk) trim_start = 1'b1;
                @(negedge clk) trim_start = 1'b0;
                // pd rises SYNC_STAGES edges after the edge that first samples power_down
                wait (since_start == abort_edge - SYNC_STAGES);
                @(negedge clk) power_down = 1'b1;
                @(posedge clk) #2;
                @(posedge clk) #2;
                `CHECK(pd === 1'b1 && (finishing ? finishes == started_finishes + 1 : since_start == abort_edge),
                       $sformatf("trial %0d: pd = %b at edge %0d of the search, expected edge %0d", k, pd,
                                 since_start, abort_edge));
                @(posedge clk) #2;
                if (finishing) begin
                    `CHECK(search === 1'b0 && trim_done === 1'b1 && finishes == started_finishes + 1 &&
                           hold === 1'b1 && ready === 1'b0,
                           $sformatf("pd on the last edge of trial %0d: search = %b, trim_done = %b, finished %0d",
                                     k, search, trim_done, finishes - started_finishes));
                    check_result(trim, trim_saturated, $sformatf("search ended as pd rose, trial %0d", k));
                    stay_and_wake(3 + k, $sformatf("power-down on the last edge of trial %0d", k), 1'b0);
                    `CHECK(searches == started + 1, $sformatf("trial %0d: a finished search is not repeated, counted %0d",
                                                              k, searches - started));
                end else begin
                    `CHECK(search === 1'b0 && trim === previous_code && trim_done === 1'b1 &&
                           trim_saturated === previous_saturated && hold === 1'b1 && ready === 1'b0,
                           $sformatf("abort at trial %0d, edge %0d: search = %b, trim = %0d, trim_done = %b, trim_saturated = %b, expected code %0d and flag %b",
                                     k, abort_edge, search, trim, trim_done, trim_saturated, previous_code,
                                     previous_saturated));
                    stay_and_wake(3 + k, $sformatf("power-down at trial %0d, edge %0d", k, abort_edge), 1'b1);
                    wait_finish(started_finishes, found, saturated);
                    check_result(found, saturated, $sformatf("search after power-down at trial %0d", k));
                    `CHECK(searches == started + 2, $sformatf("trial %0d: aborted search runs again, counted %0d",
                                                              k, searches - started));
                end
                repeat (2 + variant) @(negedge clk);
            end
        end

        // RESET IN POWER-DOWN
        enter_power_down("power-down before a reset");
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset in power-down");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        // power_down is still high, so pd returns after the synchroniser and the waits never end
        repeat (2 * WAIT_CYCLES) @(negedge clk);
        `CHECK(pd === 1'b1 && hold === 1'b1 && ready === 1'b0, "power_down high through reset keeps power-down");
        set_target(12.5, 0.0);
        stay_and_wake(2, "power_down high through reset", 1'b0);
        run_search(1, found, saturated);
        check_result(found, saturated, "search after power_down high through reset");

        `CHECK(results == positions.size() * offsets_mv.size() + fixed_vref_offsets + OTHER_SEARCHES,
               $sformatf("every search result checked, counted %0d", results));
        $display("checked %0d search results: %0d targets at %0d offsets each, %0d offsets at a fixed vref, %0d other searches, %0d ties accepted either way, %0d searches aborted by power-down",
                 results, positions.size(), offsets_mv.size(), fixed_vref_offsets, OTHER_SEARCHES, ties, aborts);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 300000);
        `CHECK(1'b0, "watchdog: bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
