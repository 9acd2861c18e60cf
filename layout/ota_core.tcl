# ---------------------------------------------------------------------------
# ota_core.tcl  Magic script drawing the OTA core
# ---------------------------------------------------------------------------

# fixed seed for a repeatable GDS
random seed 1
cellname create ota_core
load ota_core

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

set unit_gap      0.6
set edge_x        22.45
# rings: half width, bottom and top of the tie diffusion
set nmos_ring     {14.2 0 56.7}
set nmos_ties     {14.8 42.1}
set pmos_ring     {21.45 60.2 97.1}
set well          {59.2 98.1}

# Metal3 trunks; a second centre mirrors the first
array set trunk_x {
    tail   {-15.2 15.2}
    xn     -16.8
    xp     16.8
    inp    -18.4
    inn    18.4
    outn   -15.2
    outp   15.2
    yn     -16.8
    yp     16.8
}

set common {guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 100}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# Bias gate line across the whole cell, pinned at its left end
proc gate_line {net y1 y2} {
    global edge_x
    rect m2 -$edge_x $y1 $edge_x $y2
    pin $net m2 -$edge_x $y1 [expr {-$edge_x + 0.8}] $y2
}

# Metal2 bus of a net, stretched to each of its trunks and joined there by
# a via2 pad at least 0.6 um tall
proc bus {net x1 x2 y1 y2} {
    global trunk_x span
    if {[info exists trunk_x($net)]} {
        foreach x $trunk_x($net) {
            set middle [expr {($y1 + $y2) / 2.0}]
            set pad_y1 [expr {min($y1, $middle - 0.3)}]
            set pad_y2 [expr {max($y2, $middle + 0.3)}]
            rect m2 [expr {$x - 0.45}] $pad_y1 [expr {$x + 0.45}] $pad_y2
            rect via2 [expr {$x - 0.35}] [expr {$pad_y1 + 0.05}] [expr {$x + 0.35}] [expr {$pad_y2 - 0.05}]
            set x1 [expr {min($x1, $x)}]
            set x2 [expr {max($x2, $x)}]
            lappend span($net,$x) $pad_y1 $pad_y2
        }
    }
    rect m2 $x1 $y1 $x2 $y2
}

proc trunks {} {
    global span
    foreach key [array names span] {
        lassign [split $key ,] net x
        set y1 [tcl::mathfunc::min {*}$span($key)]
        set y2 [tcl::mathfunc::max {*}$span($key)]
        rect m3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    }
}

# Buses of one unit: even strips to the first net, odd ones to the second
proc wire_unit {x fingers length outer inner} {
    set index 0
    foreach strip [strips $x $fingers $length] {
        if {[incr index] % 2} {
            via1_strip $strip {*}$outer
        } else {
            via1_strip $strip {*}$inner
        }
    }
}

# Supply bus: vias onto both ring sides, outside the contact row
proc supply_bus {half y1 y2} {
    rect m2 [expr {-$half - 0.4}] $y1 [expr {$half + 0.4}] $y2
    via1_strip [expr {-$half - 0.2}] $y1 $y2
    via1_strip [expr {$half + 0.2}] $y1 $y2
}

# Dummy: gate, source and drain on one metal1 piece, strapped to the ring
# side at ring_x
proc dummy {name generator x y width length ring_x} {
    set parameters [list w $width l $length nf 1 guard 0 topc 1 botc 0 \
                        viasrc 0 viadrn 0 viagate 0]
    unit $name $generator $x $y 0 $parameters
    set top [expr {$y + $width / 2.0}]
    set reach [expr {[half_width 1 $length] - 0.02}]
    rect m1 [expr {$x - $reach}] [expr {$top - 0.3}] [expr {$x + $reach}] [expr {$top + 0.3}]
    if {$ring_x < $x} {
        rect m1 $ring_x [expr {$y - 0.25}] [expr {$x - $reach + 0.26}] [expr {$y + 0.25}]
    } else {
        rect m1 [expr {$x + $reach - 0.26}] [expr {$y - 0.25}] $ring_x [expr {$y + 0.25}]
    }
}

# Row of four units per device between two dummies. Returns the centre,
# letter and flip of each unit.
proc matched_row {prefix generator y pattern flips width length fingers ring_x} {
    global unit_gap common
    set unit_half  [half_width $fingers $length]
    set dummy_half [half_width 1 $length]
    set row_half   [expr {2 * $dummy_half + 4 * $unit_half + 2.5 * $unit_gap}]
    set parameters [list w $width l $length nf $fingers {*}$common]

    dummy ${prefix}_dummy_left $generator [expr {-$row_half + $dummy_half}] $y $width $length -$ring_x
    dummy ${prefix}_dummy_right $generator [expr {$row_half - $dummy_half}] $y $width $length $ring_x

    set units {}
    set x [expr {-$row_half + 2 * $dummy_half + $unit_gap + $unit_half}]
    set count 0
    foreach letter [split $pattern ""] {
        set flip [dict get $flips $letter]
        unit ${prefix}_[string tolower $letter][incr count] $generator $x $y $flip $parameters
        lappend units [list $x $letter $flip]
        set x [expr {$x + 2 * $unit_half + $unit_gap}]
    }
    return [list $row_half $units]
}

# ---------------------------------------------------------------------------
# Substrate ties and well
# ---------------------------------------------------------------------------

lassign $nmos_ring nmos_half nmos_bottom nmos_top
lassign $pmos_ring pmos_half pmos_bottom pmos_top
lassign $well well_bottom well_top

ring hvpsd hvpsc $nmos_half $nmos_bottom $nmos_top
foreach y $nmos_ties {
    tie hvpsd hvpsc -$nmos_half $y $nmos_half [expr {$y + 0.6}]
}

rect nwell -$edge_x $well_bottom $edge_x $well_top
ring hvnsd hvnsc $pmos_half $pmos_bottom $pmos_top

# ---------------------------------------------------------------------------
# Tail, two units of 8 fingers of 5 um
# ---------------------------------------------------------------------------

set width   5
set length  2
set fingers 8
set half    [half_width $fingers $length]
set gate    {}

foreach y {4.6 10.8} flip {0 1} index {1 2} {
    unit tail_$index sg13_hv_nmos 0 $y $flip [list w $width l $length nf $fingers {*}$common]
    set bottom [expr {$y - $width / 2.0}]
    set top    [expr {$y + $width / 2.0}]
    set avss   [list [expr {$bottom + 0.8}] [expr {$bottom + 1.6}]]
    set tail   [list [expr {$top - 1.6}] [expr {$top - 0.8}]]
    wire_unit 0 $fingers $length $avss $tail
    supply_bus $nmos_half {*}$avss
    bus tail -$half $half {*}$tail
    lappend gate {*}[gate_bar $y $width $flip]
}

set gate [list [tcl::mathfunc::min {*}$gate] [tcl::mathfunc::max {*}$gate]]
gate_line vbn_tail {*}$gate

# ---------------------------------------------------------------------------
# Input pair, ABBA over BAAB
# ---------------------------------------------------------------------------

# A is xin_p (gate inp, drain xn) with its gate contact on top, B is xin_n
# (gate inn, drain xp) with its gate contact below.
set width   11.25
set length  1.5
set fingers 2
set flips   {A 0 B 1}

# The drain buses swap places in the upper row, so that each gate line runs
# beside its own drain bus in one row and beside the other in the next.
foreach y {22.525 34.975} pattern {ABBA BAAB} index {1 2} order {{xn xp} {xp xn}} {
    lassign [matched_row pair$index sg13_hv_nmos $y $pattern $flips $width $length $fingers \
                 [expr {$nmos_half - 0.3}]] half units
    lassign $order lower upper
    set bottom [expr {$y - $width / 2.0}]
    set buses [dict create \
        $lower [list [expr {$bottom + 1.8}] [expr {$bottom + 2.8}]] \
        tail   [list [expr {$y - 0.5}] [expr {$y + 0.5}]] \
        $upper [list [expr {$bottom + $width - 2.8}] [expr {$bottom + $width - 1.8}]]]
    foreach item $units {
        lassign $item x letter flip
        set drain [expr {$letter eq "A" ? "xn" : "xp"}]
        wire_unit $x $fingers $length [dict get $buses tail] [dict get $buses $drain]
    }
    dict for {net range} $buses {
        bus $net -$half $half {*}$range
    }
    bus inp -$half $half {*}[gate_bar $y $width 0]
    bus inn -$half $half {*}[gate_bar $y $width 1]
}

# ---------------------------------------------------------------------------
# Cascodes, one device each side of the centre line
# ---------------------------------------------------------------------------

proc cascode_pair {type width length fingers y names inners outers bias} {
    global common
    set half    [half_width $fingers $length]
    set centre  [expr {$half + 0.75}]
    set bottom  [expr {$y - $width / 2.0}]
    set top     [expr {$y + $width / 2.0}]
    set source  [list [expr {$bottom + 1.5}] [expr {$bottom + 2.5}]]
    set drain   [list [expr {$top - 2.5}] [expr {$top - 1.5}]]

    foreach side {-1 1} name $names inner $inners outer $outers {
        set x [expr {$side * $centre}]
        unit $name $type $x $y 0 [list w $width l $length nf $fingers {*}$common]
        wire_unit $x $fingers $length $source $drain
        bus $inner [expr {$x - $half}] [expr {$x + $half}] {*}$source
        bus $outer [expr {$x - $half}] [expr {$x + $half}] {*}$drain
    }

    gate_line $bias {*}[gate_bar $y $width 0]
}

cascode_pair sg13_hv_nmos 10 1   8  49.2 {ncas_n ncas_p} {xn xp} {outn outp} vbn_cas
cascode_pair sg13_hv_pmos 10 0.5 16 67.3 {pcas_n pcas_p} {yn yp} {outn outp} vbp_cas

# ---------------------------------------------------------------------------
# PMOS loads, ABBA over BAAB
# ---------------------------------------------------------------------------

# A is xpload_n (drain yn), B is xpload_p (drain yp). The lower row has its
# gate contacts on top and the upper row below, so one bar feeds both and
# has yp below it and yn above.
set width   10
set length  1.5
set fingers 4
set gate    {}

foreach y {78.8 90.0} pattern {ABBA BAAB} flip {0 1} index {1 2} {
    lassign [matched_row load$index sg13_hv_pmos $y $pattern [list A $flip B $flip] \
                 $width $length $fingers [expr {$pmos_half - 0.3}]] half units
    set bottom [expr {$y - $width / 2.0}]
    set yn     [list [expr {$bottom + 1.5}] [expr {$bottom + 2.5}]]
    set avdd   [list [expr {$y - 0.5}] [expr {$y + 0.5}]]
    set yp     [list [expr {$bottom + $width - 2.5}] [expr {$bottom + $width - 1.5}]]
    foreach item $units {
        lassign $item x letter
        wire_unit $x $fingers $length $avdd [expr {$letter eq "A" ? $yn : $yp}]
    }
    bus yn -$half $half {*}$yn
    bus yp -$half $half {*}$yp
    supply_bus $pmos_half {*}$avdd
    lappend gate {*}[gate_bar $y $width $flip]
}

set gate [list [tcl::mathfunc::min {*}$gate] [tcl::mathfunc::max {*}$gate]]
gate_line vbp_load {*}$gate

# ---------------------------------------------------------------------------
# Trunks and pins
# ---------------------------------------------------------------------------

# The gate trunks, and the tail and drain trunks beside them, are stretched
# over both pair rows, so that inp and inn see the same crossings and runs.
set gate_span [concat $span(inp,$trunk_x(inp)) $span(inn,$trunk_x(inn))]
foreach net {inp inn tail xn xp} {
    foreach x $trunk_x($net) {
        lappend span($net,$x) {*}$gate_span
    }
}

trunks

# Inner nets are named for the benches' probes, ports are pins
foreach {net kind} {inp pin inn pin xn pin xp pin tail name} {
    set x  [lindex $trunk_x($net) 0]
    set y1 [tcl::mathfunc::min {*}$span($net,$x)]
    $kind $net m3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$y1 + 0.8}]
}
foreach {net kind} {outn pin outp pin yn name yp name} {
    set x  [lindex $trunk_x($net) 0]
    set y2 [tcl::mathfunc::max {*}$span($net,$x)]
    $kind $net m3 [expr {$x - 0.4}] [expr {$y2 - 0.8}] [expr {$x + 0.4}] $y2
}

pin avss m1 [expr {-$nmos_half - 0.4}] $nmos_bottom [expr {-$nmos_half + 0.4}] [expr {$nmos_bottom + 0.8}]
pin avdd m1 [expr {-$pmos_half - 0.4}] $pmos_bottom [expr {-$pmos_half + 0.4}] [expr {$pmos_bottom + 0.8}]

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

write_gds ota_core
