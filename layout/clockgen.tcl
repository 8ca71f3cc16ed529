# Clock generator layout

set cell_name clockgen

proc say {text} {
    puts stdout "clockgen: $text"
    flush stdout
}


proc main {} {
    global env ports device device_order line_gap ring_width

    set here [file dirname [file normalize [info script]]]
    uplevel #0 [list source [file join $here lib.tcl]]
    uplevel #0 [list source [file join $here rows.tcl]]
    set params [open_generator clockgen]
    set out [pwd]
    if {![info exists ports] || ![array exists device]} {
        error "$params sets no ports or no devices"
    }

    # keep the netlist order, so neighbours in a chain sit side by side
    if {![info exists device_order] || [llength $device_order] != [array size device]} {
        error "$params lists its devices out of order"
    }
    set parts [device_parts $device_order]

    # draw device cells
    set limit [draw::pick_limit 20.0 [list ::outline $parts {}]]
    say "drawing [llength $parts] device cells, lines up to [format %.1f $limit] um"
    set lines [concat [build_lines $parts n $limit] [build_lines $parts p $limit]]
    set trunk_x [trunk_places $lines]
    set width [expr {[tcl::mathfunc::max {*}[dict values $trunk_x]] + 0.5}]
    foreach line $lines {
        set width [expr {max($width, [lindex $line 2] + 0.2)}]
    }
    set width [expr {ceil($width * 10) / 10.0}]

    draw::new_cell clockgen

    stack_lines clockgen $lines $trunk_x $width 0.0 {} $ports $out
}

if {[catch main message]} {
    puts stderr "clockgen: $message"
    exit 1
}
exit 0
