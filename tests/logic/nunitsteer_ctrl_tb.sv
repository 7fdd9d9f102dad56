`timescale 1ns / 1ps

// BEHAVIOURAL DAC AND COMPARATOR

// This module is replaced by the real-number model of the DAC, so it keeps to the pins the
// control logic sees plus the two reals that set the operating point.
module nunitsteer_dac_model (
    input  real        gain,           // full-scale volts per trim step
    input  real        vref,
    input  logic [4:0] trim,
    input  logic       half_step_off,  // search
    input  logic       cmp_clk,
    output logic       cmp_out
);

    localparam real DECISION_DELAY = 3.0;

    real full_scale;

    always @* begin
        full_scale = gain * (54.0 + trim);
        if (half_step_off) full_scale = full_scale - 0.5 * gain;
    end

    // The comparator holds its decision until the next clock, like the NOR latch.
    // Unknown inputs are found with a reduction XOR because Icarus 13 returns 1 from $isunknown
    // on some fully known concatenations.
    initial cmp_out = 1'b0;

    always @(posedge cmp_clk) begin
        if (^{trim, half_step_off} === 1'bx) cmp_out <= #DECISION_DELAY 1'bx;
        else cmp_out <= #DECISION_DELAY (full_scale > vref);
    end

endmodule


module nunitsteer_ctrl_tb;

    localparam real PERIOD = 50.0;
    localparam int FIRST_CYCLES = 18;      // first trial, strobe two cycles before its end
    localparam int LATER_CYCLES = 14;      // each later trial
    localparam int SEARCH_CYCLES = FIRST_CYCLES + 4 * LATER_CYCLES;
    localparam logic [4:0] UNTRIMMED = 5'd10;
    localparam real FIXED_STEPS = 54.0;    // fixed steps with the half step on
    localparam real NOMINAL_STEPS = 64.0;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;
    localparam int TARGETS = 40;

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

    real gain = 0.5 / NOMINAL_STEPS;
    real vref = 0.5;

    int  failures = 0;
    int  searches = 0;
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

    nunitsteer_dac_model dac (
        .gain(gain),
        .vref(vref),
        .trim(trim),
        .half_step_off(search),
        .cmp_clk(cmp_clk),
        .cmp_out(cmp_out)
    );

    function automatic void check(input bit pass, input string name);
        if (!pass) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, name);
        end
    endfunction

    // Trimmed full scale has the half step on, so the nearest code is searched over gain * (54 + c).
    function automatic int nearest_code(input real gain_value, input real target);
        real error;
        real best_error = 1.0e30;
        int  best = 0;
        for (int c = 0; c < 32; c++) begin
            error = gain_value * (FIXED_STEPS + c) - target;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = c;
            end
        end
        return best;
    endfunction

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
        int expected = nearest_code(gain, vref);
        string region = (vref < gain * FIXED_STEPS) ? "clamp at 0" :
                        (vref > gain * (FIXED_STEPS + 31.0)) ? "clamp at 31" : "nearest code";
        check(found === expected,
              $sformatf("%s, %s: vref/gain = %0.3f steps, found %0d, expected %0d",
                        label, region, vref / gain, found, expected));
    endtask

    task automatic check_reset_values(input string label);
        check(trim === UNTRIMMED && search === 1'b0 && cmp_clk === 1'b0 && trim_done === 1'b0 &&
              d === 8'd0 && latch_enable === 1'b1,
              $sformatf("%s: trim = %b, search = %b, cmp_clk = %b, trim_done = %b, d = %0d",
                        label, trim, search, cmp_clk, trim_done, d));
    endtask

    real gains[3] = '{0.5 / NOMINAL_STEPS, 0.5 / 52.0, 0.5 / 82.0};
    logic [4:0] found;
    int started;

    initial begin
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
        random_code = 1'b1;
        foreach (gains[g]) begin
            gain = gains[g];
            for (int i = 0; i < TARGETS; i++) begin
                vref = gain * (FIXED_STEPS - 6.0 + 42.0 * i / (TARGETS - 1));
                run_search(1 + i % 3, found);
                check_result(found, $sformatf("sweep gain %0d target %0d", g, i));
                repeat (2 + i % 4) @(negedge clk);
            end
        end

        // TRIM_START HELD HIGH
        gain = 0.5 / NOMINAL_STEPS;
        vref = gain * 61.2;
        started = searches;
        @(negedge clk) trim_start = 1'b1;
        repeat (SEARCH_CYCLES + 240) @(negedge clk);
        check(searches == started + 1 && search === 1'b0 && trim_done === 1'b1,
              "trim_start held high does not restart the search");
        check_result(trim, "held trim_start");
        trim_start = 1'b0;
        repeat (5) @(negedge clk);
        vref = gain * 78.9;
        run_search(1, found);
        check_result(found, "second search after trim_done");

        // TRIM_START DURING A SEARCH
        vref = gain * 69.7;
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
        vref = gain * 58.4;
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
        vref = gain * 82.6;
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
        vref = gain * 73.4;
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

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 60000);
        check(1'b0, "watchdog: bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
