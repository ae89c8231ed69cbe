# ==============================================================================
# lacramp_sink.tcl   Ramp current sink from the kit's device generators
# ==============================================================================
# Units are in um. Every generator draws its device centred on the origin of
# its own cell, so each device is a cell placed by its origin. Metal3 runs
# east-west and Metal4 north-south between the devices.

drc off

proc um {args} {
    format %.3f [uplevel 1 [list expr [join $args]]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

# via with a square landing pad on each metal it joins
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [um $x - 0.2] [um $y - 0.2] [um $x + 0.2] [um $y + 0.2]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [um $x - 0.1] [um $y - 0.1] [um $x + 0.1] [um $y + 0.1]
    }
}

proc device {cell generator parameters} {
    load $cell
    sg13g2::${generator}_draw [dict merge [sg13g2::${generator}_defaults] $parameters]
}

proc place {cell x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x]um [um $y]um
}

# GDS of one cell holding a rectangle on each of the given layers
proc gds_record {type {data ""}} {
    return [binary format SH4 [expr {[string length $data] + 4}] $type]$data
}
proc gds_name {text} {
    if {[string length $text] % 2} {append text \0}
    return $text
}
proc gds_cell {file cell layers x1 y1 x2 y2} {
    set box [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        expr {round($value * 1000)}
    }]
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp] [gds_record 0206 [gds_name $cell]]
    append data [gds_record 0305 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A54]]
    append data [gds_record 0502 $stamp] [gds_record 0606 [gds_name $cell]]
    foreach {layer datatype} $layers {
        append data [gds_record 0800] [gds_record 0D02 [binary format S $layer]]
        append data [gds_record 0E02 [binary format S $datatype]]
        append data [gds_record 1003 [binary format I10 $box]] [gds_record 1100]
    }
    append data [gds_record 0700] [gds_record 0400]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# Row 1 (y = 0) holds XM1 between its dummies, the cascode XMC and the steering
# pair. Row 2 holds the filter capacitor XCC under the west half of XM1 and the
# gate switches under the steering pair. Row 3 holds the filter resistor under
# XCC. A generator finger of length l repeats at l + 0.38, and a resistor
# contact sits 0.28 beyond the end of its segment.

set main_pitch  10.38
set cap_pitch   8.38
set casc_x      33.63
set steer_x     36.03
set steer_pitch 2.5
set cap_x       -15.0
set cap_y       -8.35
set switch_y    -7.4
set gate_via_y  -4.8
set res_x       -7.0
set res_y       -13.9
set res_end     23.28

# Metal4 columns
set vbncf_x     $casc_x
set tap_x       40.5
set gh_x        45.3
set gd_x        46.1
set vbnc_x      47.2

# substrate ring, inner edges
set ring_w      -32.8
set ring_e      48.0
set ring_s      -16.6
set ring_n      5.4
set ring_width  0.62
set west        [um {$ring_w - $ring_width}]
set east        [um {$ring_e + $ring_width}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Gate pads of the short steering fingers are lengthened away from the
# diffusion, because the generator's pads miss the Metal2 minimum area.

set mos {doports 0 guard 0}

device lacramp_sink_main sg13_lv_nmos [dict merge $mos {w 8 l 10 nf 6}]
device lacramp_sink_casc sg13_lv_nmos [dict merge $mos {w 2 l 1 nf 1}]
device lacramp_sink_cap  sg13_lv_nmos [dict merge $mos {w 5 l 8 nf 4}]

device lacramp_sink_steer sg13_lv_nmos [dict merge $mos {w 4 l 0.5 nf 2}]
foreach gate {-0.44 0.44} {
    rect metal2 [um $gate - 0.14] 2.075 [um $gate + 0.14] 2.65
    rect metal2 [um $gate - 0.14] -2.65 [um $gate + 0.14] -2.075
}

# The switches carry no generator vias and only a top gate contact, so their
# source and drain can leave downwards. The diffusion then sits 0.095 below
# the cell origin.
set switch {doports 0 guard 0 viasrc 0 viadrn 0 viagate 0 botc 0 l 0.13 nf 1}
device lacramp_sink_n050 sg13_lv_nmos [dict merge $switch {w 0.5}]
device lacramp_sink_n100 sg13_lv_nmos [dict merge $switch {w 1}]
device lacramp_sink_p200 sg13_lv_pmos [dict merge $switch {w 2}]

# Four straight segments of 46 um, 184 um in all
device lacramp_sink_filter rhigh {w 0.5 l 46 nx 4 bar 0 vias 0 guard 0 doports 0}

# Magic writes no nSD (7/0) and no EXTBlock (111/0) over rhigh, and both must
# equal its pSD. They are written as a GDS cell of their own and read back
# read-only, so that Magic copies them into its output unchanged. The pSD
# encloses the poly, contact heads included, by 0.18 (Rhi.c, Rhi.e).
set implant_x [um {46 / 2.0 + 0.43 + 0.18}]
set implant_y [um {1.5 * 0.98 + 0.25 + 0.18}]
gds_cell lacramp_sink_implant.gds lacramp_sink_implant {7 0 111 0} \
    -$implant_x -$implant_y $implant_x $implant_y
gds readonly true
gds read lacramp_sink_implant.gds
gds readonly false

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load lacramp_sink

place lacramp_sink_main 0 0
place lacramp_sink_casc $casc_x 0
for {set i 0} {$i < 4} {incr i} {
    place lacramp_sink_steer [um {$steer_x + $i * $steer_pitch}] 0
}
place lacramp_sink_cap $cap_x $cap_y
place lacramp_sink_filter $res_x $res_y 90
place lacramp_sink_implant $res_x $res_y

# name  x     cell  width  gate   west   east
set switches {
    XPH  35.5 n050  0.5  RAMP_N VSS  gh
    XTHN 37.5 n100  1    RAMP   gh   VBNC
    XTHP 39.5 p200  2    RAMP_N gh   VBNC
    XTDP 41.5 p200  2    RAMP   VBNC gd
    XTDN 43.5 n100  1    RAMP_N VBNC gd
    XPD  45.5 n050  0.5  RAMP   gd   VSS
}
foreach {name x cell width gate west_net east_net} $switches {
    place lacramp_sink_$cell $x [um {$switch_y + $width / 2.0 + 0.095}]
}

# ------------------------------------------------------------------------------
# Row 1 wiring
# ------------------------------------------------------------------------------
# XM1 fingers 1 to 4 are the device, fingers 0 and 5 are dummies tied to VSS.
# Drains (x1) are strips 2 and 4, every other strip is VSS.

for {set k 0} {$k <= 6} {incr k} {
    set x [um {($k - 3) * $main_pitch}]
    if {$k == 2 || $k == 4} {
        rect via2 [um $x - 0.1] 0.3 [um $x + 0.1] 1.6
    } else {
        rect via2 [um $x - 0.1] -3.85 [um $x + 0.1] -0.3
    }
}
for {set k 0} {$k < 6} {incr k} {
    set x [um {($k - 2.5) * $main_pitch}]
    if {$k == 0 || $k == 5} {
        rect via2 [um $x - 4.7] -4.32 [um $x + 4.7] -4.12
    } else {
        rect via2 [um $x - 4.7] 4.12 [um $x + 4.7] 4.32
    }
}

# cascode: source on x1, drain on x2, gate down to vbncf
rect via2 [um $casc_x - 0.79] 0.3 [um $casc_x - 0.59] 0.85
rect via2 [um $casc_x + 0.59] -0.3 [um $casc_x + 0.79] 0.3
stack $vbncf_x -1.22 2 4
rect via2 [um $vbncf_x - 0.3] -1.32 [um $vbncf_x + 0.3] -1.12

# steering islands: HOLD, XMH, x2, XMD, VDD from west to east
for {set i 0} {$i < 4} {incr i} {
    set x [um {$steer_x + $i * $steer_pitch}]
    rect via2 [um $x - 0.98] 0.9 [um $x - 0.78] 1.65
    rect via2 [um $x - 0.1] -0.35 [um $x + 0.1] 0.35
    rect via2 [um $x + 0.78] -1.65 [um $x + 0.98] -0.9
    rect via2 [um $x - 0.54] 2.2 [um $x - 0.34] 2.5
    rect via2 [um $x + 0.34] -2.5 [um $x + 0.54] -2.2
}
set steer_end [um {$steer_x + 3 * $steer_pitch}]

# Metal3: VBN, x1 and VSS over XM1, then x2, HOLD, VDD, gh and gd
rect metal3 $west 4.05 20.8 4.7
rect metal3 -10.68 0.15 [um $casc_x - 0.39] 1.75
rect metal3 $west -4.7 31.44 -0.15
rect metal3 [um $casc_x + 0.39] -0.45 [um $steer_end + 0.3] 0.45
rect metal3 [um $steer_x - 1.18] 0.8 $east 1.75
rect metal3 [um $steer_x + 0.58] -1.75 $east -0.8
rect metal3 [um $steer_x - 0.74] 2.05 [um $gh_x + 0.3] 2.7
rect metal3 [um $steer_x + 0.14] -2.7 [um $gd_x + 0.3] -2.05

# ------------------------------------------------------------------------------
# Row 2 wiring
# ------------------------------------------------------------------------------
# XCC is a MOS capacitor with every strip on VSS and its gates on vbncf.

for {set k 0} {$k <= 4} {incr k} {
    set x [um {$cap_x + ($k - 2) * $cap_pitch}]
    rect via2 [um $x - 0.1] [um $cap_y - 1.85] [um $x + 0.1] [um $cap_y + 1.85]
}
for {set k 0} {$k < 4} {incr k} {
    set x [um {$cap_x + ($k - 1.5) * $cap_pitch}]
    rect via2 [um $x - 3.7] [um $cap_y + 2.62] [um $x + 3.7] [um $cap_y + 2.82]
}
rect metal3 $west [um $cap_y - 2.0] [um $cap_x + 17.06] [um $cap_y + 2.0]
rect metal3 [um $cap_x - 16.6] [um $cap_y + 2.5] [um $vbncf_x + 0.3] [um $cap_y + 3.0]
rect via3 [um $vbncf_x - 0.1] [um $cap_y + 2.65] [um $vbncf_x + 0.1] [um $cap_y + 2.85]

# Switches. Gates rise in Metal1 to a via row, sources and drains drop in
# Metal1 below the diffusion and continue in Metal2 to their buses.
set bus_y(RAMP)   [um {$gate_via_y + 0.5}]
set bus_y(RAMP_N) [um {$gate_via_y + 1.25}]
set bus_y(gh)     [um {$switch_y - 1.3}]
set bus_y(gd)     [um {$switch_y - 2.05}]
set bus_y(VBNC)   [um {$switch_y - 2.8}]
set bus_y(VSS)    [um {$switch_y - 3.55}]

foreach {name x cell width gate west_net east_net} $switches {
    set pad [um {$switch_y + $width + 0.14}]
    rect metal1 [um $x - 0.13] $pad [um $x + 0.13] [um $gate_via_y + 0.25]
    rect via1 [um $x - 0.1] $gate_via_y [um $x + 0.1] [um $gate_via_y + 0.2]
    set top [um {$bus_y($gate) + 0.35}]
    rect metal2 [um $x - 0.14] [um $gate_via_y - 0.05] [um $x + 0.14] $top
    rect via2 [um $x - 0.1] [um $top - 0.25] [um $x + 0.1] [um $top - 0.05]

    foreach side {-1 1} net [list $west_net $east_net] {
        set strip [um {$x + $side * 0.255}]
        rect metal1 [um $strip - 0.13] [um $switch_y - 0.7] [um $strip + 0.13] [um $switch_y + 0.1]
        rect via1 [um $strip - 0.1] [um $switch_y - 0.65] [um $strip + 0.1] [um $switch_y - 0.45]
        set bottom [um {$bus_y($net) + 0.05}]
        rect metal2 [um $strip - 0.14] $bottom [um $strip + 0.14] [um $switch_y - 0.4]
        rect via2 [um $strip - 0.1] [um $bottom + 0.05] [um $strip + 0.1] [um $bottom + 0.25]
    }
}

# Metal3 buses of the switches
rect metal3 35.2  $bus_y(RAMP)   $east [um $bus_y(RAMP) + 0.4]
rect metal3 35.2  $bus_y(RAMP_N) $east [um $bus_y(RAMP_N) + 0.4]
rect metal3 35.45 $bus_y(gh)     [um $gh_x + 0.3] [um $bus_y(gh) + 0.4]
rect metal3 41.45 $bus_y(gd)     [um $gd_x + 0.3] [um $bus_y(gd) + 0.4]
rect metal3 37.45 $bus_y(VBNC)   $east [um $bus_y(VBNC) + 0.4]
rect metal3 34.95 $bus_y(VSS)    $east [um $bus_y(VSS) + 0.4]

# PMOS well with its VDD tie between XTHP and XTDP
rect nwell 38.7 [um $switch_y - 0.35] 42.3 [um $switch_y + 2.35]
rect nsd [um $tap_x - 0.15] [um $switch_y + 0.13] [um $tap_x + 0.15] [um $switch_y + 1.87]
rect metal1 [um $tap_x - 0.13] [um $switch_y + 0.1] [um $tap_x + 0.13] [um $switch_y + 1.9]
rect nsc [um $tap_x - 0.08] [um $switch_y + 0.2] [um $tap_x + 0.08] [um $switch_y + 1.8]
stack $tap_x [um $switch_y + 1.0] 1 4

# ------------------------------------------------------------------------------
# Row 3 wiring
# ------------------------------------------------------------------------------
# The segments lie east-west at 0.98 um pitch. VBNC enters the southern one at
# its east end, the chain turns at alternate ends, and vbncf leaves the
# northern one at its east end.

set east_end [um {$res_x + $res_end}]
set west_end [um {$res_x - $res_end}]
foreach {end low} [list $west_end -1.47 $east_end -0.49 $west_end 0.49] {
    rect metal1 [um $end - 0.13] [um $res_y + $low - 0.28] [um $end + 0.13] [um $res_y + $low + 1.26]
}
set vbncf_y [um {$res_y + 1.47}]
set vbnc_y  [um {$res_y - 1.47}]
stack $east_end $vbncf_y 1 3
stack $east_end $vbnc_y 1 3
rect metal3 [um $east_end - 0.2] [um $vbncf_y - 0.2] [um $vbncf_x + 0.2] [um $vbncf_y + 0.2]
rect metal3 [um $east_end - 0.2] [um $vbnc_y - 0.2] [um $vbnc_x + 0.2] [um $vbnc_y + 0.2]

# ------------------------------------------------------------------------------
# Metal4 columns
# ------------------------------------------------------------------------------
# vbncf, VDD to the well tie, gh, gd and VBNC to the resistor

proc metal4_column {x y1 y2} {
    rect metal4 [um $x - 0.2] [um $y1 - 0.2] [um $x + 0.2] [um $y2 + 0.2]
}
proc via3_at {x y} {
    rect via3 [um $x - 0.1] [um $y - 0.1] [um $x + 0.1] [um $y + 0.1]
}

metal4_column $vbncf_x $vbncf_y -1.22
via3_at $vbncf_x $vbncf_y

metal4_column $tap_x [um $switch_y + 1.0] -1.275
via3_at $tap_x -1.275

metal4_column $gh_x [um $bus_y(gh) + 0.2] 2.375
via3_at $gh_x 2.375
via3_at $gh_x [um $bus_y(gh) + 0.2]

metal4_column $gd_x [um $bus_y(gd) + 0.2] -2.375
via3_at $gd_x -2.375
via3_at $gd_x [um $bus_y(gd) + 0.2]

metal4_column $vbnc_x $vbnc_y [um $bus_y(VBNC) + 0.2]
via3_at $vbnc_x $vbnc_y
via3_at $vbnc_x [um $bus_y(VBNC) + 0.2]

# ------------------------------------------------------------------------------
# Substrate ring
# ------------------------------------------------------------------------------

proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 [um $x1 + 0.05] [um $y1 + 0.05] [um $x2 - 0.05] [um $y2 - 0.05]
    rect psc [um $x1 + 0.16] [um $y1 + 0.16] [um $x2 - 0.16] [um $y2 - 0.16]
}
set south [um {$ring_s - $ring_width}]
set north [um {$ring_n + $ring_width}]
ring_side $west $south $east $ring_s
ring_side $west $ring_n $east $north
ring_side $west $south $ring_w $north
ring_side $ring_e $south $east $north

# VSS buses drop onto the ring
proc ring_tap {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect via1 [um $x1 + 0.05] [um $y1 + 0.05] [um $x2 - 0.05] [um $y2 - 0.05]
    rect via2 [um $x1 + 0.05] [um $y1 + 0.05] [um $x2 - 0.05] [um $y2 - 0.05]
}
ring_tap [um $west + 0.11] -4.6 [um $ring_w - 0.11] -0.25
ring_tap [um $west + 0.11] [um $cap_y - 1.9] [um $ring_w - 0.11] [um $cap_y + 1.9]
ring_tap [um $ring_e + 0.11] $bus_y(VSS) [um $east - 0.11] [um $bus_y(VSS) + 0.4]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin VBN    metal3 $west 4.05 [um $west + 0.6] 4.7
pin VSS    metal3 $west -4.7 [um $west + 0.6] -0.15
pin HOLD   metal3 [um $east - 0.6] 0.8 $east 1.75
pin VDD    metal3 [um $east - 0.6] -1.75 $east -0.8
pin RAMP   metal3 [um $east - 0.6] $bus_y(RAMP) $east [um $bus_y(RAMP) + 0.4]
pin RAMP_N metal3 [um $east - 0.6] $bus_y(RAMP_N) $east [um $bus_y(RAMP_N) + 0.4]
pin VBNC   metal3 [um $east - 0.6] $bus_y(VBNC) $east [um $bus_y(VBNC) + 0.4]

gds write lacramp_sink.gds
quit -noprompt
