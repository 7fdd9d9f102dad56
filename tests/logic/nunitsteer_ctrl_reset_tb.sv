`timescale 1ns / 1ps

module nunitsteer_ctrl_reset_tb;

    localparam real PERIOD = 50.0;
    localparam real DECISION_DELAY = 3.0;

    logic       clk = 1'b0;
    logic       rst_n;  // starts unknown so that the first fall is an event
    logic [7:0] code = 8'h5a;
    logic       trim_start = 1'b0;
    logic       power_down = 1'b0;
    logic       cmp_out = 1'b0;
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

    int unknown_outputs = 0;
    bit comparator_on = 1'b0;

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

    // Alternating decisions are enough here because the main bench checks the search result.
    always @(posedge cmp_clk) if (comparator_on) cmp_out <= #DECISION_DELAY (cmp_out !== 1'b1);

    task automatic sample(input string point);
        logic [21:0] outputs = {d, trim, search, trial, pd, hold, latch_enable, cmp_clk, trim_done, trim_saturated, ready};
        int count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
        if (count > 0)
            $display("FAIL at %0.1f ns, %s: %0d unknown bits, d = %b, trim = %b, search = %b, trial = %b, pd = %b, hold = %b, latch_enable = %b, cmp_clk = %b, trim_done = %b, trim_saturated = %b, ready = %b",
                     $realtime, point, count, d, trim, search, trial, pd, hold, latch_enable, cmp_clk, trim_done,
                     trim_saturated, ready);
        unknown_outputs += count;
    endtask

    // EVERY CYCLE
    // Besides the named points, the outputs are sampled after each rising edge once reset has
    // been asserted.
    bit reset_applied = 1'b0;

    always @(negedge rst_n) reset_applied = 1'b1;

    always @(posedge clk) if (reset_applied) #2 sample("2 ns after a rising edge");

    initial begin
        // KNOWN INPUTS
        #1 rst_n = 1'b0;
        #1 sample("known inputs, in reset before any clock edge");
        repeat (3) @(negedge clk);
        sample("known inputs, in reset after three edges");
        rst_n = 1'b1;
        #1 sample("known inputs, at release");
        @(negedge clk) sample("known inputs, one cycle after release");
        @(negedge clk) sample("known inputs, two cycles after release");
        repeat (3) @(negedge clk);
        sample("known inputs, five cycles after release");
        repeat (15) @(negedge clk);
        sample("known inputs, twenty cycles after release");

        // UNKNOWN INPUTS
        code = 8'hxx;
        trim_start = 1'bx;
        power_down = 1'bx;
        cmp_out = 1'bx;
        #(PERIOD / 4) rst_n = 1'b0;
        #1 sample("unknown inputs, in reset before any clock edge");
        repeat (3) @(negedge clk);
        sample("unknown inputs, in reset after three edges");

        // Release with every input unknown. The code and power_down are driven before the next
        // edge because d and the synchroniser follow them, trim_start stays unknown for two edges
        // and cmp_out until the first strobe.
        rst_n = 1'b1;
        #1 sample("unknown inputs, at release");
        #(PERIOD / 8) code = 8'h3c;
        power_down = 1'b0;
        @(negedge clk) sample("unknown inputs, one cycle after release");
        @(negedge clk) sample("unknown inputs, two cycles after release");
        trim_start = 1'b0;
        repeat (3) @(negedge clk);
        sample("unknown inputs, five cycles after release");
        repeat (15) @(negedge clk);
        sample("unknown inputs, twenty cycles after release");

        // SEARCH FROM THE UNKNOWN COMPARATOR STATE
        // trim_start rises in the waits, so the search starts with ready.
        comparator_on = 1'b1;
        trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        wait (ready === 1'b1);
        sample("ready");
        @(negedge clk) sample("search start");
        repeat (16) @(negedge clk);
        sample("first strobe");
        repeat (2) @(negedge clk);
        sample("first decision");
        repeat (56) @(negedge clk);
        sample("end of search");
        repeat (5) @(negedge clk);
        sample("five cycles after the search");

        // POWER-DOWN IN A SEARCH, AND THE WAKE
        trim_start = 1'b1;
        @(negedge clk) trim_start = 1'b0;
        repeat (20) @(negedge clk);
        power_down = 1'b1;
        repeat (3) @(negedge clk);
        sample("power-down, search aborted");
        repeat (10) @(negedge clk);
        power_down = 1'b0;
        wait (ready === 1'b1);
        sample("ready after the wake");
        repeat (100) @(negedge clk);
        sample("after the search that follows the wake");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A bench that hangs has no figure.
    initial begin
        #(PERIOD * 5000);
        $fatal(1, "watchdog: the reset test did not finish");
    end

endmodule
