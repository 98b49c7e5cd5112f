# ============================================================================
# ota.tcl  -  layout of the folded-cascode OTA
# ============================================================================

drc off

# A saved ota.mag from an earlier run names subcells that were never saved,
# and loading it leaves them unreadable in the GDS, so it is removed first.
file delete -force ota.mag
load ota

# The first generator call in a fresh batch Magic has no box tool yet and
# draws an empty cell, so one throwaway device is made and deleted.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 warmup w 1 l 1
select cell warmup
delete

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

set pitch     1.2      ;# m2 track pitch
set spine_gap 1.5      ;# m3 spine pitch
set row_x0    38.0     ;# first device of each row
set gap       1.0      ;# between device boxes, keeps HVI spacing

# Spines from the regions outwards. The fold nodes take the shortest tracks,
# and quiet nets sit between the nets that carry signal, to keep coupling
# off the fold nodes.
set nets {fold_r vssa fold_l vdda mirror ibias tail vbp inn inp out vcn g4
          vcp top_l sx top_r deg dl sa}

proc spine_x {net} {
    global nets spine_gap row_x0
    return [expr {$row_x0 - 5.0 - [lsearch $nets $net] * $spine_gap}]
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    square m1 $x $y 0.17
    square m2 $x $y 0.2
    square via1 $x $y 0.13
}

proc via2_at {x y} {
    square m2 $x $y 0.2
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3_at {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

# Place a kit device with its lower-left corner at x y and return its box.
proc device {name kind w l x y} {
    if {$kind eq "n"} {
        set cell sky130_fd_pr__nfet_g5v0d10v5
    } else {
        set cell sky130_fd_pr__pfet_g5v0d10v5
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$cell $name w $w l $l nf 1 guard 0 botc 0
    select cell $name
    set bbox {}
    foreach value [box values] {lappend bbox [expr {$value / 200.0}]}
    select clear
    return $bbox
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# A row is a list of {name kind w l drain gate source}. Drain and source
# strips drop in m1 to the m2 tracks under the row, gates rise to the
# tracks over it. Every track runs left to its net's m3 spine.
set tracks {}

proc row {y devices} {
    global row_x0 gap pitch tracks
    set x $row_x0
    set top $y
    set stubs {}
    foreach entry $devices {
        lassign $entry name kind w l drain gate source
        lassign [device $name $kind $w $l $x $y] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2.0}]
        set offset [expr {$l / 2.0 + 0.145}]
        lappend stubs [list sd [expr {$middle - $offset}] [expr {$y1 + 0.5}] $source]
        lappend stubs [list sd [expr {$middle + $offset}] [expr {$y1 + 0.5}] $drain]
        lappend stubs [list gate $middle [expr {$y2 - 0.185}] $gate]
        if {$y2 > $top} {set top $y2}
        set x [expr {$x2 + $gap}]
    }

    # track order, nearest the devices first, in the order of the spines
    global nets
    set below {}
    set above {}
    foreach net $nets {
        foreach stub $stubs {
            lassign $stub side sx sy stub_net
            if {$stub_net ne $net} continue
            if {$side eq "sd" && [lsearch $below $net] < 0} {lappend below $net}
            if {$side eq "gate" && [lsearch $above $net] < 0} {lappend above $net}
        }
    }

    foreach stub $stubs {
        lassign $stub side sx sy net
        if {$side eq "sd"} {
            set ty [expr {$y - 0.7 - [lsearch $below $net] * $pitch}]
            rect m1 [expr {$sx - 0.15}] [expr {$ty - 0.2}] [expr {$sx + 0.15}] $sy
        } else {
            set ty [expr {$top + 0.7 + [lsearch $above $net] * $pitch}]
            rect m1 [expr {$sx - 0.15}] $sy [expr {$sx + 0.15}] [expr {$ty + 0.2}]
        }
        via1_at $sx $ty
        dict lappend tracks $net [list $ty $sx]
    }
    return [list [expr {$y - 0.7 - ([llength $below] - 0.5) * $pitch}] \
                 [expr {$top + 0.7 + ([llength $above] - 0.5) * $pitch}] $x]
}

proc sd_nets {devices} {
    set nets {}
    foreach entry $devices {
        foreach net [list [lindex $entry 6] [lindex $entry 4]] {
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    return $nets
}

# Stack rows upwards from y and return the region's extent and the middle
# of each gap between rows, where a tap strip goes.
proc rows {y rowlist} {
    global pitch
    set bottom {}
    set right 0
    set gaps {}
    foreach devices $rowlist {
        if {$bottom ne {}} {
            lappend gaps [expr {$y + 1.0}]
            set y [expr {$y + 2.0}]
        }
        set y [expr {$y + 0.7 + [llength [sd_nets $devices]] * $pitch}]
        lassign [row $y $devices] low high x
        if {$bottom eq {}} {set bottom $low}
        if {$x > $right} {set right $x}
        set y [expr {$high + 0.8}]
    }
    return [list $bottom $high $right $gaps]
}

# ----------------------------------------------------------------------------
# Tap rings
# ----------------------------------------------------------------------------

# Ring of the kit's guard-ring taps around a region. An n ring also fills
# the region with its well.
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set extra [dict create plus_diff_type mvnsd plus_contact_type mvnsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.33]
    } else {
        set extra [dict create plus_diff_type mvpsd plus_contact_type mvpsc \
            sub_type psub]
    }
    set parameters [dict merge $sky130::ruleset $extra]
    box [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um \
        [expr {($x1 + $x2) / 2.0}]um [expr {($y1 + $y2) / 2.0}]um
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $parameters
    if {$kind eq "n"} {rect nwell $x1 $y1 $x2 $y2}
}

# Tap strip across a region between two rows, joined to the ring at both
# ends. No device diffusion is further than 15 um from a tap (LU.2, LU.3).
proc strip {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diffusion mvnsd
        set contact mvnsc
    } else {
        set diffusion mvpsd
        set contact mvpsc
    }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc tie {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    square mcon $x $y 0.085
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.75}] [expr {$y + 0.2}]
    via1_at [expr {$x + 0.55}] $y
}

# ============================================================================
# Devices
# ============================================================================

# ----------------------------------------------------------------------------
# NMOS: bias, boost loads and cascode loop, sinks, cascodes
# ----------------------------------------------------------------------------

set n_bias {
    {XMCR n 0.42 20 deg vdda vssa}
    {XMSD n 0.42 20 sx  vcn  vssa}
}
set n_loop {
    {XMA3 n 2  4 dl     dl  vssa}
    {XMA4 n 2  4 g4     dl  vssa}
    {XMSU n 0.42 1 vcp  sx  vcn}
    {XMCN n 1  9 vcn    vcn vssa}
    {XMCK n 4  9 vcp    vcn deg}
}
set n_cascode {
    {XMN3 n 12 1 mirror vcn fold_l}
    {XMN4 n 12 1 out    g4  fold_r}
}

# Sinks about the reference copies. The upper row is the lower one with the
# sides swapped, so both sides share one centroid in x and in y.
proc sink {side index} {
    return [list XMN${side}_$index n 1.2 4 fold_[expr {$side == 1 ? "l" : "r"}] ibias vssa]
}
set n_sink_low [list [sink 2 1] [sink 1 1] [sink 2 2] [sink 1 2] [sink 1 3] [sink 2 3] \
    {XMB1 n 1.2 4 vbp ibias vssa} \
    [sink 2 4] [sink 1 4] [sink 1 5] [sink 2 5] [sink 1 6] [sink 2 6]]
set n_sink_high [list [sink 1 7] [sink 2 7] [sink 1 8] [sink 2 8] [sink 2 9] [sink 1 9] \
    {XMB0 n 1.2 4 ibias ibias vssa} \
    [sink 1 10] [sink 2 10] [sink 2 11] [sink 1 11] [sink 2 12] [sink 1 12]]

lassign [rows 4.0 [list $n_bias $n_loop $n_sink_low $n_sink_high $n_cascode]] n_bottom n_top n_right n_gaps

# ----------------------------------------------------------------------------
# Input pair: cross-quad in a well of its own on the tail
# ----------------------------------------------------------------------------

proc half {name drain gate} {return [list $name p 12 1 $drain $gate tail]}
proc dummy {name} {return [list $name p 12 1 tail tail tail]}

# ABBA over BAAB, with a dummy finger at each end of both rows
set pair_low [list [dummy XDUM1] [half XM1a fold_l inp] [half XM2a fold_r inn] \
    [half XM2b fold_r inn] [half XM1b fold_l inp] [dummy XDUM2]]
set pair_high [list [dummy XDUM3] [half XM2c fold_r inn] [half XM1c fold_l inp] \
    [half XM1d fold_l inp] [half XM2d fold_r inn] [dummy XDUM4]]

set q_base [expr {$n_top + 6.0}]
lassign [rows $q_base [list $pair_low $pair_high]] q_bottom q_top q_right q_gaps

# ----------------------------------------------------------------------------
# PMOS on vdda: boost pair and bias loop, top sources and cascodes, tail
# ----------------------------------------------------------------------------

set p_tail {
    {XMT1 p 4 2 tail vbp vdda} {XMT2 p 4 2 tail vbp vdda}
    {XMT3 p 4 2 tail vbp vdda} {XMT4 p 4 2 tail vbp vdda}
    {XMT5 p 4 2 tail vbp vdda} {XMT6 p 4 2 tail vbp vdda}
    {XMB2 p 4 2 vbp  vbp vdda}
    {XMT7 p 4 2 tail vbp vdda} {XMT8 p 4 2 tail vbp vdda}
    {XMT9 p 4 2 tail vbp vdda} {XMT10 p 4 2 tail vbp vdda}
    {XMT11 p 4 2 tail vbp vdda} {XMT12 p 4 2 tail vbp vdda}
}
set p_top {
    {XMP5a p 12 1 top_l mirror vdda} {XMP6a p 12 1 top_r mirror vdda}
    {XMP6b p 12 1 top_r mirror vdda} {XMP5b p 12 1 top_l mirror vdda}
    {XMP3 p 10 1 mirror vcp top_l}  {XMP4 p 10 1 out vcp top_r}
}
set p_boost {
    {XMAT  p 4 4 sa vbp vdda}
    {XMA1  p 4 1 g4 fold_r sa}
    {XMA2  p 4 1 dl fold_l sa}
    {XMCP  p 1 6.5 vcp vcp vdda}
    {XMCPM p 1 6.5 vcn vcp vdda}
    {XMSP  p 0.42 10 sx vbp vdda}
}

set p_base [expr {$q_top + 6.0}]
lassign [rows $p_base [list $p_boost $p_top $p_tail]] p_bottom p_top p_right p_gaps

# ----------------------------------------------------------------------------
# Boost compensation capacitor
# ----------------------------------------------------------------------------

set cap_x [expr {$n_right + 6.0}]
box ${cap_x}um 6um ${cap_x}um 6um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCG4 w 6.2 l 6.2

# ============================================================================
# Rings, tracks and spines
# ============================================================================

set ring_left [expr {$row_x0 - 2.0}]
ring p $ring_left [expr {$n_bottom - 1.5}] [expr {$n_right + 1.0}] [expr {$n_top + 1.5}]
ring n $ring_left [expr {$q_bottom - 1.5}] [expr {$q_right + 1.0}] [expr {$q_top + 1.5}]
ring n $ring_left [expr {$p_bottom - 1.5}] [expr {$p_right + 1.0}] [expr {$p_top + 1.5}]
foreach y $n_gaps {strip p $ring_left [expr {$n_right + 1.0}] $y}
foreach y $p_gaps {strip n $ring_left [expr {$p_right + 1.0}] $y}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# One m2 track per net and row, from its spine to its last via.
set extent {}
dict for {net points} $tracks {
    foreach point $points {
        lassign $point y x
        set key "$net $y"
        if {![dict exists $extent $key] || [dict get $extent $key] < $x} {
            dict set extent $key $x
        }
    }
}

# Supply rings tie to their track where it crosses the left side.
foreach {net low high} [list vssa $n_bottom $n_top tail $q_bottom $q_top \
                             vdda $p_bottom $p_top] {
    dict for {key x} $extent {
        lassign $key track_net y
        if {$track_net eq $net && $y > $low && $y < $high} {
            tie $ring_left $y
            break
        }
    }
}

# The capacitor's top plate leaves on m4 to the left of its m3 plate and
# drops to the lowest g4 track. The bottom plate takes a via2 beside the
# capm, over the lowest vssa track. The MIM cell box is 8.06 x 6.6 um.
proc lowest_track {net} {
    set lowest {}
    dict for {key x} $::extent {
        lassign $key track_net y
        if {$track_net eq $net && ($lowest eq {} || $y < $lowest)} {set lowest $y}
    }
    return $lowest
}
set cap_cx [expr {$cap_x + 4.03}]
set cap_cy [expr {6.0 + 3.3}]
set g4_y [lowest_track g4]
rect m4 [expr {$cap_x - 2.0}] [expr {$cap_cy - 1.0}] [expr {$cap_cx - 3.3}] [expr {$cap_cy + 1.0}]
via3_at [expr {$cap_x - 1.6}] $cap_cy
rect m3 [expr {$cap_x - 1.75}] $g4_y [expr {$cap_x - 1.45}] $cap_cy
via2_at [expr {$cap_x - 1.6}] $g4_y
dict set extent "g4 $g4_y" [expr {$cap_x - 1.6}]
set vssa_y [lowest_track vssa]
via2_at [expr {$cap_cx + 3.0}] $vssa_y
dict set extent "vssa $vssa_y" [expr {$cap_cx + 3.0}]

dict for {key x} $extent {
    lassign $key net y
    set xs [spine_x $net]
    rect m2 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    via2_at $xs $y
    dict lappend spans $net $y
}

# ----------------------------------------------------------------------------
# Spines and pins
# ----------------------------------------------------------------------------

set pin_order {inn inp out ibias vbp vdda vssa}
dict for {net ys} $spans {
    set ys [lsort -real $ys]
    set xs [spine_x $net]
    set low [lindex $ys 0]
    set high [expr {max([lindex $ys end], $low + 0.6)}]
    rect m3 [expr {$xs - 0.15}] [expr {$low - 0.2}] [expr {$xs + 0.15}] [expr {$high + 0.2}]
    set index [lsearch $pin_order $net]
    if {$index >= 0} {
        box [expr {$xs - 0.15}]um [expr {$high - 0.15}]um [expr {$xs + 0.15}]um [expr {$high + 0.15}]um
        label $net c metal3
        port make [expr {$index + 1}]
    }
}

# ============================================================================
# Output
# ============================================================================

# A generator call leaves its fixed box on the edit cell; it is removed so
# that the boundary follows the drawn shapes.
select top cell
property FIXED_BBOX {}
save ota
gds write ota.gds
quit -noprompt
