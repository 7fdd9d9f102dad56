* nunitsteer trim: the SAR search of the control logic against the transistor DAC
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/clocked_top.sp

astim [rst_n trim_start c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/trim.stim")

.control
tran 10n 12.5u
meas tran full_scale_untrimmed_v find v(ioutp) at=2.95u
meas tran full_scale_trimmed_v find v(ioutp) at=12.45u
meas tran trim_done_v find v(trim_done) at=12.45u
let code = 16*(v(bt4) gt 0.9) + 8*(v(bt3) gt 0.9) + 4*(v(bt2) gt 0.9) + 2*(v(bt1) gt 0.9) + (v(bt0) gt 0.9)
meas tran trim_code find code at=12.45u
let untrimmed = 100 * (full_scale_untrimmed_v / 0.5 - 1)
let trimmed = 100 * abs(full_scale_trimmed_v / 0.5 - 1)
echo "fs_error_untrimmed_pct = $&untrimmed"
echo "fs_error_pct = $&trimmed"
.endc
.end
