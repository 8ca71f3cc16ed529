# Layout tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set built [file join $::root build reference]
set check [file join $::root layout check_dummies]
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# Make the changed copies of the built layout with Magic
set changes {left_missing right_missing left_three gate_open}
set change_log {}
foreach change $changes {
    puts "making the layout copy '$change'"
    set ::env(LAYOUT_SOURCE) $built
    set ::env(LAYOUT_CASE) [file join $::scratch layouts $change]
    set ::env(LAYOUT_CHANGE) $change
    catch {
        exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile \
            [file join $::cases layout make_layouts.tcl] </dev/null 2>@1
    } output
    append change_log $output
}
foreach name {LAYOUT_SOURCE LAYOUT_CASE LAYOUT_CHANGE} {
    unset ::env($name)
}

proc changed {change} {
    file join $::scratch layouts $change ota.mag
}

# Run the dummy check and return its exit status and last line
proc dummy_check {args} {
    try {
        set output [exec $::check {*}$args 2>@1]
        set status 0
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

proc listing {name} {
    file join $::cases layout $name.txt
}

test layout-generate {every changed layout copy is written} -body {
    set missing [lmap change $::changes {
        if {[file exists [changed $change]]} continue
        set change
    }]
    if {$missing ne ""} {
        lappend missing $::change_log
    }
    set missing
} -result {}

# Dummies in the built layout and in changed copies

test dummies-built {the built layout has two dummies at each end of every pair row} -body {
    dummy_check [file join $::built ota.mag]
} -result {0 {dummies: PASS}}

test dummies-left-missing {one dummy less at the left end fails} -body {
    dummy_check [changed left_missing]
} -result {1 {dummies: FAIL pair_0 has 1 dummy at its left end, not 2}}

test dummies-right-missing {one dummy less at the right end fails} -body {
    dummy_check [changed right_missing]
} -result {1 {dummies: FAIL pair_0 has 1 dummy at its right end, not 2}}

test dummies-left-three {a third finger on VSS at the left end fails} -body {
    dummy_check [changed left_three]
} -result {1 {dummies: FAIL pair_0 has 3 dummies at its left end, not 2}}

test dummies-gate-open {dummy gates cut off from VSS fail} -body {
    dummy_check [changed gate_open]
} -result {1 {dummies: FAIL pair_0 has 0 dummies at its left end, not 2}}

test dummies-no-layout {a missing layout fails} -body {
    dummy_check [file join $::scratch none ota.mag]
} -result [list 1 "dummies: FAIL layout [file join $::scratch none ota.mag] not found"]

test dummies-no-rows {a layout without matching rows fails} -body {
    dummy_check [file join $::built ota.mag] --devices nothing_*
} -result {1 {dummies: FAIL no row instance in the listing}}

# Dummy count on written listings

test dummies-list-two-rows {two good rows listed out of order pass} -body {
    dummy_check --list [listing two_rows]
} -result {0 {dummies: PASS}}

test dummies-list-second-row {a short right end in the second row fails} -body {
    dummy_check --list [listing second_row_short]
} -result {1 {dummies: FAIL pair_1 has 1 dummy at its right end, not 2}}

test dummies-list-inner {a gate on VSS inside a row fails} -body {
    dummy_check --list [listing inner_gate]
} -result {1 {dummies: FAIL pair_0 has 1 transistor with its gate on VSS inside the row}}

test dummies-list-empty-row {a row without transistors fails} -body {
    dummy_check --list [listing empty_row]
} -result {1 {dummies: FAIL pair_1 holds no transistor}}

test dummies-list-only {a row of dummies alone fails} -body {
    dummy_check --list [listing only_dummies]
} -result {1 {dummies: FAIL pair_0 holds only transistors with their gates on VSS}}

test dummies-list-garbled {a garbled line fails} -body {
    dummy_check --list [listing garbled]
} -result {1 {dummies: FAIL cannot read line 4: device pair_0 3.O00 INN}}

test dummies-list-no-end {a listing cut short fails} -body {
    dummy_check --list [listing no_end]
} -result {1 {dummies: FAIL the listing has no end line}}

test dummies-list-count {an end line with the wrong count fails} -body {
    dummy_check --list [listing short_count]
} -result {1 {dummies: FAIL the end line counts 7 transistors, the listing holds 6}}

test dummies-list-missing {a missing listing fails} -body {
    dummy_check --list [listing none]
} -result [list 1 "dummies: FAIL listing [listing none] cannot be read"]

# Dummies in the schematic

# Return the reference sizes with another input pair
proc resized {w l m} {
    set devices [dict get [yardsizer::read_sizes reference] devices]
    foreach name {M1 M2} {
        dict set devices $name w $w
        dict set devices $name l $l
        dict set devices $name m $m
    }
    return $devices
}

test emit-dummies-reference {the reference pair is one even row, so four dummies sit on the tail} -body {
    yardsizer::pair_dummies [dict get [yardsizer::read_sizes reference] devices]
} -result {MD 4 MDA 0 MDB 0}

test emit-dummies-odd {an odd row ends on drains, so one inner dummy sits on F1 and one on F2} -body {
    yardsizer::pair_dummies [resized 4 1 7]
} -result {MD 2 MDA 1 MDB 1}

test emit-netlist {the built netlist holds the tail dummies at the size of M1 and leaves out lines with m=0} -body {
    set channel [open [file join $::built ota.spice]]
    set text [read $channel]
    close $channel
    set pair [dict get [yardsizer::read_sizes reference] devices M1]
    set expected "XMD TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=[dict get $pair w] l=[dict get $pair l] m=4"
    expr {[regexp -all -inline -line {^XMD\S* .*$} $text] eq [list $expected]}
} -result 1

# Finger netlist with sa and sb

# Write a case folder with the built sizes and another input pair
proc case_folder {name w l m} {
    set folder [file join $::scratch cases $name]
    file mkdir $folder
    file copy -force [file join $::built sizes.json] $folder
    set channel [open [file join $::built ota.params.tcl]]
    set text [read $channel]
    close $channel
    foreach device {M1 M2} {
        regsub -line "^set device\\($device\\) .*$" $text \
            "set device($device) {type nfet w $w l $l m $m}" text
    }
    set channel [open [file join $folder ota.params.tcl] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Run the generator and return its exit status and output
proc fingers {folder out} {
    set status [catch {exec tclsh [file join $::root layout pair_fingers.tcl] $folder $out 2>@1} output]
    puts $output
    return [list $status $output]
}

# Read the finger lines of one subcircuit as rows of {gate sa sb w l nets}
proc finger_rows {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "\\.subckt $name \[^\\n\]*\\n(.*?)\\.ends $name" $text -> body]} {
        error "no subcircuit $name in $path"
    }
    set rows {}
    foreach line [split [string trim $body] \n] {
        if {![regexp {^Xr(\d+)f(\d+) (\S+) (\S+) (\S+) VSS sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) sa=(\S+) sb=(\S+)$} \
                $line -> r f left gate right w l sa sb]} {
            error "cannot read $line"
        }
        dict lappend rows $r [list $gate $sa $sb $w $l [list $left $right]]
    }
    return $rows
}

# Check every row: dummies at both ends, and sa + sb + l the same for every finger
proc row_problems {rows dummies m} {
    set problems {}
    set counts {}
    dict for {r fingers} $rows {
        set gates [lmap finger $fingers {lindex $finger 0}]
        set ends [concat [lrange $gates 0 $dummies-1] [lrange $gates end-[expr {$dummies - 1}] end]]
        if {$dummies > 0 && $ends ne [lrepeat [expr {2 * $dummies}] VSS]} {
            lappend problems "row $r ends in $ends"
        }
        set inner [lrange $gates $dummies end-$dummies]
        if {"VSS" in $inner} {
            lappend problems "row $r has VSS inside"
        }
        lassign [lindex $fingers 0] gate sa sb w l
        if {abs($sa - 0.29) > 1e-6} {
            lappend problems "row $r starts at sa $sa"
        }
        set span [draw::strip_width [llength $fingers] $l]
        foreach finger $fingers {
            lassign $finger gate sa sb w l
            if {abs($sa + $sb + $l - $span) > 1e-3} {
                lappend problems "row $r: sa $sa + sb $sb + l $l is not $span"
            }
            dict incr counts $gate
        }
    }
    foreach gate {INN INP} {
        if {![dict exists $counts $gate] || [dict get $counts $gate] != $m} {
            lappend problems "$gate has [dict get $counts $gate] fingers, not $m"
        }
    }
    return $problems
}

source [file join $::root layout lib.tcl]

test fingers-reference {the reference pair gives one finger line each, sa and sb spanning the strip} -body {
    set out [file join $::scratch fingers_reference.spice]
    lassign [fingers $::built $out] status output
    if {$status} {
        return $output
    }
    set m [dict get [yardsizer::read_sizes reference] devices M1 m]
    list [row_problems [finger_rows $out pair_dummies] 2 $m] [row_problems [finger_rows $out pair_bare] 0 $m] \
        [dict size [finger_rows $out pair_dummies]]
} -result {{} {} 1}

test fingers-rows {a pair of 41 fingers at l = 1 um in several rows agrees with the schematic dummies} -body {
    set folder [case_folder rows 4 1 41]
    set out [file join $folder pair_fingers.spice]
    lassign [fingers $folder $out] status output
    if {$status} {
        return $output
    }
    set rows [finger_rows $out pair_dummies]

    # count the dummies by the net of their inner column, as emit does
    set counts {MD 0 MDA 0 MDB 0}
    dict for {r fingers} $rows {
        foreach finger $fingers {
            lassign $finger gate sa sb w l nets
            if {$gate ne "VSS"} {
                continue
            }
            set inner [lsearch -all -inline -not $nets TAIL]
            dict incr counts [dict get {TAIL MD F1 MDA F2 MDB} [expr {$inner eq "" ? "TAIL" : [lindex $inner 0]}]]
        }
    }
    list [row_problems $rows 2 41] [expr {[dict size $rows] > 1}] \
        [expr {$counts eq [yardsizer::pair_dummies [resized 4 1 41]]}]
} -result {{} 1 1}

test fingers-no-sizes {a case folder without sizes.json fails} -body {
    set folder [file join $::scratch cases bare]
    file mkdir $folder
    file copy -force [file join $::built ota.params.tcl] $folder
    lassign [fingers $folder [file join $folder out.spice]] status output
    list $status [string match "*cannot read*sizes.json*" $output] [file exists [file join $folder out.spice]]
} -result {1 1 0}

# Stress effect in the model and in the pair

# Run a deck in its own folder and return its name = value lines
proc run_deck {name text} {
    set folder [file join $::scratch runs $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    puts "running ngspice on $name"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} output
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) += +(\S+)$} [string trim $line] -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return [list $values $output]
}

# Run pair_lod.sp on a finger netlist and return the two offsets in mV
proc pair_offsets {fingers} {
    set channel [open [file join $::root benches pair_lod.sp]]
    set bench [read $channel]
    close $channel
    set bench [string map [list {$ROOT/build/reference/pair_fingers.spice} $fingers {$ROOT} $::root] $bench]
    set text [join [list "* pair_lod at tt, 27 C" ".lib \"$::models\" tt" ".temp 27" $bench] \n]
    lassign [run_deck pair_lod $text] values output
    foreach key {offset_dummies_mv offset_bare_mv} {
        if {![dict exists $values $key]} {
            error "ngspice printed no $key:\n[join [lrange [split $output \n] end-15 end] \n]"
        }
    }
    return [list [dict get $values offset_dummies_mv] [dict get $values offset_bare_mv]]
}

test lod-model {nfet_01v8 takes sa and sb in um: an end finger has the higher threshold} -body {
    set text [join [list "* lod probe" ".lib \"$::models\" tt" ".temp 27" \
        "vg g 0 0.9" "vd d 0 1.5" "vs s 0 0.27" \
        "xend d g s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 sa=0.29 sb=20" \
        "xinner d g s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 sa=10 sb=10" \
        ".control" "set num_threads=1" "op" \
        "let vth_end = @m.xend.msky130_fd_pr__nfet_01v8\[vth\]" \
        "let vth_inner = @m.xinner.msky130_fd_pr__nfet_01v8\[vth\]" \
        "print vth_end vth_inner" ".endc" ".end"] \n]
    lassign [run_deck lod_model $text] values output
    if {![dict exists $values vth_end] || ![dict exists $values vth_inner]} {
        return $output
    }
    set shift [expr {1e3 * ([dict get $values vth_end] - [dict get $values vth_inner])}]
    puts [format "threshold: end finger %.1f mV, inner finger %.1f mV, shift %.1f mV" \
        [expr {1e3 * [dict get $values vth_end]}] [expr {1e3 * [dict get $values vth_inner]}] $shift]
    expr {$shift > 5 && $shift < 30}
} -result 1

test lod-offset {the built pair's offset from the stress of its fingers is below 0.5 mV} -body {
    set out [file join $::scratch fingers_lod.spice]
    lassign [fingers $::built $out] status output
    if {$status} {
        return $output
    }
    lassign [pair_offsets $out] with without
    puts [format "built pair: offset at tt, 27 C: %.3f mV with dummies, %.3f mV without" $with $without]
    expr {abs($with) < 0.5}
} -result 1

# A pair of 12 fingers a side in one row (4 um x 0.5 um, the first sizing)
# puts M1 at both row ends, which the review found to cost 1.9 mV. A pair
# whose row ends on M1 and M2 cancels the stress without dummies.
test lod-offset-ends {a 12-finger pair has an offset above 1 mV without dummies and below 0.5 mV with them} -body {
    set folder [case_folder ends 4 0.5 12]
    set out [file join $folder pair_fingers.spice]
    lassign [fingers $folder $out] status output
    if {$status} {
        return $output
    }
    lassign [pair_offsets $out] with without
    puts [format "12-finger pair: offset at tt, 27 C: %.3f mV with dummies, %.3f mV without" $with $without]
    list [expr {abs($with) < 0.5}] [expr {abs($without) > 1.0}]
} -result {1 1}

test lod-no-fingers {a missing finger netlist gives no offset} -body {
    pair_offsets [file join $::scratch none.spice]
} -returnCodes error -match glob -result {ngspice printed no offset_dummies_mv*}

cleanupTests
