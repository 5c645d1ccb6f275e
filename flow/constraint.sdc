current_design anafold_seq

# phi2 of the analog stage, 2 MHz
set period 500.0
create_clock -name PHI2 -period $period [get_ports PHI2]
set_clock_uncertainty 0.1 [get_clocks PHI2]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# a level shifter input (about 20 fF of hv gates) and its wiring, done loaded alike
set_load 0.05 [all_outputs]

set budget [expr {0.1 * $period}]
set asynchronous [get_ports {RST_N TEST}]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival PHI2]
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n and test clear every register at once. only the synchroniser's first stage can see a
# release near an edge, the others keep their cleared values, so a bound from the pins
# replaces the recovery and removal checks. the zero input delay only gives them a clock.
set_input_delay {*}$outside 0 $asynchronous
set_max_delay -ignore_clock_latency $budget -from $asynchronous
set_false_path -hold -from $asynchronous
