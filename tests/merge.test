# Finger merge tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# merge a netlist given as lines and return the transistor lines
proc merged {args} {
    set text [join [concat [list ".subckt cell A B C VDD VSS"] $args [list ".ends"]] \n]
    set lines [yardsizer::merge_fingers $text]
    return [lsearch -all -inline -regexp $lines {^X}]
}

# the value of one parameter of a transistor line
proc field {line key} {
    if {![regexp "\\m$key=(\\S+)" $line -> value]} { return "none" }
    return $value
}

test merge-parallel {two fingers on the same nets become one instance with m 2 and the same total junctions} -body {
    set lines [merged \
        "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5" \
        "X2 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=2 w=2 l=0.5"]
    set line [lindex $lines 0]
    puts "  $line"
    list [llength $lines] [field $line m] [expr {2 * [field $line ad]}] [expr {2 * [field $line as]}] [field $line w] [field $line l]
} -result {1 2 0.6 0.6 2 0.5}

test merge-swapped {a finger with drain and source swapped joins, its junctions on the right sides} -body {
    set lines [merged \
        "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.1 ps=1 w=2 l=0.5" \
        "X2 VSS B A VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.5 ps=3 w=2 l=0.5"]
    set line [lindex $lines 0]
    puts "  $line"
    # nets are ordered A before VSS, so ad belongs to A
    list [llength $lines] [field $line m] [field $line ad] [field $line as] [field $line pd] [field $line ps]
} -result {1 2 0.5 0.1 3 1}

test merge-apart-gate {fingers with other gates stay apart} -body {
    llength [merged \
        "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5" \
        "X2 A C VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5"]
} -result 2

test merge-apart-size {fingers of another width, length, model or bulk stay apart} -body {
    llength [merged \
        "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5" \
        "X2 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=3 l=0.5" \
        "X3 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=1" \
        "X4 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5" \
        "X5 A B VSS A sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5"]
} -result 5

test merge-other-lines {capacitors, resistors and MiM units pass unchanged} -body {
    set text [join [list ".subckt cell A B VSS" "C0 A B 1.5f" "X9 A B VSS sky130_fd_pr__res_xhigh_po_0p35 l=10" \
        "X8 A B sky130_fd_pr__cap_mim_m3_1 l=4 w=4" ".ends"] \n]
    set lines [yardsizer::merge_fingers $text]
    expr {[join $lines \n] eq $text}
} -result 1

test merge-garbled {a transistor line without its junctions fails} -body {
    merged "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5"
} -returnCodes error -match glob -result {*has no ad*}

test merge-unknown-parameter {a parameter that the merge does not add up fails} -body {
    merged "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=2 l=0.5 nf=2"
} -returnCodes error -match glob -result {*parameter nf*}

test merge-bad-number {a size that is not a number fails} -body {
    merged "X1 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=two l=0.5"
} -returnCodes error -match glob -result {*not a number*}

test merge-missing-file {a missing netlist fails the command} -body {
    lindex [run_tool merge [file join $::scratch none.spice] [file join $::scratch out.spice]] 0
} -result 1

# the merged netlist draws the same current in ngspice

test merge-same-current {three inverter fingers draw the same current merged as apart, within 1e-6} -body {
    set cell [join [list ".subckt inv A Y VDD VSS" \
        "X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.2 ps=1.6 w=1 l=0.15" \
        "X2 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.6 as=0.3 ps=2.3 w=1 l=0.15" \
        "X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.2 ps=1.6 w=1 l=0.15" \
        "X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.3 as=0.5 ps=3.3 w=2 l=0.15" \
        "C0 Y VSS 2f" ".ends"] \n]
    set currents {}
    foreach name {apart merged} text [list $cell [join [yardsizer::merge_fingers $cell] \n]] {
        set deck [file join $::scratch merge_$name.sp]
        set channel [open $deck w]
        puts $channel "* merge $name"
        puts $channel ".lib \"[yardsizer::model_lib sky130]\" tt"
        puts $channel ".option scale=1e-6"
        puts $channel $text
        puts $channel "vdd vdd 0 1.8\nvin a 0 0.9\nx1 a y vdd 0 inv"
        puts $channel ".control\nop\nprint -i(vdd)\n.endc\n.end"
        close $channel
        catch {exec -ignorestderr ngspice -b $deck 2>@1} output
        if {![regexp -line {^-i\(vdd\) = (\S+)} $output -> current]} { error "no current from the $name netlist: $output" }
        puts "  $name: [format %.6e $current] A"
        lappend currents $current
    }
    lassign $currents apart joined
    expr {$apart > 1e-6 && abs($apart - $joined) <= 1e-6 * $apart}
} -result 1

cleanupTests
