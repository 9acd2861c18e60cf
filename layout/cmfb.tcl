# ---------------------------------------------------------------------------
# cmfb.tcl  Magic script drawing the switched-capacitor CMFB
# ---------------------------------------------------------------------------

# fixed seed for a repeatable GDS
random seed 1
cellname create cmfb
load cmfb

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# switch rows: diffusion centres, and the ends of lines and tracks
set nmos_y        3.6
set pmos_y        9.05
set edge_x        18.0
set well          {-18.3 5.9 18.3 14.1}
set ntap_bar      {-17.6 12.8 17.6 13.4}
# substrate ring: outer half width, bottom and top
set ptap_ring     {25.06 0 48.64}

# Metal2 gate lines and source/drain tracks (bottom edge, 0.3 um tall)
array set line_y {
    phi2      1.4
    phi1      2.1
    phi1b     11.2
    phi2b     11.9
}
array set track_y {
    vbp_ref   4.4
    vcm       5.1
    vbp_load  5.8
    outp      6.5
    botp      6.5
    outn      6.5
    botn      6.5
    topp      7.2
    topn      7.2
}
set pinned_tracks {vcm vbp_ref vbp_load}

# Metal3 trunks from the tracks up into the capacitor array
array set trunk_x {
    outp     -16.6
    botp     -12.5
    topp     -6.5
    vbp_load  0
    topn      6.5
    botn      12.5
    outn      16.6
}

# capacitor array: unit pitch, row centres and the top-plate channel
set cap_side      5.72
set pitch_x       8.12
set pitch_y       7.4
set row_b         26.76
set row_a         36.48
set channel       [expr {$row_b + $cap_side / 2.0}]
set band_width    2.0

set common {guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# MIM unit centred on x, y
proc capacitor {name x y} {
    global cap_side
    box -1000um -1000um -1000um -1000um
    magic::gencell sg13g2::cap_cmim $name w $cap_side l $cap_side
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Single cut centred on x, y: via1 to via4 at 0.2 um, via5 (TopVia1) at
# 0.62 um with its Metal5 border
proc cut {layer x y} {
    set half [expr {$layer eq "via5" ? 0.31 : 0.1}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cut with a square pad of the metal above
proc landed_cut {layer metal x y} {
    rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut $layer $x $y
}

# Metal1 to Metal5 stack
proc stack {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    foreach layer {via1 via2 via3 via4} metal {m2 m3 m4 m5} {
        landed_cut $layer $metal $x $y
    }
}

# Metal2 line of a net across the switch rows, pinned at its left end
proc line {net y} {
    global edge_x
    rect m2 -$edge_x $y $edge_x [expr {$y + 0.3}]
    pin $net m2 -$edge_x $y [expr {-$edge_x + 0.8}] [expr {$y + 0.3}]
}

# Buses run only as far as their vias, to keep the couplings between the
# nets low. Each reach adds an x to the bus of a net at one y.
proc reach {net y x} {
    global bus_span
    lappend bus_span($net,$y) $x
}

proc buses {layer width} {
    global bus_span
    set half [expr {$width / 2.0}]
    foreach key [array names bus_span] {
        lassign [split $key ,] net y
        set x1 [expr {[tcl::mathfunc::min {*}$bus_span($key)] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$bus_span($key)] + 0.25}]
        rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    array unset bus_span
}

# ---------------------------------------------------------------------------
# Substrate ring, well and well tie
# ---------------------------------------------------------------------------

lassign $ptap_ring ring_half ring_bottom ring_top
ring hvpsd hvpsc $ring_half $ring_bottom $ring_top
pin avss m1 [expr {-$ring_half - 0.4}] $ring_bottom [expr {-$ring_half + 0.4}] [expr {$ring_bottom + 0.8}]

rect nwell {*}$well
tie hvnsd hvnsc {*}$ntap_bar
lassign $ntap_bar x1 y1 x2 y2
pin avdd m1 $x1 [expr {($y1 + $y2) / 2.0 - 0.2}] [expr {$x1 + 0.8}] [expr {($y1 + $y2) / 2.0 + 0.2}]

# ---------------------------------------------------------------------------
# Switches, p side mirrored onto the n side
# ---------------------------------------------------------------------------

# name, centre, left and right strip nets, phase; outermost first
set p_side {
    s2bp  -14.0  outp     botp      2
    s1bp  -11.0  botp     vcm       1
    s1tp  -8.0   vbp_ref  topp      1
    s2tp  -5.0   topp     vbp_load  2
}
set mirror {outp outn botp botn topp topn}

set switches {}
foreach {switch x left right phase} $p_side {
    lappend switches $switch $x $left $right $phase
    lappend switches [string map {p n} $switch] [expr {-$x}] \
        [string map $mirror $right] [string map $mirror $left] $phase
}

# Strip vias sit 0.4 um either side of a unit, where the NMOS (0.45 um)
# and PMOS (0.4 um) strips overlap.
array set strips {}
foreach {switch x left right phase} $switches {
    unit ${switch}_n sg13_hv_nmos $x $nmos_y 1 [list w 1 l 0.45 nf 1 {*}$common]
    unit ${switch}_p sg13_hv_pmos $x $pmos_y 0 [list w 2.5 l 0.4 nf 1 {*}$common]

    foreach side {-1 1} net [list $left $right] {
        set inner [expr {$x + $side * 0.26}]
        set outer [expr {$x + $side * 0.545}]
        rect m1 [expr {min($inner, $outer)}] [expr {$nmos_y + 0.3}] \
            [expr {max($inner, $outer)}] [expr {$pmos_y - 1.1}]
        lappend strips($net) [expr {$x + $side * 0.4}]
    }

    # Gate stubs in metal1, passing under the nearer line to the farther one
    set low  $line_y(phi$phase)
    set high $line_y(phi${phase}b)
    rect m1 [expr {$x - 0.205}] $low [expr {$x + 0.205}] [expr {$nmos_y - 0.7}]
    cut via1 $x [expr {$low + 0.15}]
    rect m1 [expr {$x - 0.205}] [expr {$pmos_y + 1.45}] [expr {$x + 0.205}] [expr {$high + 0.3}]
    cut via1 $x [expr {$high + 0.15}]
}

# ---------------------------------------------------------------------------
# Start-up clamp astride the centre line
# ---------------------------------------------------------------------------

# Each diode ties its gate to its right strip: vbp_load on the left unit
# (xclamp_up), vbp_ref on the right one (xclamp_dn).
foreach clamp {clamp_up clamp_dn} x {-1.8 1.8} left {vbp_ref vbp_load} right {vbp_load vbp_ref} {
    unit $clamp sg13_hv_pmos $x $pmos_y 0 [list w 1 l 1 nf 1 {*}$common]
    foreach side {-1 1} net [list $left $right] {
        set inner [expr {$x + $side * 0.56}]
        set outer [expr {$x + $side * 0.82}]
        rect m1 [expr {min($inner, $outer)}] $track_y($net) \
            [expr {max($inner, $outer)}] [expr {$pmos_y - 0.33}]
        lappend strips($net) [expr {$x + $side * 0.69}]
    }
    rect m1 [expr {$x + 0.3}] [expr {$pmos_y + 0.33}] [expr {$x + 0.82}] [expr {$pmos_y + 0.8}]
}

# ---------------------------------------------------------------------------
# Gate lines and source/drain tracks
# ---------------------------------------------------------------------------

foreach net {phi1 phi2 phi1b phi2b} {
    line $net $line_y($net)
}

foreach net [array names strips] {
    set y $track_y($net)
    foreach x $strips($net) {
        cut via1 $x [expr {$y + 0.15}]
    }
    set ends $strips($net)
    if {[info exists trunk_x($net)]} {
        lappend ends $trunk_x($net)
    }
    set x1 [expr {[tcl::mathfunc::min {*}$ends] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends] + 0.25}]
    rect m2 $x1 $y $x2 [expr {$y + 0.3}]
    if {$net in $pinned_tracks} {
        pin $net m2 $x1 $y [expr {$x1 + 0.6}] [expr {$y + 0.3}]
    } else {
        name $net m2 $x1 $y [expr {$x1 + 0.6}] [expr {$y + 0.3}]
    }
}

# ---------------------------------------------------------------------------
# Capacitor array, ABCD over DCBA with a ring of dummies
# ---------------------------------------------------------------------------

# Each capacitor is two units on a diagonal, so all four share the array
# centre. The Cc units take the outer columns and share one top-plate strap
# per column, while the Cr units of both sides take the inner two.
array set plates {
    ccp {vbp_load outp}
    ccn {vbp_load outn}
    crp {topp botp}
    crn {topn botn}
}
set columns [list [expr {-1.5 * $pitch_x}] [expr {-0.5 * $pitch_x}] \
                 [expr {0.5 * $pitch_x}] [expr {1.5 * $pitch_x}]]
set rows [list $row_a {ccp crp crn ccn} $row_b {ccn crn crp ccp}]

# Bottom-plate buses under each row, and top-plate buses in the channel. The
# output buses run in the middle, under the plates, and the channel side of
# row A takes botn while that of row B takes botp.
set bottom_bus {botn -2.4 outp -0.8 outn 0.8 botp 2.4}
set top_bus    [list topp [expr {$channel + 1.05}] vbp_load [expr {$channel + 2.0}] \
                    topn [expr {$channel + 2.95}]]

set count [dict create]
foreach {y pattern} $rows {
    foreach {net offset} $bottom_bus {
        set bus_y [expr {$y + $offset}]
        reach $net $bus_y $trunk_x($net)
        dict lappend bus_rows $net $bus_y
    }
    foreach x $columns cap $pattern {
        dict incr count $cap
        capacitor ${cap}_[dict get $count $cap] $x $y

        # Via4 keeps 0.81 um from the MIM, so each bottom plate reaches it
        # through a tab towards the outside of the array.
        set bottom [lindex $plates($cap) 1]
        set side   [expr {$x < 0 ? -1 : 1}]
        set edge   [expr {$x + $side * $cap_side / 2.0}]
        set bus_y  [expr {$y + [dict get $bottom_bus $bottom]}]
        set tab_x  [expr {$edge + $side * 1.3}]
        rect m5 [expr {min($edge, $tab_x)}] [expr {$bus_y - 0.25}] \
            [expr {max($edge, $tab_x)}] [expr {$bus_y + 0.25}]
        cut via4 [expr {$edge + $side * 1.06}] $bus_y
        reach $bottom $bus_y [expr {$edge + $side * 1.06}]
    }
}

# ---------------------------------------------------------------------------
# Top-plate straps across the channel
# ---------------------------------------------------------------------------

# A strap from one row stops 1.64 um short of the facing row's TopMetal1
# plate, so the Cr straps of both rows end near the middle of the channel,
# side by side.
proc strap {net x y1 y2 via_y side} {
    global channel top_bus
    set half 0.82
    rect m6 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect m5 [expr {$x - $half}] [expr {$channel + 0.88}] [expr {$x + $half}] [expr {$channel + 3.12}]
    cut via5 $x $via_y
    cut via4 [expr {$x + $side * 0.66}] [dict get $top_bus $net]
    reach $net [dict get $top_bus $net] [expr {$x + $side * 0.66}]
}

set plate_half [expr {$cap_side / 2.0 - 0.2}]
set row_a_plate [expr {$row_a - $plate_half + 0.5}]
set row_b_plate [expr {$row_b + $plate_half - 0.5}]
foreach x $columns cap_a [lindex $rows 1] cap_b [lindex $rows 3] {
    set side [expr {$x < 0 ? -1 : 1}]
    if {$cap_a eq "ccp" || $cap_a eq "ccn"} {
        strap vbp_load $x $row_b_plate $row_a_plate [expr {$channel + 2.0}] $side
        continue
    }
    # The row A strap sits on the outer part of the column, the row B one on
    # the inner part
    set outer [expr {$x + $side * ($plate_half - 0.82)}]
    set inner [expr {$x - $side * ($plate_half - 0.82)}]
    strap [lindex $plates($cap_a) 0] $outer [expr {$channel + 1.47}] $row_a_plate \
        [expr {$channel + 2.1}] $side
    strap [lindex $plates($cap_b) 0] $inner $row_b_plate [expr {$channel + 2.53}] \
        [expr {$channel + 1.9}] $side
}

foreach {net y} $top_bus {
    reach $net $y $trunk_x($net)
}
buses m4 0.3

# ---------------------------------------------------------------------------
# Dummy units and their avss band
# ---------------------------------------------------------------------------

set dummy_x  [expr {2.5 * $pitch_x}]
set dummy_lo [expr {$row_b - $pitch_y}]
set dummy_hi [expr {$row_a + $pitch_y}]
set plate_reach [expr {$cap_side / 2.0 + 0.6}]
set band_x1 [expr {$dummy_x + $plate_reach}]
set band_y1 [expr {$dummy_lo - $plate_reach}]
set band_y2 [expr {$dummy_hi + $plate_reach}]
set band_x2 [expr {$band_x1 + $band_width}]

rect m5 -$band_x2 [expr {$band_y1 - $band_width}] $band_x2 $band_y1
rect m5 -$band_x2 $band_y2 $band_x2 [expr {$band_y2 + $band_width}]
rect m5 -$band_x2 $band_y1 -$band_x1 $band_y2
rect m5 $band_x1 $band_y1 $band_x2 $band_y2

# Each dummy top plate is strapped outwards onto the band
proc dummy_strap {x y dx dy} {
    global cap_side
    set edge [expr {$cap_side / 2.0}]
    set near [expr {$edge - 0.5}]
    set far  [expr {$edge + 1.9}]
    if {$dx != 0} {
        set x1 [expr {$x + $dx * $near}]
        set x2 [expr {$x + $dx * $far}]
        rect m6 [expr {min($x1, $x2)}] [expr {$y - 0.82}] [expr {max($x1, $x2)}] [expr {$y + 0.82}]
        cut via5 [expr {$x + $dx * ($edge + 1.26)}] $y
    } else {
        set y1 [expr {$y + $dy * $near}]
        set y2 [expr {$y + $dy * $far}]
        rect m6 [expr {$x - 0.82}] [expr {min($y1, $y2)}] [expr {$x + 0.82}] [expr {max($y1, $y2)}]
        cut via5 $x [expr {$y + $dy * ($edge + 1.26)}]
    }
}

set index 0
foreach x [list -$dummy_x {*}$columns $dummy_x] {
    foreach y [list $dummy_lo $dummy_hi] dy {-1 1} {
        capacitor dummy_[incr index] $x $y
        dummy_strap $x $y 0 $dy
    }
}
foreach x [list -$dummy_x $dummy_x] dx {-1 1} {
    foreach y [list $row_b $row_a] {
        capacitor dummy_[incr index] $x $y
        dummy_strap $x $y $dx 0
    }
}

set ring_x [expr {$ring_half - 0.3}]
foreach x [list -$ring_x $ring_x] {
    foreach y [list $dummy_lo [expr {$channel + 2.0}] $dummy_hi] {
        stack $x $y
    }
}

# ---------------------------------------------------------------------------
# Trunks and pins
# ---------------------------------------------------------------------------

foreach {net x} [array get trunk_x] {
    set y1 [expr {$track_y($net) - 0.1}]
    if {[dict exists $top_bus $net]} {
        set ends [list [dict get $top_bus $net]]
    } else {
        set ends [dict get $bus_rows $net]
    }
    foreach y $ends {
        cut via3 $x $y
    }
    set y2 [expr {[tcl::mathfunc::max {*}$ends] + 0.3}]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    cut via2 $x [expr {$track_y($net) + 0.15}]
}

foreach net {outp outn} {
    set x $trunk_x($net)
    set y $track_y($net)
    pin $net m3 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.7}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds cmfb
