# ------------------------------------------------------------------------------
# timing_sta.tcl     Pre-layout timing of the loop logic at one corner
# ------------------------------------------------------------------------------

set corner       @CORNER@
set period       @PERIOD_NS@
set report_file  @REPORT@

read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design clockgen_ctrl

# ==============================================================================
# Fanout trees
# ==============================================================================

# Synthesis leaves the synchronised reset on one flop output with hundreds of
# loads, which layout would buffer. Every net over the fanout limit gets a tree
# of buffers here instead, so that its delay is that of a tree.
set tree_buffers 0

proc buffer_tree {net loads} {
  global tree_buffers
  while {[llength $loads] > @TREE_FANOUT@} {
    set inputs {}
    for {set first 0} {$first < [llength $loads]} {incr first @TREE_FANOUT@} {
      set name tree_$tree_buffers
      incr tree_buffers
      make_instance $name @TREE_BUFFER@
      set branch [make_net ${name}_net]
      connect_pin $branch $name/X
      foreach pin [lrange $loads $first [expr {$first + @TREE_FANOUT@ - 1}]] {
        disconnect_pin $net $pin
        connect_pin $branch $pin
      }
      connect_pin $net $name/A
      lappend inputs [get_pins $name/A]
    }
    set loads $inputs
  }
}

foreach net [get_nets *] {
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $loads] > @MAX_FANOUT@ && [llength $drivers] == 1} {
    buffer_tree $net $loads
  }
}

# ==============================================================================
# Clocks
# ==============================================================================

# Ideal clocks, since no tree is built before layout
create_clock -name clk     -period $period [get_ports clk]
create_clock -name div_tap -period $period [get_ports div_tap]

# div_tap is div125 through its tap buffer, asynchronous to clk. Only the
# frequency monitor's Gray count and its reset cross, so the crossing keeps a
# bound of half a period both ways and has no hold check.
set_max_delay @CROSSING_NS@ -ignore_clock_latency -from [get_clocks clk]     -to [get_clocks div_tap]
set_max_delay @CROSSING_NS@ -ignore_clock_latency -from [get_clocks div_tap] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]     -to [get_clocks div_tap]
set_false_path -hold -from [get_clocks div_tap] -to [get_clocks clk]

# ==============================================================================
# Ports
# ==============================================================================

set decisions [get_ports {bb fd}]
set bus       [get_ports {psel penable pwrite paddr[*] pwdata[*] preset_band[*] preset_fine[*]
                          warm_start hold_acquisition hold_open}]

set reset     [get_ports rst_n]

set_driving_cell -lib_cell @DRIVER@ [concat $decisions $bus $reset]

set_input_delay @DECISION_NS@ -clock clk $decisions
set_input_delay -max @BUS_MAX_NS@ -clock clk $bus
set_input_delay -min @BUS_MIN_NS@ -clock clk $bus

# rst_n is asserted asynchronously and released through the two-flop
# synchroniser, so no path from the port is timed.
set_input_delay -max @BUS_MAX_NS@ -clock clk $reset
set_input_delay -min @BUS_MIN_NS@ -clock clk $reset
set_false_path -from $reset

set_load @LOAD_PF@ [all_outputs]
set_output_delay 0 -clock clk [all_outputs]

set_timing_derate -late  @DERATE_LATE@
set_timing_derate -early @DERATE_EARLY@

# ==============================================================================
# Report
# ==============================================================================

set out [open $report_file w]
puts $out "corner $corner"
puts $out "flops [llength [all_registers -cells]]"
puts $out "tree_buffers $tree_buffers"

# Reset recovery and removal get lines of their own
set sta_recovery_removal_checks_enabled 0

foreach {delay name} {max setup min hold} {
  set path [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0]
  puts $out [format "%s_slack_ns %.4f" $name [get_property $path slack]]
  puts $out "${name}_start [get_full_name [get_property $path startpoint]]"
  puts $out "${name}_end [get_full_name [get_property $path endpoint]]"
}

report_checks -path_delay max -group_path_count 200 -endpoint_path_count 1 -sort_by_slack \
  -format end > @PATHS@
report_checks -path_delay max -group_path_count 3 -sort_by_slack >> @PATHS@

set sta_recovery_removal_checks_enabled 1

foreach {delay name} {max recovery min removal} {
  set paths [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 \
               -to [get_pins */RESET_B]]
  set path [lindex $paths 0]
  puts $out [format "%s_slack_ns %.4f" $name [get_property $path slack]]
}

# Clock to output of every code line, rise and fall, derates included. A line
# that the codes never move is driven by a tie cell and has no path.
foreach port [get_ports {band[*] fseg[*] funit[*] prop[*]}] {
  set name [get_full_name $port]
  set late [find_timing_paths -to $port -path_delay max]
  if {[llength $late] == 0} {
    set driver [get_pins -of_objects [get_nets $name] -filter "direction == output"]
    puts $out "code $name tied [get_property [get_cells -of_objects $driver] ref_name]"
    continue
  }
  set late [[lindex $late 0] data_arrival_time]
  set early [[lindex [find_timing_paths -to $port -path_delay min] 0] data_arrival_time]
  puts $out [format "code %s %.4f %.4f" $name [expr {$early * 1e9}] [expr {$late * 1e9}]]
}

# Constraint check, one line of its output a report line
sta::redirect_string_begin
check_setup -verbose
foreach line [split [string trim [sta::redirect_string_end]] "\n"] {
  puts $out "check_setup $line"
}

puts $out "end"
close $out
