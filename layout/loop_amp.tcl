# Loop amplifier layout

set cell_name loop_amp

proc say {text} {
    puts stdout "loop_amp: $text"
    flush stdout
}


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

# Place the resistors in a row above their buses and return the top of the
# row and a dict of net to {y x0 x1}
proc draw_resistors {trunk_x} {
    global resistor resistor_order resistor_gap
    set made {}
    foreach name $resistor_order {
        lappend made $name [make_resistor $name]
    }
    draw::new_cell loop_amp

    # leave the trunks clear on the left
    set x [expr {[tcl::mathfunc::max {*}[dict values $trunk_x]] + 1.0}]
    set nets [resistor_nets]
    set bottom [expr {0.16 + ([llength $nets] - 1) * $draw::bus_pitch + 0.6}]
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
            resistor_end $xe $ye $y
            lappend xs $xe
        }
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        draw::rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        dict set buses $net [list $y $x0 $x1]
        set y [expr {$y + $draw::bus_pitch}]
    }
    return [list [expr {$top + 1.0}] $buses [expr {$x - $resistor_gap}]]
}

proc main {} {
    global env ports device device_order resistor resistor_order line_gap ring_width

    set here [file dirname [file normalize [info script]]]
    uplevel #0 [list source [file join $here lib.tcl]]
    uplevel #0 [list source [file join $here rows.tcl]]
    set params [open_generator loop_amp]
    set out [pwd]
    if {![info exists ports] || ![array exists device] || ![array exists resistor]} {
        error "$params sets no ports, devices or resistors"
    }

    # keep the netlist order, so neighbours in a chain sit side by side
    if {![info exists device_order] || [llength $device_order] != [array size device]} {
        error "$params lists its devices out of order"
    }
    set parts [device_parts $device_order]

    # draw device cells
    set limit [draw::pick_limit 20.0 [list ::outline $parts [resistor_nets]]]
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

    stack_lines loop_amp $lines $trunk_x $width $y $bus_at $ports $out
}

if {[catch main message]} {
    puts stderr "loop_amp: $message"
    exit 1
}
exit 0
