# Place pattern of the sc_lowpass MiM array

# Lay out the capacitors over the places of the array, ring included: CS
# on the centre row from the centre place, CC outside it on both sides, CH
# in the row below from the right and the row above from the left, spare
# dummies in point-symmetric pairs in the bottom and top rows, CF in the
# rest, and CD on the ring and the spares.  Reads the globals array and
# capacitor of the parameter file.  Returns cols, rows, side, the centre
# place and a dict of "i,j" to capacitor.
proc mim_pattern {} {
    global array capacitor
    foreach key {cols rows dummies side} {
        if {![dict exists $array $key]} {
            error "array has no $key"
        }
    }
    set cols [dict get $array cols]
    set rows [dict get $array rows]
    foreach {name value} [list columns $cols rows $rows] {
        if {![string is integer -strict $value] || $value < 5 || $value % 2 == 0} {
            error "the array needs an odd number of $name, at least 5, not '$value'"
        }
    }
    set side [dict get $array side]
    foreach name {CH CC CS CF CD} {
        if {![info exists capacitor($name)]} {
            error "the parameter file has no capacitor $name"
        }
        foreach key {w l m top bottom} {
            if {![dict exists $capacitor($name) $key]} {
                error "capacitor $name has no $key"
            }
        }
        if {[dict get $capacitor($name) w] != $side || [dict get $capacitor($name) l] != $side} {
            error "$name is not drawn in $side um units"
        }
        set count($name) [dict get $capacitor($name) m]
        if {![string is integer -strict $count($name)] || $count($name) < 0} {
            error "$name has '$count($name)' units"
        }
    }
    if {[dict get $capacitor(CD) top] ne [dict get $capacitor(CD) bottom]} {
        error "CD has its plates on two nets"
    }
    if {$count(CS) < 1} {
        error "CS has $count(CS) units, and the centre place needs one"
    }
    foreach name {CC CH} {
        if {$count($name) % 2} {
            error "$name has $count($name) units, which do not split into point-symmetric pairs"
        }
    }
    set c0 [expr {($cols + 1) / 2}]
    set r0 [expr {($rows + 1) / 2}]
    set half_cc [expr {$count(CC) / 2}]
    set half_ch [expr {$count(CH) / 2}]

    # an even count of CS takes the extra place right of the centre
    set cs_first [expr {$c0 - ($count(CS) - 1) / 2}]
    set cs_last [expr {$cs_first + $count(CS) - 1}]
    if {$cs_first - $half_cc < 1 || $cs_last + $half_cc > $cols} {
        error "CS and CC need [expr {$count(CS) + $count(CC)}] places on the centre row, which has $cols"
    }
    if {$half_ch > $cols} {
        error "CH needs more than the two rows beside the centre row"
    }
    set total [expr {$cols * $rows}]
    set spare [expr {$total - $count(CH) - $count(CC) - $count(CS) - $count(CF)}]
    if {$spare < 0} {
        error "the capacitors need [expr {$total - $spare}] places, the array has $total"
    }
    set ring [expr {2 * ($cols + $rows) + 4}]
    if {$count(CD) != $spare + $ring || [dict get $array dummies] != $spare + $ring} {
        error "CD has $count(CD) units and the array [dict get $array dummies] dummies, not $ring on the ring and $spare spare"
    }
    set low [expr {($spare + 1) / 2}]
    set high [expr {$spare / 2}]
    if {$low > $cols} {
        error "$spare spare places do not fit the bottom and top rows"
    }
    set first [expr {$c0 - ($low - 1) / 2}]

    # fill the ring, then the inner places
    set places {}
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $cols + 1} {incr i} {
            if {$i == 0 || $j == 0 || $i == $cols + 1 || $j == $rows + 1} {
                dict set places $i,$j CD
            } else {
                dict set places $i,$j CF
            }
        }
    }
    for {set i $cs_first} {$i <= $cs_last} {incr i} {
        dict set places $i,$r0 CS
    }
    for {set k 1} {$k <= $half_cc} {incr k} {
        dict set places [expr {$cs_first - $k}],$r0 CC
        dict set places [expr {$cs_last + $k}],$r0 CC
    }
    for {set k 1} {$k <= $half_ch} {incr k} {
        dict set places $k,[expr {$r0 + 1}] CH
        dict set places [expr {$cols + 1 - $k}],[expr {$r0 - 1}] CH
    }
    for {set k 0} {$k < $low} {incr k} {
        dict set places [expr {$first + $k}],1 CD
    }
    for {set k 0} {$k < $high} {incr k} {
        dict set places [expr {$cols + 1 - $first - $k}],$rows CD
    }

    # check the counts drawn
    set drawn {}
    dict for {key name} $places {
        dict incr drawn $name
    }
    foreach name {CH CC CS CF CD} {
        if {![dict exists $drawn $name]} {
            dict set drawn $name 0
        }
        if {[dict get $drawn $name] != $count($name)} {
            error "the pattern holds [dict get $drawn $name] units of $name, not $count($name)"
        }
    }
    return [dict create cols $cols rows $rows side $side centre [list $c0 $r0] places $places]
}
