# Sievephase controller timing and power report

# Run through the stock flow's `make run`, which exports the corner lists and
# result folders. Writes one "name value" line a figure to SIEVEPHASE_REPORT.

set report [open $::env(SIEVEPHASE_REPORT) w]
proc figure {name value} {
  puts $::report [format "%s %.9g" $name $value]
  puts [format "figure %s %.9g" $name $value]
}

# load the three corners
define_corners slow fast typical
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
foreach lib $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typical $lib }

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst slack at the flow's two corners, from seconds to ns
foreach corner {slow fast} {
  figure "setup_slack_ns.$corner" [expr {[sta::worst_slack_scene [sta::find_scene $corner] max] * 1e9}]
  figure "hold_slack_ns.$corner" [expr {[sta::worst_slack_scene [sta::find_scene $corner] min] * 1e9}]
}

# Power at the typical corner in lock. The clocks switch at their SDC rates
# and the static inputs (rst_n, the register port and dcd_flag) hold still.
# Each TDC bit toggles once in eight fb cycles, as when two of the sixteen
# thermometer bits move each cycle around the locked code.
set clock_ports {ref_clk fb_clk div8_clk}
set static_ports {}
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {[lsearch -exact $clock_ports $name] < 0 && ![string match {tdc\[*} $name]} {
    lappend static_ports $port
  }
}
puts "static inputs at zero activity: [llength $static_ports]"
set_power_activity -input_ports $static_ports -activity 0
set_power_activity -input_ports [get_ports {tdc[*]}] -activity $::env(SIEVEPHASE_TDC_ACTIVITY) -clock fb_clk
figure tdc_activity $::env(SIEVEPHASE_TDC_ACTIVITY)
set power [sta::design_power [sta::find_scene typical]]
figure power_mw.typical [expr {[lindex $power 3] * 1e3}]
report_power -scene typical -format json -digits 6 > $::env(SIEVEPHASE_POWER)
report_power -scene typical

# Count the placed cells by kind. Fillers and decaps are spacers, taps are well taps.
set standard 0
set spacers 0
set taps 0
foreach inst [[ord::get_db_block] getInsts] {
  switch -- [[$inst getMaster] getType] {
    CORE_SPACER { incr spacers }
    CORE_WELLTAP { incr taps }
    default { incr standard }
  }
}
figure cells.standard $standard
figure cells.filler $spacers
figure cells.tap $taps

# Measure the derate that the final timing applies: the data delay of the worst
# path at each corner, over its delay with the derate removed.
proc data_delay {path} {
  set points [get_property $path points]
  return [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
}

proc worst_path {corner kind} {
  return [lindex [find_timing_paths -scenes $corner -path_delay $kind -sort_by_slack -group_path_count 1] 0]
}

# A search frees the paths of the one before, so each path is read at once.
set path [worst_path slow max]
set late_ends [list [get_property $path startpoint] [get_property $path endpoint]]
set late [data_delay $path]
set path [worst_path fast min]
set early_ends [list [get_property $path startpoint] [get_property $path endpoint]]
set early [data_delay $path]

unset_timing_derate
set late_plain [data_delay [lindex [find_timing_paths -scenes slow -path_delay max \
                                      -from [lindex $late_ends 0] -to [lindex $late_ends 1]] 0]]
set early_plain [data_delay [lindex [find_timing_paths -scenes fast -path_delay min \
                                       -from [lindex $early_ends 0] -to [lindex $early_ends 1]] 0]]
figure derate_late [expr {$late / $late_plain}]
figure derate_early [expr {$early / $early_plain}]

close $report
