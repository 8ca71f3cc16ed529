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

cleanupTests
