# Drawing procedures for yardsizer layouts

namespace eval draw {
    variable scale 200
    variable dry 0
    variable bus_pitch 0.62
    variable bus_widths {}
}

# Convert microns to internal units
proc draw::u {x} {
    variable scale
    return [expr {int(round($x * $scale))}]
}

# Convert internal units to microns
proc draw::um {i} {
    variable scale
    return [expr {double($i) / $scale}]
}

# Paint one rectangle given in microns, unless only measuring
proc draw::rect {layer x0 y0 x1 y1} {
    variable dry
    if {$dry} {
        return
    }
    set a [u [expr {min($x0, $x1)}]]
    set b [u [expr {min($y0, $y1)}]]
    set c [u [expr {max($x0, $x1)}]]
    set d [u [expr {max($y0, $y1)}]]
    box values $a $b $c $d
    paint $layer
}

# Paint a square centred on a point
proc draw::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Draw vias with their minimum enclosure built in
proc draw::via1 {x y} { square via1 $x $y 0.13 }
proc draw::via2 {x y} { square via2 $x $y 0.14 }
proc draw::via3 {x y} { square via3 $x $y 0.16 }

# Start a fresh cell and make it the edit cell
proc draw::new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

# Place a saved cell with its origin at a point, under an instance id,
# mirrored left to right when flip is set
proc draw::place {cell id x y {flip 0}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$flip} {
        getcell $cell h child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $id
}

# Measure finger pitch and strip length
proc draw::pitch {l} {
    return [expr {$l + 0.29}]
}

proc draw::strip_width {nf l} {
    return [expr {$nf * [pitch $l] + 0.29}]
}

# Find the left edge of finger j, from the left end of the diffusion
proc draw::finger_x {j l} {
    return [expr {0.29 + $j * [pitch $l]}]
}

# Set gate bar offsets from the facing diffusion edge
namespace eval draw {
    variable bar_gap 0.35
    variable bar_height 0.37
    variable exit_offset 0.45
    variable exit_pitch 0.55
}

# Draw a row of gate fingers on one diffusion
#
# columns holds the net of every diffusion column (one more than the fingers)
# and gates the bar of every finger.  bars maps each bar to its side (top or
# bottom), the side where it leaves (left or right) and its net, which is
# the bar's own name when left out.  Bars leaving on the same side take
# their exits outwards in the order of bars.  The origin is the lower left
# corner of the diffusion.  Returns a dict with the strip width, the drain
# and source straps {x net}, the gate exits {x y net} and the bounding box.
# A flavour of lvt marks every gate as a low-threshold device.
proc draw::strip {kind w l columns gates bars {flavour svt}} {
    variable bar_gap
    variable bar_height
    variable exit_offset
    variable exit_pitch

    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} {
        error "strip: [llength $columns] columns for $nf fingers"
    }
    set p [pitch $l]
    set span [strip_width $nf $l]
    if {$kind eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    if {$flavour ni {svt lvt}} {
        error "strip: flavour '$flavour' is neither svt nor lvt"
    }

    # paint the diffusion
    rect $diff 0 0 $span $w

    # run each finger to its own bar
    set fingers {}
    for {set j 0} {$j < $nf} {incr j} {
        set bar [lindex $gates $j]
        set side [lindex [dict get $bars $bar] 0]
        set x0 [finger_x $j $l]
        set y0 -0.13
        set y1 [expr {$w + 0.13}]
        if {$side eq "top"} {
            set y1 [expr {$w + $bar_gap + $bar_height}]
        } else {
            set y0 [expr {-$bar_gap - $bar_height}]
        }
        rect poly $x0 $y0 [expr {$x0 + $l}] $y1
        if {$flavour eq "lvt"} {
            rect ${kind}fetlvt $x0 0 [expr {$x0 + $l}] $w
        }
        dict lappend fingers $bar $x0
    }

    # contact every column
    set straps {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {0.145 + $i * $p}]
        rect li [expr {$xc - 0.085}] -0.02 [expr {$xc + 0.085}] [expr {$w + 0.02}]
        rect m1 [expr {$xc - 0.13}] 0 [expr {$xc + 0.13}] $w
        rect mcon [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        rect $contact [expr {$xc - 0.085}] 0.06 [expr {$xc + 0.085}] [expr {$w - 0.06}]
        lappend straps [list $xc [lindex $columns $i]]
    }

    # tie the gates along their bars
    set exits {}
    set xmin 0
    set xmax $span
    set ymin -0.13
    set ymax [expr {$w + 0.13}]
    set lanes {left 0 right 0}
    dict for {bar spec} $bars {
        lassign $spec side leave net
        if {$net eq ""} {
            set net $bar
        }
        set xs [dict get $fingers $bar]
        set first [tcl::mathfunc::min {*}$xs]
        set last [expr {[tcl::mathfunc::max {*}$xs] + $l}]
        set offset [expr {$exit_offset + [dict get $lanes $leave] * $exit_pitch}]
        dict incr lanes $leave
        if {$leave eq "left"} {
            set xe [expr {-$offset}]
        } else {
            set xe [expr {$span + $offset}]
        }
        set xa [expr {min($first, $xe - 0.2)}]
        set xb [expr {max($last, $xe + 0.2)}]
        if {$side eq "top"} {
            set yb [expr {$w + $bar_gap}]
        } else {
            set yb [expr {-$bar_gap - $bar_height}]
        }
        rect poly $xa $yb $xb [expr {$yb + $bar_height}]
        rect li $xa [expr {$yb + 0.1}] $xb [expr {$yb + 0.27}]
        rect m1 [expr {$xe - 0.13}] [expr {$yb + 0.04}] [expr {$xe + 0.13}] [expr {$yb + 0.37}]
        rect mcon [expr {$xe - 0.085}] [expr {$yb + 0.1}] [expr {$xe + 0.085}] [expr {$yb + 0.27}]
        rect pc [expr {$xa + 0.08}] [expr {$yb + 0.1}] [expr {$xb - 0.08}] [expr {$yb + 0.27}]
        lappend exits [list $xe [expr {$yb + 0.37}] $net]
        set xmin [expr {min($xmin, $xa)}]
        set xmax [expr {max($xmax, $xb)}]
        set ymin [expr {min($ymin, $yb)}]
        set ymax [expr {max($ymax, $yb + $bar_height)}]
    }

    # give p devices their own well
    if {$kind eq "p"} {
        rect nwell [expr {$xmin - 0.3}] [expr {$ymin - 0.3}] \
            [expr {$xmax + 0.3}] [expr {$ymax + 0.3}]
    }

    return [dict create width $span straps $straps exits $exits \
        bbox [list $xmin $ymin $xmax $ymax]]
}

# Name the tap and contact layers of a p or n tap
proc draw::tap_layers {kind} {
    if {$kind eq "p"} {
        return {psd psc}
    }
    return {nsd nsc}
}

# Draw a closed tap ring with contacts, li and met1 inside its outer edges
proc draw::tap_ring {kind x0 y0 x1 y1} {
    set side 0.29
    lassign [tap_layers $kind] tap contact

    # paint the four sides
    foreach {a b c d} [list \
        $x0 $y0 $x1 [expr {$y0 + $side}] \
        $x0 [expr {$y1 - $side}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $side}] $y1 \
        [expr {$x1 - $side}] $y0 $x1 $y1] {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
        rect m1 $a $b $c $d
    }

    # keep contact runs apart at the corners
    set inset 0.06
    set tip 0.15
    set clear [expr {$side + 0.2}]
    foreach {a b c d} [list \
        [expr {$x0 + $tip}] [expr {$y0 + $inset}] [expr {$x1 - $tip}] [expr {$y0 + $side - $inset}] \
        [expr {$x0 + $tip}] [expr {$y1 - $side + $inset}] [expr {$x1 - $tip}] [expr {$y1 - $inset}] \
        [expr {$x0 + $inset}] [expr {$y0 + $clear}] [expr {$x0 + $side - $inset}] [expr {$y1 - $clear}] \
        [expr {$x1 - $side + $inset}] [expr {$y0 + $clear}] [expr {$x1 - $inset}] [expr {$y1 - $clear}]] {
        rect mcon $a $b $c $d
        rect $contact $a $b $c $d
    }
}

# Draw a straight contacted tap bar
proc draw::tap_bar {kind x0 y0 x1 y1} {
    lassign [tap_layers $kind] tap contact
    rect $tap $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.15}] [expr {$y0 + 0.06}] [expr {$x1 - 0.15}] [expr {$y1 - 0.06}]
    rect $contact [expr {$x0 + 0.15}] [expr {$y0 + 0.06}] [expr {$x1 - 0.15}] [expr {$y1 - 0.06}]
}

# Stack from a met1 run up to a met3 trunk at one point
proc draw::m1_to_m3 {x y} {
    square m1 $x $y 0.2
    via1 $x $y
    square m2 $x $y 0.2
    via2 $x $y
}

# Join a met2 bus to a met3 trunk where they cross, with a single via2 or,
# where either is wide, an array of them over the crossing
proc draw::bus_via2 {x trunk_width y bus_width} {
    if {$trunk_width <= 0.4 && $bus_width <= 0.32} {
        via2 $x $y
        return
    }
    set half_x [expr {max(0.14, $trunk_width / 2.0 - 0.1)}]
    set half_y [expr {max(0.14, $bus_width / 2.0 - 0.1)}]
    rect m2 [expr {$x - $half_x - 0.06}] [expr {$y - $half_y - 0.06}] \
        [expr {$x + $half_x + 0.06}] [expr {$y + $half_y + 0.06}]
    rect via2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Order the nets of a line, sources first and gates last
proc draw::line_nets {placed} {
    set nets {}
    foreach info $placed {
        foreach strap [dict get $info straps] {
            set net [lindex $strap 1]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach info $placed {
        foreach exit [dict get $info exits] {
            set net [lindex $exit 2]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Give the width of a bus, wider for the nets listed in bus_widths
proc draw::bus_width {net} {
    variable bus_widths
    if {[dict exists $bus_widths $net]} {
        return [dict get $bus_widths $net]
    }
    return 0.32
}

# Stack buses from their lowest edge, 0.3 um apart or 0.4 um beside a wide
# one.  Returns the centre of every bus and the height of the stack.
proc draw::bus_stack {nets} {
    variable bus_pitch
    set centres {}
    set edge 0.0
    set previous ""
    foreach net $nets {
        set half [expr {[bus_width $net] / 2.0}]
        if {$previous ne ""} {
            set gap [expr {$bus_pitch - 0.32}]
            if {$half > 0.16 || $previous > 0.16} {
                set gap [expr {max($gap, 0.4)}]
            }
            set edge [expr {$edge + $gap}]
        }
        lappend centres [expr {$edge + $half}]
        set edge [expr {$edge + 2 * $half}]
        set previous $half
    }
    return [list $centres $edge]
}

# Measure a line from its lowest shape to its top bus
proc draw::line_height {placed} {
    set top 0.0
    set bottom 0.0
    foreach info $placed {
        lassign [dict get $info bbox] bx0 by0 bx1 by1
        set top [expr {max($top, $by1)}]
        set bottom [expr {min($bottom, $by0)}]
    }
    lassign [bus_stack [line_nets $placed]] centres height
    return [expr {$top - $bottom + 0.29 + $height}]
}

# Place one line at base y and draw its buses
#
# Each bus runs from its trunk, if it has one, to its last strap.  Returns
# the top of the line and a dict of net to {y x0 x1 width}.
proc draw::line {placed base trunk_x} {
    set top 0.0
    foreach info $placed {
        lassign [dict get $info bbox] bx0 by0 bx1 by1
        set top [expr {max($top, $by1)}]
    }

    # find bus heights and spans
    set spans {}
    foreach info $placed {
        set x0 [dict get $info x]
        foreach strap [dict get $info straps] {
            dict lappend spans [lindex $strap 1] [expr {$x0 + [lindex $strap 0]}]
        }
        foreach exit [dict get $info exits] {
            dict lappend spans [lindex $exit 2] [expr {$x0 + [lindex $exit 0]}]
        }
    }
    set buses {}
    set nets [line_nets $placed]
    lassign [bus_stack $nets] centres height
    set floor [expr {$base + $top + 0.29}]
    foreach net $nets centre $centres {
        set y [expr {$floor + $centre}]
        set half [expr {[bus_width $net] / 2.0}]
        set xs [dict get $spans $net]
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
        dict set buses $net [list $y $x0 $x1 [expr {2 * $half}]]
    }

    # place parts and run straps up to their buses
    foreach info $placed {
        set x0 [dict get $info x]
        place [dict get $info cell] [dict get $info id] $x0 $base
        set w [dict get $info w]
        foreach strap [dict get $info straps] {
            lassign $strap xs net
            set xs [expr {$x0 + $xs}]
            set yb [lindex [dict get $buses $net] 0]
            rect m1 [expr {$xs - 0.13}] [expr {$base + $w - 0.1}] \
                [expr {$xs + 0.13}] [expr {$yb + 0.16}]
            via1 $xs $yb
        }
        foreach exit [dict get $info exits] {
            lassign $exit xe ye net
            set xe [expr {$x0 + $xe}]
            set yb [lindex [dict get $buses $net] 0]
            rect m1 [expr {$xe - 0.13}] [expr {$base + $ye - 0.1}] \
                [expr {$xe + 0.13}] [expr {$yb + 0.16}]
            via1 $xe $yb
        }
    }
    return [list [expr {$floor + $height}] $buses]
}

# Label a bus near its left end
proc draw::label_bus {net bus} {
    lassign $bus y x0 x1
    rect m2 $x0 [expr {$y - 0.16}] [expr {$x0 + 0.3}] [expr {$y + 0.16}]
    label $net c m2
}

# Check DRC of a cell, report its size, save it and write its GDS only when clean
proc draw::finish {cell out report} {
    {*}$report "running DRC"
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} {
        set errors 0
    }
    lassign [box values] bx0 by0 bx1 by1
    set dx [um [expr {$bx1 - $bx0}]]
    set dy [um [expr {$by1 - $by0}]]
    {*}$report [format "size %.2f x %.2f um, %.0f um2" $dx $dy [expr {$dx * $dy}]]
    save $cell
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            {*}$report "DRC: $why ([llength $boxes])"
            foreach b [lrange $boxes 0 4] {
                {*}$report "    at [lmap v $b {um $v}]"
            }
        }
        error "$errors DRC errors, no GDS written"
    }
    gds write $cell
    {*}$report "DRC clean, wrote [file join $out $cell.mag] and $cell.gds"
}

# Find the line width limit, from start up in steps of 10%, whose outline
# (width and height from the command prefix) costs least
#
# Long narrow outlines are charged a little extra, because their trunks
# grow with the height.
proc draw::pick_limit {start outline} {
    set best {}
    set limit $start
    while {$limit <= 400.0} {
        lassign [{*}$outline $limit] width height
        set aspect [expr {max($width, $height) / min($width, $height)}]
        set cost [expr {$width * $height * pow($aspect, 0.25)}]
        if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {
            set best [list $limit $cost]
        }
        set limit [expr {$limit * 1.1}]
    }
    return [lindex $best 0]
}

# Give the offset {dx dy} in um of the centroid of places {column row}
# from the place centre {column row}, for units pitch um apart
proc draw::centroid_offsets {places pitch centre} {
    if {![string is double -strict $pitch] || $pitch <= 0} {
        error "centroid: pitch '$pitch' is not a positive number"
    }
    if {[llength $centre] != 2 || ![string is double -strict [lindex $centre 0]] \
        || ![string is double -strict [lindex $centre 1]]} {
        error "centroid: centre '$centre' is not a column and a row"
    }
    if {![llength $places]} {
        error "centroid: no places"
    }
    set sum_x 0
    set sum_y 0
    foreach place $places {
        if {[llength $place] != 2 || ![string is integer -strict [lindex $place 0]] \
            || ![string is integer -strict [lindex $place 1]]} {
            error "centroid: place '$place' is not a column and a row"
        }
        incr sum_x [lindex $place 0]
        incr sum_y [lindex $place 1]
    }
    set count [llength $places]
    lassign $centre centre_x centre_y
    return [list [expr {(double($sum_x) / $count - $centre_x) * $pitch}] \
        [expr {(double($sum_y) / $count - $centre_y) * $pitch}]]
}
