current_design seq

set period 200.0
create_clock -name clk -period $period [get_ports clk]

# asynchronous inputs
# rst_n and line have no phase relation to clk. Each is given a fifth of the period as input
# delay, so that it is buffered and timed like any input. line reaches only the first
# synchroniser stage, and until a line edge has passed the synchroniser every register's next
# value equals its reset value, so a release of rst_n near a clock edge is harmless.
set inputs [get_ports {rst_n line}]
set_input_delay [expr {0.2 * $period}] -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# outputs
# Every output is checked against both edges, since the phases move on the rising edge, the
# token on the falling edge and ovalid on both. A fifth of the period (40 ns) is left to the
# phase driver (level shifters, RC delays of up to about 15 ns and the line drivers), so each
# output must settle within 60 ns of the edge that moves it.
set outputs [all_outputs]
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_output_delay [expr {0.2 * $period}] -clock clk -clock_fall -add_delay $outputs

# each output drives one kit buffer (clkbuf_16 at most, 7.5 fF) and its wire
set_load 0.02 $outputs
