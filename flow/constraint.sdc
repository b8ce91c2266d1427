# ----------------------------------------------------------------------------
# constraint.sdc    timing of eistor_ctrl at the macro's pins
# ----------------------------------------------------------------------------

# Each clock phase is held at its own minimum (25 ns high, 40 ns low), so the
# 65 ns period is tighter than the 100 ns minimum and every half-cycle path
# sees the shortest phase it can meet.
set clk_period 65.0
set high_ns    25.0
set low_ns     [expr {$clk_period - $high_ns}]

# ----------------------------------------------------------------------------
# clock
# ----------------------------------------------------------------------------

create_clock -name SRAM_clock -period $clk_period -waveform [list 0 $high_ns] [get_ports SRAM_clock]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# asynchronous clears
# ----------------------------------------------------------------------------

# An input change is referenced to the edge before it, so that each register
# is checked against the next edge that really samples it. A change 10 ns
# ahead of the rising edge is therefore given from the falling edge.
set clears [get_ports {address_reset test}]

set_input_delay -clock SRAM_clock -clock_fall -max [expr {$low_ns - 10.0}] $clears
set_input_delay -clock SRAM_clock -clock_fall -min 5.0                     $clears -add_delay
set_input_delay -clock SRAM_clock             -max [expr {$high_ns - 5.0}] $clears -add_delay

# ----------------------------------------------------------------------------
# write enable and data
# ----------------------------------------------------------------------------

# The host sets we up 10 ns and d 5 ns ahead of the rising edge, and holds
# both 5 ns after it. During reads the macro itself drives d within 20 ns of
# the rising edge, and the self-test samples it on the falling edge.
set host_inputs [get_ports {we d[*]}]

set_input_delay -clock SRAM_clock -clock_fall -max [expr {$low_ns - 10.0}] [get_ports we]
set_input_delay -clock SRAM_clock -clock_fall -max [expr {$low_ns - 5.0}]  [get_ports {d[*]}]
set_input_delay -clock SRAM_clock             -min 5.0                     $host_inputs -add_delay
set_input_delay -clock SRAM_clock             -max 20.0                    [get_ports {d[*]}] -add_delay

# ----------------------------------------------------------------------------
# outputs to the core
# ----------------------------------------------------------------------------

# Outputs must settle 10 ns after the falling edge. Referenced to the next
# rising edge, the required time is the same for paths from either edge.
set_output_delay -clock SRAM_clock -max [expr {$low_ns - 10.0}] [all_outputs]

# test gates the self-test outputs directly. A change 10 ns ahead of the
# rising edge only has to settle 10 ns after the falling edge that follows,
# one cycle later than the edge the timer would pick.
set_multicycle_path -setup 2 -fall_from [get_clocks SRAM_clock] -through [get_ports test] -to [all_outputs]
