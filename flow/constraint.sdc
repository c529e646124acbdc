source /opt/signoff/sdc.tcl

# modulator clock, 12.288 MHz
set period 81.38
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# the bench drives the clock through 50 ohm with 200 ps edges
set_input_transition 0.2 [get_ports clk]

# ports
set inputs [get_ports {rst_n bit_in}]
set outputs [get_ports {data[*] valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 $outputs

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the budgets count from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

# the bit changes within the first 10 ns of phi1, which the clock generator
# starts about 2 ns after the rising edge; it never moves before that edge
set_input_delay {*}$outside -max 12.0 [get_ports bit_in]
set_input_delay {*}$outside -min 0.0 [get_ports bit_in]

# rst_n and the words meet logic on the same clock, which may spend a quarter
# period on its side of the port
set_input_delay {*}$outside -max [expr {0.25 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.25 * $period}] $outputs

# a reading register may clock up to 0.3 ns after the mean and holds 0.1 ns
set_output_delay {*}$outside -min -0.4 $outputs
