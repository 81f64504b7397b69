#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl        Logic bench: Verilator cases and Icarus reset test
# ==============================================================================

source [file join [file dirname [info script]] build.tcl]

set tables [file join $logic_root tests cases tables_tt_hand.txt]
foreach {option value} $argv {
    switch -- $option {
        -tables { set tables [file normalize $value] }
        default { logic_fail "unknown option $option" }
    }
}
if {![file readable $tables]} {
    logic_fail "cannot read $tables"
}

# Figures printed by a run's log, each of the names given required
proc logic_figures {log names} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (-?\[0-9\]+)\$" $text -> value]} {
            logic_fail "no figure $name in $log"
        }
        dict set figures $name $value
    }
    return $figures
}

proc logic_relay {log} {
    set channel [open $log]
    foreach line [split [string trimright [read $channel]] \n] {
        if {![regexp {^[a-z_]+ = } $line]} {
            puts $line
        }
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Verilator cases
# ------------------------------------------------------------------------------

set folder [logic_folder bench]
set executable [logic_build $folder]
set log [file join $folder cases.log]
logic_run $log 900 $executable cases $tables
logic_relay $log
set cases [logic_figures $log {failures map_rows unreachable_trim_flagged}]

# ------------------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------------------

set reset_sources [lsort [glob -nocomplain -directory [file join $logic_root bench logic reset] *.sv]]
if {[llength $reset_sources] == 0} {
    logic_fail "no reset test in bench/logic/reset"
}
set image [file join $folder reset.vvp]
logic_run [file join $folder iverilog.log] 300 \
    iverilog -g2012 -s reset_tb -o $image {*}[logic_rtl_sources] {*}$reset_sources
set reset_log [file join $folder reset.log]
logic_run $reset_log 600 vvp -n $image
set reset [logic_figures $reset_log {reset_unknown_outputs}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

foreach name {failures map_rows unreachable_trim_flagged} {
    puts "$name = [dict get $cases $name]"
}
puts "reset_unknown_outputs = [dict get $reset reset_unknown_outputs]"
