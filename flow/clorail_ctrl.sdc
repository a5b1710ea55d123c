source /opt/signoff/sdc.tcl

# reference, 50 MHz
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# clk_pll/4 with the ring at 1773 MHz, which band search can reach at 1.2 times the fast corner's
# highest band (1477 MHz). both Liberty corners are timed at it, since one SDC serves them.
create_clock -name clk_pre -period 2.25 [get_ports clk_pre]

# clk_pll/N at N = 6 and the same 1773 MHz ring
create_clock -name fb -period 3.38 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {rstb wr_en addr[*] wdata[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk_ref clk_pre fb}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# ports against the reference
# the register bus and rstb are launched by the tile's own clk_ref registers, and the outputs are
# sampled by the tile on clk_ref or go to static controls of the loop. 4 ns each way leaves the
# tile 12 ns of the 20 ns period for its wiring.
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 4.0 $data_inputs
set_input_delay {*}$outside -min 0.1 $data_inputs
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# mux_rstb is the output of the reference domain's reset synchroniser, so its release is timed as
# every other output. it falls with rstb through the flops' clear, which is not timed.

# n is launched on the falling edge of clk_ref, so the same budget makes it settle 4 ns before the
# next rising edge, near which the divider loads it in lock. the reference count that fb samples is
# launched on the falling edge too, and crosses to fb under the bound below.

# crossings
# every domain pair meets only in the two-flop synchronisers, with Gray-coded counts. each crossing
# keeps a bound of one period of the faster clock, so no two bits of a count arrive a cycle apart.
set_max_delay -ignore_clock_latency -from [get_clocks clk_pre] -to [get_clocks clk_ref] 2.25
set_false_path -hold -from [get_clocks clk_pre] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_pre] 2.25
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_pre]
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref] 3.38
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb] 3.38
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# the fb-domain loss flag drives hold straight to the pump, and must reach it within one fb period.
# the bound adds that period to the port's own 4 ns output budget, which OpenSTA subtracts from it.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_ports hold] [expr {3.38 + 4.0}]

# rstb is released again by a synchroniser in each domain, so only the spread of its release
# between the domains matters. it reaches them within 4 ns of the tile's own release.
set_max_delay -ignore_clock_latency -from [get_ports rstb] -to [get_clocks {clk_pre fb}] 8.0
