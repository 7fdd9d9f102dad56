`timescale 1ns / 1ps

module model_codes_tb;

    localparam real PERIOD = 50.0;        // 20 MS/s
    localparam real STEP = 0.5;           // ns, only the waveform's resolution
    localparam real SETTLE_TAUS = 20.0;   // static mode

    logic       clk = 1'b0;
    logic [7:0] d = 8'd0;
    logic [4:0] trim;
    logic       search = 1'b0;
    logic       trial = 1'b0;
    logic       pd = 1'b0;
    logic       hold = 1'b0;
    real        v_p;
    real        v_n;

    nunitsteer_model #(.STEP(STEP)) model (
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

    // PLUSARGS
    string codes_file;
    string out_file;
    int    trim_code;
    int    search_flag = 0;
    int    trial_flag = 0;
    int    pd_flag = 0;
    int    hold_flag = 0;
    int    static_mode = 0;
    int    codes[$];

    task automatic read_codes(input string file);
        int    fd;
        int    line_number = 0;
        int    code;
        string line;
        string word;
        string extra;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "codes: cannot open %s", file);
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", word) < 1) continue;
            if ($sscanf(line, "%d %s", code, extra) != 1 || code < 0 || code > 255)
                $fatal(1, "codes: %s line %0d is not one code 0 to 255: %s", file, line_number, line);
            codes.push_back(code);
        end
        $fclose(fd);
        if (codes.size() == 0) $fatal(1, "codes: %s holds no code", file);
    endtask

    // SAMPLES
    int fd_out;
    real tau_max;
    real dwell;                            // ns a code is held in the static mode

    initial begin
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "no +out=FILE");
        if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 31)
            $fatal(1, "no +trim=N with N from 0 to 31");
        void'($value$plusargs("search=%d", search_flag));
        void'($value$plusargs("trial=%d", trial_flag));
        void'($value$plusargs("pd=%d", pd_flag));
        void'($value$plusargs("hold=%d", hold_flag));
        void'($value$plusargs("static=%d", static_mode));
        read_codes(codes_file);

        trim = trim_code[4:0];
        search = (search_flag != 0);
        trial = (trial_flag != 0);
        pd = (pd_flag != 0);
        hold = (hold_flag != 0);
        fd_out = $fopen(out_file, "w");
        if (fd_out == 0) $fatal(1, "cannot write %s", out_file);
        wait (model.loaded);

        if (static_mode != 0) begin
            // CLK stays low, so the latches pass every code at once. The output conductance
            // only shortens the time constant, so R_L x C_L bounds it.
            tau_max = model.c_load_p * model.r_load_p;
            if (model.c_load_n * model.r_load_n > tau_max) tau_max = model.c_load_n * model.r_load_n;
            dwell = SETTLE_TAUS * tau_max * 1.0e9;
            foreach (codes[i]) begin
                d = codes[i];
                #(dwell);
                model.update_outputs();
                $fdisplay(fd_out, "%0d %.9e %.9e", codes[i], v_p, v_n);
            end
        end else begin
            // d changes on the rising edge like the control logic's register, and the
            // latches pass it on the falling edge.
            #(PERIOD / 2.0);
            foreach (codes[i]) begin
                clk = 1'b1;
                d <= codes[i];
                #(PERIOD / 2.0) clk = 1'b0;
                #(PERIOD / 2.0);
                model.update_outputs();
                $fdisplay(fd_out, "%0d %.9e %.9e", codes[i], v_p, v_n);
            end
        end

        $fclose(fd_out);
        $finish;
    end

endmodule
