* nunitsteer trim: the SAR search of the control logic against the transistor DAC
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/clocked_top.sp
.include build/trim_steps.sp

astim [rst_n trim_start power_down c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/trim.stim")

* CLOCK: held low until 1970 ns, so the reference settles from the operating point to the reset
* trim code at little cost. CLK at the DAC stays low, so the latches are transparent, as the gated
* latch clock keeps them through the search anyway. The logic's clock is a sine with a breakpoint
* on each rising edge, in place of a pulse and a kit buffer, because it reaches only the logic's
* bridge and a pulse's four breakpoints a cycle set most of the run's time points.
.include build/trim_clock.sp
xmacroclk vss macro_clk vdd vss drive

* LOGIC WITH SHORT WAITS: PD and HOLD are low at the DAC here and its reference settles before the
* trim_start edge, so the logic image has both waits at 2 cycles. The waits themselves are judged by
* the startup, poweron and powerdown benches and by the logic bench. The delay stands for the
* clock-to-output time of the register's kit flip-flops.
.model nunitsteer_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nunitsteer_ctrl_short_waits.vvp"] delay=300p

* The search starts at about 2.2 us and takes 74 cycles, 88 when it ends at code 0 and 92 at
* code 31. The read waits 0.8 us for the half step that turns on at the end, or 1.5 us at code 31,
* where it turns on before the confirming strobe.
.save v(vdd) v(bcmpclk) v(ioutp) v(trim_done) v(trim_saturated) v(ready) v(bsearch) v(btrial) v(bt4) v(bt3) v(bt2) v(bt1) v(bt0)

* The step settings are those of the poweron bench: xtrtol gives back the analog default of 7, and
* the breakpoints of trim_steps.sp hold the time step through each comparator decision, which the
* decision bench shows deciding 2 mV right (doc/design_notes/search-decision-step-control.md).
.control
set xtrtol=7
tran 10n 7.37u
write trim.raw v(vdd) v(bcmpclk) v(ioutp) v(trim_done) v(trim_saturated) v(ready) v(bsearch) v(btrial) v(bt4) v(bt3) v(bt2) v(bt1) v(bt0)
* the untrimmed level is read at a fixed time just before the search starts on the 2170 ns edge,
* so no figure rests on a measure that can fail
meas tran full_scale_untrimmed_v find v(ioutp) at = 2.155u
meas tran full_scale_trimmed_v find v(ioutp) at = 7.37u
meas tran trim_done_v find v(trim_done) at = 7.37u
meas tran saturated_v find v(trim_saturated) at = 7.37u
let code = 16*(v(bt4) gt 0.9) + 8*(v(bt3) gt 0.9) + 4*(v(bt2) gt 0.9) + 2*(v(bt1) gt 0.9) + (v(bt0) gt 0.9)
meas tran trim_code find code at = 7.37u
let search_finished = trim_done_v gt 0.9
let trim_saturated = saturated_v gt 0.9
let untrimmed = 100 * (full_scale_untrimmed_v / 0.5 - 1)
let trimmed = 100 * abs(full_scale_trimmed_v / 0.5 - 1)
echo "search_finished = $&search_finished"
echo "trim_saturated = $&trim_saturated"
echo "fs_error_untrimmed_pct = $&untrimmed"
echo "fs_error_pct = $&trimmed"
.endc
.end
