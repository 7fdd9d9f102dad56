* strongarm_comparator testbench

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vss vss 0 0

* CLOCK
* Five decisions at 200 ns, then 48 at 100 ns on a slow input ramp for the offset.
vclk clk_src 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 300n 0 300.1n {vdd} 350n {vdd} 
+ 350.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0 900n 0 
+ 900.1n {vdd} 950n {vdd} 950.1n 0 1050n 0 1050.1n {vdd} 1080n {vdd} 1080.1n 0 1150n 0 1150.1n {vdd} 
+ 1180n {vdd} 1180.1n 0 1250n 0 1250.1n {vdd} 1280n {vdd} 1280.1n 0 1350n 0 1350.1n {vdd} 
+ 1380n {vdd} 1380.1n 0 1450n 0 1450.1n {vdd} 1480n {vdd} 1480.1n 0 1550n 0 1550.1n {vdd} 
+ 1580n {vdd} 1580.1n 0 1650n 0 1650.1n {vdd} 1680n {vdd} 1680.1n 0 1750n 0 1750.1n {vdd} 
+ 1780n {vdd} 1780.1n 0 1850n 0 1850.1n {vdd} 1880n {vdd} 1880.1n 0 1950n 0 1950.1n {vdd} 
+ 1980n {vdd} 1980.1n 0 2050n 0 2050.1n {vdd} 2080n {vdd} 2080.1n 0 2150n 0 2150.1n {vdd} 
+ 2180n {vdd} 2180.1n 0 2250n 0 2250.1n {vdd} 2280n {vdd} 2280.1n 0 2350n 0 2350.1n {vdd} 
+ 2380n {vdd} 2380.1n 0 2450n 0 2450.1n {vdd} 2480n {vdd} 2480.1n 0 2550n 0 2550.1n {vdd} 
+ 2580n {vdd} 2580.1n 0 2650n 0 2650.1n {vdd} 2680n {vdd} 2680.1n 0 2750n 0 2750.1n {vdd} 
+ 2780n {vdd} 2780.1n 0 2850n 0 2850.1n {vdd} 2880n {vdd} 2880.1n 0 2950n 0 2950.1n {vdd} 
+ 2980n {vdd} 2980.1n 0 3050n 0 3050.1n {vdd} 3080n {vdd} 3080.1n 0 3150n 0 3150.1n {vdd} 
+ 3180n {vdd} 3180.1n 0 3250n 0 3250.1n {vdd} 3280n {vdd} 3280.1n 0 3350n 0 3350.1n {vdd} 
+ 3380n {vdd} 3380.1n 0 3450n 0 3450.1n {vdd} 3480n {vdd} 3480.1n 0 3550n 0 3550.1n {vdd} 
+ 3580n {vdd} 3580.1n 0 3650n 0 3650.1n {vdd} 3680n {vdd} 3680.1n 0 3750n 0 3750.1n {vdd} 
+ 3780n {vdd} 3780.1n 0 3850n 0 3850.1n {vdd} 3880n {vdd} 3880.1n 0 3950n 0 3950.1n {vdd} 
+ 3980n {vdd} 3980.1n 0 4050n 0 4050.1n {vdd} 4080n {vdd} 4080.1n 0 4150n 0 4150.1n {vdd} 
+ 4180n {vdd} 4180.1n 0 4250n 0 4250.1n {vdd} 4280n {vdd} 4280.1n 0 4350n 0 4350.1n {vdd} 
+ 4380n {vdd} 4380.1n 0 4450n 0 4450.1n {vdd} 4480n {vdd} 4480.1n 0 4550n 0 4550.1n {vdd} 
+ 4580n {vdd} 4580.1n 0 4650n 0 4650.1n {vdd} 4680n {vdd} 4680.1n 0 4750n 0 4750.1n {vdd} 
+ 4780n {vdd} 4780.1n 0 4850n 0 4850.1n {vdd} 4880n {vdd} 4880.1n 0 4950n 0 4950.1n {vdd} 
+ 4980n {vdd} 4980.1n 0 5050n 0 5050.1n {vdd} 5080n {vdd} 5080.1n 0 5150n 0 5150.1n {vdd} 
+ 5180n {vdd} 5180.1n 0 5250n 0 5250.1n {vdd} 5280n {vdd} 5280.1n 0 5350n 0 5350.1n {vdd} 
+ 5380n {vdd} 5380.1n 0 5450n 0 5450.1n {vdd} 5480n {vdd} 5480.1n 0 5550n 0 5550.1n {vdd} 
+ 5580n {vdd} 5580.1n 0 5650n 0 5650.1n {vdd} 5680n {vdd} 5680.1n 0 5750n 0 5750.1n {vdd} 
+ 5780n {vdd} 5780.1n 0)
xclkbuf clk_src vss vss vlogic vlogic clk sky130_fd_sc_hd__buf_2

* INPUTS
vinp inp_src 0 pwl(0 0.49 1n 0.4900 200n 0.4900 201n 0.5100 400n 0.5100 401n 0.4900 
+ 600n 0.4900 601n 0.5010 800n 0.5010 801n 0.4990 1000n 0.4990 1001n 0.4940 5801n 0.5060)
xrinp inp_src inp vss sky130_fd_pr__res_high_po_0p69 l=1
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33
vinn inn_src 0 pwl(0 0.51 1n 0.5100 200n 0.5100 201n 0.4900 400n 0.4900 401n 0.5100 
+ 600n 0.5100 601n 0.4990 800n 0.4990 801n 0.5010 1000n 0.5010 1001n 0.5060 5801n 0.4940)
xrinn inn_src inn vss sky130_fd_pr__res_high_po_0p69 l=1

xdut vdd vss clk inp inn out strongarm_comparator

* LOAD
cwire out vss 10f   ; wire estimate to the control logic
xload out vss vss vlogic vlogic load_x sky130_fd_sc_hd__buf_2

.control
save v(clk) v(out) v(inp) v(inn) i(vdd) v(vdd)
tran 0.05n 5800n
let half = 0.5*v(vdd)[0]

* HELD DECISIONS
meas tran out_a find v(out) at=390n
meas tran out_b find v(out) at=590n
meas tran out_c find v(out) at=790n
meas tran out_d find v(out) at=990n
let out_p20mv = out_a gt half
let out_m20mv = out_b gt half
let out_p2mv = out_c gt half
let out_m2mv = out_d gt half
echo "out_p20mv = $&out_p20mv"
echo "out_m20mv = $&out_m20mv"
echo "out_p2mv = $&out_p2mv"
echo "out_m2mv = $&out_m2mv"
let wrong_decisions = (1 - out_p20mv) + out_m20mv + (1 - out_p2mv) + out_m2mv
echo "wrong_decisions = $&wrong_decisions"

* DELAY
meas tran delay_rise trig v(clk) val=$&half rise=2 targ v(out) val=$&half rise=1 td=250n
meas tran delay_fall trig v(clk) val=$&half rise=3 targ v(out) val=$&half fall=1 td=450n
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* SUPPLY
meas tran charge integ i(vdd) from=200n to=400n
meas tran supply_avg avg i(vdd) from=200n to=1000n
meas tran supply_reset avg i(vdd) from=50n to=99n
let energy_pj = -charge*v(vdd)[0]*1e12
let supply_avg_ua = -supply_avg*1e6
let reset_current_na = -supply_reset*1e9
echo "energy_pj = $&energy_pj"
echo "supply_avg_ua = $&supply_avg_ua"
echo "reset_current_na = $&reset_current_na"

* OFFSET
* The ramp rises 0.5 mV a clock, so the trip is placed half a step below the first high decision.
meas tran t_trip when v(out)=$&half rise=1 td=1070n
let offset_mv = -12 + 24*(t_trip - 1001e-9)/4800e-9 - 0.25
echo "offset_mv = $&offset_mv"
.endc
.end
