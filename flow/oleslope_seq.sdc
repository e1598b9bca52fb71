# oleslope sequencer constraints

# define the 4 MHz clock and the 5% derate
set period 250.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# time the comparator's decision
# The SR latch resolves after the falling edge, so cmp moves between half a period and half a period plus the
# comparator's 60 ns decision budget after each rising edge.
set decision_ns 60.0
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports cmp]
set_input_delay -clock clk -max [expr {$period / 2 + $decision_ns}] [get_ports cmp]

# time the microcontroller's controls
# All three are launched by the microcontroller's registers on the same rising edge, so one plain delay holds.
set_input_delay -clock clk 50.0 [get_ports {rst_n en chop}]

# time the switch phases and the result
# A fifth of the period is left to the switches' gate inverters and to the microcontroller's input logic.
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
