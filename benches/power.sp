* nunitsteer power: 64 seeded random codes at 20 MS/s through the control logic
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/clocked_top.sp

astim [rst_n trim_start c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="$ROOT/build/power.stim")

.control
tran 5n 5.3u
meas tran supply_current avg i(vdd) from=2.1u to=5.3u
meas tran supply_level find v(vdd) at=1u
let power = -1000 * supply_current * supply_level
echo "power_mw = $&power"
.endc
.end
