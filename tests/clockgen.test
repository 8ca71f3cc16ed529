# Clock generator: emitted netlist and phases bench

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# run the phases bench with a header of its own in place of the title line
# and return the figures that it printed as 'name = value'
proc run_phases {name header param} {
    set dir [file join $::scratch runs]
    file mkdir $dir
    set channel [open [file join $::root benches phases.sp]]
    set text [read $channel]
    close $channel
    set text [join [lrange [split $text \n] 1 end] \n]
    set text [string map [list {$ROOT/build/reference/clockgen.param} $param {$ROOT} $::root] $text]

    set deck [file join $dir phases_$name.sp]
    set channel [open $deck w]
    puts $channel "* phases on $name"
    puts $channel $header
    puts $channel $text
    close $channel

    puts "running phases on $name"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    puts "  [dict size $figures] figures: $figures"
    return $figures
}

# Ideal stand-in with edges set in ns against the bench's clock, which
# rises at half a period and falls at a whole one.  P1 rises 1 ns after
# the clock rises and falls 1 ns after it falls.  P2 rises gap12 after P1
# falls and falls gap21 before P1 rises again.  P1A and P2A rise with their
# phase and fall advance1 and advance2 before it.  Every edge takes 0.1 ns,
# and the times are those of the crossings at half the supply.
proc stand_in {args} {
    set options [dict merge {gap12 3 gap21 3 advance1 1.5 advance2 1.5 stuck 0} $args]
    dict with options {}
    set lines [list ".param vdd=1.8" ".subckt clockgen VDD VSS CLK P1 P1B P1A P1AB P2 P2B P2A P2AB"]
    set edge 0.1
    set rise1 "0.5e9/fclk + 1"
    set fall1 "1e9/fclk + 1"
    set rise2 "1e9/fclk + 1 + $gap12"
    set fall2 "1.5e9/fclk + 1 - $gap21"
    foreach {net high low rise fall advance} [list \
        P1 vdd 0 $rise1 $fall1 0 P1B 0 vdd $rise1 $fall1 0 \
        P1A vdd 0 $rise1 $fall1 $advance1 P1AB 0 vdd $rise1 $fall1 $advance1 \
        P2 vdd 0 $rise2 $fall2 0 P2B 0 vdd $rise2 $fall2 0 \
        P2A vdd 0 $rise2 $fall2 $advance2 P2AB 0 vdd $rise2 $fall2 $advance2] {
        if {$stuck && [string match P2* $net]} {
            lappend lines "v$net $net VSS {$low}"
            continue
        }
        set delay "(($rise) - $edge/2)*1e-9"
        set width "(($fall) - ($rise) - $advance - $edge)*1e-9"
        lappend lines "v$net $net VSS pulse({$low} {$high} {$delay} ${edge}n ${edge}n {$width} {1/fclk})"
    }
    lappend lines "rclk CLK VSS 1e6" ".ends clockgen"
    return [join $lines \n]
}

# write a bench load file
proc load_param {{text ".param cload=100f"}} {
    set param [file join $::scratch clockgen.param]
    set channel [open $param w]
    puts $channel $text
    close $channel
    return $param
}

proc run_ideal {name args} {
    run_phases $name [stand_in {*}$args] [load_param]
}

proc near {figures name value} {
    if {![dict exists $figures $name]} { return "no $name" }
    expr {abs([dict get $figures $name] - $value) < 0.02}
}

# known edges

test clockgen-gap {a 3 ns gap both ways reads 3 ns least and greatest} -body {
    set figures [run_ideal plain]
    list [near $figures gap_min_ns 3] [near $figures gap_max_ns 3]
} -result {1 1}

test clockgen-advance {a 1.5 ns advance on both phases reads 1.5 ns} -body {
    near [run_ideal plain] advance_min_ns 1.5
} -result 1

test clockgen-gap-first-least {a gap of 2 ns after P1 and 4 ns after P2 reads 2 ns least and 4 ns greatest} -body {
    set figures [run_ideal first gap12 2 gap21 4]
    list [near $figures gap_min_ns 2] [near $figures gap_max_ns 4]
} -result {1 1}

test clockgen-gap-second-least {a gap of 4 ns after P1 and 2 ns after P2 reads 2 ns least and 4 ns greatest} -body {
    set figures [run_ideal second gap12 4 gap21 2]
    list [near $figures gap_min_ns 2] [near $figures gap_max_ns 4]
} -result {1 1}

test clockgen-advance-first-least {advances of 1 ns on P1A and 2 ns on P2A read 1 ns} -body {
    near [run_ideal advance_first advance1 1 advance2 2] advance_min_ns 1
} -result 1

test clockgen-advance-second-least {advances of 2 ns on P1A and 1 ns on P2A read 1 ns} -body {
    near [run_ideal advance_second advance1 2 advance2 1] advance_min_ns 1
} -result 1

# limits of the measurement

test clockgen-gap-just-open {a gap of 0.2 ns reads 0.2 ns} -body {
    near [run_ideal just_open gap12 0.2] gap_min_ns 0.2
} -result 1

test clockgen-gap-just-overlapping {phases that overlap by 0.2 ns give no gap figure} -body {
    set figures [run_ideal just_overlapping gap12 -0.2]
    list [dict exists $figures gap_min_ns] [dict exists $figures gap_max_ns]
} -result {0 0}

test clockgen-overlap {phases that overlap by 2 ns both ways give no gap figure} -body {
    set figures [run_ideal overlapping gap12 -2 gap21 -2]
    list [dict exists $figures gap_min_ns] [dict exists $figures gap_max_ns]
} -result {0 0}

test clockgen-advance-late {an advanced phase that falls 0.5 ns after its phase reads -0.5 ns} -body {
    near [run_ideal advance_late advance2 -0.5] advance_min_ns -0.5
} -result 1

test clockgen-advance-overlap {an advanced phase still high when the other phase rises gives no figure} -body {
    dict exists [run_ideal advance_overlap advance1 -4] gap_min_ns
} -result 0

# missing or garbled input

test clockgen-stuck {a phase that never rises gives no figure} -body {
    dict size [run_ideal stuck stuck 1]
} -result 0

test clockgen-no-param {a missing load file gives no figure} -body {
    dict size [run_phases no_param [stand_in] [file join $::scratch missing.param]]
} -result 0

test clockgen-garbled-param {a garbled load file gives no figure} -body {
    dict size [run_phases garbled_param [stand_in] \
        [file join $::cases clockgen garbled.param]]
} -result 0

test clockgen-no-cell {a deck without the clockgen cell gives no figure} -body {
    dict size [run_phases no_cell ".param vdd=1.8" [load_param]]
} -result 0

# emitted netlist

test clockgen-emit-stages {the netlist holds four inverters a phase for each delay and advance stage} -body {
    set channel [open [file join $::root build reference clockgen.spice]]
    set text [read $channel]
    close $channel
    set block [yardsizer::clockgen_block reference]
    set stages [expr {[dict get $block delay_stages] + [dict get $block advance_stages]}]
    expr {[llength [regexp -all -inline -line {^XD\S+ } $text]] == 8 * $stages}
} -result 1

test clockgen-emit-params {the layout parameters list every transistor of the netlist in its order} -body {
    set channel [open [file join $::root build reference clockgen.spice]]
    set names [lmap {- name} [regexp -all -inline -line {^X(\S+) } [read $channel]] {set name}]
    close $channel
    set params [interp create]
    $params eval [list source [file join $::root build reference clockgen.params.tcl]]
    set order [$params eval {set device_order}]
    set count [$params eval {array size device}]
    interp delete $params
    list [expr {$order eq $names}] [expr {$count == [llength $names]}] [expr {[llength $names] > 0}]
} -result {1 1 1}

test clockgen-case-bad-stages {a delay stage count of 0 is refused} -body {
    yardsizer::clockgen_block [edited_case no_stages "    delay_stages 1\n" "    delay_stages 0\n"]
} -returnCodes error -match glob -result {*delay_stages must be a positive integer*}

test clockgen-case-no-role {a case without a driver role is refused} -body {
    yardsizer::clockgen_block [edited_case no_driver "        driver  {n {w 1 l 0.15 m 2} p {w 1 l 0.15 m 4}}\n" ""]
} -returnCodes error -match glob -result {*have no role 'driver'*}

# schematic at tt

# The schematic has none of the wiring that each node carries in the
# layout, so its gap is about 2 ns shorter than the extracted netlist's.
test clockgen-schematic-tt {the schematic at tt, 27 C and 1.8 V opens a gap of 2.5 to 4 ns with an advance of 0.5 to 1 ns} -body {
    set header [join [list \
        ".lib [yardsizer::model_lib sky130] tt" \
        ".temp 27" \
        ".include [file join $::root build reference clockgen.spice]" \
        ".param vdd=1.8"] \n]
    set figures [run_phases schematic_tt $header [file join $::root build reference clockgen.param]]
    set gap [dict get $figures gap_min_ns]
    set advance [dict get $figures advance_min_ns]
    list [expr {$gap > 2.5 && $gap < 4}] [expr {$advance > 0.5 && $advance < 1}]
} -result {1 1}

cleanupTests
