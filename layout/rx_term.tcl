# ==============================================================================
# rx_term.tcl        Termination leg: poly array, switches, guard ring
# ==============================================================================

set out [expr {[info exists env(MENIP_LAYOUT)] ? $env(MENIP_LAYOUT) : "build/layout"}]
file mkdir $out
cd $out

drc off
snap internal
cellname rename (UNNAMED) rx_term

# ------------------------------------------------------------------------------
# Helpers, all coordinates in um
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with metal1 and metal2 a little wider than the cut array
proc via1 {x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect m2 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via1 $x1 $y1 $x2 $y2
}

proc mcon {x1 y1 x2 y2} {
    rect li $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect mcon $x1 $y1 $x2 $y2
}

# Places a kit device with its bounding box centred on (x, y). A turned
# device is rotated a quarter turn clockwise, so its gate ends face left
# and right and its source and drain stripes run along x.
proc place {device name parameters x y {turn 0}} {
    box 0 0 0 0
    set values [dict merge [sky130::${device}_defaults] $parameters]
    magic::gencell sky130::$device $name {*}$values
    select cell $name
    if {$turn} { rotate 90 }
    set bounds [box values]
    set width  [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
    move to [um [expr {$x - $width / 2}]] [um [expr {$y - $height / 2}]]
    select clear
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# poly unit of the schematic and its drawn pitch
set unit_l     4.6
set pitch_x    1.89
set pitch_y    [expr {$unit_l + 4.68}]
set pad_half   0.655
set pad_inner  [expr {$unit_l / 2 - 0.055}]
set pad_outer  [expr {$unit_l / 2 + 2.05}]
set unit_half  [expr {$unit_l / 2 + 2.08}]

# switch fingers, and how far a finger's gate end lies past that of a
# 1.6 um finger
set finger     0.48
set switch_w   3.2
set reach      [expr {($switch_w - 1.6) / 2}]

# rows from the bottom: D holds weights 8, 4, 2, 1 and a spare, C weight 16,
# B and A weight 32; slot 0 and slot 17 of every row are dummies
set array_x    7.5
set array_y    [expr {6.2 + 2 * $reach}]
set row_d      [expr {$array_y + $unit_half}]
set row_c      [expr {$row_d + $pitch_y}]
set row_b      [expr {$row_c + $pitch_y}]
set row_a      [expr {$row_b + $pitch_y}]
set array_top  [expr {$row_a + $unit_half}]

proc slot {index} {
    global array_x pitch_x
    return [expr {$array_x + 0.705 + $index * $pitch_x}]
}

# switch column right of the array, bottom switch row under row D
set column_x   [expr {[slot 17] + 0.705 + 2.06 + $reach}]
set n5_y       [expr {$row_b - $pad_inner + 6.585}]
set n4_y       [expr {$row_c + $pad_inner - 0.835}]
set switch_y   [expr {3.94 + $reach}]

# cell edges
set width      [expr {$column_x + 3.0 + $reach}]
set height     [expr {$array_top + 3.7}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

place sky130_fd_pr__res_high_po_1p41 units [list l $unit_l nx 18 m 4 guard 0] \
    [expr {$array_x + 16.77}] [expr {$array_y + 2 * $pitch_y - 0.26}]

set tap_x 4.0
set tap_y [expr {$row_a + 0.3}]
# 0.51 um is the shortest tap the rules allow (drawn 0.35 um between contacts)
place sky130_fd_pr__res_high_po_5p73 tap_resistor {l 0.51 guard 0} $tap_x $tap_y

set switch_parameters [list w $switch_w l 0.15 guard 0]
place sky130_fd_pr__nfet_01v8 switch5 [dict merge $switch_parameters {nf 32}] $column_x $n5_y 1
place sky130_fd_pr__nfet_01v8 switch4 [dict merge $switch_parameters {nf 16}] $column_x $n4_y 1

# bottom row, each switch under its group of row D
set bottom_switches {3 8 4.5   2 4 10.5   1 2 13.5   0 1 15}
foreach {bit fingers centre} $bottom_switches {
    place sky130_fd_pr__nfet_01v8 switch$bit [dict merge $switch_parameters [list nf $fingers]] \
        [slot $centre] $switch_y
}

# ------------------------------------------------------------------------------
# Guard ring and rails
# ------------------------------------------------------------------------------

set ring_x1  0.0
set ring_y1  1.4
set ring_x2  $width
set ring_y2  [expr {$height - 0.9}]
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 0.6}] \
        $ring_x1 [expr {$ring_y2 - 0.6}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 0.6}] $ring_y2 \
        [expr {$ring_x2 - 0.6}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
foreach {x1 y1 x2 y2} [list \
        0.215 [expr {$ring_y1 + 0.215}] [expr {$width - 0.215}] [expr {$ring_y1 + 0.385}] \
        0.215 [expr {$ring_y2 - 0.385}] [expr {$width - 0.215}] [expr {$ring_y2 - 0.215}] \
        0.215 [expr {$ring_y1 + 0.215}] 0.385 [expr {$ring_y2 - 0.215}] \
        [expr {$width - 0.385}] [expr {$ring_y1 + 0.215}] [expr {$width - 0.215}] [expr {$ring_y2 - 0.215}]] {
    rect psc $x1 $y1 $x2 $y2
}

rect m2 0 1.1 $width 2.3
rect m2 0 [expr {$height - 1.2}] $width $height

# ring to the vss rail, between the code lines
foreach x [list 1.5 6.0 [slot 6] [slot 12] [slot 17] [expr {$column_x - 0.5}]] {
    mcon [expr {$x - 0.4}] [expr {$ring_y1 + 0.2}] [expr {$x + 0.4}] [expr {$ring_y1 + 0.4}]
    via1 [expr {$x - 0.4}] [expr {$ring_y1 + 0.17}] [expr {$x + 0.4}] [expr {$ring_y1 + 0.43}]
}

# ------------------------------------------------------------------------------
# Pad: trunk, buses and tap resistor
# ------------------------------------------------------------------------------

# The pad net carries the whole wire, so it stays on metal2 at least 4.7 um
# wide from the left edge to every unit.
set bus_cd_y1 [expr {$row_d + $pad_inner}]
set bus_cd_y2 [expr {$row_c - $pad_inner}]
set bus_ab_y1 [expr {$row_b + $pad_inner}]
set bus_ab_y2 [expr {$row_a - $pad_inner}]
rect m2 0 $bus_cd_y1 [expr {[slot 16] + $pad_half}] $bus_cd_y2
rect m2 0 $bus_ab_y1 [expr {[slot 16] + $pad_half}] $bus_ab_y2
rect m2 0 $bus_cd_y1 5.4 [expr {$tap_y - 0.4}]

proc pad_via {index centre side} {
    global pad_inner pad_outer
    set x [slot $index]
    if {$side eq "top"} {
        via1 [expr {$x - 0.5}] [expr {$centre + $pad_inner + 0.15}] [expr {$x + 0.5}] [expr {$centre + $pad_outer - 0.15}]
    } else {
        via1 [expr {$x - 0.5}] [expr {$centre - $pad_outer + 0.15}] [expr {$x + 0.5}] [expr {$centre - $pad_inner - 0.15}]
    }
}
for {set index 1} {$index <= 16} {incr index} {
    if {$index <= 15} { pad_via $index $row_d top }
    pad_via $index $row_c bottom
    pad_via $index $row_b top
    pad_via $index $row_a bottom
}

via1 [expr {$tap_x - 2.6}] [expr {$tap_y - 2.1}] [expr {$tap_x + 1.0}] [expr {$tap_y - 0.5}]

# tap line along the top to the right edge
set tap_line_y1 [expr {$array_top + 1.1}]
set tap_line_y2 [expr {$array_top + 2.0}]
rect m1 [expr {$tap_x - 2.6}] [expr {$tap_y + 0.3}] [expr {$tap_x - 1.0}] $tap_line_y2
via1 [expr {$tap_x - 2.5}] [expr {$tap_line_y1 + 0.1}] [expr {$tap_x - 1.1}] [expr {$tap_line_y2 - 0.1}]
rect m2 [expr {$tap_x - 2.6}] $tap_line_y1 $width $tap_line_y2

# ------------------------------------------------------------------------------
# Unit ends on the switch side
# ------------------------------------------------------------------------------

proc band {first last centre side} {
    global pad_half pad_inner pad_outer
    if {$side eq "top"} {
        set y1 [expr {$centre + $pad_inner}]
        set y2 [expr {$centre + $pad_outer}]
    } else {
        set y1 [expr {$centre - $pad_outer}]
        set y2 [expr {$centre - $pad_inner}]
    }
    rect m1 [expr {[slot $first] - $pad_half}] $y1 [expr {[slot $last] + $pad_half}] $y2
}

band 1 16 $row_a top
band 1 16 $row_b bottom
band 1 16 $row_c top
foreach {first last} {1 8  9 12  13 14  15 15} {
    band $first $last $row_d bottom
}

# dummies, both ends on the ring
foreach index {0 17} {
    set x [slot $index]
    rect m1 [expr {$x - $pad_half}] [expr {$row_d - $pad_outer}] [expr {$x + $pad_half}] [expr {$ring_y2 - 0.15}]
    mcon [expr {$x - 0.45}] [expr {$ring_y2 - 0.45}] [expr {$x + 0.45}] [expr {$ring_y2 - 0.2}]
}
rect m1 [expr {[slot 16] - $pad_half}] [expr {$row_d - $pad_outer}] [expr {[slot 17] + $pad_half}] [expr {$row_d + $pad_outer}]

# ------------------------------------------------------------------------------
# Switch column: weights 32 and 16
# ------------------------------------------------------------------------------

# Stripe s of a turned switch lies at y = centre - (s - nf/2) * finger.
# Odd stripes are drains, even stripes sources, and the gate contacts of
# odd fingers face right.
proc column_switch {centre fingers} {
    global column_x finger reach
    set half [expr {$fingers / 2.0}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set y [expr {$centre - ($stripe - $half) * $finger}]
        if {$stripe % 2} {
            via1 [expr {$column_x - 0.55}] [expr {$y - 0.13}] [expr {$column_x - 0.29}] [expr {$y + 0.13}]
        } else {
            via1 [expr {$column_x + 0.29}] [expr {$y - 0.13}] [expr {$column_x + 0.55}] [expr {$y + 0.13}]
        }
    }
    set drain_top    [expr {$centre + ($half - 1) * $finger + 0.16}]
    set drain_bottom [expr {$centre - ($half - 1) * $finger - 0.16}]
    rect m2 [expr {$column_x - 0.7}] $drain_bottom [expr {$column_x - 0.14}] $drain_top

    set gate_top    [expr {$centre + ($fingers - 1) / 2.0 * $finger + 0.165}]
    set gate_bottom [expr {$centre - ($fingers - 1) / 2.0 * $finger - 0.165}]
    rect poly [expr {$column_x + 0.91 + $reach}] $gate_bottom [expr {$column_x + 1.24 + $reach}] $gate_top
    set odd_top    [expr {$centre - (1 - ($fingers - 1) / 2.0) * $finger + 0.145}]
    set odd_bottom [expr {$centre - ($fingers - 1 - ($fingers - 1) / 2.0) * $finger - 0.145}]
    rect m1 [expr {$column_x + 0.96 + $reach}] $odd_bottom [expr {$column_x + 1.19 + $reach}] $odd_top
    set even_top    [expr {$centre + ($fingers - 1) / 2.0 * $finger + 0.145}]
    set even_bottom [expr {$centre - ($fingers - 2 - ($fingers - 1) / 2.0) * $finger - 0.145}]
    rect m1 [expr {$column_x - 1.19 - $reach}] $even_bottom [expr {$column_x - 0.96 - $reach}] $even_top
    return [list $drain_bottom $drain_top $odd_bottom]
}

lassign [column_switch $n5_y 32] n5_drain_bottom n5_drain_top n5_gate_bottom
lassign [column_switch $n4_y 16] n4_drain_bottom n4_drain_top n4_gate_bottom

# source spine to the vss rail
rect m2 [expr {$column_x + 0.14}] 1.1 [expr {$column_x + 1.2}] [expr {$n5_y + 16 * $finger + 0.16}]

# unit ends of rows A and B to weight 32, row C to weight 16
proc link {y1 y2} {
    global column_x
    via1 [expr {[slot 16] - 0.5}] $y1 [expr {[slot 16] + 0.5}] $y2
    rect m2 [expr {[slot 16] - 0.5}] $y1 [expr {$column_x - 0.14}] $y2
}
link [expr {$row_a + $pad_inner + 0.28}] [expr {$row_a + $pad_inner + 1.78}]
link [expr {$n5_drain_bottom - 0.05}] [expr {$row_b - $pad_inner - 0.18}]
link [expr {$row_c + $pad_inner + 0.28}] [expr {$row_c + $pad_inner + 1.78}]

# weight 32's drain runs on up to the row A link
rect m2 [expr {$column_x - 0.7}] $n5_drain_top [expr {$column_x - 0.14}] [expr {$row_a + $pad_inner + 1.78}]

# ------------------------------------------------------------------------------
# Bottom switch row: weights 8, 4, 2 and 1
# ------------------------------------------------------------------------------

# Stripe s lies at x = centre + (s - nf/2) * finger. The gate contacts of
# even fingers face down, where the code line leaves for the bottom edge.
set code_lines {}
foreach {bit fingers centre} $bottom_switches {
    set x0 [slot $centre]
    set half [expr {$fingers / 2.0}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {$x0 + ($stripe - $half) * $finger}]
        if {$stripe % 2} {
            via1 [expr {$x - 0.13}] [expr {$switch_y + 0.29}] [expr {$x + 0.13}] [expr {$switch_y + 0.55}]
        } else {
            via1 [expr {$x - 0.13}] [expr {$switch_y - 0.55}] [expr {$x + 0.13}] [expr {$switch_y - 0.29}]
        }
    }
    set last_odd [expr {$fingers % 2 ? $fingers : $fingers - 1}]
    set drain_left  [expr {$x0 + (1 - $half) * $finger - 0.16}]
    set drain_right [expr {$x0 + ($last_odd - $half) * $finger + 0.16}]
    set source_left  [expr {$x0 - $half * $finger - 0.16}]
    set source_right [expr {$x0 + $half * $finger + 0.16}]
    rect m2 $drain_left [expr {$switch_y + 0.14}] $drain_right [expr {$row_d - $pad_inner - 0.28}]
    via1 [expr {max($drain_left, [slot $centre] - 0.5)}] [expr {$row_d - $pad_outer + 0.225}] \
        [expr {min($drain_right, [slot $centre] + 0.5)}] [expr {$row_d - $pad_inner - 0.38}]
    rect m2 $source_left 1.1 $source_right [expr {$switch_y - 0.14}]

    set first [expr {$x0 - ($fingers - 1) / 2.0 * $finger}]
    set last  [expr {$x0 + ($fingers - 1) / 2.0 * $finger}]
    set last_even [expr {$first + 2 * int(($fingers - 1) / 2) * $finger}]
    rect poly [expr {$first - 0.165}] [expr {$switch_y - 1.24 - $reach}] [expr {$last + 0.165}] [expr {$switch_y - 0.91 - $reach}]
    rect m1 [expr {$first - 0.145}] [expr {$switch_y - 1.19 - $reach}] [expr {$last_even + 0.145}] [expr {$switch_y - 0.96 - $reach}]
    if {$fingers == 1} {
        set top_left  [expr {$x0 - 0.3}]
        set top_right [expr {$x0 + 0.3}]
    } else {
        set top_left  [expr {$first + $finger - 0.3}]
        set top_right [expr {$first + (2 * int($fingers / 2) - 1) * $finger + 0.3}]
    }
    rect m1 $top_left [expr {$switch_y + 0.96 + $reach}] $top_right [expr {$switch_y + 1.19 + $reach}]
    lappend code_lines $bit $first [expr {$switch_y - 0.96 - $reach}] 0.115 $first
}

# column code lines run down the right side, weight 32 outside weight 16
lappend code_lines 4 [expr {$column_x + 1.075 + $reach}] $n4_gate_bottom 0.115 [expr {$column_x + 0.95 + $reach}]
rect m1 [expr {$column_x + 0.96 + $reach}] $n5_y [expr {$column_x + 1.85 + $reach}] [expr {$n5_y + 0.3}]
lappend code_lines 5 [expr {$column_x + 1.7 + $reach}] [expr {$n5_y + 0.3}] 0.15 [expr {$column_x + 1.85 + $reach}]

# ------------------------------------------------------------------------------
# Code lines and ports
# ------------------------------------------------------------------------------

foreach {bit x top half pad_x} $code_lines {
    rect m1 [expr {$x - $half}] 0.15 [expr {$x + $half}] $top
    via1 [expr {$x - 0.13}] 0.27 [expr {$x + 0.13}] 0.53
    rect m2 [expr {$pad_x - 0.35}] 0 [expr {$pad_x + 0.35}] 0.8
    label zn$bit c m2
}

box 0um [um $bus_cd_y1] 1um [um $bus_ab_y2]
label pad c m2
box [um [expr {$width - 1}]] [um $tap_line_y1] [um $width] [um $tap_line_y2]
label tap c m2
box 0um 1.1um [um $width] 2.3um
label vss c m2
box 0um [um [expr {$height - 1.2}]] [um $width] [um $height]
label vdd c m2

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

select top cell
puts "rx_term: bounding box [box values] (internal units of 5 nm)"
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "rx_term: DRC [llength $boxes] x $why, first at [lmap v [lindex $boxes 0] {expr {$v / 200.0}}] um"
}
puts "rx_term: DRC errors $errors"
writeall force
gds write rx_term.gds
quit -noprompt
