# Kickback bench on front-end stand-ins

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv
source [file join $::root tests front_end.tcl]

set ::ch [expr {52 * 34.445e-15}]
set ::cc [expr {16 * 34.445e-15}]
set ::emf 0.31

# Each switch of the stand-in closes when its phase passes 1 V, 5.5 ns
# after the edge of CLK, and the residue is read 0.5 ns before the next edge
# of CLK begins, so a terminal is charged for 56.5 ns before it is read.
set ::charging 56.5e-9

# Half the Hall voltage of 383.66 uA at the 0.5 T that the Hall tests set
# in place of 5 mT, so that the part of the residue that follows the field
# is large against the deck's resolution. The coil's EMF is 0 there,
# because its charge reaches the Hall terminals through the shared top plate.
set ::hall_half [expr {0.5 * 100.0 * 383.66e-6 * 0.5}]
set ::strong_field {{full_scale=5m emf=0.31} {full_scale=0.5 emf=0}}

# Run kickback.sp on the stand-ins and return its figures.
proc run_kickback {name args} {
    set options [dict merge {cell {} header {} run {}} $args]
    set header [dict get $options header]
    if {$header eq ""} {
        set header [join [list [hall_bias_standin] [sc_lowpass_standin {*}[dict get $options cell]]] \n]
    }
    run_front_end kickback $name $header {*}[dict get $options run]
    set figures [figures_of $::output]
    puts "  $figures"
    return $figures
}

proc within {figures name value share} {
    if {![dict exists $figures $name]} { return "no $name" }
    set read [dict get $figures $name]
    puts [format "  %s %.4g against %.4g" $name $read $value]
    expr {abs($read / $value - 1.0) <= $share}
}

# the largest residue is the one of the named terminal
proc largest {figures terminal} {
    set values [lmap name {hallp halln coilp coiln} {dict get $figures residue_${name}_uv}]
    list [expr {[dict get $figures residue_uv] == [tcl::mathfunc::max {*}$values]}] \
        [expr {[dict get $figures residue_uv] == [dict get $figures residue_${terminal}_uv]}]
}

# settled stand-in

test kickback-settled {ideal switches of 100 Ohm leave less than 0.1 uV and the coil EMF within 0.1 mV} -body {
    set figures [run_kickback settled]
    list [expr {[dict get $figures residue_uv] < 0.1}] [expr {[dict get $figures emf_err_mv] < 0.1}] \
        [expr {[dict get $figures kick_mv] > 100 && [dict get $figures kick_mv] < 310}] \
        [llength [lmap name {hallp halln coilp coiln} {dict get $figures residue_${name}_uv}]]
} -result {1 1 1 4}

# Hall terminal charging the Hall capacitor from 0 V through the sense
# resistance of 1 kOhm, a switch of 9.5 kOhm and the top-plate switch of
# 100 Ohm: the part of the residue across the sense resistance that follows
# the field is half the Hall voltage times 1 kOhm over the loop, times
# exp(-t/RC), 45 uV at 0.5 T.
proc hall_residue {resistance} {
    set loop [expr {1000.0 + $resistance + 100.0}]
    expr {1e6 * $::hall_half * 1000.0 / $loop * exp(-$::charging / ($loop * $::ch))}
}

test kickback-hallp-rc {HALLP charging Ch from 0 V through 10.6 kOhm reads exp(-t/RC) within 10%, and is the largest} -body {
    set figures [run_kickback hallp_rc cell {reset_hall p ron_hall 9.5e3} run [list edit $::strong_field]]
    concat [within $figures residue_hallp_uv [hall_residue 9.5e3] 0.1] [largest $figures hallp]
} -result {1 1 1}

test kickback-halln-rc {HALLN charging Ch from 0 V through 10.6 kOhm reads exp(-t/RC) within 10%, and is the largest} -body {
    set figures [run_kickback halln_rc cell {reset_hall n ron_hall 9.5e3} run [list edit $::strong_field]]
    concat [within $figures residue_halln_uv [hall_residue 9.5e3] 0.1] [largest $figures halln]
} -result {1 1 1}

test kickback-hall-slower {a switch of 19 kOhm reads its own exp(-t/RC) within 10%} -body {
    set figures [run_kickback hall_slower cell {reset_hall p ron_hall 19e3} run [list edit $::strong_field]]
    within $figures residue_hallp_uv [hall_residue 19e3] 0.1
} -result 1

# The charge from 0 V is the same in both runs and is no residue; it is the
# offset, the terminal's half plate voltage times 1 kOhm over the loop,
# times exp(-t/RC), 1.80 mV.
test kickback-hall-offset {the part that does not follow the field is printed as the offset, within 10%} -body {
    set figures [run_kickback hall_offset cell {reset_hall p ron_hall 9.5e3}]
    set loop [expr {1000.0 + 9.5e3 + 100.0}]
    within $figures offset_uv [expr {1e6 * 383.66e-6 * 1000.0 * 1000.0 / $loop * exp(-$::charging / ($loop * $::ch))}] 0.1
} -result 1

# Coil capacitor at VREF + EMF dumped onto COILN: it shares its charge
# with the 0.2 pF of the coil's ends at once, and the sum decays through
# the tie: EMF*Cc/(Cc + 0.2 pF) times exp(-t/(Rtie*(Cc + 0.2 pF))).
proc coil_residue {tie} {
    set total [expr {$::cc + 0.2e-12}]
    expr {1e6 * $::emf * $::cc / $total * exp(-$::charging / ($tie * $total))}
}

test kickback-coil-rc {a tie of 25.3 kOhm reads exp(-t/RC) on COILN within 10% in the part that follows the coil, the largest of them, and the part that follows the Hall signal stays under 1% of it} -body {
    set figures [run_kickback coil_rc cell {tie 25.3e3}]
    set coil [tcl::mathfunc::max {*}[lmap name {hallp halln coilp coiln} {dict get $figures coil_${name}_uv}]]
    list [within $figures coil_coiln_uv [coil_residue 25.3e3] 0.1] \
        [within $figures coil_coilp_uv [coil_residue 25.3e3] 0.1] \
        [expr {[dict get $figures residue_coil_uv] == $coil}] \
        [expr {[dict get $figures residue_uv] < 0.01 * [dict get $figures residue_coil_uv]}]
} -result {1 1 1 1}

test kickback-unsettled {a tie of 1 MOhm, whose time constant is 13 phases, reads more than 10 mV in the part that follows the coil} -body {
    set figures [run_kickback unsettled cell {tie 1e6}]
    expr {[dict get $figures residue_coil_uv] > 1e4}
} -result 1

test kickback-hall-unsettled {a Hall switch of 100 kOhm charging from 0 V reads its exp(-t/RC) of 69 uV at 0.5 T within 10%} -body {
    set figures [run_kickback hall_unsettled cell {reset_hall p ron_hall 100e3} run [list edit $::strong_field]]
    within $figures residue_uv [hall_residue 100e3] 0.1
} -result 1

# missing or garbled input

test kickback-no-probe {a cell without the node P1A gives no figures} -body {
    set figures [run_kickback no_probe cell {p1a phase_one}]
    list [dict size $figures] [string match {*kickback: no figures*} $::output]
} -result {0 1}

test kickback-no-samples {a record whose every period is skipped gives no figures} -body {
    set figures [run_kickback no_samples run {edit {{periods=10 skip=4} {periods=10 skip=10}}}]
    list [dict size $figures] [string match {*kickback: no figures*} $::output]
} -result {0 1}

test kickback-one-period {a record with one sampled period gives the figures} -body {
    dict exists [run_kickback one_period run {edit {{periods=10 skip=4} {periods=5 skip=4}}}] residue_uv
} -result 1

test kickback-emf-off {a coil EMF 2% off its full scale is refused} -body {
    set figures [run_kickback emf_off run {edit_sources {{v(coil_on)*coil_area} {1.02*v(coil_on)*coil_area}}}]
    list [dict size $figures] [string match {*the coil EMF is off by*} $::output]
} -result {0 1}

test kickback-no-param {a missing sc_lowpass parameter file gives no figures} -body {
    dict size [run_kickback no_param run [list sc_lowpass [file join $::scratch missing.param]]]
} -result 0

test kickback-garbled-param {a parameter file without coil_area gives no figures} -body {
    set values [dict remove $::sc_lowpass_values coil_area]
    dict size [run_kickback garbled_param run [list sc_lowpass [param_file no_area $values]]]
} -result 0

test kickback-no-cell {a deck without the sc_lowpass cell gives no figures} -body {
    dict size [run_kickback no_cell header [hall_bias_standin]]
} -result 0

cleanupTests
