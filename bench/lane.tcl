#!/usr/bin/env tclsh
# ==============================================================================
# lane.tcl        Lane bench: levels, stimulus, ngspice run and measurement
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Options and corner
# ------------------------------------------------------------------------------

set codes [file join $root bench lane_codes_tt.txt]
set channel [file join $root channel channel_twisted.spice]
set stop ""
set ui 625e-12
foreach {option value} $argv {
    switch -- $option {
        -codes   { set codes [file normalize $value] }
        -channel { set channel [file normalize $value] }
        -stop    { set stop $value }
        -ui      { set ui $value }
        default  { fail "unknown option $option (options: -codes FILE, -channel FILE, -stop SECONDS, -ui SECONDS)" }
    }
}

# the corner comes from the sign-off: signoff sim signoff/menip.toml lane --corner C
foreach name {HEADER NETLIST DIR CORNER VDD} {
    if {![info exists ::env(SIGNOFF_$name)]} {
        fail "SIGNOFF_$name is not set; run the lane as 'signoff sim signoff/menip.toml lane --corner C'"
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner  $::env(SIGNOFF_CORNER)
set vdd     $::env(SIGNOFF_VDD)
set dir     [file join $::env(SIGNOFF_DIR) lane]
foreach file [list $header $netlist $channel $codes] {
    if {![file readable $file]} { fail "cannot read $file" }
}
puts "lane codes: $codes"

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

file mkdir $dir
foreach {name target} [list models.spice $header cells.spice $netlist channel.spice $channel \
                           aggressor.spice [file join $root bench aggressor.spice] \
                           receive_load.spice [file join $root bench receive_load.spice] \
                           clock_source.spice [file join $root bench clock_source.spice]] {
    set out [open [file join $dir $name] w]
    puts $out ".include $target"
    close $out
}
foreach name {lane.spice lane_levels.spice lane_kick.spice} {
    file copy -force [file join $root bench $name] [file join $dir $name]
}

# the slicers' input-pair offsets, the phase-0 pair's found in the extraction
set places {h0=xfront/high l0=xfront/low h1=xhigh1 l1=xlow1 h2=xhigh2 l2=xlow2 h3=xhigh3 l3=xlow3}
if {[catch {exec $python [file join $root bench slicer_offsets.py] control --netlist $netlist \
                --out [file join $dir offsets.spice] {*}$places 2>@1} message]} {
    fail "slicer offsets: $message"
}

# a shorter run serves debugging only: it compares fewer symbols than the rows ask
set minimum 127
set extra {}
set count {}
if {$stop ne ""} {
    set minimum 16
    set extra [list --run-stop $stop]
    set count [list --count $minimum]
    puts "lane: debugging run to $stop s, $minimum symbols compared"
}
if {[catch {exec $python [file join $root bench lane_stimulus.py] --codes $codes --out $dir --ui $ui \
                {*}$extra} message]} {
    fail "stimulus: $message"
}

# ------------------------------------------------------------------------------
# ngspice with progress
# ------------------------------------------------------------------------------

# CPU seconds of a running process from /proc, 0 when it cannot be read
proc process_cpu {id} {
    if {[catch {open /proc/$id/stat} handle]} { return 0 }
    set fields [split [lindex [split [read $handle] ")"] end]]
    close $handle
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}

# Runs one deck, relays its 'lane: simulated T s of S s' lines with the CPU
# spent and an estimate of the time left, and returns the log's text.
proc simulate {deck log} {
    set command [list stdbuf -oL ngspice -b $deck]
    if {[catch {open "|$command < /dev/null 2>@1" r} channel]} { fail "cannot start ngspice: $channel" }
    set id [lindex [pid $channel] end]
    set out [open $log w]
    set text ""
    set first ""
    while {[gets $channel line] >= 0} {
        puts $out $line
        append text $line "\n"
        if {[regexp {^lane: simulated (\S+) s of (\S+) s} $line -> now end]} {
            set cpu [process_cpu $id]
            set now [expr {$now * 1e9}]
            set end [expr {$end * 1e9}]
            if {$first eq ""} {
                set first [list $now $cpu]
                set left "unknown"
            } else {
                lassign $first start spent
                set rate [expr {($cpu - $spent) / max($now - $start, 1e-3)}]
                set left [format "about %.0f s" [expr {$rate * ($end - $now)}]]
            }
            puts [format "lane: %.1f of %.1f ns simulated, %.0f s of CPU, %s left" $now $end $cpu $left]
            flush stdout
            flush $out
        }
    }
    close $out
    if {[catch {close $channel} message options]} {
        fail "ngspice ended abnormally ([dict get $options -errorcode]), see $log"
    }
    foreach pattern {{(?i)^\s*error\M} {(?i)timestep too small} {(?i)singular matrix} {(?i)simulation\(s\) aborted}} {
        if {[regexp -line $pattern $text line]} { fail "ngspice: [string trim $line] (see $log)" }
    }
    return $text
}

# ngspice's own account of a run: total CPU (its 'elapsed' is getrusage user
# plus system time) and the transient's counts. The chunks print the counts
# so far, so the last line of each name is the run's.
proc usage {text name} {
    set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
    if {$found eq ""} {
        fail "no '$name' in the ngspice log"
    }
    return [lindex $found end]
}

cd $dir

# clock wire levels at this corner, for the clock average's initial value
set text [simulate lane_levels.spice lane_levels.log]
if {![regexp -line {^clock_average_v\s*=\s*(\S+)} $text -> average]} { fail "no clock average (see $dir/lane_levels.log)" }
if {![regexp -line {^clock_level_1_v\s*=\s*(\S+)} $text -> level]} { fail "no clock level (see $dir/lane_levels.log)" }
set levels_cpu [usage $text {Total elapsed time \(seconds\)}]

# the ramp's lift on the average, taken off its initial value so that the
# average sits at the pad mean once the supplies are up
set text [simulate lane_kick.spice lane_kick.log]
if {![regexp -line {^clock_kick_v\s*=\s*(\S+)} $text -> kick] || ![string is double -strict $kick]} {
    fail "no clock kick (see $dir/lane_kick.log)"
}
set levels_cpu [expr {$levels_cpu + [usage $text {Total elapsed time \(seconds\)}]}]
set start [expr {$average - $kick}]
set out [open start.spice w]
puts $out "* clock average at this corner's own levels less the ramp's lift, from"
puts $out "* lane_levels.spice and lane_kick.spice"
puts $out ".ic v(xclock_fe.avg)=$start"
close $out
puts [format "clock_level_1_v = %.4f" $level]
puts [format "clock_average_v = %.4f" $average]
puts [format "clock_kick_v = %.4f" $kick]
puts [format "clock_average_initial_v = %.4f" $start]

# the lane itself
set text [simulate lane.spice lane.log]
if {![file exists lane.dat]} { fail "no waveforms written (see $dir/lane.log)" }
set lane_cpu [usage $text {Total elapsed time \(seconds\)}]
puts "lane run: $corner, [format %.2f [expr {1e-9 / $ui}]] GBd, transistor blocks, codes from [file tail $codes]"
puts [format "cpu_s = %.0f" [expr {$lane_cpu + $levels_cpu}]]
puts [format "lane_cpu_s = %.0f" $lane_cpu]
puts [format "levels_cpu_s = %.0f" $levels_cpu]
puts [format "setup_cpu_s = %.0f" [expr {[usage $text {Netlist loading time}] + \
                                         [usage $text {Subckt and Param expansion time}] + \
                                         [usage $text {Netlist parsing time}]}]]
puts [format "transient_cpu_s = %.0f" [usage $text {Transient analysis time}]]
puts "deck_lines = [usage $text {Number of lines in the deck}]"
puts "equations = [usage $text {Circuit Equations}]"
puts "timepoints = [usage $text {Transient timepoints}]"
puts "rejected_timepoints = [usage $text {Rejected timepoints}]"
puts "iterations = [usage $text {Transient iterations}]"

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

if {[catch {exec $python [file join $root bench lane_measure.py] --dir $dir --vdd $vdd \
                --minimum $minimum {*}$count >@ stdout 2>@ stderr}]} {
    fail "measurement failed"
}
