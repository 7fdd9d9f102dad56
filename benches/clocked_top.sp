* nunitsteer driven by its control logic at a steady supply, PD and HOLD held low at the DAC
* The start-up sequence is the subject of the startup and powerdown benches. Here the DAC
* starts from its operating point with the bias running, so the logic's pd and hold are left open.
* The deck that includes this supplies rst_n, trim_start, power_down and c7..c0 as digital nodes,
* the logic's clock clk, and macro_clk, the DAC's CLK pin.

vdd vdd 0 {vdd}
vdac vdd vdd_dac 0
vss vss 0 0
iref vdd iref 10u
xvref vref vss reference_source

* CLOCK: the deck supplies clk, the logic's 20 MHz clock with rising edges at 20 ns + k 50 ns

xpd vss pd vdd vss drive
xhold vss hold vdd vss drive
.include benches/control_logic.sp
