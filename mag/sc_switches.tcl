# ============================================================================
# sc_switches.tcl  -  layout of the input, reset and gain-select switches
# ============================================================================

# A misplaced device stops the script, so an old GDS must not be left behind.
file delete -force sc_switches.gds

drc off
load sc_switches
box 0 0 0 0

# ----------------------------------------------------------------------------
# Devices, west to east in each row
# ----------------------------------------------------------------------------

# name, type, width, left and right diffusion, gate. Every device has its
# gate contact at the bottom, so the gate drops into the channel below its
# row and both diffusions rise into the channel above it.
set row1 {
    MPin   p 6    col     cin     sin_b
    MNin   n 3    col     cin     sin
}
set row2 {
    MPsd   p 4    c2d     ota_out selcd_b
    MNsd   n 2    c2d     ota_out selcd
    MPsc   p 2    c2c     ota_out selcd_b
    MNsc   n 1    c2c     ota_out selcd
    MPsb   p 2    c2b     ota_out selb_b
    MNsb   n 1    c2b     ota_out selb
    MNzd   n 0.42 c2d     sum     selcd_b
    MNzc   n 0.42 c2c     sum     selcd_b
    MNzb   n 0.42 c2b     sum     selb_b
    MNrst  n 0.84 ota_out sum     phi1e
    MNrstd n 0.42 sum     sum     phi1e_b
}

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------

# Each NMOS has its own p-tap ring on vssa, each PMOS its own n-well with an
# n-tap ring on vdda.
set row_y(1)  1.5
set row_y(2)  16.0
set x_start   3.0
set gap_same  0.4
set gap_well  1.2

# Metal2 tracks, one for each net. sum is the lowest track above the row and
# runs only over the shorting and reset devices to the east edge, so it is
# short and no gate line or input net runs beside it.
set track_w 0.4
array set track_y {
    sin_b   0.3     sin     1.1
    col     10.6    cin     11.4
    selcd_b 12.2    selcd   13.0    selb_b  13.8    selb    14.6
    phi1e_b 15.4    phi1e   16.2
    sum     19.6    ota_out 22.2    c2b     23.0    c2c     23.8
    c2d     24.6
}
set west_nets {sin_b sin col selcd_b selcd selb_b selb phi1e_b phi1e}
set east_nets {cin sum ota_out c2b c2c c2d}

# Supply rails in metal2 across each row, joined by metal3 straps on the
# west edge. The vssa rails pass under the vdda strap.
set rail_w        0.4
set rail_dy(vssa) 0.75
set rail_dy(vdda) 1.5
set strap_w       0.6
set strap_x(vssa) 0.6
set strap_x(vdda) 1.8
set edge_east     0.8

# ----------------------------------------------------------------------------
# Device outline from the kit generator (gate contact at the bottom only)
# ----------------------------------------------------------------------------

# Offsets from the device centre, hw being half the width: well edges, top
# of the diffusion contacts, bottom of the gate contact, left guard ring
# strip, and the lower left corner of the box that the generator places.
array set well_dx  {n 1.39  p 1.54}
array set well_dy  {n 1.135 p 1.31}
array set sd_dy    {n 0.155 p 0.18}
array set gate_lo  {n 0.235 p 0.255}
array set fixed_dy {n 0.81  p 0.835}
set sd_x    0.395
set strip_w 0.23
set ring_x  1.065
set fixed_x 1.065

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Via1 with metal1 stretched along y and metal2 along x, each 0.06 um past
# the cut area.
proc via1_at {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 with metal2 stretched along x and a metal3 landing
proc via2_at {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {net layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make
}

# ----------------------------------------------------------------------------
# Place the devices
# ----------------------------------------------------------------------------

set track_span {}
proc extend {net x} {
    global track_span
    if {[dict exists $track_span $net]} {
        lassign [dict get $track_span $net] lo hi
        dict set track_span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set track_span $net [list $x $x]
    }
}

set row_end 0
foreach row {1 2} {
    set x $x_start
    set last ""
    set devices [set row$row]
    foreach {name type w left right gate} $devices {
        set hw [expr {$w / 2.0}]
        if {$last ne ""} {
            set x [expr {$x + ($last eq $type ? $gap_same : $gap_well)}]
        }
        set cx [expr {$x + $well_dx($type)}]
        set cy [expr {$row_y($row) + $hw + $well_dy($type)}]
        box [um [expr {$cx - $fixed_x}]] [um [expr {$cy - $hw - $fixed_dy($type)}]] \
            [um [expr {$cx - $fixed_x}]] [um [expr {$cy - $hw - $fixed_dy($type)}]]
        set device [expr {$type eq "n" ? "nfet" : "pfet"}]
        magic::gencell sky130::sky130_fd_pr__${device}_g5v0d10v5 $name \
            w $w l 0.5 nf 1 topc 0 botc 1 viagl 100

        # Check the generator put the device where the plan expects it
        select cell $name
        units microns
        lassign [box values] bx1 by1 bx2 by2
        units internal
        if {abs(($bx1 + $bx2) / 2.0 - $cx) > 0.003 || abs(($by1 + $by2) / 2.0 - $cy) > 0.003} {
            puts stderr "sc_switches: $name placed at [box values], expected centre $cx $cy"
            quit -noprompt
        }
        select clear

        # Diffusions up to their tracks
        set sd_top [expr {$cy + $hw + $sd_dy($type)}]
        foreach net [list $left $right] side {-1 1} {
            set sx [expr {$cx + $side * $sd_x}]
            set ty $track_y($net)
            rect m1 [expr {$sx - $strip_w / 2}] [expr {$sd_top - 0.1}] \
                [expr {$sx + $strip_w / 2}] [expr {$ty + 0.19}]
            via1_at $sx $ty
            extend $net $sx
        }

        # Gate down to its track
        set gate_bottom [expr {$cy - $hw - $gate_lo($type)}]
        set ty $track_y($gate)
        rect m1 [expr {$cx - $strip_w / 2}] [expr {$ty - 0.19}] \
            [expr {$cx + $strip_w / 2}] [expr {$gate_bottom + 0.1}]
        via1_at $cx $ty
        extend $gate $cx

        # Guard ring up to its rail
        set bulk [expr {$type eq "n" ? "vssa" : "vdda"}]
        set ry [expr {$row_y($row) + $rail_dy($bulk)}]
        via1_at [expr {$cx - $ring_x}] $ry

        set x [expr {$cx + $well_dx($type)}]
        set last $type
    }
    set row_x($row) $x
    set row_end [expr {max($row_end, $x)}]
}
set east [expr {$row_end + $edge_east}]

# ----------------------------------------------------------------------------
# Signal tracks and ports
# ----------------------------------------------------------------------------

foreach net $west_nets {
    lassign [dict get $track_span $net] lo hi
    set y $track_y($net)
    rect m2 0 [expr {$y - $track_w / 2}] [expr {$hi + 0.3}] [expr {$y + $track_w / 2}]
    pin $net m2 0 [expr {$y - $track_w / 2}] 0.3 [expr {$y + $track_w / 2}]
}
foreach net $east_nets {
    lassign [dict get $track_span $net] lo hi
    set y $track_y($net)
    rect m2 [expr {$lo - 0.3}] [expr {$y - $track_w / 2}] $east [expr {$y + $track_w / 2}]
    pin $net m2 [expr {$east - 0.3}] [expr {$y - $track_w / 2}] $east [expr {$y + $track_w / 2}]
}

# ----------------------------------------------------------------------------
# Supply rails and straps
# ----------------------------------------------------------------------------

set strap_lo [expr {$row_y(1) + $rail_dy(vssa) - 0.3}]
set strap_hi [expr {$row_y(2) + $rail_dy(vdda) + 0.3}]
foreach net {vssa vdda} {
    set sx $strap_x($net)
    foreach row {1 2} {
        set y [expr {$row_y($row) + $rail_dy($net)}]
        rect m2 [expr {$sx - 0.3}] [expr {$y - $rail_w / 2}] \
            [expr {$row_x($row) - 0.2}] [expr {$y + $rail_w / 2}]
        via2_at $sx $y
    }
    rect m3 [expr {$sx - $strap_w / 2}] $strap_lo [expr {$sx + $strap_w / 2}] $strap_hi
    pin $net m3 [expr {$sx - $strap_w / 2}] [expr {$strap_hi - 0.6}] \
        [expr {$sx + $strap_w / 2}] $strap_hi
}

# ----------------------------------------------------------------------------
# Write the cell
# ----------------------------------------------------------------------------

select top cell
units microns
puts "sc_switches: [box values] um"
gds write sc_switches
quit -noprompt
