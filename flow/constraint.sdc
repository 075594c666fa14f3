# Constraints of the logic

current_design teapipe_logic

# 4 MHz, the fast mode
set period 250.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator latches and the chip's logic around the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Odd stages and the flash decide on the clock's fall, and their bits are taken on the
# next rise
set odd_bits [get_ports {bits[0] bits[1] bits[4] bits[5] bits[8] bits[9] bits[12] bits[13] bits[14]}]
set_input_delay -clock clk -clock_fall -max 6.0 $odd_bits
set_input_delay -clock clk -clock_fall -min 1.0 $odd_bits

# Even stages decide on the clock's rise, and the negative-edge registers take their bits
set even_bits [get_ports {bits[2] bits[3] bits[6] bits[7] bits[10] bits[11]}]
set_input_delay -clock clk -max 6.0 $even_bits
set_input_delay -clock clk -min 1.0 $even_bits

# chip logic budget, a fifth of the period
set io_delay [expr {0.2 * $period}]
set_output_delay -clock clk -max $io_delay [get_ports {d[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*] valid}]

# Time the reset's release (recovery and removal) as if it came from a register on clk,
# which is how the chip is expected to release it
set_input_delay -clock clk -max $io_delay [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# slow is asynchronous and changes only while rst_n is low. Keep its wire to the first
# synchroniser register bounded by an input delay, and drop the hold check there
# because the synchroniser, not timing, takes care of a sample caught mid-change.
set_input_delay -clock clk -max $io_delay [get_ports slow]
set_input_delay -clock clk -min 0.0 [get_ports slow]
set_false_path -hold -from [get_ports slow]
