# Pair layouts with one dummy changed

set source $::env(LAYOUT_SOURCE)
set out $::env(LAYOUT_CASE)
set change $::env(LAYOUT_CHANGE)
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
foreach path [list [file join $root layout lib.tcl] [file join $root layout plan.tcl] \
        [file join $source ota.params.tcl]] {
    source $path
}

# read the geometry of the first pair row
lassign [lindex [pair_rows] 0] w l columns gates bars
set last [expr {[llength $gates] - 1}]

proc area {action layer x0 y0 x1 y1} {
    box values [draw::u $x0] [draw::u $y0] [draw::u $x1] [draw::u $y1]
    $action $layer
}

# copy the built layout
file mkdir $out
foreach path [glob -directory $source *.mag] {
    file copy -force $path $out
}
cd $out
units internal
snap internal
load ota_pair_0 -silent

# change one dummy
switch -- $change {
    left_missing {
        set x [draw::finger_x 0 $l]
        area erase poly $x -0.13 [expr {$x + $l}] [expr {$w + 0.13}]
    }
    right_missing {
        set x [draw::finger_x $last $l]
        area erase poly $x -0.13 [expr {$x + $l}] [expr {$w + 0.13}]
    }
    left_three {
        set x1 [draw::finger_x 1 $l]
        set x2 [draw::finger_x 2 $l]
        area erase poly $x2 [expr {$w + 0.13}] [expr {$x2 + $l}] [expr {$w + $draw::bar_gap}]
        area paint poly $x1 [expr {-$draw::bar_gap - $draw::bar_height}] [expr {$x2 + $l}] -0.13
    }
    gate_open {
        set xe [expr {-$draw::exit_offset - $draw::exit_pitch}]
        area erase mcon [expr {$xe - 0.2}] [expr {-$draw::bar_gap - $draw::bar_height}] \
            [expr {$xe + 0.2}] [expr {-$draw::bar_gap}]
    }
    default {
        error "unknown change $change"
    }
}
save ota_pair_0
puts "made $change in $out"
quit -noprompt
