# cal_logic: calibration logic benches

set root [file dirname [file dirname [file normalize [info script]]]]
set cases_file [file join $root tests cases cal_cases.txt]
set design [file join $root rtl fr_cal.sv]
set bench [file join $root tests cal fr_cal_tb.sv]
set reset_bench [file join $root tests cal fr_cal_reset_tb.sv]

proc fail {message} {
    puts stderr "cal_logic: $message"
    exit 1
}

proc number {text what} {
    if {![string is double -strict $text]} {
        fail "$what: '$text' is not a number"
    }
    return $text
}

proc integer {text what} {
    if {![string is integer -strict $text]} {
        fail "$what: '$text' is not an integer"
    }
    return $text
}

# Run a command, failing on a non-zero exit
proc run {log args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set channel [open $log w]
        puts $channel $output
        close $channel
        fail "[lindex $args 0] failed ([dict get $options -errorcode]); see $log\n$output"
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    return $output
}

# Read the cases
# Each line is a kind, a name and key=value pairs; a sweep stands for one model case an offset.
proc read_cases {path} {
    set allowed {
        model   {offset_mv step_mv expect_code restart_at zero_sum_bit miss}
        pattern {pattern value index sums expect_code miss}
        sweep   {from_mv to_mv by_mv step_mv miss}
    }
    set required {
        model   {offset_mv step_mv}
        pattern {pattern expect_code}
        sweep   {from_mv to_mv by_mv step_mv}
    }
    if {[catch {open $path r} channel]} {
        fail "no case file: $channel"
    }
    set cases {}
    set names {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "[file tail $path]:$line_number"
        set kind [lindex $line 0]
        set name [lindex $line 1]
        if {![dict exists $allowed $kind]} {
            fail "$where: unknown kind '$kind'"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            fail "$where: bad case name '$name'"
        }
        set fields {}
        foreach pair [lrange $line 2 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key value]} {
                fail "$where: unparsed field '$pair'"
            }
            if {$key ni [dict get $allowed $kind]} {
                fail "$where: unknown key '$key' for $kind"
            }
            if {$key eq "pattern"} {
                if {$value ni {single all sums}} {
                    fail "$where: unknown pattern '$value'"
                }
            } elseif {$key eq "sums"} {
                if {![regexp {^-?\d+(,-?\d+){6}$} $value]} {
                    fail "$where: sums '$value' is not 7 integers"
                }
            } elseif {$key eq "miss"} {
                if {$value ni {0 1}} {
                    fail "$where: miss '$value' is not 0 or 1"
                }
            } elseif {[string match *_mv $key]} {
                number $value "$where $key"
            } else {
                integer $value "$where $key"
            }
            dict set fields $key $value
        }
        foreach key [dict get $required $kind] {
            if {![dict exists $fields $key]} {
                fail "$where: $kind without $key"
            }
        }
        if {$kind eq "pattern"} {
            set need [expr {[dict get $fields pattern] eq "sums" ? "sums" : "value"}]
            if {![dict exists $fields $need]} {
                fail "$where: pattern [dict get $fields pattern] without $need"
            }
        }
        if {$kind eq "sweep"} {
            set from [dict get $fields from_mv]
            set to [dict get $fields to_mv]
            set by [dict get $fields by_mv]
            if {$by <= 0 || $to < $from} {
                fail "$where: empty sweep"
            }
            set count [expr {int(floor(($to - $from) / $by + 1e-9)) + 1}]
            for {set k 0} {$k < $count} {incr k} {
                set offset [format %.3f [expr {$from + $k * $by}]]
                set point [dict create offset_mv $offset step_mv [dict get $fields step_mv]]
                if {[dict exists $fields miss]} {
                    dict set point miss [dict get $fields miss]
                }
                lappend cases [list model ${name}_$k $point]
            }
        } else {
            lappend cases [list $kind $name $fields]
        }
        if {$name in $names} {
            fail "$where: case $name given twice"
        }
        lappend names $name
    }
    close $channel
    if {[llength $cases] == 0} {
        fail "$path holds no cases"
    }
    return $cases
}

# Write the model's parameters
# The loop is nominal (a1 = a2 = 0.5, c1 = c2 = 4, thresholds +-1/2), without leak, noise
# or sampling error; the clips and saturations sit far beyond any swing. Only the trim table differs from
# case to case.
proc write_parameters {path offset step} {
    set channel [open $path w]
    foreach {name value} {
        unit_v 0.8
        int1_leak 1  int1_gain_x 0.5  int1_gain_y 0.5  int1_clip 1e6
        int2_leak 1  int2_gain 0.5  int2_clip 1e6
        sum_h_c1 4  sum_h_c2 4  sum_h_th 0.5
        sum_l_c1 4  sum_l_c2 4  sum_l_th -0.5
        sample_gain_error 0  sample_quad 0  noise_sigma 0
        int1_sat 1e6  int1_hold 0  int2_sat 1e6  int2_hold 0
    } {
        puts $channel "$name $value"
    }
    for {set code 0} {$code < 128} {incr code} {
        puts $channel [format "trim_offset_mv_%d %.6f" $code [expr {$offset + ($code - 64) * $step}]]
    }
    close $channel
}

# Read one case's result
proc case_result {output name} {
    set results [regexp -all -inline -line "^case $name \[^\n\]*$" $output]
    if {[llength $results] != 1} {
        fail "case $name: [llength $results] result lines"
    }
    set result [lindex $results 0]
    if {![regexp {errors (\d+) (pass|fail|listed_miss)$} $result -> errors verdict]} {
        fail "case $name: unparsed result '$result'"
    }
    if {[regexp -all -line "^end of case $name$" $output] != 1} {
        fail "case $name: no end line"
    }
    return [list $result $verdict]
}

# Check the tools and sources
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set work $env(SIGNOFF_DIR)
file mkdir $work
foreach tool {iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set model_sources [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
set model_sources [lsearch -all -inline -not -glob $model_sources *_tb.sv]
if {[llength $model_sources] == 0} {
    fail "no model sources in [file join $root model]"
}
foreach source [list $design $bench $reset_bench {*}$model_sources] {
    if {![file readable $source]} {
        fail "missing $source"
    }
}
set cases [read_cases $cases_file]
set start [clock milliseconds]

# Build the reset test in Icarus and the search bench in Verilator
# Verilator runs a case in about a tenth of Icarus's time; the reset test needs x and z.
set reset_image [file join $work reset_tb.vvp]
run [file join $work iverilog_reset.log] iverilog -g2012 -Wall -Wno-timescale \
    -o $reset_image -s fr_cal_reset_tb $reset_bench $design
set object [file join $work obj_cal]
run [file join $work verilator_cal.log] verilator --binary --timing \
    --build-jobs 2 --top-module fr_cal_tb -Mdir $object $bench $design {*}$model_sources
set bench_image [file join $object Vfr_cal_tb]
if {![file executable $bench_image]} {
    fail "Verilator built no $bench_image"
}

# Run the reset test
puts "reset test"
set output [run [file join $work reset_tb.log] vvp -n $reset_image]
set counts [regexp -all -inline -line {^reset_unknown_outputs = (\d+)$} $output]
if {[llength $counts] != 2} {
    fail "reset test: no single reset_unknown_outputs line"
}
set reset_unknown [lindex $counts 1]
if {![regexp -line {^reset checks (\d+)$} $output -> checks] || $checks == 0} {
    fail "reset test: no checks made"
}
foreach line [split $output \n] {
    if {[string match "EN low*" $line]} {
        puts "  $line"
    }
}
puts "reset test: $checks checks, $reset_unknown unknown output bits"

# Run the cases
puts "calibration cases"
set failures 0
set misses {}
set mended {}
set case_log [open [file join $work cal_cases.log] w]
foreach case $cases {
    lassign $case kind name fields
    set arguments [list +case=$name +mode=$kind]
    dict for {key value} $fields {
        lappend arguments +$key=$value
    }
    # Give the model a table even where a pattern stands in for it
    set offset 0.0
    set step 0.24
    if {$kind eq "model"} {
        set offset [dict get $fields offset_mv]
        set step [dict get $fields step_mv]
    }
    set parameters [file join $work model_params.txt]
    write_parameters $parameters $offset $step
    lappend arguments +model_params=$parameters +model_seed=1

    if {[catch {exec $bench_image {*}$arguments 2>@1} output options]} {
        puts $case_log $output
        close $case_log
        fail "case $name: the bench failed ([dict get $options -errorcode])\n$output"
    }
    puts $case_log $output
    lassign [case_result $output $name] result verdict
    puts $result
    if {[dict exists $fields miss] && [dict get $fields miss] && $verdict eq "pass"} {
        lappend mended $name
    }
    if {$verdict eq "listed_miss"} {
        lappend misses $name
    } elseif {$verdict ne "pass"} {
        incr failures
        foreach line [split $output \n] {
            if {[string match "  error*" $line]} {
                puts $line
            }
        }
    }
    flush stdout
}
close $case_log

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts "cases = [llength $cases]"
if {[llength $misses]} {
    puts "listed misses, not counted as failures: [join $misses {, }]"
}
if {[llength $mended]} {
    puts "listed as misses but passing now: [join $mended {, }]"
}
puts "listed_misses = [llength $misses]"
puts "failures = $failures"
puts "reset_unknown_outputs = $reset_unknown"
puts [format "run_seconds = %.1f" $seconds]
