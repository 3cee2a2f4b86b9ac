set period 3.125

# clocks
create_clock -name clk -period $period [get_ports clk]

# the step clock is created on the kit buffer behind prescale[3], because
# the clock tree builder crashes on a clock defined at a register output
create_generated_clock -name step_clk -source [get_ports clk] -divide_by 16 [get_pins step_buffer/X]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {en cmp mode}]
set_load 0.01 [all_outputs]

# enable
# en clears the synchroniser at once and its release is resynchronised, so
# only a one-period bound is kept on it and no hold check
set_max_delay -ignore_clock_latency $period -from [get_ports en]
set_false_path -hold -from [get_ports en]

# mode
# mode must be steady from before en rises until the first clk edge after
# it, which takes it into the register that holds it, so it has no timed path
set_false_path -from [get_ports mode]

# comparator
# cmp settles about 1.9 ns after strobe, which leaves this block up to 1.8 ns
# after its clk edge (slow corner), and is sampled at the step edge two clk
# periods after that edge. It then holds until the next strobe, 14 clk
# periods after the step edge.
set_input_delay -clock clk -max [expr {1.8 + 1.9}] [get_ports cmp]
set_input_delay -clock clk -min [expr {14 * $period}] [get_ports cmp]
set_multicycle_path -setup -start 2 -from [get_ports cmp]
set_multicycle_path -hold -start 1 -from [get_ports cmp]

# reset release
# the step clock is held high through reset and first rises 16 clk periods
# after release, so a release never meets a step edge and needs no removal
# check there
set_false_path -hold -from [all_registers -clock clk] -to [get_clocks step_clk]

# step state
# done and measure are taken over into the clk domain only at count 9, one
# whole clk period after the step edge that moves them
set_multicycle_path -setup -end 2 -from [get_clocks step_clk] -to [get_cells {done_seen* measure_seen*}]
set_multicycle_path -hold -end 1 -from [get_clocks step_clk] -to [get_cells {done_seen* measure_seen*}]

# outputs
set_output_delay -clock clk -max 0.6 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# trim, half, done and sat change only at step edges and feed the bias
# mirror, the half-LSB leg and status, none of them clocked by clk, so they
# are given two clk periods. run and fifth come from the clk domain and
# stay single-cycle for the counter's clock gate and the drive's scrambler.
set_multicycle_path -setup -end 2 -from [get_clocks step_clk] -to [get_ports {trim[*] half done sat}]
set_multicycle_path -hold -end 1 -from [get_clocks step_clk] -to [get_ports {trim[*] half done sat}]
