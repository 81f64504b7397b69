# ==============================================================================
# rx_front.tcl        Front end top: terminations, summer, slicer pair
# ==============================================================================

set out [expr {[info exists env(MENIP_LAYOUT)] ? $env(MENIP_LAYOUT) : "build/layout"}]
cd $out
file delete -force rx_front.mag rx_front.gds

drc off
snap internal

# ------------------------------------------------------------------------------
# Helpers, all coordinates in um
# ------------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200) / 200.0}]]
}

proc microns {values} {
    return [lmap value $values {expr {$value / 200.0}}]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# metal2 to metal3 and metal3 to metal4 cut stacks centred on (x, y)
proc via2 {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via23 {x y} {
    via2 $x $y
    via3 $x $y
}

# horizontal or vertical wire of width w between two points
proc wire {layer x1 y1 x2 y2 {w 0.6}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc tag {name layer x y} {
    box [um [expr {$x - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$x + 0.3}]] [um [expr {$y + 0.3}]]
    paint $layer
    label $name c $layer
}

# a leaf's bounding box, read from the leaf itself
proc leaf {cell} {
    global leaf_box
    load $cell
    select top cell
    set leaf_box($cell) [microns [box values]]
    return $leaf_box($cell)
}

proc leaf_pin {cell name} {
    load $cell
    box -1000um -1000um -1000um -1000um
    findlabel $name
    set found [microns [box values]]
    if {[lindex $found 0] < -999} { error "no label $name in $cell" }
    return $found
}

# Places a leaf with its bounding box's lower-left corner at (x, y), flipped
# top to bottom if asked, and keeps the transform for its ports.
proc put {cell name x y {flip 0}} {
    global leaf_box place
    load rx_front
    box [um $x] [um $y] [um $x] [um $y]
    if {$flip} { getcell $cell v } else { getcell $cell }
    identify $name
    lassign $leaf_box($cell) lx1 ly1 lx2 ly2
    set place($name) [list $cell [expr {$x - $lx1}] $y $ly1 $ly2 $flip]
}

# centre of a leaf port in top coordinates
proc port {name pin} {
    global place
    lassign $place($name) cell dx y0 ly1 ly2 flip
    lassign [leaf_pin $cell $pin] x1 y1 x2 y2
    load rx_front
    set x [expr {($x1 + $x2) / 2.0 + $dx}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$flip} {
        set y [expr {$y0 + ($ly2 - $yc)}]
    } else {
        set y [expr {$y0 + ($yc - $ly1)}]
    }
    return [list $x $y]
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

foreach cell {rx_term rx_summer rx_slicer} { leaf $cell }
cellname create rx_front
load rx_front

lassign $leaf_box(rx_term)   tx1 ty1 tx2 ty2
lassign $leaf_box(rx_summer) sx1 sy1 sx2 sy2
lassign $leaf_box(rx_slicer) lx1 ly1 lx2 ly2
set term_w   [expr {$tx2 - $tx1}]
set term_h   [expr {$ty2 - $ty1}]
set summer_w [expr {$sx2 - $sx1}]
set summer_h [expr {$sy2 - $sy1}]
set slicer_w [expr {$lx2 - $lx1}]
set slicer_h [expr {$ly2 - $ly1}]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Wire 1's leg sits below the axis as drawn and wire 0's above it turned over,
# so both taps face the axis and the summer inputs. The 6 um gaps carry the
# tap jogs and the summer outputs.
set gap        6.0
set margin     3.0
set term_x     $margin
set term1_y    $margin
set term0_y    [expr {$term1_y + $term_h + $gap}]
set axis       [expr {$term1_y + $term_h + $gap / 2.0}]
set summer_x   [expr {$term_x + $term_w + $gap}]
set summer_y   [expr {$axis - $summer_h / 2.0}]
set slicer_x   [expr {$summer_x + $summer_w + $gap}]
set high_y     [expr {$axis + $gap / 2.0}]
set low_y      [expr {$axis - $gap / 2.0 - $slicer_h}]

put rx_term   xterm1  $term_x   $term1_y
put rx_term   xterm0  $term_x   $term0_y 1
put rx_summer xsummer $summer_x $summer_y
put rx_slicer xhigh   $slicer_x $high_y
put rx_slicer xlow    $slicer_x $low_y 1

set top_x2 [expr {$slicer_x + $slicer_w + $gap + $margin}]
set top_y2 [expr {$term0_y + $term_h + $margin}]

# ------------------------------------------------------------------------------
# Taps to the summer inputs
# ------------------------------------------------------------------------------

# metal3 out of each tap, a metal4 jog in the gap, metal3 into the summer
set jog0 [expr {$term_x + $term_w + 2.0}]
set jog1 [expr {$term_x + $term_w + 4.0}]
foreach {leg input jog} [list xterm0 inp $jog0 xterm1 inn $jog1] {
    lassign [port $leg tap] x1 y1
    lassign [port xsummer $input] x2 y2
    via2 $x1 $y1
    wire m3 $x1 $y1 $jog $y1
    via3 $jog $y1
    wire m4 $jog $y1 $jog $y2
    via3 $jog $y2
    wire m3 $jog $y2 $x2 $y2
    via2 $x2 $y2
}

# ------------------------------------------------------------------------------
# Termination code, shared by both legs
# ------------------------------------------------------------------------------

foreach bit {0 1 2 3 4 5} {
    lassign [port xterm1 zn$bit] x1 y1
    lassign [port xterm0 zn$bit] x2 y2
    via23 $x1 $y1
    via23 $x2 $y2
    wire m4 $x1 $y1 $x2 $y2 0.4
    tag zn$bit m4 $x1 [expr {$y1 + 1.0}]
}

# ------------------------------------------------------------------------------
# Pads and bias
# ------------------------------------------------------------------------------

foreach {leg name} {xterm0 pad0 xterm1 pad1} {
    lassign [port $leg pad] x y
    via2 $x $y
    tag $name m3 $x $y
}
lassign [port xsummer bias] x y
via2 $x $y
tag bias m3 $x $y

# ------------------------------------------------------------------------------
# Summer outputs to the slicer pair and on to the right edge
# ------------------------------------------------------------------------------

# The H slicer takes outp on inp and the L slicer, turned over below the
# axis, takes it on inn, so both outputs see one slicer input of each size.
set run_p [expr {$summer_x + $summer_w + 1.5}]
set run_n [expr {$summer_x + $summer_w + 3.5}]
set rail_p [expr {$high_y + $slicer_h + 1.5}]
set rail_n [expr {$low_y - 1.5}]

# Each output drops from the summer to its metal4 run in the gap, which
# meets its pin on both slicers and its rail on to the right edge.
foreach {output high low run rail} [list outp inp inn $run_p $rail_p \
                                         outn inn inp $run_n $rail_n] {
    lassign [port xsummer $output] xo yo
    lassign [port xhigh $high] xh yh
    lassign [port xlow $low] xl yl
    via2 $xo $yo
    wire m3 $xo $yo $run $yo
    set ys [list $yo $yh $yl $rail]
    wire m4 $run [tcl::mathfunc::min {*}$ys] $run [tcl::mathfunc::max {*}$ys]
    via3 $run $yo
    foreach {x y} [list $xh $yh $xl $yl] {
        via3 $run $y
        wire m3 $run $y $x $y
        via2 $x $y
    }
    via3 $run $rail
    wire m3 $run $rail [expr {$top_x2 - 0.3}] $rail
    tag $output m3 [expr {$top_x2 - 0.3}] $rail
}

# ------------------------------------------------------------------------------
# Slicer clock, trim codes and decisions
# ------------------------------------------------------------------------------

lassign [port xhigh clk] x1 y1
lassign [port xlow clk] x2 y2
via23 $x1 $y1
via23 $x2 $y2
wire m4 $x1 $y1 $x2 $y2
tag clk m4 $x1 [expr {($y1 + $y2) / 2.0}]

foreach bit {0 1 2 3 4 5 6} {
    lassign [port xhigh t$bit] x y
    via2 $x $y
    tag th$bit m3 $x $y
    lassign [port xlow t$bit] x y
    via2 $x $y
    tag tl$bit m3 $x $y
}
foreach {slicer name} {xhigh h xlow l} {
    lassign [port $slicer q] x y
    via2 $x $y
    tag $name m3 $x $y
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# Metal4 straps run the full height and drop to every rail of their own net
# that they cross. Each leaf has vss at its bottom and vdd at its top as drawn.
proc rails {name} {
    return [list [lindex [port $name vss] 1] [lindex [port $name vdd] 1]]
}

proc strap {x net leaves} {
    global top_y2
    wire m4 $x 0.5 $x [expr {$top_y2 - 0.5}] 1.2
    foreach name $leaves {
        lassign [rails $name] yvss yvdd
        set y [expr {$net eq "vss" ? $yvss : $yvdd}]
        via23 $x $y
    }
}

set straps [list \
    [expr {$term_x + 5.0}]               vss {xterm0 xterm1} \
    [expr {$term_x + 7.5}]               vdd {xterm0 xterm1} \
    [expr {$summer_x + $summer_w - 12.0}] vss {xsummer} \
    [expr {$summer_x + $summer_w - 9.5}]  vdd {xsummer} \
    [expr {$slicer_x + 2.0}]              vss {xhigh xlow} \
    [expr {$slicer_x + 4.5}]              vdd {xhigh xlow}]
foreach {x net leaves} $straps {
    strap $x $net $leaves
}

# metal3 ties between the straps of each net, above and below the block
foreach {net y} [list vss 0.8 vdd [expr {$top_y2 - 0.8}]] {
    set xs {}
    foreach {x strap_net leaves} $straps {
        if {$strap_net eq $net} { lappend xs $x }
    }
    wire m3 [lindex $xs 0] $y [lindex $xs end] $y 1.0
    foreach x $xs { via3 $x $y }
    tag $net m3 [lindex $xs 0] $y
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

load rx_front
select top cell
puts "rx_front: bounding box [microns [box values]] um"
drc on
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    incr errors [llength $boxes]
    puts "rx_front: DRC [llength $boxes] x $why, first at [microns [lindex $boxes 0]] um"
}
puts "rx_front: DRC errors $errors"
writeall force rx_front
gds write rx_front.gds
quit -noprompt
