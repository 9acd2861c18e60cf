# ---------------------------------------------------------------------------
# common.tcl  Drawing procedures shared by the layout scripts
# ---------------------------------------------------------------------------

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
    paint $layer
}

proc name {net layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um $y1] [um [expr {max($x1, $x2)}]] [um $y2]
    label $net c $layer
}

proc pin {net layer x1 y1 x2 y2} {
    name $net $layer $x1 $y1 $x2 $y2
    select area label
    port make
    select clear
}

# Source and drain strips sit one gate length plus 0.38 um apart
set strip_space [expr {2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]

proc strips {x fingers length} {
    global strip_space
    set pitch [expr {$length + $strip_space}]
    set centres {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend centres [expr {$x + ($index - $fingers / 2.0) * $pitch}]
    }
    return $centres
}

proc half_width {fingers length} {
    global strip_space
    return [expr {$fingers * ($length + $strip_space) / 2.0 + 0.15}]
}

# With only the top gate contact drawn, the generator puts the diffusion
# 0.095 um below the cell origin, so units are placed by diffusion centre.
set diffusion_offset 0.095

proc unit {name generator x y flip parameters} {
    global diffusion_offset
    box -1000um -1000um -1000um -1000um
    magic::gencell sg13g2::$generator $name {*}$parameters
    pushstack [instance list celldef $name]
    select top cell
    lassign [box values] child_x1 child_y1 child_x2 child_y2
    popstack

    select cell $name
    if {$flip} {
        upsidedown
        select cell $name
        lassign [box values] x1 y1
        set origin_y [expr {$y1 + $child_y2}]
        set target_y [expr {$y - $diffusion_offset}]
    } else {
        lassign [box values] x1 y1
        set origin_y [expr {$y1 - $child_y1}]
        set target_y [expr {$y + $diffusion_offset}]
    }
    set origin_x [expr {$x1 - $child_x1}]
    move to [um [expr {$x1 + $x - $origin_x}]] [um [expr {$y1 + $target_y - $origin_y}]]
    select clear
}

# Metal2 gate contact bar of a unit, above its diffusion or below when
# flipped
proc gate_bar {y width flip} {
    if {$flip} {
        set edge [expr {$y - $width / 2.0}]
        return [list [expr {$edge - 0.365}] [expr {$edge - 0.075}]]
    }
    set edge [expr {$y + $width / 2.0}]
    return [list [expr {$edge + 0.075}] [expr {$edge + 0.365}]]
}

proc via1_strip {x y1 y2} {
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
}

# Tie: diffusion, one contact row along the middle and metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect m1 $x1 [expr {$middle - 0.2}] $x2 [expr {$middle + 0.2}]
        rect $contact [expr {$x1 + 0.22}] [expr {$middle - 0.08}] [expr {$x2 - 0.22}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$middle - 0.2}] $y1 [expr {$middle + 0.2}] $y2
        rect $contact [expr {$middle - 0.08}] [expr {$y1 + 0.22}] [expr {$middle + 0.08}] [expr {$y2 - 0.22}]
    }
}

# Ring of 0.6 um ties round x = -half..half, y1..y2. Metal1 of the sides is
# widened outwards to take the vias clear of the contacts.
proc ring {diffusion contact half y1 y2} {
    tie $diffusion $contact -$half $y1 $half [expr {$y1 + 0.6}]
    tie $diffusion $contact -$half [expr {$y2 - 0.6}] $half $y2
    tie $diffusion $contact -$half $y1 [expr {-$half + 0.6}] $y2
    tie $diffusion $contact [expr {$half - 0.6}] $y1 $half $y2
    rect m1 [expr {-$half - 0.4}] $y1 [expr {-$half + 0.4}] $y2
    rect m1 [expr {$half - 0.4}] $y1 [expr {$half + 0.4}] $y2
}

# Magic leaves a feedback entry wherever it could not write a shape as drawn,
# so such a GDS is removed
proc write_gds {cell} {
    file mkdir build/layout
    gds write build/layout/$cell.gds
    if {[feedback count] > 0} {
        puts stderr "$cell.tcl: [feedback count] feedback entries, GDS removed"
        file delete build/layout/$cell.gds
        exit 1
    }
    quit -noprompt
}
