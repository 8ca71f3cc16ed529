#!/usr/bin/env tclsh
# coil_tone: amplitude of the coil tone at OUT with each coil capacitance

namespace eval coil_fit {
    variable runs {small large}
}

source [file join [file dirname [file normalize [info script]]] sample_log.tcl]

# read the samples and settings that benches/coil_tone.sp printed
proc coil_fit::read_log {text} {
    variable runs
    lassign [sample_log::read $text coil $runs] samples settings
    foreach key {fclk tone emf nc nf ns} {
        if {![dict exists $settings $key]} { error "no '$key' in the settings line" }
    }
    set result {}
    foreach run $runs {
        if {![dict exists $samples $run]} { error "no samples of run $run" }
        set count [dict size [dict get $samples $run]]
        if {$count < 16} { error "run $run has $count samples, fewer than 16" }
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $samples $run $index]} { error "run $run has no sample $index" }
            lappend values [dict get $samples $run $index]
        }
        dict set result $run $values
    }
    return [list $settings $result]
}

# solve a small linear system by Gaussian elimination with pivoting
proc coil_fit::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} { error "the fit is singular" }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Fit a sine and cosine of the tone with a slow drift (constant, line and
# parabola in the sample index) by least squares; give the amplitude and
# the rms residue.
proc coil_fit::tone {values step} {
    set rows {}
    set index 0
    foreach value $values {
        set scale [expr {double([llength $values])}]
        lappend rows [list [expr {sin($step * $index)}] [expr {cos($step * $index)}] 1.0 \
            [expr {$index / $scale}] [expr {($index / $scale) ** 2}]]
        incr index
    }
    set size 5
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach row $rows value $values {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i] * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    set terms [solve $matrix $vector]
    set squares 0.0
    foreach row $rows value $values {
        set model 0.0
        foreach term $terms basis $row { set model [expr {$model + $term * $basis}] }
        set squares [expr {$squares + ($value - $model) ** 2}]
    }
    lassign $terms sine cosine
    return [list [expr {hypot($sine, $cosine)}] [expr {sqrt($squares / [llength $values])}]]
}

# Amplitudes of both runs, the loss of the large capacitance against the
# small, and the small run's amplitude over the sampled integrator's
# Nc*EMF/|(Nf + Ns)*exp(jw) - Nf| at the tone
proc coil_fit::figures {settings runs} {
    set step [expr {2.0 * acos(-1) * [dict get $settings tone] / [dict get $settings fclk]}]
    set result {}
    foreach run {small large} {
        lassign [tone [dict get $runs $run] $step] amplitude residue
        if {$amplitude < 1e-6} { error "no tone in run $run" }
        dict set result amplitude_${run}_uv [expr {$amplitude * 1e6}]
        dict set result residue_${run}_uv [expr {$residue * 1e6}]
    }
    dict set result cap_loss_db [expr {20.0 * log10([dict get $result amplitude_large_uv] / [dict get $result amplitude_small_uv])}]
    set nf [dict get $settings nf]
    set total [expr {$nf + [dict get $settings ns]}]
    set hand [expr {[dict get $settings nc] * [dict get $settings emf] \
        / sqrt($total ** 2 + $nf ** 2 - 2.0 * $nf * $total * cos($step))}]
    dict set result hand_ratio [expr {[dict get $result amplitude_small_uv] * 1e-6 / $hand}]
    return $result
}

proc coil_fit::main {argv} {
    set text [sample_log::log_text $argv coil_fit.tcl]
    lassign [read_log $text] settings runs
    dict for {name value} [figures $settings $runs] {
        puts [format "%s = %.8g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {coil_fit::main $argv} message]} {
        puts stderr "coil_fit: $message"
        exit 1
    }
}
