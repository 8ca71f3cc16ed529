# Hall current of the extracted hall_bias without the MiM plate coupling

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set netlist [file join $::root build merged hall_bias.spice]

# the capacitors that Magic's netlist puts between the plates T and B of Cr
proc plate_coupling {text} {
    set total 0.0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^C\S+ (t b|b t) (\S+)} $line -> - value]} {
            set total [expr {$total + [yardsizer::spice_number $value]}]
            continue
        }
        lappend lines $line
    }
    return [list $total [join $lines \n]]
}

# The extraction adds the metal4-to-metal3 area and fringe capacitance
# under the MiM top plates to the plates of Cr, although the capm plate
# between them shields metal3 from metal4. The row judges Magic's netlist;
# this test runs the same bench at tt without that coupling, as the check
# that stands in for the rows on the absolute Hall current.

test extracted-coupling {Magic's netlist couples the plates of Cr by 50 fF to 120 fF, 4% to 8% of Cr} -body {
    set channel [open $::netlist]
    set text [read $channel]
    close $channel
    lassign [plate_coupling $text] total
    puts "  plate coupling [format %.1f [expr {$total * 1e15}]] fF"
    expr {$total > 50e-15 && $total < 120e-15}
} -result 1

test extracted-ih-without-coupling {at tt and 1.8 V without the plate coupling, IHALL is within 1.5% of the sized value at both clocks} -body {
    set channel [open $::netlist]
    set text [read $channel]
    close $channel
    lassign [plate_coupling $text] total cell

    # the ih_clock bench with the kit's models and Magic's units
    set dir [file join $::scratch extracted]
    file mkdir $dir
    set channel [open [file join $::root benches ih_clock.sp]]
    set bench [read $channel]
    close $channel
    set bench [join [lrange [split $bench \n] 1 end] \n]
    set channel [open [file join $::root benches hall_bias_pair.inc]]
    set pair [read $channel]
    close $channel
    set include [file join $dir hall_bias_pair.inc]
    set channel [open $include w]
    puts $channel [string map [list {$ROOT} $::root] $pair]
    close $channel
    set bench [string map [list {$ROOT/benches/hall_bias_pair.inc} $include {$ROOT} $::root] $bench]
    set deck [file join $dir ih_clock.sp]
    set channel [open $deck w]
    puts $channel "* ih_clock on the extracted hall_bias without the plate coupling"
    puts $channel ".lib \"[yardsizer::model_lib sky130]\" tt"
    puts $channel ".option scale=1e-6"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    puts $channel $cell
    puts $channel $bench
    close $channel
    puts "running ih_clock on the extracted netlist at tt, 1.8 V"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} { dict set figures $key $value }
    }
    set result {}
    foreach key {ih_err_8m_pct ih_err_4m_pct} {
        if {![dict exists $figures $key]} { error "no $key: [string range $output end-600 end]" }
        puts "  $key [format %.3f [dict get $figures $key]]"
        lappend result [expr {abs([dict get $figures $key]) <= 1.5}]
    }
    set result
} -result {1 1}

cleanupTests
