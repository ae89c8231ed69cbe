# ==============================================================================
# lacramp_comp.tcl   Layout of the two-stage ramp comparator
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vertical Metal2 strip and horizontal Metal3 bar
proc vstrip {x y1 y2} {rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2}
proc hbar {y x1 x2} {rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}

# One cut of via1, via2 or via3 centred on x y. The kit's via procedures
# measure the box in internal units.
proc via {level x y} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    units internal
    sg13g2::via${level}_draw
    units microns
}

# square landing pad, so that a via stack meets the minimum metal area
proc pad {layer x y} {rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}

proc device {cell kind params} {
    cellname create $cell
    load $cell
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        {guard 1 topc 1 botc 1 gate_ring 0 viagate 0 doports 0} $params]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The kit's generators always draw at the origin, so every device gets its own
# cell and is placed by its centre. Each has its own guard ring. Gate pads sit
# 2.22 um (w = 4), 1.22 um (w = 2), 0.72 um (w = 1) or 0.47 um (w = 0.5) from
# the centre line.

# input pair: dummy A A B B B B A A dummy
device lacramp_comp_pair pmos {w 4 l 0.3 nf 10 conn_gates 0 set_x_to_guard 1.0 set_y_to_guard 0.8}
# load: dummy C D D C dummy
device lacramp_comp_load nmos {w 1 l 1 nf 6 conn_gates 0}
# XMT and XM6, one cell placed twice
device lacramp_comp_src pmos {w 4 l 1 nf 14 conn_gates 1 set_x_to_guard 1.0}
device lacramp_comp_m5 nmos {w 2 l 1 nf 2 conn_gates 1}
device lacramp_comp_m9 nmos {w 1 l 0.13 nf 1 set_x_to_guard 1.0}
device lacramp_comp_m8 pmos {w 2 l 0.13 nf 1 set_x_to_guard 1.0}
# tail switch XMS
device lacramp_comp_sw pmos {w 4 l 0.13 nf 6 conn_gates 1 set_x_to_guard 1.0}
# n1 pull-downs XMP and XMR, one cell placed twice
device lacramp_comp_off nmos {w 0.5 l 0.13 nf 1 set_x_to_guard 1.0}

proc pairgate {j} {return [expr {$::xl - 3.06 + 0.68 * $j}]}
proc pairdiff {k} {return [expr {$::xl - 3.4 + 0.68 * $k}]}
proc loadgate {j} {return [expr {$::xl - 3.45 + 1.38 * $j}]}
proc loaddiff {k} {return [expr {$::xl - 4.14 + 1.38 * $k}]}
proc srcdiff  {k} {return [expr {-9.66 + 1.38 * $k}]}
proc swdiff   {k} {return [expr {$::xs - 1.53 + 0.51 * $k}]}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Rows from the bottom: tail source, input pair in its own well, NMOS row,
# second-stage load and output PMOS. The pair well keeps 1.8 um (NW.b1) from
# the supply well below it. The tail switch sits right of the pair in a well
# of its own, tied to its source, and the two n1 pull-downs right of it.

set xleft  -11.27
set xright  16.0
set xl      -6.26
set yt       0.0
set yp       8.5
set yn      14.2
set y6      19.3
set x5       0.99
set x9       4.985
set x8      12.815
set xs       4.6
set ys       8.2
set xo      11.0
set yp_off   9.95
set yr_off   7.0

cellname create lacramp_comp
load lacramp_comp
place lacramp_comp_src  0.0  $yt
place lacramp_comp_pair $xl  $yp
place lacramp_comp_load $xl  $yn
place lacramp_comp_m5   $x5  $yn
place lacramp_comp_m9   $x9  $yn
place lacramp_comp_src  0.0  $y6
place lacramp_comp_m8   $x8  $y6
place lacramp_comp_sw   $xs  $ys
place lacramp_comp_off  $xo  $yp_off
place lacramp_comp_off  $xo  $yr_off

# ------------------------------------------------------------------------------
# Input pair gates
# ------------------------------------------------------------------------------
# A gates are joined above the row, B gates below it. Every finger keeps both
# gate pads so that A and B see the same poly.

set yhi [expr {$yp + 2.58}]
set ylo [expr {$yp - 2.58}]
foreach j {1 2 7 8} {
    set x [pairgate $j]
    rect m1 [expr {$x - 0.13}] [expr {$yp + 2.14}] [expr {$x + 0.13}] [expr {$yhi + 0.08}]
}
foreach j {3 4 5 6} {
    set x [pairgate $j]
    rect m1 [expr {$x - 0.13}] [expr {$ylo - 0.08}] [expr {$x + 0.13}] [expr {$yp - 2.14}]
}
rect m1 [expr {$xl - 4.2}] [expr {$yhi - 0.08}] [expr {[pairgate 8] + 0.13}] [expr {$yhi + 0.08}]
rect m1 [expr {$xl - 4.2}] [expr {$ylo - 0.08}] [expr {[pairgate 6] + 0.13}] [expr {$ylo + 0.08}]
rect m1 [expr {[pairgate 3] - 0.13}] [expr {$yp + 2.14}] [expr {[pairgate 6] + 0.13}] [expr {$yp + 2.30}]
rect m1 [expr {[pairgate 1] - 0.13}] [expr {$yp - 2.30}] [expr {[pairgate 2] + 0.13}] [expr {$yp - 2.14}]
rect m1 [expr {[pairgate 7] - 0.13}] [expr {$yp - 2.30}] [expr {[pairgate 8] + 0.13}] [expr {$yp - 2.14}]

# dummies onto the outer tail diffusions
foreach {j k} {0 0 9 10} {
    set xg [pairgate $j]
    set xd [pairdiff $k]
    foreach side {1 -1} {
        set ypad [expr {$yp + $side * 2.22}]
        rect m1 [expr {min($xd, $xg) - 0.15}] [expr {$ypad - 0.08}] [expr {max($xd, $xg) + 0.15}] [expr {$ypad + 0.08}]
        rect m1 [expr {$xd - 0.15}] [expr {min($ypad, $yp + $side * 1.9)}] [expr {$xd + 0.15}] [expr {max($ypad, $yp + $side * 1.9)}]
    }
}

# INP and INN out to the left edge on Metal3
foreach y [list $yhi $ylo] {
    via 1 [expr {$xl - 4.05}] $y
    via 2 [expr {$xl - 4.05}] $y
    pad m2 [expr {$xl - 4.05}] $y
    hbar $y $xleft [expr {$xl - 3.9}]
}

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
# The pair sources land on the upper of two Metal3 bars (tail) and the XMT
# drains on the lower one (ts), because their finger pitches differ. The tail
# switch joins the two from above.

rect m3 -9.81 3.3 8.43 3.8
rect m3 -9.81 4.2 8.43 4.7
foreach k {0 1 3 5 7 9 10} {
    set x [pairdiff $k]
    vstrip $x 4.45 [expr {$yp - 1.9}]
    via 1 $x [expr {$yp - 3.17}]
    via 2 $x 4.45
}
for {set k 0} {$k <= 14} {incr k} {
    set x [srcdiff $k]
    if {$k % 2} {
        vstrip $x 1.9 3.55
        via 2 $x 3.55
    } else {
        vstrip $x -2.59 -1.9
        via 1 $x -2.59
    }
}

# ------------------------------------------------------------------------------
# Tail switch
# ------------------------------------------------------------------------------
# Source strips joined on Metal3 below the middle and drain strips above it.
# One source strip runs down onto ts and takes the well ring with it, one
# drain strip runs down onto tail.

foreach k {0 2 4 6} {via 2 [swdiff $k] [expr {$ys - 1.3}]}
hbar [expr {$ys - 1.3}] [expr {[swdiff 0] - 0.15}] [expr {[swdiff 6] + 0.15}]
foreach k {1 3 5} {via 2 [swdiff $k] [expr {$ys + 1.3}]}
hbar [expr {$ys + 1.3}] [expr {[swdiff 1] - 0.15}] [expr {[swdiff 5] + 0.15}]

vstrip [swdiff 2] 3.45 [expr {$ys - 1.9}]
via 1 [swdiff 2] [expr {$ys - 2.59}]
via 2 [swdiff 2] 3.55
vstrip [swdiff 5] 4.35 [expr {$ys - 1.9}]
via 2 [swdiff 5] 4.45

# ------------------------------------------------------------------------------
# First-stage outputs na and n1
# ------------------------------------------------------------------------------

set yn1 12.4
set yna 12.95

# pair drains up, load drains down, na on up to the load gates
foreach k {2 8} {
    set x [pairdiff $k]
    vstrip $x [expr {$yp + 1.9}] [expr {$yn - 0.72}]
    via 2 $x $yna
    via 1 $x [expr {$yn - 0.72}]
}
foreach k {4 6} {
    set x [pairdiff $k]
    vstrip $x [expr {$yp + 1.9}] $yn1
    via 2 $x $yn1
}
foreach k {1 5} {
    set x [loaddiff $k]
    vstrip $x $yna [expr {$yn - 0.4}]
    via 2 $x $yna
}
vstrip [loaddiff 3] $yn1 [expr {$yn - 0.4}]
via 2 [loaddiff 3] $yn1
hbar $yna [expr {[loaddiff 1] - 0.15}] [expr {[loaddiff 5] + 0.15}]
hbar $yn1 [expr {[pairdiff 4] - 0.15}] [expr {$xo - 0.255 + 0.15}]

# load gates: C and D joined top and bottom, dummies onto the outer VSS
# diffusions
foreach side {1 -1} {
    set ypad [expr {$yn + $side * 0.72}]
    rect m1 [expr {[loadgate 1] - 0.48}] [expr {$ypad - 0.08}] [expr {[loadgate 4] + 0.48}] [expr {$ypad + 0.08}]
    foreach {j k} {0 0 5 6} {
        set xg [loadgate $j]
        set xd [loaddiff $k]
        rect m1 [expr {min($xd, $xg) - 0.15}] [expr {$ypad - 0.08}] [expr {max($xd, $xg) + 0.15}] [expr {$ypad + 0.08}]
        rect m1 [expr {$xd - 0.15}] [expr {min($ypad, $yn + $side * 0.4)}] [expr {$xd + 0.15}] [expr {max($ypad, $yn + $side * 0.4)}]
    }
}
foreach k {0 2 4 6} {
    set x [loaddiff $k]
    vstrip $x [expr {$yn - 1.09}] [expr {$yn - 0.4}]
    via 1 $x [expr {$yn - 1.09}]
}

# ------------------------------------------------------------------------------
# n1 pull-downs
# ------------------------------------------------------------------------------
# Drains up to n1, sources to their rings, rings along their right side up to
# the VSS bar of the NMOS row. XMP's gate takes PD and XMR's gate RAMP_N, out
# to the right edge on Metal3.

vstrip [expr {$xo - 0.255}] $yr_off $yn1
via 2 [expr {$xo - 0.255}] $yn1
foreach y [list $yp_off $yr_off] {
    vstrip [expr {$xo + 0.255}] [expr {$y - 0.84}] $y
    via 1 [expr {$xo + 0.255}] [expr {$y - 0.84}]
    foreach side {1 -1} {
        set yg [expr {$y + $side * 0.47}]
        rect m1 [expr {$xo - 0.13}] [expr {$yg - 0.08}] [expr {$xo + 0.95}] [expr {$yg + 0.08}]
    }
    set yg [expr {$y + 0.47}]
    via 1 [expr {$xo + 0.85}] $yg
    via 2 [expr {$xo + 0.85}] $yg
    pad m2 [expr {$xo + 0.85}] $yg
}
rect m1 [expr {$xo + 1.325}] [expr {$yr_off - 0.92}] [expr {$xo + 1.485}] [expr {$yn + 0.15}]

# PD from the top gate bar of the tail switch, extended inside its ring
set ypd [expr {$yp_off + 0.47}]
rect m1 [expr {$xs + 1.5}] [expr {$ys + 2.14}] [expr {$xs + 2.25}] [expr {$ys + 2.30}]
via 1 [expr {$xs + 2.05}] [expr {$ys + 2.22}]
rect m2 [expr {$xs + 1.95}] [expr {$ys + 2.12}] 9.4 [expr {$ys + 2.32}]
via 2 9.3 $ypd
pad m2 9.3 $ypd
hbar $ypd 9.15 $xright
hbar [expr {$yr_off + 0.47}] [expr {$xo + 0.7}] $xright

# ------------------------------------------------------------------------------
# Second stage and output
# ------------------------------------------------------------------------------

set yout 16.3
set yn2  16.85

# XM5: gate from n1, drain to n2, sources to its ring
via 1 [expr {$x5 - 0.69}] [expr {$yn - 1.22}]
vstrip [expr {$x5 - 0.69}] $yn1 [expr {$yn - 1.22}]
via 2 [expr {$x5 - 0.69}] $yn1
vstrip $x5 [expr {$yn + 0.9}] $yn2
via 2 $x5 $yn2
foreach x [list [expr {$x5 - 1.38}] [expr {$x5 + 1.38}]] {
    vstrip $x [expr {$yn - 1.59}] [expr {$yn - 0.9}]
    via 1 $x [expr {$yn - 1.59}]
}

# XM6 drains down to n2, sources up to its ring
for {set k 0} {$k <= 14} {incr k} {
    set x [srcdiff $k]
    if {$k % 2} {
        vstrip $x $yn2 [expr {$y6 - 1.9}]
        via 2 $x $yn2
    } else {
        vstrip $x [expr {$y6 + 1.9}] [expr {$y6 + 2.59}]
        via 1 $x [expr {$y6 + 2.59}]
    }
}
hbar $yn2 -8.43 [expr {$x8 + 0.9}]

# XM9: drain up to OUT, source to its ring, gate pads out to the right and up
# into the XM6 drain strip above it
vstrip [expr {$x9 - 0.255}] [expr {$yn + 0.4}] $yout
via 2 [expr {$x9 - 0.255}] $yout
vstrip [expr {$x9 + 0.255}] [expr {$yn - 1.09}] [expr {$yn - 0.4}]
via 1 [expr {$x9 + 0.255}] [expr {$yn - 1.09}]
foreach side {1 -1} {
    rect m1 [expr {$x9 - 0.13}] [expr {$yn + $side * 0.72 - 0.08}] [expr {$x9 + 0.75}] [expr {$yn + $side * 0.72 + 0.08}]
}
via 1 [expr {$x9 + 0.75}] [expr {$yn + 0.72}]
rect m2 [expr {[srcdiff 11] - 0.1}] [expr {$yn + 0.72}] [expr {$x9 + 0.85}] $yn2

# XM8: drain down to OUT, source up to its ring, gate pads out to the right
# and down to n2
vstrip [expr {$x8 - 0.255}] $yout [expr {$y6 - 0.9}]
via 2 [expr {$x8 - 0.255}] $yout
vstrip [expr {$x8 + 0.255}] [expr {$y6 + 0.9}] [expr {$y6 + 1.59}]
via 1 [expr {$x8 + 0.255}] [expr {$y6 + 1.59}]
foreach side {1 -1} {
    rect m1 [expr {$x8 - 0.13}] [expr {$y6 + $side * 1.22 - 0.08}] [expr {$x8 + 0.75}] [expr {$y6 + $side * 1.22 + 0.08}]
}
via 1 [expr {$x8 + 0.75}] [expr {$y6 - 1.22}]
vstrip [expr {$x8 + 0.75}] $yn2 [expr {$y6 - 1.22}]
via 2 [expr {$x8 + 0.75}] $yn2

hbar $yout [expr {$x9 - 0.4}] $xright

# ------------------------------------------------------------------------------
# Supplies and bias
# ------------------------------------------------------------------------------

# VBP from the right ends of the XMT and XM6 gate bars to a Metal2 strap
foreach y [list [expr {$yt + 2.22}] [expr {$y6 + 2.22}]] {
    rect m1 9.66 [expr {$y - 0.08}] 10.35 [expr {$y + 0.08}]
    via 1 10.2 $y
    rect m2 10.1 [expr {$y - 0.1}] 15.1 [expr {$y + 0.1}]
}
vstrip 15.0 [expr {$yt + 2.12}] [expr {$y6 + 2.32}]

# VDD: XM6 and XM8 rings joined on Metal1, XMT ring reached on Metal4
rect m1 10.81 [expr {$y6 - 0.15}] [expr {$x8 - 1.405}] [expr {$y6 + 0.15}]
foreach {x y} [list 10.81 $yt [expr {$x8 + 1.405}] $y6] {
    via 1 $x $y
    via 2 $x $y
    via 3 $x $y
    pad m2 $x $y
    pad m3 $x $y
}
rect m4 10.66 [expr {$yt - 0.2}] 15.8 [expr {$yt + 0.2}]
rect m4 15.4 [expr {$yt - 0.2}] 15.8 [expr {$y6 + 0.2}]
rect m4 [expr {$x8 + 1.255}] [expr {$y6 - 0.2}] 15.8 [expr {$y6 + 0.2}]

# VSS: NMOS rings joined on Metal1 and brought out to the right edge
set lring [expr {$xl + 4.65}]
rect m1 $lring [expr {$yn - 0.15}] [expr {$x5 - 1.89}] [expr {$yn + 0.15}]
rect m1 [expr {$x5 + 1.89}] [expr {$yn - 0.15}] [expr {$x9 - 1.405}] [expr {$yn + 0.15}]
rect m1 [expr {$x9 + 1.405}] [expr {$yn - 0.15}] $xright [expr {$yn + 0.15}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin INP m3 $xleft [expr {$yhi - 0.15}] [expr {$xleft + 0.3}] [expr {$yhi + 0.15}]
pin INN m3 $xleft [expr {$ylo - 0.15}] [expr {$xleft + 0.3}] [expr {$ylo + 0.15}]
pin OUT m3 [expr {$xright - 0.3}] [expr {$yout - 0.15}] $xright [expr {$yout + 0.15}]
pin VBP m2 14.9 [expr {$y6 + 1.9}] 15.1 [expr {$y6 + 2.2}]
pin VDD m4 15.4 [expr {$yt + 4.0}] 15.8 [expr {$yt + 4.4}]
pin VSS m1 [expr {$xright - 0.3}] [expr {$yn - 0.15}] $xright [expr {$yn + 0.15}]
pin PD m3 [expr {$xright - 0.3}] [expr {$ypd - 0.15}] $xright [expr {$ypd + 0.15}]
pin RAMP_N m3 [expr {$xright - 0.3}] [expr {$yr_off + 0.47 - 0.15}] $xright [expr {$yr_off + 0.47 + 0.15}]

gds write lacramp_comp.gds
quit -noprompt
