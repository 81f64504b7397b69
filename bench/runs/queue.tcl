# ==============================================================================
# queue.tcl        ngspice runs, a fixed count at once
# ==============================================================================

namespace eval queue {
    variable jobs 1
    variable waiting {}
    variable running [dict create]
    variable ended [dict create]
}

# ------------------------------------------------------------------------------
# Adding, starting and ending runs
# ------------------------------------------------------------------------------

proc queue::add {name folder deck} {
    variable waiting
    variable running
    variable ended
    if {[dict exists $running $name] || [dict exists $ended $name] || [lsearch -index 0 $waiting $name] >= 0} {
        error "run $name was queued twice"
    }
    lappend waiting [list $name $folder $deck]
    launch
}

# bash's times gives the CPU time of ngspice itself; ngspice's own total is
# wall time, which other load on the machine inflates. ngspice's notes on
# stderr go to their own file: in one file with the buffered stdout they
# could land inside a printed record.
proc queue::launch {} {
    variable jobs
    variable waiting
    variable running
    while {[dict size $running] < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting item]
        lassign $item name folder deck
        set stem [file rootname $deck]
        set script {cd "$1" && ngspice -b "$2" < /dev/null > "$3" 2> "$4"; status=$?; times > times.txt; exit $status}
        set pipe [open |[list bash -c $script bash $folder $deck $stem.log $stem.err] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list queue::finished $name $pipe]
        dict set running $name [list $pipe $folder $deck]
    }
}

proc queue::finished {name pipe} {
    variable running
    variable ended
    read $pipe
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]
    set error ""
    if {$status && [dict get $options -errorcode] ne "NONE"} { set error $message }
    lassign [dict get $running $name] -> folder deck
    dict unset running $name
    dict set ended $name [dict create folder $folder deck $deck error $error]
    launch
}

# ------------------------------------------------------------------------------
# Waiting and stopping
# ------------------------------------------------------------------------------

# folder, deck and error (empty on success) of an ended run
proc queue::wait {name} {
    variable waiting
    variable running
    variable ended
    while {![dict exists $ended $name]} {
        if {![dict exists $running $name] && [lsearch -index 0 $waiting $name] < 0} {
            error "run $name was never queued"
        }
        vwait [namespace current]::ended
    }
    return [dict get $ended $name]
}

# Drops the waiting runs and ends the running ones with their ngspice, so
# that none outlives a failed bench.
proc queue::stop {} {
    variable waiting
    variable running
    set waiting {}
    dict for {name run} $running {
        foreach id [pid [lindex $run 0]] {
            catch {exec pkill -TERM -P $id}
            catch {exec kill -TERM $id}
        }
    }
}
