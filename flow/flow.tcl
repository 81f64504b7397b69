#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl        Logic through the stock OpenROAD flow on sky130hd
# ==============================================================================
# Run as: tclsh flow/flow.tcl [-report FOLDER]

package require json

set flow_root [file normalize [file join [file dirname [info script]] ..]]
set flow_design menip_logic
set flow_corners {slow fast}

proc flow_fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc flow_read {path} {
    if {![file readable $path]} {
        flow_fail "missing report [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Report, result and log paths under the flow's work folder
proc flow_path {work kind name} {
    global flow_design
    return [file join $work $kind sky130hd $flow_design base $name]
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

# Worst setup and hold slack of each corner, written by corners.tcl after
# extraction; the figure is the worst of the two corners.
proc flow_slacks {work} {
    global flow_corners
    set path [flow_path $work reports 6_corner_slack.rpt]
    set slacks [dict create]
    foreach line [split [flow_read $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s+(setup|hold)\s+(-?[0-9]+\.[0-9]+)$} [string trim $line] -> corner check slack]} {
            flow_fail "unparsed line in [file tail $path]: $line"
        }
        if {$corner ni $flow_corners} {
            flow_fail "[file tail $path] names corner $corner, not one of $flow_corners"
        }
        if {[dict exists $slacks $corner $check]} {
            flow_fail "[file tail $path] gives $corner $check twice"
        }
        dict set slacks $corner $check $slack
    }
    set worst [dict create]
    foreach check {setup hold} {
        set values {}
        foreach corner $flow_corners {
            if {![dict exists $slacks $corner $check]} {
                flow_fail "[file tail $path] has no $check slack at $corner"
            }
            lappend values [dict get $slacks $corner $check]
        }
        dict set worst $check [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# Smallest of the early and late derates in the SDC that the final timing
# read, in percent. Each must be global, on cells and nets alike.
proc flow_derate {work} {
    set path [flow_path $work results 6_1_fill.sdc]
    set margins [dict create]
    foreach line [split [flow_read $path] \n] {
        if {![string match set_timing_derate* $line]} {
            continue
        }
        if {![regexp {^set_timing_derate -(early|late) ([0-9]+\.[0-9]+)$} [string trim $line] -> edge value]} {
            flow_fail "unparsed line in [file tail $path]: $line"
        }
        set margin [expr {$edge eq "early" ? 1.0 - $value : $value - 1.0}]
        if {[dict exists $margins $edge]} {
            flow_fail "[file tail $path] sets the $edge derate twice"
        }
        dict set margins $edge $margin
    }
    foreach edge {early late} {
        if {![dict exists $margins $edge]} {
            flow_fail "[file tail $path] sets no $edge derate"
        }
    }
    return [expr {100.0 * min([dict get $margins early], [dict get $margins late])}]
}

# A metric from one of the flow's JSON logs, which must be a number
proc flow_metric {work log key} {
    set path [flow_path $work logs $log]
    if {[catch {json::json2dict [flow_read $path]} metrics]} {
        flow_fail "unparsed JSON in [file tail $path]"
    }
    if {![dict exists $metrics $key]} {
        flow_fail "[file tail $path] has no $key"
    }
    set value [dict get $metrics $key]
    if {![string is double -strict $value]} {
        flow_fail "$key in [file tail $path] is $value, not a number"
    }
    return $value
}

proc flow_figures {work} {
    set slacks [flow_slacks $work]
    set figures [dict create]
    dict set figures setup_slack_ns [format %.4f [dict get $slacks setup]]
    dict set figures hold_slack_ns [format %.4f [dict get $slacks hold]]
    dict set figures derate_pct [format %.2f [flow_derate $work]]
    dict set figures route_violations \
        [format %d [flow_metric $work 5_2_route.json detailedroute__route__drc_errors]]
    dict set figures cell_area_um2 \
        [format %.1f [flow_metric $work 6_report.json finish__design__instance__area__stdcell]]
    return $figures
}

proc flow_print {figures} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# ------------------------------------------------------------------------------
# Figures of a finished run
# ------------------------------------------------------------------------------

if {[lindex $argv 0] eq "-report"} {
    if {[llength $argv] != 2} {
        flow_fail "usage: flow.tcl -report FOLDER"
    }
    flow_print [flow_figures [file normalize [lindex $argv 1]]]
    exit 0
}
if {[llength $argv] != 0} {
    flow_fail "usage: flow.tcl \[-report FOLDER\]"
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        flow_fail "$name is not set"
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $flow_root build flow]
}
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

set log [file join $folder flow.log]
set times [file join $folder time.txt]
set command [list make -f [file join $env(FLOW_HOME) Makefile] \
                 DESIGN_CONFIG=[file join $flow_root flow config.mk] WORK_HOME=$work finish]

# The run's own folder is the working folder, because extraction leaves
# a file there.
cd $folder
if {[catch {exec /usr/bin/time -f "%e %U %S" -o $times {*}$command >& $log} message]} {
    set lines [split [string trimright [flow_read $log]] \n]
    puts stderr [join [lrange $lines end-40 end] \n]
    flow_fail "the flow failed: $message"
}

if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9.]+)} [flow_read $times] -> wall user system]} {
    flow_fail "unparsed times in [file tail $times]"
}
puts [format "flow: %.0f s wall, %.0f s CPU" $wall [expr {$user + $system}]]

flow_print [flow_figures $work]
