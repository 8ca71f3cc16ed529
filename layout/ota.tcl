# OTA layout generator

proc say {text} {
    puts stdout "ota: $text"
    flush stdout
}

set ports {VDD VSS INP INN OUT IBIAS}
set probes {TAIL F1 F2 N1 O1 S1 S2 PB PC NC}

proc main {} {
    global env ports probes line_gap ring_width

    set here [file dirname [file normalize [info script]]]
    foreach name {lib.tcl plan.tcl} {
        uplevel #0 [list source [file join $here $name]]
    }
    foreach var {PARAMS OUT} {
        if {![info exists env($var)]} {
            error "set $var in the environment"
        }
    }
    set out [file normalize $env(OUT)]
    file mkdir $out
    uplevel #0 [list source [file normalize $env(PARAMS)]]
    cd $out

    # remove old results first, so a failed run leaves no GDS behind
    file delete ota.gds ota.mag {*}[glob -nocomplain ota_*.mag]
    units internal
    snap internal
    addpath $out

    # draw device cells
    set limit [pick_limit]
    say "drawing device cells, lines up to [format %.1f $limit] um"
    set lines [draw_parts [build_lines $limit]]

    # generate the zero resistor with the kit
    lassign [size_passive RZ] rz_l
    set rz [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 l $rz_l guard 0]
    cellname rename $rz ota_rz
    load ota_rz
    select top cell
    lassign [box values] rx0 ry0 rx1 ry1
    if {$ry1 <= $ry0} {
        error "the resistor generator drew nothing"
    }
    set rz_height [draw::um [expr {$ry1 - $ry0}]]
    save ota_rz

    # size the column for the widest line and every trunk
    set trunks [trunk_nets $lines]
    set trunk_x [trunk_places $trunks]
    set width [expr {[tcl::mathfunc::max {*}[dict values $trunk_x]] + 0.5}]
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
    }
    set width [expr {ceil($width * 10) / 10.0}]

    # draw the Miller cap cell
    lassign [size_passive CC] cap_w cap_l
    draw::new_cell ota_cc
    draw::rect m3 0 0 [expr {$cap_w + 0.4}] [expr {$cap_l + 0.4}]
    draw::rect mimcap 0.2 0.2 [expr {$cap_w + 0.2}] [expr {$cap_l + 0.2}]
    draw::rect m4 0.395 0.395 [expr {$cap_w + 0.005}] [expr {$cap_l + 0.005}]
    draw::rect mimcc 0.4 0.4 $cap_w $cap_l
    save ota_cc

    draw::new_cell ota

    # place the Miller cap under the column, where OUT lands on its bottom plate
    say "placing CC and RZ"
    set cx0 [expr {[dict get $trunk_x OUT] - 0.2}]
    set cy0 0.0
    draw::place ota_cc cc $cx0 $cy0

    # place the resistor under the O1 trunk
    set x_rz [dict get $trunk_x O1]
    draw::place ota_rz rz $x_rz [expr {$cy0 - [draw::um $ry0]}]
    set y_o1 [expr {$cy0 + $rz_height - 0.35}]
    draw::via1 $x_rz $y_o1
    draw::square m2 $x_rz $y_o1 0.2
    draw::via2 $x_rz $y_o1

    # take the far end up to met4 and over to the top plate
    set y_cz [expr {$cy0 + 0.35}]
    draw::via1 $x_rz $y_cz
    draw::square m2 $x_rz $y_cz 0.2
    draw::via2 $x_rz $y_cz
    draw::square m3 $x_rz $y_cz 0.25
    draw::via3 $x_rz $y_cz
    draw::label_bus CZ [list $y_cz [expr {$x_rz - 0.15}] [expr {$x_rz + 0.15}]]
    set x_mid [expr {$cx0 + 0.2 + $cap_w / 2.0}]
    set y_mid [expr {$cy0 + 0.2 + $cap_l / 2.0}]
    draw::rect m4 [expr {$x_rz - 0.25}] [expr {$y_cz - 0.25}] [expr {$x_mid + 0.25}] [expr {$y_cz + 0.25}]
    draw::rect m4 [expr {$x_mid - 0.25}] [expr {$y_cz - 0.25}] [expr {$x_mid + 0.25}] $y_mid
    set low [dict create O1 [expr {$y_o1 - 0.2}] OUT [expr {$cy0 + $cap_l}]]

    # stack the lines, with the pair ring and the well between
    say "placing [llength $lines] lines in a column [format %.1f $width] um wide"
    set y [expr {$cy0 + max($cap_l + 0.4, $rz_height) + 1.6}]
    set bus_at {}
    set line_buses {}
    set bar_taps {}
    set previous n
    foreach line $lines bar [tap_bars $lines] {
        lassign $line kind placed
        if {$kind eq "pair" && $previous ne "pair"} {
            set pair_ring_bottom [expr {$y + 0.2}]
            set y [expr {$pair_ring_bottom + $ring_width + 0.9}]
        }
        if {$kind eq "p" && $previous ne "p"} {
            if {$previous eq "pair"} {
                set pair_ring_top [expr {$y - $line_gap + 0.6}]
                set y [expr {$pair_ring_top + $ring_width + 1.2}]
            }
            set well_bottom $y
            set nring_bottom [expr {$y + 0.3}]
            set y [expr {$nring_bottom + $ring_width + 0.9}]
        }

        # tie the substrate or the well under a line far from the rings
        if {$bar} {
            set bar_y [expr {$y + 0.2}]
            set type [expr {$kind eq "p" ? "n" : "p"}]
            draw::tap_bar $type -0.5 $bar_y [expr {$width + 0.5}] [expr {$bar_y + $ring_width}]
            dict lappend bar_taps [expr {$kind eq "p" ? "VDD" : "VSS"}] [expr {$bar_y + $ring_width / 2.0}]
            set y [expr {$bar_y + $ring_width + 0.9}]
        }
        set bottom 0.0
        foreach info $placed {
            set bottom [expr {min($bottom, [lindex [dict get $info bbox] 1])}]
        }
        set base [expr {$y - $bottom}]
        lassign [draw::line $placed $base $trunk_x] top buses
        dict for {net bus} $buses {
            dict lappend bus_at $net $bus
        }
        lappend line_buses $buses
        set y [expr {$top + $line_gap}]
        set previous $kind
    }
    set nring_top [expr {$y - $line_gap + 0.6 + $ring_width}]
    set well_top [expr {$nring_top + 0.3}]

    # ring the input pair
    say "drawing rings"
    set ring_left [expr {-0.9 - $ring_width}]
    set ring_right [expr {$width + 0.9 + $ring_width}]
    draw::tap_ring p $ring_left $pair_ring_bottom $ring_right [expr {$pair_ring_top + $ring_width}]

    # draw the well and its tie ring
    draw::rect nwell [expr {$ring_left - 0.3}] $well_bottom [expr {$ring_right + 0.3}] $well_top
    draw::tap_ring n $ring_left $nring_bottom $ring_right $nring_top

    # run the trunks with a via at every bus of their net
    say "drawing trunks [join $trunks {, }]"
    set half [expr {$ring_width / 2.0}]
    set taps [dict create \
        VSS [list [expr {$pair_ring_bottom + $half}] [expr {$pair_ring_top + $half}]] \
        VDD [list [expr {$nring_bottom + $half}] [expr {$nring_top - $half}]]]
    dict for {net ys} $bar_taps {
        dict lappend taps $net {*}$ys
    }
    foreach net $trunks {
        set xt [dict get $trunk_x $net]
        set ys [lmap bus [dict get $bus_at $net] {lindex $bus 0}]
        foreach yb $ys {
            draw::via2 $xt $yb
        }
        if {[dict exists $taps $net]} {
            foreach yt [dict get $taps $net] {
                draw::m1_to_m3 $xt $yt
            }
            lappend ys {*}[dict get $taps $net]
        }
        if {[dict exists $low $net]} {
            lappend ys [dict get $low $net]
        }
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [tcl::mathfunc::max {*}$ys]
        draw::rect m3 [expr {$xt - 0.2}] [expr {$y0 - 0.2}] [expr {$xt + 0.2}] [expr {$y1 + 0.2}]
    }

    # ring everything and tie it to the lowest VSS bus
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    set ox0 [expr {[draw::um $bx0] - 1.0 - $ring_width}]
    set ox1 [expr {[draw::um $bx1] + 1.0 + $ring_width}]
    set oy0 [expr {[draw::um $by0] - 1.0 - $ring_width}]
    set oy1 [expr {[draw::um $by1] + 1.0 + $ring_width}]
    draw::tap_ring p $ox0 $oy0 $ox1 $oy1
    lassign [dict get [lindex $line_buses 0] VSS] y_vss vss_x0
    draw::rect m2 [expr {$ox0 + $half - 0.2}] [expr {$y_vss - 0.16}] $vss_x0 [expr {$y_vss + 0.16}]
    draw::via1 [expr {$ox0 + $half}] $y_vss

    # label ports in order, then inner nets for probing
    say "labelling"
    set index 1
    foreach net $ports {
        draw::label_bus $net [lindex [dict get $bus_at $net] 0]
        port make $index
        incr index
    }
    foreach net $probes {
        if {[dict exists $bus_at $net]} {
            draw::label_bus $net [lindex [dict get $bus_at $net] 0]
        }
    }

    draw::finish ota $out ::say
}

if {[catch main message]} {
    puts stderr "ota: $message"
    exit 1
}
exit 0
