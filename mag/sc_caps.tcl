# ============================================================================
# sc_caps.tcl  -  layout of the common-centroid capacitor array
# ============================================================================

drc off
load sc_caps
box 0 0 0 0

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Same plan as scripts/gen_sc_caps.py, top row first. LVS compares the two.
set plan {
    DDDDDD
    DdAAdD
    DAcbAD
    DAacAD
    DdAAdD
    DDDDDD
}
array set group_name {A C1  a C2a  b C2b  c C2c  d C2d  D CD}

set unit_um  7.75
set load_um  13.1

# Unit cell box as the generator draws it: plate and capm from the lower
# left, bottom-plate contact strip on the right.
set cell_w   9.61
set cell_h   8.15
set plate_lo 0.395
set plate_hi 7.755
set strip_hi 9.59

# A vssa grid in metal3 runs down the middle of every channel, so no bottom
# plate faces the plate of another section. The plates keep 1.25 um from it
# (capm.2b), which puts every capm 1.45 um away (capm.11). Its metal4 copy
# runs only in the column channels and between the bottom-plate strips at
# the ends of the units, since along the rows it would face the sum top
# plates and load sum with nothing to screen.
set grid_w   0.4
set gap      [expr {2 * 1.25 + $grid_w}]
set pitch_x  [expr {$cell_w + $gap}]
set pitch_y  [expr {$cell_h + $gap}]
set rows     6
set cols     6

proc unit_x {col} { global pitch_x; return [expr {$col * $pitch_x}] }
proc unit_y {row} { global pitch_y rows; return [expr {($rows - 1 - $row) * $pitch_y}] }

# ----------------------------------------------------------------------------
# Routing plan
# ----------------------------------------------------------------------------

# Each unit reaches metal1 through the same via2, metal2 island and via1
# beside its capm. From there every net takes the shortest way out: under
# its own plates, across channels that only same-net units or dummies
# face, or along a channel between two metal1 vssa shields where a plate
# or track of another net lies beside it. Nothing runs under a plate of
# another net, and there is no vssa plane below the array.

set via2_x   8.25
set via1_x   8.85
set pad_x    9.05
set pad_y    7.2

set track_w  0.2
set shield_w 0.2
set shield_d 0.8

# bottom-plate pad of the unit at (row, col), and the channels beside it
proc pad_x {col} { global pad_x; return [expr {[unit_x $col] + $pad_x}] }
proc pad_y {row} { global pad_y; return [expr {[unit_y $row] + $pad_y}] }
proc chan_x {col} { global gap; return [expr {[unit_x $col] - $gap / 2}] }
proc chan_y {row} { global cell_h gap; return [expr {[unit_y $row] + $cell_h + $gap / 2}] }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Path of axis-aligned segments, squared off half a width past each point
proc path {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc track {args} { global track_w; path m1 $track_w {*}$args }

# shield lines beside a vertical or horizontal run
proc vshield {x y1 y2} { global shield_w; path m1 $shield_w $x $y1 $x $y2 }
proc hshield {y x1 x2} { global shield_w; path m1 $shield_w $x1 $y $x2 $y }

proc via1_at {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3_box {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 $x1 $y1 $x2 $y2
}

proc via4_box {x1 y1 x2 y2} {
    rect m4 $x1 $y1 $x2 $y2
    rect m5 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2
}

# metal1 up to metal4
proc stack_at {x y} {
    via1_at $x $y
    via2_at $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3_box [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Tie of a shield pair to the grid line above the channel centre: a metal2
# bar across the track, via1 on each shield, via2 on the grid.
proc vtie {x y {sides both}} {
    global shield_d
    set left  [expr {$sides eq "right" ? $x : $x - $shield_d}]
    set right [expr {$sides eq "left" ? $x : $x + $shield_d}]
    path m2 0.4 $left $y $right $y
    if {$sides ne "right"} { via1_at [expr {$x - $shield_d}] $y }
    if {$sides ne "left"}  { via1_at [expr {$x + $shield_d}] $y }
    via2_at $x $y
}

proc place_cap {name size x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $size l $size
}

proc pin {net index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make $index
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

set strap_y 4.075
set row 0
foreach line $plan {
    for {set col 0} {$col < $cols} {incr col} {
        set group [string index $line $col]
        set x [unit_x $col]
        set y [unit_y $row]
        set unit($row,$col) $group
        place_cap $group_name($group)_r${row}c${col} $unit_um $x $y

        if {$group eq "D"} {
            # dummy top plate strapped to its own bottom-plate contact
            rect m4 [expr {$x + $plate_hi - 0.5}] [expr {$y + $strap_y - 0.5}] \
                    [expr {$x + $strip_hi - 0.1}] [expr {$y + $strap_y + 0.5}]
        } else {
            set cx [expr {$x + ($plate_lo + $plate_hi) / 2}]
            set cy [expr {$y + $strap_y}]
            via4_box [expr {$cx - 0.6}] [expr {$cy - 0.6}] \
                     [expr {$cx + 0.6}] [expr {$cy + 0.6}]

            # bottom-plate pad, alike in every active unit
            set py [expr {$y + $pad_y}]
            rect m2 [expr {$x + $via2_x}] [expr {$py - 0.2}] [expr {$x + $via1_x + 0.4}] \
                    [expr {$py + 0.2}]
            via2_at [expr {$x + $via2_x + 0.2}] $py
            via1_at [expr {$x + $pad_x}] $py
        }
    }
    incr row
}

# ----------------------------------------------------------------------------
# Shield grid
# ----------------------------------------------------------------------------

set half    [expr {$grid_w / 2}]
set grid_x1 [expr {[chan_x 0] - $half}]
set grid_x2 [expr {[chan_x $cols] + $half}]
set grid_y1 [expr {[chan_y $rows] - $half}]
set grid_y2 [expr {[chan_y 0] + $half}]

for {set col 0} {$col <= $cols} {incr col} {
    set gx [chan_x $col]
    rect m3 [expr {$gx - $half}] $grid_y1 [expr {$gx + $half}] $grid_y2
    rect m4 [expr {$gx - $half}] $grid_y1 [expr {$gx + $half}] $grid_y2
}
for {set row 0} {$row <= $rows} {incr row} {
    set gy [chan_y $row]
    rect m3 $grid_x1 [expr {$gy - $half}] $grid_x2 [expr {$gy + $half}]
    for {set col 0} {$col < $cols} {incr col} {
        rect m4 [expr {[unit_x $col] + 8.4}] [expr {$gy - $half}] \
                [expr {[chan_x [expr {$col + 1}]] + $half}] [expr {$gy + $half}]
    }
    for {set col 0} {$col <= $cols} {incr col} {
        set gx [chan_x $col]
        via3_box [expr {$gx - $half}] [expr {$gy - $half}] [expr {$gx + $half}] \
                 [expr {$gy + $half}]
    }
}

# Dummy bottom plates reach the grid through a metal3 bridge on the side
# that faces out of the array.
set bridge_lo [expr {$strap_y - 0.5}]
set bridge_hi [expr {$strap_y + 0.5}]
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {$unit($row,$col) ne "D"} continue
        set x [unit_x $col]
        set y [unit_y $row]
        if {$col == 0} {
            rect m3 [chan_x 0] [expr {$y + $bridge_lo}] [expr {$x + 0.1}] [expr {$y + $bridge_hi}]
        } elseif {$col == $cols - 1} {
            rect m3 [expr {$x + $cell_w - 0.1}] [expr {$y + $bridge_lo}] [chan_x $cols] \
                    [expr {$y + $bridge_hi}]
        } elseif {$row == 0} {
            rect m3 [expr {$x + $bridge_lo}] [expr {$y + $cell_h - 0.1}] \
                    [expr {$x + $bridge_hi}] [chan_y 0]
        } else {
            rect m3 [expr {$x + $bridge_lo}] [chan_y $rows] [expr {$x + $bridge_hi}] \
                    [expr {$y + 0.1}]
        }
    }
}

# ----------------------------------------------------------------------------
# Local shields
# ----------------------------------------------------------------------------

# Shield beside a short run in a row channel, tied to the grid line at the
# channel centre by a via1 at x and a metal2 bar up or down to a via2.
proc local_shield {row side x1 x2 tie_x} {
    global shield_d
    set y [expr {[chan_y $row] + ($side eq "above" ? $shield_d : -$shield_d)}]
    hshield $y $x1 $x2
    path m2 0.4 $tie_x $y $tie_x [chan_y $row]
    via1_at $tie_x $y
    via2_at $tie_x [chan_y $row]
}

# ----------------------------------------------------------------------------
# C1 (cin)
# ----------------------------------------------------------------------------

# The eight units form a ring round the centre, each pair across a channel
# that only its own units face and each corner link round the inner corner
# of a C2d unit. The c2c and c2b exits leave between the top pair and the
# ota_out exit between the bottom pair, so the ring has two gaps and its
# halves meet on a metal4 bar below the array.
set link_x  [expr {[unit_x 4] + 1.0}]
set left_x  [expr {[unit_x 2] + 1.0}]

# top left corner, round C2d r1c1
track [pad_x 1] [pad_y 2] [pad_x 1] [chan_y 2] $left_x [chan_y 2] $left_x [pad_y 1] \
      [pad_x 2] [pad_y 1]
local_shield 2 above [expr {[pad_x 1] - 0.6}] [expr {$left_x - 3.1}] [expr {[pad_x 1] + 0.85}]
local_shield 2 below [expr {$left_x - 1.5}] [expr {$left_x + 0.8}] [expr {$left_x - 0.8}]

# left pair, and the bottom left corner round C2d r4c1
track [pad_x 1] [pad_y 2] [pad_x 1] [chan_y 4] $left_x [chan_y 4] $left_x [pad_y 4] \
      [pad_x 2] [pad_y 4]
local_shield 4 below [expr {[pad_x 1] - 0.6}] [expr {$left_x - 3.1}] [expr {[pad_x 1] + 0.85}]
local_shield 4 above [expr {$left_x - 1.5}] [expr {$left_x + 0.8}] [expr {$left_x - 0.8}]

# top right corner, round C2d r1c4
track [pad_x 3] [pad_y 1] [pad_x 3] [chan_y 2] $link_x [chan_y 2] $link_x [pad_y 2] \
      [pad_x 4] [pad_y 2]
local_shield 2 below [expr {[pad_x 3] - 0.6}] [expr {[pad_x 3] + 1.3}] [expr {[pad_x 3] + 0.35}]
local_shield 2 above [expr {$link_x - 1.6}] [expr {$link_x + 0.8}] [expr {$link_x - 0.75}]

# right pair, and the bottom right corner round C2d r4c4
track [pad_x 4] [pad_y 2] [pad_x 4] [pad_y 3] $link_x [pad_y 3] $link_x [chan_y 4] \
      [pad_x 3] [chan_y 4] [pad_x 3] [pad_y 4]
local_shield 4 above [expr {[pad_x 3] - 0.6}] [expr {$link_x - 0.6}] [expr {[chan_x 4] - 1.1}]
local_shield 4 below [expr {[pad_x 3] + 0.6}] [expr {$link_x + 0.6}] [expr {[chan_x 4] + 1.1}]

# both halves down under their own strips and the bottom dummies
set bar_y  [expr {$grid_y1 - 2.4}]
foreach col {2 3} {
    track [pad_x $col] [pad_y 4] [pad_x $col] $bar_y
    stack_at [pad_x $col] $bar_y
}
path m4 0.4 [pad_x 2] $bar_y [pad_x 3] $bar_y

# ----------------------------------------------------------------------------
# C2d (c2d)
# ----------------------------------------------------------------------------

# One leg up column channel 1 and one up channel 5, outside the C1 ring,
# joined by a metal4 bar above the array. Only dummies face them on the
# outer side, so they carry a shield on the inner side, along the C1 units.
set top_y  [expr {$grid_y2 + 1.6}]
set leg_l  [chan_x 1]
set leg_r  [chan_x 5]

foreach {leg side} [list $leg_l 1 $leg_r -1] {
    set col [expr {$side > 0 ? 1 : 4}]
    track [pad_x $col] [pad_y 4] $leg [pad_y 4] $leg $top_y
    track [pad_x $col] [pad_y 1] $leg [pad_y 1]
    vshield [expr {$leg + $side * $shield_d}] [expr {[unit_y 3] - 0.9}] \
            [expr {[unit_y 2] + $cell_h + 0.9}]
    vtie $leg [expr {[unit_y 2] + 1.9}] [expr {$side > 0 ? "right" : "left"}]
    stack_at $leg $top_y
}
path m4 0.4 $leg_l $top_y $leg_r $top_y

# ----------------------------------------------------------------------------
# C2c (c2c) and C2b (c2b)
# ----------------------------------------------------------------------------

# the two C2c units meet through the centre crossing of the channels
set out_y  [chan_y 3]
set join_x [expr {[unit_x 3] + 1.0}]
track [pad_x 2] [pad_y 2] [pad_x 2] $out_y $join_x $out_y $join_x [pad_y 3] \
      [pad_x 3] [pad_y 3]
local_shield 3 below [expr {[pad_x 2] - 1.0}] [expr {[chan_x 3] - 0.5}] \
             [expr {[pad_x 2] - 0.85}]
local_shield 3 above [expr {[chan_x 3] + 0.5}] [expr {$join_x + 0.8}] [expr {$join_x + 0.6}]

# Both exits run up column channel 3 between the top C1 pair, one each
# side of a centre shield, so they pass the C1 ring through one gap.
set ex   [chan_x 3]
set lane 0.45
set wall [expr {2 * $lane}]
set pin_y [expr {$top_y + 2.0}]
set exit_x(c2c) [expr {$ex - $lane}]
set exit_x(c2b) [expr {$ex + $lane}]
track [pad_x 2] [pad_y 2] $exit_x(c2c) [pad_y 2] $exit_x(c2c) $pin_y
track [pad_x 3] [pad_y 2] $exit_x(c2b) [pad_y 2] $exit_x(c2b) $pin_y
set shield_top [expr {[unit_y 1] + $cell_h + 0.65}]
vshield [expr {$ex - $wall}] [expr {[pad_y 2] + 0.6}] $shield_top
vshield [expr {$ex + $wall}] [expr {[pad_y 2] + 0.6}] $shield_top
vshield $ex [expr {$out_y + 0.6}] [expr {$pin_y + 0.5}]
set tie_y [expr {[unit_y 1] + 2.5}]
path m2 0.4 [expr {$ex - $wall}] $tie_y [expr {$ex + $wall}] $tie_y
foreach dx [list -$wall 0 $wall] { via1_at [expr {$ex + $dx}] $tie_y }
via2_at $ex $tie_y

# vssa patch under the c2d bar where the exits cross it, holding the
# centre shield at its top
rect m3 [expr {$ex - 1.5}] [expr {$grid_y2 - $grid_w}] [expr {$ex + 1.5}] \
        [expr {$top_y + 1.2}]
via1_at $ex [expr {$top_y + 0.9}]
via2_at $ex [expr {$top_y + 0.9}]

# ----------------------------------------------------------------------------
# C2a (ota_out) and load capacitor
# ----------------------------------------------------------------------------

# The ota_out exit runs down column channel 3, under the C1 bar on a vssa
# patch and under a metal4 vssa line that keeps the bar off the load
# capacitor.
set ota_x   [chan_x 3]
set ota_y   [expr {$grid_y1 - 7.0}]
set guard_y [expr {$bar_y - 2.3}]
track [pad_x 2] [pad_y 3] $ota_x [pad_y 3] $ota_x $ota_y
vshield [expr {$ota_x - $shield_d}] [expr {[pad_y 3] - 0.6}] [expr {$grid_y1 - 1.0}]
vshield [expr {$ota_x + $shield_d}] [expr {[pad_y 3] + 0.85}] [expr {[unit_y 4] - 0.65}]
vtie $ota_x [expr {[unit_y 4] + 2.5}]
vtie $ota_x [expr {[unit_y 3] + 2.5}]

rect m3 [expr {$ota_x - 1.1}] [expr {$guard_y - 0.5}] [expr {$ota_x + 1.1}] [chan_y $rows]
via1_at [expr {$ota_x - $shield_d}] [expr {$grid_y1 - 0.8}]
via2_at [expr {$ota_x - $shield_d}] [expr {$grid_y1 - 0.8}]
path m4 0.4 [expr {[pad_x 2] - 2.0}] $guard_y [expr {[pad_x 3] + 2.0}] $guard_y
via3_box [expr {$ota_x - 0.6}] [expr {$guard_y - 0.2}] [expr {$ota_x + 0.6}] \
         [expr {$guard_y + 0.2}]
stack_at $ota_x $ota_y

# Cload hangs below, right of the ota_out exit, its bottom plate bridged
# up to the grid past the end of the C1 bar.
set load_h   [expr {$load_um + 2 * 0.2}]
set load_x   [expr {$ota_x + 2.4}]
set load_y   [expr {$ota_y + 0.35 - $load_h}]
place_cap Cload $load_um $load_x $load_y
rect m3 [expr {[pad_x 3] + 2.4}] [expr {$load_y + $load_h - 0.1}] \
        [expr {[pad_x 3] + 3.4}] [chan_y $rows]
path m4 0.6 $ota_x $ota_y [expr {$load_x + 1.5}] $ota_y

# ----------------------------------------------------------------------------
# Fences
# ----------------------------------------------------------------------------

# A plate edge couples down to metal1 under the unit across the channel,
# and the extraction does not let that unit's own plate screen it. A
# metal1 vssa line therefore runs under the grid line of every channel
# that has no track and lies between units of different nets.
proc fence {x1 y1 x2 y2 tie_x tie_y} {
    global shield_w
    path m1 $shield_w $x1 $y1 $x2 $y2
    via1_at $tie_x $tie_y
    via2_at $tie_x $tie_y
}

foreach row {2 4} {
    set fy [chan_y $row]
    foreach {x1 x2} [list [expr {$leg_l + 0.65}] [expr {[pad_x 1] - 0.66}] \
                          [expr {$left_x + 0.58}] [expr {$ex - $wall - 0.48}] \
                          [expr {$ex + $wall + 0.42}] [expr {[pad_x 3] - 0.58}] \
                          [expr {$link_x + 0.56}] [expr {$leg_r - 1.2}]] {
        fence $x1 $fy $x2 $fy [expr {($x1 + $x2) / 2}] $fy
    }
}
set fy [chan_y 3]
fence [chan_x 2] $fy [expr {[pad_x 2] - 0.47}] $fy [expr {[unit_x 2] + 3.5}] $fy
fence [expr {$join_x + 0.47}] $fy [chan_x 4] $fy [expr {[unit_x 3] + 6.3}] $fy

foreach fx [list [chan_x 2] [chan_x 4]] {
    fence $fx [expr {[chan_y 2] + 0.5}] $fx $shield_top $fx [expr {[unit_y 1] + 3.8}]
    fence $fx [expr {[chan_y 4] + 0.5}] $fx [expr {[chan_y 2] - 0.5}] \
          $fx [expr {[unit_y 2] + 3.35}]
    fence $fx [expr {[unit_y 4] - 0.55}] $fx [expr {[chan_y 4] - 0.5}] \
          $fx [expr {[unit_y 4] + 4.25}]
}

# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------

# Straps end just inside the dummy columns, so every active unit sees the
# same strap over itself and both gaps but little of it lies over the
# dummies' vssa top plates.
set strap_w 1.6
set sum_x1 [expr {[unit_x 0] + $cell_w - 1.8}]
set sum_x2 [expr {[unit_x [expr {$cols - 1}]] + 0.6}]
for {set row 1} {$row < $rows - 1} {incr row} {
    set cy [expr {[unit_y $row] + $strap_y}]
    rect m5 $sum_x1 [expr {$cy - $strap_w / 2}] $sum_x2 [expr {$cy + $strap_w / 2}]
}
set sum_lo [expr {[unit_y [expr {$rows - 2}]] + $strap_y - $strap_w / 2}]
set exit_y [expr {[unit_y 0] + $strap_y}]
rect m5 $sum_x1 $sum_lo [expr {$sum_x1 + $strap_w}] [expr {$exit_y + $strap_w / 2}]

# Sum leaves over the top dummy row, where only vssa lies below.
set sum_pad [expr {$grid_x1 - 2.4}]
rect m5 $sum_pad [expr {$exit_y - $strap_w / 2}] [expr {$sum_x1 + $strap_w}] \
        [expr {$exit_y + $strap_w / 2}]
via4_box [expr {$sum_pad + 0.2}] [expr {$exit_y - 0.6}] [expr {$sum_pad + 1.4}] \
         [expr {$exit_y + 0.6}]
via3_box [expr {$sum_pad + 0.4}] [expr {$exit_y - 0.4}] [expr {$sum_pad + 1.2}] \
         [expr {$exit_y + 0.4}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set cin_x [expr {([pad_x 2] + [pad_x 3]) / 2}]
pin cin 1 metal4 [expr {$cin_x - 0.5}] [expr {$bar_y - 0.2}] [expr {$cin_x + 0.5}] \
    [expr {$bar_y + 0.2}]
pin sum 2 metal3 [expr {$sum_pad + 0.4}] [expr {$exit_y - 0.4}] [expr {$sum_pad + 1.2}] \
    [expr {$exit_y + 0.4}]
pin ota_out 3 metal4 [expr {$ota_x + 0.6}] [expr {$ota_y - 0.3}] [expr {$ota_x + 1.2}] \
    [expr {$ota_y + 0.3}]
foreach {net index} {c2b 4 c2c 5} {
    set cx $exit_x($net)
    pin $net $index metal1 [expr {$cx - 0.1}] [expr {$pin_y - 0.1}] [expr {$cx + 0.1}] \
        [expr {$pin_y + 0.1}]
}
pin c2d 6 metal4 [expr {$leg_l + 4.0}] [expr {$top_y - 0.2}] [expr {$leg_l + 5.0}] \
    [expr {$top_y + 0.2}]
pin vssa 7 metal3 $grid_x1 [expr {$grid_y2 - 1.0}] [expr {$grid_x1 + $grid_w}] $grid_y2

select top cell
gds write sc_caps.gds
quit -noprompt
