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
# Clock trees
# ==============================================================================

# Estimated trees until the routed ones replace them. The kit has no clock
# buffer of its own, and the flow's CTS on this platform, given no buffer list,
# picks sg13g2_buf_8 for its sinks and characterisation, so the trees use it.
set flop_count [llength [all_registers -cells]]
array set clock_levels  {}
array set clock_buffers {}
array set clock_sinks   {}

# Wire of a tree net, capacitance only: twice the side of the square that its
# flops occupy in a core of @CORE_AREA_UM2@ um2, at the flow's clock wire
# capacitance per micron
proc tree_wire_pf {flops} {
  global flop_count
  set side [expr {sqrt(@CORE_AREA_UM2@ * $flops / double($flop_count))}]
  return [expr {2.0 * $side * @CLOCK_WIRE_PF@}]
}

# The flow clones a clock inverter next to each flop it clocks before it
# builds the tree, so the falling-edge flops get one inverter each here too
proc clone_clock_inverters {net} {
  foreach load [get_pins -of_objects $net -filter "direction == input"] {
    if {[get_property $load is_register_clock]} {
      continue
    }
    set cell [get_cells -of_objects $load]
    set master [get_property $cell ref_name]
    if {![string match sg13g2_inv_* $master]} {
      error "clock net [get_full_name $net] drives [get_full_name $load], not a flop or an inverter"
    }
    set output [get_pins -of_objects $cell -filter "direction == output"]
    set inverted [get_nets -of_objects $output]
    set sinks [get_pins -of_objects $inverted -filter "direction == input"]
    foreach sink $sinks {
      if {![get_property $sink is_register_clock]} {
        error "clock inverter [get_full_name $cell] drives [get_full_name $sink], not a flop"
      }
    }
    set input_name [get_property [lindex [get_pins -of_objects $cell -filter "direction == input"] 0] lib_pin_name]
    set output_name [get_property $output lib_pin_name]
    set copy 0
    foreach sink [lrange $sinks 1 end] {
      set name [get_full_name $cell]_clone_$copy
      incr copy
      make_instance $name $master
      set branch [make_net ${name}_net]
      connect_pin $net $name/$input_name
      connect_pin $branch $name/$output_name
      disconnect_pin $inverted $sink
      connect_pin $branch $sink
    }
  }
}

# Buffers of fanout @TREE_FANOUT@ level by level from the sinks up, the groups
# of each level as even as possible, until one buffer is left on the port. That
# root is taken to sit at the port, so the port's net gets no wire.
proc clock_tree {port} {
  global clock_levels clock_buffers clock_sinks
  set net [get_nets $port]
  clone_clock_inverters $net
  set loads [get_pins -of_objects $net -filter "direction == input"]
  set flops [lrepeat [llength $loads] 1]
  set clock_sinks($port) [llength $loads]
  set levels 0
  set buffers 0

  while {[llength $loads] > 1} {
    set total [llength $loads]
    set groups [expr {($total + @TREE_FANOUT@ - 1) / @TREE_FANOUT@}]
    set inputs {}
    set input_flops {}
    for {set group 0} {$group < $groups} {incr group} {
      set first [expr {$group * $total / $groups}]
      set last [expr {($group + 1) * $total / $groups - 1}]
      set name ${port}_tree_$buffers
      incr buffers
      make_instance $name @CLOCK_BUFFER@
      set branch [make_net ${name}_net]
      connect_pin $branch $name/X
      foreach pin [lrange $loads $first $last] {
        disconnect_pin $net $pin
        connect_pin $branch $pin
      }
      connect_pin $net $name/A
      set below [tcl::mathop::+ {*}[lrange $flops $first $last]]
      set_load [tree_wire_pf $below] $branch
      lappend inputs [get_pins $name/A]
      lappend input_flops $below
    }
    set loads $inputs
    set flops $input_flops
    incr levels
  }
  set clock_levels($port) $levels
  set clock_buffers($port) $buffers
}

clock_tree clk
clock_tree div_tap

# ==============================================================================
# Data fanout trees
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

create_clock -name clk     -period $period [get_ports clk]
create_clock -name div_tap -period $period [get_ports div_tap]
set_propagated_clock [all_clocks]

# Both clock ports are driven by the inputs' cell, as in the routed runs
set_driving_cell -lib_cell @DRIVER@ [get_ports {clk div_tap}]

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

# The bus comes from the SoC's flops on the same reference clock, taken to sit
# on a tree as deep as this block's, so its delays count from a leaf of this
# tree. Counted from the clk port, hold would take the whole tree's latency
# as a race that a bus from flops never makes.
set bus_leaf [get_pins hold_acquisition_q_reg/CLK]

set_input_delay @DECISION_NS@ -clock clk $decisions
set_input_delay -max @BUS_MAX_NS@ -clock clk -reference_pin $bus_leaf $bus
set_input_delay -min @BUS_MIN_NS@ -clock clk -reference_pin $bus_leaf $bus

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
foreach clock {clk div_tap} {
  puts $out "${clock}_tree_levels $clock_levels($clock)"
  puts $out "${clock}_tree_buffers $clock_buffers($clock)"
  puts $out "${clock}_tree_sinks $clock_sinks($clock)"
}

# Reset recovery and removal get lines of their own
set sta_recovery_removal_checks_enabled 0

foreach {delay name} {max setup min hold} {
  set path [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1] 0]
  puts $out [format "%s_slack_ns %.4f" $name [get_property $path slack]]
  puts $out "${name}_start [get_full_name [get_property $path startpoint]]"
  puts $out "${name}_end [get_full_name [get_property $path endpoint]]"
}

# Hold between flops on its own, since the worst hold path can start at a port
set path [lindex [find_timing_paths -path_delay min -from [all_registers -clock_pins] \
                    -sort_by_slack -group_path_count 1] 0]
puts $out [format "register_hold_slack_ns %.4f" [get_property $path slack]]
puts $out "register_hold_start [get_full_name [get_property $path startpoint]]"
puts $out "register_hold_end [get_full_name [get_property $path endpoint]]"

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

# Latency of every register clock pin from its port, late derate as in the
# setup check. A falling-edge flop's rising clock pin is timed from the fall
# of its clock, half a period in.
foreach clock {clk div_tap} {
  set latencies {}
  foreach {edge start} [list rise 0.0 fall [expr {$period / 2.0}]] {
    foreach pin [all_registers -${edge}_clock $clock -clock_pins] {
      set vertex [lindex [$pin vertices] 0]
      set arrival [[sta::vertex_worst_arrival_path_rf $vertex rise max] arrival]
      lappend latencies [expr {$arrival * 1e9 - $start}]
    }
  }
  set lowest [tcl::mathfunc::min {*}$latencies]
  set highest [tcl::mathfunc::max {*}$latencies]
  puts $out [format "%s_latency_min_ns %.4f" $clock $lowest]
  puts $out [format "%s_latency_max_ns %.4f" $clock $highest]
  puts $out [format "%s_skew_ns %.4f" $clock [expr {$highest - $lowest}]]
}

# Clock to output of every code line from the clk port, through the tree,
# rise and fall, derates included. A line that the codes never move is
# driven by a tie cell and has no path.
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
