# Hall bias: mirror lines of the case block and the emitted dummies

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# case block

test hall_bias-case-lines {the reference case lays the mirror out in five lines} -body {
    dict get [yardsizer::hall_bias_block reference] mirror_lines
} -result 5

test hall_bias-case-one-line {a mirror in one line is taken} -body {
    dict get [yardsizer::hall_bias_block [edited_case one_line "    mirror_lines 5\n" "    mirror_lines 1\n"]] mirror_lines
} -result 1

test hall_bias-case-no-line {a mirror in no line is refused} -body {
    yardsizer::hall_bias_block [edited_case no_line "    mirror_lines 5\n" "    mirror_lines 0\n"]
} -returnCodes error -match glob -result {*mirror_lines must be a positive integer, not '0'*}

test hall_bias-case-fraction {a fraction of a line is refused} -body {
    yardsizer::hall_bias_block [edited_case fraction "    mirror_lines 5\n" "    mirror_lines 2.5\n"]
} -returnCodes error -match glob -result {*mirror_lines must be a positive integer, not '2.5'*}

test hall_bias-case-garbled {a line count that is no number is refused} -body {
    yardsizer::hall_bias_block [edited_case garbled "    mirror_lines 5\n" "    mirror_lines five\n"]
} -returnCodes error -match glob -result {*mirror_lines must be a positive integer, not 'five'*}

test hall_bias-case-missing {a case without mirror lines is refused} -body {
    yardsizer::hall_bias_block [edited_case missing "    mirror_lines 5\n" ""]
} -returnCodes error -match glob -result {*hall_bias has no 'mirror_lines'*}

# emitted netlist

test hall_bias-emit-dummies {the built netlist holds two dummy fingers at both ends of every mirror line, at the size of MR and on VDD} -body {
    set channel [open [file join $::root build reference hall_bias.spice]]
    set text [read $channel]
    close $channel
    regexp -line {^XMR \S+ \S+ \S+ \S+ (\S+) (w=\S+ l=\S+)} $text -> model size
    regexp -line {^XMDM (\S+ \S+ \S+ \S+) (\S+) (w=\S+ l=\S+) m=(\S+)$} $text -> nets dummy_model dummy_size m
    list $nets [expr {$dummy_model eq $model}] [expr {$dummy_size eq $size}] $m
} -result {{VDD VDD VDD VDD} 1 1 20}

# switch lines of the built layout

source [file join $::root layout lib.tcl]

# Read the instances of a saved cell as id to {cell x y} in um
proc mag_uses {path} {
    set channel [open $path]
    set uses {}
    set id ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^use (\S+) +(\S+)} $line -> cell id]} {
            continue
        }
        if {$id ne "" && [regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $line -> x y]} {
            dict set uses $id [list $cell [draw::um $x] [draw::um $y]]
            set id ""
        }
    }
    close $channel
    return $uses
}

# Read the paint of a saved cell as layer to a list of {x0 y0 x1 y1} in um
proc mag_paint {path} {
    set channel [open $path]
    set paint {}
    set layer ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend paint $layer [lmap value [list $x0 $y0 $x1 $y1] {draw::um $value}]
        }
    }
    close $channel
    return $paint
}

# List the switches of a parameter file, the devices on a plate of its
# first MiM array, as kind to {name l m} in netlist order
proc plate_switches {path} {
    set params [interp create]
    $params eval [list source $path]
    set unit [$params eval {set capacitor([lindex $capacitor_order 0])}]
    set plates [list [dict get $unit top] [dict get $unit bottom]]
    set switches {n {} p {}}
    foreach name [$params eval {set device_order}] {
        set entry [$params eval [list set device($name)]]
        if {[dict get $entry d] in $plates || [dict get $entry s] in $plates} {
            dict lappend switches [dict get $entry type] [list $name [dict get $entry l] [dict get $entry m]]
        }
    }
    interp delete $params
    return $switches
}

# The generator packs the switches in netlist order into an n line and a p
# line above it, both from one x, and places them over the array, centred
# on the plate exits (metal4 for the top plate, metal2 up to a via2 for the
# bottom plate).
test hall_bias-switch-lines {the n switches lie in one line and the p switches in one line above it, in netlist order from one x, over the array and centred on its plate exits} -body {
    set built [file join $::root build reference]
    set lines [plate_switches [file join $built hall_bias.params.tcl]]
    set uses [mag_uses [file join $built hall_bias.mag]]
    lassign [lrange [dict get $uses cr] 1 2] array_x array_y
    set paint [mag_paint [file join $built hall_bias_cr.mag]]
    set array_top [tcl::mathfunc::max {*}[lmap box [dict values [dict remove $paint checkpaint]] {
        tcl::mathfunc::max {*}[lmap rect $box {lindex $rect 3}]
    }]]

    # take each plate exit as the highest via of its kind
    set exits {}
    foreach layer {via3 via2} {
        set top [lindex [lsort -real -index 1 [dict get $paint $layer]] end]
        lappend exits [expr {$array_x + ([lindex $top 0] + [lindex $top 2]) / 2.0}]
    }
    set middle [expr {([lindex $exits 0] + [lindex $exits 1]) / 2.0}]
    puts [format "  array top %.2f um, plate exits at %.2f and %.2f um" \
        [expr {$array_y + $array_top}] {*}$exits]

    # measure each line
    set problems {}
    set starts {}
    set ys {}
    set widest {}
    dict for {kind parts} $lines {
        set xs {}
        foreach part $parts {
            lassign $part name l m
            lassign [dict get $uses $name] - x y
            if {[llength $xs] && $y != [lindex $ys end]} {
                lappend problems "$name is not in the $kind line"
            }
            if {[llength $xs] && $x <= [lindex $xs end]} {
                lappend problems "$name is not right of the switch before it"
            }
            if {![llength $xs]} {
                lappend ys $y
            }
            lappend xs $x
        }
        lappend starts [lindex $xs 0]
        set left [expr {[lindex $xs 0] - $draw::exit_offset - 0.2}]
        set right [expr {[lindex $xs end] + [draw::strip_width $m $l]}]
        puts [format "  %s line: %s at y %.2f um, %.2f to %.2f um" $kind \
            [join [lmap part $parts {lindex $part 0}]] [lindex $ys end] $left $right]
        if {$widest eq "" || $right - $left > [lindex $widest 1] - [lindex $widest 0]} {
            set widest [list $left $right]
        }
    }
    if {[lindex $ys 1] <= [lindex $ys 0]} {
        lappend problems "the p line is not above the n line"
    }
    if {[lindex $starts 0] != [lindex $starts 1]} {
        lappend problems "the lines start at [join $starts { and }] um"
    }

    # allow for the poly of the n line, 0.13 um below its diffusion
    if {[lindex $ys 0] - 0.13 <= $array_y + $array_top} {
        lappend problems "the n line reaches down into the array"
    }
    set centre [expr {([lindex $widest 0] + [lindex $widest 1]) / 2.0}]
    if {abs($centre - $middle) > 0.5} {
        lappend problems [format "the switches are centred at %.2f um, not on the exits at %.2f um" $centre $middle]
    }
    set problems
} -result {}

cleanupTests
