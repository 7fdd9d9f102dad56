* nunitsteer trim: the SAR search of the control logic against the transistor DAC
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/clocked_top.sp

astim [rst_n trim_start c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/trim.stim")

* The search starts on the 2170 ns edge and takes 74 cycles, so trim_done rises at 5.87 us.
* The read waits 0.8 us for the half step that turns on at the end.
.save v(ioutp) v(trim_done) v(bt4) v(bt3) v(bt2) v(bt1) v(bt0)

.control
tran 10n 6.67u
write trim.raw v(ioutp) v(trim_done) v(bt4) v(bt3) v(bt2) v(bt1) v(bt0)
meas tran full_scale_untrimmed_v find v(ioutp) at=2.155u
meas tran full_scale_trimmed_v find v(ioutp) at=6.67u
meas tran trim_done_v find v(trim_done) at=6.67u
let code = 16*(v(bt4) gt 0.9) + 8*(v(bt3) gt 0.9) + 4*(v(bt2) gt 0.9) + 2*(v(bt1) gt 0.9) + (v(bt0) gt 0.9)
meas tran trim_code find code at=6.67u
let search_finished = trim_done_v gt 0.9
let untrimmed = 100 * (full_scale_untrimmed_v / 0.5 - 1)
let trimmed = 100 * abs(full_scale_trimmed_v / 0.5 - 1)
echo "search_finished = $&search_finished"
echo "fs_error_untrimmed_pct = $&untrimmed"
echo "fs_error_pct = $&trimmed"
.endc
.end
