#!/usr/bin/env tclsh
# ==============================================================================
# lane.tcl        Lane bench: stimulus, ngspice run and measurement
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set behavioural 0
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]
set dir ""
set channel [file join $root channel channel_twisted.spice]
foreach {option value} $argv {
    switch -- $option {
        -view   { set behavioural [expr {$value eq "behavioural"}] }
        -corner { set corner $value }
        -dir    { set dir [file normalize $value] }
        -channel { set channel [file normalize $value] }
        default { fail "unknown option $option" }
    }
}

# signoff gives the corner's header and the listed cells; a hand run builds its own
if {[info exists ::env(SIGNOFF_DIR)]} {
    set header  $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set dir     [file join $::env(SIGNOFF_DIR) lane]
} else {
    set header [file join $root build models $corner.spice]
    if {$dir eq ""} { set dir [file join $root build work lane $corner] }
    if {$behavioural} {
        set netlist [file join $root bench behavioural blocks.spice]
    } else {
        set netlist [file join $dir blocks.spice]
        file mkdir $dir
        set out [open $netlist w]
        foreach file [lsort [glob [file join $root spice *.spice]]] {
            set in [open $file]
            puts $out [read $in]
            close $in
        }
        close $out
    }
}
foreach file [list $header $netlist $channel] {
    if {![file readable $file]} { fail "cannot read $file" }
}
set vdd [dict get {tt 1.8 ss 1.71 ff 1.89} $corner]
set codes [file join $root bench lane_codes_$corner.txt]
if {![file readable $codes]} { fail "no codes for corner $corner ($codes)" }

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

file mkdir $dir
foreach {name target} [list models.spice $header cells.spice $netlist \
                           channel.spice $channel] {
    set out [open [file join $dir $name] w]
    puts $out ".include $target"
    close $out
}
file copy -force [file join $root bench lane.spice] [file join $dir lane.spice]
if {[catch {exec $python [file join $root bench lane_stimulus.py] --codes $codes --out $dir} message]} {
    fail "stimulus: $message"
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

cd $dir
set start [clock milliseconds]
set status [catch {exec ngspice -b lane.spice < /dev/null > lane.log 2>@1} message options]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set log [open lane.log]
set text [read $log]
close $log
if {$status && [dict get $options -errorcode] ne "NONE"} {
    fail "ngspice failed after $seconds s: $message (see $dir/lane.log)"
}
foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)singular matrix}} {
    if {[regexp -line $pattern $text line]} { fail "ngspice: $line (see $dir/lane.log)" }
}
if {![file exists lane.dat]} { fail "no waveforms written (see $dir/lane.log)" }
puts "lane run: $corner, [expr {$behavioural ? "behavioural stand-ins" : "transistor blocks"}], $seconds s of ngspice"

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

if {[catch {exec $python [file join $root bench lane_measure.py] --dir $dir --vdd $vdd >@ stdout 2>@ stderr}]} {
    fail "measurement failed"
}
