#!/usr/bin/env tclsh
# ==============================================================================
# run_bench.tcl        One block bench at one corner, figures to stdout
# ==============================================================================

if {[llength $argv] != 2} {
    puts stderr "usage: run_bench.tcl bench/blocks/NAME.spice tt|ss|ff"
    exit 2
}
lassign $argv deck corner
set root [file normalize [file join [file dirname [info script]] ..]]
set deck [file normalize $deck]
set header [file join $root build models $corner.spice]
foreach file [list $deck $header] {
    if {![file readable $file]} {
        puts stderr "run_bench: cannot read $file"
        exit 1
    }
}

# the deck names the typical header; the copy names the corner's
set in [open $deck]
set text [read $in]
close $in
set count [regsub -all {\.\./\.\./build/models/tt\.spice} $text $header text]
if {$count != 1} {
    puts stderr "run_bench: $deck must include ../../build/models/tt.spice once"
    exit 1
}
regsub -all {\.\./\.\./spice/} $text "$root/spice/" text
set dir [file join $root build work bench [file rootname [file tail $deck]] $corner]
file mkdir $dir
set copy [file join $dir [file tail $deck]]
set out [open $copy w]
puts -nonewline $out $text
close $out

# run and keep only the figures
cd $dir
if {[catch {exec ngspice -b $copy < /dev/null > run.log 2>@1} message]} {
    puts stderr "run_bench: ngspice failed: $message (see $dir/run.log)"
    exit 1
}
set log [open run.log]
set figures 0
foreach line [split [read $log] \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
        puts "$name = $value"
        incr figures
    }
}
close $log
if {$figures == 0} {
    puts stderr "run_bench: no figures printed (see $dir/run.log)"
    exit 1
}
