# ---------------------------------------------------------------------------
# trim_dac.tcl  Magic script drawing the trim current DAC
# ---------------------------------------------------------------------------

# fixed seed for a repeatable GDS
random seed 1
cellname create trim_dac
load trim_dac

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# Units of each bit. Bits of two rows or more fill whole rows in mirrored
# pairs, the bit of one row takes the centre row, and the rest share the
# rows either side of it.
set bit_units {
    7  128
    6  64
    5  32
    4  16
    3  8
    2  4
    1  2
    0  1
}

# Rows +1 and -1, left to right: bit number, rounding half (ra, rb) or dummy
set inner_rows {
     1  {2 D 1 0 ra D D 2}
    -1  {2 D D rb D 1 D 2}
}

# Unit of four 0.4/10 um fingers in series, eight slots a row
set unit_width     0.4
set unit_length    10
set unit_fingers   4
set slots          8
set slot_gap       0.6
set ref_fingers    74

# Metal2 tracks below each row, first centre and pitch. The vbp line runs
# above the gate contacts.
set track_first    0.75
set track_pitch    0.6
set gate_line      {0.32 0.62}

# n-well tie bands in the gap above every sixth row from row 1, mirrored
set tie_step       6
set tie_band       1.6

# Metal3 trunks beside the row ends
set trunk_first    1.7
set trunk_pitch    1.0

# Switch pitch, and jog pitch below the array
set switch_pitch   3.0
set jog_pitch      0.6

# Replica pair, tail, mirror and divider
set pair_size      {9 1.5}
set tail_size      {4 2 4}
set mirror_size    {4 5 2}
set segment        {0.5 38.5}
set segment_pitch  1.5
set segments       33
set centre_segment 9

set common {guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
set gated  {guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 stub from a strip at y_from to a via1 centred at y_to
proc stub {x y_from y_to} {
    if {$y_to < $y_from} {
        rect m1 [expr {$x - 0.13}] [expr {$y_to - 0.15}] [expr {$x + 0.13}] $y_from
    } else {
        rect m1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y_to + 0.15}]
    }
    cut via1 $x $y_to
}

# Horizontal metal line centred on y
proc hline {layer x1 x2 y height} {
    set half [expr {$height / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Vertical Metal3 run with a via2 at each y in vias
proc riser {x y1 y2 vias} {
    rect m3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    foreach y $vias {
        cut via2 $x $y
    }
}

proc span_of {values {margin 0}} {
    return [list [expr {[tcl::mathfunc::min {*}$values] - $margin}] \
                 [expr {[tcl::mathfunc::max {*}$values] + $margin}]]
}

# Dummy tie: the gate bar joined on metal1 to the first strip
proc gate_to_strip {x y width} {
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + $width / 2.0 + 0.30}]
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------

# Whole-row bits are spread over the row pairs by smooth weighted round
# robin, so every bit's rows reach across the whole array.
set paired {}
foreach {bit units} $bit_units {
    if {$units >= 2 * $slots} {
        dict set paired $bit [expr {$units / (2 * $slots)}]
    } elseif {$units == $slots} {
        set centre_bit $bit
    }
}
set pair_count [tcl::mathop::+ {*}[dict values $paired]]
foreach bit [dict keys $paired] {
    set credit($bit) 0
}
for {set level 2} {$level < $pair_count + 2} {incr level} {
    set best ""
    foreach {bit count} $paired {
        incr credit($bit) $count
        if {$best eq "" || $credit($bit) > $credit($best)} {
            set best $bit
        }
    }
    incr credit($best) -$pair_count
    set level_bit($level) $best
}
set ref_level   [expr {$pair_count + 2}]
set dummy_level [expr {$pair_count + 3}]

# Row contents: one entry per slot, D for a dummy
for {set row -$dummy_level} {$row <= $dummy_level} {incr row} {
    set level [expr {abs($row)}]
    if {$level == $dummy_level} {
        set content($row) [lrepeat $slots D]
    } elseif {$level == $ref_level} {
        set content($row) ref
    } elseif {$level == 0} {
        set content($row) [lrepeat $slots $centre_bit]
    } elseif {$level == 1} {
        set content($row) [dict get $inner_rows $row]
    } else {
        set content($row) [lrepeat $slots $level_bit($level)]
    }
}

# Strip nets of a unit, left to right
proc unit_nets {kind} {
    switch -- $kind {
        D       {return {avdd avdd avdd avdd avdd}}
        ra      {return {avdd ura urb urc urd}}
        rb      {return {urd ure urf urg ur}}
        default {return [list avdd u${kind}a u${kind}b u${kind}c u$kind]}
    }
}

# Devices: row, x, fingers, gate net, strip nets, instance name
set unit_half  [half_width $unit_fingers $unit_length]
set slot_pitch [expr {2 * $unit_half + $slot_gap}]
set devices {}
array set kind_count {}
for {set row -$dummy_level} {$row <= $dummy_level} {incr row} {
    set row_kinds [concat D $content($row) D]
    if {$content($row) eq "ref"} {
        set fingers [expr {$ref_fingers / 2}]
        set ref_half [half_width $fingers $unit_length]
        set dummy_x [expr {$ref_half + $slot_gap + [half_width 1 $unit_length]}]
        set nets {}
        for {set index 0} {$index <= $fingers} {incr index} {
            lappend nets [expr {$index % 2 ? "vbp" : "avdd"}]
        }
        set name ref_[expr {$row > 0 ? "top" : "bottom"}]
        lappend devices [list $row 0 $fingers vbp $nets $name]
        foreach side {-1 1} {
            lappend devices [list $row [expr {$side * $dummy_x}] 1 avdd {avdd avdd} dummy_[incr kind_count(dummy)]]
        }
        continue
    }
    set column 0
    foreach kind $row_kinds {
        set x [expr {($column - ($slots + 1) / 2.0) * $slot_pitch}]
        incr column
        set label [expr {$kind eq "D" ? "dummy" : ($kind in {ra rb} ? "round" : "bit$kind")}]
        set gate [expr {$kind eq "D" ? "avdd" : "vbp"}]
        lappend devices [list $row $x $unit_fingers $gate [unit_nets $kind] ${label}_[incr kind_count($label)]]
    }
}
set edge_x [expr {($slots + 1) / 2.0 * $slot_pitch + $unit_half}]

# A net found on one strip only needs no wire
array set strip_count {}
foreach device $devices {
    foreach net [lindex $device 4] {
        incr strip_count($net)
    }
}
set outputs {}
foreach {bit units} $bit_units {
    lappend outputs u$bit
}
lappend outputs ur

# Tracks of each row, avdd nearest the diffusion
array set row_tracks {}
foreach device $devices {
    lassign $device row x fingers gate nets
    if {![info exists row_tracks($row)]} {
        set row_tracks($row) avdd
    }
    foreach net $nets {
        if {($strip_count($net) > 1 || $net in $outputs) && $net ni $row_tracks($row)} {
            lappend row_tracks($row) $net
        }
    }
}

# Row pitch follows the tracks of the upper row of each pair of rows, taken
# as the larger of the two mirrored gaps, so that the rows stay symmetric
# about y = 0 and every centroid lands on the centre row.
proc row_gap {tracks} {
    global track_first track_pitch gate_line
    return [expr {$track_first + $track_pitch * ($tracks - 1) + 0.45 + [lindex $gate_line 1]}]
}
set tie_levels {}
for {set level 1} {$level < $dummy_level - 2} {incr level $tie_step} {
    lappend tie_levels $level
}
set row_y(0) 0.0
for {set level 0} {$level < $dummy_level} {incr level} {
    set upper [llength $row_tracks([expr {$level + 1}])]
    set lower [llength $row_tracks([expr {-$level}])]
    set gap [row_gap [expr {max($upper, $lower)}]]
    if {$level in $tie_levels} {
        set gap [expr {$gap + $tie_band}]
    }
    set row_y([expr {$level + 1}]) [expr {$row_y($level) + $gap}]
    set row_y([expr {-$level - 1}]) [expr {-$row_y([expr {$level + 1}])}]
}

proc track_y {row net} {
    global row_y row_tracks track_first track_pitch
    return [expr {$row_y($row) - $track_first - $track_pitch * [lsearch $row_tracks($row) $net]}]
}

# ---------------------------------------------------------------------------
# Trunk plan
# ---------------------------------------------------------------------------

# vbp innermost, then the bit outputs on both sides for the two switch
# columns, then every other net joining rows on one side, side by side
array set net_rows {}
for {set row -$dummy_level} {$row <= $dummy_level} {incr row} {
    foreach net $row_tracks($row) {
        lappend net_rows($net) $row
    }
}
set trunks [dict create vbp {-1 1}]
foreach net $outputs {
    dict set trunks $net {-1 1}
}
set side_count(-1) [dict size $trunks]
set side_count(1)  [dict size $trunks]
foreach net [lsort -dictionary [array names net_rows]] {
    if {$net eq "avdd" || [dict exists $trunks $net] || [llength $net_rows($net)] < 2} {
        continue
    }
    set side [expr {$side_count(-1) <= $side_count(1) ? -1 : 1}]
    dict set trunks $net $side
    incr side_count($side)
}

# Trunk x of a net on one side
array set trunk_x {}
foreach side {-1 1} {
    set index 0
    dict for {net sides} $trunks {
        if {$side in $sides} {
            set trunk_x($net,$side) [expr {$side * ($edge_x + $trunk_first + $index * $trunk_pitch)}]
            incr index
        }
    }
}
set trunk_outer [expr {$edge_x + $trunk_first + (max($side_count(-1), $side_count(1)) - 1) * $trunk_pitch}]

# n-well ring round the array, the switches and the mirror
set well_half [expr {$trunk_outer + 2.5}]
set well_top  [expr {$row_y($dummy_level) + 2.0}]

# ---------------------------------------------------------------------------
# Current source array
# ---------------------------------------------------------------------------

array set span {}
array set centroid {}
foreach device $devices {
    lassign $device row x fingers gate nets name
    set y $row_y($row)
    unit $name sg13_hv_pmos $x $y 0 [list w $unit_width l $unit_length nf $fingers {*}$common]

    set strip_x [strips $x $fingers $unit_length]
    foreach strip $strip_x net $nets {
        # A strip on no track keeps a short stub for the Metal1 area
        if {[lsearch $row_tracks($row) $net] < 0} {
            rect m1 [expr {$strip - 0.13}] [expr {$y - 0.5}] [expr {$strip + 0.13}] $y
            continue
        }
        set track [track_y $row $net]
        stub $strip $y $track
        lappend span($net,$row) $strip
    }

    if {$gate eq "avdd"} {
        gate_to_strip [lindex $strip_x 0] $y $unit_width
        continue
    }

    # vbp line vias, one a finger
    for {set index 0} {$index < $fingers} {incr index} {
        set finger [expr {([lindex $strip_x $index] + [lindex $strip_x $index+1]) / 2.0}]
        rect m1 [expr {$finger - 0.3}] [expr {$y + 0.34}] [expr {$finger + 0.3}] [expr {$y + 0.60}]
        cut via1 $finger [expr {$y + 0.47}]
    }
    set vbp_rows($row) 1

    set group [lindex [split $name _] 0]
    lappend centroid($group) [list $x $y $fingers]
}

# Tracks, each to its trunks, and vbp lines
set supply_x [expr {$well_half + 0.2}]
for {set row -$dummy_level} {$row <= $dummy_level} {incr row} {
    foreach net $row_tracks($row) {
        set y [track_y $row $net]
        if {$net eq "avdd"} {
            hline m2 [expr {-$well_half - 0.4}] [expr {$well_half + 0.4}] $y 0.3
            foreach side {-1 1} {
                cut via1 [expr {$side * $supply_x}] $y
            }
            continue
        }
        set ends $span($net,$row)
        foreach side {-1 1} {
            if {[info exists trunk_x($net,$side)]} {
                lappend ends $trunk_x($net,$side)
                cut via2 $trunk_x($net,$side) $y
                lappend trunk_span($net,$side) $y
            }
        }
        hline m2 {*}[span_of $ends 0.3] $y 0.3
    }
    if {[info exists vbp_rows($row)]} {
        set y1 [expr {$row_y($row) + [lindex $gate_line 0]}]
        set y2 [expr {$row_y($row) + [lindex $gate_line 1]}]
        rect m2 [expr {$trunk_x(vbp,-1) - 0.3}] $y1 [expr {$trunk_x(vbp,1) + 0.3}] $y2
        foreach side {-1 1} {
            cut via2 $trunk_x(vbp,$side) [expr {($y1 + $y2) / 2.0}]
            lappend trunk_span(vbp,$side) [expr {($y1 + $y2) / 2.0}]
        }
    }
}

# ---------------------------------------------------------------------------
# Steering switches, xn column mirrored onto the xp column
# ---------------------------------------------------------------------------

# Switch j takes output j on jog j. The xn column is on the left.
set bottom_row  -$dummy_level
set jog_top     [expr {[track_y $bottom_row avdd] - 1.2}]
set xline_y     [expr {$jog_top - [llength $outputs] * $jog_pitch - 0.5}]
set switch_top  [expr {$xline_y - 1.0}]

set gate_nets {}
foreach {bit units} $bit_units {
    lappend gate_nets u$bit [list bb$bit b$bit]
}
lappend gate_nets ur {round roundb}

set index 0
foreach net $outputs {
    set width [expr {$net eq "u[lindex $bit_units 0]" ? 2 : 1}]
    set u [expr {$edge_x - 1.0 - $index * $switch_pitch}]
    set jog [expr {$jog_top - $index * $jog_pitch}]
    set y [expr {$switch_top - $width / 2.0}]
    foreach side {-1 1} column {n p} gate [dict get $gate_nets $net] {
        set x [expr {$side * $u}]
        set name [expr {$net eq "ur" ? "swr" : "sw[string range $net 1 end]"}]_$column
        unit $name sg13_hv_pmos $x $y 1 [list w $width l 0.5 nf 1 {*}$gated]
        set source [expr {$x + $side * 0.44}]
        set drain  [expr {$x - $side * 0.44}]

        stub $source $y $jog
        rect m2 [expr {min($trunk_x($net,$side) - 0.3, $source - 0.25)}] [expr {$jog - 0.15}] \
            [expr {max($trunk_x($net,$side) + 0.3, $source + 0.25)}] [expr {$jog + 0.15}]
        cut via2 $trunk_x($net,$side) $jog
        lappend trunk_span($net,$side) $jog

        stub $drain $y $xline_y
        lappend drains($side) $drain

        lassign [gate_bar $y $width 1] bar_low bar_high
        rect m2 [expr {$x - 0.44}] [expr {$bar_low - 1.2}] [expr {$x + 0.44}] $bar_high
        pin $gate m2 [expr {$x - 0.44}] [expr {$bar_low - 1.2}] [expr {$x + 0.44}] [expr {$bar_low - 0.6}]
    }
    incr index
}
set switch_bottom [expr {$switch_top - 2 - 0.365 - 1.2}]

foreach side {-1 1} net {xn xp} {
    lassign [span_of $drains($side) 0.25] x1 x2
    hline m2 $x1 $x2 $xline_y 0.4
    if {$side < 0} {
        pin $net m2 $x1 [expr {$xline_y - 0.2}] [expr {$x1 + 0.8}] [expr {$xline_y + 0.2}]
    } else {
        pin $net m2 [expr {$x2 - 0.8}] [expr {$xline_y - 0.2}] $x2 [expr {$xline_y + 0.2}]
    }
}

# Trunks
foreach key [array names trunk_span] {
    lassign [split $key ,] net side
    riser $trunk_x($net,$side) {*}[span_of $trunk_span($key)] {}
}

# ---------------------------------------------------------------------------
# Mirror, ABBA with a dummy at each end
# ---------------------------------------------------------------------------

# A is xmir_d (drain mir), B is xmir_o (drain vbp). All gates are on mir,
# so the four gate bars form one line.
lassign $mirror_size width length fingers
set mirror_y    [expr {$switch_top - $width / 2.0}]
set mirror_unit [half_width $fingers $length]
set mirror_end  [half_width 1 $length]
set mirror_half [expr {2 * $mirror_end + 4 * $mirror_unit + 2.5 * $slot_gap}]
set buses [dict create avdd {-1.7 -1.2} mir {-0.5 0.0} vbp {0.7 1.2}]
proc bus_range {y offsets} {
    return [list [expr {$y + [lindex $offsets 0]}] [expr {$y + [lindex $offsets 1]}]]
}

set x [expr {-$mirror_half + 2 * $mirror_end + $slot_gap + $mirror_unit}]
set count 0
foreach letter {A B B A} {
    set name [expr {$letter eq "A" ? "mir_d" : "mir_o"}]_[incr count]
    unit $name sg13_hv_pmos $x $mirror_y 0 [list w $width l $length nf $fingers {*}$gated]
    set drain [expr {$letter eq "A" ? "mir" : "vbp"}]
    set index 0
    foreach strip [strips $x $fingers $length] {
        set net [expr {[incr index] % 2 ? "avdd" : $drain}]
        via1_strip $strip {*}[bus_range $mirror_y [dict get $buses $net]]
    }
    set x [expr {$x + 2 * $mirror_unit + $slot_gap}]
}
foreach side {-1 1} {
    set x [expr {$side * ($mirror_half - $mirror_end)}]
    unit mirror_dummy_[expr {$side < 0 ? "left" : "right"}] sg13_hv_pmos $x $mirror_y 0 \
        [list w $width l $length nf 1 {*}$common]
    foreach strip [strips $x 1 $length] {
        via1_strip $strip {*}[bus_range $mirror_y [dict get $buses avdd]]
    }
    gate_to_strip [lindex [strips $x 1 $length] 0] $mirror_y $width
}

set units_half [expr {$mirror_half - 2 * $mirror_end - $slot_gap}]
lassign [gate_bar $mirror_y $width 0] bar_low bar_high
rect m2 [expr {-$units_half + 0.15}] $bar_low [expr {$units_half + 0.3}] $bar_high
dict for {net offsets} $buses {
    lassign [bus_range $mirror_y $offsets] y1 y2
    if {$net eq "avdd"} {
        rect m2 -$mirror_half $y1 $mirror_half $y2
    } else {
        rect m2 -$units_half $y1 $units_half $y2
    }
}

# ---------------------------------------------------------------------------
# n-well and its ring
# ---------------------------------------------------------------------------

set well_bottom [expr {min($switch_bottom, $mirror_y - $width / 2.0) - 2.0}]
rect nwell [expr {-$well_half - 1.0}] [expr {$well_bottom - 1.0}] [expr {$well_half + 1.0}] [expr {$well_top + 1.0}]
ring hvnsd hvnsc $well_half $well_bottom $well_top

# Tie bands just above the lower row of each widened gap
foreach level $tie_levels {
    foreach row [list $level [expr {-$level - 1}]] {
        set y [expr {$row_y($row) + 1.2}]
        tie hvnsd hvnsc -$well_half $y $well_half [expr {$y + 0.6}]
    }
}

# Mirror avdd bus down to the ring
set ring_middle [expr {$well_bottom + 0.3}]
lassign [bus_range $mirror_y [dict get $buses avdd]] y1 y2
foreach side {-1 1} {
    set x [expr {$side * ($mirror_half - 0.3)}]
    rect m2 [expr {$x - 0.3}] [expr {$ring_middle - 0.2}] [expr {$x + 0.3}] $y2
    rect via1 [expr {$x - 0.1}] [expr {$ring_middle - 0.1}] [expr {$x + 0.1}] [expr {$ring_middle + 0.1}]
}

pin avdd m1 [expr {-$well_half - 0.4}] $well_bottom [expr {-$well_half + 0.4}] [expr {$well_bottom + 0.8}]

# ---------------------------------------------------------------------------
# Replica pair and tail
# ---------------------------------------------------------------------------

# Substrate ring round the pair, the tail and the divider
set divider_half [expr {($segments + 1) / 2.0 * $segment_pitch}]
set sub_half   [expr {$divider_half + 5.5}]
set sub_top    [expr {$well_bottom - 3.0}]

# ABBA with a dummy at each end. A is xrep_p (gate vhi on top, drain vbp),
# B is xrep_n (gate vlo below, drain mir).
lassign $pair_size width length
set pair_y    [expr {$sub_top - 2.5 - $width / 2.0}]
set pair_unit [half_width 1 $length]
set pair_half [expr {6 * $pair_unit + 2.5 * $slot_gap}]
set bottom    [expr {$pair_y - $width / 2.0}]
set top       [expr {$pair_y + $width / 2.0}]
set pair_buses [dict create \
    mir   [list [expr {$bottom + 1.8}] [expr {$bottom + 2.8}]] \
    rtail [list [expr {$pair_y - 0.5}] [expr {$pair_y + 0.5}]] \
    vbp   [list [expr {$top - 2.8}] [expr {$top - 1.8}]]]

set x [expr {-$pair_half + 2 * $pair_unit + $slot_gap + $pair_unit}]
set count 0
foreach letter {A B B A} {
    set flip [expr {$letter eq "B"}]
    set name [expr {$letter eq "A" ? "rep_p" : "rep_n"}]_[incr count]
    unit $name sg13_hv_nmos $x $pair_y $flip [list w $width l $length nf 1 {*}$gated]
    lassign [strips $x 1 $length] left right
    via1_strip $left {*}[dict get $pair_buses rtail]
    via1_strip $right {*}[dict get $pair_buses [expr {$letter eq "A" ? "vbp" : "mir"}]]
    set x [expr {$x + 2 * $pair_unit + $slot_gap}]
}

# Dummies strapped to the ring sides
foreach side {-1 1} {
    set x [expr {$side * ($pair_half - $pair_unit)}]
    unit pair_dummy_[expr {$side < 0 ? "left" : "right"}] sg13_hv_nmos $x $pair_y 0 \
        [list w $width l $length nf 1 {*}$common]
    set reach [expr {$pair_unit - 0.02}]
    rect m1 [expr {$x - $reach}] [expr {$top - 0.3}] [expr {$x + $reach}] [expr {$top + 0.3}]
    set ring_x [expr {$side * ($sub_half - 0.3)}]
    rect m1 [expr {min($x, $ring_x)}] [expr {$pair_y - 0.25}] [expr {max($x, $ring_x)}] [expr {$pair_y + 0.25}]
}

set units_half [expr {$pair_half - 2 * $pair_unit - $slot_gap}]
dict for {net range} $pair_buses {
    rect m2 -$units_half [lindex $range 0] $units_half [lindex $range 1]
}

# Gate lines, vhi over the A units and vlo under the B units
set vhi_x [expr {-$divider_half - 2.2}]
lassign [gate_bar $pair_y $width 0] vhi_y1 vhi_y2
lassign [gate_bar $pair_y $width 1] vlo_y1 vlo_y2
rect m2 [expr {$vhi_x - 0.3}] $vhi_y1 [expr {$units_half - 0.15}] $vhi_y2
rect m2 [expr {-$units_half + 2 * $pair_unit + $slot_gap + 0.15}] $vlo_y1 \
    [expr {$units_half - 2 * $pair_unit - $slot_gap - 0.15}] $vlo_y2

# Tail below the pair
lassign $tail_size width length fingers
set tail_half [half_width $fingers $length]
set tail_y    [expr {$vlo_y1 - 2.0 - $width / 2.0}]
unit tail sg13_hv_nmos 0 $tail_y 0 [list w $width l $length nf $fingers {*}$gated]
set avss_bus  [list [expr {$tail_y - 1.6}] [expr {$tail_y - 1.0}]]
set rtail_bus [list [expr {$tail_y + 0.6}] [expr {$tail_y + 1.2}]]
set index 0
foreach strip [strips 0 $fingers $length] {
    via1_strip $strip {*}[expr {[incr index] % 2 ? $avss_bus : $rtail_bus}]
}
rect m2 [expr {-$sub_half - 0.4}] [lindex $avss_bus 0] [expr {$sub_half + 0.4}] [lindex $avss_bus 1]
foreach side {-1 1} {
    via1_strip [expr {$side * ($sub_half + 0.2)}] {*}$avss_bus
}
rect m2 -$tail_half [lindex $rtail_bus 0] $tail_half [lindex $rtail_bus 1]
lassign [gate_bar $tail_y $width 0] bar_low bar_high
rect m2 [expr {-$tail_half + 0.15}] $bar_low [expr {$tail_half + 3.0}] $bar_high
pin vbn_rep m2 [expr {$tail_half + 2.2}] $bar_low [expr {$tail_half + 3.0}] $bar_high

# ---------------------------------------------------------------------------
# Divider between two dummy segments
# ---------------------------------------------------------------------------

# The vhi-vlo segment is in the middle. The segments above it run to the
# left of it and those below it to the right, and the last ones, from
# bot16 down to avss, come back at the left end, so that only bot16 needs
# a long wire. Segment s meets segment s + 1 at the top for odd s.
proc resistor {name x y} {
    global segment
    box -1000um -1000um -1000um -1000um
    magic::gencell sg13g2::rppd $name w [lindex $segment 0] l [lindex $segment 1] bar 0 guard 0 vias 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

set half_count [expr {($segments - 1) / 2}]
set positions {}
for {set index 1} {$index <= $segments} {incr index} {
    set position [expr {$index - $centre_segment}]
    if {$position > $half_count} {
        set position [expr {$half_count + 1 - $index}]
    }
    lappend positions $position
}

lassign $segment width length
set divider_y  [expr {$tail_y - [lindex $tail_size 0] / 2.0 - 5.0 - $length / 2.0 - 0.61}]
set pad_top    [expr {$divider_y + $length / 2.0 + 0.24}]
set pad_bottom [expr {$divider_y - $length / 2.0 - 0.24}]
set jumper_y   [expr {$pad_top + 0.8}]

set index 0
foreach position $positions {
    resistor div[format %02d [incr index]] [expr {$position * $segment_pitch}] $divider_y
}
foreach side {-1 1} {
    resistor div_dummy_[expr {$side < 0 ? "left" : "right"}] [expr {$side * $divider_half}] $divider_y
}

# Joins, bridges between neighbours and the bot16 jumper over the tops
for {set index 1} {$index < $segments} {incr index} {
    set here [expr {[lindex $positions $index-1] * $segment_pitch}]
    set next [expr {[lindex $positions $index] * $segment_pitch}]
    set y [expr {$index % 2 ? $pad_top : $pad_bottom}]
    if {abs($next - $here) > 1.01 * $segment_pitch} {
        foreach x [list $here $next] {
            stub $x $y $jumper_y
        }
        hline m2 {*}[span_of [list $here $next] 0.25] $jumper_y 0.3
        set joins($index) [list [expr {($here + $next) / 2.0}] $jumper_y]
        continue
    }
    rect m1 [expr {min($here, $next) - 0.23}] [expr {$y - 0.145}] [expr {max($here, $next) + 0.23}] [expr {$y + 0.145}]
    set joins($index) [list [expr {($here + $next) / 2.0}] $y]
}

# Dummies and the avss end strapped to the ring sides
set last_x [expr {[lindex $positions end] * $segment_pitch}]
set last_y [expr {$segments % 2 ? $pad_top : $pad_bottom}]
foreach side {-1 1} {
    set x [expr {$side * $divider_half}]
    set ring_x [expr {$side * ($sub_half - 0.3)}]
    foreach y [list $pad_top $pad_bottom] {
        rect m1 [expr {min($x, $ring_x) - 0.23}] [expr {$y - 0.145}] [expr {max($x, $ring_x) + 0.23}] [expr {$y + 0.145}]
    }
    if {abs($x - $last_x) < 1.01 * $segment_pitch} {
        rect m1 [expr {min($x, $last_x) - 0.23}] [expr {$last_y - 0.145}] [expr {max($x, $last_x) + 0.23}] [expr {$last_y + 0.145}]
    }
}

# vcm, vhi and vlo
set first_x [expr {[lindex $positions 0] * $segment_pitch}]
set vcm_y [expr {$pad_bottom - 2.0}]
stub $first_x $pad_bottom $vcm_y
rect m2 [expr {$first_x - 0.3}] [expr {$vcm_y - 0.3}] [expr {$first_x + 0.3}] [expr {$vcm_y + 0.3}]
pin vcm m2 [expr {$first_x - 0.3}] [expr {$vcm_y - 0.3}] [expr {$first_x + 0.3}] [expr {$vcm_y + 0.3}]

lassign $joins([expr {$centre_segment - 1}]) x y
set vhi_low [expr {$pad_bottom - 1.0}]
stub $x $y $vhi_low
hline m2 [expr {$vhi_x - 0.3}] [expr {$x + 0.25}] $vhi_low 0.3
riser $vhi_x $vhi_low [expr {($vhi_y1 + $vhi_y2) / 2.0}] [list $vhi_low [expr {($vhi_y1 + $vhi_y2) / 2.0}]]

lassign $joins($centre_segment) x y
set vlo_low [expr {$pad_top + 2.0}]
stub $x $y $vlo_low
rect m2 [expr {$x - 0.3}] [expr {$vlo_low - 0.3}] [expr {$x + 0.3}] [expr {$vlo_low + 0.3}]
riser $x $vlo_low [expr {($vlo_y1 + $vlo_y2) / 2.0}] [list $vlo_low [expr {($vlo_y1 + $vlo_y2) / 2.0}]]

# ---------------------------------------------------------------------------
# Substrate ring
# ---------------------------------------------------------------------------

set sub_bottom [expr {$vcm_y - 2.0}]
ring hvpsd hvpsc $sub_half $sub_bottom $sub_top
pin avss m1 [expr {-$sub_half - 0.4}] $sub_bottom [expr {-$sub_half + 0.4}] [expr {$sub_bottom + 0.8}]

# ---------------------------------------------------------------------------
# Risers between the mirror, the pair and the tail
# ---------------------------------------------------------------------------

proc middle {range} {
    return [expr {([lindex $range 0] + [lindex $range 1]) / 2.0}]
}

set ref_vbp     [track_y -$ref_level vbp]
set mirror_vbp  [middle [bus_range $mirror_y [dict get $buses vbp]]]
set mirror_mir  [middle [bus_range $mirror_y [dict get $buses mir]]]
set mirror_gate [middle [gate_bar $mirror_y [lindex $mirror_size 0] 0]]
set pair_vbp    [middle [dict get $pair_buses vbp]]
set pair_mir    [middle [dict get $pair_buses mir]]
set pair_tail   [middle [dict get $pair_buses rtail]]

riser 0 $pair_vbp $ref_vbp [list $pair_vbp $mirror_vbp $ref_vbp]
riser 2.0 $pair_mir $mirror_gate [list $pair_mir $mirror_mir $mirror_gate]
riser -2.0 [middle $rtail_bus] $pair_tail [list [middle $rtail_bus] $pair_tail]

# ---------------------------------------------------------------------------
# Names and centroids
# ---------------------------------------------------------------------------

name vbp   m2 -1.0 [expr {$mirror_vbp - 0.25}] -0.4 [expr {$mirror_vbp + 0.25}]
name mir   m2 3.0 [expr {$mirror_mir - 0.25}] 3.6 [expr {$mirror_mir + 0.25}]
name rtail m2 -4.0 [expr {$pair_tail - 0.5}] -3.4 [expr {$pair_tail + 0.5}]
name vhi   m2 [expr {$vhi_x - 0.3}] $vhi_y1 [expr {$vhi_x + 0.5}] $vhi_y2
name vlo   m2 -2.0 $vlo_y1 -1.4 $vlo_y2

foreach group [lsort [array names centroid]] {
    set sum_x 0.0
    set sum_y 0.0
    set total 0
    foreach item $centroid($group) {
        lassign $item x y fingers
        set sum_x [expr {$sum_x + $x * $fingers}]
        set sum_y [expr {$sum_y + $y * $fingers}]
        incr total $fingers
    }
    puts [format "centroid %-6s %3d fingers  x %8.3f  y %8.3f" $group $total \
              [expr {$sum_x / $total}] [expr {$sum_y / $total}]]
}
for {set row $dummy_level} {$row >= -$dummy_level} {incr row -1} {
    puts [format "row %3d  y %8.3f  %s" $row $row_y($row) $content($row)]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds trim_dac
