# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Inputs come from the bench's buffers and the comparator's SR latch, and the
# load stands for an input buffer of the analog block and the wire to it.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT DELAYS
# The analog block beside the controller takes the same bench clock, so the
# budgets count from the mean clock arrival at the registers once the tree is
# built. COMP changes only after the strobe, which is launched on the falling
# edge, so it may arrive half a period plus 10 ns for the StrongARM and its SR
# latch after the rising edge. RSTN comes from the bench in step with the
# clock. The outputs switch the analog block's buffers, bank switches and
# replica switches, which are given 10 ns before the next edge, so the falling
# edge outputs (CHOP, STROBE) keep 15 ns for the controller. No minimum
# delay is credited on any port.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

set_input_delay {*}$outside -max 35 [get_ports COMP]
set_input_delay {*}$outside -min 0 [get_ports COMP]
set_input_delay {*}$outside -max 10 [get_ports RSTN]
set_input_delay {*}$outside -min 0 [get_ports RSTN]
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
