# ==============================================================================
# rx_slicer.tcl        StrongARM slicer with trim DAC drawn in Magic
# ==============================================================================

# Coordinates are in um from the cell's lower-left corner. Devices stand in
# columns with vertical poly; tracks between the rows are metal1, and every
# link between a device and a track is a metal2 drop.

drc off
snap internal
cellname rename (UNNAMED) rx_slicer

set out [expr {[info exists ::env(MENIP_LAYOUT)] ? $::env(MENIP_LAYOUT) : "build/layout"}]
file mkdir $out

set width  29.3
set height 29.8
set centre 14.0

box 0 0 1um 1um
set unit [lindex [box values] 2]
set landings [dict create]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 on a device stripe (metals long in y) and on a track or gate pad
# (metals long in x)
proc vs {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc vt {x y} {
    global landings
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    dict lappend landings [format %.3f $y] $x
}

# Drops and tracks are drawn narrow and widen only at their vias, which
# keeps the coupling into the drain and latch nodes down.
proc m2v {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.13}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.13}]
}
proc track {y x1 x2} {
    rect m1 [expr {$x1 - 0.16}] [expr {$y - 0.08}] [expr {$x2 + 0.16}] [expr {$y + 0.08}]
}

proc mcon {x y} {
    rect li [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect m1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact on a gate line, landing on the metal1 track through it
proc gtap {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

# Kit transistor with one finger, its diffusion centred on x and starting at
# ybottom. The generator's cell has its lower-left corner at the box.
proc device {name type w l x ybottom top bottom} {
    global unit devices
    box 0 0 0 0
    set values [dict merge [sky130::sky130_fd_pr__${type}_01v8_defaults] \
        [list w $w l $l nf 1 guard 0 topc $top botc $bottom]]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name {*}$values
    select cell $name
    set b [box values]
    set cellw [expr {double([lindex $b 2] - [lindex $b 0]) / $unit}]
    if {$type eq "nfet"} {
        set below [expr {$bottom ? 0.44 : 0.13}]
    } else {
        set below [expr {$bottom ? 0.5 : 0.31}]
    }
    move to [expr {$x - $cellw / 2}]um [expr {$ybottom - $below}]um
    select clear
    dict set devices $name [list $x $ybottom $w $l]
}

# stripe centres, left and right of the gate
proc left {name} {
    global devices
    lassign [dict get $devices $name] x y w l
    return [expr {$x - $l / 2 - 0.145}]
}
proc right {name} {
    global devices
    lassign [dict get $devices $name] x y w l
    return [expr {$x + $l / 2 + 0.145}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# columns of the n row and the p rows
set column {}
for {set index 0} {$index < 21} {incr index} {
    lappend column [expr {1.65 + 1.3 * $index}]
}
proc col {index} { global column; return [lindex $column $index] }

# bit inverters in columns 0 to 5, bit 6 in the last column
proc bitcol {bit} { return [col [expr {$bit < 6 ? $bit : 20}]] }

# bottom pins: trim bits 0 to 5 on the left, bit 6 on the right and the
# clock on the axis
set pinx   {1.0 2.3 3.6 4.9 6.2 7.5 28.3}
set pinclk $centre

# trim tracks under and between the capacitor rows, bit 6 on its own row
# The nearest track stands 0.98 um from a row's centre line to clear the
# landings of the other bits' gate stubs, which reach 0.755 um out.
set ttrack  {4.96 5.36 5.76 8.92 9.32 9.72 2.6}
set tbtrack {7.72 8.12 8.52 11.68 12.08 12.48 4.56}
set rowdac  {3.58 6.74 10.7}

# channel under the n row: ground and short links
set vssy   12.88
set linky  13.28

# n row, top edges aligned
set ntop   15.05

# gate channel between the n row and the first p row
set gatey  {15.73 16.13 16.53 16.93 17.33 17.73}

# p rows, bottom edges aligned, and the channel between them
set pbottom  18.45
set p2bottom 24.85
set vddy   21.72
set dpy    22.12
set dny    22.52
set shieldy 22.92
set clky   23.32
set taily  23.72
set clkby  24.12

# vdd rail and n tap strip along the top edge
set railbottom [expr {$height - 1.45}]
set tapbottom  [expr {$height - 1.65}]

# ------------------------------------------------------------------------------
# Guard ring, well and rails
# ------------------------------------------------------------------------------

set right [expr {$width - 0.6}]
set top   [expr {$height - 0.6}]
foreach {x1 y1 x2 y2} [list 0 0 0.6 $height  $right 0 $width $height \
                           0 $top $width $height  0 0 $width 0.6] {
    rect psd $x1 $y1 $x2 $y2
    rect li  $x1 $y1 $x2 $y2
}
set inner [expr {$width - 0.43}]
set innertop [expr {$height - 0.43}]
foreach {x1 y1 x2 y2} [list 0.17 0.17 0.43 [expr {$height - 0.17}] \
                           $inner 0.17 [expr {$width - 0.17}] [expr {$height - 0.17}] \
                           0.17 $innertop [expr {$width - 0.17}] [expr {$height - 0.17}] \
                           0.17 0.17 [expr {$width - 0.17}] 0.43] {
    rect psc $x1 $y1 $x2 $y2
}

rect nwell 1.0 [expr {$pbottom - 0.55}] 28.3 [expr {$height - 1.0}]

# n tap strip under the vdd rail
set taptop [expr {$tapbottom + 0.41}]
rect nsd 1.2 $tapbottom 28.1 $taptop
rect li  1.2 $tapbottom 28.1 $taptop
rect nsc 1.37 [expr {$tapbottom + 0.12}] 27.93 [expr {$taptop - 0.12}]
rect m1  1.2 [expr {$tapbottom - 0.05}] 28.1 [expr {$taptop + 0.14}]
for {set x 1.6} {$x < 27.7} {set x [expr {$x + 1.0}]} {
    rect mcon [expr {$x - 0.085}] [expr {$tapbottom + 0.12}] [expr {$x + 0.085}] [expr {$taptop - 0.12}]
    vs $x [expr {$taptop - 0.04}]
}

proc pin {name x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal2
    port make
}

pin vdd 0 $railbottom $width $height

# vss rail with notches for the bottom pins
rect m2 0 0.85 $width 1.85
set edges [list 0]
foreach x [lsort -real [concat $pinx $pinclk]] {
    lappend edges [expr {$x - 0.5}] [expr {$x + 0.5}]
}
lappend edges $width
foreach {x1 x2} $edges {
    rect m2 $x1 0 $x2 0.85
}
box 0 0.85um ${width}um 1.85um
label vss c metal2
port make

# ring to the rail through the fingers and the sides
foreach x {10.0 12.0 16.0 18.0 20.0 24.0 26.0} {
    mcon $x 0.3
    vt $x 0.3
}
foreach x [list 0.3 [expr {$width - 0.3}]] {
    mcon $x 1.35
    vt $x 1.35
}

# ------------------------------------------------------------------------------
# Trim capacitors, two rows mirrored about the axis
# ------------------------------------------------------------------------------

# From the axis outward on the drain_p side; drain_n mirrors it. The t caps
# take their gate from below and the tb caps from above.

# The generator centres a device on the 5 nm grid, so it draws an L of
# 0.315, 0.495, 0.845 or 1.505 um 5 nm too long. Those caps are drawn 5 nm
# shorter, flattened in place, and given a 5 nm strip of poly on the inner
# gate edge.
set capwidth 0.7
proc trimcap {name l x bottom top below} {
    global capwidth
    set odd [expr {abs(round($l * 1000) % 10) == 5}]
    set ldraw [expr {$odd ? $l - 0.005 : $l}]
    device $name nfet $capwidth $ldraw $x $bottom $top $below
    if {$odd} {
        flatten -doinplace $name
        global centre
        set edge [expr {$x < $centre ? $x + $ldraw / 2 : $x - $ldraw / 2 - 0.005}]
        rect poly $edge [expr {$bottom - 0.13}] [expr {$edge + 0.005}] [expr {$bottom + $capwidth + 0.13}]
    }
}
set dacrows {
    {{ps 6 0.15} {pl 6 1.505}}
    {{ps 0 0.15} {pl 0 0.17} {ps 1 0.15} {pl 1 0.19} {ps 2 0.15} {pl 2 0.23}}
    {{ps 3 0.15} {pl 3 0.315} {ps 4 0.15} {pl 4 0.495} {pl 5 0.845} {ps 5 0.15}}
}
set stub [expr {$capwidth / 2 + 0.275}]
set tstubs  [dict create]
set tbstubs [dict create]
foreach row $dacrows yd $rowdac {
    set edge [expr {$centre - 0.3}]
    set bottom [expr {$yd - $capwidth / 2}]
    foreach cap $row {
        lassign $cap kind bit l
        set ldraw [expr {abs(round($l * 1000) % 10) == 5 ? $l - 0.005 : $l}]
        set capw [expr {$ldraw + 0.58}]
        set x [expr {$edge - $capw / 2}]
        set mirror [expr {2 * $centre - $x}]
        set edge [expr {$edge - $capw - 0.28}]
        if {$kind eq "ps"} {
            # short on drain_p and its mirror on drain_n, gates t and tb
            trimcap xtrim${bit}ps $l $x $bottom 0 1
            trimcap xtrim${bit}ns $l $mirror $bottom 1 0
            dict lappend tstubs  $bit [list $x [expr {$yd - $stub}]]
            dict lappend tbstubs $bit [list $mirror [expr {$yd + $stub}]]
        } else {
            trimcap xtrim${bit}pl $l $x $bottom 1 0
            trimcap xtrim${bit}nl $l $mirror $bottom 0 1
            dict lappend tbstubs $bit [list $x [expr {$yd + $stub}]]
            dict lappend tstubs  $bit [list $mirror [expr {$yd - $stub}]]
        }
    }
    set far [expr {$edge + 0.28}]

    # drain bars through every stripe of each half
    rect m1 [expr {$far + 0.03}] [expr {$yd - 0.13}] [expr {$centre - 0.33}] [expr {$yd + 0.13}]
    rect m1 [expr {$centre + 0.33}] [expr {$yd - 0.13}] [expr {2 * $centre - $far - 0.03}] [expr {$yd + 0.13}]
}

# gate drops to the trim tracks
# A stub next to its own track is filled solid on both metals to leave no
# notch, and one beside its pin drop is joined to it on metal2.
proc gatedrop {x y ytrack xpin} {
    vt $x $y
    m2v $x $y $ytrack
    vt $x $ytrack
    if {abs($y - $ytrack) < 0.6} {
        foreach layer {m1 m2} {
            rect $layer [expr {$x - 0.16}] [expr {min($y, $ytrack)}] [expr {$x + 0.16}] [expr {max($y, $ytrack)}]
        }
    }
    if {$xpin ne "" && abs($x - $xpin) < 0.6} {
        set y1 [expr {$y - 0.13}]
        set y2 [expr {$y + 0.13}]
        if {abs($y - $ytrack) < 0.6} {
            set y1 [expr {min($y, $ytrack) - 0.13}]
            set y2 [expr {max($y, $ytrack) + 0.13}]
        }
        rect m2 [expr {min($x, $xpin)}] $y1 [expr {max($x, $xpin)}] $y2
    }
}
foreach bit {0 1 2 3 4 5 6} {
    set yt  [lindex $ttrack $bit]
    set ytb [lindex $tbtrack $bit]
    set xs [list [lindex $pinx $bit]]
    foreach stub [dict get $tstubs $bit] {
        lassign $stub x y
        gatedrop $x $y $yt [lindex $pinx $bit]
        lappend xs $x
    }
    track $yt [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set xs [list [expr {[bitcol $bit] + 0.22}]]
    foreach stub [dict get $tbstubs $bit] {
        lassign $stub x y
        gatedrop $x $y $ytb ""
        lappend xs $x
    }
    track $ytb [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# bars up to the short links: drain_p on the left, drain_n mirrored
# The bar via sits in the gap between two caps, so the metal1 there is filled
# from stripe to stripe to leave no notch.
foreach {xbar xlink ylink} [list 12.83 12.7 $dpy [expr {2 * $centre - 12.83}] [expr {2 * $centre - 12.7}] $dny] {
    foreach yd $rowdac {
        vs $xbar $yd
        rect m1 [expr {$xbar - 0.4}] [expr {$yd - $capwidth / 2}] [expr {$xbar + 0.4}] [expr {$yd + $capwidth / 2}]
    }
    m2v $xbar [lindex $rowdac 0] $linky
    m2v $xlink $linky $ylink
    vt $xlink $ylink
    rect m2 [expr {min($xbar, $xlink) - 0.13}] [expr {$linky - 0.16}] [expr {max($xbar, $xlink) + 0.13}] [expr {$linky + 0.16}]
    vt [expr {($xbar + $xlink) / 2}] $linky
}

# ------------------------------------------------------------------------------
# n row
# ------------------------------------------------------------------------------

# bit inverters
foreach bit {0 1 2 3 4 5 6} {
    device xtinv${bit}n nfet 1 0.15 [bitcol $bit] [expr {$ntop - 1}] 0 0
}

# latch and reset devices, mirrored; the clock inverter in halves on the axis
device xlanp   nfet 1    0.15 [col 6]  [expr {$ntop - 1}]    0 0
device xrstlr  nfet 0.42 0.15 [col 7]  [expr {$ntop - 0.42}] 1 0
device xrstdp  nfet 0.42 0.15 [col 8]  [expr {$ntop - 0.42}] 1 0
device xclkn_a nfet 1.5  0.15 [col 9]  [expr {$ntop - 1.5}]  1 0
device xclkn_b nfet 1.5  0.15 [col 10] [expr {$ntop - 1.5}]  1 0
device xrstdn  nfet 0.42 0.15 [col 11] [expr {$ntop - 0.42}] 1 0
device xrstls  nfet 0.42 0.15 [col 12] [expr {$ntop - 0.42}] 1 0
device xlann   nfet 1    0.15 [col 13] [expr {$ntop - 1}]    0 0

# output buffers and SR latch
device xbufsn  nfet 1    0.15 [col 14] [expr {$ntop - 1}]    0 0
device xbufrn  nfet 1    0.15 [col 15] [expr {$ntop - 1}]    0 0
device xqbn1   nfet 1.2  0.15 [col 16] [expr {$ntop - 1.2}]  0 0
device xqbn2   nfet 1.2  0.15 [col 17] [expr {$ntop - 1.2}]  0 0
device xqn1    nfet 2.5  0.15 [col 18] [expr {$ntop - 2.5}]  0 0
device xqn2    nfet 2.5  0.15 [col 19] [expr {$ntop - 2.5}]  0 0

# ------------------------------------------------------------------------------
# First p row
# ------------------------------------------------------------------------------

foreach bit {0 1 2 3 4 5 6} {
    device xtinv${bit}p pfet 1 0.15 [bitcol $bit] $pbottom 0 0
}
device xlatp   pfet 2     0.15 [col 6]  $pbottom 0 0
device xdummyl pfet 1.73  0.15 [col 7]  $pbottom 1 0
device xinp_a  pfet 2.75  0.15 [col 8]  $pbottom 0 1
device xinn_a  pfet 1.73  0.15 [col 9]  $pbottom 0 1
device xinn_b  pfet 1.73  0.15 [col 10] $pbottom 0 1
device xinp_b  pfet 2.75  0.15 [col 11] $pbottom 0 1
device xdummyr pfet 1.73  0.15 [col 12] $pbottom 1 0
device xlatn   pfet 2     0.15 [col 13] $pbottom 0 0
device xbufsp  pfet 1.2   0.15 [col 14] $pbottom 0 0
device xbufrp  pfet 1.2   0.15 [col 15] $pbottom 0 0
device xqbp1   pfet 2     0.15 [col 16] $pbottom 0 0
device xqbp2   pfet 2     0.15 [col 17] $pbottom 0 0
device xqp1    pfet 3     0.15 [col 18] $pbottom 0 0
device xqp2    pfet 3     0.15 [col 19] $pbottom 0 0

# ------------------------------------------------------------------------------
# Second p row: tail in quarters on the axis, clock pull-up halves beside it
# ------------------------------------------------------------------------------

device xclkp_a pfet 3 0.15 [col 7]  $p2bottom 0 1
device xtail_a pfet 3 0.15 [col 8]  $p2bottom 0 1
device xtail_b pfet 3 0.15 [col 9]  $p2bottom 0 1
device xtail_c pfet 3 0.15 [col 10] $p2bottom 0 1
device xtail_d pfet 3 0.15 [col 11] $p2bottom 0 1
device xclkp_b pfet 3 0.15 [col 12] $p2bottom 0 1

# ------------------------------------------------------------------------------
# Wiring helpers for the rows
# ------------------------------------------------------------------------------

# via points on a stripe: near the top and near the bottom of its diffusion
proc stripetop {name} {
    global devices
    lassign [dict get $devices $name] x y w l
    return [expr {$w > 0.5 ? $y + $w - 0.16 : $y + $w / 2}]
}
proc stripebottom {name} {
    global devices
    lassign [dict get $devices $name] x y w l
    return [expr {$w > 0.5 ? $y + 0.16 : $y + $w / 2}]
}

# drop from a stripe to a track
proc drop {name side ytrack} {
    set x [expr {$side eq "left" ? [left $name] : [right $name]}]
    global devices
    lassign [dict get $devices $name] xc y w l
    set ys [expr {$ytrack < $y ? [stripebottom $name] : [stripetop $name]}]
    vs $x $ys
    m2v $x $ys $ytrack
    vt $x $ytrack
    return $x
}

# a stripe's metal1 carried straight up to a height
proc riseto {name side y} {
    set x [expr {$side eq "left" ? [left $name] : [right $name]}]
    global devices
    lassign [dict get $devices $name] xc yb w l
    rect m1 [expr {$x - 0.115}] [expr {$yb + $w - 0.1}] [expr {$x + 0.115}] $y
}

# gate line of a shared column from the n device to the p device
proc bridge {x} {
    global ntop pbottom
    rect poly [expr {$x - 0.075}] [expr {$ntop - 0.05}] [expr {$x + 0.075}] [expr {$pbottom + 0.05}]
}

# ------------------------------------------------------------------------------
# Bit inverters
# ------------------------------------------------------------------------------

foreach bit {0 1 2 3 4 5 6} {
    set x [bitcol $bit]
    set xin [lindex $pinx $bit]

    # ground, output down to its tb track and up to the p drain
    if {$bit < 6} { drop xtinv${bit}n left $vssy }
    set xo [right xtinv${bit}n]
    set ytb [lindex $tbtrack $bit]
    vs $xo [stripetop xtinv${bit}n]
    vs $xo [stripebottom xtinv${bit}p]
    vt $xo $ytb
    m2v $xo $ytb [stripebottom xtinv${bit}p]
    riseto xtinv${bit}p left [expr {$vddy + 0.13}]

    # input from its pin: rail crossing on metal1, then up to the gate tap
    set yg [lindex $gatey 3]
    vt $xin 0.35
    rect m1 [expr {$xin - 0.16}] 0.22 [expr {$xin + 0.16}] 2.33
    vt $xin 2.2
    m2v $xin 2.2 $yg
    vt $xin [lindex $ttrack $bit]
    vt $xin $yg
    rect m1 [expr {min($xin - 0.16, $x - 0.145)}] [expr {$yg - 0.13}] [expr {max($xin + 0.16, $x + 0.145)}] [expr {$yg + 0.13}]
    bridge $x
    gtap $x $yg
    rect m2 [expr {$xin - 0.3}] 0 [expr {$xin + 0.3}] 0.7
    box [expr {$xin - 0.3}]um 0 [expr {$xin + 0.3}]um 0.7um
    label t$bit c metal2
    port make
}

# ------------------------------------------------------------------------------
# Core: latch, resets, clock inverter
# ------------------------------------------------------------------------------

# grounds of the n row
foreach {name side} {xlanp left  xrstlr right  xrstdp left  xclkn_a right
                     xclkn_b left  xrstdn right  xrstls left  xlann right
                     xbufsn left  xbufrn right  xqbn2 right} {
    drop $name $side $vssy
}

# latch_reset: latch n drain and reset on a short link, up to the latch p
# drain; latch_set mirrored
set xlr [right xlanp]
drop xrstlr left $linky
vt $xlr $linky
vs $xlr [stripetop xlanp]
vs $xlr [stripebottom xlatp]
m2v $xlr $linky [stripebottom xlatp]
vt $xlr [lindex $gatey 1]
track $linky $xlr [left xrstlr]

set xls [left xlann]
drop xrstls right $linky
vt $xls $linky
vs $xls [stripetop xlann]
vs $xls [stripebottom xlatn]
m2v $xls $linky [stripebottom xlatn]
vt $xls [lindex $gatey 2]
track $linky [right xrstls] $xls

# drain_p and drain_n: reset drains on the short links
drop xrstdp right $linky
track $linky [right xrstdp] 12.83
drop xrstdn left $linky
track $linky [expr {2 * $centre - 12.83}] [left xrstdn]

# Cross-coupled gates: latch_reset on T1 and latch_set on T2, between two
# clkb tracks on T0 and T3. With clkb beside one latch node only, the
# extracted block bench put the threshold 50 mV off.
bridge [col 6]
gtap [col 6] [lindex $gatey 2]
track [lindex $gatey 2] [col 6] [col 14]
bridge [col 13]
gtap [col 13] [lindex $gatey 1]
track [lindex $gatey 1] $xlr [col 15]

# reset gates and the clock inverter output on T0
set yclkb [lindex $gatey 0]
foreach name {xrstlr xrstdp xrstdn xrstls} {
    lassign [dict get $devices $name] x y w l
    set yp [expr {$ntop + 0.275}]
    vt $x $yp
    m2v $x $yp $yclkb
    vt $x $yclkb
}
drop xclkn_a left $yclkb
drop xclkn_b right $yclkb
track $yclkb [col 7] [col 12]
track [lindex $gatey 3] [col 7] [col 12]

# clock: pin on the axis, both n gates at their pads, up to the p halves
set yp [expr {$ntop + 0.275}]
rect m1 [expr {[col 9] - 0.145}] [expr {$yp - 0.115}] [expr {[col 10] + 0.145}] [expr {$yp + 0.115}]
vt $pinclk 0.35
rect m1 [expr {$pinclk - 0.16}] 0.22 [expr {$pinclk + 0.16}] 2.33
vt $pinclk 2.2
m2v $pinclk 2.2 $clky
vt $pinclk $yp
vt $pinclk $clky
rect m2 [expr {$pinclk - 0.3}] 0 [expr {$pinclk + 0.3}] 0.7
box [expr {$pinclk - 0.3}]um 0 [expr {$pinclk + 0.3}]um 0.7um
label clk c metal2
port make

# clkb up through the gaps beside the input row to the tail gates
foreach x [list 11.4 [expr {2 * $centre - 11.4}]] {
    vt $x $yclkb
    vt $x [lindex $gatey 3]
    m2v $x $yclkb $clkby
    vt $x $clkby
}

# ------------------------------------------------------------------------------
# Input row: dummy A B B A dummy
# ------------------------------------------------------------------------------

# gates: inp on T5 and inn on T4 from the left edge
set yinp [lindex $gatey 5]
set yinn [lindex $gatey 4]
foreach {name ytrack} [list xinp_a $yinp xinn_a $yinn xinn_b $yinn xinp_b $yinp] {
    lassign [dict get $devices $name] x y w l
    set yp [expr {$pbottom - 0.32}]
    vt $x $yp
    m2v $x $yp $ytrack
    vt $x $ytrack
}
# Both input tracks run on to the mirror of their first crossing, so the
# latch and drain links on either side cross them alike.
track $yinp 0.35 19.0
track $yinn 0.35 19.0

# stripes: tail outer on A and inner on B, drains toward the axis pairs
drop xinp_a left  $taily
drop xinp_a right $dpy
drop xinn_a left  $dny
drop xinn_a right $taily
drop xinn_b left  $taily
drop xinn_b right $dny
drop xinp_b left  $dpy
drop xinp_b right $taily
drop xlatp left $dpy
drop xlatn right $dny

# dummies: gate and both stripes to the vdd track
foreach name {xdummyl xdummyr} {
    lassign [dict get $devices $name] x y w l
    rect m1 [expr {$x - 0.335}] [expr {$y + $w - 0.3}] [expr {$x + 0.335}] [expr {$vddy + 0.13}]
}

# ------------------------------------------------------------------------------
# Tail and clock pull-up
# ------------------------------------------------------------------------------

foreach {name vddside taildrain} {xtail_a left right  xtail_b right left
                                  xtail_c left right  xtail_d right left} {
    riseto $name $vddside [expr {$tapbottom + 0.05}]
    drop $name $taildrain $taily
}
set yp2 [expr {$p2bottom - 0.32}]
rect m1 [expr {[col 8] - 0.145}] [expr {$yp2 - 0.13}] [expr {[col 11] + 0.145}] [expr {$yp2 + 0.13}]
vt $centre $yp2
m2v $centre $yp2 $clkby
vt $centre $clkby

riseto xclkp_a left [expr {$tapbottom + 0.05}]
drop xclkp_a right $clkby
riseto xclkp_b right [expr {$tapbottom + 0.05}]
drop xclkp_b left $clkby
foreach {name xstub} [list xclkp_a 10.2 xclkp_b [expr {2 * $centre - 10.2}]] {
    lassign [dict get $devices $name] x y w l
    rect m1 [expr {min($x, $xstub) - 0.16}] [expr {$yp2 - 0.13}] [expr {max($x, $xstub) + 0.16}] [expr {$yp2 + 0.13}]
    vt $xstub $yp2
    m2v $xstub $yp2 $clky
    vt $xstub $clky
}

# ------------------------------------------------------------------------------
# Output buffers and SR latch
# ------------------------------------------------------------------------------

# inverter outputs: n drain up to the p drain, landing on their gate track
foreach {n p side net ytrack} [list xbufsn xbufsp right set_b 3 \
                                    xbufrn xbufrp left reset_b 0 \
                                    xqbn1 xqbp1 left qb 2 \
                                    xqn1 xqp1 left q 1] {
    set x [expr {$side eq "left" ? [left $n] : [right $n]}]
    set y [lindex $gatey $ytrack]
    vs $x [stripetop $n]
    vs $x [stripebottom $p]
    m2v $x [stripetop $n] [stripebottom $p]
    vt $x $y
}

# shared gate columns and their taps
foreach {index ytrack} {14 2 15 1 16 0 17 1 18 3 19 2} {
    bridge [col $index]
    gtap [col $index] [lindex $gatey $ytrack]
}

# set_b on T3, reset_b on T0, q on T1, qb on T2
track [lindex $gatey 3] [right xbufsn] [col 18]
track [lindex $gatey 0] [left xbufrn] [col 16]
track [lindex $gatey 1] [col 17] [expr {$width - 0.35}]
track [lindex $gatey 2] [left xqbn1] [col 19]

# the second qb and q drains down to their tracks
drop xqbp2 left [lindex $gatey 2]
drop xqp2 right [lindex $gatey 1]

# stacked nfets: the middle nodes on metal1 at the bottom of the stripes
foreach {a b} {xqbn1 xqbn2 xqn1 xqn2} {
    lassign [dict get $devices $a] x y w l
    rect m1 [expr {[right $a] - 0.115}] $y [expr {[left $b] + 0.115}] [expr {$y + 0.3}]
}

# xqn2 and the bit 6 inverter grounded through their own drop at the right
# edge, because the ground track cannot cross the q stack
lassign [dict get $devices xqn2] x y w l
set xground [left xtinv6n]
rect m1 [expr {[right xqn2] - 0.115}] [expr {$y - 0.4}] [expr {[right xqn2] + 0.115}] [expr {$y + 0.2}]
rect m1 [expr {[right xqn2] - 0.115}] [expr {$y - 0.4}] [expr {$xground + 0.16}] [expr {$y - 0.14}]
vt $xground [expr {$y - 0.27}]
vs $xground [stripebottom xtinv6n]
m2v $xground [stripebottom xtinv6n] 1.5

# vdd sources of the first p row carried up to the vdd track
foreach {name side} {xlatp none xbufsp left xbufrp right xqbp1 right
                     xqbp2 right xqp1 right xqp2 left} {
    if {$side ne "none"} {
        riseto $name $side [expr {$vddy + 0.13}]
    }
}

# ------------------------------------------------------------------------------
# Tracks of the channel between the p rows
# ------------------------------------------------------------------------------

track $vddy  1.3 27.6
track $dpy   [left xlatp] [left xinp_b]
track $dny   [right xinp_a] [right xlatn]

# a vdd track above drain_n, so that both drain tracks see the same
# neighbours; drain_n is carried left to mirror drain_p
track $shieldy 8.6 19.4
foreach x {8.6 19.4} {
    vt $x $vddy
    m2v $x $vddy $shieldy
    vt $x $shieldy
}
track $clky  10.2 [expr {2 * $centre - 10.2}]
track $taily [left xinp_a] [right xinp_b]
track $clkby [right xclkp_a] [left xclkp_b]

# vdd track up to the rail
foreach x {3.0 24.0} {
    vt $x $vddy
    m2v $x $vddy [expr {$tapbottom + 0.55}]
}

# ground track and its drops to the rail
track $vssy 0.55 [right xqbn2]
foreach x {0.55 22.0} {
    vt $x $vssy
    m2v $x $vssy 1.5
}

# ------------------------------------------------------------------------------
# Input and output ports
# ------------------------------------------------------------------------------

vt 0.35 [expr {$yinp + 0.77}]
rect m1 0.19 [expr {$yinp - 0.13}] 0.51 [expr {$yinp + 0.9}]
pin inp 0 [expr {$yinp + 0.47}] 0.7 [expr {$yinp + 1.07}]
vt 0.35 [expr {$yinn - 0.43}]
rect m1 0.19 [expr {$yinn - 0.56}] 0.51 [expr {$yinn + 0.13}]
pin inn 0 [expr {$yinn - 0.73}] 0.7 [expr {$yinn - 0.13}]

vt [expr {$width - 0.35}] [lindex $gatey 1]
pin q [expr {$width - 0.7}] [expr {[lindex $gatey 1] - 0.3}] $width [expr {[lindex $gatey 1] + 0.3}]

# inner nets named for the benches
foreach {name x y} [list latch_reset $xlr $linky latch_set $xls $linky \
                        drain_p 12.7 $dpy drain_n [expr {2 * $centre - 12.7}] $dny \
                        clkb 11.4 $clkby] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
}

# metal between landings of one net that stand closer than the spacing
dict for {y xs} $landings {
    set xs [lsort -real -unique $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.6 && $b - $a > 0.001} {
            rect m2 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
            rect m1 $a [expr {$y - 0.13}] $b [expr {$y + 0.13}]
        }
    }
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
cd $out
writeall force
gds write rx_slicer.gds
quit -noprompt
