# Guard ring test layouts

set out $::env(GUARD_CASES)
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root layout lib.tcl]
cd $out

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pad {name layer x y} {
    rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    label $name c $layer
}

# Place a cell with its origin at x y
proc place {id x y {cell pair_nfet}} {
    lassign $::corner($cell) dx dy
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $id
    select clear
}

# Save a helper cell and note its lower left corner for placing
proc finish_cell {cell} {
    save $cell
    select top cell
    lassign [box values] x0 y0
    set ::corner($cell) [list [magic::i2u $x0] [magic::i2u $y0]]
    select clear
    lappend ::helpers $cell
}

# Draw a p-tap ring whose tap centre line runs along x0 y0 x1 y1. Options:
# nocontact SIDES, split {SIDE FROM TO} (no contacts between two points of
# one side), sides SIDES (draw only these), gap SIDE (a 0.005 um cut through
# the tap), corner (the top strip shifted so it meets the right strip only
# at a corner).
proc ring {x0 y0 x1 y1 args} {
    set half 0.205
    set sides [dict create \
        bottom [list $x0 $y0 $x1 $y0] \
        top    [list $x0 $y1 $x1 $y1] \
        left   [list $x0 $y0 $x0 $y1] \
        right  [list $x1 $y0 $x1 $y1]]
    dict for {side line} $sides {
        if {[dict exists $args sides] && $side ni [dict get $args sides]} {
            continue
        }
        lassign $line ax ay bx by
        if {$ay == $by} {
            set tap [list [expr {$ax - $half}] [expr {$ay - $half}] [expr {$bx + $half}] [expr {$ay + $half}]]
            set cut [list [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$ay + 0.085}]]
            set li  [list [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$ay + 0.085}]]
            set m1  [list [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$ay + 0.145}]]
        } else {
            set tap [list [expr {$ax - $half}] [expr {$ay - $half}] [expr {$ax + $half}] [expr {$by + $half}]]
            set cut [list [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$ax + 0.085}] [expr {$by - 0.3}]]
            set li  [list [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$ax + 0.085}] [expr {$by + 0.085}]]
            set m1  [list [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$ax + 0.145}] [expr {$by + 0.145}]]
        }
        if {"corner" in $args && $side eq "top"} {
            lset tap 2 [expr {$x1 - $half}]
            lset tap 1 [expr {$y1 + $half}]
            lset tap 3 [expr {$y1 + 3 * $half}]
            lset cut 2 [expr {$x1 - 0.6}]
            lset cut 1 [expr {$y1 + $half + 0.12}]
            lset cut 3 [expr {$y1 + $half + 0.29}]
        }
        set cuts [list $cut]
        if {[dict exists $args split] && [lindex [dict get $args split] 0] eq $side} {
            lassign [dict get $args split] - from to
            if {$ay == $by} {
                set cuts [list [lreplace $cut 2 2 $from] [lreplace $cut 0 0 $to]]
            } else {
                set cuts [list [lreplace $cut 3 3 $from] [lreplace $cut 1 1 $to]]
            }
        }
        rect psd {*}$tap
        rect li {*}$li
        if {![dict exists $args nocontact] || $side ni [dict get $args nocontact]} {
            foreach piece $cuts {
                rect psc {*}$piece
            }
        }
        rect mcon {*}$cut
        rect m1 {*}$m1
    }

    # Cut the gap last so that it goes through every tap layer
    if {[dict exists $args gap]} {
        set line [dict get $sides [dict get $args gap]]
        lassign $line ax ay bx by
        set mx [expr {($ax + $bx) / 2.0}]
        set my [expr {($ay + $by) / 2.0}]
        if {$ay == $by} {
            box values ${mx}um [expr {$my - 1}]um [expr {$mx + 0.005}]um [expr {$my + 1}]um
        } else {
            box values [expr {$mx - 1}]um ${my}um [expr {$mx + 1}]um [expr {$my + 0.005}]um
        }
        erase psd
        erase psc
    }
}

# Draw the kit ring around its centre line and strap it to met1
proc kit_ring {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::subconn_guard_draw
    rect mcon [expr {$x0 + 0.3}] [expr {$y0 - 0.085}] [expr {$x1 - 0.3}] [expr {$y0 + 0.085}]
    rect m1 [expr {$x0 - 0.145}] [expr {$y0 - 0.145}] [expr {$x1 + 0.145}] [expr {$y0 + 0.145}]
}

# Draw a ring with the layout library's own procedure, which works in
# internal units
proc lib_ring {x0 y0 x1 y1} {
    set saved [units]
    units internal
    draw::tap_ring p $x0 $y0 $x1 $y1
    units {*}$saved
}

# Paint an nfet straight into the case cell, poly across diffusion
proc flat_nfet {x y} {
    rect ndiff [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect poly [expr {$x - 0.075}] [expr {$y - 0.45}] [expr {$x + 0.075}] [expr {$y + 0.45}]
}

# Label the ports, with VSS and VDD pads left and right of the ring
proc ports {} {
    pad VSS m1 -2.5 -2.0
    pad VDD m1 5.5 -2.0
    pad INP m1 0 3.5
    pad INN m1 2 3.5
    pad OUT m1 3.5 3.5
    pad IBIAS m1 -1.5 3.5
}

proc strap {net} {
    if {$net eq "VSS"} {
        rect m1 -2.5 -2.145 -1.0 -1.855
    } else {
        rect m1 3.0 -2.145 5.5 -1.855
    }
}

# Write each case to its own folder as ota.mag with copies of the helper
# cells, because a .mag file takes its cell name from the file name.
proc save_case {name} {
    save $name
    file mkdir $name
    file rename -force $name.mag [file join $name ota.mag]
    foreach cell $::helpers {
        file copy -force $cell.mag $name
    }
}

# Draw the input device and a ring cell once
set helpers {}
load pair_nfet -silent
box values 0 0 0 0
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 1 l 0.5 guard 0}]
finish_cell pair_nfet
load outer_ring -silent
ring -2.0 -5.5 4.0 2.8
finish_cell outer_ring

# Build the cases
set ring_pair {-1.0 -2.0 3.0 2.0}
set cases {
    good        {ring {*}$ring_pair; strap VSS}
    gap         {ring {*}$ring_pair gap right; strap VSS}
    corner      {ring {*}$ring_pair corner; strap VSS}
    notap       {strap VSS}
    bare_top    {ring {*}$ring_pair nocontact top; strap VSS}
    bare_left   {ring {*}$ring_pair nocontact left; strap VSS}
    on_vdd      {ring {*}$ring_pair; strap VDD}
    shorted     {ring {*}$ring_pair; strap VSS; strap VDD}
    floating    {ring {*}$ring_pair}
    only_a      {ring -1.0 -2.0 1.0 2.0; strap VSS}
    only_b      {ring 1.0 -2.0 3.0 2.0; rect m1 -2.5 -2.145 1.0 -1.855}
    kit         {kit_ring {*}$ring_pair; strap VSS}
    tail        {ring {*}$ring_pair; strap VSS; place tail 1.0 -4.0}
    outer       {ring {*}$ring_pair; strap VSS; place tail 1.0 -4.0; ring -2.0 -5.5 4.0 2.8}
    outer_only  {strap VSS; place tail 1.0 -4.0; ring -2.0 -5.5 4.0 2.8}
    outer_cell  {ring {*}$ring_pair; strap VSS; place tail 1.0 -4.0; place ring_outer 0 0 outer_ring}
    nested_tl   {ring {*}$ring_pair nocontact top; ring -1.7 -2.7 3.7 2.7 nocontact left; strap VSS}
    nested_lt   {ring {*}$ring_pair nocontact left; ring -1.7 -2.7 3.7 2.7 nocontact top; strap VSS}
    lib         {lib_ring -1.2 -2.2 3.2 2.2; strap VSS}
    corner_contacts {
        ring {*}$ring_pair nocontact {left right bottom top}
        rect psc -1.085 -2.085 -0.915 -1.915
        rect psc 2.915 1.915 3.085 2.085
        rect li -1.165 -2.085 -0.835 -1.915
        rect li 2.835 1.915 3.165 2.085
        strap VSS
    }
    gap_past    {ring {*}$ring_pair split {top 0.0 2.005}; strap VSS}
    gap_inside  {ring {*}$ring_pair split {top 0.0 1.995}; strap VSS}
    own_label   {ring {*}$ring_pair; pad VSS m1 1.0 2.0}
    extra_label {ring {*}$ring_pair; strap VSS; pad VSS m1 1.0 2.0}
    flat_inside {ring {*}$ring_pair; strap VSS; flat_nfet 1.0 0}
    flat_outside {ring {*}$ring_pair; strap VSS; flat_nfet 1.0 -4.0}
    ring_l      {ring {*}$ring_pair sides {left bottom}; strap VSS}
    ring_u      {ring {*}$ring_pair sides {left bottom right}; strap VSS}
}
foreach {name body} $cases {
    puts "making $name"
    load $name -silent
    place pair_a 0 0
    place pair_b 2.0 0
    ports
    eval $body
    save_case $name
}
foreach cell $helpers {
    file delete $cell.mag
}
quit -noprompt
