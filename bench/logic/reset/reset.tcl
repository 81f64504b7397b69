#!/usr/bin/env tclsh
# ==============================================================================
# reset.tcl        Icarus reset and PPD map tests of the logic
# ==============================================================================

set root  [file normalize [file join [file dirname [info script]] .. .. ..]]
set build [file join $root build logic reset]
file mkdir $build

proc fail {message} {
    puts stderr "reset test cannot run: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

set sources {}
set list [open [file join $root rtl sources.f]]
foreach line [split [read $list] "\n"] {
    set line [string trim $line]
    if {$line ne "" && ![string match "#*" $line]} {
        lappend sources [file join $root $line]
    }
}
close $list
lappend sources [file join $root bench logic reset reset_tb.sv]

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

set image [file join $build reset_tb.vvp]
file delete -force $image
# Icarus reports its partial always_comb sensitivity as "sorry" lines on
# stderr, so stderr alone does not mean failure; the exit code does.
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} compile_log]} {
    puts $compile_log
    fail "iverilog failed"
}

if {[catch {exec vvp -n $image} run_log]} {
    puts $run_log
    fail "vvp failed"
}
puts $run_log

if {![regexp {reset_unknown_outputs = (\d+)} $run_log -> unknown]} {
    fail "no reset_unknown_outputs line"
}
if {![regexp {reset_checked_outputs = 440\M} $run_log]} {
    fail "output count does not match the top's ports"
}

# ------------------------------------------------------------------------------
# PPD map
# ------------------------------------------------------------------------------

set map_image [file join $build ppd_map_tb.vvp]
file delete -force $map_image
set map_sources [list [file join $root rtl menip_pkg.sv] [file join $root bench logic reset ppd_map_tb.sv]]
if {[catch {exec iverilog -g2012 -o $map_image {*}$map_sources 2>@1} compile_log]} {
    puts $compile_log
    fail "iverilog failed on the PPD map test"
}
if {[catch {exec vvp -n $map_image} map_log]} {
    puts $map_log
    fail "vvp failed on the PPD map test"
}
puts $map_log
if {![regexp {ppd_map_mismatches = (\d+)} $map_log]} {
    fail "no ppd_map_mismatches line"
}
