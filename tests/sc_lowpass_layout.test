# SC low-pass layout: centroids of the MiM array

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv
source [file join $::root layout lib.tcl]

set pitch 5.8
set cross {{1 0} {0 1} {1 1} {2 1} {1 2}}

# Round offsets to 1e-9 um, so exact results compare as text
proc offsets {places {pitch 5.8} {centre {1 1}}} {
    lmap value [draw::centroid_offsets $places $pitch $centre] {format %.9f $value}
}

# centroid offsets

test centroid-symmetric {a point-symmetric placement sits on the centre} -body {
    offsets $::cross
} -result {0.000000000 0.000000000}

test centroid-corners {four corners around the centre sit on it} -body {
    offsets {{0 0} {2 2} {0 2} {2 0}}
} -result {0.000000000 0.000000000}

test centroid-moved-right {one unit of five moved a pitch right moves the centroid pitch/5 right} -body {
    offsets {{1 0} {0 1} {1 1} {3 1} {1 2}}
} -result [list [format %.9f [expr {5.8 / 5}]] 0.000000000]

test centroid-moved-down {one unit of five moved a pitch down moves the centroid pitch/5 down} -body {
    offsets {{1 -1} {0 1} {1 1} {2 1} {1 2}}
} -result [list 0.000000000 [format %.9f [expr {-5.8 / 5}]]]

test centroid-pitch {the offset scales with the pitch} -body {
    offsets {{1 0} {0 1} {1 1} {3 1} {1 2}} 4.0
} -result {0.800000000 0.000000000}

test centroid-single {one unit off the centre is offset by whole pitches} -body {
    offsets {{3 0}}
} -result {11.600000000 -5.800000000}

test centroid-missing {no places fail} -body {
    draw::centroid_offsets {} 5.8 {1 1}
} -returnCodes error -result {centroid: no places}

test centroid-garbled-place {a place that is no column and row fails} -body {
    draw::centroid_offsets {{1 1} {2 x}} 5.8 {1 1}
} -returnCodes error -result {centroid: place '2 x' is not a column and a row}

test centroid-short-place {a place with one number fails} -body {
    draw::centroid_offsets {{1 1} {2}} 5.8 {1 1}
} -returnCodes error -result {centroid: place '2' is not a column and a row}

test centroid-fraction {a place between columns fails} -body {
    draw::centroid_offsets {{1 1} {1.5 1}} 5.8 {1 1}
} -returnCodes error -result {centroid: place '1.5 1' is not a column and a row}

test centroid-bad-pitch {a pitch that is not positive fails} -body {
    draw::centroid_offsets $::cross 0 {1 1}
} -returnCodes error -result {centroid: pitch '0' is not a positive number}

test centroid-bad-centre {a centre without a row fails} -body {
    draw::centroid_offsets $::cross 5.8 {1}
} -returnCodes error -result {centroid: centre '1' is not a column and a row}

# built report

# Read the built centroid report as name to {units dx dy}
proc built_centroids {} {
    set path [file join $::root build reference sc_lowpass.centroid]
    set channel [open $path]
    set entries {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+) (\d+) (\S+) (\S+)$} $line -> name units dx dy]} {
            dict set entries $name [list $units $dx $dy]
        }
    }
    close $channel
    return $entries
}

test centroid-built-centred {CH, CC and CS of the built array sit exactly on the centre} -body {
    set entries [built_centroids]
    lmap name {CH CC CS} {
        lassign [dict get $entries $name] units dx dy
        list $name [expr {$dx == 0 && $dy == 0}]
    }
} -result {{CH 1} {CC 1} {CS 1}}

test centroid-built-cf {CF of the built array lies within a pitch of the centre} -body {
    lassign [dict get [built_centroids] CF] units dx dy
    expr {hypot($dx, $dy) < $::pitch}
} -result 1

test centroid-built-counts {the built array holds the counts of the parameter file} -body {
    source [file join $::root build reference sc_lowpass.params.tcl]
    set entries [built_centroids]
    lmap name {CH CC CS CF CD} {
        expr {[lindex [dict get $entries $name] 0] == [dict get $capacitor($name) m]}
    }
} -result {1 1 1 1 1}

# array pattern

source [file join $::root layout mim_pattern.tcl]

# Set up the reference array of 27 x 27 places with n units of CS, one
# spare dummy less for each unit past the first, and return its pattern
proc cs_pattern {n {dummies ""}} {
    if {$dummies eq ""} {
        set dummies [expr {136 - $n}]
    }
    set ::array [list cols 27 rows 27 dummies $dummies side 4]
    array unset ::capacitor
    set ::capacitor(CH) {w 4 l 4 m 52 top T bottom BH}
    set ::capacitor(CC) {w 4 l 4 m 16 top T bottom BC}
    set ::capacitor(CS) [list w 4 l 4 m $n top T bottom BS]
    set ::capacitor(CF) {w 4 l 4 m 637 top VG bottom OUT}
    set ::capacitor(CD) [list w 4 l 4 m $dummies top VSS bottom VSS]
    mim_pattern
}

# List the places of one capacitor as {column row}, sorted
proc places_of {pattern name} {
    set found {}
    dict for {key value} [dict get $pattern places] {
        if {$value eq $name} {
            lappend found [split $key ,]
        }
    }
    lsort -dictionary $found
}

# Count the units of every capacitor in a pattern
proc pattern_counts {pattern} {
    set counts {CH 0 CC 0 CS 0 CF 0 CD 0}
    dict for {key value} [dict get $pattern places] {
        dict incr counts $value
    }
    return $counts
}

# Tell whether a pattern holds every place of the array and ring exactly once
proc every_place_once {pattern} {
    set places [dict get $pattern places]
    set cols [dict get $pattern cols]
    set rows [dict get $pattern rows]
    for {set j 0} {$j <= $rows + 1} {incr j} {
        for {set i 0} {$i <= $cols + 1} {incr i} {
            if {![dict exists $places $i,$j]} {
                return 0
            }
        }
    }
    expr {[dict size $places] == ($cols + 2) * ($rows + 2)}
}

# Give the CS centroid offset from the centre in um, rounded
proc cs_centroid {pattern} {
    lmap value [draw::centroid_offsets [places_of $pattern CS] $::pitch [dict get $pattern centre]] {
        format %.4f $value
    }
}

test pattern-cs1-places {one CS unit takes the centre place, CC the eight places on each side} -body {
    set pattern [cs_pattern 1]
    list [places_of $pattern CS] [lmap place [places_of $pattern CC] {lindex $place 0}] [cs_centroid $pattern]
} -result {{{14 14}} {6 7 8 9 10 11 12 13 15 16 17 18 19 20 21 22} {0.0000 0.0000}}

test pattern-cs2-counts {two CS units keep the counts of the parameters} -body {
    set pattern [cs_pattern 2]
    list [pattern_counts $pattern] [every_place_once $pattern]
} -result {{CH 52 CC 16 CS 2 CF 637 CD 134} 1}

test pattern-cs2-places {two CS units take the centre place and its right neighbour, half a pitch right} -body {
    set pattern [cs_pattern 2]
    list [places_of $pattern CS] [cs_centroid $pattern]
} -result {{{14 14} {15 14}} {2.9000 0.0000}}

test pattern-cs2-cc {CC continues outward from two CS units on the centre row} -body {
    lmap place [places_of [cs_pattern 2] CC] {
        lassign $place i j
        expr {$j == 14 ? $i : "row $j"}
    }
} -result {6 7 8 9 10 11 12 13 16 17 18 19 20 21 22 23}

test pattern-cs2-spares {two CS units leave 22 spare dummies, 11 in the bottom row and 11 in the top row} -body {
    set pattern [cs_pattern 2]
    set rows {}
    foreach place [places_of $pattern CD] {
        lassign $place i j
        if {$i >= 1 && $i <= 27 && $j >= 1 && $j <= 27} {
            dict incr rows $j
        }
    }
    set rows
} -result {1 11 27 11}

test pattern-cs3-counts {three CS units keep the counts of the parameters} -body {
    set pattern [cs_pattern 3]
    list [pattern_counts $pattern] [every_place_once $pattern]
} -result {{CH 52 CC 16 CS 3 CF 637 CD 133} 1}

test pattern-cs3-places {three CS units sit around the centre place, their centroid on the centre} -body {
    set pattern [cs_pattern 3]
    list [places_of $pattern CS] [cs_centroid $pattern]
} -result {{{13 14} {14 14} {15 14}} {0.0000 0.0000}}

test pattern-cs3-cc {CC continues outward from three CS units on the centre row} -body {
    lmap place [places_of [cs_pattern 3] CC] {
        lassign $place i j
        expr {$j == 14 ? $i : "row $j"}
    }
} -result {5 6 7 8 9 10 11 12 16 17 18 19 20 21 22 23}

test pattern-cs4 {four CS units take the centre place, one left and two right} -body {
    set pattern [cs_pattern 4]
    list [pattern_counts $pattern] [every_place_once $pattern] [places_of $pattern CS] [cs_centroid $pattern]
} -result {{CH 52 CC 16 CS 4 CF 637 CD 132} 1 {{13 14} {14 14} {15 14} {16 14}} {2.9000 0.0000}}

test pattern-cs-row-full {eleven CS units and sixteen CC units fill the centre row} -body {
    set pattern [cs_pattern 11]
    list [lindex [places_of $pattern CC] 0] [lindex [places_of $pattern CC] end] [every_place_once $pattern]
} -result {{1 14} {27 14} 1}

test pattern-cs-row-over {twelve CS units and sixteen CC units do not fit the centre row} -body {
    cs_pattern 12
} -returnCodes error -result {CS and CC need 28 places on the centre row, which has 27}

test pattern-cs-none {no CS unit fails} -body {
    cs_pattern 0
} -returnCodes error -result {CS has 0 units, and the centre place needs one}

test pattern-cs-garbled {a CS count that is no number fails} -body {
    cs_pattern two 134
} -returnCodes error -result {CS has 'two' units}

test pattern-cs-dummies-kept {two CS units with the dummies of one fail} -body {
    cs_pattern 2 135
} -returnCodes error -result {CD has 135 units and the array 135 dummies, not 112 on the ring and 22 spare}

test pattern-cs-missing {a parameter file without CS fails} -body {
    cs_pattern 1
    unset ::capacitor(CS)
    mim_pattern
} -returnCodes error -result {the parameter file has no capacitor CS}

# channel of resistors that share a net

# Draw sc_lowpass in a scratch folder from the built parameters with one
# more resistor, RX from HALLN to VREF, so VREF has at least two resistor
# ends. Returns the generator's status, its last report and the nets of
# every resistor of the parameters, each pair sorted.
proc shared_net_layout {folder} {
    set built [file join $::root build reference]
    file mkdir $folder
    foreach path [concat [glob -directory $built ota*.mag clockgen*.mag] \
            [file join $built ota.spice] [file join $built clockgen.spice]] {
        file copy -force $path $folder
    }
    set channel [open [file join $built sc_lowpass.params.tcl]]
    set text [read $channel]
    close $channel
    append text "set resistor(RX) {w 0.35 l 0.51 a HALLN b VREF}\nlappend resistor_order RX\n"
    set params [file join $folder sc_lowpass.params.tcl]
    set channel [open $params w]
    puts -nonewline $channel $text
    close $channel

    # list the nets that every resistor must join
    set reader [interp create]
    $reader eval [list source $params]
    set expected [lsort [lmap name [$reader eval {set resistor_order}] {
        set entry [$reader eval [list set resistor($name)]]
        lsort [list [dict get $entry a] [dict get $entry b]]
    }]]
    interp delete $reader

    puts "  drawing sc_lowpass with RX in $folder"
    set ::env(PARAMS) $params
    set ::env(OUT) $folder
    set status [catch {exec -ignorestderr magic -dnull -noconsole -rcfile $::rcfile \
        [file join $::root layout sc_lowpass.tcl] </dev/null 2>@1} output]
    unset ::env(PARAMS) ::env(OUT)
    return [list $status [lindex [lsearch -all -inline [split $output \n] "sc_lowpass: *"] end] $expected]
}

# Extract a saved layout flat and list the nets of each xhigh_po resistor
proc resistor_nets {folder cell} {
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel [join [list "load $cell" "extract all" "ext2spice lvs" "ext2spice hierarchy off" \
        "ext2spice -o [file join $folder extracted.spice]" "quit -noprompt"] \n]
    close $channel
    set old [pwd]
    cd $folder
    catch {exec -ignorestderr magic -dnull -noconsole -rcfile $::rcfile $script </dev/null 2>@1}
    cd $old
    set channel [open [file join $folder extracted.spice]]
    set nets {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_0p35 } $line -> a b]} {
            lappend nets [lsort [list $a $b]]
        }
    }
    close $channel
    return [lsort $nets]
}

set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# The resistors are placed first from the left, so the first resistor end
# on a net lies left of every other drop of that net, and the channel bus
# must reach it as well as the later ends.
test channel-shared-net {every resistor end joins the channel bus of its net when two resistors share VREF} -body {
    set folder [file join $::scratch shared_net]
    lassign [shared_net_layout $folder] status last expected
    puts "  generator: $last"
    set nets [resistor_nets $folder sc_lowpass]
    puts "  resistor nets: $nets"
    list $status [expr {$nets eq $expected ? "as drawn" : "expected $expected"}]
} -result {0 {as drawn}}

cleanupTests
