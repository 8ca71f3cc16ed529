# OTA layout plan

# List schematic connections as drain, gate and source
array set conn {
    MB1 {IBIAS IBIAS VSS}
    MB2 {PB IBIAS VSS}
    MB3 {PC IBIAS VSS}
    MB6 {PB PB VDD}
    MB7 {PC PC VDD}
    MB5 {NC PB VDD}
    MB4 {NC NC VSS}
    MT  {TAIL IBIAS VSS}
    M1  {F1 INN TAIL}
    M2  {F2 INP TAIL}
    M3  {F1 PB VDD}
    M4  {F2 PB VDD}
    M5  {N1 PC F1}
    M6  {O1 PC F2}
    M7  {N1 NC S1}
    M8  {O1 NC S2}
    M9  {S1 N1 VSS}
    M10 {S2 N1 VSS}
    M11 {OUT O1 VSS}
    M12 {OUT PB VDD}
}

# Pack these units, bottom to top, into lines of one kind
set plan {
    n    {{M11} {M9 M10} {M7 M8} {MB4} {MB1} {MB2} {MB3} {MT}}
    pair {{M1 M2}}
    p    {{M3 M4} {MB6} {M5 M6} {MB7} {MB5} {M12}}
}

set part_gap 1.1
set line_gap 0.6
set trunk_pitch 0.8
set ring_width 0.29
set tap_reach 14.5
set pair_dummies 2

# Read one device size from the parameter file
proc size {name} {
    global device
    if {![info exists device($name)]} {
        error "no size for $name in the parameter file"
    }
    set d $device($name)
    foreach key {w l m} {
        if {![dict exists $d $key]} {
            error "$name has no $key"
        }
    }
    set w [expr {round([dict get $d w] * 200) / 200.0}]
    set l [expr {round([dict get $d l] * 200) / 200.0}]
    set m [expr {int([dict get $d m])}]
    if {$w < 0.42 || $l < 0.15 || $m < 1} {
        error "$name size out of range: w $w l $l m $m"
    }
    return [list $w $l $m]
}

# Read the resistor length, or the cap width and length
proc size_passive {name} {
    global device
    if {![info exists device($name)]} {
        error "no size for $name in the parameter file"
    }
    set d $device($name)
    if {$name eq "RZ"} {

        # The kit draws the body 0.16 um shorter than l, and it must be 0.35 um.
        set l [dict get $d l]
        if {$l < 0.51} {
            error "RZ l $l is below 0.51 um"
        }
        return [list $l]
    }
    if {[dict exists $d m] && [dict get $d m] != 1} {
        error "CC is drawn as one plate"
    }
    set w [expr {round([dict get $d w] * 200) / 200.0}]
    set l [expr {round([dict get $d l] * 200) / 200.0}]
    if {$w < 2.0 || $l < 2.0} {
        error "CC $w x $l is below 2 x 2 um"
    }
    return [list $w $l]
}

# Lay out the columns and fingers of a plain device
proc plain_strip {name nf} {
    global conn
    lassign $conn($name) d g s
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$i % 2 ? $d : $s}]
    }
    set gates [lrepeat $nf $g]
    return [list $columns $gates [dict create $g {top left}]]
}

# Interleave the input pair around shared tail columns
#
# Each end of the row is closed by pair_dummies fingers with their gates
# on VSS and their outer columns on the tail, so no current flows in them
# and the end fingers of the pair see the same stress as the inner ones.
proc pair_strip {nf} {
    global conn pair_dummies
    lassign $conn(M1) da ga sa
    lassign $conn(M2) db gb sb
    set columns {}
    set gates {}
    if {$nf % 2 == 0} {

        # pair fingers around their drain in ABBA order
        lappend columns $sa
        for {set k 0} {$k < $nf} {incr k} {
            set a [expr {$k % 4 == 0 || $k % 4 == 3}]
            lappend columns [expr {$a ? $da : $db}] $sa
            lappend gates {*}[lrepeat 2 [expr {$a ? $ga : $gb}]]
        }
    } else {

        # put lone fingers on drains at both ends
        set drains [list A]
        for {set k 0} {$k < $nf - 1} {incr k} {
            lappend drains [expr {$k % 4 == 0 || $k % 4 == 3 ? "B" : "A"}]
        }
        lappend drains B
        for {set k 0} {$k <= $nf} {incr k} {
            set side [lindex $drains $k]
            if {$k > 0} {
                lappend columns $sa
                lappend gates [expr {$side eq "A" ? $ga : $gb}]
            }
            lappend columns [expr {$side eq "A" ? $da : $db}]
            if {$k < $nf} {
                lappend gates [expr {$side eq "A" ? $ga : $gb}]
            }
        }
    }
    set bars [dict create $ga {top left} $gb {bottom right}]

    # close both ends with dummies
    if {$pair_dummies > 0} {
        set ends [lrepeat $pair_dummies $sa]
        set columns [concat $ends $columns $ends]
        set gates [concat [lrepeat $pair_dummies dummy_left] $gates \
            [lrepeat $pair_dummies dummy_right]]
        dict set bars dummy_left {bottom left VSS}
        dict set bars dummy_right {top right VSS}
    }
    return [list $columns $gates $bars]
}

# Split m fingers over k parts
proc share {m k i} {
    return [expr {$m / $k + ($i < $m % $k ? 1 : 0)}]
}

# Measure a pair row of nf fingers a side, with its dummies and exits
proc pair_width {nf l} {
    global pair_dummies
    set exits [expr {$pair_dummies > 0 ? 2 * $draw::exit_pitch : 0.0}]
    return [expr {[draw::strip_width [expr {2 * ($nf + $pair_dummies)}] $l] + 2.0 + $exits}]
}

# Build the parts of every line
#
# A unit wider than the limit is cut into finger shares, and the units of
# a group are then packed in order into as few lines as fit the limit.
proc build_lines {limit} {
    global plan part_gap
    set lines {}
    foreach {kind group} $plan {
        if {$kind eq "pair"} {
            lassign [size M1] w l m
            if {[size M2] ne [list $w $l $m]} {
                error "M1 and M2 must have the same size"
            }
            set k [expr {min($m, max(1, int(ceil([pair_width $m $l] / $limit))))}]
            for {set i 0} {$i < $k} {incr i} {
                lassign [pair_strip [share $m $k $i]] columns gates bars
                lappend lines [list $kind [list [list pair_$i n $w $l $columns $gates $bars]]]
            }
            continue
        }

        # cut wide units into shares
        set chunks {}
        foreach unit $group {
            set width 0.0
            set fewest 1000000
            foreach name $unit {
                lassign [size $name] w l m
                set width [expr {$width + [draw::strip_width $m $l] + $part_gap + 0.7}]
                set fewest [expr {min($fewest, $m)}]
            }
            set k [expr {min($fewest, max(1, int(ceil($width / $limit))))}]
            for {set i 0} {$i < $k} {incr i} {
                set parts {}
                set width 0.0
                foreach name $unit {
                    lassign [size $name] w l m
                    set nf [share $m $k $i]
                    lassign [plain_strip $name $nf] columns gates bars
                    lappend parts [list ${name}_$i $kind $w $l $columns $gates $bars]
                    set width [expr {$width + [draw::strip_width $nf $l] + $part_gap + 0.7}]
                }
                lappend chunks [list $width $parts]
            }
        }

        # pack shares in order
        set parts {}
        set used 0.0
        foreach chunk $chunks {
            lassign $chunk width more
            if {$parts ne "" && $used + $width > $limit} {
                lappend lines [list $kind $parts]
                set parts {}
                set used 0.0
            }
            lappend parts {*}$more
            set used [expr {$used + $width}]
        }
        lappend lines [list $kind $parts]
    }
    return $lines
}

# Draw each part in its own cell and note where it sits in its line
proc draw_parts {lines} {
    global part_gap
    set result {}
    foreach line $lines {
        lassign $line kind parts
        set placed {}
        set x 0.2
        foreach part $parts {
            lassign $part id type w l columns gates bars
            set cell ota_$id
            if {!$draw::dry} {
                draw::new_cell $cell
            }
            set info [draw::strip $type $w $l $columns $gates $bars]
            if {!$draw::dry} {
                save $cell
            }
            lassign [dict get $info bbox] bx0 by0 bx1 by1
            set x0 [expr {$x - $bx0}]
            dict set info cell $cell
            dict set info id $id
            dict set info x $x0
            dict set info w $w
            lappend placed $info
            set x [expr {$x0 + $bx1 + $part_gap}]
        }
        lappend result [list $kind $placed [expr {$x - $part_gap}]]
    }
    return $result
}

# Choose the nets that need met3 trunks, O1 and OUT first
proc trunk_nets {lines} {
    set counts {}
    foreach line $lines {
        foreach net [draw::line_nets [lindex $line 1]] {
            dict incr counts $net
        }
    }
    set trunks {O1 OUT VSS VDD}
    dict for {net n} $counts {
        if {$n > 1 && $net ni $trunks} {
            lappend trunks $net
        }
    }
    return $trunks
}

# Place the trunks, leaving room between O1 and OUT for the resistor
#
# O1 must clear the cap layer by 1.34 um (capm.11), and the cap starts
# where OUT lands on its bottom plate.
proc trunk_places {trunks} {
    global trunk_pitch
    set places {}
    set x 0.5
    foreach net $trunks {
        dict set places $net $x
        set x [expr {$x + ($net eq "O1" ? 2.2 : $trunk_pitch)}]
    }
    return $places
}

# Measure from the bottom of a line to its lowest and highest diffusion edge
proc line_diffusion {placed} {
    set bottom 0.0
    set high 0.0
    foreach info $placed {
        set bottom [expr {min($bottom, [lindex [dict get $info bbox] 1])}]
        set high [expr {max($high, [dict get $info w])}]
    }
    return [list [expr {-$bottom}] [expr {$high - $bottom}]]
}

# Choose the lines that get a tap bar below them
#
# Every diffusion must lie within 15 um of a tap of the other type (LU.2,
# LU.3), and a wide column leaves the middle of a line too far from the
# rings at its sides.  Each group of lines is walked down from the ring
# above it, and a bar goes under the first line whose diffusion reaches
# beyond tap_reach from the last tap.  The n lines have no ring below
# them.  Returns a flag for every line.
proc tap_bars {lines} {
    global line_gap ring_width tap_reach
    set kinds [lmap line $lines {lindex $line 0}]
    set flags [lrepeat [llength $lines] 0]
    set top [expr {[llength $lines] - 1}]
    while {$top >= 0} {
        set kind [lindex $kinds $top]
        set bottom $top
        while {$bottom > 0 && [lindex $kinds $bottom-1] eq $kind} {
            incr bottom -1
        }

        # walk down from the ring above
        set depth [expr {$line_gap + 0.2}]
        for {set i $top} {$i >= $bottom} {incr i -1} {
            set placed [lindex $lines $i 1]
            set height [draw::line_height $placed]
            lassign [line_diffusion $placed] low high
            if {$depth + $height - $low <= $tap_reach} {
                set depth [expr {$depth + $height + $line_gap}]
                continue
            }

            # leave lines in reach of the ring below without a bar
            if {$kind ne "n"} {
                set rise [expr {$ring_width + 0.9 + $high}]
                foreach line [lrange $lines $bottom $i-1] {
                    set rise [expr {$rise + [draw::line_height [lindex $line 1]] + $line_gap}]
                }
                if {$rise <= $tap_reach} {
                    break
                }
            }
            lset flags $i 1
            set depth [expr {$line_gap + 0.2}]
        }
        set top [expr {$bottom - 1}]
    }
    return $flags
}

# Estimate the cell outline for one line width limit
proc outline {limit} {
    global line_gap ring_width
    set draw::dry 1
    set lines [draw_parts [build_lines $limit]]
    set draw::dry 0
    set places [trunk_places [trunk_nets $lines]]
    set width [expr {[tcl::mathfunc::max {*}[dict values $places]] + 0.5}]
    set height 0.0
    foreach line $lines flag [tap_bars $lines] {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
        set height [expr {$height + [draw::line_height [lindex $line 1]] + $line_gap}]
        if {$flag} {
            set height [expr {$height + 0.2 + $ring_width + 0.9}]
        }
    }
    lassign [size_passive CC] cap_w cap_l
    lassign [size_passive RZ] rl
    set width [expr {max($width + 2.4, [dict get $places OUT] + $cap_w + 2.0)}]
    set height [expr {$height + max($cap_l + 0.4, $rl + 4.2) + 9.0}]
    return [list [expr {$width + 2.6}] [expr {$height + 2.6}]]
}

# Find the line width limit with the smallest outline
proc pick_limit {} {
    return [draw::pick_limit 12.0 ::outline]
}

# List the rows of the input pair in the chosen outline
#
# Each row is {w l columns gates bars} as pair_strip gives it.
proc pair_rows {} {
    set rows {}
    foreach line [build_lines [pick_limit]] {
        lassign $line kind parts
        if {$kind ne "pair"} {
            continue
        }
        foreach part $parts {
            lassign $part id type w l columns gates bars
            lappend rows [list $w $l $columns $gates $bars]
        }
    }
    if {$rows eq ""} {
        error "the plan has no pair row"
    }
    return $rows
}

# Count the dummy fingers of the pair by the net of their inner column
#
# The key is the tail for a dummy with both columns on the tail.
proc dummy_counts {} {
    global conn
    set tail [lindex $conn(M1) 2]
    set counts [dict create $tail 0 [lindex $conn(M1) 0] 0 [lindex $conn(M2) 0] 0]
    foreach row [pair_rows] {
        lassign $row w l columns gates bars
        for {set j 0} {$j < [llength $gates]} {incr j} {
            if {![string match dummy_* [lindex $gates $j]]} {
                continue
            }
            set inner $tail
            foreach net [lrange $columns $j [expr {$j + 1}]] {
                if {$net ne $tail} {
                    set inner $net
                }
            }
            dict incr counts $inner
        }
    }
    return $counts
}
