#!/usr/bin/env tclsh
# ==============================================================================
# train.tcl        Training run on one corner's stand-in tables
# ==============================================================================

source [file join [file dirname [info script]] build.tcl]

set usage "usage: train.tcl -tables TABLES -codes-in CODES -codes-out CODES \[-trace TRACE\] \[-dir FOLDER\]\
    \[-executable BENCH\]"
set options [dict create -tables "" -codes-in "" -codes-out "" -trace "" -dir "" -executable ""]
foreach {option value} $argv {
    if {![dict exists $options $option] || $value eq ""} {
        logic_fail $usage
    }
    dict set options $option [file normalize $value]
}
foreach option {-tables -codes-in -codes-out} {
    if {[dict get $options $option] eq ""} {
        logic_fail $usage
    }
}
foreach option {-tables -codes-in} {
    if {![file readable [dict get $options $option]]} {
        logic_fail "cannot read [dict get $options $option]"
    }
}

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

set folder [dict get $options -dir]
if {$folder eq ""} {
    set folder [logic_folder train]
}
# a bench built beforehand by compile.tcl is taken as it is
set executable [dict get $options -executable]
if {$executable eq ""} {
    set executable [logic_build [file join $folder build]]
} elseif {![file executable $executable]} {
    logic_fail "$executable is not an executable"
}

set command [list $executable train [dict get $options -tables] [dict get $options -codes-in] \
                 [dict get $options -codes-out]]
if {[dict get $options -trace] ne ""} {
    lappend command [dict get $options -trace]
}

# a failed step exits 1 with its name printed, which is passed on
set log [file join $folder train.log]
set status [catch {exec timeout 600 {*}$command >& $log} message outcome]
set channel [open $log]
puts -nonewline [read $channel]
close $channel
if {$status} {
    set code [lindex [dict get $outcome -errorcode] end]
    if {$code eq "124"} {
        logic_fail "training run timed out"
    }
    logic_fail "training run failed: $message"
}
