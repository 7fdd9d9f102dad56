* nunitsteer powerdown: the DAC starts in power-down with VBC drifted, CLK running and IREF on its
* own source, then power_down falls and the logic wakes it. measure/powerdown_bench.py includes
* this after the corner's header, the blocks' netlists, the top and the fixtures.
.include benches/sequenced_top.sp

vdd vdd 0 {vdd}
virefsupply irefsupply 0 {vdd}
iref irefsupply iref 10u
vclk clks 0 pulse(0 {vdd} 20n 100p 100p 24.9n 50n)

* rst_n is low until 60 ns with power_down high, which falls at 0.6 us (measure/stimulus.py)
astim [rst_n trim_start power_down c7 c6 c5 c4 c3 c2 c1 c0] codes
.model codes d_source(input_file="powerdown.stim")

* POWER-DOWN STEADY STATE: PD and HOLD are forced high until the logic drives them, so the
* operating point that starts the run is the power-down state, with VBC where its diode leaves it
* with no current.
vforce force 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
xpd bpd force vss vss vdd vdd pd sky130_fd_sc_hd__or2_1
xhold bhold force vss vss vdd vdd hold sky130_fd_sc_hd__or2_1
