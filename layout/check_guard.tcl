# Guard ring check

namespace eval guard {}

proc guard::say {text} {
    puts "guard $text"
    flush stdout
}

proc guard::um {value} {
    format %.3f [magic::i2u $value]
}

proc guard::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# Return the paint layers of an instance and everything below it
proc guard::instance_layers {id} {
    select clear
    select cell $id
    select flat
    set layers [lindex [what -list] 0]
    select clear
    return $layers
}

# Return the top-level label texts on the net under one contact, and how
# many top-level labels on it read net
proc guard::net_labels {contact top_labels net} {
    variable contact_layer
    lassign $contact x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    set y [expr {($y0 + $y1) / 2}]
    select clear
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select area $contact_layer
    if {$contact_layer ni [lindex [what -list] 0]} {
        error "no $contact_layer found at [um $x] [um $y] um where the saved layout has one"
    }
    select clear
    select net
    set names {}
    set count 0
    foreach label [lindex [what -list] 1] {
        lassign $label text layer owner
        if {$text in $top_labels && $text ni $names} {
            lappend names $text
        }
        if {$text eq $net && $owner eq ""} {
            incr count
        }
    }
    select clear
    return [list [lsort $names] $count]
}

# Check that a ring is on the net and reaches every label of it, so that a
# label of its own on an island cannot stand in for the supply
proc guard::net_reason {id contact top_labels net total} {
    lassign [net_labels $contact $top_labels $net] names count
    if {$names eq ""} {
        say "net: piece $id carries no top-level label"
        return "ring carries no label, not $net"
    }
    say "net: piece $id is on [join $names { and }], with $count of $total $net labels"
    if {$names ne [list $net]} {
        return "ring is on [join $names { and }], not $net alone"
    }
    if {$count < $total} {
        return "ring net holds $count of the $total $net labels"
    }
    return ""
}

proc guard::run {} {
    variable contact_layer
    set layout [setting GUARD_LAYOUT ""]
    set cell [setting GUARD_CELL ota]
    set pattern [setting GUARD_DEVICES pair_*]
    set net [setting GUARD_NET VSS]
    set alone [setting GUARD_ALONE 0]
    set max_gap [setting GUARD_MAX_GAP 2.0]
    set work [setting GUARD_WORK ""]
    if {![string is double -strict $max_gap] || $max_gap <= 0} {
        error "contact gap limit $max_gap is not a positive length"
    }
    units internal
    snap internal

    # Load the layout
    set layout [file normalize $layout]
    if {![file readable $layout]} {
        return "layout $layout cannot be read"
    }
    load [file rootname $layout] -silent
    if {[cellname list exists $cell] eq "0"} {
        return "no cell $cell in $layout"
    }
    load $cell -silent
    set lambda [tech lambda]
    set unit [magic::i2u 1]
    say "layout: $layout cell $cell"

    # Find device layers painted in the cell itself
    if {$cell eq [file rootname [file tail $layout]]} {
        set own_file $layout
    } else {
        set own_file [file join [file dirname $layout] $cell.mag]
    }
    if {![file readable $own_file]} {
        return "no file $cell.mag beside $layout"
    }
    set flat_layers [own_devices $own_file $lambda]
    if {$flat_layers eq ""} {
        say "flat: no device layers in cell $cell"
    } else {
        say "flat: [join $flat_layers { }] in cell $cell"
    }

    # Collect the top-level labels
    select top cell
    set whole [select bbox]
    select clear
    select no labels
    box values {*}$whole
    select area labels
    set top_labels {}
    set net_total 0
    foreach label [lindex [what -list] 1] {
        lassign $label text layer owner
        if {$owner ne ""} {
            continue
        }
        lappend top_labels $text
        if {$text eq $net} {
            incr net_total
        }
    }
    select clear
    select do labels
    if {$net ni $top_labels} {
        return "no label $net in cell $cell"
    }

    # Find the device box, and the boxes of the other devices
    set ids {}
    set box {}
    set others {}
    foreach id [cellname list childinst $cell] {
        set matched [string match $pattern $id]
        if {!$matched && !$alone} {
            continue
        }
        if {![is_device [instance_layers $id]]} {
            if {$matched} { say "instance: $id holds no device, left out" }
            continue
        }
        select cell $id
        lassign [select bbox] x0 y0 x1 y1
        select clear
        if {!$matched} {
            lappend others [list $id $x0 $y0 $x1 $y1]
            continue
        }
        if {$box eq ""} {
            set box [list $x0 $y0 $x1 $y1]
        } else {
            lassign $box bx0 by0 bx1 by1
            set box [list [expr {min($bx0, $x0)}] [expr {min($by0, $y0)}] \
                [expr {max($bx1, $x1)}] [expr {max($by1, $y1)}]]
        }
        lappend ids $id
    }
    if {$ids eq ""} {
        return "no device instance matches $pattern in $cell"
    }
    lassign $box bx0 by0 bx1 by1
    say "devices: [join $ids { }] in [um $bx0] [um $by0] [um $bx1] [um $by1] um"

    # Flatten a copy and read its tap back from disk
    set flat ${cell}_guard_flat
    for {set n 1} {[cellname list exists $flat] ne "0"} {incr n} {
        if {$n > 100} {
            error "no free name for the flattened copy"
        }
        set flat ${cell}_guard_flat$n
    }
    flatten $flat
    load $flat -silent
    cd $work
    save $flat
    set rects [read_tap [file join $work $flat.mag] $lambda]
    set contacts [dict get $rects $contact_layer]
    set count [llength [concat {*}[dict values $rects]]]
    if {$count == 0} {
        return "no p-tap in $cell"
    }

    # Check enclosure
    set found [find_rings $rects $box]
    say "tap: $count rectangles, [llength $contacts] contacts,\
        [llength [dict get $found pieces]] pieces"
    foreach leak [dict get $found leaks] {
        lassign $leak id x y
        say "enclosure: piece $id is open near [um $x] [um $y] um"
    }
    set rings [dict get $found rings]
    if {$rings eq ""} {
        if {[dict get $found candidates] == 0} {
            return "no ring around $pattern"
        }
        return "ring around $pattern is open"
    }

    # Keep only rings that hold no other device
    if {$alone} {
        set kept {}
        foreach id $rings {
            lassign [piece_outline $found $id] rx0 ry0 rx1 ry1
            set inside {}
            foreach other $others {
                lassign $other name x0 y0 x1 y1
                if {$x0 < $rx1 && $x1 > $rx0 && $y0 < $ry1 && $y1 > $ry0} { lappend inside $name }
            }
            if {$inside eq ""} {
                lappend kept $id
            } else {
                say "enclosure: piece $id also holds [join $inside { }]"
            }
        }
        if {$kept eq ""} {
            return "no ring around $pattern alone"
        }
        set rings $kept
    }

    # Check contacts and net of each closed ring, innermost first
    set reason ""
    foreach id $rings {
        say "enclosure: piece $id is closed around the devices"
        set own [piece_contacts $found $id $contacts]
        set gaps [side_gaps $own $box [piece_outline $found $id]]
        set parts {}
        dict for {side entry} $gaps {
            lassign $entry n gap
            lappend parts "$side $n gap [um $gap]"
        }
        say "contacts: piece $id has [join $parts {, }] um, limit [format %.3f $max_gap] um"
        set problem [contact_reason $gaps $max_gap $unit]
        if {$problem eq ""} {
            set problem [net_reason $id [lindex $own 0] $top_labels $net $net_total]
        }
        if {$problem eq ""} {
            return [device_reason $flat_layers $cell]
        }
        if {$reason eq ""} {
            set reason $problem
        }
    }
    return $reason
}

if {[catch {
    source [file join [file dirname [file normalize [info script]]] guard_lib.tcl]
    guard::run
} reason]} {
    set reason "check error: $reason"
}
if {$reason eq ""} {
    puts "guard ring: PASS"
    flush stdout
    exit 0
}
puts "guard ring: FAIL $reason"
flush stdout
exit 1
