# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR RESOLVE TIME
# Falling clock edge to the spin at the farthest of the eight neighbours' spins inputs that it drives,
# on the extracted comparator with the array's wiring (comparator_resolve). The slow figure covers a
# decision with 10 uV of overdrive (2.95 ns at slow), so only decisions closer to the trip point than that
# arrive later. The fast figure is a 10 mV decision at fast (0.98 ns); a spin with more overdrive can
# change earlier, and the spins' hold checks have about 11 ns to spare, which covers it.
set resolve_slow 3.0
set resolve_fast 0.95

# PORTS
set spin_ports    [get_ports {spins[*]}]
set control_ports [get_ports {cfg_in cfg_shift noise_en_in rst_n}]
set output_ports  [get_ports {cfg_out code[*] dac_rst cmp_en settle noise_en}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $spin_ports $control_ports]
set_load 0.010 $output_ports

# PORT BUDGETS
# Budgets count from the mean clock arrival at the registers, since the neighbours' comparators and
# the array's registers are taken to be clocked at the same latency as this block. The comparators
# decide after the falling edge, so the spins leave only half a cycle, less the resolve time, to the
# registered code. Every other port comes from or goes to a register or driver of the array and is
# given 20 % of the period outside the block.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max [expr {$clk_period / 2 + $resolve_slow}] $spin_ports
set_input_delay {*}$outside -min [expr {$clk_period / 2 + $resolve_fast}] $spin_ports
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $control_ports
set_input_delay {*}$outside -min 0.0 $control_ports

set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $output_ports
set_output_delay {*}$outside -min 0.0 $output_ports
