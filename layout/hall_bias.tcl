# Hall bias layout

set cell_name hall_bias

proc say {text} {
    puts stdout "hall_bias: $text"
    flush stdout
}

set block_gap 2.0
set unit_gap 1.6
set capm_clear 1.8
set wide_width 3.0

# Chain fingers {count drain bar} on one diffusion with the source between
# drains, and start a new diffusion where a drain cannot be shared.  A
# segment with an odd count that starts a diffusion starts on its drain, so
# it ends on the source.  Returns a list of {columns gates}.
proc chain_fingers {segments source} {
    set strips {}
    set columns {}
    set gates {}
    foreach segment $segments {
        lassign $segment count drain bar
        for {set k 0} {$k < $count} {incr k} {
            set last [lindex $columns end]
            if {$columns ne "" && $last ne $source && $last ne $drain} {
                lappend strips [list $columns $gates]
                set columns {}
                set gates {}
            }
            if {$columns eq ""} {
                set odd [expr {($count - $k) % 2}]
                lappend columns [expr {$odd ? $drain : $source}]
                set last [lindex $columns end]
            }
            lappend columns [expr {$last eq $source ? $drain : $source}]
            lappend gates $bar
        }
    }
    if {$gates ne ""} {
        lappend strips [list $columns $gates]
    }
    return $strips
}

# Give the bars of a mirror strip: the left dummies and the output gate on
# top, any other gate and the right dummies below, so no two bars on one
# side overlap
proc mirror_bars {gates main source} {
    set others [lsearch -all -inline -not -exact [lsort -unique $gates] $main]
    set others [lsearch -all -inline -not -regexp $others {^dummy_}]
    if {[llength $others] > 1} {
        error "mirror line holds gates [join $others {, }] beside $main, one more than the layout can bar"
    }
    set bars {}
    if {"dummy_left" in $gates} {
        dict set bars dummy_left [list top left $source]
    }
    if {$main in $gates} {
        dict set bars $main {top right}
    }
    foreach net $others {
        dict set bars $net {bottom left}
    }
    if {"dummy_right" in $gates} {
        dict set bars dummy_right [list bottom right $source]
    }
    return $bars
}

# Split the mirror's bottom devices into lines of one diffusion each, two
# dummy fingers at both ends of every line and the reference and IBIAS
# units in the middle of the middle line.  Returns the parts of each line.
proc mirror_lines {} {
    lassign [read_device MO] type w l m_out drain_out gate_out source flavour
    foreach name {MR MB MDM} {
        lassign [read_device $name] kind w_unit l_unit m d g s f
        if {$kind ne $type || $w_unit != $w || $l_unit != $l || $f ne $flavour} {
            error "$name differs from MO in type, size or flavour"
        }
        if {$s ne $source} {
            error "$name has its source on $s, not on $source"
        }
        set count($name) $m
        set drain($name) $d
        set gate($name) $g
    }
    if {$drain(MDM) ne $source || $gate(MDM) ne $source} {
        error "MDM is not tied to $source"
    }
    if {$count(MDM) % 4} {
        error "MDM has $count(MDM) fingers, not two at both ends of every line"
    }
    set lines [expr {$count(MDM) / 4}]
    set middle [expr {$lines / 2}]

    # share the output fingers so the lines come out about equally long,
    # with equal even halves beside the middle units
    set total [expr {$m_out + $count(MR) + $count(MB)}]
    if {$lines == 1} {
        set inner $m_out
    } else {
        set inner [expr {4 * round(($total / double($lines) - $count(MR) - $count(MB)) / 4.0)}]
        set inner [expr {max(0, min($m_out - $m_out % 2, $inner))}]
    }
    set left [expr {2 * ($inner / 4)}]
    set right [expr {$inner - $left}]
    set outer [expr {$m_out - $inner}]
    set shares {}
    if {$lines > 1} {
        set others [expr {$lines - 1}]
        set base [expr {2 * ($outer / (2 * $others))}]
        set extra [expr {$outer - $base * $others}]
        for {set k 0} {$k < $others} {incr k} {
            set share $base
            if {$extra >= 2} {
                incr share 2
                incr extra -2
            }
            lappend shares $share
        }
        lset shares end [expr {[lindex $shares end] + $extra}]
    }

    # chain every line and bar its strips
    set result {}
    for {set k 0} {$k < $lines} {incr k} {
        set segments [list [list 2 $source dummy_left]]
        if {$k == $middle} {
            lappend segments [list $left $drain_out $gate_out] \
                [list $count(MR) $drain(MR) $gate(MR)] \
                [list $count(MB) $drain(MB) $gate(MB)] \
                [list $right $drain_out $gate_out]
        } else {
            lappend segments [list [lindex $shares [expr {$k < $middle ? $k : $k - 1}]] $drain_out $gate_out]
        }
        lappend segments [list 2 $source dummy_right]
        set parts {}
        set index 0
        foreach strip [chain_fingers $segments $source] {
            lassign $strip columns gates
            set bars [mirror_bars $gates $gate_out $source]
            lappend parts [list mirror${k}_$index $type $w $l $columns $gates $bars $flavour]
            incr index
        }
        lappend result $parts
    }
    return $result
}

# Pack the fingers of some devices into lines no wider than limit, splitting
# a device where a line is full
proc pack_fingers {names limit} {
    global part_gap
    set lines {}
    set line {}
    set x 0.2
    foreach name $names {
        lassign [read_device $name] type w l m
        set pitch [draw::pitch $l]
        set left $m
        set index 0
        while {$left > 0} {

            # count the gate exit of 0.65 um on the left of the strip
            set fit [expr {int(floor(($limit - $x - 0.65 - 0.29) / $pitch + 1e-9))}]
            if {$fit < 1} {
                if {$line eq ""} {
                    error "$name: one finger is wider than a line of $limit um"
                }
                lappend lines $line
                set line {}
                set x 0.2
                continue
            }
            set count [expr {min($fit, $left)}]
            lappend line [device_part $name ${name}_$index $count]
            incr index
            set left [expr {$left - $count}]
            set x [expr {$x + 0.65 + [draw::strip_width $count $l] + $part_gap}]
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

# Put each list of parts into one line of its own
proc own_lines {groups kind} {
    set lines {}
    foreach parts $groups {
        lappend lines {*}[build_lines $parts $kind 1e9]
    }
    return $lines
}

# Check the MiM array against the capacitor entries and list each place
# as unit or dummy, row by row from the bottom of the ring
proc mim_places {} {
    global cr_array capacitor capacitor_order
    foreach key {cols rows units dummies side} {
        if {![dict exists $cr_array $key]} {
            error "cr_array has no $key"
        }
    }
    set cols [dict get $cr_array cols]
    set rows [dict get $cr_array rows]
    set units [dict get $cr_array units]
    set side [dict get $cr_array side]
    if {[llength $capacitor_order] != 2} {
        error "the parameter file lists [llength $capacitor_order] MiM arrays, not the units and their dummies"
    }
    lassign $capacitor_order unit dummy
    foreach name [list $unit $dummy] {
        if {[dict get $capacitor($name) w] != $side || [dict get $capacitor($name) l] != $side} {
            error "$name is not drawn in $side um units"
        }
    }
    if {[dict get $capacitor($unit) m] != $units} {
        error "$unit has [dict get $capacitor($unit) m] units, the array $units"
    }
    set total [expr {($cols + 2) * ($rows + 2)}]
    if {[dict get $capacitor($dummy) m] != $total - $units || [dict get $cr_array dummies] != $total - $units} {
        error "$dummy has [dict get $capacitor($dummy) m] units, not the $total - $units places left"
    }
    if {[dict get $capacitor($dummy) top] ne "VSS" || [dict get $capacitor($dummy) bottom] ne "VSS"} {
        error "$dummy is not on VSS"
    }
    if {$units > $cols * $rows || $units < 2} {
        error "$units units do not fit $cols x $rows places"
    }

    # fill spare places from the middle of the bottom row outwards, then
    # the top row, keeping the units in one block
    set order {}
    set centre [expr {($cols - 1) / 2.0}]
    set columns {}
    for {set i 0} {$i < $cols} {incr i} {
        lappend columns [list $i [expr {abs($i - $centre) + 0.01 * $i}]]
    }
    set columns [lmap pair [lsort -real -index 1 $columns] {lindex $pair 0}]
    set spare [expr {$cols * $rows - $units}]
    set rows_out {}
    for {set j 0} {$j < $rows} {incr j} {
        lappend rows_out [expr {$j % 2 ? $rows - 1 - $j / 2 : $j / 2}]
    }
    set spares {}
    foreach j $rows_out {
        foreach i $columns {
            if {[llength $spares] < $spare} {
                lappend spares [list [expr {$i + 1}] [expr {$j + 1}]]
            }
        }
    }
    set places {}
    for {set j 0} {$j < $rows + 2} {incr j} {
        for {set i 0} {$i < $cols + 2} {incr i} {
            set ring [expr {$i == 0 || $j == 0 || $i == $cols + 1 || $j == $rows + 1}]
            if {$ring || [list $i $j] in $spares} {
                dict set places $i,$j dummy
            } else {
                dict set places $i,$j unit
            }
        }
    }
    return [list $cols $rows $side $places]
}

# Draw the MiM array in its own cell: every place a unit with its top
# plate on met4 and bottom plate on met3, units and dummies each strapped
# to their own kind, the top plates leaving on met4 and the bottom plates
# on met2 through the top ring, and the dummies tied to VSS at the left.
# Returns the cell size and the top plate, bottom plate and VSS points in
# its coordinates.
proc draw_mim_array {} {
    global unit_gap capm_clear
    lassign [mim_places] cols rows side places
    set pitch [expr {$side + $unit_gap}]
    set ncol [expr {$cols + 2}]
    set nrow [expr {$rows + 2}]
    draw::new_cell hall_bias_cr

    # draw every unit
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            draw::rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $side + 0.2}] [expr {$y + $side + 0.2}]
            draw::rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
            draw::rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
            draw::rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
        }
    }

    # choose the gaps where the plates leave through the top ring
    set top $rows
    set exit_t ""
    set exit_b ""
    set centre [expr {$cols / 2}]
    foreach i [list $centre [expr {$centre - 1}] [expr {$centre + 1}] [expr {$centre - 2}] [expr {$centre + 2}]] {
        if {$i < 1 || $i + 2 > $cols} {
            continue
        }
        if {[dict get $places $i,$top] eq "unit" && [dict get $places [expr {$i + 1}],$top] eq "unit" \
            && [dict get $places [expr {$i + 2}],$top] eq "unit"} {
            set exit_t $i
            set exit_b [expr {$i + 1}]
            break
        }
    }
    if {$exit_t eq ""} {
        error "no three units side by side in the top row for the plates to leave"
    }

    # strap neighbours of one kind, met3 low and met4 high in each gap; the
    # met4 straps keep off the plate corners, because two straps that leave
    # one large plate near a corner fall under the large-metal spacing
    set low0 [expr {0.075 * $side}]
    set low1 [expr {0.3 * $side}]
    set high0 [expr {0.4 * $side}]
    set high1 [expr {0.7 * $side}]
    for {set j 0} {$j < $nrow} {incr j} {
        for {set i 0} {$i < $ncol} {incr i} {
            set kind [dict get $places $i,$j]
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch}]
            if {$i + 1 < $ncol && [dict get $places [expr {$i + 1}],$j] eq $kind} {
                set xa [expr {$x + $side}]
                set xb [expr {$x + $pitch}]
                draw::rect m3 $xa [expr {$y + $low0}] $xb [expr {$y + $low1}]
                if {!($j == $nrow - 1 && $i == $exit_t)} {
                    draw::rect m4 [expr {$xa - 0.2}] [expr {$y + $high0}] [expr {$xb + 0.2}] [expr {$y + $high1}]
                }
            }
            if {$j + 1 < $nrow && [dict get $places $i,[expr {$j + 1}]] eq $kind} {
                set ya [expr {$y + $side}]
                set yb [expr {$y + $pitch}]
                draw::rect m3 [expr {$x + $low0}] $ya [expr {$x + $low1}] $yb
                draw::rect m4 [expr {$x + $high0}] [expr {$ya - 0.2}] [expr {$x + $high1}] [expr {$yb + 0.2}]
            }
        }
    }

    # take T up on met4 and B down to met2 and up, both to met3 pads clear of the ring
    set exit_y [expr {($nrow - 1) * $pitch + $side + $capm_clear}]
    set row_y [expr {$top * $pitch}]
    set xt [expr {$exit_t * $pitch + $side + $unit_gap / 2.0}]
    draw::rect m4 [expr {$xt - 0.5}] [expr {$row_y + $high0}] [expr {$xt + 0.5}] [expr {$exit_y + 0.3}]
    draw::via3 $xt $exit_y
    draw::square m3 $xt $exit_y 0.25
    set xb [expr {$exit_b * $pitch + $side + $unit_gap / 2.0}]
    set yb [expr {$row_y + ($low0 + $low1) / 2.0}]
    draw::via2 $xb $yb
    draw::rect m2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$exit_y + 0.2}]
    draw::via2 $xb $exit_y
    draw::square m3 $xb $exit_y 0.25

    # tie the dummies' plates together beside the left and right ring
    # columns, filling the gap so no notch of met3 faces a MiM cap
    foreach i [list 0 [expr {$ncol - 1}]] {
        foreach j [list 0 [expr {$nrow - 2}]] {
            set x [expr {$i * $pitch}]
            set y [expr {$j * $pitch + $side}]
            draw::rect m3 [expr {$x + $low0}] $y [expr {$x + $high1}] [expr {$y + $unit_gap}]
            draw::via3 [expr {$x + ($high0 + $high1) / 2.0}] [expr {$y + $unit_gap / 2.0}]
        }
    }

    # bring VSS out to the left on met2
    set xv [expr {($low0 + $low1) / 2.0}]
    set yv [expr {$side + $unit_gap / 2.0}]
    draw::via2 $xv $yv
    draw::rect m2 -0.6 [expr {$yv - 0.16}] [expr {$xv + 0.2}] [expr {$yv + 0.16}]
    save hall_bias_cr

    set width [expr {($ncol - 1) * $pitch + $side + 0.4}]
    return [dict create width $width height [expr {$exit_y + 0.25 + 0.2}] \
        top [list $xt $exit_y] bottom [list $xb $exit_y] VSS [list -0.6 $yv]]
}

# Sort the devices into the switches, the MOS capacitors and the rest
proc device_roles {} {
    global device device_order capacitor capacitor_order
    set plates [list [dict get $capacitor([lindex $capacitor_order 0]) top] \
        [dict get $capacitor([lindex $capacitor_order 0]) bottom]]
    set roles {switch {} cap {} mirror {} cascode {} other {}}
    foreach name $device_order {
        lassign [read_device $name] type w l m d g s
        if {$name in {MR MB MO MDM}} {
            dict lappend roles mirror $name
        } elseif {$name in {MRC MBC MOC}} {
            dict lappend roles cascode $name
        } elseif {$d in $plates || $s in $plates} {
            dict lappend roles switch $name
        } elseif {$d eq "VSS" && $s eq "VSS" && $type eq "n"} {
            dict lappend roles cap $name
        } else {
            dict lappend roles other $name
        }
    }
    foreach name {MR MB MO MDM MRC MBC MOC} {
        if {$name ni [dict get $roles mirror] && $name ni [dict get $roles cascode]} {
            error "the parameter file has no $name"
        }
    }
    return $roles
}

proc main {} {
    global env ports device device_order resistor resistor_order instance instance_order
    global capacitor capacitor_order block_gap wide_width capm_clear

    set here [file dirname [file normalize [info script]]]
    uplevel #0 [list source [file join $here lib.tcl]]
    uplevel #0 [list source [file join $here rows.tcl]]
    set params [open_generator hall_bias {ports cr_array device_order resistor_order capacitor_order instance_order}]
    set out [pwd]
    set draw::bus_widths [dict create VDD $wide_width NO $wide_width IHALL $wide_width]

    # sort the devices
    set roles [device_roles]
    set parts {}
    foreach name [dict get $roles switch] {
        lappend parts [device_part $name $name [lindex [read_device $name] 3]]
    }
    set switch_lines [concat [build_lines $parts n 1e9] [build_lines $parts p 1e9]]

    # draw the mirror lines and the cascode line with the rest at its end
    say "drawing the mirror"
    set lines [own_lines [mirror_lines] p]
    set m_casc [lindex [read_device MOC] 3]
    set half [expr {$m_casc / 2}]
    set cascode {}
    if {$half > 0} {
        lappend cascode [device_part MOC MOC_0 $half]
    }
    lappend cascode [device_part MRC MRC [lindex [read_device MRC] 3]] \
        [device_part MBC MBC [lindex [read_device MBC] 3]] \
        [device_part MOC MOC_1 [expr {$m_casc - $half}]]
    foreach name [dict get $roles other] {
        lappend cascode [device_part $name $name [lindex [read_device $name] 3]]
    }
    lappend lines {*}[own_lines [list $cascode] p]

    # generate the resistors and the array, and measure the instances
    say "drawing [llength $resistor_order] resistors and the MiM array"
    set made {}
    foreach name $resistor_order {
        lappend made $name [make_resistor $name]
    }
    set array [draw_mim_array]
    lassign [instance_boxes instance_pins] boxes pins channel_nets
    set unit $capacitor([lindex $capacitor_order 0])
    set plates [list [dict get $unit top] [dict get $unit bottom]]
    set switch_nets {VSS VDD}
    foreach line $switch_lines {
        foreach net [draw::line_nets [lindex $line 1]] {
            if {$net ni $plates} {
                lappend switch_nets $net
            }
        }
    }
    lappend channel_nets {*}$switch_nets
    foreach name $resistor_order {
        lappend channel_nets [dict get $resistor($name) a] [dict get $resistor($name) b]
    }
    set ordered {}
    foreach net [concat VSS VDD $channel_nets] {
        if {$net ni $ordered} {
            lappend ordered $net
        }
    }
    set channel_nets $ordered

    # fill the MOS capacitor lines to the width of the widest line so far
    set limit 0.0
    foreach line $lines {
        set limit [expr {max($limit, [lindex $line 2] + 0.2)}]
    }
    set cap_lines [own_lines [pack_fingers [dict get $roles cap] $limit] n]
    set lines [concat $cap_lines $lines]
    set line_nets {}
    foreach line $lines {
        lappend line_nets {*}[draw::line_nets [lindex $line 1]]
    }
    set shared {}
    foreach net $channel_nets {
        if {$net in $line_nets} {
            lappend shared $net
        }
    }
    set trunk_x [trunk_places $lines $shared]

    draw::new_cell hall_bias

    # set out the channel
    lassign [channel_heights $channel_nets] channel channel_top
    set block_y [expr {$channel_top + $block_gap}]
    set spans {}
    dict for {net xt} $trunk_x {
        if {[dict exists $channel $net]} {
            dict lappend spans $net $xt
        }
    }
    set x [expr {[trunk_right $trunk_x] + $block_gap}]
    set block_top $block_y

    # place each instance right of its lane
    foreach id $instance_order {
        say "placing $id ([dict get $instance($id) cell])"
        lassign [place_with_lane $id [dict get $pins $id] [dict get $boxes $id] $x $block_y $channel] \
            drops right top
        dict for {net xd} $drops {
            dict lappend spans $net $xd
        }
        set x [expr {$right + $block_gap}]
        set block_top [expr {max($block_top, $top)}]
    }

    # place the array and the switches above it, right of their lane
    say "placing the MiM array and the switches"
    lassign [lane_drops $x [lane_nets [lmap net $switch_nets {list $net}]]] drops lane_right
    set ax [expr {$lane_right + $capm_clear + 0.2}]
    draw::place hall_bias_cr cr $ax $block_y
    set array_right [expr {$ax + [dict get $array width]}]
    lassign [dict get $array top] tx ty
    lassign [dict get $array bottom] bx by
    set tx [expr {$ax + $tx}]
    set bx [expr {$ax + $bx}]
    set pad_y [expr {$block_y + $ty}]
    set switch_width 0.0
    foreach line $switch_lines {
        set switch_width [expr {max($switch_width, [lindex $line 2])}]
    }
    set switch_x [expr {($tx + $bx) / 2.0 - $switch_width / 2.0}]
    set switch_x [expr {max($switch_x, $lane_right + 1.0)}]
    set local $drops
    dict set local [lindex $plates 0] $tx
    dict set local [lindex $plates 1] $bx
    set right $array_right
    foreach line $switch_lines {
        set right [expr {max($right, $switch_x + [lindex $line 2] + 1.0)}]
    }
    lassign [draw_switches $switch_lines [expr {$x + 0.1}] $right $switch_x [expr {$pad_y + 0.8}] $local] \
        switch_pins switch_taps switch_top
    set lane_pins {}
    set plate_ys [dict create [lindex $plates 0] {} [lindex $plates 1] {}]
    foreach pin $switch_pins {
        lassign $pin net y_bus
        if {$net in $plates} {
            dict lappend plate_ys $net $y_bus
            continue
        }
        lappend lane_pins [list $net [dict get $drops $net] $y_bus]
    }
    lassign [dict get $array VSS] vx vy
    lappend lane_pins [list VSS [expr {$ax + $vx + 0.1}] [expr {$block_y + $vy}]]
    draw_lane $drops $lane_pins $switch_taps $channel
    dict for {net xd} $drops {
        dict lappend spans $net $xd
    }

    # run the plates up to their switch buses
    foreach net $plates xp [list $tx $bx] {
        set ys [dict get $plate_ys $net]
        if {$ys eq ""} {
            error "no switch bus of $net"
        }
        foreach yp $ys {
            draw::via2 $xp $yp
        }
        draw::rect m3 [expr {$xp - 0.2}] [expr {$pad_y - 0.2}] [expr {$xp + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    set x [expr {$right + $block_gap}]
    set block_top [expr {max($block_top, $switch_top, $block_y + [dict get $array height])}]

    # place the resistors, their ends straight above their channel buses
    lassign [place_resistors $made $x $block_y $channel] ends block_right top
    foreach end $ends {
        dict lappend spans {*}$end
    }
    set block_top [expr {max($block_top, $top)}]

    # draw the channel buses
    set bus_at [draw_channel $channel_nets $channel $spans]

    # stack the lines above the block
    set width [expr {max($block_right, [trunk_right $trunk_x] + 0.3)}]
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
    }
    set width [expr {ceil($width * 10) / 10.0}]
    stack_lines hall_bias $lines $trunk_x $width [expr {$block_top + 1.0}] $bus_at $ports $out
}

if {[catch main message]} {
    puts stderr "hall_bias: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
