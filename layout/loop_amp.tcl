# Loop amplifier layout

set cell_name loop_amp

proc say {text} {
    puts stdout "loop_amp: $text"
    flush stdout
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
        set y [expr {$y + $draw::bus_pitch}]
    }
    return [list [expr {$top + 1.0}] $buses [expr {$x - $resistor_gap}]]
}

proc main {} {
    global env ports device device_order resistor resistor_order line_gap ring_width

    set here [file dirname [file normalize [info script]]]
    uplevel #0 [list source [file join $here lib.tcl]]
    uplevel #0 [list source [file join $here rows.tcl]]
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
