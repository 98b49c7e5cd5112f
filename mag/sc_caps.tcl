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

# A 1.2 um gap keeps each capm 1.4 um from the next unit's metal3 (capm.11).
set pitch_x  [expr {$cell_w + 1.2}]
set pitch_y  [expr {$cell_h + 1.2}]
set rows     6
set cols     6

# Bottom-plate tracks in metal2 under every row, clear of the sum strap
array set track_y {cin 0.9  ota_out 1.6  c2b 2.3  c2c 5.85  c2d 6.55  vssa 7.25}
set track_w  0.4
set via_x    [expr {$capm_hi + 0.5}]

# Metal3 spines left of the array, innermost first
set spine_nets {vssa cin ota_out c2b c2c c2d}
set spine_w    0.6
set spine_x0   -2.1
set spine_step 1.2

# Sum strap in metal5 over the middle of every unit
set strap_w    1.6
set strap_y    4.075

proc spine_x {net} {
    global spine_nets spine_x0 spine_step
    return [expr {$spine_x0 - [lsearch $spine_nets $net] * $spine_step}]
}

proc unit_x {col} { global pitch_x; return [expr {$col * $pitch_x}] }
proc unit_y {row} { global pitch_y rows; return [expr {($rows - 1 - $row) * $pitch_y}] }

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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
        set net $group_net($group)
        set x [unit_x $col]
        set y [unit_y $row]
        place_cap $group_name($group)_r${row}c${col} $unit_um $x $y

        # bottom plate down to its own track
        set ty [expr {$y + $track_y($net)}]
        via2_box [expr {$x + $via_x - 0.2}] [expr {$ty - $track_w / 2}] \
                 [expr {$x + $via_x + 0.2}] [expr {$ty + $track_w / 2}]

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
# Bottom-plate tracks and spines
# ----------------------------------------------------------------------------

# Every active row carries all six tracks, so each unit sits over the same
# metal2. The dummy rows need vssa only.
for {set row 0} {$row < $rows} {incr row} {
    set y [unit_y $row]
    if {$row == 0 || $row == $rows - 1} {
        set nets {vssa}
    } else {
        set nets $spine_nets
    }
    foreach net $nets {
        set ty [expr {$y + $track_y($net)}]
        set sx [spine_x $net]
        rect m2 $sx [expr {$ty - $track_w / 2}] $array_w [expr {$ty + $track_w / 2}]
        via2_box $sx [expr {$ty - $track_w / 2}] [expr {$sx + $spine_w}] \
                 [expr {$ty + $track_w / 2}]
    }
}

# ----------------------------------------------------------------------------
# Load capacitor
# ----------------------------------------------------------------------------

# Cload sits below the array, its capm 1.7 um from the bottom row.
set load_h   [expr {$load_um + 2 * $capm_lo}]
set load_x   0.0
set load_y   [expr {-1.5 - $load_h}]
place_cap Cload $load_um $load_x $load_y

set load_cy  [expr {$load_y + $load_h / 2}]
set load_vy  [expr {$load_y + 1.0}]
set load_vx  [expr {$load_x + $capm_lo + $load_um + 0.5}]
via2_box [expr {$load_vx - 0.2}] [expr {$load_vy - $track_w / 2}] \
         [expr {$load_vx + 0.2}] [expr {$load_vy + $track_w / 2}]
rect m2 [spine_x vssa] [expr {$load_vy - $track_w / 2}] \
        [expr {$load_vx + 0.2}] [expr {$load_vy + $track_w / 2}]
via2_box [spine_x vssa] [expr {$load_vy - $track_w / 2}] \
         [expr {[spine_x vssa] + $spine_w}] [expr {$load_vy + $track_w / 2}]

set ox [spine_x ota_out]
rect m4 $ox [expr {$load_cy - 0.5}] [expr {$load_x + $load_um / 2}] [expr {$load_cy + 0.5}]
via3_box [expr {$ox + 0.1}] [expr {$load_cy - 0.2}] [expr {$ox + $spine_w - 0.1}] \
         [expr {$load_cy + 0.2}]

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

set active_lo [expr {[unit_y [expr {$rows - 2}]] + $track_y(cin) - $track_w / 2}]
set active_hi [expr {[unit_y 1] + $track_y(vssa) + $track_w / 2}]
set top_y     [expr {[unit_y 0] + $track_y(vssa) + $track_w / 2}]
foreach net $spine_nets {
    set sx [spine_x $net]
    set lo $active_lo
    set hi $active_hi
    if {$net eq "vssa"} {
        set lo [expr {$load_vy - $track_w / 2}]
        set hi $top_y
    } elseif {$net eq "ota_out"} {
        set lo [expr {$load_cy - 0.5}]
    }
    rect m3 $sx $lo [expr {$sx + $spine_w}] $hi
}

# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------

# Straps run from the spine over the dummy column to half a gap past the
# last active unit, so every active unit carries the same length of strap.
set sum_x1 [expr {[unit_x 1] - 1.8}]
set sum_x2 [expr {[unit_x [expr {$cols - 2}]] + $cell_w + 0.6}]
for {set row 1} {$row < $rows - 1} {incr row} {
    set cy [expr {[unit_y $row] + $strap_y}]
    rect m5 $sum_x1 [expr {$cy - $strap_w / 2}] $sum_x2 [expr {$cy + $strap_w / 2}]
}
set sum_lo [expr {[unit_y [expr {$rows - 2}]] + $strap_y - $strap_w / 2}]
set exit_y [expr {[unit_y 0] + $strap_y}]
rect m5 $sum_x1 $sum_lo [expr {$sum_x1 + $strap_w}] [expr {$exit_y + $strap_w / 2}]

# Sum leaves over the top dummy row, where only the vssa spine lies below.
set pad_x [expr {[spine_x c2d] - 3.0}]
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
    } else {
        set sx [spine_x $net]
        set hi [expr {$net eq "vssa" ? $top_y : $active_hi}]
        pin $net $index metal3 $sx [expr {$hi - 1.0}] [expr {$sx + $spine_w}] $hi
    }
    incr index
}

select top cell
gds write sc_caps.gds
quit -noprompt
