* nunitsteer power: 64 seeded random codes at 20 MS/s through the control logic
.include spice/nunitsteer.spice
.include benches/fixtures.sp
.include benches/clocked_top.sp
* The logic runs in d_cosim and draws no current, so its typical power comes from the flow
* (make flow). The logic in kit cells, benches/power_cells.sp, doubles the run time.
.include build/flow/logic_power.sp

astim [rst_n trim_start power_down c7 c6 c5 c4 c3 c2 c1 c0] codes
xmacroclk clks macro_clk vdd vss drive
xclk clks clk vdd vss drive

* CLOCK: held low until 1970 ns, so the reference settles from the operating point to the reset
* trim code at little cost
vclk clks 0 pulse(0 {vdd} 1970n 100p 100p 24.9n 50n)
* the logic image with the waits of the product; the delay stands for the clock-to-output time of
* the register's kit flip-flops
.model nunitsteer_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nunitsteer_ctrl.vvp"] delay=300p
.model codes d_source(input_file="$ROOT/build/power.stim")

.control
save v(vdd) i(vdd)
* XSPICE sets trtol to 1 in any deck with A devices; xtrtol gives back the analog default of 7,
* which left the startup, poweron and function figures as they were and halved the run time
* (doc/design_notes/sequence-bench-cpu.md).
set xtrtol=7
tran 5n 5.3u
meas tran supply_current avg i(vdd) from=2.1u to=5.3u
meas tran supply_level find v(vdd) at=1u
let analog_power = -1000 * supply_current * supply_level
let power = analog_power + logic_power_mw
echo "power_mw = $&power"
echo "analog_power_mw = $&analog_power"
echo "logic_power_mw = $&logic_power_mw"
.endc
.end
