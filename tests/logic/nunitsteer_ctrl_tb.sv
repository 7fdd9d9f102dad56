`timescale 1ns / 1ps

module nunitsteer_ctrl_tb;

    localparam real PERIOD = 50.0;
    localparam real MODEL_STEP = 0.5;      // ns
    localparam int FIRST_CYCLES = 18;      // first trial, strobe two cycles before its end
    localparam int LATER_CYCLES = 14;      // each later trial
    localparam int SEARCH_CYCLES = FIRST_CYCLES + 4 * LATER_CYCLES;
    localparam logic [4:0] UNTRIMMED = 5'd10;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;
    localparam int CODES = 32;
    localparam int SEGMENTS = 19;
    localparam real TIE = 1.0e-6;          // of a step
    localparam int OTHER_SEARCHES = 6;     // checked searches outside the two sweeps

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] code = 8'd0;
    logic       trim_start = 1'b0;
    logic       cmp_out;
    logic [7:0] d;
    logic [4:0] trim;
    logic       search;
    logic       latch_enable;
    logic       cmp_clk;
    logic       trim_done;
    real        v_p;
    real        v_n;

    real vref = 0.5;
    real offset = 0.0;                     // comparator input offset, V

    int  failures = 0;
    int  searches = 0;
    int  results = 0;                      // search results checked against the reference
    int  ties = 0;
    bit  random_code = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    nunitsteer_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .trim_start(trim_start),
        .cmp_out(cmp_out),
        .d(d),
        .trim(trim),
        .search(search),
        .latch_enable(latch_enable),
        .cmp_clk(cmp_clk),
        .trim_done(trim_done)
    );

    nunitsteer_model #(.STEP(MODEL_STEP)) model (
        .clk(clk),
        .d(d),
        .trim(trim),
        .search(search),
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

    function automatic void check(input bit pass, input string name);
        if (!pass) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, name);
        end
    endfunction

    // REFERENCE SEARCH
    // The trimmed full scale of each code (IOUTP at code 255, SEARCH low), from the model's
    // parameters but not through the model.
    real levels[CODES];
    real step;

    task automatic load_levels;
        real current = 0.0;
        real conductance = 0.0;
        for (int k = 0; k < SEGMENTS; k++) begin
            current += model.seg_current[k];
            conductance += model.seg_conductance[k];
        end
        for (int c = 0; c < CODES; c++)
            levels[c] = model.r_load_p * current * model.fs_current[c] / model.fs_current[model.ref_code] /
                        (1.0 + model.r_load_p * conductance);
        step = (levels[CODES - 1] - levels[0]) / (CODES - 1);
    endtask

    // Level at a fractional trim code, carried past both ends with the end steps.
    function automatic real level_at(input real position);
        int low = $floor(position);
        if (low < 0) low = 0;
        if (low > CODES - 2) low = CODES - 2;
        return levels[low] + (position - low) * (levels[low + 1] - levels[low]);
    endfunction

    // Round to nearest over the 32 levels. A threshold exactly halfway between two levels is a
    // tie that the comparator decides on rounding, so both codes are accepted there. Distances
    // within TIE of a step of each other count as such a tie.
    task automatic nearest_codes(input real threshold, output int best, output int other);
        real distance[CODES];
        best = 0;
        other = -1;
        for (int c = 0; c < CODES; c++) begin
            distance[c] = levels[c] - threshold;
            if (distance[c] < 0.0) distance[c] = -distance[c];
            if (distance[c] < distance[best]) best = c;
        end
        for (int c = 0; c < CODES; c++)
            if (c != best && distance[c] - distance[best] < TIE * step) other = c;
    endtask

    // The threshold vref + offset lands on a chosen fractional trim code.
    task automatic set_target(input real position, input real offset_mv);
        offset = 1.0e-3 * offset_mv;
        vref = level_at(position) - offset;
    endtask

    // Trial that is decided on this edge of the search, -1 when none is.
    function automatic int decided_trial(input int edges);
        for (int k = 0; k < 5; k++)
            if (edges == FIRST_CYCLES + k * LATER_CYCLES) return k;
        return -1;
    endfunction

    // CODE NOISE
    always @(negedge clk) if (random_code) code = $urandom;

    // CYCLE MONITOR
    logic [7:0]  code_before;
    logic        search_before;
    logic        cmp_out_before;
    logic        cmp_clk_before;
    logic        trim_start_before;
    logic        rst_n_before;
    logic        trim_start_last = 1'b0;  // trim_start at the previous edge
    logic [4:0]  trim_expected = UNTRIMMED;
    logic        done_expected = 1'b0;
    logic [16:0] after_edge;
    bit          after_edge_valid = 1'b0;
    bit          reset_seen = 1'b0;
    bit          start_edge;
    int          since_start = -1;        // edges since search rose, -1 when idle
    int          strobes = 0;
    int          trial_bit;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        code_before = code;
        search_before = search;
        cmp_out_before = cmp_out;
        cmp_clk_before = cmp_clk;
        trim_start_before = trim_start;
        rst_n_before = rst_n;
        #1;

        if (!rst_n_before || !rst_n || reset_seen) begin
            reset_seen = 1'b0;
            trim_start_last = 1'b0;
            trim_expected = UNTRIMMED;
            done_expected = 1'b0;
            since_start = -1;
            after_edge_valid = 1'b0;
        end else begin
            check(^{d, trim, search, latch_enable, cmp_clk, trim_done} !== 1'bx,
                  $sformatf("outputs known: d = %b, trim = %b, search = %b, latch_enable = %b, cmp_clk = %b, trim_done = %b",
                            d, trim, search, latch_enable, cmp_clk, trim_done));
            check(d === (search_before ? 8'hff : code_before),
                  $sformatf("d register: d = %0d, code before the edge = %0d, search = %b",
                            d, code_before, search_before));
            check(latch_enable === !search, "latch_enable = not search");

            start_edge = trim_start_before && !trim_start_last;
            trim_start_last = trim_start_before;

            if (!search_before) begin
                check(cmp_clk === 1'b0, "cmp_clk low outside a search");
                if (start_edge) begin
                    check(search === 1'b1, "search starts on a trim_start rising edge");
                    check(trim === FIRST_TRIAL, $sformatf("search starts from 10000: trim = %b", trim));
                    check(trim_done === 1'b0, "trim_done falls when a search starts");
                    searches++;
                    since_start = 0;
                    strobes = 0;
                    trim_expected = FIRST_TRIAL;
                    done_expected = 1'b0;
                end else begin
                    check(search === 1'b0, "search starts only on a trim_start rising edge");
                    check(trim === trim_expected,
                          $sformatf("trim held while idle: trim = %0d, expected %0d", trim, trim_expected));
                    check(trim_done === done_expected, "trim_done held while idle");
                end
            end else if (since_start < 0) begin
                check(1'b0, "search high without a recorded start");
            end else if (since_start >= SEARCH_CYCLES) begin
                check(1'b0, $sformatf("search still high %0d cycles after its start", since_start + 1));
                since_start++;
            end else begin
                since_start++;
                check(cmp_clk === (decided_trial(since_start + 2) >= 0),
                      $sformatf("cmp_clk = %b at cycle %0d of the search", cmp_clk, since_start));
                if (cmp_clk && !cmp_clk_before) strobes++;

                // Decision edge, two cycles after the strobe.
                if (decided_trial(since_start) >= 0) begin
                    trial_bit = 4 - decided_trial(since_start);
                    if (cmp_out_before) trim_expected[trial_bit] = 1'b0;
                    if (trial_bit > 0) begin
                        trim_expected[trial_bit - 1] = 1'b1;
                        check((trim & ((5'd2 << (trial_bit - 1)) - 5'd1)) === (5'd1 << (trial_bit - 1)),
                              $sformatf("trial %0d sets its bit and clears the bits below: trim = %b",
                                        trial_bit - 1, trim));
                    end
                end
                check(trim === trim_expected,
                      $sformatf("trim at cycle %0d of the search: trim = %b, expected %b",
                                since_start, trim, trim_expected));

                if (since_start == SEARCH_CYCLES) begin
                    check(search === 1'b0, $sformatf("search high for exactly %0d cycles", SEARCH_CYCLES));
                    check(strobes == 5, $sformatf("five comparator clocks per search, counted %0d", strobes));
                    check(trim_done === 1'b1, "trim_done rises when search falls");
                    done_expected = 1'b1;
                    since_start = -1;
                end else begin
                    check(search === 1'b1, $sformatf("search falls early, after %0d cycles", since_start));
                    check(trim_done === 1'b0, "trim_done low during a search");
                end
            end

            after_edge = {d, trim, search, latch_enable, cmp_clk, trim_done};
            after_edge_valid = 1'b1;
        end
    end

    // Outputs must only move on a clock edge or on reset.
    always @(negedge clk) begin
        if (after_edge_valid && rst_n && !reset_seen)
            check({d, trim, search, latch_enable, cmp_clk, trim_done} === after_edge,
                  "outputs steady between clock edges");
    end

    // SEQUENCES
    task automatic run_search(input int pulse_cycles, output logic [4:0] found);
        int started = searches;
        int waited = 0;
        @(negedge clk) trim_start = 1'b1;
        repeat (pulse_cycles) @(negedge clk);
        trim_start = 1'b0;
        while (!(trim_done === 1'b1 && search === 1'b0) && waited < SEARCH_CYCLES + 10) begin
            @(negedge clk);
            waited++;
        end
        check(trim_done === 1'b1 && search === 1'b0, "search finishes");
        check(searches == started + 1, $sformatf("one search per trim_start pulse, counted %0d",
                                                 searches - started));
        found = trim;
    endtask

    task automatic check_result(input logic [4:0] found, input string label);
        real threshold = vref + offset;
        real position = (threshold - levels[0]) / step;
        int  expected;
        int  other;
        string wanted;
        nearest_codes(threshold, expected, other);
        results++;
        if (other >= 0) begin
            ties++;
            wanted = $sformatf("%0d or %0d", expected, other);
        end else begin
            wanted = $sformatf("%0d", expected);
        end
        check(found === expected || (other >= 0 && found === other),
              $sformatf("%s: threshold %0.6f V (%0.3f steps above code 0), found %0d, expected %s",
                        label, threshold, position, found, wanted));
    endtask

    task automatic check_reset_values(input string label);
        check(trim === UNTRIMMED && search === 1'b0 && cmp_clk === 1'b0 && trim_done === 1'b0 &&
              d === 8'd0 && latch_enable === 1'b1,
              $sformatf("%s: trim = %b, search = %b, cmp_clk = %b, trim_done = %b, d = %0d",
                        label, trim, search, cmp_clk, trim_done, d));
    endtask

    real        positions[$];
    real        offsets_mv[] = '{-5.0, -2.0, -1.0, 0.0, 1.0, 2.0, 5.0};
    real        fractions[] = '{0.0, 0.4, 0.5, 0.6};
    int         fixed_vref_offsets = 0;
    logic [4:0] found;
    int         started;
    int         index;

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

        // RESET
        #(PERIOD * 2.3);
        check_reset_values("reset at power-up");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(trim === UNTRIMMED && trim_done === 1'b0, "untrimmed code kept after reset");

        // NORMAL OPERATION
        for (int c = 0; c < 256; c++) @(negedge clk) code = c[7:0];
        @(negedge clk);
        check(d === 8'd255, "d follows code");

        // TARGET SWEEP
        // vref moves with the offset, so every target is met at each offset.
        random_code = 1'b1;
        index = 0;
        foreach (positions[i]) begin
            foreach (offsets_mv[j]) begin
                set_target(positions[i], offsets_mv[j]);
                run_search(1 + index % 3, found);
                check_result(found, $sformatf("target %0.2f steps, offset %0.1f mV", positions[i], offsets_mv[j]));
                repeat (2 + index % 4) @(negedge clk);
                index++;
            end
        end

        // OFFSET SWEEP
        // vref stays at 0.5 V, so the offset alone moves the result over about ten codes.
        vref = 0.5;
        for (int i = 0; i <= 32; i++) begin
            offset = 1.0e-3 * (-40.0 + 2.5 * i);
            run_search(1 + i % 3, found);
            check_result(found, $sformatf("vref 0.5 V, offset %0.1f mV", 1.0e3 * offset));
            repeat (2 + i % 4) @(negedge clk);
            fixed_vref_offsets++;
        end

        // TRIM_START HELD HIGH
        set_target(7.2, 0.0);
        started = searches;
        @(negedge clk) trim_start = 1'b1;
        repeat (SEARCH_CYCLES + 240) @(negedge clk);
        check(searches == started + 1 && search === 1'b0 && trim_done === 1'b1,
              "trim_start held high does not restart the search");
        check_result(trim, "held trim_start");
        trim_start = 1'b0;
        repeat (5) @(negedge clk);
        set_target(24.9, -2.0);
        run_search(1, found);
        check_result(found, "second search after trim_done");

        // TRIM_START DURING A SEARCH
        set_target(15.7, 2.0);
        started = searches;
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        repeat (SEARCH_CYCLES / 3) @(negedge clk);
        trim_start = 1'b1;
        repeat (2) @(negedge clk);
        trim_start = 1'b0;
        repeat (SEARCH_CYCLES / 3) @(negedge clk);
        trim_start = 1'b1;
        repeat (SEARCH_CYCLES / 3 + 30) @(negedge clk);
        trim_start = 1'b0;
        repeat (5) @(negedge clk);
        check(searches == started + 1, $sformatf("trim_start edges during a search ignored, %0d searches",
                                                 searches - started));
        check(search === 1'b0 && trim_done === 1'b1, "search completes despite trim_start edges");
        check_result(trim, "trim_start during a search");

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
        check(trim === UNTRIMMED && search === 1'b0 && trim_done === 1'b0, "idle after reset in a search");
        run_search(1, found);
        check_result(found, "search after a reset");

        // RESET WITH THE COMPARATOR CLOCK HIGH
        set_target(28.6, -1.0);
        @(negedge clk) trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        wait (cmp_clk === 1'b1);
        #5 rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset with cmp_clk high");
        @(negedge clk) rst_n = 1'b1;
        run_search(2, found);
        check_result(found, "search after a reset at the strobe");

        // RESET AFTER TRIM
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1 check_reset_values("asynchronous reset after trim_done");
        @(negedge clk) rst_n = 1'b1;
        repeat (5) @(negedge clk);

        // TRIM_START TIED HIGH THROUGH RESET
        // A power-on trim: the first edge after the release starts exactly one search.
        set_target(19.4, 0.0);
        #(PERIOD * 0.3) rst_n = 1'b0;
        trim_start = 1'b1;
        repeat (3) @(negedge clk);
        check_reset_values("held in reset with trim_start high");
        started = searches;
        rst_n = 1'b1;
        @(posedge clk) #2;
        check(search === 1'b1 && trim === FIRST_TRIAL, "trim_start high at release starts a search on the first edge");
        repeat (3 * SEARCH_CYCLES) @(negedge clk);
        check(searches == started + 1, $sformatf("one search with trim_start tied high, counted %0d",
                                                 searches - started));
        check(search === 1'b0 && trim_done === 1'b1, "power-on search finishes");
        check_result(trim, "trim_start tied high through reset");
        trim_start = 1'b0;
        repeat (5) @(negedge clk);

        check(results == positions.size() * offsets_mv.size() + fixed_vref_offsets + OTHER_SEARCHES,
              $sformatf("every search result checked, counted %0d", results));
        $display("checked %0d search results: %0d targets at %0d offsets each, %0d offsets at a fixed vref, %0d other searches, %0d ties accepted either way",
                 results, positions.size(), offsets_mv.size(), fixed_vref_offsets, OTHER_SEARCHES, ties);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 200000);
        check(1'b0, "watchdog: bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
