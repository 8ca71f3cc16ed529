# Switched-capacitor low-pass layout

set cell_name sc_lowpass

proc say {text} {
    puts stdout "sc_lowpass: $text"
    flush stdout
}

set block_gap 2.0
set capm_clear 1.8
set contact_side 0.32

# The gap leaves room for a via2 on a plate tab 1.34 um from the next
# capm (capm.11), which every exit of bottom plates needs.
set unit_gap 1.8

# places in a gap, from its lower or left capm edge
set rail_span {0.35 0.75}
set line_span {0.95 1.25}
set riser_span {0.5 0.9}

# the exits end here, left of the ring
set edge_x -0.6

# Write each capacitor's unit count and the offset of the centroid of its
# drawn places from the array centre.  Returns name to {units dx dy}.
proc write_centroids {pattern pitch path} {
    set groups {}
    dict for {key name} [dict get $pattern places] {
        dict lappend groups $name [split $key ,]
    }
    set result {}
    set channel [open $path w]
    puts $channel "# sc_lowpass MiM centroids, written by layout/sc_lowpass.tcl from the places it drew"
    puts $channel "# capacitor units dx_um dy_um, from the array centre"
    foreach name {CH CC CS CF CD} {
        set places [dict get $groups $name]
        lassign [draw::centroid_offsets $places $pitch [dict get $pattern centre]] dx dy
        puts $channel [format "%s %d %.4f %.4f" $name [llength $places] $dx $dy]
        dict set result $name [list [llength $places] $dx $dy]
    }
    close $channel
    return $result
}

# Give the top net, the bottom net and the dummy flag of a place
proc place_nets {pattern i j} {
    global capacitor
    set name [dict get $pattern places $i,$j]
    return [list [dict get $capacitor($name) top] [dict get $capacitor($name) bottom] [expr {$name eq "CD"}]]
}

# Tell whether a rail segment reaches gap column k, counting only the
# extensions taken when committed is set
proc covers {segment k committed} {
    dict with segment {
        if {$k >= $i0 && $k < $i1} {
            return 1
        }
        if {$k == $i0 - 1 && ($left ne "" || (!$committed && $can_left))} {
            return 1
        }
        if {$k == $i1 && ($right ne "" || (!$committed && $can_right))} {
            return 1
        }
    }
    return 0
}

# Find the root of a union-find entry
proc root {parents key} {
    while {[dict get $parents $key] ne $key} {
        set key [dict get $parents $key]
    }
    return $key
}

# Plan the wiring of the array.  Top plates: one arm from every unit into
# the gap on the side of its row away from the centre row, met4 rails along
# runs of one net, met4 risers in the column gaps between rails, and one
# rail of each net run out to the left.  Bottom plates: met3 bridges
# between neighbours of one net, and from every group of bottom plates a
# met2 exit to the left from a tab of one unit.  Dummies tie their plates
# together.
proc mim_plan {pattern} {
    set cols [dict get $pattern cols]
    set rows [dict get $pattern rows]
    lassign [dict get $pattern centre] c0 r0

    # cut every inner row into runs of one top net
    set segments {}
    for {set j 1} {$j <= $rows} {incr j} {
        set i 1
        while {$i <= $cols} {
            lassign [place_nets $pattern $i $j] net bottom dummy
            if {$dummy} {
                incr i
                continue
            }
            set i1 $i
            while {$i1 < $cols} {
                lassign [place_nets $pattern [expr {$i1 + 1}] $j] next - next_dummy
                if {$next_dummy || $next ne $net} {
                    break
                }
                incr i1
            }
            set can_left [lindex [place_nets $pattern [expr {$i - 1}] $j] 2]
            set can_right [lindex [place_nets $pattern [expr {$i1 + 1}] $j] 2]
            lappend segments [dict create net $net row $j i0 $i i1 $i1 \
                can_left $can_left can_right $can_right left "" right ""]
            set i [expr {$i1 + 1}]
        }
    }
    set count [llength $segments]

    # run every top net out to the left from a run at the left edge, the
    # one nearest the centre row and outside the rows beside it where the
    # net has one there
    set top_nets {}
    foreach segment $segments {
        if {[dict get $segment net] ni $top_nets} {
            lappend top_nets [dict get $segment net]
        }
    }
    foreach net $top_nets {
        set best ""
        set best_distance ""
        for {set s 0} {$s < $count} {incr s} {
            set segment [lindex $segments $s]
            if {[dict get $segment net] ne $net || [dict get $segment i0] != 1 || ![dict get $segment can_left]} {
                continue
            }
            set distance [expr {abs([dict get $segment row] - $r0)}]
            if {$distance <= 1} {
                incr distance 100
            }
            if {$best eq "" || $distance < $best_distance} {
                set best $s
                set best_distance $distance
            }
        }
        if {$best eq ""} {
            error "no run of $net reaches the left edge of the array"
        }
        lset segments $best [dict replace [lindex $segments $best] left out]
    }

    # join the rails of one net with risers, nearest rows first and the
    # right end first, keeping clear of rails and risers of other nets
    set parents {}
    for {set s 0} {$s < $count} {incr s} {
        dict set parents $s $s
    }
    set risers {}
    for {set distance 1} {$distance < $rows} {incr distance} {
        for {set a 0} {$a < $count} {incr a} {
            for {set b 0} {$b < $count} {incr b} {
                set lower [lindex $segments $a]
                set upper [lindex $segments $b]
                if {[dict get $upper row] - [dict get $lower row] != $distance \
                    || [dict get $upper net] ne [dict get $lower net]} {
                    continue
                }
                if {[root $parents $a] eq [root $parents $b]} {
                    continue
                }
                set net [dict get $lower net]
                set row_a [dict get $lower row]
                set row_b [dict get $upper row]
                set choice ""
                for {set pass 0} {$pass < 2 && $choice eq ""} {incr pass} {
                    for {set k $cols} {$k >= 0} {incr k -1} {
                        set committed [expr {$pass == 0}]
                        if {![covers $lower $k $committed] || ![covers $upper $k $committed]} {
                            continue
                        }
                        set free 1
                        foreach other $segments {
                            set row [dict get $other row]
                            if {$row > $row_a && $row < $row_b && [covers $other $k 1]} {
                                set free 0
                            }
                        }
                        foreach riser $risers {
                            lassign $riser other_net column other_a other_b
                            if {$column == $k && $other_net ne $net && $other_a <= $row_b && $other_b >= $row_a} {
                                set free 0
                            }
                        }
                        if {$free} {
                            set choice $k
                            break
                        }
                    }
                }
                if {$choice eq ""} {
                    continue
                }
                foreach index [list $a $b] {
                    set segment [lindex $segments $index]
                    if {$choice == [dict get $segment i0] - 1 && [dict get $segment left] eq ""} {
                        dict set segment left ext
                    }
                    if {$choice == [dict get $segment i1]} {
                        dict set segment right ext
                    }
                    lset segments $index $segment
                }
                lappend risers [list $net $choice $row_a $row_b]
                dict set parents [root $parents $a] [root $parents $b]
            }
        }
    }

    # every net's rails must now hang together
    foreach net $top_nets {
        set roots {}
        for {set s 0} {$s < $count} {incr s} {
            if {[dict get [lindex $segments $s] net] eq $net} {
                dict set roots [root $parents $s] 1
            }
        }
        if {[dict size $roots] > 1} {
            error "the top plates of $net fall into [dict size $roots] groups that no riser joins"
        }
    }

    # bridge bottom plates: neighbours in a row, dummies both ways, and
    # one bridge between rows wherever two groups of one net meet
    set bottom_parents {}
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $cols + 1} {incr i} {
            dict set bottom_parents $i,$j $i,$j
        }
    }
    set across {}
    set up {}
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $cols} {incr i} {
            lassign [place_nets $pattern $i $j] - bottom dummy
            lassign [place_nets $pattern [expr {$i + 1}] $j] - next next_dummy
            if {$bottom eq $next && $dummy == $next_dummy} {
                lappend across [list $i $j]
                dict set bottom_parents [root $bottom_parents $i,$j] [root $bottom_parents [expr {$i + 1}],$j]
            }
        }
    }
    for {set j 0} {$j <= $rows} {incr j} {
        for {set i 0} {$i <= $cols + 1} {incr i} {
            lassign [place_nets $pattern $i $j] - bottom dummy
            lassign [place_nets $pattern $i [expr {$j + 1}]] - next next_dummy
            if {$bottom ne $next || $dummy != $next_dummy} {
                continue
            }
            if {$dummy || [root $bottom_parents $i,$j] ne [root $bottom_parents $i,[expr {$j + 1}]]} {
                lappend up [list $i $j]
                dict set bottom_parents [root $bottom_parents $i,$j] [root $bottom_parents $i,[expr {$j + 1}]]
            }
        }
    }

    # collect the groups of bottom plates, the smallest first and the
    # dummies last and low
    set groups {}
    dict for {key -} $bottom_parents {
        dict lappend groups [root $bottom_parents $key] $key
    }
    set ordered {}
    foreach {key members} $groups {
        lassign [split $key ,] i j
        set dummy [lindex [place_nets $pattern $i $j] 2]
        lappend ordered [list $key [expr {$dummy * 100000 + [llength $members]}]]
    }
    set ordered [lsort -integer -index 1 $ordered]

    # take each group out to the left on met2 from a tab in a free gap row,
    # where a line of another net does not run yet
    set lines {}
    set exits {}
    foreach entry $ordered {
        set members [dict get $groups [lindex $entry 0]]
        lassign [split [lindex $members 0] ,] i j
        lassign [place_nets $pattern $i $j] - net dummy
        set candidates {}
        foreach key $members {
            lassign [split $key ,] i j
            foreach {gap tab} [list [expr {$j - 1}] bottom $j top] {
                if {$gap < 0 || $gap > $rows} {
                    continue
                }
                set away [expr {$dummy ? $gap : abs(2 * $gap - 2 * $r0 + 1)}]
                lappend candidates [list $i $j $gap $tab [expr {$i * 1000 + $away}]]
            }
        }
        set found ""
        foreach candidate [lsort -integer -index 4 $candidates] {
            lassign $candidate i j gap tab
            set clear 1
            foreach line $lines {
                lassign $line other_net other_gap other_i
                if {$other_gap == $gap && $other_net ne $net} {
                    set clear 0
                }
            }
            if {$clear} {
                set found $candidate
                break
            }
        }
        if {$found eq ""} {
            error "no free gap row takes the bottom plates of $net at [lindex $members 0] out of the array"
        }
        lassign $found i j gap tab
        lappend lines [list $net $gap $i]
        lappend exits [list $net $i $j $gap $tab]
    }
    return [dict create segments $segments risers $risers across $across up $up exits $exits]
}

# Give the span {y0 y1} of the rail of a row, which lies in the gap above
# the row from the centre row up and in the gap below it further down, so
# no rail of VG runs along a plate of CH, CC or CS
proc rail_at {row centre pitch side} {
    global unit_gap rail_span
    lassign $rail_span low high
    if {$row >= $centre} {
        set base [expr {$row * $pitch + $side}]
        return [list [expr {$base + $low}] [expr {$base + $high}]]
    }
    set base [expr {$row * $pitch}]
    return [list [expr {$base - $high}] [expr {$base - $low}]]
}

# Give the span {y0 y1} of a met2 line in a gap row, on the side of the gap
# away from its rail
proc line_at {gap centre pitch side} {
    global unit_gap line_span
    lassign $line_span low high
    set base [expr {$gap * $pitch + $side}]
    if {$gap <= $centre - 2} {
        return [list [expr {$base + $unit_gap - $high}] [expr {$base + $unit_gap - $low}]]
    }
    return [list [expr {$base + $low}] [expr {$base + $high}]]
}

# Draw the MiM array in its own cell from the plan.  Returns the cell
# bounding box and the exits {net layer y} at the left edge.
proc draw_mim_array {pattern plan} {
    global unit_gap contact_side riser_span edge_x
    set cols [dict get $pattern cols]
    set rows [dict get $pattern rows]
    set side [dict get $pattern side]
    set pitch [expr {$side + $unit_gap}]
    set middle [expr {$side / 2.0}]
    set tab [expr {0.8 * $side}]
    set centre [lindex [dict get $pattern centre] 1]
    lassign $riser_span riser_low riser_high
    draw::new_cell sc_lowpass_mim

    # draw every unit: the plate with a tab at both edges, the capm, a
    # small contact, and an arm to its rail, or for a dummy a tie to its
    # plate on the other side
    set half [expr {$contact_side / 2.0}]
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $cols + 1} {incr i} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            set xm [expr {$x + $middle}]
            set ym [expr {$y + $middle}]
            draw::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $side + 0.2}] [expr {$y + $side + 0.2}]
            draw::rect m3 [expr {$x + $tab - 0.165}] [expr {$y - 0.42}] [expr {$x + $tab + 0.165}] [expr {$y + $side + 0.42}]
            draw::rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
            draw::rect m4 [expr {$xm - $half - 0.005}] [expr {$ym - $half - 0.005}] \
                [expr {$xm + $half + 0.005}] [expr {$ym + $half + 0.005}]
            draw::rect mimcc [expr {$xm - $half}] [expr {$ym - $half}] [expr {$xm + $half}] [expr {$ym + $half}]
            set up [expr {$j >= $centre}]
            if {[lindex [place_nets $pattern $i $j] 2]} {
                if {$up} {
                    draw::rect m3 [expr {$xm - 0.25}] [expr {$y - 0.43}] [expr {$xm + 0.25}] $y
                    draw::rect m4 [expr {$xm - 0.2}] [expr {$y - 0.42}] [expr {$xm + 0.2}] $ym
                    draw::via3 $xm [expr {$y - 0.25}]
                } else {
                    draw::rect m3 [expr {$xm - 0.25}] [expr {$y + $side}] [expr {$xm + 0.25}] [expr {$y + $side + 0.43}]
                    draw::rect m4 [expr {$xm - 0.2}] $ym [expr {$xm + 0.2}] [expr {$y + $side + 0.42}]
                    draw::via3 $xm [expr {$y + $side + 0.25}]
                }
            } else {
                lassign [rail_at $j $centre $pitch $side] rail_y0 rail_y1
                draw::rect m4 [expr {$xm - 0.15}] [expr {min($ym, $rail_y0)}] [expr {$xm + 0.15}] [expr {max($ym, $rail_y1)}]
            }
        }
    }

    # draw the rails, the exits of top plates running to the left edge
    set exits {}
    foreach segment [dict get $plan segments] {
        dict with segment {
            lassign [rail_at $row $centre $pitch $side] y0 y1
            set x0 [expr {$i0 * $pitch + $middle - 0.2}]
            set x1 [expr {$i1 * $pitch + $middle + 0.2}]
            if {$left eq "out"} {
                set x0 $edge_x
                lappend exits [list $net m4 [expr {($y0 + $y1) / 2.0}]]
            } elseif {$left eq "ext"} {
                set x0 [expr {($i0 - 1) * $pitch + $side + $riser_low}]
            }
            if {$right eq "ext"} {
                set x1 [expr {$i1 * $pitch + $side + $riser_high}]
            }
            draw::rect m4 $x0 $y0 $x1 $y1
        }
    }
    foreach riser [dict get $plan risers] {
        lassign $riser net k row_a row_b
        set x [expr {$k * $pitch + $side}]
        draw::rect m4 [expr {$x + $riser_low}] [lindex [rail_at $row_a $centre $pitch $side] 0] \
            [expr {$x + $riser_high}] [lindex [rail_at $row_b $centre $pitch $side] 1]
    }

    # bridge the bottom plates
    foreach place [dict get $plan across] {
        lassign $place i j
        set x [expr {$i * $pitch + $side}]
        set y [expr {$j * $pitch}]
        draw::rect m3 $x [expr {$y + 0.3}] [expr {$x + $unit_gap}] [expr {$y + 1.2}]
    }
    foreach place [dict get $plan up] {
        lassign $place i j
        set x [expr {$i * $pitch}]
        set y [expr {$j * $pitch + $side}]
        draw::rect m3 [expr {$x + 0.3}] $y [expr {$x + 1.2}] [expr {$y + $unit_gap}]
    }

    # take the bottom plates out from their tabs on met2
    foreach exit [dict get $plan exits] {
        lassign $exit net i j gap which
        set x [expr {$i * $pitch + $tab}]
        set base [expr {$gap * $pitch + $side}]
        if {$which eq "top"} {
            set via_y [expr {$base + 0.25}]
        } else {
            set via_y [expr {$base + $unit_gap - 0.25}]
        }
        draw::via2 $x $via_y
        lassign [line_at $gap $centre $pitch $side] line_y0 line_y1
        draw::rect m2 [expr {$x - 0.15}] [expr {min($via_y - 0.185, $line_y0)}] \
            [expr {$x + 0.15}] [expr {max($via_y + 0.185, $line_y1)}]
        draw::rect m2 $edge_x $line_y0 [expr {$x + 0.15}] $line_y1
        lappend exits [list $net m2 [expr {($line_y0 + $line_y1) / 2.0}]]
    }
    save sc_lowpass_mim
    select top cell
    set box [lmap value [box values] {draw::um $value}]
    select clear
    return [dict create box $box exits $exits]
}

proc main {} {
    global env ports device device_order resistor resistor_order instance instance_order
    global capacitor capacitor_order array block_gap capm_clear unit_gap

    set here [file dirname [file normalize [info script]]]
    uplevel #0 [list source [file join $here lib.tcl]]
    uplevel #0 [list source [file join $here rows.tcl]]
    uplevel #0 [list source [file join $here mim_pattern.tcl]]
    set params [open_generator sc_lowpass {ports array device_order resistor_order capacitor_order instance_order}]
    set out [pwd]

    # plan the array and report its centroids
    say "planning the MiM array"
    set pattern [mim_pattern]
    set pitch [expr {[dict get $pattern side] + $unit_gap}]
    set centroids [write_centroids $pattern $pitch [file join $out sc_lowpass.centroid]]
    dict for {name entry} $centroids {
        lassign $entry units dx dy
        say [format "%s: %d units, centroid %+.4f %+.4f um" $name $units $dx $dy]
    }
    set plan [mim_plan $pattern]
    say "drawing the MiM array"
    set mim [draw_mim_array $pattern $plan]

    # sort the nets: plate nets stay by the array, the rest use the channel
    set local {}
    foreach name $capacitor_order {
        if {$name eq "CD"} {
            continue
        }
        foreach key {top bottom} {
            set net [dict get $capacitor($name) $key]
            if {$net ni $local} {
                lappend local $net
            }
        }
    }
    set parts {}
    foreach name $device_order {
        lappend parts [device_part $name $name [lindex [read_device $name] 3]]
    }
    set switch_lines [concat [build_lines $parts n 1e9] [build_lines $parts p 1e9]]
    set switch_nets {}
    foreach line $switch_lines {
        foreach net [draw::line_nets [lindex $line 1]] {
            if {$net ni $switch_nets} {
                lappend switch_nets $net
            }
        }
    }

    # generate the resistors and measure the instances
    say "drawing [llength $resistor_order] resistors"
    set made {}
    foreach name $resistor_order {
        lappend made $name [make_resistor $name]
    }
    lassign [instance_boxes instance_labels] boxes labels channel_nets

    # list the channel nets
    lappend channel_nets {*}$switch_nets
    foreach name $resistor_order {
        lappend channel_nets [dict get $resistor($name) a] [dict get $resistor($name) b]
    }
    set ordered {}
    foreach net $channel_nets {
        if {$net ni $ordered && $net ni $local} {
            lappend ordered $net
        }
    }
    set channel_nets $ordered

    draw::new_cell sc_lowpass

    # set out the channel
    lassign [channel_heights $channel_nets] channel channel_top
    set block_y [expr {$channel_top + $block_gap}]
    set spans {}

    # place the resistors, their ends straight above their channel buses
    lassign [place_resistors $made 0.3 $block_y $channel] ends right
    foreach end $ends {
        dict lappend spans {*}$end
    }
    set x [expr {$right + $block_gap}]

    # place the instances that use no plate net right of their lanes, and
    # keep the one that does for beside the array
    set amplifier ""
    foreach id $instance_order {
        set uses_plates 0
        foreach net [dict get $instance($id) nets] {
            if {$net in $local} {
                set uses_plates 1
            }
        }
        if {$uses_plates} {
            if {$amplifier ne ""} {
                error "both $amplifier and $id use plate nets, and one fits beside the array"
            }
            set amplifier $id
            continue
        }
        say "placing $id ([dict get $instance($id) cell])"
        set pins [lmap label [dict get $labels $id] {
            lassign $label net x0 y0 x1 y1
            list $net $x1 [expr {($y0 + $y1) / 2.0}]
        }]
        lassign [place_with_lane $id $pins [dict get $boxes $id] $x $block_y $channel] drops right
        dict for {net xd} $drops {
            dict lappend spans $net $xd
        }
        set x [expr {$right + $block_gap}]
    }
    if {$amplifier eq ""} {
        error "no instance uses the plate nets"
    }

    # mirror the amplifier so its pins face the array, and split them into
    # those now on its left and those on its right
    set cell [dict get $instance($amplifier) cell]
    lassign [dict get $boxes $amplifier] bx0 by0 bx1 by1
    set middle [expr {($bx0 + $bx1) / 2.0}]
    set left_pins {}
    set right_pins {}
    foreach label [dict get $labels $amplifier] {
        lassign $label net x0 y0 x1 y1
        set y_pin [expr {($y0 + $y1) / 2.0}]
        if {($x0 + $x1) / 2.0 > $middle} {
            lappend left_pins [list $net $x0 $y_pin]
        } else {
            lappend right_pins [list $net $x1 $y_pin]
        }
    }
    set external {}
    foreach net $switch_nets {
        if {$net ni $local} {
            lappend external [list $net]
        }
    }
    lassign [lane_drops $x [lane_nets [concat $left_pins $external]]] left_drops left_right
    set ox [expr {$left_right + $block_gap + $bx1}]
    set oy [expr {$block_y - $by0}]
    say "placing $amplifier ($cell), mirrored"
    draw::place $cell $amplifier $ox $oy 1
    set amplifier_top [expr {$oy + $by1}]
    set amplifier_right [expr {$ox - $bx0}]

    # order the right lane: channel nets, then the plate nets the amplifier
    # shares, then the rest of the plate nets
    set right_nets [lane_nets $right_pins]
    set shared {}
    set own {}
    foreach net $right_nets {
        if {$net in $local} {
            lappend shared $net
        }
    }
    set right_nets [lmap net $right_nets {
        if {$net in $local} continue
        set net
    }]
    foreach net $local {
        if {$net ni $shared} {
            lappend own $net
        }
    }
    lassign [lane_drops [expr {$amplifier_right + $block_gap}] [concat $right_nets $shared $own]] right_drops right_right

    # place the array right of the lane
    lassign [dict get $mim box] mx0 my0 mx1 my1
    set ax [expr {$right_right + $capm_clear}]
    set ay [expr {$block_y - $my0}]
    draw::place sc_lowpass_mim mim $ax $ay
    set array_pins {}
    set exit_top 0.0
    foreach exit [dict get $mim exits] {
        lassign $exit net layer y_exit
        lappend array_pins [list $net [expr {$ax + $::edge_x}] [expr {$ay + $y_exit}] $layer]
        set exit_top [expr {max($exit_top, $ay + $y_exit)}]
    }

    # stack the switches above the amplifier and clear of the array exits
    set switch_y [expr {max($amplifier_top, $exit_top + 1.0) + $block_gap}]
    set switch_x [expr {$left_right + 1.5}]
    set trunk_x [dict merge $left_drops $right_drops]
    set tap_left [expr {[tcl::mathfunc::min {*}[dict values $left_drops]] - 0.5}]
    set tap_right [expr {max([dict get $right_drops VSS], [dict get $right_drops VDD]) + 0.5}]
    say "drawing [llength $switch_lines] switch lines"
    lassign [draw_switches $switch_lines $tap_left $tap_right $switch_x $switch_y $trunk_x] \
        switch_pins switch_taps switch_top

    # wire the lanes on both sides of the amplifier
    set pins_left [lmap pin $left_pins {
        lassign $pin net x_pin y_pin
        list $net [expr {$ox - $x_pin}] [expr {$oy + $y_pin}]
    }]
    set pins_right [lmap pin $right_pins {
        lassign $pin net x_pin y_pin
        list $net [expr {$ox - $x_pin}] [expr {$oy + $y_pin}]
    }]
    foreach pin $switch_pins {
        lassign $pin net y_bus
        if {[dict exists $left_drops $net]} {
            lappend pins_left [list $net [dict get $left_drops $net] $y_bus]
        } else {
            lappend pins_right [list $net [dict get $right_drops $net] $y_bus]
        }
    }
    draw_lane $left_drops $pins_left {} $channel
    draw_lane $right_drops [concat $pins_right $array_pins] $switch_taps $channel
    dict for {net xd} [dict merge $left_drops $right_drops] {
        if {[dict exists $channel $net]} {
            dict lappend spans $net $xd
        }
    }

    # draw the channel buses
    set bus_at [draw_channel $channel_nets $channel $spans]

    # ring everything with a p tap on VSS, tied to the VSS bus
    say "drawing the ring"
    select top cell
    lassign [lmap value [box values] {draw::um $value}] bx0 by0 bx1 by1
    set ring_width $::ring_width
    set rx0 [expr {$bx0 - 1.0 - $ring_width}]
    set ry0 [expr {$by0 - 1.0 - $ring_width}]
    draw::tap_ring p $rx0 $ry0 [expr {$bx1 + 1.0 + $ring_width}] [expr {$by1 + 1.0 + $ring_width}]
    lassign [lindex [dict get $bus_at VSS] 0] vy vx0
    set vx [expr {$vx0 - 0.5}]
    draw::rect m2 [expr {$vx - 0.2}] [expr {$vy - 0.16}] $vx0 [expr {$vy + 0.16}]
    draw::rect m1 [expr {$vx - 0.13}] $ry0 [expr {$vx + 0.13}] [expr {$vy + 0.2}]
    draw::square m1 $vx $vy 0.2
    draw::via1 $vx $vy

    # label the ports in order, and the plate nets benches reach
    say "labelling"
    set index 1
    foreach net $ports {
        if {[dict exists $bus_at $net]} {
            draw::label_bus $net [lindex [dict get $bus_at $net] 0]
        } elseif {[dict exists $right_drops $net]} {
            label_drop $net [dict get $right_drops $net] $amplifier_top
        } else {
            error "port $net has no bus or drop"
        }
        port make $index
        incr index
    }
    foreach id $instance_order {
        foreach net [dict get $instance($id) nets] {
            if {$net in $local && $net ni $ports && [dict exists $right_drops $net]} {
                label_drop $net [dict get $right_drops $net] $amplifier_top
            }
        }
    }
    set labelled {}
    foreach name {CH CC CS} {
        set net [dict get $capacitor($name) top]
        if {$net ni $ports && $net ni $labelled} {
            label_drop $net [dict get $right_drops $net] $switch_y
            lappend labelled $net
        }
    }

    # label the clock phases on their buses, so the benches can probe them
    foreach id $instance_order {
        foreach net [dict get $instance($id) nets] {
            if {$net ni $ports && [dict exists $bus_at $net]} {
                draw::label_bus $net [lindex [dict get $bus_at $net] 0]
            }
        }
    }

    draw::finish sc_lowpass $out ::say
}

# Label a net on its lane drop at height y
proc label_drop {net x y} {
    draw::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $net c m3
}

if {[catch main message]} {
    puts stderr "sc_lowpass: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
