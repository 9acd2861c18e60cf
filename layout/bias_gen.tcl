# ---------------------------------------------------------------------------
# bias_gen.tcl  Magic script drawing the constant-gm bias generator
# ---------------------------------------------------------------------------

# fixed seed for a repeatable GDS
random seed 1
cellname create bias_gen
load bias_gen

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# NMOS diffusions hang from one top edge and PMOS diffusions stand on one
# bottom edge, so every gate bar of a row sits at the same height. Each row
# has its own Metal3 channel on the side of its gate bars.
set nmos_top      11.6
set unit_gap      0.7
set track_pitch   0.5
set track_half    0.13
set channel_gap   0.8
set tallest       10.0

# substrate ties under the NMOS row, well ties over the PMOS row
set ptap_rail     {0 0.6}
set rail_gap      1.0

# poly resistor arrays and the delay capacitor
set strip_pitch   1.48
set array_gap     2.0
set cap_side      14.0

set common {guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# name, width, length, fingers, gate net, strip nets from left to right. A
# strip on the row's supply runs straight to its rail in Metal1, a strip
# named "-" is left to the drawing, and every other strip and gate is taken
# to its net's track. Devices with one gate net and one source share a unit
# where their drains take the outer strips, since Magic extracts every
# finger as a device between its own two strips.
set nmos_row {
    core_dummy1   2.5  2    1  dummy     {avss avss}
    xcore2_1      2.5  2    1  vbn_tail  {rsrc pgate}
    xcore2_2      2.5  2    1  vbn_tail  {rsrc pgate}
    xcore1        2.5  2    1  vbn_tail  {avss vbn_tail}
    xcore2_3      2.5  2    1  vbn_tail  {rsrc pgate}
    xcore2_4      2.5  2    1  vbn_tail  {rsrc pgate}
    core_dummy2   2.5  2    1  dummy     {avss avss}
    xrep_n        2.5  2    1  vbn_rep   {avss vbn_rep}
    xpc_n_ref_n   2.5  2    2  vbn_tail  {vbp_cas avss vbp_ref}
    xsu_det       2.5  2    1  vbn_tail  {avss sense}
    xlv_s         0.5  2    1  vbn_tail  {avss hdet}
    xcmi_sk       2.5  2    8  vbn_tail  {avss vcmi avss vcmi avss vcmi avss vcmi avss}
    xcmi_sf       10   1    4  cmig      {vcmi avdd vcmi avdd vcmi}
    xcmi_f        8    1    1  cmig      {cmir cmig}
    xcmi_r        9    1.5  1  cmir      {taild cmir}
    xnc_r         5    1    1  vbn_cas   {ncs vbn_cas}
    xlv_d         0.5  4    1  lvh       {hdet lvh}
    xlv_n         1    1    1  hdet      {avss lowv}
    xsu_kick      1    1    1  sense     {avss pgate}
    xok_n1        1    0.5  1  sense     {avss okd}
    xok_lv        1    0.5  1  lowv      {avss okd}
    xok_n2        1    0.5  1  okd       {avss okb}
    xok_n3        2    0.5  1  okb       {avss bias_ok_hv}
    xpd_n_bn_su   1    0.5  4  bias_pd   {pdb avss vbn_tail avss sense}
    xpd_ok_rep    1    0.5  2  bias_pd   {okd avss vbn_rep}
    xpd_nc_cg     1    0.5  2  bias_pd   {vbn_cas avss cmig}
    xpd_hd_lh     0.5  0.5  2  bias_pd   {hdet avss lvh}
    xpd_op_cr     0.5  0.5  2  bias_pd   {okp avss cmir}
    xpd_cmi       1    0.5  1  bias_pd   {avss vcmi}
}

# The start-up pull-up is one three-finger unit: its inner strips are the
# nodes su1 and su2 of the series stack.
set pmos_row {
    corep_dummy1  5    2    1  dummy     {avdd avdd}
    xcorep1_2     5    2    2  pgate     {vbn_tail avdd pgate}
    corep_dummy2  5    2    1  dummy     {avdd avdd}
    xrep_p_nc_p   5    2    2  pgate     {vbn_rep avdd vbn_cas}
    xcmi_p        4    2    2  pgate     {cmig avdd cmig}
    xlv_p         2    2    1  pgate     {avdd lvh}
    xlv_pu        0.5  2    1  pgate     {avdd lowv}
    xok_src       1    2    1  pgate     {avdd okp}
    xsu_wp1_3     0.3  10   3  avss      {avdd - - su3}
    xsu_sw        1    0.5  1  bias_pd   {su3 sense}
    xok_p1        1    0.5  1  sense     {okp okd}
    xok_p2        2    0.5  1  okd       {avdd okb}
    xok_p3        4    0.5  1  okb       {avdd bias_ok_hv}
    xpd_p         1    0.5  1  bias_pd   {avdd pdb}
    xpd_pc_pg_pr  1    0.5  4  pdb       {vbp_cas avdd pgate avdd vbp_ref}
    xpd_lv_rc     0.5  0.5  2  pdb       {lowv avdd refc}
    xref_l        10   1.5  1  vbp_ref   {avdd refc}
    xref_c        10   0.5  1  vbp_cas   {refc vbp_ref}
    xpc_r         10   0.5  1  vbp_cas   {vbp_cas -}
}

# Series strips of each resistor: strips, strip length. The lengths add up
# to the schematic's, and every strip brings its own two end resistances.
set main_array {
    xrcore  4   24.5   {rsrc avss}
    xrtd    4   24.25  {avss taild}
    xrnc    8   26.25  {taild ncs}
}
set cascode_array {
    xrpc    10  23     {avdd pcs}
}

set ports {bias_pd vbn_tail vbn_cas vbp_cas vbp_ref vcmi vbn_rep bias_ok_hv}
set named {pgate rsrc taild}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# Metal4 down to Metal1 at one point
proc stack {x y} {
    foreach layer {m1 m2 m3 m4} {
        pad $layer $x $y
    }
    foreach layer {via1 via2 via3} {
        cut $layer $x $y
    }
}

# Every Metal4 run is kept here, so that a riser can be moved off another
# net's run before it is drawn.
set runs {}

proc clear_of_runs {net x y1 y2} {
    global runs
    foreach run $runs {
        lassign $run other run_x run_y1 run_y2
        if {$other eq $net} {
            continue
        }
        if {abs($x - $run_x) < 0.45 && $y1 < $run_y2 + 0.25 && $y2 > $run_y1 - 0.25} {
            return 0
        }
    }
    return 1
}

proc run {net x y1 y2} {
    global runs
    if {![clear_of_runs $net $x $y1 $y2]} {
        error "Metal4 run of $net at x = $x crosses another net's run"
    }
    rect m4 [expr {$x - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1, $y2) + 0.15}]
    lappend runs [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

# A channel is an array of track heights by net and a list of the points
# each track must reach.
proc reach {channel net x} {
    upvar #0 reach_$channel points
    lappend points($net) $x
}

proc track_y {channel net} {
    upvar #0 track_$channel tracks
    return $tracks($net)
}

# Metal2 stub from a via1 at y to the net's track, with via2 on the track
proc stub {channel net x y} {
    set track [track_y $channel $net]
    if {$track > $y} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$track + 0.15}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$track - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    }
    cut via1 $x $y
    cut via2 $x $track
    reach $channel $net $x
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

# Gate bars sit 0.14 to 0.30 um beyond the diffusion edge, and source and
# drain strips end 0.07 um inside it. side is 1 for the NMOS row (edge on
# top) and -1 for the PMOS row (edge below).
proc row {kind items edge side supply rail x} {
    global common unit_gap strips_at
    set generator sg13_hv_$kind
    set channel [string index $kind 0]
    foreach {name width length fingers gate nets} $items {
        set half [half_width $fingers $length]
        set x [expr {$x + $half}]
        set y [expr {$edge - $side * $width / 2.0}]
        set flip [expr {$side < 0}]
        unit $name $generator $x $y $flip [list w $width l $length nf $fingers {*}$common]
        if {[llength $nets] != $fingers + 1} {
            error "$name has [llength $nets] strip nets for $fingers fingers"
        }

        # Strips shorter than a via with its end caps are lengthened away
        # from the gate bar
        set strip_end [expr {$edge - $side * 0.07}]
        set via_y     [expr {$edge - $side * 0.22}]
        set far_end   [expr {$edge - $side * ($width - 0.07)}]
        if {$width < 0.5} {
            set far_end [expr {$edge - $side * 0.45}]
        }

        set strip_x [strips $x $fingers $length]
        set strips_at($name) $strip_x
        foreach strip $strip_x net $nets {
            if {$net eq $supply} {
                rect m1 [expr {$strip - 0.13}] [expr {min($strip_end, $rail)}] \
                    [expr {$strip + 0.13}] [expr {max($strip_end, $rail)}]
            } else {
                rect m1 [expr {$strip - 0.13}] [expr {min($strip_end, $far_end)}] \
                    [expr {$strip + 0.13}] [expr {max($strip_end, $far_end)}]
                if {$net ne "-"} {
                    stub $channel $net $strip $via_y
                }
            }
        }

        set bar_y [expr {$edge + $side * 0.22}]
        if {$gate eq "dummy"} {
            # gate bar joined to the strips, which run to the rail
            set reach [expr {$half - 0.02}]
            rect m1 [expr {$x - $reach}] [expr {$edge - 0.3}] [expr {$x + $reach}] [expr {$edge + 0.3}]
        } else {
            # Metal1 pad on the bar, wide enough for a via1 with its end caps
            set gate_x [expr {[lindex $strip_x 0] + ($length + 0.38) / 2.0}]
            set pad_far [expr {$edge + $side * 0.62}]
            rect m1 [expr {$gate_x - 0.13}] [expr {min($bar_y, $pad_far)}] \
                [expr {$gate_x + 0.13}] [expr {max($bar_y, $pad_far)}]
            stub $channel $gate $gate_x [expr {$edge + $side * 0.47}]
        }
        set x [expr {$x + $half + $unit_gap}]
    }
    return [expr {$x - $unit_gap}]
}

# Nets of a row that need a track
proc row_nets {items supply} {
    set nets {}
    foreach {name width length fingers gate strip_nets} $items {
        foreach net [list $gate {*}$strip_nets] {
            if {$net ni [list $supply - dummy] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------

# The NMOS channel also carries avdd for the follower's drain, and the PMOS
# channel avss for the pull-up gates.
set nmos_nets [row_nets $nmos_row avss]
set pmos_nets [row_nets $pmos_row avdd]

set y [expr {$nmos_top + 0.9}]
foreach net $nmos_nets {
    set track_n($net) $y
    set y [expr {$y + $track_pitch}]
}
set y [expr {$y + $channel_gap}]
foreach net $pmos_nets {
    set track_p($net) $y
    set y [expr {$y + $track_pitch}]
}
set pmos_bottom [expr {$y + 0.4}]
set pmos_top    [expr {$pmos_bottom + $tallest}]
set ntap_rail   [list [expr {$pmos_top + $rail_gap}] [expr {$pmos_top + $rail_gap + 0.6}]]

set ptap_y [expr {([lindex $ptap_rail 0] + [lindex $ptap_rail 1]) / 2.0}]
set ntap_y [expr {([lindex $ntap_rail 0] + [lindex $ntap_rail 1]) / 2.0}]

# ---------------------------------------------------------------------------
# NMOS and PMOS rows
# ---------------------------------------------------------------------------

set nmos_right [row nmos $nmos_row $nmos_top 1 avss $ptap_y 0]
set pmos_right [row pmos $pmos_row $pmos_bottom -1 avdd $ntap_y 0]
set right [expr {max($nmos_right, $pmos_right)}]

# ---------------------------------------------------------------------------
# Resistor arrays
# ---------------------------------------------------------------------------

# One gencell of strips at the kit's own pitch, heads at the bottom on end
proc resistor {name x end count length} {
    box -2000um -2000um -2000um -2000um
    magic::gencell sg13g2::rppd $name w 1 l $length nx $count m 1 guard 0 bar 0 vias 0
    select cell $name
    move to [um $x] [um $end]
    select clear
}

# Series strips with their terminals on the near (bottom) heads and a dummy
# strip at each end of the array, shorted in Metal1. Jumpers join strips
# 0-1, 2-3 ... on the far heads and 1-2, 3-4 ... on the near ones. Returns
# terminal nets and strip centres, with the dummies under the net "dummy".
proc resist_array {array items x end} {
    global strip_pitch
    set near [expr {$end + 0.15}]
    set strips [list ${array}_dummy1 1 [lindex $items 2] dummy {*}$items \
                    ${array}_dummy2 1 [lindex $items end-1] dummy]

    set terminals {}
    set strip [expr {$x + 0.5}]
    foreach {name count length nets} $strips {
        resistor $name [expr {$strip - 0.5}] $end $count $length
        set far [expr {$end + $length + 0.71}]
        if {$nets eq "dummy"} {
            rect m1 [expr {$strip - 0.4}] [expr {$near - 0.1}] [expr {$strip + 0.4}] [expr {$far + 0.1}]
            lappend terminals dummy $strip
            set strip [expr {$strip + $strip_pitch}]
            continue
        }
        for {set index 0} {$index < $count - 1} {incr index} {
            set left  [expr {$strip + $index * $strip_pitch}]
            set right [expr {$left + $strip_pitch}]
            set jump  [expr {$index % 2 ? $near : $far}]
            rect m1 [expr {$left - 0.48}] [expr {$jump - 0.1}] [expr {$right + 0.48}] [expr {$jump + 0.1}]
        }
        lappend terminals [lindex $nets 0] $strip
        lappend terminals [lindex $nets 1] [expr {$strip + ($count - 1) * $strip_pitch}]
        set strip [expr {$strip + $count * $strip_pitch}]
    }
    return $terminals
}

# Metal4 run from y to the net's track, in the NMOS channel where it has one
proc drop {net x y} {
    global track_n
    set channel [expr {[info exists track_n($net)] ? "n" : "p"}]
    set track [track_y $channel $net]
    run $net $x $y $track
    cut via3 $x $track
    reach $channel $net $x
}

# Terminal on a near head: Metal1 down to the well ties for avdd and the
# dummies, a stack and a drop for any other net
proc terminals {list end rail} {
    foreach {net x} $list {
        if {$net eq "avdd" || $net eq "dummy"} {
            rect m1 [expr {$x - 0.3}] [expr {$rail - 0.1}] [expr {$x + 0.3}] [expr {$end + 0.25}]
        } elseif {$net ne "pcs"} {
            set y [expr {$end - 0.15}]
            stack $x $y
            drop $net $x $y
        }
    }
}

lassign $ptap_rail ptap_bottom ptap_top
lassign $ntap_rail ntap_bottom ntap_top

# Both arrays and the capacitor stand over the well ties
set array_end [expr {$ntap_top + $array_gap}]
set main_terminals [resist_array main $main_array 0 $array_end]
terminals $main_terminals $array_end $ntap_y
set array_right [expr {[lindex $main_terminals end] + 0.5}]

# The pcs terminal of xrpc sits straight over the source strip of xpc_r
set source_x [lindex $strips_at(xpc_r) 1]
set pmos_x   [expr {$source_x - 0.5 - 10 * $strip_pitch}]
terminals [resist_array cascode $cascode_array $pmos_x $array_end] $array_end $ntap_y

# ---------------------------------------------------------------------------
# Source of xpc_r
# ---------------------------------------------------------------------------

# Metal1 pad on the pcs head
rect m1 [expr {$source_x - 0.3}] [expr {$array_end - 0.3}] [expr {$source_x + 0.3}] [expr {$array_end + 0.25}]

# Metal2 strap from the source strip over the well ties to the pad
set via_y [expr {$pmos_top - 0.22}]
cut via1 $source_x $via_y
cut via1 $source_x [expr {$array_end - 0.05}]
rect m2 [expr {$source_x - 0.1}] [expr {$via_y - 0.15}] [expr {$source_x + 0.1}] [expr {$array_end + 0.1}]

# ---------------------------------------------------------------------------
# Delay capacitor
# ---------------------------------------------------------------------------

# The bottom plate (Metal5) reaches avss through a tab, and the top plate
# (TopMetal1) leaves sideways to a Metal5 pad. Via4 keeps 1.06 um from the
# MIM edge.
set tab_y     [expr {$array_end - 0.15}]
set cap_edge  [expr {$tab_y + 1.06}]
set half_side [expr {$cap_side / 2.0}]
set cap_y     [expr {$cap_edge + $half_side}]
set cap_x     [expr {$array_right + 2.0 + $half_side + 0.6}]

box -3000um -3000um -3000um -3000um
magic::gencell sg13g2::cap_cmim xcok w $cap_side l $cap_side
select cell xcok
lassign [box values] x1 y1 x2 y2
move to [um [expr {$cap_x - ($x2 - $x1) / 2.0}]] [um [expr {$cap_y - ($y2 - $y1) / 2.0}]]
select clear

set tab_x [expr {$cap_x - 3.0}]
rect m5 [expr {$tab_x - 0.3}] [expr {$tab_y - 0.3}] [expr {$tab_x + 0.3}] [expr {$cap_edge + 0.3}]
cut via4 $tab_x $tab_y
drop avss $tab_x $tab_y

set plate_x [expr {$cap_x + $half_side}]
set okd_x   [expr {$plate_x + 2.1}]
rect m6 [expr {$plate_x - 0.5}] [expr {$cap_y - 0.82}] [expr {$plate_x + 2.0}] [expr {$cap_y + 0.82}]
rect via5 [expr {$plate_x + 1.05}] [expr {$cap_y - 0.31}] [expr {$plate_x + 1.67}] [expr {$cap_y + 0.31}]
rect m5 [expr {$plate_x + 0.9}] [expr {$cap_y - 0.82}] [expr {$plate_x + 2.4}] [expr {$cap_y + 0.82}]
cut via4 $okd_x $cap_y
drop okd $okd_x $cap_y

# ---------------------------------------------------------------------------
# Supplies in the channels
# ---------------------------------------------------------------------------

# The follower's drain takes avdd from the well ties, and the pull-up gates
# take avss from the substrate ties, both at the left end of the cell.
set avdd_x -2.2
set avss_x -1.3
run avdd $avdd_x [track_y n avdd] $ntap_y
cut via3 $avdd_x [track_y n avdd]
stack $avdd_x $ntap_y
reach n avdd $avdd_x

run avss $avss_x [track_y p avss] $ptap_y
cut via3 $avss_x [track_y p avss]
stack $avss_x $ptap_y
reach p avss $avss_x

# ---------------------------------------------------------------------------
# Risers between the channels
# ---------------------------------------------------------------------------

foreach net $nmos_nets {
    if {$net ni $pmos_nets} {
        continue
    }
    set low  [track_y n $net]
    set high [track_y p $net]
    set placed 0
    foreach x [concat $reach_n($net) $reach_p($net)] {
        if {[clear_of_runs $net $x $low $high]} {
            run $net $x $low $high
            cut via3 $x $low
            cut via3 $x $high
            reach n $net $x
            reach p $net $x
            set placed 1
            break
        }
    }
    if {!$placed} {
        error "no place for the riser of $net"
    }
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

foreach channel {n p} {
    foreach {net y} [array get track_$channel] {
        set points [set reach_${channel}($net)]
        set x1 [expr {[tcl::mathfunc::min {*}$points] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$points] + 0.15, $x1 + 0.6)}]
        rect m3 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
        set left($channel,$net) $x1
    }
}

# ---------------------------------------------------------------------------
# Substrate ties and well
# ---------------------------------------------------------------------------

set cell_left  -3.0
set cell_right [expr {max($right, $okd_x) + 1.0}]

tie hvpsd hvpsc $cell_left $ptap_bottom $cell_right $ptap_top
rect nwell [expr {$cell_left - 0.9}] [expr {$pmos_bottom - 1.2}] [expr {$cell_right + 0.9}] [expr {$ntap_top + 0.9}]
tie hvnsd hvnsc $cell_left $ntap_bottom $cell_right $ntap_top

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

foreach net [concat $ports $named] {
    set kind [expr {$net in $ports ? "pin" : "name"}]
    set channel [expr {[info exists track_n($net)] ? "n" : "p"}]
    set y  [track_y $channel $net]
    set x1 $left($channel,$net)
    $kind $net m3 $x1 [expr {$y - $track_half}] [expr {$x1 + 0.8}] [expr {$y + $track_half}]
}

pin avss m1 $cell_left [expr {$ptap_y - 0.2}] [expr {$cell_left + 0.8}] [expr {$ptap_y + 0.2}]
pin avdd m1 $cell_left [expr {$ntap_y - 0.2}] [expr {$cell_left + 0.8}] [expr {$ntap_y + 0.2}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds bias_gen
