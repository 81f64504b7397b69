#!/usr/bin/env tclsh
# ==============================================================================
# block_runs.tcl        Block runs at one corner for the budget model
# ==============================================================================

set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here .. ..]]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "block_runs: $message"
    if {[namespace exists queue]} { queue::stop }
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} in]} { fail "cannot read $path" }
    set text [read $in]
    close $in
    return $text
}

proc write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

set dir ""
set codes ""
set trims ""
set tables ""
set summer ""
set ui 625e-12
set jobs 3
foreach {option value} $argv {
    switch -- $option {
        -dir    { set dir [file normalize $value] }
        -codes  { set codes [file normalize $value] }
        -trims  { set trims [file normalize $value] }
        -tables { set tables [file normalize $value] }
        -summer { set summer [file normalize $value] }
        -ui     { set ui $value }
        -jobs   { set jobs $value }
        default { fail "unknown option $option" }
    }
}
if {![string is double -strict $ui] || $ui < 2e-10 || $ui > 2e-9} { fail "-ui $ui: expected a UI in seconds" }
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 16} { fail "-jobs $jobs: expected 1 to 16 runs at once" }

# the corner comes from the sign-off: the budget and lane benches run this
# script, or by hand 'signoff sim signoff/menip.toml budget --corner C'
foreach name {DIR HEADER NETLIST CORNER TEMP} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not set; run through 'signoff sim signoff/menip.toml budget --corner C'"
    }
}
set corner  $::env(SIGNOFF_CORNER)
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set temp    $::env(SIGNOFF_TEMP)
if {$dir eq ""} { set dir [file join $::env(SIGNOFF_DIR) block_runs] }
file mkdir $dir
foreach file [list $header $netlist] {
    if {![file readable $file]} { fail "cannot read $file" }
}

# ------------------------------------------------------------------------------
# ngspice runs, at most $jobs at once
# ------------------------------------------------------------------------------

# Every run reads the corner through models.spice, the cells through
# cells.spice and the line rate through rate.spice, and works in its own
# folder, emptied first, so nothing is reused from an earlier run. submit
# queues a run and collect reads its log once it has ended.
source [file join $here queue.tcl]
set queue::jobs $jobs

proc submit {name deck models {extra {}}} {
    global dir netlist here ui
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder models.spice] ".include $models\n"
    write_file [file join $folder cells.spice] ".include $netlist\n"
    write_file [file join $folder rate.spice] ".param ui=$ui\n.csparam ui=$ui\n"
    foreach {file text} $extra {
        write_file [file join $folder $file] $text
    }
    file copy [file join $here $deck] $folder
    queue::add $name $folder $deck
}

proc collect {name} {
    if {[catch {queue::wait $name} run]} { fail $run }
    set folder [dict get $run folder]
    set deck [dict get $run deck]
    set log [file join $folder [file rootname $deck].log]
    set messages [file join $folder [file rootname $deck].err]
    set text [read_file $log]
    set notes [read_file $messages]
    set times [read_file [file join $folder times.txt]]
    if {![regexp {\n(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s} $times -> um us sm ss]} {
        fail "$name: no CPU time from bash"
    }
    write_file [file join $folder cpu.txt] [format "%.3f\n" [expr {60 * $um + $us + 60 * $sm + $ss}]]
    if {[dict get $run error] ne ""} {
        fail "$name: ngspice failed: [dict get $run error] (see $log)"
    }
    foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)singular matrix} {(?i)simulation\(s\) aborted}} {
        if {[regexp -line $pattern "$text\n$notes" line]} { fail "$name: $line (see $log and $messages)" }
    }
    return $text
}

proc simulate {name deck models {extra {}}} {
    submit $name $deck $models $extra
    return [collect $name]
}

# The sign-off draws no mismatch in a corner run. The comparator's seeds are
# the kit's own mismatch switch in a copy of this corner's header, with fixed
# seeds, so each is one mismatch sample at exactly this corner.
proc mismatch_header {seed} {
    global header dir
    set text [read_file $header]
    if {[regsub -all {(?m)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text ".param MC_MM_SWITCH=1" text] != 1} {
        fail "the corner header does not set MC_MM_SWITCH=0 once"
    }
    if {![regsub -all {(?m)^(\.option.*\mseed=)\d+} $text "\\1$seed" text]} {
        append text ".option seed=$seed\n"
    }
    set path [file join $dir mismatch_seed$seed.spice]
    write_file $path $text
    return $path
}

# ------------------------------------------------------------------------------
# Slicer runs of the lane's eight instances
# ------------------------------------------------------------------------------

# h0 and l0 are the drawn front end's pair, the others schematic rx_slicer
# instances. Both front slicers carry their offsets in every front run.
set slicers {h0 h1 h2 h3 l0 l1 l2 l3}
set curve_codes {0 127 1 2 4 8 16 32 64 63}

# The alter block that puts the offsets of bench/slicer_offsets.txt on the
# input devices, found in this corner's netlist.
proc offsets_text {places} {
    global python root dir netlist
    set path [file join $dir offsets_[join [lmap place $places {lindex [split $place =] 0}] _].spice]
    if {[catch {exec $python [file join $root bench slicer_offsets.py] control --netlist $netlist \
                    --out $path {*}$places 2>@1} message]} {
        fail "slicer offsets: $message"
    }
    return [read_file $path]
}

proc search_text {codes wide {front {}}} {
    set text "* codes searched, written by block_runs.tcl\n.control\nset codes = ( $codes )\nset wide = $wide\n"
    if {$front ne ""} {
        lassign $front slicer other
        if {[string index $slicer 0] eq "h"} {
            append text "set searched = th\nset idle = tl\nset sign = 1\nset output = h\n"
        } else {
            append text "set searched = tl\nset idle = th\nset sign = -1\nset output = l\n"
        }
        append text "set other = $other\n"
    }
    return "$text.endc\n"
}

# Queues a run of a lane slicer at the given codes; other is the code of the
# other front slicer, which decides on the same inputs.
proc slicer_run {folder slicer codes wide other} {
    global header common
    set levels [list levels.spice ".param cm=$common\n"]
    if {$slicer in {h0 l0}} {
        set offsets [offsets_text {h0=xfront/high l0=xfront/low}]
        submit $folder front_slicer.spice $header [concat $levels \
            [list offsets.spice $offsets search.spice [search_text $codes $wide [list $slicer $other]]]]
    } else {
        set offsets [offsets_text [list $slicer=xdut]]
        submit $folder slicer.spice $header [concat $levels \
            [list offsets.spice $offsets search.spice [search_text $codes $wide]]]
    }
}

proc summer_common {text} {
    if {![regexp -line {^cm\s+(\S+)\s*$} $text -> common] || ![string is double -strict $common]} {
        fail "summer: no output common mode in its log"
    }
    return $common
}

proc run_python {args} {
    global python here ui
    if {[catch {exec $python [file join $here block_params.py] --ui $ui {*}$args >@ stdout 2>@ stderr}]} {
        fail "measurement failed"
    }
}

# ------------------------------------------------------------------------------
# Driver at trained codes
# ------------------------------------------------------------------------------

if {$codes ne ""} {
    set values [dict create]
    foreach line [split [read_file $codes] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        if {[llength $line] != 2} { fail "$codes: expected 'name value': $line" }
        dict set values {*}$line
    }
    set text ""
    foreach name {zp zn} {
        if {![dict exists $values $name]} { fail "$codes: no $name" }
        set code [dict get $values $name]
        if {![string is integer -strict $code] || $code < 0 || $code > 63} { fail "$codes: $name = $code" }
        for {set bit 0} {$bit < 6} {incr bit} {
            append text ".param ${name}$bit=[expr {($code >> $bit) & 1}]\n"
        }
    }
    simulate driver driver.spice $header [list codes.spice $text]
    run_python --dir $dir --corner $corner --temp $temp --driver
    exit 0
}

# ------------------------------------------------------------------------------
# Slicers at trained codes
# ------------------------------------------------------------------------------

if {$trims ne ""} {
    if {$tables eq ""} { fail "-trims needs -tables" }
    set values [dict create]
    foreach line [split [read_file $trims] \n] {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} { continue }
        if {[llength $line] != 2} { fail "$trims: expected 'name value': $line" }
        dict set values {*}$line
    }
    foreach slicer $slicers {
        set name t$slicer
        if {![dict exists $values $name]} { fail "$trims: no $name" }
        set code [dict get $values $name]
        if {![string is integer -strict $code] || $code < 0 || $code > 127} { fail "$trims: $name = $code" }
        dict set trained $slicer $code
    }
    # The lane bench gives the log of its block runs' summer, which ran this
    # deck at this corner already.
    if {$summer ne ""} {
        set common [summer_common [read_file $summer]]
    } else {
        submit summer summer.spice $header
        set common [summer_common [collect summer]]
    }
    foreach slicer $slicers {
        set other [dict get $trained [expr {[string index $slicer 0] eq "h" ? "l0" : "h0"}]]
        slicer_run trim_$slicer $slicer [dict get $trained $slicer] 1 $other
    }
    foreach slicer $slicers {
        collect trim_$slicer
    }
    run_python --dir $dir --corner $corner --temp $temp --trims $trims --tables $tables
    exit 0
}

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# Runs are queued as soon as their inputs are known. The edge run alone takes
# over a quarter of the CPU and gates the model, so it starts as soon as
# calibration has given its codes.
submit summer summer.spice $header
submit driver_legs driver_legs.spice $header
submit impedance impedance.spice $header
for {set seed 1} {$seed <= 8} {incr seed} {
    submit comparator/seed$seed comparator.spice [mismatch_header $seed]
}
foreach name {driver_legs impedance} {
    collect $name
}
for {set seed 1} {$seed <= 8} {incr seed} {
    collect comparator/seed$seed
}

# transmit edge at the codes that the impedance search gives, for the model's
# pulse source
set load [file join $dir edge_load.spice]
run_python --dir $dir --corner $corner --temp $temp --edge-load $load
submit edge edge.spice $header [list load.spice [read_file $load]]

# the clock wire is terminated at the pull-down code that calibration finds,
# as in the lane
set termination [file join $dir termination.spice]
run_python --dir $dir --corner $corner --temp $temp --termination $termination
set termination [list termination.spice [read_file $termination]]
submit clock_line clock_line.spice $header
submit clock clock.spice $header $termination
submit clock_duty clock_duty.spice $header $termination

# the slicer works at the summer's output common mode
set common [summer_common [collect summer]]
set text [simulate slicer slicer.spice $header [list levels.spice ".param cm=$common\n" \
              offsets.spice "* no offset: the design's own curve\n" search.spice [search_text $curve_codes 2]]]
if {![regexp -line {^trim 64 threshold\s+(\S+)\s*$} $text -> threshold] || ![string is double -strict $threshold]} {
    fail "slicer: no threshold at code 64 in its log"
}
foreach slicer $slicers {
    slicer_run slicer_$slicer $slicer $curve_codes 2 64
}

submit slicer_clock slicer_clock.spice $header [list levels.spice ".param cm=$common threshold=$threshold\n"]
submit slicer_aperture slicer_aperture.spice $header [list levels.spice ".param cm=$common threshold=$threshold\n"]
foreach name [concat [lmap slicer $slicers {string cat slicer_ $slicer}] \
                  {slicer_clock slicer_aperture clock_line clock clock_duty}] {
    collect $name
}
run_python --dir $dir --corner $corner --temp $temp

collect edge
run_python --dir $dir --corner $corner --temp $temp --edge
puts "params: [file join $dir params.json]"
