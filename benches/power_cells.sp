* nunitsteer power with the routed control logic in kit cells: 64 seeded random codes at 20 MS/s
.include spice/nunitsteer.spice
.include benches/fixtures.sp
* make flow and make stimuli write these two, and ngspice stops on a missing include
.include build/flow/nunitsteer_ctrl_cells.spice
.include build/power_pwl.sp

* SUPPLIES: DAC, logic, and the bench's own buffers apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK: rising edges at 20 ns + k 50 ns from 1970 ns on, as in benches/clocked_top.sp
vclk clks 0 pulse(0 {vdd} 1970n 100p 100p 24.9n 50n)
xclk clks clk vddb vss drive

* CODE SOURCES through kit buffers
xrst rst_ns rst_n vddb vss drive
xstart trim_starts trim_start vddb vss drive
xdown power_downs power_down vddb vss drive
xc7 c7s c7 vddb vss drive
xc6 c6s c6 vddb vss drive
xc5 c5s c5 vddb vss drive
xc4 c4s c4 vddb vss drive
xc3 c3s c3 vddb vss drive
xc2 c2s c2 vddb vss drive
xc1 c1s c1 vddb vss drive
xc0 c0s c0 vddb vss drive

* CONTROL LOGIC
xctrl vddl vss clk cmp_clk cmp_out logic_hold latch_enable logic_pd power_down ready rst_n search trial
+ trim_done trim_saturated trim_start c7 c6 c5 c4 c3 c2 c1 c0 d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0
+ nunitsteer_ctrl_cells

* PD and HOLD held low at the DAC, as in benches/clocked_top.sp
xpd vss pd vddb vss drive
xhold vss hold vddb vss drive

* route estimates from the logic to the DAC, as the flow's output load
cwd0 d0 vss 20f
cwd1 d1 vss 20f
cwd2 d2 vss 20f
cwd3 d3 vss 20f
cwd4 d4 vss 20f
cwd5 d5 vss 20f
cwd6 d6 vss 20f
cwd7 d7 vss 20f
cwt0 trim0 vss 20f
cwt1 trim1 vss 20f
cwt2 trim2 vss 20f
cwt3 trim3 vss 20f
cwt4 trim4 vss 20f
cwsearch search vss 20f
cwtrial trial vss 20f
cwcmpclk cmp_clk vss 20f
cwlatch latch_enable vss 20f
cwdone trim_done vss 20f

* DAC AND LOADS
xdut vdd vss clk d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 search trial pd hold cmp_clk cmp_out
+ iref vref ioutp ioutn nunitsteer
xloadp ioutp vss output_load
xloadn ioutn vss output_load

.control
save v(vdd) i(vdd) i(vddl) i(vddb)
tran 5n 5.3u
meas tran analog_current avg i(vdd) from=2.1u to=5.3u
meas tran logic_current avg i(vddl) from=2.1u to=5.3u
meas tran buffer_current avg i(vddb) from=2.1u to=5.3u
meas tran supply_level find v(vdd) at=1u
let analog_power = -1000 * analog_current * supply_level
let logic_power = -1000 * logic_current * supply_level
let buffer_power = -1000 * buffer_current * supply_level
let power = analog_power + logic_power + buffer_power
echo "power_mw = $&power"
echo "logic_power_mw = $&logic_power"
echo "analog_power_mw = $&analog_power"
echo "buffer_power_mw = $&buffer_power"
.endc
.end
