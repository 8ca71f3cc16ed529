# Coil tone fit on synthetic logs

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv
source [file join $::root benches coil_fit.tcl]

set ::pi [expr {acos(-1)}]

# the sampled integrator's amplitude for the reference counts at 1 MHz
proc hand_amplitude {{emf 0.31}} {
    set step [expr {2.0 * $::pi / 8.0}]
    expr {16 * $emf / sqrt(638.0 ** 2 + 637.0 ** 2 - 2.0 * 637.0 * 638.0 * cos($step))}
}

# Lines of a log: each run is a tone of its amplitude in V at a phase of its
# own on a drift of offset, slope and curvature, plus a small alternating
# part where noise is asked for.
proc synthetic {args} {
    set options [dict merge [list small [hand_amplitude] large [expr {[hand_amplitude] * 0.997}] count 24 \
        offset 0.004 slope 2e-5 curve 1e-7 noise 0.0] $args]
    dict with options {}
    set step [expr {2.0 * $::pi / 8.0}]
    set lines {}
    foreach run {small large} phase {0.3 1.9} {
        set amplitude [set $run]
        for {set index 0} {$index < $count} {incr index} {
            set value [expr {$amplitude * sin($step * $index + $phase) + $offset + $slope * $index \
                + $curve * $index ** 2 + $noise * (($index % 2) ? 1 : -1)}]
            lappend lines [format "coil_sample %s %d %.12g" $run $index [expr {$value * 1e6}]]
        }
    }
    lappend lines "coil_settings fclk 8e6 tone 1e6 emf 0.31 nc 16 nf 637 ns 1"
    return $lines
}

proc fit {lines} {
    lassign [coil_fit::read_log [join $lines \n]] settings runs
    coil_fit::figures $settings $runs
}

proc refused {lines} {
    if {[catch {fit $lines} message]} { return $message }
    return "accepted"
}

proc edited {lines pattern {with {}}} {
    set result {}
    set found 0
    foreach line $lines {
        if {[string match $pattern $line]} {
            incr found
            if {[llength $with]} { lappend result {*}$with }
        } else {
            lappend result $line
        }
    }
    if {!$found} { error "no line matches '$pattern'" }
    return $result
}

proc db_of {ratio} {
    expr {20.0 * log10($ratio)}
}

# amplitudes and the loss

test coil-loss {a large run 0.3% below the small one reads its loss to 1e-9 dB on a drifting output} -body {
    set figures [fit [synthetic]]
    puts "  cap_loss_db [dict get $figures cap_loss_db]"
    expr {abs([dict get $figures cap_loss_db] - [db_of 0.997]) < 1e-9}
} -result 1

test coil-loss-gain {a large run above the small one reads a positive figure} -body {
    set figures [fit [synthetic large [expr {[hand_amplitude] * 1.004}]]]
    expr {abs([dict get $figures cap_loss_db] - [db_of 1.004]) < 1e-9}
} -result 1

test coil-past-limits {losses just past -0.05 dB and +0.05 dB read as such} -body {
    set below [expr {10 ** (-0.0501 / 20.0)}]
    set above [expr {10 ** (0.0501 / 20.0)}]
    list [format %.4f [dict get [fit [synthetic large [expr {[hand_amplitude] * $below}]]] cap_loss_db]] \
        [format %.4f [dict get [fit [synthetic large [expr {[hand_amplitude] * $above}]]] cap_loss_db]]
} -result {-0.0501 0.0501}

test coil-hand {a small run at the sampled integrator's amplitude reads a hand ratio of 1, and one of half of it 0.5} -body {
    list [format %.6f [dict get [fit [synthetic]] hand_ratio]] \
        [format %.6f [dict get [fit [synthetic small [expr {[hand_amplitude] / 2}]]] hand_ratio]]
} -result {1.000000 0.500000}

test coil-hand-value {the hand amplitude of the reference counts at 1 MHz is 16 x 0.31 V over 2 sin(pi/8) x 637.5, 10.17 mV} -body {
    format %.2f [expr {[hand_amplitude] * 1e3}]
} -result 10.17

test coil-residue {an alternating part of 2 uV shows in the residue, not as a loss} -body {
    set figures [fit [synthetic noise 2e-6]]
    list [expr {[dict get $figures residue_small_uv] > 1.5}] [expr {abs([dict get $figures cap_loss_db] - [db_of 0.997]) < 1e-3}]
} -result {1 1}

# refused logs

test coil-missing-sample {a run without one sample is refused} -body {
    refused [edited [synthetic] {coil_sample large 7 *}]
} -result {run large has no sample 7}

test coil-no-run {a log without the large run is refused} -body {
    refused [edited [synthetic] {coil_sample large *}]
} -result {no samples of run large}

test coil-few {a run of 15 samples is refused} -body {
    refused [synthetic count 15]
} -result {run small has 15 samples, fewer than 16}

test coil-garbled {a sample that is not a number is refused} -body {
    refused [edited [synthetic] {coil_sample small 3 *} {{coil_sample small 3 n/a}}]
} -result {garbled sample line 'coil_sample small 3 n/a'}

test coil-nan {a NaN sample is refused} -body {
    refused [edited [synthetic] {coil_sample small 3 *} {{coil_sample small 3 nan}}]
} -result {garbled sample line 'coil_sample small 3 nan'}

test coil-unknown-run {a sample of an unknown run is refused} -body {
    refused [concat [synthetic] [list "coil_sample medium 0 1.0"]]
} -result {sample of an unknown run in 'coil_sample medium 0 1.0'}

test coil-twice {a sample that appears twice is refused} -body {
    refused [concat [synthetic] [list "coil_sample small 0 1.0"]]
} -result {sample 0 of run small appears twice}

test coil-no-settings {a log without its settings line is refused} -body {
    refused [edited [synthetic] {coil_settings *}]
} -result {no 'fclk' in the settings line}

test coil-missing-setting {a settings line without ns is refused} -body {
    refused [edited [synthetic] {coil_settings *} {{coil_settings fclk 8e6 tone 1e6 emf 0.31 nc 16 nf 637}}]
} -result {no 'ns' in the settings line}

test coil-flat {a run with a tone under 1 uV is refused} -body {
    refused [synthetic large 0.0]
} -result {no tone in run large}

# the script as a command

proc run_script {args} {
    set code 0
    if {[catch {exec -ignorestderr tclsh [file join $::root benches coil_fit.tcl] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc write_log {name lines} {
    set path [file join $::scratch $name.log]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test coil-command {the script prints every figure of a good log and exits with 0} -body {
    lassign [run_script [write_log good [synthetic]]] code output
    puts $output
    list $code [lmap line [split $output \n] {lindex $line 0}]
} -result {0 {amplitude_small_uv residue_small_uv amplitude_large_uv residue_large_uv cap_loss_db hand_ratio}}

test coil-command-bad {a log without a sample prints no figure and exits with 1} -body {
    run_script [write_log bad [edited [synthetic] {coil_sample small 5 *}]]
} -result {1 {coil_fit: run small has no sample 5}}

test coil-command-no-file {a log that does not exist exits with 1} -body {
    lindex [run_script [file join $::scratch missing.log]] 0
} -result 1

cleanupTests
