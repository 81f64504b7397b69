#!/usr/bin/env tclsh
# ==============================================================================
# link.tcl        Block runs, model, training and lane at one corner
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "link: $message"
    stop_steps
    exit 1
}

# Every process under the steps still running is stopped, so no simulation
# outlives a failed bench.
proc stop_steps {} {
    global steps
    if {![info exists steps]} { return }
    set children [dict create]
    if {[catch {exec ps -e -o pid= -o ppid=} table]} { return }
    foreach {id parent} $table {
        dict lappend children $parent $id
    }
    dict for {name step} $steps {
        if {[dict get $step ended]} { continue }
        set found [pid [dict get $step pipe]]
        for {set index 0} {$index < [llength $found]} {incr index} {
            set id [lindex $found $index]
            if {[dict exists $children $id]} { lappend found {*}[dict get $children $id] }
        }
        foreach id $found {
            catch {exec kill -TERM $id}
        }
    }
}

# ------------------------------------------------------------------------------
# Mode and corner
# ------------------------------------------------------------------------------

set usage "usage: link.tcl budget|lane \[-rate GBD\] (run by the sign-off, or 'signoff sim signoff/menip.toml BENCH --corner C')"
if {[llength $argv] ni {1 3} || [lindex $argv 0] ni {budget lane}} { fail $usage }
set mode [lindex $argv 0]

# The line rate reaches every step as its UI: the block runs' clocks and
# edges, the model and the stand-in tables, and the lane's sources.
set rate 1.6
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-rate"} { fail $usage }
    set rate [lindex $argv 2]
    if {![string is double -strict $rate] || $rate < 0.5 || $rate > 5} { fail "-rate $rate: expected GBd" }
}
set ui [format %.6g [expr {1e-9 / $rate}]]
foreach name {DIR CORNER HEADER NETLIST} {
    if {![info exists ::env(SIGNOFF_$name)]} { fail "SIGNOFF_$name is not set; $usage" }
}
set dir $::env(SIGNOFF_DIR)

# concurrent ngspice runs (MENIP_JOBS in hand runs)
set jobs 3
if {[info exists ::env(MENIP_JOBS)]} { set jobs $::env(MENIP_JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 16} { fail "MENIP_JOBS=$jobs: expected 1 to 16" }

set bench_lines [file join $root bench lane_codes_tt.txt]

# ------------------------------------------------------------------------------
# Steps: tool runs with their output in a log, and the figures they printed
# ------------------------------------------------------------------------------

# A step that fails ends the bench, with the end of its log on stderr. Its
# figures are the lines 'name = number'; a figure line with no number fails.
# With echo set, the step's other lines (progress) are passed on as they
# come.
set steps [dict create]

proc start_step {name echo args} {
    global dir steps step_text
    set log [file join $dir $name.log]
    set out [open $log w]
    set pipe [open |[list /usr/bin/time -f "step_cpu_s = %U %S" {*}$args < /dev/null 2>@1] r]
    fconfigure $pipe -blocking 0
    set step_text($name) ""
    dict set steps $name [dict create pipe $pipe out $out log $log echo $echo start [clock milliseconds] ended 0]
    fileevent $pipe readable [list step_output $name]
}

proc step_output {name} {
    global steps step_text
    set pipe [dict get $steps $name pipe]
    while {[gets $pipe line] >= 0} {
        set out [dict get $steps $name out]
        puts $out $line
        flush $out
        append step_text($name) $line \n
        if {[dict get $steps $name echo] && ![regexp {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=} $line]} {
            puts "$name: $line"
            flush stdout
        }
    }
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    dict set steps $name status [catch {close $pipe}]
    close [dict get $steps $name out]
    dict set steps $name seconds [expr {([clock milliseconds] - [dict get $steps $name start]) / 1000.0}]
    dict set steps $name ended 1
}

# With may_fail set, a step that exits non-zero returns {failed 1} instead.
proc finish_step {name may_fail} {
    global steps step_text
    while {![dict get $steps $name ended]} { vwait steps }
    set log [dict get $steps $name log]
    set text $step_text($name)
    if {[dict get $steps $name status]} {
        foreach line [lrange [split [string trimright $text] \n] end-20 end] {
            puts stderr "$name | $line"
        }
        if {$may_fail} {
            puts stderr "link: $name failed (see $log)"
            return [dict create failed 1]
        }
        fail "$name failed (see $log)"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> key value]} { continue }
        if {$key eq "step_cpu_s"} {
            lassign $value user system
            if {![string is double -strict $user] || ![string is double -strict $system]} {
                fail "$name: unreadable CPU time '$value'"
            }
            dict set figures cpu_s [expr {$user + $system}]
            continue
        }
        if {![string is double -strict $value]} { fail "$name: figure $key is not a number: '$value'" }
        dict set figures $key $value
    }
    if {![dict exists $figures cpu_s]} { fail "$name: no CPU time in its log" }
    set seconds [dict get $steps $name seconds]
    puts "link: $name done, [format %.0f [dict get $figures cpu_s]] CPU s, [format %.0f $seconds] s"
    flush stdout
    return $figures
}

proc step {name echo args} {
    start_step $name $echo {*}$args
    return [finish_step $name 0]
}

proc run_step {name echo may_fail args} {
    start_step $name $echo {*}$args
    return [finish_step $name $may_fail]
}

proc figure {figures name step} {
    if {![dict exists $figures $name]} { fail "$step printed no $name" }
    return [dict get $figures $name]
}

proc require {path step} {
    if {![file readable $path]} { fail "$step wrote no [file tail $path]" }
    return $path
}

# ------------------------------------------------------------------------------
# Block runs, model and training
# ------------------------------------------------------------------------------

# training bench, built beside the block runs
set cpu 0.0
set build_dir [file join $dir training build]
start_step build 0 tclsh [file join $root bench logic compile.tcl] $build_dir
if {$jobs == 1} { set build [finish_step build 0] }
set runs [step block_runs 0 tclsh [file join $root bench runs block_runs.tcl] -dir [file join $dir runs] -ui $ui \
              -jobs $jobs]
set params [require [file join $dir runs params.json] block_runs]
set cpu [expr {$cpu + [dict get $runs cpu_s]}]

set model [step model 0 $python [file join $root bench model.py] --params $params \
               --channel-dir [file join $root channel] --out [file join $dir model]]
set tables [require [file join $dir model tables.txt] model]
set cpu [expr {$cpu + [dict get $model cpu_s]}]

if {$jobs > 1} { set build [finish_step build 0] }
set bench_executable [require [file join $build_dir obj menip_logic_bench] build]
set cpu [expr {$cpu + [dict get $build cpu_s]}]

# In the budget bench a failed training still leaves the impedance codes when
# their step passed, and the driver is judged on them. The rows that need
# the whole training then get no figure, which fails them.
set codes [file join $dir codes.txt]
file delete -force $codes
set training [run_step training 0 [expr {$mode eq "budget"}] tclsh [file join $root bench logic train.tcl] \
                  -tables $tables -codes-in $bench_lines -codes-out $codes -trace [file join $dir trace.txt] \
                  -dir [file join $dir training] -executable $bench_executable]
require $codes training
set trained [expr {![dict exists $training failed]}]
if {$trained} {
    set cpu [expr {$cpu + [dict get $training cpu_s]}]
    puts "link: trained codes in $codes"
} else {
    puts stderr "link: training failed, so training_us is not printed; the driver is judged at the impedance codes"
}

# ------------------------------------------------------------------------------
# Budget: the driver at the trained codes, the logic cases and the model's figures
# ------------------------------------------------------------------------------

if {$mode eq "budget"} {
    start_step driver 0 tclsh [file join $root bench runs block_runs.tcl] -codes $codes \
        -dir [file join $dir driver] -ui $ui -jobs 1
    if {$jobs == 1} { set driver [finish_step driver 0] }

    # the logic bench's cases on this corner's tables, on the training build
    set logic [step logic 0 timeout 900 $bench_executable cases $tables]
    if {$jobs > 1} { set driver [finish_step driver 0] }
    set cpu [expr {$cpu + [dict get $driver cpu_s] + [dict get $logic cpu_s]}]

    foreach name {driver_pullup_ohm driver_pulldown_ohm} {
        puts "$name = [figure $driver $name driver]"
    }
    puts "logic_cases = [figure $logic cases logic]"
    puts "logic_failures = [figure $logic failures logic]"
    if {$trained} {
        puts "training_us = [figure $training training_us training]"
    }
    foreach name {width_1e12_ui pairs_at_11 untwisted_height_mv untwisted_width_1e12_ui
                  subeye_height_mv subeye_width_ui extreme_low_subeye_mv extreme_high_subeye_mv
                  clock_jitter_pp_ps window_lo_ps window_hi_ps
                  tx_rise_ps tx_fall_ps tx_edge_closure_ps tx_jitter_pp_ps} {
        set value [figure $model $name model]
        if {$name in {subeye_height_mv subeye_width_ui}} { set name model_$name }
        puts "$name = $value"
    }
    puts "cpu_s = [format %.1f $cpu]"
    exit 0
}

# ------------------------------------------------------------------------------
# Lane: the transistor pair on the trained codes, and the model on its symbols
# ------------------------------------------------------------------------------

# each slicer at its trained code, in a block run of the lane's own
# instance, beside the lane
start_step trims 0 tclsh [file join $root bench runs block_runs.tcl] -trims $codes -tables $tables \
    -summer [file join $dir runs summer summer.log] -dir [file join $dir trims] -ui $ui \
    -jobs [expr {max(1, $jobs - 1)}]
if {$jobs == 1} { set trims [finish_step trims 0] }
set lane [step lane 1 tclsh [file join $root bench lane.tcl] -codes $codes -ui $ui]
if {$jobs > 1} { set trims [finish_step trims 0] }
set cpu [expr {$cpu + [dict get $trims cpu_s] + [dict get $lane cpu_s]}]
set height [figure $lane subeye_height_mv lane]
set sent [require [file join $dir lane sent.json] lane]
set agreement [step agreement 0 $python [file join $root bench model.py] --params $params \
                   --channel-dir [file join $root channel] --out [file join $dir agreement] \
                   --codes $codes --sent $sent --lane-height-mv $height]
set cpu [expr {$cpu + [dict get $agreement cpu_s]}]

dict for {name value} $lane {
    if {$name ne "cpu_s"} { puts "$name = $value" }
}
puts "lane_step_cpu_s = [format %.1f [dict get $lane cpu_s]]"
dict for {name value} $trims {
    if {$name ne "cpu_s"} { puts "$name = $value" }
}
figure $trims threshold_error_mv trims
puts "training_us = [figure $training training_us training]"
foreach name {model_subeye_height_mv model_subeye_width_ui model_height_error_pct} {
    puts "$name = [figure $agreement $name agreement]"
}

# the model's peak-distortion width of the lane's pair on the trained codes,
# which must not exceed the width that the lane measured
set model_width [figure $agreement pair_width_ui agreement]
puts "model_pd_width_ui = $model_width"
puts "model_width_excess_ui = [format %.4f [expr {$model_width - [figure $lane subeye_width_ui lane]}]]"
puts "cpu_s = [format %.1f $cpu]"
