#!/usr/bin/env tclsh
# step: pole, polarity and sensitivity from the sampled output

namespace eval step_fit {
    variable runs {still_low still_high hall combined}
}

source [file join [file dirname [file normalize [info script]]] sample_log.tcl]

# read the samples and the bench settings that benches/step.sp printed
proc step_fit::read_log {text} {
    variable runs
    lassign [sample_log::read $text step $runs] samples settings
    foreach key {before ramp after fclk hall_field combined_field fc_sized sens_sized} {
        if {![dict exists $settings $key]} { error "no '$key' in the settings line" }
    }
    if {![dict exists $settings still]} { dict set settings still 0.0 }
    if {[dict get $settings still] ni {0.0 1.0}} { error "still must be 0 or 1 in the settings line" }
    set count [expr {int([dict get $settings before] + [dict get $settings ramp] + [dict get $settings after])}]
    set expected $runs
    if {[dict get $settings still]} {
        set expected [lrange $runs 0 1]
        foreach run [lrange $runs 2 end] {
            if {[dict exists $samples $run]} { error "samples of run $run in a record without a field" }
        }
    }
    set result {}
    foreach run $expected {
        if {![dict exists $samples $run]} { error "no samples of run $run" }
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $samples $run $index]} { error "run $run has no sample $index" }
            lappend values [dict get $samples $run $index]
        }
        if {[dict size [dict get $samples $run]] != $count} {
            error "run $run has [dict size [dict get $samples $run]] samples, not $count"
        }
        dict set result $run $values
    }
    return [list $settings $result]
}

# slope of y over x with one intercept for each segment; each segment is a
# list of x y pairs
proc step_fit::common_slope {segments} {
    set top 0.0
    set bottom 0.0
    foreach segment $segments {
        set count [llength $segment]
        if {$count < 3} { error "a segment holds $count points, fewer than 3" }
        set count [expr {double($count)}]
        set mx 0.0
        set my 0.0
        foreach point $segment {
            lassign $point x y
            set mx [expr {$mx + $x / $count}]
            set my [expr {$my + $y / $count}]
        }
        foreach point $segment {
            lassign $point x y
            set top [expr {$top + ($x - $mx) * ($y - $my)}]
            set bottom [expr {$bottom + ($x - $mx) ** 2}]
        }
    }
    if {$bottom <= 0} { error "no spread in x" }
    return [expr {$top / $bottom}]
}

# settled level of a first-order sampled response: y[n] = level + (y[first]
# - level)*a^(n - first), by least squares over the samples from first to last
proc step_fit::settled {values a first last} {
    set start [lindex $values $first]
    set top 0.0
    set bottom 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set weight [expr {1.0 - $a ** ($index - $first)}]
        set top [expr {$top + ([lindex $values $index] - $start * $a ** ($index - $first)) * $weight}]
        set bottom [expr {$bottom + $weight ** 2}]
    }
    if {$bottom <= 0} { error "the samples do not fix a settled level" }
    return [expr {$top / $bottom}]
}

# Fixed point of a first-order sampled response with a known pole a: both
# runs follow y[n] = level + c*a^n with a constant c of their own, and level
# is their common least-squares value. With u[n] = a^n, the weight of a
# sample after the two constants are taken out is 1 - u[n]*sum(u)/sum(u^2).
proc step_fit::fixed_point {runs a} {
    set count [llength [lindex $runs 0]]
    set sum 0.0
    set squares 0.0
    for {set index 0} {$index < $count} {incr index} {
        set sum [expr {$sum + $a ** $index}]
        set squares [expr {$squares + $a ** (2 * $index)}]
    }
    set top 0.0
    set bottom 0.0
    foreach values $runs {
        if {[llength $values] != $count} { error "runs of unequal length" }
        for {set index 0} {$index < $count} {incr index} {
            set weight [expr {1.0 - $a ** $index * $sum / $squares}]
            set top [expr {$top + $weight * [lindex $values $index]}]
            set bottom [expr {$bottom + $weight}]
        }
    }
    if {abs($bottom) < 1e-9 * [llength $runs] * $count} { error "a pole of 1 has no fixed point" }
    return [expr {$top / $bottom}]
}

# The runs without a field start below and above VREF. Their difference
# decays with the pole alone, so ln of it is fitted with a line; a
# difference that is not positive ends the fit, and a fit with too few
# samples prints figures that fail. The Hall-only and the combined run less
# the low run without a field are their step responses. The settled change
# of the Hall-only step follows from the samples after the ramp with the
# fitted pole, and the coil adds nothing at DC, so it gives the sensitivity
# of the combined step too. The polarity is the combined response two
# periods after the ramp over its settled change. The fixed point of OUT
# follows from the runs without a field once the pole is known.
proc step_fit::figures {settings runs} {
    set before [expr {int([dict get $settings before])}]
    set ramp [expr {int([dict get $settings ramp])}]
    set fclk [dict get $settings fclk]
    set hall_field [dict get $settings hall_field]
    set combined_field [dict get $settings combined_field]
    set low [dict get $runs still_low]
    set high [dict get $runs still_high]
    set count [llength $low]

    # pole; runs that meet or cross give no pole
    set segment {}
    set problem ""
    for {set index 0} {$index < $count} {incr index} {
        set difference [expr {[lindex $high $index] - [lindex $low $index]}]
        if {$difference <= 0} {
            set problem "the runs without a field cross at sample $index"
            break
        }
        lappend segment [list $index [expr {log($difference)}]]
    }
    if {$problem eq "" && ($hall_field == 0 || $combined_field == 0)} { set problem "a field step of 0" }
    if {$problem eq "" && [catch {common_slope [list $segment]} slope]} { set problem $slope }
    set result [dict create]
    if {$problem ne ""} {
        dict set result fit_failed $problem
        dict set result fc_hz 0.0
        dict set result fc_err_pct -100.0
        dict set result polarity 0.0
        dict set result sensitivity_v_per_t 0.0
        return $result
    }
    set a [expr {exp($slope)}]
    set fc [expr {-$slope * $fclk / (2.0 * acos(-1))}]
    dict set result fc_hz $fc
    dict set result fc_err_pct [expr {100.0 * ($fc / [dict get $settings fc_sized] - 1.0)}]
    dict set result pole_a $a

    # fixed point of OUT from the same two runs; none is printed for a pole
    # of 1, so its row fails for want of a value
    if {[catch {fixed_point [list $low $high] $a} fixed]} {
        dict set result fit_failed $fixed
    } else {
        dict set result out_fixed_mv [expr {1e3 * $fixed}]
    }
    if {[dict get $settings still]} {
        return $result
    }

    # step responses: the ramp starts 0.75 periods after sample 'before'
    set post [expr {$before + $ramp + 1}]
    set hall [lmap with [dict get $runs hall] without $low {expr {$with - $without}}]
    set combined [lmap with [dict get $runs combined] without $low {expr {$with - $without}}]
    # A pole of exactly 1, an integrator without damping, has no settled
    # level, so the step figures print as failed rather than not at all.
    set problem ""
    if {[catch {settled $hall $a $post [expr {$count - 1}]} level]} {
        set problem $level
    } elseif {[catch {settled $combined $a $post [expr {$count - 1}]} combined_level]} {
        set problem $combined_level
    }
    if {$problem ne ""} {
        dict set result fit_failed $problem
        dict set result sensitivity_v_per_t 0.0
        dict set result sensitivity_err_pct -100.0
        dict set result polarity 0.0
        return $result
    }
    set sensitivity [expr {$level / $hall_field}]
    dict set result sensitivity_v_per_t $sensitivity
    dict set result sensitivity_err_pct [expr {100.0 * ($sensitivity / [dict get $settings sens_sized] - 1.0)}]
    set change [expr {$sensitivity * $combined_field}]
    set index [expr {$post + 2}]
    dict set result polarity [expr {$change == 0 ? 0.0 : [lindex $combined $index] / $change}]
    dict set result combined_settled_v_per_t [expr {$combined_level / $combined_field}]
    return $result
}

proc step_fit::main {argv} {
    set text [sample_log::log_text $argv step_fit.tcl]
    lassign [read_log $text] settings runs
    set result [figures $settings $runs]
    if {[dict exists $result fit_failed]} {
        puts "step fit failed: [dict get $result fit_failed]"
        dict unset result fit_failed
    }
    dict for {name value} $result {
        puts [format "%s = %.8g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {step_fit::main $argv} message]} {
        puts stderr "step_fit: $message"
        exit 1
    }
}
