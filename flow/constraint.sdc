current_design wake_sequencer

# 50 MHz always-on clock
create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# sign-off derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set inputs [list [get_ports RST_N] [get_ports SLEEP_REQ] [get_ports REQ] [get_ports RETAIN]]
set outputs [list [get_ports SLEEP] [get_ports ISO] [get_ports RET] [get_ports READY] [get_ports CS]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# The requester and the macro sit on the same clock, and CS passes REQ through one gate, so the
# input and output budgets of that path share one period.
set_input_delay -clock clk -max 6.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 6.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs
