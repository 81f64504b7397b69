#!/usr/bin/env tclsh
# ==============================================================================
# corner_header.tcl        Model header of one kit corner for own decks
# ==============================================================================

if {[llength $argv] != 1} {
    puts stderr "usage: corner_header.tcl tt|ss|ff"
    exit 2
}
set corner [lindex $argv 0]

# corner table
array set process  {tt tt           ss ss            ff ff}
array set rescap   {tt res_nom      ss res_high      ff res_low}
array set capfile  {tt cap_nom      ss cap_high      ff cap_low}
array set rescapls {tt res_typical__cap_typical ss res_high__cap_high ff res_low__cap_low}
array set vdd      {tt 1.8          ss 1.71          ff 1.89}
array set temp     {tt 27           ss 105           ff -40}
if {![info exists process($corner)]} {
    puts stderr "corner_header.tcl: unknown corner '$corner'"
    exit 2
}
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "corner_header.tcl: PDK_ROOT is not set"
    exit 2
}
set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
if {![file isdirectory $kit/continuous]} {
    puts stderr "corner_header.tcl: no kit models under $kit"
    exit 2
}

# the kit's own section, less the .lib parse
puts "* $corner"
foreach line {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
    puts ".param $line"
}
foreach file [list parameters_fet_$process($corner) parameters_$rescap($corner) parameters_$capfile($corner) \
                  models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
    puts ".include $kit/continuous/$file.spice"
}
puts ".include $kit/corners/$process($corner).spice"
puts ".include $kit/corners/$process($corner)/specialized_cells.spice"
puts ".include $kit/rescap/$rescapls($corner).spice"
puts ".include $kit/rescap/$rescapls($corner)__lin.spice"
puts ".temp $temp($corner)"
puts ".param vdd=$vdd($corner)"
