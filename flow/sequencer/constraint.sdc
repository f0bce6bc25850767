# Sequencer timing at its place beside the analog core

current_design sequencer

# CLK is 1.2 MHz (833.333 ns). We time it 10% faster, which also shortens the low
# phase that the comparator decision has to cross, so a host clock with some duty-cycle
# error is covered.
set clk_period 750.0
set half_period [expr {$clk_period / 2.0}]

create_clock -name clk -period $clk_period [get_ports clk]

# Jitter of the host's clock, and margin for the flow's own estimates
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set switch_lines [get_ports {run smp xfer sel_a dac_up dac_dn}]
set host_outputs [get_ports {ready done code[*]}]
set_load 0.02 $switch_lines
set_load 0.05 $host_outputs

# The comparators latch a few ns after the falling edge and hold until the next strobe.
# Their decision may take most of the low phase to resolve near a threshold, so the
# sequencer is left a tenth of the period from its arrival to the rising edge.
set comparators [get_ports {cmp_hi cmp_lo}]
set_input_delay -clock clk -clock_fall -max [expr {$half_period - 0.1 * $clk_period}] $comparators
set_input_delay -clock clk -clock_fall -min 0.0 $comparators

# The clock generator blanks its switches for about 9 ns after each rising edge at
# typical. The switch lines must settle inside the blank with room for its decode, so
# they get 6 ns from CLK at the pin.
set_output_delay -clock clk -max [expr {$clk_period - 6.0}] $switch_lines

# A line that moved before the blank is up would close a switch early, so none may
# change within 1 ns of the edge.
set_output_delay -clock clk -min -1.0 $switch_lines

# The host takes CODE, DONE and READY at the next rising edge, and 40% of the period
# is left for its wiring, clock tree and setup
set_output_delay -clock clk -max [expr {0.4 * $clk_period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# PD comes from the host with no relation to CLK. Its release is synchronised by the
# wake chain, and every other register loads only its reset value at the first four
# edges after it, so the release needs a bound on its spread and no hold check.
set_max_delay -ignore_clock_latency 20.0 -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
