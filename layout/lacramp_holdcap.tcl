# ==============================================================================
# lacramp_holdcap.tcl   MIM hold capacitor, 4 x 4 units in a dummy ring
# ==============================================================================
# Units are in um. The kit's cap_cmim generator draws every piece centred on
# its own origin, so the array and the dummy strips are drawn as cells and
# placed by their origins.

drc off

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
# The units sit on a 10.42 um pitch, which leaves 1.80 um between MIM edges.
# The dummy ring keeps that gap, so every unit sees MIM at 1.80 um on all
# four sides.

proc um {expression} {
    format %.3f [uplevel 1 [list expr $expression]]
}

set unit         8.62
set pitch        10.42
set strip        2.0
set gap          [um {$pitch - $unit}]
set edge         [um {1.5 * $pitch + $unit / 2}]
set ring         [um {$edge + $gap + $strip / 2}]
set ring_length  [um {2 * ($edge + $gap + $strip)}]
set side_length  [um {2 * $edge}]

set metal6_width 1.64
set half         [um {$metal6_width / 2}]
set inner        [um {$ring - $strip / 2 + 0.20}]
set outer        [um {$ring + $strip / 2 - 0.20}]
set tie_via      [um {$outer + 1.32 + 0.31}]
set plate_x      [um {$tie_via + 0.31 + 0.32}]
set plate_y      [um {$edge + $gap + $strip + 0.60}]
set bus_low      $plate_y
set bus_high     [um {$bus_low + $metal6_width}]
set bus_end      [um {1.5 * $pitch + $half}]
set column_reach [um {2 * $pitch}]

# ------------------------------------------------------------------------------
# Generated pieces
# ------------------------------------------------------------------------------
# Four columns of four units, each column's top plates joined on TopMetal1 and
# its bottom plates on Metal5 by the generator. No guard ring, which would make
# the units cap_rfcmim.

# The generator leaves its last unit's outline as the cell's fixed bounding box,
# which would give the placed cell a false boundary, so it is removed.
load lacramp_holdcap_array
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $unit l $unit nx 4 ny 4 doports 0]]
property FIXED_BBOX {}

# The long strips keep their Vmim contact to 4 % of the length at the west end,
# so the HOLD columns can cross them on TopMetal1.
load lacramp_holdcap_dummy_long
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $ring_length l $strip ccov +4 doports 0]]
property FIXED_BBOX {}

load lacramp_holdcap_dummy_side
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [list w $strip l $side_length doports 0]]
property FIXED_BBOX {}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

load lacramp_holdcap
box values 0 0 0 0

proc place {cell x y} {
    box position [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
}

place lacramp_holdcap_array       0              0
place lacramp_holdcap_dummy_long  0              $ring
place lacramp_holdcap_dummy_long  0              [expr {-$ring}]
place lacramp_holdcap_dummy_side  [expr {-$ring}] 0
place lacramp_holdcap_dummy_side  $ring          0

proc area {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rectangle {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# ------------------------------------------------------------------------------
# VSS plate
# ------------------------------------------------------------------------------
# One Metal5 plate joins every bottom plate, reaches 0.60 um past the ring
# north and south, and carries the dummy ties east and west.

rectangle m5 [expr {-$plate_x}] [expr {-$plate_y}] $plate_x $plate_y

# ------------------------------------------------------------------------------
# Dummy top plates to VSS
# ------------------------------------------------------------------------------
# Each strip's TopMetal1 runs out across the MIM edge to one TopVia1 on the
# plate. The via is kept 1.32 um clear of the Vmim field, past the 1.17 um
# that the kit's Magic rules ask of a TopVia1 near a MIM contact.

foreach sign {-1 1} {
    set x [expr {$sign * $plate_x}]
    set v [expr {$sign * $tie_via}]
    rectangle m6 $x -$half [expr {$sign * $inner}] $half
    rectangle via5 [expr {$v - 0.31}] -0.31 [expr {$v + 0.31}] 0.31
}

foreach sign {-1 1} {
    set y [expr {$sign * $ring}]
    rectangle m6 -$plate_x [expr {$y - $half}] [expr {-$outer + $metal6_width}] [expr {$y + $half}]
    rectangle via5 [expr {-$tie_via - 0.31}] [expr {$y - 0.31}] \
        [expr {-$tie_via + 0.31}] [expr {$y + 0.31}]
}

# ------------------------------------------------------------------------------
# HOLD bus
# ------------------------------------------------------------------------------
# The generator's column straps end half a pitch past the outer units. They
# continue north over the top dummy to one bus beyond the ring, clear of the
# plate.

foreach column {-1.5 -0.5 0.5 1.5} {
    set x [expr {$column * $pitch}]
    rectangle m6 [expr {$x - $half}] $column_reach [expr {$x + $half}] $bus_high
}
rectangle m6 -$bus_end $bus_low $bus_end $bus_high

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

area -$bus_end $bus_low $bus_end $bus_high
label HOLD c m6
select area label
port make 1

area -$plate_x -10 [expr {-$plate_x + 1.2}] -6
label VSS c m5
select area label
port make 2

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write lacramp_holdcap.gds
quit -noprompt
