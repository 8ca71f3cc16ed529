# Hall bias sizing tests

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set tables_dir [file join $::root build gmid]
set hall_cases [file join $::cases hall_bias]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} { return "no failure" }
    return $message
}

# size a case quietly, with the tables of the reference case
proc size_case {path} {
    if {![info exists ::tables]} {
        set ::tables [yardsizer::load_tables $::tables_dir [yardsizer::read_case reference]]
    }
    return [yardsizer::hall_bias_size $path $::tables 0]
}

proc reference_sizing {} {
    if {![info exists ::reference]} {
        puts "  sizing hall_bias of the reference case"
        set ::reference [size_case [file join $::root cases reference.tcl]]
    }
    return $::reference
}

proc reference_tables {} {
    reference_sizing
    return $::tables
}

proc worst_of {figure} {
    dict get [reference_sizing] worst $figure value
}

# k of the sawtooth at X

test k-hand-ideal {with no settling time, k is 1/(1 + r/2*((1-d)^2 - d^2/(1+r))): r 0.5, window 0.3 of the period, 0.90293} -body {
    set r 0.5
    set d 0.3
    set hand [expr {1.0 / (1.0 + $r / 2.0 * ((1.0 - $d) ** 2 - $d * $d / (1.0 + $r)))}]
    set model [yardsizer::hall_bias_k_wave $r 1e-6 [expr {$d * 1e-6}] 0.0]
    puts "  k: hand [format %.6f $hand], model [format %.6f $model]"
    list [near $model $hand 1e-9] [format %.5f $hand]
} -result {1 0.90293}

test k-hand-small-r {r 0.09 and the 8 MHz window of the reference case give k within 1% below 1} -body {
    set k [yardsizer::hall_bias_k_wave 0.09 125e-9 [yardsizer::hall_bias_window 8e6 6.15 1.85] 0.0]
    expr {$k > 0.99 && $k < 1.0}
} -result 1

# The same sawtooth in ngspice with ideal switches: CX 10 pF, Cr 5 pF, 10 uA
# into X, a 1 us period, the top switch on X for 0.3 us through 29.9 kOhm and
# the bottom switch through 100 Ohm (30 kOhm in series, so tau is 0.1 us with
# Cr and CX in series), the bottom switch 20 ns longer, and a reset through
# 100 Ohm in phase 1. X starts near its steady state and settles with a time
# constant of 2 us. Halving the settling term, or taking the window from the
# bottom switch's edge, moves k by 1.7% or more.
proc ideal_switch_k {} {
    set dir [file join $::scratch ideal]
    file mkdir $dir
    set deck [file join $dir k.sp]
    set lines {
        "* k of the sawtooth with ideal switches"
        "iref 0 x dc 10u"
        "cx x 0 10p"
        "cr t b 5p"
        "s2t t x p2a 0 top"
        "s2b b 0 p2 0 fast"
        "s1t t vr p1 0 fast"
        "s1b b vr p1 0 fast"
        "vr vr 0 0.9"
        "vp2a p2a 0 pulse(0 1 0 1p 1p 0.3u 1u)"
        "vp2 p2 0 pulse(0 1 0 1p 1p 0.32u 1u)"
        "vp1 p1 0 pulse(0 1 0.5u 1p 1p 0.4u 1u)"
        ".model top sw vt=0.5 vh=0.1 ron=29.9k roff=1e15"
        ".model fast sw vt=0.5 vh=0.1 ron=100 roff=1e15"
        ".ic v(x)=2.5 v(t)=0.9 v(b)=0.9"
        ".control"
        "set num_threads=1"
        "tran 2n 20u 0 2n uic"
        "meas tran xmean avg v(x) from=18u to=20u"
        "print xmean"
        ".endc"
        ".end"
    }
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    puts "  running the ideal-switch sawtooth in ngspice"
    set output [exec -ignorestderr ngspice -b $deck 2>@1]
    if {![regexp -line {^xmean\s*=\s*(\S+)} $output -> mean] || ![string is double -strict $mean]} {
        error "no mean of X in the ngspice output"
    }
    return [expr {10e-6 * 1e-6 / (5e-12 * $mean)}]
}

test k-ngspice-ideal-switches {the model's k with settling agrees with ngspice within 0.2%} -body {
    set simulated [ideal_switch_k]
    set model [yardsizer::hall_bias_k_wave 0.5 1e-6 0.3e-6 [expr {30e3 * 5e-12 * 10e-12 / 15e-12}]]
    set halved [yardsizer::hall_bias_k_wave 0.5 1e-6 0.3e-6 [expr {15e3 * 5e-12 * 10e-12 / 15e-12}]]
    set late [yardsizer::hall_bias_k_wave 0.5 1e-6 0.32e-6 [expr {30e3 * 5e-12 * 10e-12 / 15e-12}]]
    puts "  k: ngspice [format %.5f $simulated], model [format %.5f $model], half tau [format %.5f $halved], bottom edge [format %.5f $late]"
    list [near $model $simulated 0.002] [near $halved $simulated 0.002] [near $late $simulated 0.002]
} -result {1 0 0}

test k-garbled {a window as long as the period, a negative tau and r of 0 fail} -body {
    list [failure { yardsizer::hall_bias_k_wave 0.1 1e-6 1e-6 0 }] \
        [failure { yardsizer::hall_bias_k_wave 0.1 1e-6 0.4e-6 -1e-9 }] \
        [failure { yardsizer::hall_bias_k_wave 0 1e-6 0.4e-6 0 }]
} -match glob -result {{k of the sawtooth: *out of range} {k of the sawtooth: *out of range} {k of the sawtooth: *out of range}}

test window-too-short {a gap and advance of more than half the period leave no window} -body {
    failure { yardsizer::hall_bias_window 8e6 60 5 }
} -result {the gap and advance leave no phase-2 window at 8e+06 Hz}

# loop model

test loop-single-pole {far below the pole, the crossover is gm_a/CG times the gain, and the margin is 90 degrees less the pole and the delay} -body {
    lassign [yardsizer::hall_bias_loop 2e4 9.0 1e9 4e6] crossover margin
    set expected [expr {2e4 * 9.0 / (2 * 3.14159265358979)}]
    list [near $crossover $expected 1e-6] [near $margin [expr {90.0 - 1.8e5 / 1e9 * 57.2957795 - 1.8e5 / 8e6 * 57.2957795}] 1e-6]
} -result {1 1}

test loop-at-the-pole {K equal to the pole times root 2 puts the crossover at the pole, 45 degrees less the delay} -body {
    set pole 4e5
    lassign [yardsizer::hall_bias_loop [expr {$pole * sqrt(2.0)}] 1.0 $pole 4e6] crossover margin
    list [near [expr {$crossover * 2 * 3.14159265358979}] $pole 1e-9] [format %.3f [expr {$margin + $pole / 8e6 * 57.2957795}]]
} -result {1 45.000}

# resistors

test xhigh-kit-formula {1000 um of res_xhigh_po_0p35 is 7.38 MOhm at the nominal corner and 15% less at the low one} -body {
    set nominal [yardsizer::xhigh_resistance sky130 0.35 1000 nom]
    set low [yardsizer::xhigh_resistance sky130 0.35 1000 low]
    list [format %.2f [expr {$nominal / 1e6}]] [format %.3f [expr {$low / $nominal}]]
} -result {7.38 0.850}

test xhigh-length-inverse {the length for a resistance gives at least that resistance, and 0.01 um less gives less} -body {
    set length [yardsizer::xhigh_0p35_length sky130 500e3]
    list [expr {[yardsizer::xhigh_resistance sky130 0.35 $length nom] >= 500e3}] \
        [expr {[yardsizer::xhigh_resistance sky130 0.35 [expr {$length - 0.01}] nom] < 500e3}]
} -result {1 1}

test xhigh-garbled {an unknown res corner and a length below the kit's trim fail} -body {
    list [failure { yardsizer::xhigh_resistance sky130 0.35 10 middle }] \
        [failure { yardsizer::xhigh_resistance sky130 0.35 0.05 nom }] \
        [failure { yardsizer::xhigh_resistance nokit 0.35 10 nom }]
} -match glob -result {{unknown res corner 'middle' (nom, high, low)} {res_xhigh_po size 0.35 x 0.05 um is out of range} {unknown kit 'nokit'*}}

# the reference sizing

test reference-meets-every-target {the reference case meets every hall_bias target with its margins} -body {
    set failed {}
    dict for {figure entry} [dict get [reference_sizing] worst] {
        puts [format "  %-12s %10.4g at %s (limit %.4g)" $figure [dict get $entry value] [dict get $entry where] [dict get $entry limit]]
        if {![dict get $entry pass]} { lappend failed $figure }
    }
    set failed
} -result {}

test reference-k-per-clock {k at tt is a little below 1 at both clocks and closer to 1 at 4 MHz, within the 2% of ih_clock} -body {
    set k [dict get [reference_sizing] k]
    set fast [dict get $k fast]
    set slow [dict get $k slow]
    puts "  k fast [format %.5f $fast], slow [format %.5f $slow]"
    list [expr {$fast > 0.98 && $fast < 1.0}] [expr {$slow > $fast && $slow < 1.0}] [expr {abs($slow / $fast - 1.0) < 0.02}]
} -result {1 1 1}

test reference-ih {Ih at tt and 8 MHz is 38 times Iref, and Iref is k Cr VREF fclk} -body {
    set entry [dict get [reference_sizing] predicted "tt 8e+06 Hz 1.8 V"]
    set cr [expr {41 * [yardsizer::unit_cap sky130 4]}]
    list [near [dict get $entry ih_ua] [expr {38 * [dict get $entry iref_ua]}] 1e-9] \
        [near [dict get $entry iref_ua] [expr {[dict get $entry k] * $cr * 0.9 * 8e6 * 1e6}] 1e-9] \
        [near [dict get $entry ibias_ua] [dict get $entry iref_ua] 1e-9]
} -result {1 1 1}

test ratio-error-formula {the ratio error is 3 x gm/ID x the finger sigma x root(1/m + 1/(38 m)), in %} -body {
    set devices {MR {type pfet_01v8_lvt w 6 l 4 m 5 current 10e-6} MO {type pfet_01v8_lvt w 6 l 4 m 190 current 380e-6}}
    set point [yardsizer::device_point [reference_tables] tt [dict get $devices MR] 0.35]
    set sigma [yardsizer::vth_sigma sky130 pfet_01v8_lvt 6 4]
    set hand [expr {300.0 * [dict get $point gm_id] * $sigma * sqrt(1.0 / 5 + 1.0 / 190)}]
    near [yardsizer::hall_bias_ratio_error sky130 [reference_tables] $devices tt 0.35] $hand 1e-9
} -result 1

# a case just past each limit

test ratio-just-past {a ratio target just under the chosen length's error takes the next length, just over keeps it, and just under the longest length's error fails naming it} -body {
    set value [worst_of ratio_pct]
    set margin 0.2
    set under [format %.4f [expr {$value + $margin - 0.002}]]
    # the search reads the error at a drain-source voltage of 0.35 V, 0.003
    # points above the figure at the operating point
    set over [format %.4f [expr {$value + $margin + 0.005}]]
    set longer [size_case [edited_case ratio_under "ratio_pct 2.5" "ratio_pct $under"]]
    set kept [dict get [size_case [edited_case ratio_over "ratio_pct 2.5" "ratio_pct $over"]] sizes mirror l]
    set longest [dict get $longer worst ratio_pct value]
    set least [format %.4f [expr {$longest + $margin - 0.002}]]
    set fail [failure { size_case [edited_case ratio_least "ratio_pct 2.5" "ratio_pct $least"] }]
    list [dict get $longer sizes mirror l] $kept $fail
} -match glob -result {8 4 {target ratio_pct <= * % not met: best * % at tt 1.62 V 8e+06 Hz (mirror l 8)}}

test ratio-least-area-first {with 3.5% the 4 um unit is taken, whichever order the lengths are listed in} -body {
    set one [size_case [edited_case lengths_up "ratio_pct 2.5" "ratio_pct 3.5"]]
    set path [file join $::scratch lengths_down.tcl]
    set text [string map {"ratio_pct 2.5" "ratio_pct 3.5" "l {2 4 8}" "l {8 4 2}"} [yardsizer::read_text [file join $::root cases reference.tcl]]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set two [size_case $path]
    list [dict get $one sizes mirror] [dict get $two sizes mirror]
} -result {{w 6 l 4 m 5} {w 6 l 4 m 5}}

test headroom-just-past {a headroom target 1 mV above the best margin fails and names the device; 1 mV below passes} -body {
    set value [worst_of headroom]
    set above [format %.4f [expr {$value + 0.001}]]
    set below [format %.4f [expr {$value - 0.001}]]
    set fail [failure { size_case [edited_case headroom_above "headroom 0.05" "headroom $above"] }]
    set pass [dict get [size_case [edited_case headroom_below "headroom 0.05" "headroom $below"]] worst headroom pass]
    list $fail $pass
} -match glob -result {{target headroom >= * V not met: best * V in MRC at ff_hot 4e+06 Hz 1.62 V (MPD * fingers, RPC * um)} 1}

test cx-least-count {CX meets Cr/CX at every corner, and one finger fewer misses it at the worst corner} -body {
    set sizing [reference_sizing]
    set count [dict get $sizing sizes cx m]
    set cr [expr {41 * [yardsizer::unit_cap sky130 4 high]}]
    set spec {device nfet_01v8_lvt l 8 finger 8}
    set least ""
    foreach corner [yardsizer::corner_names] {
        set finger [yardsizer::hall_bias_cap_finger $::tables $corner $spec 0.9]
        if {$least eq "" || $finger < $least} { set least $finger }
    }
    list [expr {$cr / ($count * $least) <= 0.1}] [expr {$cr / (($count - 1) * $least) > 0.1}]
} -result {1 1}

test cx-unreachable {a Cr/CX target that needs more than 400 fingers fails and names the best ratio} -body {
    reference_sizing
    failure { yardsizer::hall_bias_cx [yardsizer::hall_bias_inputs [edited_case cx_small "cr_cx 0.1" "cr_cx 0.005"]] $::tables }
} -match glob -result {target cr_cx <= 0.005 not met: best * with 400 fingers of CX}

# The gates of the output branches reach G through the short filter resistor
# and meet the loop targets alone, so the reference case takes one finger.
# A tighter gm_cg needs more, and one finger fewer then misses it.
proc cg_margins {sizing count limit} {
    set pass 1
    foreach point [dict get $sizing points] {
        set figures [yardsizer::hall_bias_loop_figures $point $count]
        if {[dict get $figures pm_deg] < 62 || [dict get $figures gm_cg] > $limit} { set pass 0 }
    }
    return $pass
}

test cg-least-count {the reference takes one finger of CG and meets the loop targets; with gm_cg 1.2e4 more fingers meet it and one fewer misses} -body {
    set sizing [reference_sizing]
    set count [dict get $sizing sizes cg m]
    set tight [size_case [edited_case gm_tight "gm_cg 2e4" "gm_cg 1.2e4"]]
    set more [dict get $tight sizes cg m]
    list $count [cg_margins $sizing $count 1.9e4] [expr {$more > 1}] [cg_margins $tight $more 1.1e4] [cg_margins $tight [expr {$more - 1}] 1.1e4]
} -result {1 1 1 1 0}

test pm-unreachable {a phase margin of 89 degrees fails and names the best margin and where} -body {
    set points [dict get [reference_sizing] points]
    failure { yardsizer::hall_bias_cg [yardsizer::hall_bias_inputs [edited_case pm_high "pm_deg 60" "pm_deg 89"]] $points }
} -match glob -result {target pm_deg >= 91 not met: best * deg at * with 400 fingers of CG}

test gm-cg-unreachable {gm_a/CG of 1200 /s fails on gm_cg, not on the phase margin} -body {
    set points [dict get [reference_sizing] points]
    failure { yardsizer::hall_bias_cg [yardsizer::hall_bias_inputs [edited_case gm_low "gm_cg 2e4" "gm_cg 1200"]] $points }
} -match glob -result {target gm_cg <= 200 1/s not met: best * 1/s at * with 400 fingers of CG}

test ripple-just-past {RF meets the ripple target at every point, and 0.01 um shorter misses it} -body {
    set sizing [reference_sizing]
    set length [dict get $sizing resistors rf]
    set least ""
    set shorter ""
    foreach point [dict get $sizing points] {
        set farads [yardsizer::hall_bias_filter_farads [yardsizer::hall_bias_inputs [file join $::root cases reference.tcl]] $point]
        foreach {name l} [list least $length shorter [expr {$length - 0.01}]] {
            set ohms [yardsizer::xhigh_resistance sky130 0.35 $l [dict get $point rc]]
            set value [yardsizer::hall_bias_ripple $ohms $farads [dict get $point clock]]
            if {[set $name] eq "" || $value < [set $name]} { set $name $value }
        }
    }
    list [expr {$least >= 30}] [expr {$shorter < 30}]
} -result {1 1}

test ripple-unreachable {a ripple target that needs more than 5000 um of RF fails} -body {
    set points [dict get [reference_sizing] points]
    failure { yardsizer::hall_bias_rf [yardsizer::hall_bias_inputs [edited_case ripple_high "ripple_db 30" "ripple_db 90"]] $points }
} -match glob -result {target ripple_db >= 90 not met: best * dB with RF of 5000.00 um}

test settle-just-past {the switches meet the settling target at ss, -40 C and 1.62 V, and a target just above what they reach takes more fingers} -body {
    set sizing [reference_sizing]
    set value [worst_of settle_taus]
    set inputs [yardsizer::hall_bias_inputs [edited_case settle_above "settle_taus 8" "settle_taus [format %.4f [expr {$value + 0.01}]]"]]
    set next [yardsizer::hall_bias_switches $inputs [yardsizer::hall_bias_switch_runs $inputs]]
    list [expr {$value >= 8}] [expr {[dict get $next taus] >= $value + 0.01}] \
        [expr {[dict get $next ohms] < [dict get $sizing switch_ohms]}]
} -result {1 1 1}

test settle-unreachable {a settling target that 24 fingers of each switch cannot meet fails} -body {
    set inputs [yardsizer::hall_bias_inputs [edited_case settle_high "settle_taus 8" "settle_taus 500"]]
    failure { yardsizer::hall_bias_switches $inputs [yardsizer::hall_bias_switch_runs $inputs] }
} -match glob -result {target settle_taus >= 500 not met: best * at ss_cold 1.62 V with 24 fingers of each switch}

# missing and garbled input

test input-nokit {the kit nokit fails} -body {
    failure { size_case [edited_case nokit "kit sky130" "kit nokit"] }
} -match glob -result {*unknown kit 'nokit'*}

test input-unknown-corner {an unknown corner fails in the switch and table look-ups} -body {
    list [failure { yardsizer::hall_bias_cap_finger $::tables nocorner {device nfet_01v8_lvt l 8 finger 8} 0.9 }] \
        [failure { yardsizer::hall_bias_switch_ohms {tt {1.8 {}}} {swn 1 swp 1 swg 1} nocorner 1.8 }]
} -result {{no gm/ID table loaded for nocorner nfet_01v8_lvt at w 8 um} {no switch results at corner 'nocorner' and 1.8 V}}

test input-missing-amplifier {a hall_bias block with no amplifier fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case no_amplifier "    amplifier {gain 100 offset 0 balance 0.75}\n" ""] }
} -match glob -result {*hall_bias has no 'amplifier'}

test input-garbled-phases {a gap with one value fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case one_gap "gap {4.6 7.7}" "gap {4.6}"] }
} -match glob -result {*hall_bias phases gap must be a least and a greatest value in ns, not '4.6'}

test input-falling-phases {an advance listed greatest first fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case falling_advance "advance {1.4 2.3}" "advance {2.3 1.4}"] }
} -match glob -result {*hall_bias phases advance must be two rising values in ns, not '2.3 1.4'}

test input-unknown-target {a target the sizing does not know fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case unknown_target "ripple_db 30" "ripple_db 30 noise 1"] }
} -match glob -result {*hall_bias target 'noise' is unknown}

test input-missing-target {a block without the headroom target fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case no_headroom " headroom 0.05" ""] }
} -match glob -result {*hall_bias targets have no 'headroom'}

test input-negative-margin {a negative margin fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case negative_margin "pm_deg 2\}" "pm_deg -2\}"] }
} -match glob -result {*hall_bias margin pm_deg must be a number of at least 0, not '-2'}

test input-no-gm-id {a mirror without gm_id fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case no_gm_id "finger 6 gm_id 8" "finger 6"] }
} -match glob -result {*hall_bias mirror needs a positive gm_id, not ''}

test input-garbled-length {a mirror length that is not a number fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case bad_length "l {2 4 8}" "l {2 4x 8}"] }
} -match glob -result {*hall_bias mirror size '4x' is not a positive number of um}

test input-missing-switch {a block without the bottom switch fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case no_swg "        swg {device nfet_01v8 l 0.15 finger 2}\n" ""] }
} -match glob -result {*hall_bias switches have no 'swg'}

test input-unknown-device {a switch of a device the tables do not know fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case bad_device "swg \{device nfet_01v8 " "swg \{device nfet_09v9 "] }
} -match glob -result {*hall_bias swg: unknown device 'nfet_09v9'*}

test input-no-cf-count {a gate filter capacitor without its finger count fails} -body {
    failure { yardsizer::hall_bias_inputs [edited_case no_cf_count "finger 8 m 4" "finger 8"] }
} -match glob -result {*hall_bias cf needs a positive finger count m, not ''}

test switch-log-garbled {a switch log without the bottom switch's conductance fails} -body {
    failure { yardsizer::hall_bias_switch_read [file join $::hall_cases switch_log_garbled.txt] {1.62 1.8} }
} -match glob -result {*switch_log_garbled.txt: no positive gswg at 1.62 V}

test switch-log-good {a whole switch log gives the conductance and gate capacitance of each switch at both supplies} -body {
    set values [yardsizer::hall_bias_switch_read [file join $::hall_cases switch_log_good.txt] {1.62 1.8}]
    list [dict get $values 1.62 swp g] [dict get $values 1.8 swg c]
} -result {1.578183e-04 2.054199e-15}

cleanupTests
