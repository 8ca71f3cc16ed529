# Guard ring check procedures

namespace eval guard {
    variable tap_layers {psubdiff psubdiffcont}
    variable contact_layer psubdiffcont
    variable sides {left right bottom top}
    variable cell_limit 4000000

    # Layers that the sky130A extraction turns into devices, under the names
    # that Magic writes into .mag files. Contacts are listed where the device
    # line takes every type on the device residue (*mimcap, *ndiode).
    variable device_layers {
        nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos
        pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt
        varactor mvvaractor varactorhvt
        npolyres ppolyres xpolyres ndiffres pdiffres mvndiffres mvpdiffres rmp
        rpw rlocali rmetal1 rmetal2 rmetal3 rmetal4 rm5
        ndiode ndiodelvt nndiode mvndiode pdiode pdiodelvt pdiodehvt mvpdiode
        ndiodec ndiodelvtc nndiodec mvndiodec pdiodec pdiodelvtc pdiodehvtc mvpdiodec
        photodiode
        pbase nbase
        mimcap mimcap2 mimcapcontact mimcap2contact
    }
}

# Read the rect lines of some layers from a saved .mag file, scaled to
# internal units by the magscale line and by lambda, the two numbers that
# Magic's "tech lambda" returns
proc guard::read_mag {path layers lambda} {
    lassign $lambda lambda_den lambda_num
    set scale_num 1
    set scale_den 1
    set section ""
    set ended 0
    set rects [dict create]
    foreach layer $layers {
        dict set rects $layer {}
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic file"
    }
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> scale_num scale_den]} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }

        # Subcell uses follow the paint, so they close the last paint section
        if {[string match "use *" $line]} {
            set section ""
            continue
        }
        if {$section ni $layers || $line eq ""} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            error "unparsed line in $section of $path: $line"
        }
        set rect {}
        foreach value [list $x0 $y0 $x1 $y1] {
            set top [expr {$value * $scale_num * $lambda_num}]
            set bottom [expr {$scale_den * $lambda_den}]
            if {$top % $bottom != 0} {
                error "coordinate $value in $path is off the internal grid"
            }
            lappend rect [expr {$top / $bottom}]
        }
        dict lappend rects $section $rect
    }
    if {!$ended} {
        error "$path has no end line"
    }
    return $rects
}

proc guard::read_tap {path lambda} {
    variable tap_layers
    return [read_mag $path $tap_layers $lambda]
}

# List the device layers that a cell paints itself, from its own .mag file
proc guard::own_devices {path lambda} {
    variable device_layers
    set found {}
    dict for {layer rects} [read_mag $path $device_layers $lambda] {
        if {[llength $rects]} {
            lappend found $layer
        }
    }
    return $found
}

proc guard::device_reason {layers cell} {
    if {$layers eq ""} {
        return ""
    }
    if {[llength $layers] == 1} {
        return "device layer $layers painted flat in cell $cell"
    }
    return "device layers [join $layers {, }] painted flat in cell $cell"
}

proc guard::is_device {layers} {
    variable device_layers
    foreach layer $layers {
        if {$layer in $device_layers} {
            return 1
        }
    }
    return 0
}

proc guard::index_map {values} {
    set map [dict create]
    set index 0
    foreach value $values {
        dict set map $value $index
        incr index
    }
    return $map
}

# Breadth-first fill over free cells in eight directions. Returns the cell
# where the fill first leaves the limit box, or an empty list if it stays
# inside the grid border.
proc guard::fill {name blocked seeds limit} {
    upvar 1 $name grid
    lassign $limit i0 j0 i1 j1
    set nx $grid(nx)
    set ny $grid(ny)
    set seen [lrepeat [expr {$nx * $ny}] 0]
    set queue {}
    foreach k $seeds {
        if {[lindex $grid(comp) $k] != $blocked && ![lindex $seen $k]} {
            lset seen $k 1
            lappend queue $k
        }
    }
    set exit {}
    set head 0
    while {$head < [llength $queue]} {
        set k [lindex $queue $head]
        incr head
        set i [expr {$k % $nx}]
        set j [expr {$k / $nx}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            if {$exit eq ""} {
                set exit [list $i $j]
            }
            return $exit
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            set n [expr {$b * $nx + $a}]
            if {[lindex $seen $n] || [lindex $grid(comp) $n] == $blocked} {
                continue
            }
            lset seen $n 1
            lappend queue $n
            if {$exit eq "" && ($a < $i0 || $a > $i1 || $b < $j0 || $b > $j1)} {
                set exit [list $i $j]
            }
        }
    }
    return {}
}

proc guard::cell_centre {name i j} {
    upvar 1 $name grid
    set x [expr {([lindex $grid(xs) $i] + [lindex $grid(xs) [expr {$i + 1}]]) / 2}]
    set y [expr {([lindex $grid(ys) $j] + [lindex $grid(ys) [expr {$j + 1}]]) / 2}]
    return [list $x $y]
}

# Build the grid, label the tap pieces and find the pieces that close
# around the device box on their own
proc guard::find_rings {rects box} {
    variable cell_limit
    set all [concat {*}[dict values $rects]]
    lassign $box bx0 by0 bx1 by1

    # Collect grid lines with one free row and column around everything
    set xs [list $bx0 $bx1]
    set ys [list $by0 $by1]
    foreach rect $all {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    if {$nx * $ny > $cell_limit} {
        error "tap grid of [expr {$nx * $ny}] cells is over the limit of $cell_limit"
    }
    set xmap [index_map $xs]
    set ymap [index_map $ys]
    set grid(nx) $nx
    set grid(ny) $ny
    set grid(xs) $xs
    set grid(ys) $ys

    # Mark tap cells
    set tap [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $all {
        lassign $rect x0 y0 x1 y1
        for {set j [dict get $ymap $y0]} {$j < [dict get $ymap $y1]} {incr j} {
            for {set i [dict get $xmap $x0]} {$i < [dict get $xmap $x1]} {incr i} {
                lset tap [expr {$j * $nx + $i}] 1
            }
        }
    }

    # Label tap pieces joined along edges
    set grid(comp) [lrepeat [expr {$nx * $ny}] -1]
    set pieces {}
    for {set k 0} {$k < $nx * $ny} {incr k} {
        if {![lindex $tap $k] || [lindex $grid(comp) $k] >= 0} {
            continue
        }
        set id [llength $pieces]
        lset grid(comp) $k $id
        set queue [list $k]
        set head 0
        set bounds [list $nx $ny -1 -1]
        while {$head < [llength $queue]} {
            set c [lindex $queue $head]
            incr head
            set i [expr {$c % $nx}]
            set j [expr {$c / $nx}]
            lassign $bounds i0 j0 i1 j1
            set bounds [list [expr {min($i0, $i)}] [expr {min($j0, $j)}] \
                [expr {max($i1, $i)}] [expr {max($j1, $j)}]]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set n [expr {($j + $dj) * $nx + $i + $di}]
                if {[lindex $tap $n] && [lindex $grid(comp) $n] < 0} {
                    lset grid(comp) $n $id
                    lappend queue $n
                }
            }
        }
        lappend pieces $bounds
    }

    # Seed the fill with every cell inside the device box
    set bi0 [dict get $xmap $bx0]
    set bi1 [expr {[dict get $xmap $bx1] - 1}]
    set bj0 [dict get $ymap $by0]
    set bj1 [expr {[dict get $ymap $by1] - 1}]
    set seeds {}
    for {set j $bj0} {$j <= $bj1} {incr j} {
        for {set i $bi0} {$i <= $bi1} {incr i} {
            lappend seeds [expr {$j * $nx + $i}]
        }
    }

    # Try each piece whose outline covers the device box, smallest first
    set candidates {}
    set id 0
    foreach bounds $pieces {
        lassign $bounds i0 j0 i1 j1
        if {$i0 < $bi0 && $j0 < $bj0 && $i1 > $bi1 && $j1 > $bj1} {
            set area [expr {([lindex $xs [expr {$i1 + 1}]] - [lindex $xs $i0]) \
                * ([lindex $ys [expr {$j1 + 1}]] - [lindex $ys $j0])}]
            lappend candidates [list $id $area]
        }
        incr id
    }
    set candidates [lsort -integer -index 1 $candidates]
    set rings {}
    set leaks {}
    foreach candidate $candidates {
        set id [lindex $candidate 0]
        set free 0
        foreach k $seeds {
            if {[lindex $grid(comp) $k] != $id} {
                set free 1
                break
            }
        }
        if {!$free} {
            error "the device box lies wholly on tap"
        }
        set exit [fill grid $id $seeds [lindex $pieces $id]]
        if {$exit eq ""} {
            lappend rings $id
        } else {
            lappend leaks [list $id {*}[cell_centre grid {*}$exit]]
        }
    }
    return [dict create rings $rings leaks $leaks pieces $pieces xs $xs ys $ys \
        comp $grid(comp) xmap $xmap ymap $ymap nx $nx candidates [llength $candidates]]
}

# Return the outline of a piece in internal units
proc guard::piece_outline {found id} {
    lassign [lindex [dict get $found pieces] $id] i0 j0 i1 j1
    set xs [dict get $found xs]
    set ys [dict get $found ys]
    return [list [lindex $xs $i0] [lindex $ys $j0] \
        [lindex $xs [expr {$i1 + 1}]] [lindex $ys [expr {$j1 + 1}]]]
}

# Keep the contacts that lie on one piece
proc guard::piece_contacts {found id contacts} {
    set own {}
    set nx [dict get $found nx]
    foreach rect $contacts {
        lassign $rect x0 y0
        set i [dict get $found xmap $x0]
        set j [dict get $found ymap $y0]
        if {[lindex [dict get $found comp] [expr {$j * $nx + $i}]] == $id} {
            lappend own $rect
        }
    }
    return $own
}

# Name the sides of the device box that a contact lies wholly beyond. A
# contact that touches the box edge still lies beyond it.
proc guard::contact_sides {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    set found {}
    if {$x1 <= $bx0} { lappend found left }
    if {$x0 >= $bx1} { lappend found right }
    if {$y1 <= $by0} { lappend found bottom }
    if {$y0 >= $by1} { lappend found top }
    return $found
}

# Return the longest stretch of lo..hi that the intervals leave bare and
# that reaches into the open span from..to
proc guard::largest_gap {covered lo hi from to} {
    set largest 0
    set position $lo
    foreach interval [lsort -integer -index 0 $covered] {
        lassign $interval start end
        if {$start > $position && $position < $to && $start > $from} {
            set largest [expr {max($largest, min($start, $hi) - $position)}]
        }
        set position [expr {max($position, $end)}]
    }
    if {$hi > $position && $position < $to && $hi > $from} {
        set largest [expr {max($largest, $hi - $position)}]
    }
    return $largest
}

# Count the contacts of a ring on each side of the device box and measure
# the longest bare stretch along each side, over the ring outline, that
# faces the box
proc guard::side_gaps {contacts box outline} {
    variable sides
    lassign $box bx0 by0 bx1 by1
    lassign $outline rx0 ry0 rx1 ry1
    set result [dict create]
    foreach side $sides {
        set count 0
        set covered {}
        foreach rect $contacts {
            if {$side ni [contact_sides $rect $box]} {
                continue
            }
            incr count
            lassign $rect x0 y0 x1 y1
            if {$side in {left right}} {
                lappend covered [list $y0 $y1]
            } else {
                lappend covered [list $x0 $x1]
            }
        }
        if {$side in {left right}} {
            set gap [largest_gap $covered $ry0 $ry1 $by0 $by1]
        } else {
            set gap [largest_gap $covered $rx0 $rx1 $bx0 $bx1]
        }
        dict set result $side [list $count $gap]
    }
    return $result
}

# Convert a length in um to whole internal units, rounding down
proc guard::to_units {length unit} {
    return [expr {int(floor($length / $unit + 1e-6))}]
}

# Judge the contacts of one ring: every side needs contacts, and the worst
# side's longest bare stretch must stay within the limit
proc guard::contact_reason {gaps limit unit} {
    variable sides
    set bare {}
    set worst ""
    set largest -1
    foreach side $sides {
        lassign [dict get $gaps $side] count gap
        if {$count == 0} {
            lappend bare $side
        }
        if {$gap > $largest} {
            set worst $side
            set largest $gap
        }
    }
    if {$bare ne ""} {
        return "ring has no contacts on its [join $bare { and }] side"
    }
    if {$largest > [to_units $limit $unit]} {
        return [format "ring has a %.3f um contact gap on its %s side, over the %.3f um limit" \
            [expr {$largest * $unit}] $worst $limit]
    }
    return ""
}
