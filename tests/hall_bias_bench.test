# Hall bias benches on behavioural stand-ins

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# Run a bench with a header of its own in place of the title line and
# return the figures that it printed as 'name = value'. The pair include
# is copied with the parameter file swapped, and the output is kept in
# ::output for the bench's messages.
proc run_bench {bench name header param} {
    set dir [file join $::scratch runs]
    file mkdir $dir
    set channel [open [file join $::root benches $bench.sp]]
    set text [read $channel]
    close $channel
    set text [join [lrange [split $text \n] 1 end] \n]

    # swap the parameter file in the pair include
    set include [file join $::root benches hall_bias_pair.inc]
    if {[string match {*hall_bias_pair.inc*} $text]} {
        set channel [open $include]
        set pair [read $channel]
        close $channel
        set pair [string map [list {$ROOT/build/reference/hall_bias.param} $param] $pair]
        set include [file join $dir ${bench}_${name}_pair.inc]
        set channel [open $include w]
        puts $channel $pair
        close $channel
    }
    set text [string map [list {$ROOT/benches/hall_bias_pair.inc} $include \
        {$ROOT/build/reference/hall_bias.param} $param {$ROOT} $::root] $text]

    set deck [file join $dir ${bench}_$name.sp]
    set channel [open $deck w]
    puts $channel "* $bench on $name"
    puts $channel $header
    puts $channel $text
    close $channel

    puts "running $bench on $name"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} ::output
    set figures {}
    foreach line [split $::output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    puts "  [dict size $figures] figures: $figures"
    return $figures
}

# bench parameters of the reference case
set param_values {cr 1.41225e-12 ratio 38 fast 8e6 slow 4e6 k_fast 1 k_slow 1 cx 1.68554e-11 rplate 2000
    vref 0.9 ibias_load 0.8}

proc bench_param {} {
    set text ".param [join [lmap {key value} $::param_values {string cat $key = $value}]]"
    set param [file join $::scratch hall_bias.param]
    set channel [open $param w]
    puts $channel $text
    close $channel
    return $param
}

# sized mean IHALL, M*k*Cr*VREF*fclk, at the fast or the slow clock
proc sized {clock} {
    dict with ::param_values {}
    expr {$ratio * [set k_$clock] * $cr * $vref * [set $clock]}
}

proc near {figures name value tolerance} {
    if {![dict exists $figures $name]} { return "no $name" }
    set read [dict get $figures $name]
    expr {abs($read - $value) <= $tolerance}
}

# Both instances of a pair use the same stand-in, so it tells the clocks
# apart by the length of the high phase. A timer rises at 10 V/us while CLK
# is high and is reset while it is low, and a peak detector holds 0.625 V at
# 8 MHz and 1.25 V at 4 MHz from the first slow period on.
proc clock_lines {} {
    list \
        "btimer VSS timer i = v(CLK, VSS) > 0.9 ? 1e-5 : -1e-2*v(timer, VSS)" \
        "ctimer timer VSS 1p" \
        "bhold VSS hold i = 1e-2*max(v(timer, VSS) - v(hold, VSS), 0)" \
        "chold hold VSS 1p" "rhold hold VSS 1e12"
}

# pick a value by the clock of the instance
proc by_clock {fast slow} {
    return "(v(hold, VSS) > 0.94 ? $slow : $fast)"
}

proc cell {lines} {
    join [concat [list ".param vdd=1.8" ".subckt hall_bias VDD VSS CLK VREF IHALL IBIAS"] \
        $lines [list ".ends hall_bias"]] \n
}

# Pulse train for ih_clock. IHALL follows CLK/VDD, so its mean over whole
# periods is exactly half the peak. The peak is twice the sized current
# times 1 + high, and it grows with time so that each 2 us window of the
# bench reads drift more than the one before. IBIAS is the same train over
# the mirror ratio.
proc pulse_cell {args} {
    set options [dict merge {high_fast 0 high_slow 0 drift_fast 0 drift_slow 0} $args]
    dict with options {}
    set lines [clock_lines]
    foreach clock {fast slow} {
        set peak($clock) [expr {2 * [sized $clock] * (1 + [set high_$clock])}]

        # window before the last centred at 12.76 us
        set drift [set drift_$clock]
        set rate($clock) [expr {$drift / (2e-6 - $drift * 12.76e-6)}]
    }
    set train "v(CLK, VSS)/1.8*[by_clock $peak(fast) $peak(slow)]*(1 + [by_clock $rate(fast) $rate(slow)]*time)"
    set ratio [dict get $::param_values ratio]
    lappend lines "bih VDD IHALL i = $train" "bib VDD IBIAS i = $train/$ratio"
    lappend lines "rx x VSS 1e6" "rg g VSS 1e6" "rgf gf VSS 1e6"
    cell $lines
}

proc run_pulse {name args} {
    run_bench ih_clock $name [pulse_cell {*}$args] [bench_param]
}

# Loop for bias_loop. X sits at 0 V on 100 kOhm, so the resistor of the
# operating point carries nothing and opening it moves nothing. G follows
# 1 V + gain*v(X) through a series R and L into CG of 1 nF, a second-order
# low pass of omega (rad/s) and zeta, or through R alone with order 1 and
# time constant tau.
proc loop_cell {args} {
    set options [dict merge {order 2 omega 5e5 zeta_fast 0.5 zeta_slow 0.5 tau_fast 2e-6 tau_slow 2e-6
        gain_fast 1 gain_slow 1} $args]
    dict with options {}
    set cg 1e-9
    set lines [clock_lines]
    lappend lines "rx x VSS 1e5" "bdrive top VSS v = 1 + [by_clock $gain_fast $gain_slow]*v(x, VSS)"
    if {$order == 2} {
        set inductance [expr {1.0 / ($omega * $omega * $cg)}]
        set root [expr {sqrt($inductance / $cg)}]
        set resistance [by_clock [expr {2 * $zeta_fast * $root}] [expr {2 * $zeta_slow * $root}]]
        lappend lines "bdamp top mid i = v(top, mid)/$resistance" "lg mid g $inductance"
    } else {
        set resistance [by_clock [expr {$tau_fast / $cg}] [expr {$tau_slow / $cg}]]
        lappend lines "bdamp top g i = v(top, g)/$resistance"
    }
    lappend lines "cg g VSS $cg" "rf g gf 1e6" "cf gf VSS 1p"
    cell $lines
}

proc run_loop {name args} {
    run_bench bias_loop $name [loop_cell {*}$args] [bench_param]
}

# textbook overshoot of a second-order step response, in percent
proc overshoot {zeta} {
    expr {100 * exp(-3.14159265358979 * $zeta / sqrt(1 - $zeta * $zeta))}
}

# Start-up for startup. The cell starts once CLK first exceeds 1 V, and
# IHALL then rises as final*(1 - exp(-t/tau)) on the RC node rise. Before
# the start it carries leak times final. With a time in jump, IHALL is held
# 2% low until then.
proc startup_cell {args} {
    set options [dict merge {final {} tau 5e-6 leak 0 jump {}} $args]
    dict with options {}
    if {$final eq ""} { set final [sized fast] }
    set scale 1
    if {$jump ne ""} { set scale "(0.98 + 0.02*min(max((time - $jump)/1e-9, 0), 1))" }
    set lines [list \
        "bon VSS on i = 1e-2*max((v(CLK, VSS) > 1 ? 1 : 0) - v(on, VSS), 0)" \
        "con on VSS 1p" "ron on VSS 1e12" \
        "brise VSS rise i = (v(on, VSS) - v(rise, VSS))/[expr {$tau / 1e-9}]" \
        "crise rise VSS 1n" \
        "bih VDD IHALL i = $final*v(rise, VSS)*$scale + [expr {$leak * $final}]*(1 - v(on, VSS))" \
        "rx x VSS 1e6" "rg g VSS 1e6" "rgf gf VSS 1e6"]
    cell $lines
}

proc run_startup {name args} {
    run_bench startup $name [startup_cell {*}$args] [bench_param]
}

# ih_clock: mean of a pulse train against M*k*Cr*VREF*fclk

test ih_clock-mean {a train with the sized mean reads it at both clocks within 0.1%} -body {
    set figures [run_pulse sized]
    list [near $figures ih_8m_ua [expr {[sized fast] * 1e6}] [expr {[sized fast] * 1e3}]] \
        [near $figures ih_4m_ua [expr {[sized slow] * 1e6}] [expr {[sized slow] * 1e3}]] \
        [near $figures ih_err_8m_pct 0 0.1] [near $figures ih_err_4m_pct 0 0.1] \
        [near $figures dev_pct 0 0.1]
} -result {1 1 1 1 1}

test ih_clock-ibias {IBIAS of the sized current over the mirror ratio reads it within 0.1%} -body {
    set figures [run_pulse sized]
    set ratio [dict get $::param_values ratio]
    list [near $figures ibias_8m_ua [expr {[sized fast] / $ratio * 1e6}] [expr {[sized fast] / $ratio * 1e3}]] \
        [near $figures ibias_err_8m_pct 0 0.1] [near $figures ibias_err_4m_pct 0 0.1]
} -result {1 1 1}

test ih_clock-slow-high {1% more per clock at 4 MHz reads +1% in dev_pct and the 4 MHz errors} -body {
    set figures [run_pulse slow_high high_slow 0.01]
    lmap {name value} {dev_pct 1 ih_err_8m_pct 0 ih_err_4m_pct 1 ibias_err_8m_pct 0 ibias_err_4m_pct 1} {
        near $figures $name $value 0.05
    }
} -result {1 1 1 1 1}

test ih_clock-fast-high {1% more per clock at 8 MHz reads -0.99% in dev_pct and +1% in the 8 MHz errors} -body {
    set figures [run_pulse fast_high high_fast 0.01]
    lmap {name value} {dev_pct -0.99 ih_err_8m_pct 1 ih_err_4m_pct 0 ibias_err_8m_pct 1 ibias_err_4m_pct 0} {
        near $figures $name $value 0.05
    }
} -result {1 1 1 1 1}

# drift between the last two windows, limit 0.25%

test ih_clock-drift-fast {a drift of 0.3% at 8 MHz alone gives no figures} -body {
    set figures [run_pulse drift_fast drift_fast 0.003]
    list [near $figures drift_8m_pct 0.3 0.01] [near $figures drift_4m_pct 0 0.01] \
        [dict exists $figures ih_8m_ua] [dict exists $figures ih_4m_ua] \
        [string match {*the loop has not settled*} $::output]
} -result {1 1 0 0 1}

test ih_clock-drift-slow {a drift of -0.3% at 4 MHz alone gives no figures} -body {
    set figures [run_pulse drift_slow drift_slow -0.003]
    list [near $figures drift_8m_pct 0 0.01] [near $figures drift_4m_pct -0.3 0.01] \
        [dict exists $figures ih_8m_ua] [dict exists $figures ih_4m_ua]
} -result {1 1 0 0}

test ih_clock-drift-small {a drift of 0.2% at both clocks gives the figures} -body {
    set figures [run_pulse drift_small drift_fast 0.002 drift_slow -0.002]
    list [near $figures drift_8m_pct 0.2 0.01] [near $figures drift_4m_pct -0.2 0.01] \
        [dict exists $figures ih_8m_ua] [dict exists $figures dev_pct]
} -result {1 1 1 1}

# missing or garbled input

test ih_clock-no-param {a missing parameter file gives no figures} -body {
    dict size [run_bench ih_clock no_param [pulse_cell] [file join $::scratch missing.param]]
} -result 0

test ih_clock-garbled-param {a parameter file with no number for the fast clock gives no figures} -body {
    dict size [run_bench ih_clock garbled_param [pulse_cell] [file join $::cases hall_bias garbled.param]]
} -result 0

test ih_clock-no-cell {a deck without the hall_bias cell gives no figures} -body {
    dict size [run_bench ih_clock no_cell ".param vdd=1.8" [bench_param]]
} -result 0

# bias_loop: overshoot and settling of G

test bias_loop-overshoot {a damping of 0.5 reads 16.3% at both clocks within 0.3 points} -body {
    set figures [run_loop damped]
    set expected [overshoot 0.5]
    puts "  expected [format %.2f $expected]"
    list [near $figures overshoot_8m_pct $expected 0.3] [near $figures overshoot_4m_pct $expected 0.3]
} -result {1 1}

test bias_loop-settle {a first-order G with tau 2 us reads tau*ln(50) within one period} -body {
    set figures [run_loop first order 1]
    set expected [expr {2.0 * log(50)}]
    puts "  expected [format %.3f $expected]"
    list [near $figures settle_8m_us $expected 0.125] [near $figures settle_4m_us $expected 0.25] \
        [near $figures overshoot_8m_pct 0 0.3] [near $figures overshoot_4m_pct 0 0.3]
} -result {1 1 1 1}

test bias_loop-fast-overshoot {damping 0.5 at 8 MHz and 0.7 at 4 MHz read 16.3% and 4.6% on their figures} -body {
    set figures [run_loop fast_overshoot zeta_fast 0.5 zeta_slow 0.7]
    list [near $figures overshoot_8m_pct [overshoot 0.5] 0.3] [near $figures overshoot_4m_pct [overshoot 0.7] 0.3]
} -result {1 1}

test bias_loop-slow-overshoot {damping 0.7 at 8 MHz and 0.5 at 4 MHz read 4.6% and 16.3% on their figures} -body {
    set figures [run_loop slow_overshoot zeta_fast 0.7 zeta_slow 0.5]
    list [near $figures overshoot_8m_pct [overshoot 0.7] 0.3] [near $figures overshoot_4m_pct [overshoot 0.5] 0.3]
} -result {1 1}

test bias_loop-fast-slower {tau 3 us at 8 MHz and 1 us at 4 MHz read on their figures, and settle_us is the 8 MHz one} -body {
    set figures [run_loop fast_slower order 1 tau_fast 3e-6 tau_slow 1e-6]
    list [near $figures settle_8m_us [expr {3.0 * log(50)}] 0.125] [near $figures settle_4m_us [expr {1.0 * log(50)}] 0.25] \
        [near $figures settle_us [expr {3.0 * log(50)}] 0.125]
} -result {1 1 1}

test bias_loop-slow-slower {tau 1 us at 8 MHz and 3 us at 4 MHz make settle_us the 4 MHz one} -body {
    set figures [run_loop slow_slower order 1 tau_fast 1e-6 tau_slow 3e-6]
    list [near $figures settle_4m_us [expr {3.0 * log(50)}] 0.25] [near $figures settle_us [expr {3.0 * log(50)}] 0.25]
} -result {1 1}

# G must move by 0.1 mV; the step moves X by 100 mV at 8 MHz and 50 mV at 4 MHz

test bias_loop-unmoved {a step that does not move G gives no figures} -body {
    set figures [run_loop unmoved gain_fast 0 gain_slow 0]
    list [dict size $figures] [string match {*the step did not move G*} $::output]
} -result {0 1}

test bias_loop-unmoved-slow {G moved by 0.09 mV at 4 MHz alone gives no figures} -body {
    dict size [run_loop unmoved_slow gain_slow 0.0018]
} -result 0

test bias_loop-unmoved-fast {G moved by 0.09 mV at 8 MHz alone gives no figures} -body {
    dict size [run_loop unmoved_fast gain_fast 0.0009]
} -result 0

test bias_loop-moved {G moved by 0.11 mV at both clocks gives the figures} -body {
    set figures [run_loop moved gain_fast 0.0011 gain_slow 0.0022]
    list [near $figures overshoot_8m_pct [overshoot 0.5] 0.3] [near $figures overshoot_4m_pct [overshoot 0.5] 0.3]
} -result {1 1}

# A loop that still rings at the end of the record has no final level to
# measure against. Damping 0.05 overshoots by 85% and its ringing keeps a
# third of the step at 48 us.
test bias_loop-ringing {a loop still ringing at the end of the record gives no figures} -body {
    dict size [run_loop ringing zeta_fast 0.05 zeta_slow 0.05]
} -result 0

# missing or garbled input

test bias_loop-no-param {a missing parameter file gives no figures} -body {
    dict size [run_bench bias_loop no_param [loop_cell] [file join $::scratch missing.param]]
} -result 0

test bias_loop-garbled-param {a parameter file with no number for the fast clock gives no figures} -body {
    dict size [run_bench bias_loop garbled_param [loop_cell] [file join $::cases hall_bias garbled.param]]
} -result 0

# startup: settling of IHALL from a discharged start

test startup-settle {tau 5 us reads start + tau*ln(100) early and tau*ln(100) late within one period} -body {
    set figures [run_startup settle]
    # the early clock reaches 1 V with VDD, in a high phase of its ramp
    set start [expr {10.0 / 1.8}]
    set expected [expr {5.0 * log(100)}]
    puts "  expected [format %.3f [expr {$start + $expected}]] and [format %.3f $expected]"
    list [near $figures t_settle_us [expr {$start + $expected}] 0.125] [near $figures t_settle_late_us $expected 0.125]
} -result {1 1}

test startup-late-on {a late case that still carries 1.2% before its clock gives no figures} -body {
    set figures [run_startup late_on leak 0.012]
    list [dict size $figures] [string match {*the mirror still carries current*} $::output]
} -result {0 1}

test startup-late-off {a late case that carries 0.8% before its clock gives the figures} -body {
    set figures [run_startup late_off leak 0.008]
    near $figures ih_before_late_ua [expr {0.008 * [sized fast] * 1e6}] [expr {0.008 * [sized fast] * 1e4}]
} -result 1

# The early record ends at 160 us and the late one 160 us after the late
# clock, at 260 us. The mean over the last 2 us must lie within 0.5% of the
# mean over 2 us that end 20 us before the last period, so a 2% step in the
# last 22 us of a record is refused and one before that is measured.

test startup-jump-settled {a 2% step at 135 us, 25 us before the end, gives the settling time of both cases} -body {
    set figures [run_startup jump_settled jump 135e-6]
    list [near $figures t_settle_us 135.063 0.02] [near $figures t_settle_late_us [expr {135.063 - 100}] 0.02]
} -result {1 1}

test startup-jump-unsettled {a 2% step at 145 us, 15 us before the end of the early record, gives no figures} -body {
    set figures [run_startup jump_unsettled jump 145e-6]
    list [dict size $figures] [string match {*still moves at the end of the record in case early*} $::output]
} -result {0 1}

test startup-jump-late-settled {a 2% step at 235 us, in the late record only, gives its settling time} -body {
    set figures [run_startup jump_late_settled jump 235e-6]
    near $figures t_settle_late_us [expr {235.063 - 100}] 0.02
} -result 1

test startup-jump-late-unsettled {a 2% step at 245 us gives no figures from the late case} -body {
    set figures [run_startup jump_late_unsettled jump 245e-6]
    list [dict size $figures] [string match {*still moves at the end of the record in case late*} $::output]
} -result {0 1}

# With tau 45 us the late case ends its record 2.8% below its final current.
# Its mean moves by 1% over the last 20 us, which the check of the tail
# refuses at 0.5%.
test startup-short-record {a current 2.8% short of its final at the end of the record gives no figures} -body {
    set figures [run_startup short tau 45e-6]
    list [dict size $figures] [string match {*still moves at the end of the record*} $::output]
} -result {0 1}

# Hall current at the end of the record, limit 1 uA

test startup-no-current {a cell with 0.9 uA of Hall current gives no figures} -body {
    set figures [run_startup weak final 0.9e-6]
    list [dict size $figures] [string match {*no Hall current*} $::output]
} -result {0 1}

test startup-small-current {a cell with 1.1 uA of Hall current gives the figures} -body {
    dict exists [run_startup small final 1.1e-6] t_settle_us
} -result 1

# missing or garbled input

test startup-no-param {a missing parameter file gives no figures} -body {
    dict size [run_bench startup no_param [startup_cell] [file join $::scratch missing.param]]
} -result 0

test startup-garbled-param {a parameter file with no number for the fast clock gives no figures} -body {
    dict size [run_bench startup garbled_param [startup_cell] [file join $::cases hall_bias garbled.param]]
} -result 0

cleanupTests
