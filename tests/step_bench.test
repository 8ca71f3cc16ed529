# Step bench on front-end stand-ins

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv
source [file join $::root tests front_end.tcl]

set ::pi [expr {acos(-1)}]
set ::fclk 8e6
set ::fc_sized 1998.81

# corner of the stand-in's pole Cf/(Cf + Cs), negative for a pole above 1
proc fc_of {ns {nf 637} {sign 1}} {
    expr {$sign * $::fclk * log(1.0 + double($ns) / $nf) / (2.0 * $::pi)}
}

# Nh/Ns*Si*Ih in V/T
proc sensitivity_of {ih {ns 1}} {
    expr {52.0 / $ns * 100.0 * $ih}
}

# Run step.sp on the stand-ins and the fit on its log, as the bench's post
# script runs, and return the figures; ::fit holds the fit's output.
proc run_step {name args} {
    set options [dict merge {ih 383.66e-6 cell {} params {} header {}} $args]
    set header [dict get $options header]
    if {$header eq ""} {
        set header [join [list [hall_bias_standin [dict get $options ih]] \
            [sc_lowpass_standin {*}[dict get $options cell]]] \n]
    }
    set log [run_front_end step $name $header {*}[dict get $options params]]
    set ::code [catch {exec -ignorestderr tclsh [file join $::root benches step_fit.tcl] $log 2>@1} ::fit]
    set figures [figures_of $::fit]
    puts "  fit exit $::code: $figures"
    return $figures
}

proc relative {figures name value} {
    if {![dict exists $figures $name]} { return Inf }
    expr {abs([dict get $figures $name] / $value - 1.0)}
}

# reference stand-in

test step-reference {the reference stand-in reads its pole within 0.2%, 1.995 V/T within 0.5% and a polarity of +1} -body {
    set figures [run_step reference]
    set fc [fc_of 1]
    puts "  expected fc_hz [format %.3f $fc], sensitivity [format %.5f [sensitivity_of 383.66e-6]]"
    list [expr {[relative $figures fc_hz $fc] < 0.002}] \
        [near $figures fc_err_pct [expr {100.0 * ($fc / $::fc_sized - 1.0)}] 0.2] \
        [expr {[relative $figures sensitivity_v_per_t [sensitivity_of 383.66e-6]] < 0.005}] \
        [near $figures polarity 1.0 0.05] \
        [expr {[relative $figures combined_settled_v_per_t [sensitivity_of 383.66e-6]] < 0.01}] \
        [regexp -line {^step_plate combined 383.66} $::output]
} -result {1 1 1 1 1 1}

test step-hall-current {a Hall current of 300 uA reads 1.56 V/T within 0.5%} -body {
    set figures [run_step hall_current ih 300e-6]
    list [expr {[relative $figures sensitivity_v_per_t [sensitivity_of 300e-6]] < 0.005}] \
        [expr {[relative $figures fc_hz [fc_of 1]] < 0.002}]
} -result {1 1}

# faults of the cell

test step-cs-doubled {two units of Cs double fc and halve the sensitivity} -body {
    set figures [run_step cs_doubled cell {ns 2}]
    set fc [fc_of 2]
    puts "  expected fc_hz [format %.3f $fc]"
    list [expr {[relative $figures fc_hz $fc] < 0.002}] \
        [expr {abs([dict get $figures fc_hz] / [fc_of 1] - 2.0) < 0.01}] \
        [near $figures fc_err_pct [expr {100.0 * ($fc / $::fc_sized - 1.0)}] 0.4] \
        [expr {[relative $figures sensitivity_v_per_t [sensitivity_of 383.66e-6 2]] < 0.005}]
} -result {1 1 1 1}

test step-phase-swap {bottom plates on the other phases make a pole above 1, fc_err_pct near -200, and still print} -body {
    set figures [run_step phase_swap cell {swap_bottom 1}]
    set fc [fc_of 1 637 -1]
    puts "  expected fc_hz [format %.3f $fc]"
    list [expr {[relative $figures fc_hz $fc] < 0.002}] \
        [near $figures fc_err_pct [expr {100.0 * ($fc / $::fc_sized - 1.0)}] 0.4] \
        [expr {[dict get $figures pole_a] > 1.0}] \
        [dict exists $figures sensitivity_v_per_t] [dict exists $figures polarity]
} -result {1 1 1 1 1}

test step-coil-swap {the coil connections exchanged read a polarity near -1 and the same sensitivity} -body {
    set figures [run_step coil_swap cell {swap_coil 1}]
    list [near $figures polarity -1.0 0.05] \
        [expr {[relative $figures sensitivity_v_per_t [sensitivity_of 383.66e-6]] < 0.005}] \
        [expr {[relative $figures fc_hz [fc_of 1]] < 0.002}]
} -result {1 1 1}

test step-inputs-inverted {P and N exchanged on both inputs read -1.995 V/T and a polarity near +1} -body {
    set figures [run_step inputs_inverted cell {swap_inputs 1}]
    list [expr {[relative $figures sensitivity_v_per_t [expr {-[sensitivity_of 383.66e-6]}]] < 0.005}] \
        [near $figures sensitivity_v_per_t -2.0 0.02] [near $figures polarity 1.0 0.05]
} -result {1 1 1}

# missing or garbled input

test step-no-param {a missing sc_lowpass parameter file gives no figures and a failed fit} -body {
    list [dict size [run_step no_param params [list sc_lowpass [file join $::scratch missing.param]]]] $::code
} -result {0 1}

test step-garbled-param {a parameter file without fclk gives no figures and a failed fit} -body {
    set values [dict remove $::sc_lowpass_values fclk]
    list [dict size [run_step garbled_param params [list sc_lowpass [param_file no_fclk $values]]]] $::code
} -result {0 1}

test step-no-cell {a deck without the sc_lowpass cell gives no figures and a failed fit} -body {
    list [dict size [run_step no_cell header [hall_bias_standin]]] $::code
} -result {0 1}

cleanupTests
