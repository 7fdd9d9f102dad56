// Input register, power sequencer and full-scale trim search of the nunitsteer DAC.
`timescale 1ns / 1ps

module nunitsteer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       trim_start,
    input  logic       power_down,       // asynchronous
    input  logic       cmp_out,          // 1 when IOUTP is above VREF
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       search,
    output logic       trial,            // search && !(confirm && trim[0]), from a flop so it has no runts
    output logic       pd,
    output logic       hold,
    output logic       latch_enable,
    output logic       cmp_clk,
    output logic       trim_done,
    output logic       trim_saturated,
    output logic       ready
);

    // BIAS AND READY WAITS, in clock cycles from reset release or from the edge on which pd falls
    // Both waits count 20 MHz cycles and are set from the startup and powerdown runs: VBC and IBO
    // up within 2 us of bias enable, and the outputs settled within 2.8 us of HOLD falling.
    parameter int BIAS_WAIT_CYCLES = 48;    // HOLD keeps the segments off while VBC, a slow gate line, comes up
    parameter int READY_WAIT_CYCLES = 64;   // VBP and the regulation loop settle with the segments on before a decision
    localparam int WAIT_CYCLES = BIAS_WAIT_CYCLES + READY_WAIT_CYCLES;
    localparam int WAIT_WIDTH = $clog2(WAIT_CYCLES + 1);
    localparam logic [WAIT_WIDTH-1:0] HOLD_LAST = WAIT_WIDTH'(BIAS_WAIT_CYCLES - 1);
    localparam logic [WAIT_WIDTH-1:0] READY_LAST = WAIT_WIDTH'(WAIT_CYCLES - 1);

    // SEARCH TIMING
    localparam logic [4:0] RESET_CODE = 5'd13;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;
    localparam logic [4:0] STROBE = 5'd15;     // comparator clock rises after 16 cycles of settling
    localparam logic [4:0] DECIDE = 5'd17;     // two cycles after the strobe
    // Later trials start their count at LATER, so they settle 12 cycles. The first trial keeps
    // all 16 because it carries the largest code change and the 16-step cell's gate charge.
    localparam logic [4:0] LATER = 5'd4;

    logic                  power_down_meta;  // first synchroniser stage, read by pd alone
    logic [WAIT_WIDTH-1:0] wait_count;
    logic                  trim_start_last;
    logic                  request;
    logic                  start_edge;
    logic                  ready_next;
    logic                  start;
    logic                  abort;
    logic [4:0]            cycle;
    logic [2:0]            trial_bit;
    logic                  confirm;          // extra strobe at code 0 or 31
    logic                  at_end;           // bit 0 decided into code 0 or 31
    logic [4:0]            trim_kept;        // restored when a search is aborted
    logic                  done_kept;
    logic                  saturated_kept;

    // POWER-DOWN SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            power_down_meta <= 1'b0;
            pd <= 1'b0;
        end else begin
            power_down_meta <= power_down;
            pd <= power_down_meta;
        end
    end

    // INPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d <= 8'd0;
        else if (!pd) d <= search ? 8'hff : code;
    end

    // BIAS AND READY WAITS
    // The registers below act on pd from the edge after it changes, so hold, ready and an
    // abort follow pd by one clock cycle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            hold <= 1'b1;
            ready <= 1'b0;
        end else if (pd) begin
            wait_count <= '0;
            hold <= 1'b1;
            ready <= 1'b0;
        end else if (!ready) begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == HOLD_LAST) hold <= 1'b0;
            if (wait_count == READY_LAST) ready <= 1'b1;
        end
    end

    // SEARCH REQUEST
    // One flag, so any number of trim_start edges before a search starts asks for one search.
    assign start_edge = trim_start && !trim_start_last;
    assign ready_next = ready || wait_count == READY_LAST;
    assign start = !pd && !search && (request || start_edge) && ready_next;
    assign abort = pd && search;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_start_last <= 1'b0;
            request <= 1'b0;
        end else begin
            trim_start_last <= trim_start;
            if (abort) request <= 1'b1;
            else if (start) request <= request && start_edge;
            else if (start_edge) request <= 1'b1;
        end
    end

    // TRIM SEARCH
    assign at_end = cmp_out ? trim[4:1] == 4'b0000 : trim[4:1] == 4'b1111;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= RESET_CODE;
            search <= 1'b0;
            trial <= 1'b0;
            cmp_clk <= 1'b0;
            trim_done <= 1'b0;
            trim_saturated <= 1'b0;
            cycle <= 5'd0;
            trial_bit <= 3'd4;
            confirm <= 1'b0;
            trim_kept <= RESET_CODE;
            done_kept <= 1'b0;
            saturated_kept <= 1'b0;
        end else begin
            cmp_clk <= 1'b0;

            if (abort) begin
                search <= 1'b0;
                trial <= 1'b0;
                trim <= trim_kept;
                trim_done <= done_kept;
                trim_saturated <= saturated_kept;
            end else if (start) begin
                search <= 1'b1;
                trial <= 1'b1;
                trim <= FIRST_TRIAL;
                trim_done <= 1'b0;
                trim_saturated <= 1'b0;
                trim_kept <= trim;
                done_kept <= trim_done;
                saturated_kept <= trim_saturated;
                trial_bit <= 3'd4;
                cycle <= 5'd0;
                confirm <= 1'b0;
            end else if (search) begin
                cycle <= cycle + 5'd1;
                if (cycle == STROBE) cmp_clk <= 1'b1;
                if (cycle == DECIDE) begin
                    cycle <= LATER;
                    if (confirm) begin
                        // at code 31 the output still below VREF, or at code 0 still above it
                        trim_saturated <= trim[0] ? !cmp_out : cmp_out;
                        search <= 1'b0;
                        trial <= 1'b0;
                        trim_done <= 1'b1;
                    end else if (trial_bit == 3'd0) begin
                        if (cmp_out) trim[0] <= 1'b0;
                        if (at_end) begin
                            // The confirming strobe at code 31 runs with the half step on, so it
                            // sees the level the user gets. Code 0 keeps it off and reads code -0.5.
                            confirm <= 1'b1;
                            trial <= cmp_out;
                            // The half-step cell that turns on at code 31 takes its gate charge from
                            // the sink gate line, so that strobe settles 16 cycles like the first trial.
                            if (!cmp_out) cycle <= 5'd0;
                        end else begin
                            search <= 1'b0;
                            trial <= 1'b0;
                            trim_done <= 1'b1;
                        end
                    end else begin
                        // keep the decided bits, take this one back if the output was high,
                        // and try the next one down
                        trim[trial_bit] <= ~cmp_out;
                        trim[trial_bit - 3'd1] <= 1'b1;
                        trial_bit <= trial_bit - 3'd1;
                    end
                end
            end
        end
    end

    assign latch_enable = ~search & ~pd;

endmodule
