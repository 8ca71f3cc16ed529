# Shared layout steps of cells drawn from a device list

set part_gap 1.1
set line_gap 0.6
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
        set cell ${::cell_name}_$id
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

# Choose the nets that need met3 trunks, the supplies first
proc trunk_places {lines {extra {}}} {
    global trunk_pitch
    set counts {}
    foreach net $extra {
        dict set counts $net 2
    }
    foreach line $lines {
        foreach net [draw::line_nets [lindex $line 1]] {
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

# Estimate the outline for one line width limit
proc outline {parts extra limit} {
    global line_gap ring_width
    set draw::dry 1
    set lines [concat [build_lines $parts n $limit] [build_lines $parts p $limit]]
    set draw::dry 0
    set places [trunk_places $lines $extra]
    set width [expr {[tcl::mathfunc::max {*}[dict values $places]] + 0.5}]
    set height 0.0
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
        set height [expr {$height + [draw::line_height [lindex $line 1]] + $line_gap + 0.2 + $ring_width + 0.9}]
    }
    return [list [expr {$width + 4.0}] [expr {$height + 5.0}]]
}

# Stack the lines from y up, each on a tap bar of the other type, with one
# well over the p lines, a p ring on VSS around everything, the met3 trunks
# and the port labels, then check and write the cell
proc stack_lines {cell lines trunk_x width y bus_at ports out} {
    global line_gap ring_width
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
        lassign [draw::line $placed $base $trunk_x] top buses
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
        draw::label_bus $net [lindex [dict get $bus_at $net] 0]
        port make $index
        incr index
    }

    draw::finish $cell $out ::say
}
