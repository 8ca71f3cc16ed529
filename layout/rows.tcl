# Shared layout steps of cells drawn from a device list

set part_gap 1.1
set line_gap 0.6
set ring_width 0.29
set leg_max 25.0
set lane_pitch 0.8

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
    set flavour svt
    if {[dict exists $entry flavour]} {
        set flavour [dict get $entry flavour]
    }
    if {$flavour ni {svt lvt}} {
        error "$name has flavour '$flavour', not svt or lvt"
    }
    return [list $type $w $l $m [dict get $entry d] [dict get $entry g] [dict get $entry s] $flavour]
}

# List every device as a part of one strip, in the order of the netlist
proc device_parts {order} {
    set parts {}
    foreach name $order {
        lassign [read_device $name] type w l m d g s flavour
        set columns {}
        for {set i 0} {$i <= $m} {incr i} {
            lappend columns [expr {$i % 2 ? $d : $s}]
        }
        set gates [lrepeat $m $g]
        lappend parts [list $name $type $w $l $columns $gates [dict create $g {top left}] $flavour]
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
        lassign $part id type w l columns gates bars flavour
        if {$type ne $kind} {
            continue
        }
        if {$flavour eq ""} {
            set flavour svt
        }
        set cell ${::cell_name}_$id
        if {!$draw::dry} {
            draw::new_cell $cell
        }
        set info [draw::strip $type $w $l $columns $gates $bars $flavour]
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

# Save a generated resistor cell and find both end contacts in the saved
# file, whose units the cell's box scales.  Returns the ends in internal
# units.
proc resistor_ends {name cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {$y1 <= $y0} {
        error "the resistor generator drew nothing for $name"
    }
    save $cell
    set channel [open $cell.mag]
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
    return $ends
}

# Generate one resistor as a snake with an even leg count, so that both
# ends land at its bottom, or where it is too short for two legs as one
# leg turned on its side, so that both ends lie at mid height.  Returns the
# cell, its width and height, the x of both ends and their y from its lower
# left corner, that corner in the cell's own coordinates, and whether the
# ends already carry met1.
proc make_resistor {name} {
    global resistor leg_max
    set entry $resistor($name)
    set length [dict get $entry l]
    set legs [expr {2 * int(ceil($length / (2.0 * $leg_max)))}]

    # take the bends and ends off the legs, because the kit's LVS counts
    # 0.13 um a leg and 1.07 um for the ends on top of the drawn legs
    set leg [expr {round((double($length) - 1.07 - 0.13 * $legs) / $legs * 100) / 100.0}]
    set own ${::cell_name}_$name
    if {$leg >= 0.5} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
            l $leg nx $legs snake 1 guard 0]
        cellname rename $cell $own
        set ends [resistor_ends $name $own]
        set covered 0
    } else {

        # draw one leg, turned so (x, y) becomes (y, -x).  The generator's
        # body is 0.16 um shorter than l and fails poly.1a under 0.35 um, so
        # l is at least 0.51 um; the kit's LVS does not compare bodies.
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
            l [expr {max($length, 0.51)}] nx 1 snake 0 guard 0]
        cellname rename $cell ${own}_leg
        set ends [resistor_ends $name ${own}_leg]
        draw::new_cell $own
        getcell ${own}_leg 90 child 0 0 parent 0 0
        save $own
        set ends [lmap end $ends {list [lindex $end 1] [expr {-[lindex $end 0]}]}]
        set covered 1
    }
    load $own
    select top cell
    lassign [box values] x0 y0 x1 y1
    set ends [lsort -real -index 0 $ends]
    lassign $ends end_a end_b
    if {[lindex $end_a 1] != [lindex $end_b 1] || ($leg >= 0.5 && [lindex $end_a 1] > ($y0 + $y1) / 2.0)} {
        error "$name: the ends are not both at the bottom"
    }
    return [list $own [draw::um [expr {$x1 - $x0}]] [draw::um [expr {$y1 - $y0}]] \
        [draw::um [expr {[lindex $end_a 0] - $x0}]] [draw::um [expr {[lindex $end_b 0] - $x0}]] \
        [draw::um [expr {[lindex $end_a 1] - $y0}]] [draw::um $x0] [draw::um $y0] $covered]
}

# Take a resistor end at x, ye down to the met2 bus at y, contacting it
# first unless its cell already carries met1 there
proc resistor_end {x ye y {covered 0}} {
    if {!$covered} {
        draw::rect li [expr {$x - 0.1}] [expr {$ye - 0.3}] [expr {$x + 0.1}] [expr {$ye + 0.3}]
        draw::square mcon $x $ye 0.085
    }
    draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$ye + 0.2}]
    draw::via1 $x $y
}

# Give the width of a met3 trunk, as wide as the net's bus where that is wide
proc trunk_width {net} {
    return [expr {max(0.4, [draw::bus_width $net])}]
}

# Choose the nets that need met3 trunks, the supplies first, and place them
# 0.4 um apart from x = 0.3
proc trunk_places {lines {extra {}}} {
    set counts {}
    foreach net $extra {
        dict set counts $net 2
    }
    foreach line $lines {
        foreach net [draw::line_nets [lindex $line 1]] {
            dict incr counts $net
        }
    }
    set places {}
    set edge 0.3
    foreach net [concat {VSS VDD} [dict keys $counts]] {
        if {[dict exists $places $net]} {
            continue
        }
        if {$net ni {VSS VDD} && [dict get $counts $net] < 2} {
            continue
        }
        set half [expr {[trunk_width $net] / 2.0}]
        if {[dict size $places]} {
            set edge [expr {$edge + 0.4}]
        }
        dict set places $net [expr {$edge + $half}]
        set edge [expr {$edge + 2 * $half}]
    }
    return $places
}

# Find the right edge of the trunks
proc trunk_right {places} {
    set right 0.0
    dict for {net x} $places {
        set right [expr {max($right, $x + [trunk_width $net] / 2.0)}]
    }
    return $right
}

# Estimate the outline for one line width limit
proc outline {parts extra limit} {
    global line_gap ring_width
    set draw::dry 1
    set lines [concat [build_lines $parts n $limit] [build_lines $parts p $limit]]
    set draw::dry 0
    set places [trunk_places $lines $extra]
    set width [expr {[trunk_right $places] + 0.3}]
    set height 0.0
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
        set height [expr {$height + [draw::line_height [lindex $line 1]] + $line_gap + 0.2 + $ring_width + 0.9}]
    }
    return [list [expr {$width + 4.0}] [expr {$height + 5.0}]]
}

# Pick the first of the widest buses {y x0 x1 ?width?} of a net
proc widest_bus {buses} {
    set best {}
    set most 0.0
    foreach bus $buses {
        set width [lindex $bus 3]
        if {$width eq ""} {
            set width 0.32
        }
        if {$width > $most} {
            set best $bus
            set most $width
        }
    }
    return $best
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
        set half [expr {[trunk_width $net] / 2.0}]
        set ys {}
        set reach 0.2
        foreach bus [dict get $bus_at $net] {
            lassign $bus yb bx0 bx1 bus_width
            if {$bus_width eq ""} {
                set bus_width 0.32
            }
            draw::bus_via2 $xt [expr {2 * $half}] $yb $bus_width
            lappend ys $yb
            set reach [expr {max($reach, $bus_width / 2.0)}]
        }
        if {[dict exists $taps $net]} {
            foreach yt [dict get $taps $net] {
                draw::m1_to_m3 $xt $yt
            }
            lappend ys {*}[dict get $taps $net]
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        draw::rect m3 [expr {$xt - $half}] [expr {$y0 - $reach}] [expr {$xt + $half}] [expr {$y1 + $reach}]
    }

    # label ports in order
    say "labelling"
    set index 1
    foreach net $ports {
        if {![dict exists $bus_at $net]} {
            error "port $net has no bus"
        }
        draw::label_bus $net [widest_bus [dict get $bus_at $net]]
        port make $index
        incr index
    }

    draw::finish $cell $out ::say
}

# Make a part of count fingers of one device, under its own id
proc device_part {name id count} {
    lassign [read_device $name] type w l m d g s flavour
    set columns {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend columns [expr {$i % 2 ? $d : $s}]
    }
    return [list $id $type $w $l $columns [lrepeat $count $g] [dict create $g {top left}] $flavour]
}

# Read the port labels of a saved cell, as name to {layer x0 y0 x1 y1} in um
proc cell_ports {cell} {
    set channel [open $cell.mag]
    set lines [split [read $channel] \n]
    close $channel
    if {"magscale 1 2" ni $lines} {
        error "$cell.mag is not saved at magscale 1 2"
    }
    set ports {}
    set label {}
    foreach line $lines {
        if {[regexp {^port \d+} $line] && $label ne ""} {
            lassign $label layer x0 y0 x1 y1 name
            dict set ports $name [list $layer [draw::um $x0] [draw::um $y0] [draw::um $x1] [draw::um $y1]]
        }
        set label {}
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            set label [list $layer $x0 $y0 $x1 $y1 $name]
        }
    }
    return $ports
}

# Read the port order of a cell from its schematic
proc subckt_ports {cell} {
    set path $cell.spice
    if {![file exists $path]} {
        error "no schematic $path for the ports of $cell"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> names]} {
        error "$path holds no subcircuit $cell"
    }
    return [string trim $names]
}

# List the port labels of an instance as {net x0 y0 x1 y1} from its
# origin, in the order of its schematic
proc instance_labels {id} {
    global instance
    set cell [dict get $instance($id) cell]
    set nets [dict get $instance($id) nets]
    set names [subckt_ports $cell]
    if {[llength $names] != [llength $nets]} {
        error "$id joins [llength $nets] nets to the [llength $names] ports of $cell"
    }
    set labels [cell_ports $cell]
    set pins {}
    foreach name $names net $nets {
        if {![dict exists $labels $name]} {
            error "$cell has no port label $name"
        }
        lassign [dict get $labels $name] layer x0 y0 x1 y1
        if {$layer ne "metal2"} {
            error "port $name of $cell is on $layer, not metal2"
        }
        lappend pins [list $net $x0 $y0 $x1 $y1]
    }
    return $pins
}

# List the pins of an instance as {net x_end y} from its origin, where
# x_end is the right end of the port label on the left end of its bus
proc instance_pins {id} {
    lmap label [instance_labels $id] {
        lassign $label net x0 y0 x1 y1
        list $net $x1 [expr {($y0 + $y1) / 2.0}]
    }
}

# Measure every instance and list its pins with a procedure such as
# instance_labels or instance_pins; return the boxes, the pins and the
# channel nets of the instances, VSS and VDD first
proc instance_boxes {pins_of} {
    global instance instance_order
    set boxes {}
    set pins {}
    set nets {VSS VDD}
    foreach id $instance_order {
        dict set boxes $id [cell_box [dict get $instance($id) cell]]
        dict set pins $id [$pins_of $id]
        foreach pin [dict get $pins $id] {
            lappend nets [lindex $pin 0]
        }
    }
    return [list $boxes $pins $nets]
}

# Give the bounding box of a saved cell in um
proc cell_box {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    return [lmap value [list $x0 $y0 $x1 $y1] {draw::um $value}]
}

# List the channel nets of a lane, VSS and VDD first
proc lane_nets {pins} {
    set nets {}
    foreach net [concat VSS VDD [lmap pin $pins {lindex $pin 0}]] {
        if {$net ni $nets && $net in [lmap pin $pins {lindex $pin 0}]} {
            lappend nets $net
        }
    }
    return $nets
}

# Place the drops of a lane from x, one met3 column for each net
proc lane_drops {x nets} {
    global lane_pitch
    set drops {}
    foreach net $nets {
        dict set drops $net [expr {$x + 0.4}]
        set x [expr {$x + $lane_pitch}]
    }
    return [list $drops [expr {$x - $lane_pitch + 0.6}]]
}

# Draw a lane: met2 stubs from the pins {net x_end y ?layer?}, met4 stubs
# where the layer is m4, and met1 taps {net y} to the drops, and each drop
# down to its channel bus where the channel has one
proc draw_lane {drops pins taps channel} {
    set reach {}
    foreach pin $pins {
        lassign $pin net x_end y layer
        set x [dict get $drops $net]
        if {$layer eq "m4"} {
            draw::rect m4 [expr {min($x - 0.2, $x_end)}] [expr {$y - 0.2}] [expr {max($x + 0.2, $x_end)}] [expr {$y + 0.2}]
            draw::via3 $x $y
        } else {
            draw::rect m2 [expr {min($x - 0.2, $x_end)}] [expr {$y - 0.16}] [expr {max($x + 0.2, $x_end)}] [expr {$y + 0.16}]
            draw::via2 $x $y
        }
        dict lappend reach $net $y
    }
    foreach tap $taps {
        lassign $tap net y
        draw::m1_to_m3 [dict get $drops $net] $y
        dict lappend reach $net $y
    }
    dict for {net x} $drops {
        set ys [dict get $reach $net]
        if {[dict exists $channel $net]} {
            set yc [dict get $channel $net]
            draw::via2 $x $yc
            lappend ys $yc
        }
        draw::rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# Stack switch lines from y, an n line on a VSS tap and a p line on a VDD
# tap in its own well, with their buses reaching the drops and plate pads
# in trunk_x.  Returns the pins {net y}, the taps and the top.
proc draw_switches {lines x_left x_right x y trunk_x} {
    global line_gap ring_width
    set pins {}
    set taps {}
    foreach line $lines {
        lassign $line kind placed
        if {$kind eq "p"} {
            set well_bottom [expr {$y - 0.1}]
            set y [expr {$y + 0.3}]
        }
        set bar_y [expr {$y + 0.2}]
        draw::tap_bar [expr {$kind eq "p" ? "n" : "p"}] $x_left $bar_y $x_right [expr {$bar_y + $ring_width}]
        lappend taps [list [expr {$kind eq "p" ? "VDD" : "VSS"}] [expr {$bar_y + $ring_width / 2.0}]]
        set y [expr {$bar_y + $ring_width + 0.9}]
        set bottom 0.0
        set shifted {}
        foreach info $placed {
            set bottom [expr {min($bottom, [lindex [dict get $info bbox] 1])}]
            dict set info x [expr {[dict get $info x] + $x}]
            lappend shifted $info
        }
        lassign [draw::line $shifted [expr {$y - $bottom}] $trunk_x] top buses
        dict for {net bus} $buses {
            lappend pins [list $net [lindex $bus 0]]
        }
        set y [expr {$top + $line_gap}]
        if {$kind eq "p"} {
            draw::rect nwell [expr {$x_left - 0.4}] $well_bottom [expr {$x_right + 0.4}] [expr {$top + 0.4}]
        }
    }
    return [list $pins $taps [expr {$y - $line_gap + 0.4}]]
}

# Set out a channel of met2 buses from y = 0.16 up, one for each net.
# Returns the bus heights and the top of the channel.
proc channel_heights {nets} {
    set channel {}
    set y 0.16
    foreach net $nets {
        dict set channel $net $y
        set y [expr {$y + $draw::bus_pitch}]
    }
    return [list $channel [expr {$y - $draw::bus_pitch + 0.16}]]
}

# Draw the channel buses over the x spans of their nets.  Returns net to a
# list of buses {y x0 x1 width}.
proc draw_channel {nets channel spans} {
    set bus_at {}
    foreach net $nets {
        set y [dict get $channel $net]
        set xs [dict get $spans $net]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        draw::rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
        dict lappend bus_at $net [list $y $x0 $x1 0.32]
    }
    return $bus_at
}

# Place an instance right of a lane of drops from x, its bottom at y, and
# wire its pins {net x_end y} to the drops.  Returns the drops, the right
# edge and the top of the instance.
proc place_with_lane {id pins box x y channel} {
    global instance block_gap
    set cell [dict get $instance($id) cell]
    lassign [lane_drops $x [lane_nets $pins]] drops lane_right
    lassign $box bx0 by0 bx1 by1
    set ox [expr {$lane_right + $block_gap - $bx0}]
    set oy [expr {$y - $by0}]
    draw::place $cell $id $ox $oy
    set placed [lmap pin $pins {
        lassign $pin net x_end y_pin
        list $net [expr {$ox + $x_end}] [expr {$oy + $y_pin}]
    }]
    draw_lane $drops $placed {} $channel
    return [list $drops [expr {$ox + $bx1}] [expr {$oy + $by1}]]
}

# Place the resistors made by make_resistor from x with their bottom at y,
# each end straight above its channel bus.  Returns the ends {net x}, the
# right edge and the top.
proc place_resistors {made x y channel} {
    global resistor block_gap
    set ends {}
    set top $y
    foreach {name info} $made {
        lassign $info cell width height xa xb yend rx ry covered
        draw::place $cell r$name [expr {$x - $rx}] [expr {$y - $ry}]
        foreach end [list $xa $xb] key {a b} {
            set net [dict get $resistor($name) $key]
            set xe [expr {$x + $end}]
            resistor_end $xe [expr {$y + $yend}] [dict get $channel $net] $covered
            lappend ends [list $net $xe]
        }
        set top [expr {max($top, $y + $height)}]
        set x [expr {$x + $width + $block_gap}]
    }
    return [list $ends [expr {$x - $block_gap}] $top]
}

# Read the parameter file named by PARAMS, check that it sets the named
# variables (and lists its devices in order, when device_order is named),
# and enter the folder named by OUT. Old results of the cell are removed
# first, so a failed run leaves no GDS behind. Returns the parameter file.
proc open_generator {cell {names {}}} {
    global env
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
    foreach name $names {
        if {![info exists ::$name]} {
            error "$params sets no $name"
        }
    }
    if {"device_order" in $names && [llength $::device_order] != [array size ::device]} {
        error "$params lists its devices out of order"
    }
    cd $out
    file delete $cell.gds $cell.mag {*}[glob -nocomplain ${cell}_*.mag]
    units internal
    snap internal
    addpath $out
    return $params
}
