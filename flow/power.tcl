# Power of the routed logic from a simulation's activity

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(POWER_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc

# Clock at the mode's rate, and no derate for power
create_clock -name CLK -period $::env(POWER_PERIOD_NS) [get_ports CLK]
set_timing_derate -early 1.0
set_timing_derate -late 1.0

read_spef $::env(FLOW_RESULTS)/6_final.spef
read_vcd -scope power_bench/dut $::env(POWER_VCD)

report_power
report_power -instances [get_cells *] -digits 6 > $::env(POWER_INSTANCES)
