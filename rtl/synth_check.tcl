# ==============================================================================
# synth_check.tcl        Quick Yosys synthesis check of the logic
# ==============================================================================
# Run as: yosys -c rtl/synth_check.tcl

set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

set sources {}
set list [open [file join $root rtl sources.f]]
foreach line [split [read $list] "\n"] {
    set line [string trim $line]
    if {$line ne ""} {
        lappend sources [file join $root $line]
    }
}
close $list

yosys read_slang {*}$sources --top menip_logic
yosys hierarchy -check -top menip_logic
yosys proc
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr

# ------------------------------------------------------------------------------
# Synthesise
# ------------------------------------------------------------------------------

# ABC's default script runs scorr over two thousand flops for many minutes,
# so a short script maps the gates; the flow maps to cells with its own.
set script [file join [pwd] synth_check.abc]
set handle [open $script w]
puts $handle "strash\ndc2\nmap"
close $handle

yosys synth -top menip_logic -flatten -noabc
yosys abc -script $script
yosys opt_clean

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

yosys select -assert-none t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*
yosys select -assert-none t:\$_DFF_P_ t:\$_DFF_N_ t:\$_DFFE_PP_ t:\$_DFFE_PN_ t:\$_DFFE_NP_ t:\$_DFFE_NN_
yosys check -assert
yosys stat
