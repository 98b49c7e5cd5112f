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
array set group_net {A cin  a ota_out  b c2b  c c2c  d c2d  D vssa}
array set group_name {A C1  a C2a  b C2b  c C2c  d C2d  D CD}

set unit_um  7.75
set load_um  13.1

# Unit cell box as the generator draws it: plate and capm from the lower
# left, bottom-plate contact strip on the right.
set cell_w   9.61
set cell_h   8.15
set capm_lo  0.2
set capm_hi  7.95
set plate_lo 0.395
set plate_hi 7.755
set strip_hi 9.59

# A vssa shield grid in metal3 runs between the units, so no bottom plate
# faces the plate of another section. The plates keep 1.25 um from the
# grid (capm.2b), which puts every capm at least 1.45 um from it (capm.11).
set grid_w   0.4
set gap      [expr {2 * 1.25 + $grid_w}]
set pitch_x  [expr {$cell_w + $gap}]
set pitch_y  [expr {$cell_h + $gap}]
set rows     6
set cols     6

# ----------------------------------------------------------------------------
# Routing plan
# ----------------------------------------------------------------------------

# Bottom plates reach their spines on metal1 tracks under a vssa plane in
# metal2, so no plate or strap sees a track of another net. Every signal
# track lies between two vssa tracks, because side by side the sections
# would couple into each other and into the feedback capacitance.
set signal_nets {cin ota_out c2b c2c c2d}
set track_w     0.4
set track_pitch 0.7
set track_y0    0.575
set line_count  [expr {2 * [llength $signal_nets] + 1}]

proc line_y {index} {
    global track_y0 track_pitch
    return [expr {$track_y0 + $index * $track_pitch}]
}
set index 0
foreach net $signal_nets {
    set track_y($net) [line_y [expr {2 * $index + 1}]]
    incr index
}

# Contact from bottom plate to track beside the capm: via2 on the plate
# side, via1 on the strip side, both on a metal2 island in a plane hole
set via2_x     [expr {$capm_hi + 0.3}]
set via1_x     [expr {$capm_hi + 0.9}]
set hole_gap   0.35

# Metal3 spines left of the array, innermost first, vssa between signals.
# The innermost one is also the left edge of the shield grid.
set spine_nets {vssa cin vssa ota_out vssa c2b vssa c2c vssa c2d vssa}
set spine_w    0.6
set shield_w   0.4
set spine_gap  0.5
set spine_x1   [expr {-$gap / 2 + $grid_w / 2}]

set right $spine_x1
set spine_left {}
foreach net $spine_nets {
    set width [expr {$net eq "vssa" ? $shield_w : $spine_w}]
    set left [expr {$right - $width}]
    lappend spine_left $left
    if {$net ne "vssa"} { set spine_x($net) $left }
    set right [expr {$left - $spine_gap}]
}
set outer_x [lindex $spine_left end]

# Sum strap in metal5 over the middle of every unit
set strap_w    1.6
set strap_y    4.075

proc unit_x {col} { global pitch_x; return [expr {$col * $pitch_x}] }
proc unit_y {row} { global pitch_y rows; return [expr {($rows - 1 - $row) * $pitch_y}] }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_box {x y} {
    set x2 [expr {$x + 0.4}]
    set y1 [expr {$y - 0.2}]
    set y2 [expr {$y + 0.2}]
    rect m1 $x $y1 $x2 $y2
    rect m2 $x $y1 $x2 $y2
    rect via1 $x $y1 $x2 $y2
}

proc via2_box {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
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

# Metal2 island joining a track (via1 at x1) to metal3 above (via2 at x2)
# inside its own hole in the plane
proc island {via2_x via1_x y} {
    global hole_gap track_w
    set half [expr {$track_w / 2}]
    set x1 [expr {min($via2_x, $via1_x)}]
    set x2 [expr {max($via2_x, $via1_x) + 0.4}]
    box [expr {$x1 - $hole_gap}]um [expr {$y - $half - $hole_gap}]um \
        [expr {$x2 + $hole_gap}]um [expr {$y + $half + $hole_gap}]um
    erase m2
    rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    via2_box $via2_x [expr {$y - $half}] [expr {$via2_x + 0.4}] [expr {$y + $half}]
    via1_box $via1_x $y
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

set array_w [expr {($cols - 1) * $pitch_x + $cell_w}]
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
        }
    }
    incr row
}

# ----------------------------------------------------------------------------
# Load capacitor
# ----------------------------------------------------------------------------

# Cload sits below the array and the bottom line of the grid.
set load_h   [expr {$load_um + 2 * $capm_lo}]
set load_x   0.0
set load_y   [expr {-$gap - $load_h}]
place_cap Cload $load_um $load_x $load_y

set load_cy  [expr {$load_y + $load_h / 2}]
set load_vy  [expr {$load_y + 1.0}]
set load_vx  [expr {$load_x + $capm_lo + $load_um + 0.3}]

# ----------------------------------------------------------------------------
# Vssa plane
# ----------------------------------------------------------------------------

set grid_x1  [expr {-$gap / 2 - $grid_w / 2}]
set grid_x2  [expr {$array_w + $gap / 2 + $grid_w / 2}]
set grid_y1  [expr {-$gap / 2 - $grid_w / 2}]
set grid_y2  [expr {[unit_y 0] + $cell_h + $gap / 2 + $grid_w / 2}]

set plane_x1 [expr {$outer_x - 0.5}]
set plane_x2 [expr {$grid_x2 + 0.5}]
set plane_y1 [expr {$load_y - 0.5}]
set plane_y2 [expr {$grid_y2 + 0.5}]
rect m2 $plane_x1 $plane_y1 $plane_x2 $plane_y2

# dummies and Cload bottom plates straight down to the plane
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        if {$unit($row,$col) ne "D"} continue
        set x [expr {[unit_x $col] + $via2_x}]
        set y [expr {[unit_y $row] + $strap_y}]
        via2_box $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    }
}
via2_box $load_vx [expr {$load_vy - 0.2}] [expr {$load_vx + 0.4}] [expr {$load_vy + 0.2}]

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# Every active row carries all five signal tracks, so each unit sits over
# the same metal. Shield lines tie to the plane in the gaps between units.
set shield_ties [list [expr {$outer_x - 0.45}]]
for {set col 1} {$col < $cols} {incr col} {
    lappend shield_ties [expr {[unit_x $col] - $gap / 2 - 0.2}]
}
lappend shield_ties [expr {$array_w - 0.5}]

for {set row 1} {$row < $rows - 1} {incr row} {
    set y [unit_y $row]
    for {set line_index 0} {$line_index < $line_count} {incr line_index 2} {
        set ly [expr {$y + [line_y $line_index]}]
        rect m1 [expr {$outer_x - 0.45}] [expr {$ly - $track_w / 2}] \
                $array_w [expr {$ly + $track_w / 2}]
        foreach tx $shield_ties { via1_box $tx $ly }
    }
    foreach net $signal_nets {
        set ty [expr {$y + $track_y($net)}]
        set sx $spine_x($net)
        rect m1 [expr {$sx + $spine_w + $spine_gap}] [expr {$ty - $track_w / 2}] \
                $array_w [expr {$ty + $track_w / 2}]
        island [expr {$sx + 0.1}] [expr {$sx + $spine_w + $spine_gap}] $ty
    }
    for {set col 0} {$col < $cols} {incr col} {
        set group $unit($row,$col)
        if {$group eq "D"} continue
        set x [unit_x $col]
        island [expr {$x + $via2_x}] [expr {$x + $via1_x}] \
               [expr {$y + $track_y($group_net($group))}]
    }
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

set active_lo [expr {[unit_y [expr {$rows - 2}]] + [line_y 0] - $track_w / 2}]
set active_hi [expr {[unit_y 1] + [line_y [expr {$line_count - 1}]] + $track_w / 2}]
set top_y     $grid_y2
set shield_lo [expr {$load_cy - 1.5}]

# row gaps, bottom to top, where the grid lines and their plane ties lie
set gap_y {}
for {set row $rows} {$row >= 0} {incr row -1} {
    lappend gap_y [expr {[unit_y $row] + $cell_h + $gap / 2}]
}

foreach net $spine_nets left $spine_left {
    if {$net eq "vssa"} {
        rect m3 $left $shield_lo [expr {$left + $shield_w}] $top_y
        foreach vy [concat [expr {$shield_lo + 0.2}] $gap_y] {
            via2_box $left [expr {$vy - 0.2}] [expr {$left + $shield_w}] [expr {$vy + 0.2}]
        }
    } else {
        set lo [expr {$net eq "ota_out" ? $load_cy - 0.5 : $active_lo}]
        rect m3 $left $lo [expr {$left + $spine_w}] $active_hi
    }
}

# ----------------------------------------------------------------------------
# Shield grid
# ----------------------------------------------------------------------------

set half [expr {$grid_w / 2}]
for {set col 0} {$col <= $cols} {incr col} {
    set gx [expr {[unit_x $col] - $gap / 2}]
    rect m3 [expr {$gx - $half}] $grid_y1 [expr {$gx + $half}] $grid_y2
    foreach gy $gap_y {
        via2_box [expr {$gx - $half}] [expr {$gy - $half}] [expr {$gx + $half}] \
                 [expr {$gy + $half}]
    }
}
foreach gy $gap_y {
    rect m3 $grid_x1 [expr {$gy - $half}] $grid_x2 [expr {$gy + $half}]
    rect m4 $grid_x1 [expr {$gy - $half}] $grid_x2 [expr {$gy + $half}]
}
for {set col 0} {$col <= $cols} {incr col} {
    set gx [expr {[unit_x $col] - $gap / 2}]
    rect m4 [expr {$gx - $half}] $grid_y1 [expr {$gx + $half}] $grid_y2
    foreach gy $gap_y {
        via3_box [expr {$gx - $half}] [expr {$gy - $half}] [expr {$gx + $half}] \
                 [expr {$gy + $half}]
    }
}

# ota_out spine to the Cload top plate, over the vssa shields only
set ox $spine_x(ota_out)
rect m4 $ox [expr {$load_cy - 0.5}] [expr {$load_x + $load_um / 2}] [expr {$load_cy + 0.5}]
via3_box [expr {$ox + 0.1}] [expr {$load_cy - 0.2}] [expr {$ox + $spine_w - 0.1}] \
         [expr {$load_cy + 0.2}]

# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------

# Straps run from the middle of one dummy column to the middle of the
# other, so every active unit sees the same strap over itself and both gaps.
set plate_mid [expr {($plate_lo + $plate_hi) / 2}]
set sum_x1 [expr {[unit_x 0] + $plate_mid - $strap_w / 2}]
set sum_x2 [expr {[unit_x [expr {$cols - 1}]] + $plate_mid + $strap_w / 2}]
for {set row 1} {$row < $rows - 1} {incr row} {
    set cy [expr {[unit_y $row] + $strap_y}]
    rect m5 $sum_x1 [expr {$cy - $strap_w / 2}] $sum_x2 [expr {$cy + $strap_w / 2}]
}
set sum_lo [expr {[unit_y [expr {$rows - 2}]] + $strap_y - $strap_w / 2}]
set exit_y [expr {[unit_y 0] + $strap_y}]
rect m5 $sum_x1 $sum_lo [expr {$sum_x1 + $strap_w}] [expr {$exit_y + $strap_w / 2}]

# Sum leaves over the top dummy row, where only vssa lies below.
set pad_x [expr {$outer_x - 2.4}]
rect m5 $pad_x [expr {$exit_y - $strap_w / 2}] [expr {$sum_x1 + $strap_w}] \
        [expr {$exit_y + $strap_w / 2}]
via4_box [expr {$pad_x + 0.2}] [expr {$exit_y - 0.6}] [expr {$pad_x + 1.4}] \
         [expr {$exit_y + 0.6}]
via3_box [expr {$pad_x + 0.4}] [expr {$exit_y - 0.4}] [expr {$pad_x + 1.2}] \
         [expr {$exit_y + 0.4}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach net {cin sum ota_out c2b c2c c2d vssa} {
    if {$net eq "sum"} {
        pin sum $index metal3 [expr {$pad_x + 0.4}] [expr {$exit_y - 0.4}] \
            [expr {$pad_x + 1.2}] [expr {$exit_y + 0.4}]
    } elseif {$net eq "vssa"} {
        set sx [lindex $spine_left 0]
        pin vssa $index metal3 $sx [expr {$top_y - 1.0}] [expr {$sx + $shield_w}] $top_y
    } else {
        set sx $spine_x($net)
        pin $net $index metal3 $sx [expr {$active_hi - 1.0}] [expr {$sx + $spine_w}] \
            $active_hi
    }
    incr index
}

select top cell
gds write sc_caps.gds
quit -noprompt
