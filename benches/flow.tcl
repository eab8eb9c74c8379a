# flow bench: the stock flow, then routing and slack at slow and fast

proc fail {message} {
  puts stderr "flow bench: $message"
  exit 1
}

# Time one corner
# The driver below runs this file again in OpenROAD, once for each corner, so no session
# mixes the slow and the fast Liberty. Results go to the session's stdout as
# "flow_bench NAME VALUE" lines, which the driver parses.
if {[info commands ord::get_db] ne ""} {
  set corner $::env(FR_CAL_CORNER)
  set results [file join $::env(FR_CAL_WORK) results sky130hd fr_cal base]
  set dir $::env(FR_CAL_DIR)
  set libs {slow ss_100C_1v60 fast ff_n40C_1v95}
  set extremes {slow max fast min}
  if {![dict exists $libs $corner]} { fail "unknown corner $corner" }

  # Load the routed block
  read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__[dict get $libs $corner].lib
  read_db $results/6_final.odb
  set block [ord::get_db_block]
  if {$block eq "NULL"} { fail "no block in $results/6_final.odb" }
  if {abs([sta::unit_scale time] - 1e-9) > 1e-12} { fail "the Liberty time unit is not 1 ns" }

  # Count the cells
  set cells 0
  foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
  }
  puts "flow_bench cells $cells"

  # Count the routing violations
  # The detailed router leaves its markers in the DRC category of the database; a block
  # without that category was never routed to the end.
  set category [$block findMarkerCategory DRC]
  if {$category eq "NULL"} { fail "6_final.odb holds no DRC markers of the detailed router" }
  set drc [$category getMarkerCount]
  set report [file join $::env(FR_CAL_WORK) reports sky130hd fr_cal base 5_route_drc.rpt]
  if {![file exists $report]} { fail "no $report" }
  set channel [open $report]
  set listed [regexp -all -line {^\s*violation type:} [read $channel]]
  close $channel
  if {$listed != $drc} { fail "$report lists $listed violations, the database $drc" }
  set antennas [check_antennas]
  if {![string is integer -strict $antennas]} { fail "check_antennas returned '$antennas'" }
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  puts "flow_bench drc $drc"
  puts "flow_bench antennas $antennas"
  puts "flow_bench unrouted $unrouted"

  # Extract the wires at the corner's extreme
  set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.[dict get $extremes $corner].calibre
  if {![file exists $rules]} { fail "no $rules" }
  define_process_corner -ext_model_index 0 $corner
  extract_parasitics -ext_model_file $rules
  set spef $dir/fr_cal_$corner.spef
  write_spef $spef
  read_spef $spef

  # Read the constraints against the built tree
  # The SDC sets loads after the parasitics were read, so they are read again to count.
  set ::clock_tree_built 1
  read_sdc $::env(FR_CAL_SDC)
  read_spef $spef
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  if {[check_setup -verbose] != 1} { fail "check_setup found unconstrained or unclocked timing at $corner" }

  # Report the worst paths
  report_checks -path_delay max -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -fields {slew cap fanout} -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  foreach side {max min} name {setup hold} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
      fail "no $name path at $corner (worst slack '$slack')"
    }
    puts "flow_bench ${name}_slack_ns $slack"
  }
  exit 0
}

# Check the environment
foreach name {SIGNOFF_DIR PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
if {[auto_execok openroad] eq ""} { fail "openroad is not on PATH" }
set project [file dirname [file dirname [file normalize [info script]]]]
set dir [file normalize $::env(SIGNOFF_DIR)]
set work [file join $dir flow]

# Run the flow
if {[catch {exec tclsh [file join $project flow run.tcl] $work >@ stderr 2>@ stderr}]} {
  fail "the flow failed; see $work/flow.log"
}

# Time each corner in its own session
set ::env(FR_CAL_WORK) $work
set ::env(FR_CAL_SDC) [file join $project flow fr_cal.sdc]
set ::env(FR_CAL_DIR) $dir
set figures {}
foreach corner {slow fast} {
  set ::env(FR_CAL_CORNER) $corner
  set log [file join $dir sta_$corner.log]
  puts stderr "flow bench: timing at $corner (log $log)"
  if {[catch {exec openroad -no_init -no_splash -threads 1 -exit [file normalize [info script]] >& $log}]} {
    fail "the timing session at $corner failed; see $log"
  }
  set channel [open $log]
  foreach line [split [read $channel] \n] {
    if {[regexp {^flow_bench (\S+) (\S+)$} $line -> name value]} {
      if {![string is double -strict $value]} { fail "unreadable $name '$value' in $log" }
      dict set figures $corner $name $value
    }
  }
  close $channel
  foreach name {cells drc antennas unrouted setup_slack_ns hold_slack_ns} {
    if {![dict exists $figures $corner $name]} { fail "$log gives no $name" }
  }
}

# Print the figures
set slow [dict get $figures slow]
puts stderr "flow bench: [dict get $slow cells] cells; [dict get $slow drc] DRC markers,\
    [dict get $slow antennas] antenna nets, [dict get $slow unrouted] unrouted nets"
puts "route_violations = [expr {[dict get $slow drc] + [dict get $slow antennas] + [dict get $slow unrouted]}]"
foreach corner {slow fast} {
  foreach name {setup_slack_ns hold_slack_ns} {
    set key [lindex [split $name _] 0]
    puts "${key}_slack_${corner}_ns = [format %.3f [dict get $figures $corner $name]]"
  }
}
