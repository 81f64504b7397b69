# ==============================================================================
# rx_summer.tcl        Degenerated PMOS summer drawn in Magic
# ==============================================================================

# Coordinates are in um about the cell's horizontal axis, with the p side
# above and the n side below. The helpers lift them by the half height, so
# the cell's lower-left corner is at the origin.

drc off
snap internal
cellname rename (UNNAMED) rx_summer

set out [expr {[info exists ::env(MENIP_LAYOUT)] ? $::env(MENIP_LAYOUT) : "build/layout"}]
file mkdir $out

set half   31.9
set width  51.6

box 0 0 1um 1um
set unit [lindex [box values] 2]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    global half
    box ${x1}um [expr {$y1 + $half}]um ${x2}um [expr {$y2 + $half}]um
    paint $layer
}

# a box and its mirror about the axis
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

# via1 of 0.32 um centred on a point. Its metals run on 0.15 um above and
# below, because Magic's own check does not count the device cells' stripes
# as enclosure of a via drawn in this cell.
proc via {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.31}] [expr {$x + 0.16}] [expr {$y + 0.31}]
    }
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.24}] [expr {$x + 0.17}] [expr {$y + 0.24}]
    rect li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect mcon [expr {$x - 0.12}] [expr {$y - 0.12}] [expr {$x + 0.12}] [expr {$y + 0.12}]
}

# kit device centred on (x, y), turned by angle degrees
proc place {name generator params x y {angle 0}} {
    global half unit
    box 0 0 0 0
    set values [dict merge [sky130::${generator}_defaults] $params]
    magic::gencell sky130::$generator $name {*}$values
    select cell $name
    if {$angle != 0} { clockwise $angle }
    set b [box values]
    set w [expr {double([lindex $b 2] - [lindex $b 0]) / $unit}]
    set h [expr {double([lindex $b 3] - [lindex $b 1]) / $unit}]
    move to [expr {$x - $w / 2}]um [expr {$y + $half - $h / 2}]um
    select clear
}

proc pin {name x1 y1 x2 y2} {
    global half
    rect m2 $x1 $y1 $x2 $y2
    box ${x1}um [expr {$y1 + $half}]um ${x2}um [expr {$y2 + $half}]um
    label $name c metal2
    port make
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# pair rows, tail rows, unit centres
set pairy  8.6
set taily  22.6
set pairx  {6.2 8.4 10.6 12.8 15.0 17.2}
set tailx  11.7

# vertical links on metal1
set xinp   2.9
set xinn   3.8
set xvddl  4.7
set xdn    19.0
set xsp    19.9
set xsn    20.8
set xdp    21.7
set xvddr  22.6
set xbias  23.5

# resistors
set xdeg   27.0
set deg_l  2.8
set deg_y  [expr {$deg_l / 2 + 0.97}]
set xload  36.0
set xlink  29.3
set xser   44.3
set xlift  48.0
set xout   46.4
set xvdds  50.0

# ------------------------------------------------------------------------------
# Wells and guard rings
# ------------------------------------------------------------------------------

rect nwell 1.3 -29.4 25.2 29.4

# n tap ring to vdd, li only so that metal1 can cross it
foreach {x1 y1 x2 y2} {1.6 -29.2 2.2 29.2  24.3 -29.2 24.9 29.2
                       1.6 28.6 24.9 29.2  1.6 -29.2 24.9 -28.6} {
    rect nsd $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {1.77 -29.03 2.03 29.03  24.47 -29.03 24.73 29.03
                       1.77 28.77 24.73 29.03  1.77 -29.03 24.73 -28.77} {
    rect nsc $x1 $y1 $x2 $y2
}

# p tap ring round the cell to vss
set right [expr {$width - 0.6}]
foreach {x1 y1 x2 y2} [list 0 -31.9 0.6 31.9  $right -31.9 $width 31.9 \
                           0 31.3 $width 31.9  0 -31.9 $width -31.3] {
    rect psd $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
}
set inner [expr {$width - 0.43}]
foreach {x1 y1 x2 y2} [list 0.17 -31.73 0.43 31.73  $inner -31.73 [expr {$width - 0.17}] 31.73 \
                           0.17 31.47 $inner 31.73  0.17 -31.73 $inner -31.47] {
    rect psc $x1 $y1 $x2 $y2
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

pin vdd 0 30.7 $width 31.9
pin vss 0 -30.9 $width -29.7

# ring sides to vss under the rail
foreach x [list 0.3 [expr {$width - 0.3}]] {
    mcon $x -30.3
    via $x -30.3
}

# ------------------------------------------------------------------------------
# Input pair, two rows of eight 15 um fingers
# ------------------------------------------------------------------------------

# The row above reads dummy A B B A dummy, where A is xmip (inp, sp, dn) and
# B is xmin. The row below mirrors it with the devices exchanged, so both
# devices share the centre.
set index 0
foreach x $pairx {
    foreach side {1 -1} {
        set name [expr {$side > 0 ? "pair_top_$index" : "pair_bottom_$index"}]
        place $name sky130_fd_pr__pfet_01v8_lvt {w 15 l 0.45 nf 2 guard 0} $x [expr {$side * $pairy}]
    }
    incr index
}

# dummies tied in li to the ring
foreach x [list [lindex $pairx 0] [lindex $pairx end]] {
    pair li [expr {$x - 0.825}] [expr {$pairy + 7.45}] [expr {$x + 0.825}] [expr {$pairy + 7.905}]
}
set x0 [lindex $pairx 0]
set x5 [lindex $pairx end]
pair li 2.2 [expr {$pairy + 7.6}] $x0 [expr {$pairy + 7.9}]
pair li $x5 [expr {$pairy + 7.6}] 24.3 [expr {$pairy + 7.9}]

# row above: bus heights
set busy [dict create sp 13.1 sn 10.1 dn 7.1 dp 4.1]
set mirror [dict create sp sn sn sp dp dn dn dp]

# gate pad rows, outer and inner
set gateout [expr {$pairy + 7.82}]
set gatein  [expr {$pairy - 7.82}]

# A units in the row above, B units below them
foreach {x device} [list [lindex $pairx 1] A [lindex $pairx 2] B [lindex $pairx 3] B [lindex $pairx 4] A] {
    if {$device eq "A"} {
        set source sp; set drain dn; set gatey $gateout
    } else {
        set source sn; set drain dp; set gatey $gatein
    }

    # row above, the gate via on a bar as tall as itself
    rect m1 [expr {$x - 0.575}] [expr {$gatey - 0.16}] [expr {$x + 0.575}] [expr {$gatey + 0.16}]
    rect via1 [expr {$x - 0.16}] [expr {$gatey - 0.16}] [expr {$x + 0.16}] [expr {$gatey + 0.16}]
    via [expr {$x - 0.74}] [dict get $busy $source]
    via [expr {$x + 0.74}] [dict get $busy $source]
    via $x [dict get $busy $drain]

    # row below, the same unit of the other device
    rect m1 [expr {$x - 0.575}] [expr {-$gatey - 0.16}] [expr {$x + 0.575}] [expr {-$gatey + 0.16}]
    rect via1 [expr {$x - 0.16}] [expr {-$gatey - 0.16}] [expr {$x + 0.16}] [expr {-$gatey + 0.16}]
    via [expr {$x - 0.74}] [expr {-[dict get $busy $source]}]
    via [expr {$x + 0.74}] [expr {-[dict get $busy $source]}]
    via $x [expr {-[dict get $busy $drain]}]
}

# gate buses, inp on the outer pads above and the inner pads below
set last [expr {[lindex $pairx 4] + 0.6}]
rect m2 [expr {$xinp - 0.2}] [expr {$gateout - 0.25}] $last [expr {$gateout + 0.25}]
rect m2 [expr {$xinp - 0.2}] [expr {-$gatein - 0.25}] $last [expr {-$gatein + 0.25}]
rect m2 [expr {$xinn - 0.2}] [expr {$gatein - 0.25}] $last [expr {$gatein + 0.25}]
rect m2 [expr {$xinn - 0.2}] [expr {-$gateout - 0.25}] $last [expr {-$gateout + 0.25}]
rect m1 [expr {$xinp - 0.2}] [expr {-$gatein - 0.25}] [expr {$xinp + 0.2}] [expr {$gateout + 0.25}]
rect m1 [expr {$xinn - 0.2}] [expr {-$gateout - 0.25}] [expr {$xinn + 0.2}] [expr {$gatein + 0.25}]
via $xinp $gateout
via $xinp [expr {-$gatein}]
via $xinn $gatein
via $xinn [expr {-$gateout}]

# source and drain buses to the links
set first [expr {[lindex $pairx 1] - 1.0}]
foreach net {sp sn dn dp} {
    set y [dict get $busy $net]
    set other [dict get $mirror $net]
    set xnet  [set x$net]
    set xother [set x$other]
    rect m2 $first [expr {$y - 0.25}] [expr {$xnet + 0.2}] [expr {$y + 0.25}]
    rect m2 $first [expr {-$y - 0.25}] [expr {$xother + 0.2}] [expr {-$y + 0.25}]
}

# ------------------------------------------------------------------------------
# Tails, two rows of ten 10 um fingers
# ------------------------------------------------------------------------------

# Stripes alternate drain and vdd source. The drains of the row above run
# sp sn sp sn sp sn, so the fingers read A B B A A B B A A B, and the row
# below exchanges them.
foreach side {1 -1} {
    set y [expr {$side * $taily}]
    set tag [expr {$side > 0 ? "top" : "bottom"}]
    place tail_$tag sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.5 nf 10 guard 0} $tailx $y
    place tail_${tag}_left sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.5 nf 1 guard 0} [expr {$tailx - 5.3}] $y
    place tail_${tag}_right sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.5 nf 1 guard 0} [expr {$tailx + 5.3}] $y
}

# dummies tied in li to the ring
foreach x [list [expr {$tailx - 5.3}] [expr {$tailx + 5.3}]] {
    pair li [expr {$x - 0.48}] [expr {$taily + 4.95}] [expr {$x + 0.48}] [expr {$taily + 5.405}]
    pair li [expr {$x - 0.25}] [expr {$taily + 5.3}] [expr {$x + 0.25}] 28.7
}

set tailbus [dict create sp 20.1 sn 22.6 vdd 25.1]
for {set stripe 0} {$stripe <= 10} {incr stripe} {
    set x [expr {$tailx - 3.95 + 0.79 * $stripe}]
    if {$stripe % 2} {
        set net vdd
    } else {
        set net [expr {($stripe / 2) % 2 ? "sn" : "sp"}]
    }
    via $x [dict get $tailbus $net]
    if {$net eq "vdd"} {
        via $x [expr {-[dict get $tailbus vdd]}]
    } else {
        via $x [expr {-[dict get $tailbus [dict get $mirror $net]]}]
    }
}
set first [expr {$tailx - 4.3}]
foreach net {sp sn} {
    set y [dict get $tailbus $net]
    set other [dict get $mirror $net]
    rect m2 $first [expr {$y - 0.25}] [expr {[set x$net] + 0.2}] [expr {$y + 0.25}]
    rect m2 $first [expr {-$y - 0.25}] [expr {[set x$other] + 0.2}] [expr {-$y + 0.25}]
}
pair m2 [expr {$xvddl - 0.2}] 24.85 [expr {$xvddr + 0.2}] 25.35

# bias comb on the outer gate pads, over the vdd spine on metal2
for {set finger 0} {$finger < 10} {incr finger} {
    set x [expr {$tailx - 3.555 + 0.79 * $finger}]
    pair m1 [expr {$x - 0.23}] [expr {$taily + 5.205}] [expr {$x + 0.23}] [expr {$taily + 5.85}]
}
set hop [expr {$xvddr - 0.65}]
pair m1 [expr {$tailx - 3.785}] [expr {$taily + 5.6}] [expr {$hop + 0.16}] [expr {$taily + 5.85}]
pair m2 [expr {$hop - 0.16}] [expr {$taily + 5.5}] [expr {$xbias + 0.2}] [expr {$taily + 5.95}]
foreach x [list $hop $xbias] {
    via $x [expr {$taily + 5.725}]
    via $x [expr {-$taily - 5.725}]
}

# ------------------------------------------------------------------------------
# Links through the well
# ------------------------------------------------------------------------------

foreach {x y1 y2} [list $xdn -4.35 7.35  $xsp -22.85 20.35] {
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}
foreach {x y1 y2} [list $xdp -7.35 4.35  $xsn -20.35 22.85] {
    rect m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}
foreach y {7.1 -4.1} { via $xdn $y }
foreach y {4.1 -7.1} { via $xdp $y }
foreach y [list 13.1 -10.1 20.1 -22.6 $deg_y] { via $xsp $y }
foreach y [list 10.1 -13.1 22.6 -20.1 -$deg_y] { via $xsn $y }

# bias down to its pin under the vss rail
rect m1 [expr {$xbias - 0.2}] -31.75 [expr {$xbias + 0.2}] [expr {$taily + 5.85}]
via $xbias -31.55
pin bias [expr {$xbias - 0.4}] -31.9 [expr {$xbias + 0.4}] -31.2

# vdd spines from the rail, tapping the ring and the tail buses
foreach x [list $xvddl $xvddr] {
    rect m1 [expr {$x - 0.2}] -29.15 [expr {$x + 0.2}] 31.6
    via $x 31.3
    via $x 25.1
    via $x -25.1
    mcon $x 28.9
    mcon $x -28.9
}

# ------------------------------------------------------------------------------
# Degeneration
# ------------------------------------------------------------------------------

place deg sky130_fd_pr__res_high_po_0p69 [list l $deg_l guard 0] $xdeg 0
rect m2 [expr {$xsp - 0.2}] [expr {$deg_y - 0.25}] [expr {$xdeg + 0.3}] [expr {$deg_y + 0.25}]
rect m2 [expr {$xsn - 0.2}] [expr {-$deg_y - 0.25}] [expr {$xdeg + 0.3}] [expr {-$deg_y + 0.25}]
via $xdeg $deg_y
via $xdeg -$deg_y

# ------------------------------------------------------------------------------
# Drain loads, A B B A from the top with dummies at the ends
# ------------------------------------------------------------------------------

set loadp {l 6.41 guard 0}
foreach {name y} {load_dummy_top 10.5 load_p_top 6.3 load_n_top 2.1
                  load_n_bottom -2.1 load_p_bottom -6.3 load_dummy_bottom -10.5} {
    place $name sky130_fd_pr__res_high_po_2p85 $loadp $xload $y 90
}
set headl1 [expr {$xload - 5.225}]
set headl2 [expr {$xload - 3.18}]
set headr1 [expr {$xload + 3.18}]
set headr2 [expr {$xload + 5.225}]

# dp heads to the link
pair m1 [expr {$xlink - 0.2}] 6.05 [expr {$headl1 + 0.1}] 6.55
rect m1 [expr {$xlink - 0.2}] -6.55 [expr {$xlink + 0.2}] 6.55
via $xlink 4.1

# dn heads joined, tab down to the dn bus
rect m1 $headl1 -0.8 $headl2 0.8
rect m1 [expr {$xload - 4.5}] -4.35 [expr {$xload - 3.9}] -3.4
via [expr {$xload - 4.2}] -4.1

# dummies shorted, vss heads on the spine down to the rail
pair m1 $headl1 10.2 $headr2 10.8
rect m1 [expr {$xload + 3.4}] -30.6 [expr {$xload + 5.0}] 12.0
via [expr {$xload + 4.2}] -30.3

# drain buses on to the series resistors
rect m2 [expr {$xdp - 0.2}] 3.85 [expr {$xser + 0.3}] 4.35
rect m2 [expr {$xdn - 0.2}] -4.35 [expr {$xser + 0.3}] -3.85

# ------------------------------------------------------------------------------
# Output lift
# ------------------------------------------------------------------------------

place series_p sky130_fd_pr__res_high_po_2p85 {l 2.26 guard 0} $xser 6.3
place series_n sky130_fd_pr__res_high_po_2p85 {l 2.26 guard 0} $xser -6.3
via $xser 4.1
via $xser -4.1

# lift resistors, vdd heads together on the axis
place lift_p sky130_fd_pr__res_high_po_0p69 {l 24.8 guard 0} $xlift 14.85
place lift_n sky130_fd_pr__res_high_po_0p69 {l 24.8 guard 0} $xlift -14.85
rect m1 [expr {$xlift - 0.295}] -0.5 [expr {$xlift + 0.295}] 0.5
rect m1 [expr {$xlift + 0.2}] -0.25 [expr {$xvdds + 0.2}] 0.25
rect m1 [expr {$xvdds - 0.2}] -0.25 [expr {$xvdds + 0.2}] 31.6
via $xvdds 31.3

# series head up to the lift head, out on metal2
pair m1 [expr {$xser + 1.2}] 8.2 [expr {$xout + 0.2}] 8.7
pair m1 [expr {$xout - 0.2}] 8.2 [expr {$xout + 0.2}] 28.5
pair m1 [expr {$xout - 0.2}] 28.0 [expr {$xlift + 0.295}] 28.5
via $xlift 28.25
via $xlift -28.25
pin outp $xlift 27.9 $width 28.6
pin outn $xlift -28.6 $width -27.9

# ------------------------------------------------------------------------------
# Input ports
# ------------------------------------------------------------------------------

via $xinp 2.95
via $xinn -2.95
pin inp 0 2.6 [expr {$xinp + 0.2}] 3.3
pin inn 0 -3.3 [expr {$xinn + 0.2}] -2.6

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out
writeall force
gds write rx_summer.gds
quit -noprompt
