# SC low-pass sizing and emit tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} { return "no failure" }
    return $message
}

proc reference_inputs {} {
    yardsizer::sc_lowpass_inputs [file join $::root cases reference.tcl]
}

# the same conductance at every level, all of it in the pfet, so each
# group's unit resistance is 1/g whether its unit has the nfet or not
proc flat_values {inputs g} {
    set values {}
    foreach level [yardsizer::sc_lowpass_level_list [yardsizer::sc_lowpass_levels $inputs]] {
        dict set values $level {swn 0.0 swp 0.0}
        dict set values $level swp $g
    }
    return $values
}

# levels

test levels-hand {levels of the reference case: VREF, the plate's common mode at 4 and 8 MHz (38 x 41 x 34.445 fF x 0.9 V x 8 MHz x 1 kOhm), VREF and the swings} -body {
    set levels [yardsizer::sc_lowpass_levels [reference_inputs]]
    set plate [expr {38 * 41 * 34.445e-15 * 0.9 * 8e6 * 1000.0}]
    list [dict get $levels top] [near [lindex [dict get $levels hall] 1] $plate 1e-3] \
        [near [lindex [dict get $levels hall] 0] [expr {$plate / 2}] 1e-3] \
        [lmap v [dict get $levels coil] {format %.2f $v}] [lmap v [dict get $levels damping] {format %.2f $v}]
} -result {0.9 1 1 {0.55 0.90 1.25} {0.60 0.90 1.20}}

test farads-hand {each group switches its capacitors at the MiM high corner: the top plate carries Ch + Cc + Cs, 69 units of 40.18 fF} -body {
    set farads [yardsizer::sc_lowpass_group_farads [reference_inputs]]
    list [near [dict get $farads top] [expr {69 * 40.18e-15}] 2e-3] [near [dict get $farads hall] [expr {52 * 40.18e-15}] 2e-3] \
        [near [dict get $farads coil] [expr {16 * 40.18e-15}] 2e-3] [near [dict get $farads damping] 40.18e-15 2e-3]
} -result {1 1 1 1}

# unit resistance: the worst level of a group, in both orders

test unit-ohms-worst-last {the largest resistance over a group's levels is taken when the worst level comes last} -body {
    set values [dict create 0.55 {swn 6e-4 swp 4e-4} 0.9 {swn 1e-3 swp 1e-3} 1.25 {swn 2e-5 swp 8e-5}]
    yardsizer::sc_lowpass_unit_ohms $values [dict create coil {0.55 0.9 1.25}] coil
} -result 10000.0

test unit-ohms-worst-first {and when it comes first} -body {
    set values [dict create 0.55 {swn 2e-5 swp 8e-5} 0.9 {swn 1e-3 swp 1e-3} 1.25 {swn 6e-4 swp 4e-4}]
    yardsizer::sc_lowpass_unit_ohms $values [dict create coil {0.55 0.9 1.25}] coil
} -result 10000.0

test unit-ohms-top-pfet {the top-plate unit is the pfet alone: 1 mS of pfet and 9 mS of nfet read 1 kOhm, the coil unit 100 Ohm} -body {
    set values [dict create 0.9 {swn 9e-3 swp 1e-3}]
    set levels [dict create top {0.9} coil {0.9}]
    list [format %.6g [yardsizer::sc_lowpass_unit_ohms $values $levels top]] \
        [format %.6g [yardsizer::sc_lowpass_unit_ohms $values $levels coil]]
} -result {1000 100}

test unit-ohms-off {a top-plate pfet that is off at its level fails} -body {
    failure {yardsizer::sc_lowpass_unit_ohms [dict create 0.9 {swn 1e-3 swp -1e-11}] [dict create top {0.9}] top}
} -result {the top switch does not conduct at 0.9 V}

test unit-ohms-missing-level {a level without a conductance fails} -body {
    failure {yardsizer::sc_lowpass_unit_ohms [dict create 0.55 {swn 1e-3 swp 1e-3}] [dict create coil {0.55 0.9}] coil}
} -match glob -result {*0.9*}

# switch units

test switches-hand {with 1 mS a unit, the sum of R*C terms at one unit each is 1 kOhm x 207 units of 40.18 fF; the least total of units meets phase/8} -body {
    set inputs [reference_inputs]
    set result [yardsizer::sc_lowpass_switches $inputs [flat_values $inputs 1e-3]]
    set units [dict get $result units]
    set tau 0.0
    dict for {group count} $units {
        set tau [expr {$tau + 1000.0 * [dict get [yardsizer::sc_lowpass_group_farads $inputs] $group] / $count}]
    }
    puts "  units $units, tau [format %.3f [expr {$tau * 1e9}]] ns, phase [format %.2f [dict get $result phase_ns]] ns"
    list [near $tau [expr {[dict get $result tau_ns] * 1e-9}] 1e-9] [expr {$tau <= (62.5e-9 - 7.7e-9) / 8.0}] \
        [format %.2f [dict get $result phase_ns]]
} -result {1 1 54.80}

test switches-least {no set of units with a smaller total meets the target (1 mS a unit)} -body {
    set inputs [reference_inputs]
    set result [yardsizer::sc_lowpass_switches $inputs [flat_values $inputs 1e-3]]
    set total 0
    dict for {group count} [dict get $result units] { incr total $count }
    set farads [yardsizer::sc_lowpass_group_farads $inputs]
    set allowed [expr {(62.5e-9 - 7.7e-9) / 8.0}]
    set better 0
    for {set top 1} {$top <= 12} {incr top} {
        for {set hall 1} {$hall <= 12} {incr hall} {
            for {set coil 1} {$coil <= 12} {incr coil} {
                for {set damping 1} {$damping <= 4} {incr damping} {
                    if {$top + $hall + $coil + $damping >= $total} { continue }
                    set tau [expr {1000.0 * ([dict get $farads top] / $top + [dict get $farads hall] / $hall \
                        + [dict get $farads coil] / $coil + [dict get $farads damping] / $damping)}]
                    if {$tau <= $allowed} { incr better }
                }
            }
        }
    }
    set better
} -result 0

test switches-just-met {a conductance just above the least that one unit in every group needs gives one unit each, and one just below gives more} -body {
    set inputs [reference_inputs]
    set farads [yardsizer::sc_lowpass_group_farads $inputs]
    set sum 0.0
    foreach group {top hall coil damping} { set sum [expr {$sum + [dict get $farads $group]}] }
    set least [expr {$sum / ((62.5e-9 - 7.7e-9) / 8.0)}]
    set above [yardsizer::sc_lowpass_switches $inputs [flat_values $inputs [expr {$least * 1.001}]]]
    set below [yardsizer::sc_lowpass_switches $inputs [flat_values $inputs [expr {$least * 0.999}]]]
    set total 0
    dict for {group count} [dict get $below units] { incr total $count }
    list [dict get $above units] [expr {$total > 4}]
} -result {{top 1 hall 1 coil 1 damping 1} 1}

test switches-unreachable {a target beyond the largest switches fails and names the best figure} -body {
    set inputs [reference_inputs]
    failure {yardsizer::sc_lowpass_switches $inputs [flat_values $inputs 1e-7]}
} -match glob -result {target phase_taus >= 8 not met: best * at ss_cold 1.62 V with 32 units in every switch}

# the switch deck and its log

test switch-read-garbled {a log with a value that is not a number fails} -body {
    set inputs [reference_inputs]
    set levels [yardsizer::sc_lowpass_levels $inputs]
    set path [file join $::scratch switch_garbled.txt]
    set lines {}
    foreach supply {1.62 1.8} {
        lappend lines "supply $supply"
        set index 0
        foreach level [yardsizer::sc_lowpass_level_list $levels] {
            incr index
            lappend lines "gswn$index = 1e-3" "gswp$index = [expr {$index == 3 ? "n/a" : "1e-3"}]"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    failure {yardsizer::sc_lowpass_switch_read $path $levels {1.62 1.8}}
} -match glob -result {*no gswp3 at 1.62 V}

test switch-read-missing-supply {a log without the nominal supply fails} -body {
    set inputs [reference_inputs]
    set levels [yardsizer::sc_lowpass_levels $inputs]
    set path [file join $::scratch switch_missing.txt]
    set lines {"supply 1.62"}
    set index 0
    foreach level [yardsizer::sc_lowpass_level_list $levels] {
        incr index
        lappend lines "gswn$index = 1e-3" "gswp$index = 1e-3"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    failure {yardsizer::sc_lowpass_switch_read $path $levels {1.62 1.8}}
} -match glob -result {*no results at 1.8 V}

test switch-deck-levels {the deck holds one finger of each device at each of the seven distinct levels, the lowest 10 mV under half the plate's common mode} -body {
    set inputs [reference_inputs]
    set deck [yardsizer::sc_lowpass_switch_deck lib.spice ss -40 [dict get $inputs switches] \
        [yardsizer::sc_lowpass_levels $inputs] {1.62 1.8}]
    list [regexp -all -line {^xswn\d+ } $deck] [regexp -all -line {^xswp\d+ } $deck] \
        [regexp -line {^vsswp1 sswp1 0 (\S+)$} $deck -> low] \
        [near $low [expr {38 * 41 * 34.445e-15 * 0.9 * 8e6 * 500.0 - 0.01}] 1e-3]
} -result {7 7 1 1}

# A second simulation of the time constant: the top-plate switch of four
# pfet units, on at ss, -40 C and 1.62 V, charges the 69 units of the switched
# capacitors at the MiM high corner after VREF steps by 10 mV; the 1/e time
# must be within 15% of the unit resistance over four times the capacitance.
test tau-second-simulation {an ngspice step through the top-plate gate settles with the time constant of the sizing's conductance} -body {
    set inputs [reference_inputs]
    set levels [yardsizer::sc_lowpass_levels $inputs]
    set values [dict get [yardsizer::sc_lowpass_switch_run $inputs $levels] 1.62]
    set farads [dict get [yardsizer::sc_lowpass_group_farads $inputs] top]
    set predicted [expr {[yardsizer::sc_lowpass_unit_ohms $values $levels top] / 4.0 * $farads}]
    set case [yardsizer::read_case reference]
    set lib [yardsizer::model_lib sky130]
    set switches [dict get $inputs switches]
    set dir [file join $::scratch tau]
    file mkdir $dir
    set deck [join [list "* top-plate gate settling" ".lib \"$lib\" ss" ".temp -40" \
        "vdd on 0 1.62" "vref ref 0 pwl(0 0.89 0.1n 0.89 0.11n 0.9)" \
        "xp t 0 ref on sky130_fd_pr__pfet_01v8_lvt w=[dict get $switches swp finger] l=[dict get $switches swp l] m=4" \
        "c1 t 0 $farads" ".control" "set num_threads=1" "tran 5p 20n" \
        "meas tran cross when v(t)=[expr {0.9 - 0.01 * exp(-1.0)}] rise=1" "print cross" ".endc" ".end"] \n]
    set channel [open [file join $dir deck.sp] w]
    puts $channel $deck
    close $channel
    set code [catch {exec -ignorestderr ngspice -b [file join $dir deck.sp] 2>@1} output]
    if {![regexp -line {^cross = (\S+)} $output -> cross]} { return "no crossing: [string range $output end-400 end]" }
    set measured [expr {$cross - 0.105e-9}]
    puts "  time constant: predicted [format %.3f [expr {$predicted * 1e9}]] ns, simulated [format %.3f [expr {$measured * 1e9}]] ns"
    expr {abs($measured / $predicted - 1.0) < 0.15}
} -result 1

# inputs

test inputs-too-few-places {an array with fewer places than units fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case small {array {cols 27 rows 27}} {array {cols 26 rows 27}}]}
} -match glob -result {*array has 702 places for 706 units}

test inputs-swing-too-large {a swing as large as VREF fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case swing {swings {coil 0.35 out 0.3}} {swings {coil 0.9 out 0.3}}]}
} -match glob -result {*swing coil must be a voltage from 0 to VREF, not '0.9'}

test inputs-wrong-device {a pfet on the n side fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case device "swn {device nfet_01v8_lvt l 0.15 finger 4}" "swn {device pfet_01v8_lvt l 0.15 finger 4}"]}
} -match glob -result {*sc_lowpass swn must be a nfet}

test inputs-missing-key {a block without its tie fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case tie {tie {l 0.51 count 4}} {}]}
} -match glob -result {*sc_lowpass has no 'tie'}

test inputs-tie-no-count {a tie without its count fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case tie_count {tie {l 0.51 count 4}} {tie {l 0.51}}]}
} -match glob -result {*sc_lowpass tie has no 'count'}

test inputs-tie-zero {a tie of no resistors fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case tie_zero {tie {l 0.51 count 4}} {tie {l 0.51 count 0}}]}
} -match glob -result {*tie count*}

test inputs-short-tie {a tie shorter than 0.5 um fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case tie_short {tie {l 0.51 count 4}} {tie {l 0.4 count 4}}]}
} -match glob -result {*resistor l length must be at least 0.5 um, not '0.4'}

test inputs-garbled-target {a target that is not a number fails} -body {
    failure {yardsizer::sc_lowpass_inputs [edited_case target {phase_taus 8} {phase_taus eight}]}
} -match glob -result {*target phase_taus must be a positive number, not 'eight'}

# emit

test emit-netlist {the emitted netlist holds the counts of the case, the switch units of sizes.json, pfets alone on the top plate, 135 dummies and four tie resistors} -body {
    set text [yardsizer::read_text [file join $::root build reference sc_lowpass.spice]]
    set units [yardsizer::sc_lowpass_units reference]
    set found {}
    foreach {device pattern} {XCH {^XCH T BH \S+ w=4 l=4 m=(\d+)$} XCC {^XCC T BC \S+ w=4 l=4 m=(\d+)$}
        XCS {^XCS T BS \S+ w=4 l=4 m=(\d+)$} XCF {^XCF VG OUT \S+ w=4 l=4 m=(\d+)$} XCD {^XCD VSS VSS \S+ w=4 l=4 m=(\d+)$}
        XT1P {^XT1P T P1AB VREF VDD \S+ w=\S+ l=\S+ m=(\d+)$} XH2P {^XH2P BH P2B HALLN VDD \S+ w=\S+ l=\S+ m=(\d+)$}
        XS2N {^XS2N BS P2 OUT VSS \S+ w=\S+ l=\S+ m=(\d+)$}} {
        if {![regexp -line $pattern $text -> count]} { set count none }
        lappend found $device $count
    }
    list $found [expr {[dict get $found XT1P] == [dict get $units top]}] [expr {[dict get $found XH2P] == [dict get $units hall]}] \
        [expr {[dict get $found XS2N] == [dict get $units damping]}] [regexp -all -line {^XT\d?N } $text] \
        [regexp -all -line {^XRT\d+ COILN VREF VSS sky130_fd_pr__res_xhigh_po_0p35 l=0.51$} $text]
} -match glob -result {{XCH 52 XCC 16 XCS 1 XCF 637 XCD 135 XT1P * XH2P * XS2N *} 1 1 1 0 4}

test emit-bench-param {the bench parameters give fclk*Ns/(2*pi*Nf) and Nh/Ns*Si*M*k*Cr*VREF*fclk} -body {
    set text [yardsizer::read_text [file join $::root build reference sc_lowpass.param]]
    regexp {fc_sized=(\S+)} $text -> fc
    regexp {sens_sized=(\S+)} $text -> sensitivity
    set k [dict get [yardsizer::read_sizes reference] hall_bias k fast]
    set ih [expr {38 * $k * 41 * 34.445e-15 * 0.9 * 8e6}]
    list [near $fc [expr {8e6 / (2 * acos(-1) * 637)}] 1e-5] [near $sensitivity [expr {52 * 100 * $ih}] 1e-4]
} -result {1 1}

test emit-no-units {emit fails when sizes.json has no sc_lowpass entry} -body {
    set dir [file join $::root build emit_no_units]
    file mkdir $dir
    set sizes [yardsizer::read_text [file join $::root build reference sizes.json]]
    regsub {,\s*"sc_lowpass"\s*:\s*\{[^\}]*\{[^\}]*\}[^\}]*\{[^\}]*\}[^\}]*\}} $sizes {} sizes
    set channel [open [file join $dir sizes.json] w]
    puts $channel $sizes
    close $channel
    set message [failure {yardsizer::sc_lowpass_units emit_no_units}]
    file delete -force $dir
    set message
} -match glob -result {*no sc_lowpass sizes*}

test emit-zero-units {a switch group of 0 units fails} -body {
    set dir [file join $::root build emit_zero_units]
    file mkdir $dir
    set sizes [yardsizer::read_text [file join $::root build reference sizes.json]]
    regsub {("damping"\s*:\s*)\d+} $sizes {\10} sizes
    set channel [open [file join $dir sizes.json] w]
    puts $channel $sizes
    close $channel
    set message [failure {yardsizer::sc_lowpass_units emit_zero_units}]
    file delete -force $dir
    set message
} -match glob -result {*sc_lowpass damping units must be a positive integer, not '0'}

cleanupTests
