# ==============================================================================
# build.tcl        Verilator build of the logic with the training library
# ==============================================================================

set logic_root [file normalize [file join [file dirname [info script]] .. ..]]

proc logic_fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Runs a command with its output in a log, bounded by a time-out in seconds
proc logic_run {log seconds args} {
    if {[catch {exec timeout $seconds {*}$args >& $log} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        set channel [open $log]
        set text [read $channel]
        close $channel
        puts stderr [join [lrange [split $text \n] end-40 end] \n]
        if {$code eq "124"} {
            logic_fail "[lindex $args 0] timed out after $seconds s"
        }
        logic_fail "[lindex $args 0] failed: $message"
    }
}

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

# rtl/sources.f gives the compile order, one path a line from the root
proc logic_rtl_sources {} {
    global logic_root
    set list [file join $logic_root rtl sources.f]
    if {![file readable $list]} {
        logic_fail "cannot read $list"
    }
    set channel [open $list]
    set files {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line] || [string match //* $line]} {
            continue
        }
        set path [file join $logic_root $line]
        if {![file readable $path]} {
            logic_fail "rtl/sources.f names $line, which cannot be read"
        }
        lappend files $path
    }
    close $channel
    if {[llength $files] == 0} {
        logic_fail "rtl/sources.f lists no file"
    }
    return $files
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# Returns the bench executable, rebuilt into the folder given
proc logic_build {folder} {
    global logic_root
    file mkdir $folder
    set bench [file join $logic_root bench logic]
    set sw [file join $logic_root sw]
    foreach file [list [file join $sw menip_train.c] [file join $bench bench.cpp] \
                      [file join $bench cases.cpp] [file join $bench standin.cpp]] {
        if {![file readable $file]} {
            logic_fail "cannot read $file"
        }
    }

    # the library is C, so it is compiled apart from the C++ bench
    set library [file join $folder menip_train.o]
    logic_run [file join $folder library.log] 300 \
        gcc -std=c99 -O2 -Wall -Wextra -Werror -I$sw -c [file join $sw menip_train.c] -o $library

    set objects [file join $folder obj]
    logic_run [file join $folder verilator.log] 1800 \
        verilator --cc --exe --build -j 2 -O2 -Wno-fatal -Wno-DECLFILENAME \
        --top-module menip_logic -Mdir $objects -o menip_logic_bench \
        -CFLAGS "-O2 -std=c++17 -I$sw -I$bench" \
        {*}[logic_rtl_sources] \
        [file join $bench bench.cpp] [file join $bench cases.cpp] [file join $bench standin.cpp] \
        $library
    set executable [file join $objects menip_logic_bench]
    if {![file executable $executable]} {
        logic_fail "the build left no $executable"
    }
    return $executable
}

# Work folder: the sign-off run's own, or build/logic by hand
proc logic_folder {name} {
    global logic_root env
    if {[info exists env(SIGNOFF_DIR)]} {
        return [file join $env(SIGNOFF_DIR) $name]
    }
    return [file join $logic_root build logic $name]
}
