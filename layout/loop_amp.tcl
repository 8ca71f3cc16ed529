# Loop amplifier layout

proc say {text} {
    puts stdout "loop_amp: $text"
    flush stdout
}

set part_gap 1.1
set line_gap 0.6
set bus_pitch 0.62
set trunk_pitch 0.8
set ring_width 0.29

# Read one device of the parameter file, rounded to the grid
proc read_device {name} {
    global device
    set entry $device($name)
    foreach key {type w l m d g s} {
        if {![dict exists $entry $key]} {
            error "$name has no $key"
        }
    }
    set w [expr {round([dict get $entry w] * 200) / 200.0}]
    set l [expr {round([dict get $entry l] * 200) / 200.0}]
    set m [expr {int([dict get $entry m])}]
    if {$w < 0.42 || $l < 0.15 || $m < 1} {
        error "$name size out of range: w $w l $l m $m"
    }
    set type [dict get $entry type]
    if {$type ni {n p}} {
        error "$name has type '$type', not n or p"
    }
    return [list $type $w $l $m [dict get $entry d] [dict get $entry g] [dict get $entry s]]
}

# List every device as a part of one strip, in the order of the netlist
proc device_parts {order} {
    set parts {}
    foreach name $order {
        lassign [read_device $name] type w l m d g s
        set columns {}
        for {set i 0} {$i <= $m} {incr i} {
            lappend columns [expr {$i % 2 ? $d : $s}]
        }
        set gates [lrepeat $m $g]
        lappend parts [list $name $type $w $l $columns $gates [dict create $g {top left}]]
    }
    return $parts
}

# Draw each part in its own cell and pack the parts of one kind into lines
proc build_lines {parts kind limit} {
    global part_gap
    set lines {}
    set placed {}
    set x 0.2
    foreach part $parts {
        lassign $part id type w l columns gates bars
        if {$type ne $kind} {
            continue
        }
        set cell loop_amp_$id
        if {!$draw::dry} {
            draw::new_cell $cell
        }
        set info [draw::strip $type $w $l $columns $gates $bars]
        if {!$draw::dry} {
            save $cell
        }
        lassign [dict get $info bbox] bx0 by0 bx1 by1

        # start a new line when this part would pass the limit
        if {$placed ne "" && $x - $bx0 + $bx1 > $limit} {
            lappend lines [list $kind $placed [expr {$x - $part_gap}]]
            set placed {}
            set x 0.2
        }
        set x0 [expr {$x - $bx0}]
        dict set info cell $cell
        dict set info id $id
        dict set info x $x0
        dict set info w $w
        lappend placed $info
        set x [expr {$x0 + $bx1 + $part_gap}]
    }
    if {$placed ne ""} {
        lappend lines [list $kind $placed [expr {$x - $part_gap}]]
    }
    return $lines
}

# Order the nets of a line, drains and sources first and gates last
proc line_nets {placed} {
    set nets {}
    foreach key {straps exits} index {1 2} {
        foreach info $placed {
            foreach item [dict get $info $key] {
                set net [lindex $item $index]
                if {$net ni $nets} {
                    lappend nets $net
                }
            }
        }
    }
    return $nets
}

# Choose the nets that need met3 trunks, the supplies first
proc trunk_places {lines {extra {}}} {
    global trunk_pitch
    set counts {}
    foreach net $extra {
        dict set counts $net 2
    }
    foreach line $lines {
        foreach net [line_nets [lindex $line 1]] {
            dict incr counts $net
        }
    }
    set places [dict create VSS 0.5 VDD [expr {0.5 + $trunk_pitch}]]
    set x [expr {0.5 + 2 * $trunk_pitch}]
    dict for {net count} $counts {
        if {$count > 1 && ![dict exists $places $net]} {
            dict set places $net $x
            set x [expr {$x + $trunk_pitch}]
        }
    }
    return $places
}

# Measure a line from its lowest shape to its top bus
proc line_height {placed} {
    global bus_pitch
    set top 0.0
    set bottom 0.0
    foreach info $placed {
        lassign [dict get $info bbox] bx0 by0 bx1 by1
        set top [expr {max($top, $by1)}]
        set bottom [expr {min($bottom, $by0)}]
    }
    set nets [llength [line_nets $placed]]
    return [expr {$top - $bottom + 0.45 + ($nets - 1) * $bus_pitch + 0.16}]
}

# Estimate the outline for one line width limit
proc outline {parts limit} {
    global line_gap ring_width
    set draw::dry 1
    set lines [concat [build_lines $parts n $limit] [build_lines $parts p $limit]]
    set draw::dry 0
    set places [trunk_places $lines [resistor_nets]]
    set width [expr {[tcl::mathfunc::max {*}[dict values $places]] + 0.5}]
    set height 0.0
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
        set height [expr {$height + [line_height [lindex $line 1]] + $line_gap + 0.2 + $ring_width + 0.9}]
    }
    return [list [expr {$width + 4.0}] [expr {$height + 5.0}]]
}

# Find the line width limit with the smallest outline
proc pick_limit {parts} {
    set best {}
    set limit 20.0
    while {$limit <= 400.0} {
        lassign [outline $parts $limit] width height
        set aspect [expr {max($width, $height) / min($width, $height)}]
        set cost [expr {$width * $height * pow($aspect, 0.25)}]
        if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {
            set best [list $limit $cost]
        }
        set limit [expr {$limit * 1.1}]
    }
    return [lindex $best 0]
}

# Place one line at base y and draw its buses
#
# Each bus runs from its trunk, if it has one, to its last strap.  Returns
# the top of the line and a dict of net to {y x0 x1}.
proc draw_line {placed base trunk_x} {
    global bus_pitch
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
    set y [expr {$base + $top + 0.45}]
    foreach net [line_nets $placed] {
        set xs [dict get $spans $net]
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        draw::rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        dict set buses $net [list $y $x0 $x1]
        set y [expr {$y + $bus_pitch}]
    }

    # place parts and run straps up to their buses
    foreach info $placed {
        set x0 [dict get $info x]
        draw::place [dict get $info cell] [dict get $info id] $x0 $base
        set w [dict get $info w]
        foreach strap [dict get $info straps] {
            lassign $strap xs net
            set xs [expr {$x0 + $xs}]
            set yb [lindex [dict get $buses $net] 0]
            draw::rect m1 [expr {$xs - 0.13}] [expr {$base + $w - 0.1}] \
                [expr {$xs + 0.13}] [expr {$yb + 0.16}]
            draw::via1 $xs $yb
        }
        foreach exit [dict get $info exits] {
            lassign $exit xe ye net
            set xe [expr {$x0 + $xe}]
            set yb [lindex [dict get $buses $net] 0]
            draw::rect m1 [expr {$xe - 0.13}] [expr {$base + $ye - 0.1}] \
                [expr {$xe + 0.13}] [expr {$yb + 0.16}]
            draw::via1 $xe $yb
        }
    }
    return [list [expr {$y - $bus_pitch + 0.16}] $buses]
}

# Label a bus near its left end
proc label_bus {net bus} {
    lassign $bus y x0 x1
    draw::rect m2 $x0 [expr {$y - 0.16}] [expr {$x0 + 0.3}] [expr {$y + 0.16}]
    label $net c m2
}

set leg_max 25.0
set resistor_gap 2.0

# List the nets at the ends of every resistor
proc resistor_nets {} {
    global resistor resistor_order
    set nets {}
    foreach name $resistor_order {
        foreach key {a b} {
            set net [dict get $resistor($name) $key]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Generate one resistor as a snake with an even leg count, so that both
# ends land at its bottom.  Returns the cell, its width and height, the x of
# both ends and their y from its lower left corner, and that corner in the
# cell's own coordinates.
proc make_resistor {name} {
    global resistor leg_max
    set entry $resistor($name)
    set length [dict get $entry l]
    set legs [expr {2 * int(ceil($length / (2.0 * $leg_max)))}]

    # take the bends and ends off the legs, because the kit's LVS counts
    # 0.13 um a leg and 1.07 um for the ends on top of the drawn legs
    set leg [expr {round((double($length) - 1.07 - 0.13 * $legs) / $legs * 100) / 100.0}]
    if {$leg < 0.5} {
        error "$name: $length um is too short for $legs legs"
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
        l $leg nx $legs snake 1 guard 0]
    cellname rename $cell loop_amp_$name
    load loop_amp_$name
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$y1 <= $y0} {
        error "the resistor generator drew nothing for $name"
    }
    save loop_amp_$name

    # find both end contacts in the saved cell, whose units the box scales
    set channel [open loop_amp_$name.mag]
    set text [read $channel]
    close $channel
    set ends {}
    set xs {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $section in {xpolycontact xpolyres}} {
            lappend xs $a $c
            if {$section eq "xpolycontact"} {
                lappend ends [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
            }
        }
    }
    set scale [expr {double($x1 - $x0) / ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs])}]
    set ends [lmap end $ends {lmap value $end {expr {$value * $scale}}}]
    if {[llength $ends] != 2} {
        error "$name: [llength $ends] end contacts, not 2"
    }
    set ends [lsort -real -index 0 $ends]
    lassign $ends end_a end_b
    if {[lindex $end_a 1] != [lindex $end_b 1] || [lindex $end_a 1] > ($y0 + $y1) / 2.0} {
        error "$name: the ends are not both at the bottom"
    }
    return [list loop_amp_$name [draw::um [expr {$x1 - $x0}]] [draw::um [expr {$y1 - $y0}]] \
        [draw::um [expr {[lindex $end_a 0] - $x0}]] [draw::um [expr {[lindex $end_b 0] - $x0}]] \
        [draw::um [expr {[lindex $end_a 1] - $y0}]] [draw::um $x0] [draw::um $y0]]
}

# Place the resistors in a row above their buses and return the top of the
# row and a dict of net to {y x0 x1}
proc draw_resistors {trunk_x} {
    global resistor resistor_order bus_pitch resistor_gap
    set made {}
    foreach name $resistor_order {
        lappend made $name [make_resistor $name]
    }
    draw::new_cell loop_amp

    # leave the trunks clear on the left
    set x [expr {[tcl::mathfunc::max {*}[dict values $trunk_x]] + 1.0}]
    set nets [resistor_nets]
    set bottom [expr {0.16 + ([llength $nets] - 1) * $bus_pitch + 0.6}]
    set spans {}
    set top 0.0
    foreach {name info} $made {
        lassign $info cell width height xa xb yend ox oy
        draw::place $cell r$name [expr {$x - $ox}] [expr {$bottom - $oy}]
        foreach end [list $xa $xb] key {a b} {
            set xe [expr {$x + $end}]
            set net [dict get $resistor($name) $key]
            dict lappend spans $net [list $xe [expr {$bottom + $yend}]]
        }
        set top [expr {max($top, $bottom + $height)}]
        set x [expr {$x + $width + $resistor_gap}]
    }

    # run every end down to the bus of its net
    set buses {}
    set y 0.16
    foreach net $nets {
        set xs [list [dict get $trunk_x $net]]
        foreach end [dict get $spans $net] {
            lassign $end xe ye
            draw::rect li [expr {$xe - 0.1}] [expr {$ye - 0.3}] [expr {$xe + 0.1}] [expr {$ye + 0.3}]
            draw::square mcon $xe $ye 0.085
            draw::rect m1 [expr {$xe - 0.13}] [expr {$y - 0.16}] [expr {$xe + 0.13}] [expr {$ye + 0.2}]
            draw::via1 $xe $y
            lappend xs $xe
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        draw::rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        dict set buses $net [list $y $x0 $x1]
        set y [expr {$y + $bus_pitch}]
    }
    return [list [expr {$top + 1.0}] $buses [expr {$x - $resistor_gap}]]
}

proc main {} {
    global env ports device device_order resistor resistor_order line_gap ring_width

    set here [file dirname [file normalize [info script]]]
    uplevel #0 [list source [file join $here lib.tcl]]
    foreach var {PARAMS OUT} {
        if {![info exists env($var)]} {
            error "set $var in the environment"
        }
    }
    set out [file normalize $env(OUT)]
    file mkdir $out
    set params [file normalize $env(PARAMS)]
    if {![file exists $params]} {
        error "no parameter file $params"
    }
    uplevel #0 [list source $params]
    if {![info exists ports] || ![array exists device] || ![array exists resistor]} {
        error "$params sets no ports, devices or resistors"
    }
    cd $out

    # remove old results first, so a failed run leaves no GDS behind
    file delete loop_amp.gds loop_amp.mag {*}[glob -nocomplain loop_amp_*.mag]
    units internal
    snap internal
    addpath $out

    # keep the netlist order, so neighbours in a chain sit side by side
    if {![info exists device_order] || [llength $device_order] != [array size device]} {
        error "$params lists its devices out of order"
    }
    set parts [device_parts $device_order]

    # draw device cells
    set limit [pick_limit $parts]
    say "drawing [llength $parts] device cells, lines up to [format %.1f $limit] um"
    set lines [concat [build_lines $parts n $limit] [build_lines $parts p $limit]]
    set trunk_x [trunk_places $lines [resistor_nets]]

    # draw the resistors and their buses at the bottom
    say "drawing [llength $resistor_order] resistors"
    lassign [draw_resistors $trunk_x] y resistor_buses resistor_right
    set bus_at {}
    dict for {net bus} $resistor_buses {
        dict lappend bus_at $net $bus
    }
    set width [expr {max($resistor_right, [tcl::mathfunc::max {*}[dict values $trunk_x]] + 0.5)}]
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
    }
    set width [expr {ceil($width * 10) / 10.0}]

    # stack the lines, each on a tap bar of the other type
    say "placing [llength $lines] lines in a column [format %.1f $width] um wide"
    set taps {}
    set previous n
    foreach line $lines {
        lassign $line kind placed
        if {$kind eq "p" && $previous ne "p"} {
            set well_bottom [expr {$y - 0.1}]
            set y [expr {$y + 0.3}]
        }
        set bar_y [expr {$y + 0.2}]
        set type [expr {$kind eq "p" ? "n" : "p"}]
        draw::tap_bar $type -0.5 $bar_y [expr {$width + 0.5}] [expr {$bar_y + $ring_width}]
        dict lappend taps [expr {$kind eq "p" ? "VDD" : "VSS"}] [expr {$bar_y + $ring_width / 2.0}]
        set y [expr {$bar_y + $ring_width + 0.9}]

        set bottom 0.0
        foreach info $placed {
            set bottom [expr {min($bottom, [lindex [dict get $info bbox] 1])}]
        }
        set base [expr {$y - $bottom}]
        lassign [draw_line $placed $base $trunk_x] top buses
        dict for {net bus} $buses {
            dict lappend bus_at $net $bus
        }
        set y [expr {$top + $line_gap}]
        set previous $kind
    }

    # draw one well over every p line and its bar
    set well_top [expr {$y - $line_gap + 0.4}]
    draw::rect nwell -0.9 $well_bottom [expr {$width + 0.9}] $well_top

    # ring everything with a p tap on VSS
    say "drawing the ring"
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set ox0 [expr {[draw::um $bx0] - 1.0 - $ring_width}]
    set ox1 [expr {[draw::um $bx1] + 1.0 + $ring_width}]
    set oy0 [expr {[draw::um $by0] - 1.0 - $ring_width}]
    set oy1 [expr {[draw::um $by1] + 1.0 + $ring_width}]
    draw::tap_ring p $ox0 $oy0 $ox1 $oy1
    dict lappend taps VSS [expr {$oy0 + $ring_width / 2.0}]

    # run the trunks with a via at every bus and tap of their net
    say "drawing [dict size $trunk_x] trunks"
    dict for {net xt} $trunk_x {
        set ys [lmap bus [dict get $bus_at $net] {lindex $bus 0}]
        foreach yb $ys {
            draw::via2 $xt $yb
        }
        if {[dict exists $taps $net]} {
            foreach yt [dict get $taps $net] {
                draw::m1_to_m3 $xt $yt
            }
            lappend ys {*}[dict get $taps $net]
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        draw::rect m3 [expr {$xt - 0.2}] [expr {$y0 - 0.2}] [expr {$xt + 0.2}] [expr {$y1 + 0.2}]
    }

    # label ports in order
    say "labelling"
    set index 1
    foreach net $ports {
        if {![dict exists $bus_at $net]} {
            error "port $net has no bus"
        }
        label_bus $net [lindex [dict get $bus_at $net] 0]
        port make $index
        incr index
    }

    # check DRC and report the size
    say "running DRC"
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors eq ""} {
        set errors 0
    }
    lassign [box values] bx0 by0 bx1 by1
    set dx [draw::um [expr {$bx1 - $bx0}]]
    set dy [draw::um [expr {$by1 - $by0}]]
    say [format "size %.2f x %.2f um, %.0f um2" $dx $dy [expr {$dx * $dy}]]

    # write the GDS only from a clean layout
    save loop_amp
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            say "DRC: $why ([llength $boxes])"
            foreach b [lrange $boxes 0 4] {
                say "    at [lmap v $b {draw::um $v}]"
            }
        }
        error "$errors DRC errors, no GDS written"
    }
    gds write loop_amp
    say "DRC clean, wrote [file join $out loop_amp.mag] and loop_amp.gds"
}

if {[catch main message]} {
    puts stderr "loop_amp: $message"
    exit 1
}
exit 0
