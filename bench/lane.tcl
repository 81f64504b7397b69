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
set transistors all
set stop ""
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]
set dir ""
set channel [file join $root channel channel_twisted.spice]
foreach {option value} $argv {
    switch -- $option {
        -view   { set behavioural [expr {$value eq "behavioural"}] }
        -transistors { set transistors $value }
        -corner { set corner $value }
        -dir    { set dir [file normalize $value] }
        -channel { set channel [file normalize $value] }
        -stop   { set stop $value }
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
    # a block not swapped to transistors yet keeps its stand-in, because
    # ngspice keeps the first definition of a subcircuit
    file mkdir $dir
    set netlist [file join $dir blocks.spice]
    set out [open $netlist w]
    if {!$behavioural} {
        foreach file [lsort [glob [file join $root spice *.spice]]] {
            set block [file rootname [file tail $file]]
            if {$transistors ne "all" && $block ni $transistors} { continue }
            set in [open $file]
            puts $out [read $in]
            close $in
        }
    }
    if {$behavioural || $transistors ne "all"} {
        puts $out ".include [file join $root bench behavioural blocks.spice]"
    }
    close $out
}
foreach file [list $header $netlist $channel] {
    if {![file readable $file]} { fail "cannot read $file" }
}
if {[info exists ::env(SIGNOFF_VDD)]} {
    set vdd $::env(SIGNOFF_VDD)
} elseif {[dict exists {tt 1.8 ss 1.71 ff 1.89} $corner]} {
    set vdd [dict get {tt 1.8 ss 1.71 ff 1.89} $corner]
} else {
    fail "unknown corner $corner"
}

# trained codes arrive with the logic; until then the hand-set tt codes serve every corner
set codes [file join $root bench lane_codes_$corner.txt]
if {![file readable $codes]} {
    set codes [file join $root bench lane_codes_tt.txt]
    puts "lane codes: no set for $corner, the hand-set typical codes are used"
}
if {![file readable $codes]} { fail "cannot read $codes" }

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
set in [open [file join $root bench lane.spice]]
set deck [read $in]
close $in

# a shorter run serves debugging only: it compares fewer symbols than the rows ask
set minimum 127
if {$stop ne ""} {
    if {![regsub {run_stop=\S+} $deck "run_stop=$stop" deck]} { fail "no run_stop in lane.spice" }
    set minimum 16
}
set out [open [file join $dir lane.spice] w]
puts -nonewline $out $deck
close $out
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
set view [expr {$behavioural ? "behavioural stand-ins" : ($transistors eq "all" ? "transistor blocks" : "transistors for $transistors")}]
puts "lane run: $corner, $view, $seconds s of ngspice"

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

if {[catch {exec $python [file join $root bench lane_measure.py] --dir $dir --vdd $vdd --minimum $minimum >@ stdout 2>@ stderr}]} {
    fail "measurement failed"
}
