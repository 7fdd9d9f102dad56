// Input register and full-scale trim sequencer of the nunitsteer DAC.
`timescale 1ns / 1ps

module nunitsteer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       trim_start,
    input  logic       cmp_out,          // 1 when IOUTP is above VREF
    output logic [7:0] d,
    output logic [4:0] trim,
    output logic       search,
    output logic       latch_enable,
    output logic       cmp_clk,
    output logic       trim_done
);

    localparam logic [4:0] UNTRIMMED = 5'd10;
    localparam logic [4:0] STROBE = 5'd15;     // comparator clock rises after 16 cycles of settling
    localparam logic [4:0] DECIDE = 5'd17;     // two cycles after the strobe
    // Later trials start their count at LATER, so they settle 12 cycles. The first trial keeps
    // all 16 because it carries the largest code change and the 16-step cell's gate charge.
    localparam logic [4:0] LATER = 5'd4;

    logic [4:0] cycle;
    logic [2:0] trial_bit;
    logic       start_seen;

    // INPUT REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) d <= 8'd0;
        else if (search) d <= 8'hff;
        else d <= code;
    end

    // TRIM SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= UNTRIMMED;
            search <= 1'b0;
            cmp_clk <= 1'b0;
            trim_done <= 1'b0;
            cycle <= 5'd0;
            trial_bit <= 3'd4;
            start_seen <= 1'b0;
        end else begin
            start_seen <= trim_start;
            cmp_clk <= 1'b0;

            if (!search) begin
                if (trim_start && !start_seen) begin
                    search <= 1'b1;
                    trim_done <= 1'b0;
                    trim <= 5'b10000;
                    trial_bit <= 3'd4;
                    cycle <= 5'd0;
                end
            end else begin
                cycle <= cycle + 5'd1;
                if (cycle == STROBE) cmp_clk <= 1'b1;
                if (cycle == DECIDE) begin
                    cycle <= LATER;
                    if (trial_bit == 3'd0) begin
                        if (cmp_out) trim[0] <= 1'b0;
                        search <= 1'b0;
                        trim_done <= 1'b1;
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

    assign latch_enable = ~search;

endmodule
