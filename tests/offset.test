# Offset prediction tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set tables_dir [file join $::root build gmid]

# 1 when a and b agree within a relative tolerance
proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

# the kit's threshold mismatch against the formula written out

test vth-sigma-nfet {nfet_01v8 2 x 0.5 um: 3.356 mV um with the kit's size factors 1.12, 1.0875 and 1.055, 4.313 mV} -body {
    set expected [expr {3.356e-3 * (0.008*8/0.5 + 0.992) * (0.035*7/2 + 0.965) * (0.001*56/1.0 + 0.999)}]
    set sigma [yardsizer::vth_sigma sky130 nfet_01v8 2 0.5]
    puts "  nfet 2 x 0.5: [format %.4f [expr {$sigma * 1e3}]] mV, formula [format %.4f [expr {$expected * 1e3}]] mV"
    near $sigma $expected 1e-6
} -result 1

test vth-sigma-pfet {pfet_01v8 5 x 0.5 um: 5.856 mV um over the root of the area, 3.704 mV, no size factor} -body {
    set sigma [yardsizer::vth_sigma sky130 pfet_01v8 5 0.5]
    near $sigma [expr {5.856e-3 / sqrt(2.5)}] 1e-6
} -result 1

test vth-sigma-area {four times the gate area halves the sigma of a pfet} -body {
    set one [yardsizer::vth_sigma sky130 pfet_01v8 5 1]
    set four [yardsizer::vth_sigma sky130 pfet_01v8 10 2]
    near [expr {$one / $four}] 2.0 1e-6
} -result 1

test pair-sigma-fingers {a pair of 8 fingers has the finger sigma times root 2 over root 8} -body {
    set finger [yardsizer::vth_sigma sky130 nfet_01v8 4 1]
    set pair [yardsizer::pair_sigma sky130 {type nfet w 4 l 1 m 8}]
    near $pair [expr {$finger * sqrt(2.0) / sqrt(8.0)}] 1e-9
} -result 1

test vth-sigma-nokit {the kit name nokit fails} -body {
    yardsizer::vth_sigma nokit nfet_01v8 2 0.5
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test vth-sigma-device {a device the kit does not have fails} -body {
    yardsizer::vth_sigma sky130 nfet_09v9 2 0.5
} -returnCodes error -match glob -result {*no subcircuit sky130_fd_pr__nfet_09v9}

test vth-sigma-size {a size of zero fails} -body {
    yardsizer::vth_sigma sky130 nfet_01v8 0 0.5
} -returnCodes error -match glob -result {*not positive}

# offset choices

proc choice_case {choices} {
    dict create ota [dict create roles {pair {l 0.5} pmirror {l 0.5} nload {l 0.5}} \
        offset [dict create choices $choices]]
}

test choices-product {two lengths of one role and two gm/ID values of another give four choices} -body {
    llength [yardsizer::offset_choices [choice_case {pair {l {1 2}} nload {gm_id {8 10}}}]]
} -result 4

test choices-apply {a choice overrides the role's length and keeps its other keys} -body {
    set case [yardsizer::apply_choice {ota {roles {pair {device nfet l 0.5 finger 4}}}} {pair {l 2}}]
    dict get $case ota roles pair
} -result {device nfet l 2 finger 4}

test choices-unknown-role {a choice for a role the case lacks fails} -body {
    yardsizer::offset_choices [choice_case {tail {l {1}}}]
} -returnCodes error -match glob -result {offset choice for unknown role 'tail'}

test choices-unknown-key {a choice of finger width fails} -body {
    yardsizer::offset_choices [choice_case {pair {finger {2}}}]
} -returnCodes error -match glob -result {*only l and gm_id}

test choices-garbled {a length that is not a number fails} -body {
    yardsizer::offset_choices [choice_case {pair {l {1 2x}}}]
} -returnCodes error -match glob -result {*'2x' is not a positive number}

test choices-empty {a choice with no values fails} -body {
    yardsizer::offset_choices [choice_case {pair {l {}}}]
} -returnCodes error -match glob -result {*has no values}

# offset of the reference sizing

proc reference_offset {} {
    set sizes [yardsizer::read_sizes reference]
    set case [yardsizer::read_case reference]
    dict set case ota roles [dict get $sizes roles]
    set tables [yardsizer::load_tables $::tables_dir $case]
    return [yardsizer::ota_offset $case $tables [dict get $sizes devices] tt [dict get $case supply_low]]
}

test offset-sum {the total is the root of the sum of the squared pair terms, and the input pair has weight 1} -body {
    set offset [reference_offset]
    set sum 0.0
    dict for {label entry} [dict remove $offset total] {
        set sum [expr {$sum + [dict get $entry input_v] ** 2}]
    }
    list [near [dict get $offset total] [expr {sqrt($sum)}] 1e-9] [dict get $offset M1/M2 weight]
} -result {1 1.0}

test offset-target {the reference sizing predicts at most 1.2 mV of input offset sigma at tt and 1.62 V} -body {
    set total [dict get [reference_offset] total]
    puts "  predicted input offset sigma [format %.3f [expr {$total * 1e3}]] mV"
    expr {$total <= 1.2e-3}
} -result 1

# search over the offset choices

# A gain target of 92 dB is missed by every choice with pmirror at l = 2 um
# (about 91 dB) and met by the first one with pmirror at l = 4 um (about
# 92.3 dB), whose saturation margin of about 0.048 V passes a target
# lowered to 0.04 V.
test search-past-least-area {the least-area choice misses a0_db 92 and the search returns a larger one that meets it} -body {
    set case [dict remove [yardsizer::read_case reference] hall_bias]
    dict set case ota targets a0_db 92
    dict set case ota targets sat_margin 0.04
    set tables [yardsizer::load_tables $::tables_dir $case]
    set tail [lindex [dict get $case ota tail_ratio] 0]
    set candidates [yardsizer::offset_candidates $case $tables $tail]

    # predict the least-area choice on its own
    lassign [lindex $candidates 0] first_area - first_choice
    set trial [yardsizer::apply_choice $case $first_choice]
    set devices [yardsizer::ota_design $trial $tables $tail [lindex [dict get $case ota stage2_ratio] 0] \
        [lindex [dict get $case ota zero_factor] 0]]
    set first_gain [dict get [yardsizer::ota_worst $trial [yardsizer::ota_predictions $trial $tables $devices]] a0_db value]
    puts [format "  least area %.0f um2 (%s): a0_db %.2f" $first_area $first_choice $first_gain]

    # search every candidate
    set best [yardsizer::ota_search $case $tables]
    set chosen [lsearch -inline -exact -index 2 $candidates [dict get $best choice]]
    puts [format "  chosen %.0f um2 (%s): a0_db %.2f" [lindex $chosen 0] [dict get $best choice] \
        [dict get $best worst a0_db value]]
    list [expr {$first_gain < 92}] [expr {[lindex $chosen 0] > $first_area}] \
        [expr {[dict get $best worst a0_db value] >= 92}]
} -result {1 1 1}

# Monte Carlo of the schematic against the prediction. Each device takes
# mult equal to its finger count, so that the kit's draw has the sigma of m
# fingers drawn apart, as the extracted layout has them.

proc mismatch_runs {count seed} {
    set dir [file join $::scratch mc]
    file mkdir $dir
    set channel [open [file join $::root build reference ota.spice]]
    set netlist [read $channel]
    close $channel
    set netlist [regsub -all -line {^(X\S+ .* m=(\d+))\s*$} $netlist {\1 mult=\2}]
    set channel [open [file join $dir ota_mult.spice] w]
    puts $channel $netlist
    close $channel

    set lines [list "* ota offset samples" \
        ".lib [yardsizer::model_lib sky130] tt_mm" \
        ".include [file join $dir ota_mult.spice]" \
        "vdd vdd 0 1.62" "vref vref 0 0.9"]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "ib$i vdd ib$i 10u" "x$i vdd 0 vref inn$i out$i ib$i ota" \
            "rin$i inn$i vref 10k" "rf$i out$i inn$i 680k"
    }
    lappend lines ".option seed=$seed" ".control" "set num_threads=1" "op"
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "print v(out$i)-v(vref)"
    }
    lappend lines ".endc" ".end"
    set deck [file join $dir mc.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    puts "  running $count mismatch samples of the OTA at tt, 1.62 V"
    set output [exec -ignorestderr ngspice -b $deck 2>@1]
    set values {}
    foreach {- value} [regexp -all -inline -line {^v\(out\d+\)-v\(vref\) = (\S+)$} $output] {
        if {![string is double -strict $value]} { error "sample value '$value' is not a number" }
        lappend values [expr {$value / 69.0}]
    }
    if {[llength $values] != $count} { error "[llength $values] of $count samples printed" }
    return $values
}

proc sigma {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $n}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [expr {sqrt($sum / ($n - 1))}]
}

# 40 samples give the sigma within about 11% (one standard error), so a
# factor of 1.4 is about three standard errors.
test offset-monte-carlo {the sigma of 40 mismatch samples lies within a factor of 1.4 of the prediction} -body {
    set predicted [dict get [reference_offset] total]
    set measured [sigma [mismatch_runs 40 11]]
    puts "  input offset sigma: predicted [format %.3f [expr {$predicted * 1e3}]] mV,\
        40 samples [format %.3f [expr {$measured * 1e3}]] mV"
    expr {$measured / $predicted < 1.4 && $predicted / $measured < 1.4}
} -result 1

cleanupTests
