#!/usr/bin/env tclsh
# ==============================================================================
# compile.tcl        Verilator build of the logic bench alone
# ==============================================================================

source [file join [file dirname [info script]] build.tcl]

if {[llength $argv] != 1} {
    logic_fail "usage: compile.tcl FOLDER"
}
puts "executable: [logic_build [file normalize [lindex $argv 0]]]"
