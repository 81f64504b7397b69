#!/usr/bin/env tclsh
# ==============================================================================
# follow_logs.tcl        Progress of a running bench from its logs
# ==============================================================================

# Figures (name = value) and ngspice's routine notes are left out, because
# signoff sim prints the figures itself when the bench ends.

if {[llength $argv] < 2 || ![string is integer -strict [lindex $argv 0]]} {
    puts stderr "usage: follow_logs.tcl PID PATTERN..."
    exit 2
}
set process  [lindex $argv 0]
set patterns [lrange $argv 1 end]

set skip {^\s*$|^[A-Za-z0-9_.]+ = |^Note: |^option |^Using |^Doing analysis|^No\. of Data Rows|^Circuit: |^Warning: redefinition }

fconfigure stdout -encoding iso8859-1

# ------------------------------------------------------------------------------
# Poll
# ------------------------------------------------------------------------------

# A process that has ended stays a zombie until its parent waits for it.
proc alive {process} {
    if {[catch {open /proc/$process/stat r} channel]} {
        return 0
    }
    set stat [read $channel]
    close $channel
    set state [lindex [string range $stat [expr {[string last ")" $stat] + 1}] end] 0]
    return [expr {$state ne "Z" && $state ne "X"}]
}

proc show {path} {
    global offset skip
    if {![info exists offset($path)]} {
        set offset($path) 0
        puts "follow: $path"
    }
    if {[catch {open $path r} channel]} {
        return
    }
    fconfigure $channel -encoding iso8859-1
    seek $channel $offset($path)
    set text [read $channel]
    close $channel

    # keep a partial last line for the next poll
    set end [string last "\n" $text]
    if {$end < 0} {
        return
    }
    incr offset($path) [expr {$end + 1}]
    foreach line [split [string range $text 0 [expr {$end - 1}]] "\n"] {
        if {![regexp $skip $line]} {
            puts $line
        }
    }
    flush stdout
}

while 1 {
    set running [alive $process]
    foreach pattern $patterns {
        foreach path [lsort [glob -nocomplain -- $pattern]] {
            show $path
        }
    }
    if {!$running} {
        break
    }
    after 2000
}
