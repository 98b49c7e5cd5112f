# ============================================================================
# sc_switches.tcl  -  layout of the input, reset and gain-select switches
# ============================================================================

# A misplaced device stops the script, so an old GDS must not be left behind.
file delete -force sc_switches.gds

drc off
load sc_switches
box 0 0 0 0

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Every device is turned by 90 degrees, so its diffusions face north and south
# and its gate contact sits at the west end. The north net leaves upwards and
# the south net downwards, which keeps the two ends of a switch apart.
#
# name, type, width, north and south diffusion, gate, x of the origin (a
# number, or the name of a device in the row above whose centre to share)
set row1 {
    MNrst  n 0.84 ota_out sum     phi1e   4.8
    MPfb   p 0.42 ota_out fb      fb      auto
    MNfr   n 0.42 ota_out fb      phi1e   auto
    MCfb   p 4    vdda    vdda    fb      auto
    MPsd   p 4    ota_out c2d     selcd_b auto
    MNsd   n 2    ota_out c2d     selcd   auto
    MPsc   p 2    ota_out c2c     selcd_b auto
    MNsc   n 1    ota_out c2c     selcd   auto
    MPsb   p 2    ota_out c2b     selb_b  auto
    MNsb   n 1    ota_out c2b     selb    auto
}
set row2 {
    MNrstd n 0.42 sum     sum     phi1e_b MNrst
    MNfb   n 0.42 fb      sum     fb      MPfb
    MNzd   n 0.42 c2d     sum     selcd_b MPsd
    MNzc   n 0.42 c2c     sum     selcd_b MPsc
    MNzb   n 0.42 c2b     sum     selb_b  MPsb
}
# Gate length where it is not 0.5 um
array set length {MPfb 2 MNfb 2 MCfb 2}

set row3 {
    MPin   p 6    col     cin     sin_b   4.8
    MNin   n 3    col     cin     sin     auto
}

# ----------------------------------------------------------------------------
# Floor plan, um
# ----------------------------------------------------------------------------

# Origin of each row (the centre of the south guard ring strip)
set row_y(1)  16.9
set row_y(2)  8.75
set row_y(3)  1.3
set gap_same  0.4
set gap_well  1.2
set gap_nwell 2.0

# Metal2 tracks from south to north. ota_out runs alone at the top with the
# row-1 gate lines and the supplies between it and the devices. The section
# nets and sum never run beside ota_out, cin or col, and a vssa rail and the
# gate lines stand between sum and the input switch. Every rail runs to the
# east edge, because past the last device it is the only shield between the
# port tracks. The vssa rail between c2b and c2c keeps the gain-4 feedback
# (c2b on ota_out, c2c on sum) free of their coupling.
set track_w 0.3
array set track_y {
    cin      0.5
    col      4.4     sin_b    5.1     sin      5.8
    vdda.1   6.5     vssa.1   7.2
    sum      7.9
    selb_b.2 11.7    selcd_b.2 12.4   phi1e_b  13.1
    c2d      13.8    c2c      14.5    vssa.3   15.2    c2b      15.9
    fb       17.8
    vdda.2   20.0    vssa.2   20.7
    selb     21.4    selb_b   22.1    selcd    22.8    selcd_b  23.5
    phi1e    24.2
    ota_out  24.9
}
set west_nets {col sin_b sin phi1e_b selb selb_b selcd selcd_b phi1e}
set east_nets {cin sum c2d c2c c2b ota_out}

# Track used by each row for the nets that appear in more than one band
array set row_track {
    2,selb_b selb_b.2   2,selcd_b selcd_b.2
    1,vdda   vdda.2
}

# Rows 1 and 3 tie their rings up to the rails above, row 2 down across sum
array set tie_rail {
    1,n vssa.2   1,p vdda.2
    2,n vssa.1
    3,n vssa.1   3,p vdda.1
}

# Supplies and the two gate nets that run in two bands are joined by metal3
# straps at the west edge.
set rail_w   0.4
set strap_w  0.6
array set strap_x {vssa 0.6 vdda 1.8}
set join_w   0.4
array set join_x  {selcd_b 2.9 selb_b 3.7}
set edge_east 1.0

# ----------------------------------------------------------------------------
# Device outline from the kit generator, after the turn
# ----------------------------------------------------------------------------

# Offsets from the origin: lower left corner of the cell, start of the
# diffusion, centre of the gate contact and centre of the ring tie strip past
# the width. The diffusion pads sit at y 0.555 to 0.785 and 1.345 to 1.575.
array set corner_dx {n 0.325 p 0.475}
array set diff_dx   {n 0.965 p 1.015}
array set gate_dx   {n 0.69  p 0.695}
array set tie_dx    {n 1.62  p 1.67}
array set right_dx  {n 1.945 p 2.145}
set pad_south 0.67
set pad_north 1.46
set gate_y    1.065
set tie_lo    0.025
set tie_hi    2.105
set strip_w   0.26

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc strip {x y1 y2} {
    global strip_w
    rect m1 [expr {$x - $strip_w / 2}] [expr {min($y1, $y2)}] \
        [expr {$x + $strip_w / 2}] [expr {max($y1, $y2)}]
}

# Via1 with metal1 stretched along y and metal2 along x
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

set track_span {}
proc extend {track x} {
    global track_span
    if {[dict exists $track_span $track]} {
        lassign [dict get $track_span $track] lo hi
        dict set track_span $track [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set track_span $track [list $x $x]
    }
}

proc track_of {row net} {
    global row_track
    if {[info exists row_track($row,$net)]} { return $row_track($row,$net) }
    return $net
}

# ----------------------------------------------------------------------------
# Place the devices
# ----------------------------------------------------------------------------

set row_end 0
foreach row {1 2 3} {
    set x_next 0
    set last ""
    foreach {name type w north south gate place} [set row$row] {
        set y0 $row_y($row)

        # Origin from the row sequence or from the centre of a device above
        if {$place eq "auto"} {
            if {$last ne $type} {
                set gap $gap_well
            } elseif {$type eq "n"} {
                set gap $gap_same
            } else {
                # two separate high-voltage wells (nwell.8)
                set gap $gap_nwell
            }
            set x0 [expr {$x_next + $gap + $corner_dx($type)}]
        } elseif {[string is double $place]} {
            set x0 $place
        } else {
            set x0 [expr {$centre($place) - $diff_dx($type) - $w / 2.0}]
        }
        set cx [expr {$x0 + $diff_dx($type) + $w / 2.0}]
        set centre($name) $cx

        set l [expr {[info exists length($name)] ? $length($name) : 0.5}]
        box [um $x0] [um $y0] [um $x0] [um $y0]
        set device [expr {$type eq "n" ? "nfet" : "pfet"}]
        magic::gencell sky130::sky130_fd_pr__${device}_g5v0d10v5 $name \
            w $w l $l nf 1 topc 0 botc 1 viagl 0 viagt 100 \
            diffcov 20 viasrc 10 viadrn 10
        select cell $name
        rotate 90

        # Check the generator and the turn put the device where the plan expects it
        units microns
        lassign [box values] bx1 by1 bx2 by2
        units internal
        if {abs($bx1 - ($x0 - $corner_dx($type))) > 0.003 ||
            abs($by1 - ($y0 - $corner_dx($type))) > 0.003 ||
            abs($bx2 - ($x0 + $w + $right_dx($type))) > 0.003} {
            puts stderr "sc_switches: $name placed at [box values], expected origin $x0 $y0"
            quit -noprompt
        }
        select clear

        # Diffusions out to their tracks, north and south
        # A longer gate moves the north pad up by the extra length.
        set pad_top [expr {$pad_north + $l - 0.5}]
        foreach net [list $north $south] pad [list $pad_top $pad_south] {
            set track [track_of $row $net]
            set ty $track_y($track)
            strip $cx [expr {$y0 + $pad}] $ty
            via1_at $cx $ty
            extend $track $cx
        }
        if {$north eq $south} {
            strip $cx [expr {$y0 + $pad_south}] [expr {$y0 + $pad_top}]
        }

        # Gate up to its track
        set gx [expr {$x0 + $gate_dx($type)}]
        set track [track_of $row $gate]
        set ty $track_y($track)
        strip $gx [expr {$y0 + $gate_y}] $ty
        via1_at $gx $ty
        extend $track $gx

        # Guard ring to its rail
        set tx [expr {$x0 + $w + $tie_dx($type)}]
        set track $tie_rail($row,$type)
        set ty $track_y($track)
        strip $tx [expr {$y0 + ($ty > $y0 ? $tie_lo : $tie_hi + $l - 0.5)}] $ty
        via1_at $tx $ty
        extend $track $tx

        set x_next [expr {$x0 + $w + $right_dx($type)}]
        set last $type
    }
    set row_end [expr {max($row_end, $x_next)}]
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

# The clamp stack's middle node stays inside the cell, on a track inside
# row 1. The stack sits west of the section switches, so MNfb's gate and
# drain lines rise past quiet gate lines and vssa only. At gain 8 c2c and
# c2d are parked on sum, and a crossing of them would put some of the swing
# of fb onto the summing node.
lassign [dict get $track_span fb] lo hi
set y $track_y(fb)
rect m2 [expr {$lo - 0.3}] [expr {$y - $track_w / 2}] [expr {$hi + 0.3}] [expr {$y + $track_w / 2}]

# Second band of selb_b and selcd_b, strapped to the first at the west edge
foreach net {selb_b selcd_b} {
    set jx $join_x($net)
    set track $net.2
    lassign [dict get $track_span $track] lo hi
    set y $track_y($track)
    rect m2 [expr {$jx - 0.3}] [expr {$y - $track_w / 2}] [expr {$hi + 0.3}] [expr {$y + $track_w / 2}]
    via2_at $jx $y
    via2_at $jx $track_y($net)
    rect m3 [expr {$jx - $join_w / 2}] [expr {$y - 0.2}] \
        [expr {$jx + $join_w / 2}] [expr {$track_y($net) + 0.2}]
}

# ----------------------------------------------------------------------------
# Supply rails and straps
# ----------------------------------------------------------------------------

array set rails {vssa {vssa.1 vssa.3 vssa.2} vdda {vdda.1 vdda.2}}
foreach net {vssa vdda} {
    set sx $strap_x($net)
    set ys {}
    foreach track $rails($net) {
        set y $track_y($track)
        rect m2 [expr {$sx - 0.3}] [expr {$y - $rail_w / 2}] $east [expr {$y + $rail_w / 2}]
        via2_at $sx $y
        lappend ys $y
    }
    set strap_lo [expr {[lindex $ys 0] - 0.3}]
    set strap_hi [expr {[lindex $ys end] + 0.3}]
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
