# Sievephase controller constraints (ps, fF)

set ref_period 3333
set fb_period 3333
set div8_period 1666.5

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
create_clock -name div8_clk -period $div8_period [get_ports div8_clk]
set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_clock_transition 20 [all_clocks]

# fb is div8 halved in the same divider chain, so the two stay related and the
# modulator's fb to div8 paths are timed. The extra uncertainty covers the
# divider's delay between the two edges, in either direction.
set_clock_uncertainty -from [get_clocks fb_clk] -to [get_clocks div8_clk] 100
set_clock_uncertainty -from [get_clocks div8_clk] -to [get_clocks fb_clk] 100

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports beside the analog macro
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [all_inputs]
set_load 2 [all_outputs]

# The TDC code settles after fb's rising edge and is taken on its falling edge.
set_input_delay -clock fb_clk -max 1000 [get_ports {tdc[*]}]
set_input_delay -clock fb_clk -min 100 [get_ports {tdc[*]}]

# register port and static inputs on ref
set ref_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n dcd_flag}]
set_input_delay -clock ref_clk -max 1000 $ref_inputs
set_input_delay -clock ref_clk -min 100 $ref_inputs

# codes to the DCO's bank drivers leave the div8 register
set_output_delay -clock div8_clk -max 500 [get_ports {coarse[*] fine[*]}]
set_output_delay -clock div8_clk -min 0 [get_ports {coarse[*] fine[*]}]

set ref_outputs [get_ports {div_rst dco_en lock lol cal_fail test_pass reg_rdata[*]}]
set_output_delay -clock ref_clk -max 1000 $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# Crossings between ref and fb or div8

# First stage of every two-flop synchroniser (sync_bit), dcd_flag's included.
# Each is fed straight from a register or from the port.
set_false_path -to [get_cells {*sync_*.meta$*}]

# rst_n clears every reset synchroniser at once, and each releases its domain
# on its own clock. The sequencer's detector clear does the same on fb.
set_false_path -from [get_ports rst_n]
set_false_path -from [get_cells {sequencer.detect_clear$*}] -to [get_cells {detector.reset_fb.stages*}]

# Words held by a handshake. The command word is held from before the request
# toggles, the reply from before the acknowledge does, and each edge count
# from before its open flag falls. The synchronised flag takes at least two
# destination cycles, so each word is bounded by one destination period and
# has no hold check.
set command_word [get_cells {crossing.command*}]
set reply_word [get_cells {crossing.reply*}]
set edge_counts [get_cells {*counter.rises* *counter.falls*}]
set_max_delay $fb_period -ignore_clock_latency -from $command_word -to [get_clocks fb_clk]
set_false_path -hold -from $command_word -to [get_clocks fb_clk]
set_max_delay $ref_period -ignore_clock_latency -from $reply_word -to [get_clocks ref_clk]
set_false_path -hold -from $reply_word -to [get_clocks ref_clk]
set_max_delay $ref_period -ignore_clock_latency -from $edge_counts -to [get_clocks ref_clk]
set_false_path -hold -from $edge_counts -to [get_clocks ref_clk]
