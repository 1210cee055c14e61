current_design trim_calibrator

# CLOCK
# cal_clk is CLK gated by CAL in timing_control, 50 MHz. The registers act on its falling edge.
set period 20.0
create_clock -name cal_clk -period $period [get_ports cal_clk]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]
set_clock_transition 0.15 [get_clocks cal_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Decisions count from the rising edge, where SAE fires. Trims must settle before the next
# rising edge. rst_n takes the same drive, and its paths are false (RESET below).
set inputs [get_ports {decision[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -max [expr 0.3 * $period] -clock cal_clk $inputs
set_input_delay -min 0.2 -clock cal_clk $inputs

set_load 0.01 [all_outputs]
set_output_delay -max [expr 0.2 * $period] -clock cal_clk [all_outputs]
set_output_delay -min 0.0 -clock cal_clk [all_outputs]

# RESET
# RST_N is asynchronous. It clears the reset synchroniser's two stages at once, and its release
# reaches the other registers from the second stage, on a falling edge of cal_clk, where those
# paths are timed. A release near an edge can leave only the first stage metastable, with a
# cycle to resolve, so no path from the pin is timed.
set_false_path -from [get_ports rst_n]
