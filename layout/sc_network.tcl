# ---------------------------------------------------------------------------
# sc_network.tcl  Magic script drawing the sampling network
# ---------------------------------------------------------------------------

# fixed seed for a repeatable GDS
random seed 1
cellname create sc_network
load sc_network

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# Every coordinate of one half is written as u, the distance from the
# vertical centre line, and drawn at x = side * u for side -1 (sumn) and
# side 1 (sump), so the two halves are exact mirror images.

# Capacitor array: 4 x 4 units a side, Cs and Cf in the middle 2 x 2
set cap_size      18.2
set plate         19.4
set plate_gap     4.0
set pitch         [expr {$plate + $plate_gap}]
set array_inner   10.0
set array_bottom  41.5

# Rows of the switch area
set pmos_y        10.5
set nmos_top      28.0
set nmos_lines    {sample 29.6 ref 30.8 flip 32.0 park 33.2 reset 34.4}
set pmos_lines    {sampleb 6.4 refb 5.2 flipb 4.0 parkb 2.8 resetb 1.6}
set track_y       {a 20.2 b 18.6 c 17.0}
set switch_half   85.0
set ptap_rows     {22.0 35.6}
set ntap_rows     {0.0 14.2}
set well          {-1.0 15.8}

# Bottom-plate collectors (Metal3) below the array
array set collector_y {csn 39.2 cfn 37.6}
set collector_span {36.0 76.0}

# Summing-node channel and the centre switches
set centre_y      [expr {$array_bottom + 2 * $pitch - $plate_gap / 2.0}]
set centre_ring   {6.1 79.5 93.0}

set common {guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# Rectangle given in u on one side
proc side_rect {layer side u1 y1 u2 y2} {
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

# Capacitor unit with its Metal5 plate at x1 y1
proc capacitor {name x1 y1} {
    global cap_size
    box -2000um -2000um -2000um -2000um
    magic::gencell sg13g2::cap_cmim $name w $cap_size l $cap_size
    select cell $name
    move to [um $x1] [um $y1]
    select clear
}

# Ring of 0.6 um ties round x = -half..half, y1..y2, with no widened Metal1
proc bare_ring {diffusion contact half y1 y2} {
    tie $diffusion $contact -$half $y1 $half [expr {$y1 + 0.6}]
    tie $diffusion $contact -$half [expr {$y2 - 0.6}] $half $y2
    tie $diffusion $contact -$half $y1 [expr {-$half + 0.6}] $y2
    tie $diffusion $contact [expr {$half - 0.6}] $y1 $half $y2
}

# Via of 0.3 um between a vertical Metal2 stub and a Metal3 line at y
proc stub_via {side u y} {
    side_rect via2 $side [expr {$u - 0.15}] [expr {$y - 0.15}] [expr {$u + 0.15}] [expr {$y + 0.15}]
}

# Metal4 drop landing on a Metal2 bus through a Metal3 pad
proc drop_landing {side u y1 y2} {
    side_rect m3 $side [expr {$u - 0.7}] $y1 [expr {$u + 0.7}] $y2
    side_rect via2 $side [expr {$u - 0.6}] [expr {$y1 + 0.15}] [expr {$u - 0.2}] [expr {$y2 - 0.15}]
    side_rect via3 $side [expr {$u + 0.2}] [expr {$y1 + 0.15}] [expr {$u + 0.6}] [expr {$y2 - 0.15}]
}

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------

# A switch has its gate bar on the side facing its control lines. The bus
# beside the gate bar takes the bottom-plate net (inner strips), the far
# bus the input-side net (outer strips). Returns the u extent of the
# diffusion, the near and far bus rows and the gate bar row.
proc switch_unit {name generator side u y flip width length fingers} {
    global common
    set parameters [list w $width l $length nf $fingers {*}$common]
    unit $name $generator [expr {$side * $u}] $y $flip $parameters

    set bottom [expr {$y - $width / 2.0}]
    set top    [expr {$y + $width / 2.0}]
    if {$flip} {
        set near [list [expr {$bottom + 0.3}] [expr {$bottom + 1.0}]]
        set far  [list [expr {$top - 0.7}] [expr {$top - 0.1}]]
        set bar  [list [expr {$bottom - 0.365}] [expr {$bottom - 0.075}]]
    } else {
        set near [list [expr {$top - 1.0}] [expr {$top - 0.3}]]
        set far  [list [expr {$bottom + 0.1}] [expr {$bottom + 0.7}]]
        set bar  [list [expr {$top + 0.075}] [expr {$top + 0.365}]]
    }

    set index 0
    foreach strip [strips $u $fingers $length] {
        set range [expr {[incr index] % 2 ? $far : $near}]
        via1_strip [expr {$side * $strip}] {*}$range
    }

    set half [half_width $fingers $length]
    return [list [expr {$u - $half}] [expr {$u + $half}] $near $far $bar]
}

# Gate stub from the bar to the control line of the switch. From four
# fingers the generator draws the bar 0.2 um tall with a bump at each via,
# so the bar is filled out to avoid notches beside the stub.
proc gate_stub {side u half bar line_y} {
    side_rect m2 $side [expr {$u - $half + 0.15}] [lindex $bar 0] [expr {$u + $half - 0.15}] [lindex $bar 1]
    set y1 [expr {min([lindex $bar 0], $line_y - 0.25)}]
    set y2 [expr {max([lindex $bar 1], $line_y + 0.25)}]
    side_rect m2 $side [expr {$u - 0.15}] $y1 [expr {$u + 0.15}] $y2
    stub_via $side $u $line_y
}

# Far bus and its stub to the input-side track
proc input_stub {side u1 u2 far stub_u track} {
    lassign $far y1 y2
    side_rect m2 $side [expr {min($u1, $stub_u - 0.15)}] $y1 [expr {max($u2, $stub_u + 0.15)}] $y2
    set low  [expr {min($y1, $track - 0.25)}]
    set high [expr {max($y2, $track + 0.25)}]
    side_rect m2 $side [expr {$stub_u - 0.15}] $low [expr {$stub_u + 0.15}] $high
    stub_via $side $stub_u $track
}

# ---------------------------------------------------------------------------
# Capacitor arrays
# ---------------------------------------------------------------------------

# Column 0 is the outer one. A is Cs and B is Cf, placed AB over BA, so
# both centroids fall on the middle of the array.
proc column_u {column} {
    global array_inner plate pitch
    return [expr {$array_inner + $plate / 2.0 + (3 - $column) * $pitch}]
}

proc row_y {row} {
    global array_bottom plate pitch
    return [expr {$array_bottom + $plate / 2.0 + $row * $pitch}]
}

set layout_map {
    {D D D D}
    {D A B D}
    {D B A D}
    {D D D D}
}

foreach side {-1 1} letter {n p} {
    set count(A) 0
    set count(B) 0
    set dummy 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set kind [lindex $layout_map $row $column]
            set x [expr {$side * [column_u $column] - $plate / 2.0}]
            set y [expr {[row_y $row] - $plate / 2.0}]
            switch $kind {
                A {set name xcs${letter}_[incr count(A)]}
                B {set name xcf${letter}_[incr count(B)]}
                D {set name dummy_${letter}[incr dummy]}
            }
            capacitor $name $x $y
        }
    }
}

# ---------------------------------------------------------------------------
# Summing nodes on TopMetal1
# ---------------------------------------------------------------------------

# The four top plates of a side are joined across the middle gap, and the
# node leaves for the centre between the two inner dummies.
set top_inset [expr {($plate - $cap_size) / 2.0 + 0.2}]
set junction_inner [expr {[column_u 2] - $plate / 2.0 + $top_inset}]
set junction_outer [expr {[column_u 1] + $plate / 2.0 - $top_inset}]
set channel_end 3.5

foreach side {-1 1} {
    side_rect m6 $side $junction_inner [expr {$centre_y - 3.8}] $junction_outer [expr {$centre_y + 3.8}]
    side_rect m6 $side $channel_end [expr {$centre_y - 1.0}] $junction_inner [expr {$centre_y + 1.0}]

    # Stack down to the Metal3 riser at u = 2.2..3.0
    side_rect via5 $side 4.2 [expr {$centre_y - 0.31}] 4.82 [expr {$centre_y + 0.31}]
    side_rect m5   $side 2.9 [expr {$centre_y - 0.45}] 5.0 [expr {$centre_y + 0.45}]
    side_rect via4 $side 3.1 [expr {$centre_y - 0.2}] 3.5 [expr {$centre_y + 0.2}]
    side_rect m4   $side 2.0 [expr {$centre_y - 0.4}] 3.7 [expr {$centre_y + 0.4}]
    side_rect via3 $side 2.4 [expr {$centre_y - 0.2}] 2.8 [expr {$centre_y + 0.2}]
}

# ---------------------------------------------------------------------------
# Dummy ring
# ---------------------------------------------------------------------------

# Neighbouring dummies share a Metal5 tab and a TopMetal1 bridge with a
# TopVia1 in the gap, so both plates of every dummy sit on avss. The gap
# between the two inner dummies stays open under the summing-node channel.
set dummy_links {
    {1 3 0 3} {0 3 0 2} {0 2 0 1} {0 1 0 0} {0 0 1 0} {1 0 2 0}
    {2 0 3 0} {3 0 3 1} {3 1 3 2} {3 2 3 3} {3 3 2 3}
}

foreach side {-1 1} {
    foreach link $dummy_links {
        lassign $link row1 column1 row2 column2
        set u1 [column_u $column1]
        set u2 [column_u $column2]
        set y1 [row_y $row1]
        set y2 [row_y $row2]
        set u [expr {($u1 + $u2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        if {$row1 == $row2} {
            set reach [expr {abs($u1 - $u2) / 2.0 - $plate / 2.0 + $top_inset + 1.0}]
            side_rect m5 $side [expr {$u - $reach}] [expr {$y - 2.0}] [expr {$u + $reach}] [expr {$y + 2.0}]
            side_rect m6 $side [expr {$u - $reach}] [expr {$y - 1.5}] [expr {$u + $reach}] [expr {$y + 1.5}]
        } else {
            set reach [expr {abs($y1 - $y2) / 2.0 - $plate / 2.0 + $top_inset + 1.0}]
            side_rect m5 $side [expr {$u - 2.0}] [expr {$y - $reach}] [expr {$u + 2.0}] [expr {$y + $reach}]
            side_rect m6 $side [expr {$u - 1.5}] [expr {$y - $reach}] [expr {$u + 1.5}] [expr {$y + $reach}]
        }
        side_rect via5 $side [expr {$u - 0.31}] [expr {$y - 0.31}] [expr {$u + 0.31}] [expr {$y + 0.31}]
    }

    # Corner dummy down to the substrate ties
    set tie_y [lindex $ptap_rows 1]
    side_rect m1   $side 80.3 $tie_y 81.2 [expr {$tie_y + 1.7}]
    side_rect via1 $side 80.5 [expr {$tie_y + 1.0}] 80.9 [expr {$tie_y + 1.4}]
    side_rect m2   $side 80.3 [expr {$tie_y + 0.9}] 81.8 [expr {$tie_y + 1.5}]
    side_rect via2 $side 81.2 [expr {$tie_y + 1.0}] 81.6 [expr {$tie_y + 1.4}]
    side_rect m3   $side 81.0 [expr {$tie_y + 0.9}] 82.5 [expr {$tie_y + 1.5}]
    side_rect via3 $side 81.9 [expr {$tie_y + 1.0}] 82.3 [expr {$tie_y + 1.4}]
    side_rect m4   $side 81.7 [expr {$tie_y + 0.9}] 83.2 [expr {$tie_y + 1.5}]
    side_rect via4 $side 82.6 [expr {$tie_y + 1.0}] 83.0 [expr {$tie_y + 1.4}]
    side_rect m5   $side 82.4 [expr {$tie_y + 0.9}] 84.0 [expr {$array_bottom + 0.5}]
}

# ---------------------------------------------------------------------------
# Bottom plates on Metal4
# ---------------------------------------------------------------------------

# Each active unit has its own trunk, 4 um from the column centre, which
# runs down under the units below it to the collector of its net.
foreach side {-1 1} {
    foreach {row column net} {1 1 csn 2 2 csn 1 2 cfn 2 1 cfn} {
        set offset [expr {$row == 1 ? 4.0 : -4.0}]
        set u [expr {[column_u $column] + $offset}]
        set y [row_y $row]
        set bottom [expr {$collector_y($net) - 0.4}]
        side_rect via4 $side [expr {$u - 0.4}] [expr {$y - 4.0}] [expr {$u + 0.4}] [expr {$y + 4.0}]
        side_rect m4   $side [expr {$u - 0.5}] $bottom [expr {$u + 0.5}] [expr {$y + 4.0}]
        side_rect via3 $side [expr {$u - 0.3}] [expr {$bottom + 0.15}] [expr {$u + 0.3}] [expr {$bottom + 0.65}]
    }
    foreach net {csn cfn} {
        side_rect m3 $side {*}[lindex $collector_span 0] [expr {$collector_y($net) - 0.4}] \
            [lindex $collector_span 1] [expr {$collector_y($net) + 0.4}]
    }
}

# ---------------------------------------------------------------------------
# Substrate ties and well
# ---------------------------------------------------------------------------

lassign $ptap_rows ptap_bottom ptap_top
lassign $ntap_rows ntap_bottom ntap_top
bare_ring hvpsd hvpsc $switch_half $ptap_bottom [expr {$ptap_top + 0.6}]
rect nwell [expr {-$switch_half - 1.0}] [lindex $well 0] [expr {$switch_half + 1.0}] [lindex $well 1]
bare_ring hvnsd hvnsc $switch_half $ntap_bottom [expr {$ntap_top + 0.6}]

# ---------------------------------------------------------------------------
# Sampling, amplify and park switches
# ---------------------------------------------------------------------------

# Slot centres in u, one NMOS above its PMOS. The NMOS input stub leaves
# 1 um inwards of the slot centre and the PMOS one 1 um outwards.
set slots {
    csn sample 40.0 2 4 sample_in
    csn ref    47.5 4 8 vcm
    cfn sample 58.0 2 4 sample_in
    cfn flip   65.5 4 8 flip_out
    cfn park   72.0 1 1 vcm
}
array set drop_u {csn 49.5 cfn 65.5}

array set track [list sample_in [dict get $track_y a] vcm [dict get $track_y b] \
                      flip_out [dict get $track_y c]]

foreach side {-1 1} letter {n p} {
    foreach net {csn cfn} {
        set span($net,n) {}
        set span($net,p) {}
    }

    foreach {net kind u nmos_fingers pmos_fingers input} $slots {
        set plate_net [string index $net 1]
        set device [expr {$kind eq "sample" ? "s" : ($kind eq "ref" ? "r" : ($kind eq "flip" ? "f" : "p"))}]
        set base x${device}c${plate_net}${letter}

        # NMOS, gate bar on top
        set nmos_width [expr {$kind eq "park" ? 2.0 : 4.0}]
        lassign [switch_unit ${base}_n sg13_hv_nmos $side $u [expr {$nmos_top - $nmos_width / 2.0}] 0 \
                     $nmos_width 0.45 $nmos_fingers] u1 u2 near far bar
        gate_stub $side $u [expr {($u2 - $u1) / 2.0}] $bar [dict get $nmos_lines $kind]
        input_stub $side $u1 $u2 $far [expr {$u - 1.0}] $track($input)
        lappend span($net,n) $u1 $u2
        set near_row(n) $near

        # PMOS, flipped so that its gate bar faces the PMOS lines
        lassign [switch_unit ${base}_p sg13_hv_pmos $side $u $pmos_y 1 5.0 0.4 $pmos_fingers] u1 u2 near far bar
        gate_stub $side $u [expr {($u2 - $u1) / 2.0}] $bar [dict get $pmos_lines ${kind}b]
        input_stub $side $u1 $u2 $far [expr {$u + 1.0}] $track($input)
        lappend span($net,p) $u1 $u2
        set near_row(p) $near
    }

    # Bottom-plate buses and their drops from the collectors
    foreach net {csn cfn} {
        set u $drop_u($net)
        foreach type {n p} {
            set u1 [expr {min([tcl::mathfunc::min {*}$span($net,$type)], $u - 0.8)}]
            set u2 [expr {max([tcl::mathfunc::max {*}$span($net,$type)], $u + 0.8)}]
            side_rect m2 $side $u1 [lindex $near_row($type) 0] $u2 [lindex $near_row($type) 1]
            drop_landing $side $u {*}$near_row($type)
        }
        set top [expr {$collector_y($net) + 0.4}]
        side_rect m4 $side [expr {$u - 0.7}] [lindex $near_row(p) 0] [expr {$u + 0.7}] $top
        side_rect via3 $side [expr {$u - 0.3}] [expr {$top - 0.65}] [expr {$u + 0.3}] [expr {$top - 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Output reset on the centre line
# ---------------------------------------------------------------------------

# The NMOS has one strip on each output. The PMOS has outn on its outer
# strips and outp on the middle one, brought out past its left edge.
set track_c [dict get $track_y c]
set nmos_y [expr {$nmos_top - 2.0}]
unit xreset_n sg13_hv_nmos 0 $nmos_y 0 [list w 4 l 0.45 nf 1 {*}$common]
set far [list [expr {$nmos_y - 1.9}] [expr {$nmos_y - 1.3}]]
foreach x {-0.415 0.415} {
    via1_strip $x {*}$far
    rect m2 [expr {$x - 0.15}] [expr {$track_c - 0.25}] [expr {$x + 0.15}] [lindex $far 1]
    rect via2 [expr {$x - 0.15}] [expr {$track_c - 0.15}] [expr {$x + 0.15}] [expr {$track_c + 0.15}]
}
gate_stub 1 0 [half_width 1 0.45] [list [expr {$nmos_top + 0.075}] [expr {$nmos_top + 0.365}]] [dict get $nmos_lines reset]

unit xreset_p sg13_hv_pmos 0 $pmos_y 1 [list w 5 l 0.4 nf 2 {*}$common]
set bottom [expr {$pmos_y - 2.5}]
set near [list [expr {$bottom + 0.3}] [expr {$bottom + 1.0}]]
set far  [list [expr {$bottom + 4.3}] [expr {$bottom + 4.9}]]
lassign [strips 0 2 0.4] left middle right
via1_strip $left {*}$far
via1_strip $right {*}$far
via1_strip $middle {*}$near
rect m2 -0.93 [lindex $far 0] 0.93 [lindex $far 1]
rect m2 0.45 [lindex $far 0] 0.75 [expr {$track_c + 0.25}]
rect via2 0.45 [expr {$track_c - 0.15}] 0.75 [expr {$track_c + 0.15}]
rect m2 -1.75 [lindex $near 0] 0.13 [lindex $near 1]
rect m2 -1.75 [lindex $near 0] -1.45 [expr {$track_c + 0.25}]
rect via2 -1.75 [expr {$track_c - 0.15}] -1.45 [expr {$track_c + 0.15}]
gate_stub 1 0 [half_width 2 0.4] [list [expr {$bottom - 0.365}] [expr {$bottom - 0.075}]] [dict get $pmos_lines resetb]

# ---------------------------------------------------------------------------
# Top-plate switches on the centre line
# ---------------------------------------------------------------------------

# xtop is one two-finger unit, sumn | vcmi | sump, which Magic extracts as
# xtopn and xtopp sharing the vcmi diffusion. Its 0.5 um strips are too
# short for a via beside the gate bar, so they are run up on Metal1.
set short_y [expr {$centre_y - 2.0}]
set vcmi_y  [expr {$centre_y + 1.5}]
unit xshort sg13_hv_nmos 0 $short_y 0 [list w 2 l 0.45 nf 1 {*}$common]
unit xtop   sg13_hv_nmos 0 $vcmi_y 1 [list w 0.5 l 0.45 nf 2 {*}$common]

set short_via [list [expr {$short_y - 0.3}] [expr {$short_y + 0.3}]]
set top_via   [list [expr {$vcmi_y + 1.55}] [expr {$vcmi_y + 2.05}]]
foreach side {-1 1} {
    side_rect m3 $side 2.2 [expr {$short_y - 0.4}] 3.0 [expr {[lindex $top_via 1] + 0.1}]

    via1_strip [expr {$side * 0.415}] {*}$short_via
    side_rect m2 $side 0.265 [lindex $short_via 0] 3.0 [lindex $short_via 1]
    side_rect via2 $side 2.4 [expr {$short_y - 0.2}] 2.8 [expr {$short_y + 0.2}]

    side_rect m1 $side 0.7 [expr {$vcmi_y + 0.1}] 0.96 [lindex $top_via 1]
    via1_strip [expr {$side * 0.83}] {*}$top_via
    side_rect m2 $side 0.68 [lindex $top_via 0] 3.0 [lindex $top_via 1]
    side_rect via2 $side 2.4 [expr {[lindex $top_via 0] + 0.05}] 2.8 [expr {[lindex $top_via 1] - 0.05}]
}

# vcmi leaves upwards, top downwards, both on the centre line
rect m1 -0.13 [expr {$vcmi_y + 0.1}] 0.13 [lindex $top_via 1]
via1_strip 0 {*}$top_via
rect m2 -0.15 [lindex $top_via 0] 0.15 [expr {[lindex $top_via 1] + 0.7}]
rect via2 -0.15 [expr {[lindex $top_via 1] + 0.3}] 0.15 [expr {[lindex $top_via 1] + 0.6}]
set cell_top [expr {[row_y 3] + $plate / 2.0 + 1.0}]
rect m3 -0.2 [expr {[lindex $top_via 1] + 0.2}] 0.2 $cell_top

set gate_low  [expr {$short_y + 1.0 + 0.075}]
set gate_high [expr {$vcmi_y - 0.25 - 0.075}]
rect m2 -0.4 $gate_low 0.4 $gate_high
rect via2 -0.15 [expr {$centre_y - 0.15}] 0.15 [expr {$centre_y + 0.15}]
set top_end [expr {$ptap_top + 1.4}]
rect m3 -0.2 $top_end 0.2 [expr {$centre_y + 0.25}]

# Ties round the centre switches, strapped down to the switch-area ring
lassign $centre_ring ring_half ring_bottom ring_top
tie hvpsd hvpsc -$ring_half $ring_bottom $ring_half [expr {$ring_bottom + 0.6}]
tie hvpsd hvpsc -$ring_half [expr {$ring_top - 0.6}] $ring_half $ring_top
tie hvpsd hvpsc -$ring_half $ring_bottom [expr {-$ring_half + 0.6}] $ring_top
tie hvpsd hvpsc [expr {$ring_half - 0.6}] $ring_bottom $ring_half $ring_top
foreach x {-3.0 3.0} {
    rect m1 [expr {$x - 0.2}] $ptap_top [expr {$x + 0.2}] [expr {$ring_bottom + 0.4}]
}

# ---------------------------------------------------------------------------
# Lines and pins
# ---------------------------------------------------------------------------

set line_half [expr {$switch_half - 1.0}]
foreach {lines} [list $nmos_lines $pmos_lines] {
    foreach {net y} $lines {
        rect m3 -$line_half [expr {$y - 0.25}] $line_half [expr {$y + 0.25}]
        pin $net m3 -$line_half [expr {$y - 0.25}] [expr {-$line_half + 0.8}] [expr {$y + 0.25}]
    }
}

# Input-side tracks: split on the centre line where each half has its own net
foreach {key left right gap} {a inp inn 1.0 b vcm vcm 0 c outp outn 0.165} {
    set y [dict get $track_y $key]
    if {$left eq $right} {
        rect m3 -$line_half [expr {$y - 0.4}] $line_half [expr {$y + 0.4}]
        pin $left m3 -$line_half [expr {$y - 0.4}] [expr {-$line_half + 0.8}] [expr {$y + 0.4}]
        continue
    }
    rect m3 -$line_half [expr {$y - 0.4}] -$gap [expr {$y + 0.4}]
    rect m3 $gap [expr {$y - 0.4}] $line_half [expr {$y + 0.4}]
    pin $left m3 -$line_half [expr {$y - 0.4}] [expr {-$line_half + 0.8}] [expr {$y + 0.4}]
    pin $right m3 [expr {$line_half - 0.8}] [expr {$y - 0.4}] $line_half [expr {$y + 0.4}]
}

pin sumn m3 -3.0 [expr {$short_y - 0.4}] -2.2 [expr {$short_y + 0.4}]
pin sump m3 2.2 [expr {$short_y - 0.4}] 3.0 [expr {$short_y + 0.4}]
pin vcmi m3 -0.2 [expr {$cell_top - 0.8}] 0.2 $cell_top
pin top m3 -0.2 $top_end 0.2 [expr {$top_end + 0.8}]
pin avss m1 -$switch_half $ptap_bottom [expr {-$switch_half + 0.6}] [expr {$ptap_bottom + 0.8}]
pin avdd m1 -$switch_half $ntap_bottom [expr {-$switch_half + 0.6}] [expr {$ntap_bottom + 0.8}]

# Inner nets are named for probes
foreach side {-1 1} letter {n p} {
    foreach net {cs cf} {
        set y [expr {$collector_y(${net}n) - 0.4}]
        set u [lindex $collector_span 1]
        name $net$letter m3 [expr {$side * ($u - 0.8)}] $y [expr {$side * $u}] [expr {$y + 0.8}]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds sc_network
