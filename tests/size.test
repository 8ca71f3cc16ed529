# Sizing tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set tables_dir [file join $::root build gmid]

proc write_case {name text} {
    set path [file join [temporaryDirectory] $name.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc reference_text {} {
    set channel [open [file join $::root cases reference.tcl]]
    set text [read $channel]
    close $channel
    return $text
}

# worst of a set, in both orders

test worst-min-first {the least value wins for sense min, listed first} -body {
    yardsizer::worst {a 1.0 b 2.0} min
} -result {a 1.0}

test worst-min-last {the least value wins for sense min, listed last} -body {
    yardsizer::worst {b 2.0 a 1.0} min
} -result {a 1.0}

test worst-max-first {the greatest value wins for sense max, listed first} -body {
    yardsizer::worst {b 2.0 a 1.0} max
} -result {b 2.0}

test worst-max-last {the greatest value wins for sense max, listed last} -body {
    yardsizer::worst {a 1.0 b 2.0} max
} -result {b 2.0}

test worst-negative {negative values are ordered, not taken as missing} -body {
    yardsizer::worst {a -3.0 b -1.0} min
} -result {a -3.0}

test worst-garbled {a value that is not a number fails} -body {
    yardsizer::worst {a 1.0 b x} min
} -returnCodes error -match glob -result {*not a number*}

test worst-empty {no values fail} -body {
    yardsizer::worst {} min
} -returnCodes error -match glob -result {no values*}

test worst-sense {an unknown sense fails} -body {
    yardsizer::worst {a 1.0} least
} -returnCodes error -match glob -result {sense must be*}

# limits

test meets-min-at {a value at a lower limit meets it} -body {
    yardsizer::meets 86.0 86 min
} -result 1

test meets-min-past {a value just under a lower limit misses it} -body {
    yardsizer::meets 85.999 86 min
} -result 0

test meets-max-at {a value at an upper limit meets it} -body {
    yardsizer::meets 250.0 250 max
} -result 1

test meets-max-past {a value just over an upper limit misses it} -body {
    yardsizer::meets 250.001 250 max
} -result 0

test design-limit-margin {a design margin raises a lower limit and lowers an upper one} -body {
    set case {ota {targets {pm_deg 60 current_ua 250} margins {pm_deg 4 current_ua 10}}}
    list [yardsizer::design_limit $case pm_deg min] [yardsizer::design_limit $case current_ua max]
} -result {64.0 240.0}

# case files

test case-reference {the reference case reads} -body {
    dict get [yardsizer::read_case reference] counts feedback
} -result 637

test case-missing {a missing case fails} -body {
    yardsizer::read_case no_such_case
} -returnCodes error -match glob -result {no case*}

test case-odd {a key without a value fails} -body {
    yardsizer::read_case [write_case odd "[reference_text]\nstray"]
} -returnCodes error -match glob -result {*has no value*}

test case-twice {a key given twice fails} -body {
    yardsizer::read_case [write_case twice "[reference_text]\nclock 4e6"]
} -returnCodes error -match glob -result {*given twice*}

test case-missing-key {a case without the OTA fails} -body {
    set text [regsub {\nota \{.*\n\}} [reference_text] ""]
    yardsizer::read_case [write_case nota $text]
} -returnCodes error -match glob -result {*missing key 'ota'*}

test case-count {a count that is not a whole number fails} -body {
    set text [string map {"feedback 637" "feedback 63.7"} [reference_text]]
    yardsizer::read_case [write_case count $text]
} -returnCodes error -match glob -result {*positive integer*}

test case-count-zero {a count of 0 fails} -body {
    set text [string map {"damping 1 " "damping 0 "} [reference_text]]
    yardsizer::read_case [write_case zero $text]
} -returnCodes error -match glob -result {*count 'damping' must be a positive integer, not '0'}

test case-supply-low {a case without the low supply fails} -body {
    set text [regsub -line {^supply_low .*$} [reference_text] ""]
    yardsizer::read_case [write_case nolow $text]
} -returnCodes error -match glob -result {*missing key 'supply_low'}

test case-garbled {an unbalanced brace fails} -body {
    yardsizer::read_case [write_case garbled "[reference_text]\nota2 \{"]
} -returnCodes error -match glob -result {*not a list of keys and values*}

# kit values

test unit-cap-corners {the 4 um unit is 34.445 fF, and 40.18 and 29.27 fF at the cap corners} -body {
    lmap corner {nom high low} { format %.2f [expr {[yardsizer::unit_cap sky130 4 $corner] * 1e15}] }
} -result {34.45 40.18 29.27}

test unit-cap-corner-unknown {an unknown cap corner fails} -body {
    yardsizer::unit_cap sky130 4 typical
} -returnCodes error -match glob -result {unknown cap corner*}

test kit-unknown {the kit name nokit fails} -body {
    yardsizer::unit_cap nokit 4
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test case-kit-unknown {sizing a case on kit nokit fails} -body {
    set text [string map {"kit sky130" "kit nokit"} [reference_text]]
    run_tool size [write_case nokit $text]
} -match glob -result {1 *unknown kit 'nokit'*}

test xhigh-round-trip {a resistor length gives back its resistance within one rounding step} -body {
    set length [yardsizer::xhigh_length sky130 10000]
    expr {abs([yardsizer::xhigh_ohms sky130 $length] - 10000) < 40}
} -result 1

test xhigh-sheet {1 um of res_xhigh_po_0p69 is about 3.15 kOhm with its heads} -body {
    format %.0f [yardsizer::xhigh_ohms sky130 1.0]
} -result 3152

test xhigh-heads {a resistance below the two heads fails} -body {
    yardsizer::xhigh_length sky130 100
} -returnCodes error -match glob -result {*below the two heads*}

test mim-side {a 1 pF MiM capacitor is 22.22 um square, rounded up} -body {
    yardsizer::mim_side sky130 1e-12
} -result 22.22

# loop model against closed forms

proc one_pole_model {args} {
    set model [dict create gm1 1e-4 g1 1e-8 c1 1e-18 gm2 1e-2 g2 1e-4 c2 1e-15 \
        cc 1e-12 rz 1e-3 beta 0.5 mirror 1e15 fold 1e15]
    return [dict merge $model $args]
}

test loop-one-pole {crossover beta*gm1/(2 pi Cc) and a phase margin near 90 degrees} -body {
    lassign [yardsizer::loop_crossover [one_pole_model]] frequency phase
    set expected [expr {0.5 * 1e-4 / (2 * 3.14159265358979 * 1e-12)}]
    list [expr {abs($frequency / $expected - 1) < 0.02}] [expr {180 + $phase > 85 && 180 + $phase < 91}]
} -result {1 1}

test loop-fold-pole {a pole at the bare crossover moves it to 0.786 times and leaves 51.8 degrees} -body {
    set bare [lindex [yardsizer::loop_crossover [one_pole_model]] 0]
    lassign [yardsizer::loop_crossover [one_pole_model fold [expr {2 * 3.14159265358979 * $bare}]]] frequency phase
    list [expr {abs($frequency / $bare - 0.786) < 0.01}] [expr {abs(180 + $phase - 51.8) < 1.0}]
} -result {1 1}

test loop-half-beta {halving the feedback factor halves the crossover} -body {
    set full [lindex [yardsizer::loop_crossover [one_pole_model]] 0]
    set half [lindex [yardsizer::loop_crossover [one_pole_model beta 0.25]] 0]
    expr {abs($half / $full - 0.5) < 0.02}
} -result 1

test loop-no-crossing {a loop that never reaches unity fails} -body {
    yardsizer::loop_crossover [one_pole_model beta 1e-9]
} -returnCodes error -match glob -result {*below unity at 1 Hz*}

test loop-no-crossing-high {a loop still above unity at 1 GHz fails} -body {
    yardsizer::loop_crossover [one_pole_model cc 1e-20 c1 1e-24 c2 1e-24]
} -returnCodes error -match glob -result {*does not cross unity*}

test loop-wrong-sign {a loop with positive feedback fails} -body {
    yardsizer::loop_crossover [one_pole_model gm1 -1e-4]
} -returnCodes error -match glob -result {*not positive*}

# The phase passes -180 degrees at about 0.3 MHz, below the crossover, so a
# margin read from the wrapped phase would come out near +347 degrees.
test loop-past-180 {a fold pole at 0.5 Mrad/s and a mirror pair at 3 Mrad/s leave -12.7 degrees at 0.67 MHz} -body {
    lassign [yardsizer::loop_crossover [one_pole_model fold 5e5 mirror 3e6]] frequency phase
    puts [format "  crossover %.4g Hz, phase margin %.2f degrees" $frequency [expr {180 + $phase}]]

    # closed form: 90 - atan(w/fold) - atan(w/mirror) + atan(w/(2 mirror)) at 0.668 MHz
    set w [expr {2 * 3.14159265358979 * 0.668e6}]
    set degrees [expr {180 / 3.14159265358979}]
    set expected [expr {90 - $degrees * (atan($w / 5e5) + atan($w / 3e6) - atan($w / 6e6))}]
    list [expr {abs($frequency / 0.668e6 - 1) < 0.01}] [expr {abs(180 + $phase - $expected) < 0.5}] \
        [format %.1f $expected]
} -result {1 1 -12.7}

# predictions and worst corners on the built tables

test predict-worst-order {the worst corner does not depend on the order of the predictions} -body {
    set low {a0_db 90 ugf_mhz 30 pm_deg 61 tail_vds 0.3 sat_margin 0.2 tightest M3 current_ua 100
        pfet_overdrive 0.12 weakest_pfet M5 offset_mv 0.9}
    set high {a0_db 95 ugf_mhz 40 pm_deg 70 tail_vds 0.4 sat_margin 0.3 tightest M9 current_ua 120
        pfet_overdrive 0.15 weakest_pfet M6 offset_mv 1.0}
    set case {ota {targets {a0_db 86 ugf_mhz 25 pm_deg 60 tail_vds 0.15 sat_margin 0.05 current_ua 250
        pfet_overdrive 0.1 offset_mv 1.2}}}
    set one [yardsizer::ota_worst $case [dict create "tt 1.8" $low "ss 1.8" $high]]
    set two [yardsizer::ota_worst $case [dict create "ss 1.8" $high "tt 1.8" $low]]
    list [dict get $one pm_deg where] [dict get $two pm_deg where] \
        [dict get $one current_ua where] [dict get $two current_ua where] \
        [dict get $one sat_margin device] [dict get $two sat_margin device] \
        [dict get $one pfet_overdrive device] [dict get $two offset_mv where]
} -result {{tt 1.8} {tt 1.8} {ss 1.8} {ss 1.8} M3 M3 M5 {ss 1.8}}

test better-current {a candidate with less current wins, in both orders} -body {
    list [yardsizer::better 110 2.0 61 {current 130 zero 1.5 phase 70}] \
        [yardsizer::better 130 1.5 70 {current 110 zero 2.0 phase 61}]
} -result {1 0}

test better-zero {of equal currents the smaller zero factor wins, in both orders} -body {
    list [yardsizer::better 130 1.5 61 {current 130 zero 2.0 phase 70}] \
        [yardsizer::better 130 2.0 70 {current 130 zero 1.5 phase 61}]
} -result {1 0}

test better-phase {of equal current and zero the larger phase margin wins, in both orders} -body {
    list [yardsizer::better 130 1.5 70 {current 130 zero 1.5 phase 65}] \
        [yardsizer::better 130 1.5 65 {current 130 zero 1.5 phase 70}]
} -result {1 0}

test size-order {listing the candidates and the offset choices in reverse order chooses the same design} -body {
    set text [reference_text]
    foreach key {tail_ratio stage2_ratio zero_factor} {
        regexp "$key \\{(\[^\}\]*)\\}" $text -> values
        set text [string map [list "$key {$values}" "$key {[lreverse $values]}"] $text]
    }

    # reverse the roles of the choices and every list of values in them
    regexp {choices \{\n(.*?)\n        \}} $text -> block
    set lines {}
    foreach line [lreverse [split $block \n]] {
        set line [regsub -all {(l|gm_id) \{([^\}]*)\}} $line {\1 {REVERSE \2}}]
        while {[regexp {REVERSE ([^\}]*)\}} $line -> values]} {
            set line [string map [list "REVERSE $values\}" "[lreverse $values]\}"] $line]
        }
        lappend lines $line
    }
    set text [string map [list $block [join $lines \n]] $text]
    puts "  reversed choices:\n[join $lines \n]"

    lassign [run_tool size [write_case reversed $text]] code output
    set reversed [regexp -all -inline -line {^(?:chosen:|  (?:pair|pmirror|nload):) .*$} $output]
    lassign [run_tool size reference] code output
    set forward [regexp -all -inline -line {^(?:chosen:|  (?:pair|pmirror|nload):) .*$} $output]
    list [llength $reversed] [expr {$reversed eq $forward}]
} -result {4 1}

test size-unreachable {a target the tables cannot meet names the target and the best value} -body {
    set text [string map {"a0_db 86" "a0_db 200"} [reference_text]]
    run_tool size [write_case unreachable $text]
} -match glob -result {1 *target a0_db >= 200* not met: best *}

test size-reference {the reference case writes build/reference/sizes.json anew, with the chosen pair length} -body {
    set path [file join $::root build reference sizes.json]
    file delete $path
    lassign [run_tool size reference] code output
    regexp {pair: device nfet l (\S+)} $output -> printed
    list $code [regexp {tail drain-source voltage} $output] [regexp {total \S+ mV at the input} $output] \
        [expr {[file exists $path] && [dict get [yardsizer::read_sizes reference] devices M1 l] == $printed}]
} -result {0 1 1 1}

test size-overdrive {a PMOS cascode asked for at gm/ID 20 is refused, naming the device and its overdrive} -body {
    set text [string map {"pcasc   {device pfet l 0.25 finger 5 gm_id 11}" "pcasc   {device pfet l 0.25 finger 5 gm_id 20}"} [reference_text]]
    run_tool size [write_case weak $text]
} -match regexp -result {^1 .*target pfet_overdrive >= 0.1 V not met: best -?0\.\d+ in M[56] at }

test size-offset-unreachable {an offset target the choices cannot reach names the best offset} -body {
    set text [string map [list "offset_mv 1.2\}" "offset_mv 0.3\}"] [reference_text]]
    run_tool size [write_case tight $text]
} -match glob -result {1 *target offset_mv <= 0.2 mV not met: best * mV at tt 1.62*}

# gain model and margins

test gain-hand {the gain model against a hand value: 5 GOhm up and down, 100 uS into 2.5 GOhm, then 1 mS into 250 kOhm, 155.92 dB} -body {
    set values {gm2 100e-6 gds2 1e-8 gds4 1e-8 gm6 1e-4 gds6 1e-6 gm8 1e-4 gds8 1e-6 gds10 2e-8
        gm11 1e-3 gds11 2e-6 gds12 2e-6}
    lassign [yardsizer::ota_gain $values] a0 up down
    puts "  a0 [format %.3f $a0] dB, up [format %.4g $up] ohm, down [format %.4g $down] ohm"
    list [format %.0f $up] [format %.0f $down] [format %.2f $a0]
} -result {5000000000 5000000000 155.92}

test gain-gds-sense {more output conductance in the first stage lowers the gain} -body {
    set values {gm2 100e-6 gds2 1e-8 gds4 1e-8 gm6 1e-4 gds6 1e-6 gm8 1e-4 gds8 1e-6 gds10 2e-8
        gm11 1e-3 gds11 2e-6 gds12 2e-6}
    set base [lindex [yardsizer::ota_gain $values] 0]
    set more [lindex [yardsizer::ota_gain [dict replace $values gds2 2e-8]] 0]
    expr {$more < $base}
} -result 1

test margin-least-first {the least saturation margin wins, listed first} -body {
    yardsizer::saturation_margin {MB3 0.04 M3 0.12}
} -result {MB3 0.04}

test margin-least-last {the least saturation margin wins, listed last} -body {
    yardsizer::saturation_margin {M3 0.12 MB3 0.04}
} -result {MB3 0.04}

test drain-width {fingers share drain columns in pairs: 5 fingers of 2 um have 6 um of drain} -body {
    list [yardsizer::drain_width {w 2 m 5}] [yardsizer::drain_width {w 2 m 4}] [yardsizer::drain_width {w 2 m 1}]
} -result {6 4 2}

# netlist filling

test fill-missing {a template with a size that is not given fails} -body {
    set path [file join [temporaryDirectory] partial.spice]
    set channel [open $path w]
    puts $channel "XM1 a b c d sky130_fd_pr__nfet_01v8 w=@M1_W@ l=@M1_L@ m=@M9_M@"
    close $channel
    yardsizer::fill_template $path {M1 {w 1 l 0.5 m 2}}
} -returnCodes error -match glob -result {*no size for @M9_M@*}

test fill-complete {a complete template fills} -body {
    set path [file join [temporaryDirectory] whole.spice]
    set channel [open $path w]
    puts $channel "XM1 a b c d sky130_fd_pr__nfet_01v8 w=@M1_W@ l=@M1_L@ m=@M1_M@"
    close $channel
    string trim [yardsizer::fill_template $path {M1 {w 1 l 0.5 m 2}}]
} -result {XM1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2}

cleanupTests
