# fr_cal flow: the stock OpenROAD flow on sky130hd

# Pad the tie cell and repair against the built tree
# The stock flow sources this file before each legalisation and after the clock tree, and
# names the hook in env_var. conb_1 beside some cells breaks npc.2, so it keeps a site free
# on each side. After the tree, the SDC is read again with clock_tree_built set, so the
# port budgets count from the registers' mean clock arrival.
if {[info commands repair_timing_helper] ne ""} {
  if {![info exists env_var]} { error "flow/run.tcl: sourced outside a hook of the stock flow" }
  set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
  if {$env_var eq "POST_CTS_TCL"} {
    set ::clock_tree_built 1
    source $::env(FR_CAL_SDC)
    repair_timing_helper
    detailed_placement
    check_placement -verbose
  }
  return
}

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

# Check the tools
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} { fail "$tool is not on PATH" }
}

# Set the folders
set flow_dir [file dirname [file normalize [info script]]]
set work [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/flow"}]]
set overrides [lrange $argv 1 end]
set results [file join $work results sky130hd fr_cal base]
file mkdir $work
set log_file [file join $work flow.log]

# Run the flow
# make runs inside the work folder, so nothing the flow leaves behind lands in the tree.
puts "flow: make finish in $work (log $log_file)"
set start [clock seconds]
set log [open $log_file w]
set make [open [list |make -C $work -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work {*}$overrides finish 2>@1] r]
while {[gets $make line] >= 0} {
  puts $log $line
  if {[regexp {^Running \S+\.tcl|\[ERROR} $line]} { puts "flow: $line" }
}
set status [catch {close $make} message]
close $log
if {$status} { fail "make stopped ($message); see $log_file" }

# Check the results
foreach name {1_2_yosys.v 6_final.odb 6_final.gds 6_final.sdc} {
  set path [file join $results $name]
  if {![file exists $path] || [file size $path] == 0} { fail "the flow left no $path" }
}
puts "flow: done in [expr {[clock seconds] - $start}] s, results in $results"
