set results $::env(FLOW_RESULTS)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# random codes, reset released, awake, no search, comparator low
set_power_activity -input_ports [get_ports {code[*]}] -activity 0.5 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {trim_start power_down cmp_out}] -activity 0 -duty 0

report_power -digits 6
