# Step fit on synthetic logs

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv
source [file join $::root benches step_fit.tcl]

set ::pi [expr {acos(-1)}]
set ::reference_pole [expr {637.0 / 638.0}]

# Build the lines of a log from exact first-order data. The runs without a
# field start 'swing' below and above VREF and decay to 'level' with the
# pole. The Hall-only run starts below VREF with them and adds, from the
# first sample after the ramp, a response that starts at 'rise' of its
# final value hall*hall_field and settles to it with the same pole. The
# combined run adds a response that is zero up to sample 'before', rises
# across the ramp and, from the first sample after it, starts at kick times
# its final value hall*combined_field and settles to it. With 'cross' set,
# the high run falls 1 uV below the low run from that sample on.
proc synthetic {args} {
    set options [dict merge {before 6 ramp 8 after 16 fclk 8e6 hall_field 0.1 combined_field 0.01
        fc_sized 1998.81 sens_sized 1.99502 pole {} level -0.003 swing 0.1 kick 1.0 rise 0.02
        hall 1.99502 cross {}} $args]
    dict with options {}
    if {$pole eq ""} { set pole $::reference_pole }
    set count [expr {$before + $ramp + $after}]
    set post [expr {$before + $ramp + 1}]
    set lines {}
    foreach run {still_low still_high hall combined} from [list [expr {-$swing}] $swing [expr {-$swing}] [expr {-$swing}]] {
        set final [expr {$hall * ($run eq "hall" ? $hall_field : $combined_field)}]
        set start [expr {($run eq "hall" ? $rise : $kick) * $final}]
        lappend lines "step_plate $run 383.66"
        for {set index 0} {$index < $count} {incr index} {
            set value [expr {$level + ($from - $level) * $pole ** $index}]
            if {$run eq "still_high" && $cross ne "" && $index >= $cross} {
                set value [expr {$level + (-$swing - $level) * $pole ** $index - 1e-6}]
            }
            if {$run in {hall combined}} {
                if {$index >= $post} {
                    set value [expr {$value + $final + ($start - $final) * $pole ** ($index - $post)}]
                } elseif {$index > $before} {
                    set value [expr {$value + $start * ($index - $before) / ($ramp + 1.0)}]
                }
            }
            lappend lines [format "step_sample %s %d %.12g" $run $index [expr {$value * 1e6}]]
        }
    }
    lappend lines "step_settings before $before ramp $ramp after $after fclk $fclk hall_field $hall_field combined_field $combined_field fc_sized $fc_sized sens_sized $sens_sized"
    return $lines
}

# fit a list of log lines and return the figures
proc fit {lines} {
    lassign [step_fit::read_log [join $lines \n]] settings runs
    step_fit::figures $settings $runs
}

# fit a list of log lines that must be refused and return the message
proc refused {lines} {
    if {[catch {fit $lines} message]} { return $message }
    return "accepted"
}

# drop the lines that match a pattern, or replace them with one line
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

proc refused_slope {points} {
    if {[catch {step_fit::common_slope [list $points]} message]} { return $message }
    return "accepted"
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

proc fc_of {pole {fclk 8e6}} {
    expr {-log($pole) * $fclk / (2.0 * $::pi)}
}

# run the script as a command and return {exit-code output}
proc run_script {args} {
    set code 0
    if {[catch {exec -ignorestderr tclsh [file join $::root benches step_fit.tcl] {*}$args 2>@1} output options]} {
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

# pole and corner

test pole-reference {the pole 637/638 and its fc come back to 1e-6} -body {
    set figures [fit [synthetic]]
    set fc [fc_of $::reference_pole]
    puts "  fc_hz [dict get $figures fc_hz], expected $fc"
    list [expr {[relative [dict get $figures pole_a] $::reference_pole] < 1e-6}] \
        [expr {[relative [dict get $figures fc_hz] $fc] < 1e-6}] \
        [expr {abs([dict get $figures fc_err_pct] - 100.0 * ($fc / 1998.81 - 1.0)) < 1e-4}] \
        [dict exists $figures fit_failed]
} -result {1 1 1 0}

test pole-fast {a pole of 0.9 at 4 MHz comes back to 1e-6} -body {
    set figures [fit [synthetic pole 0.9 fclk 4e6]]
    list [expr {[relative [dict get $figures pole_a] 0.9] < 1e-6}] \
        [expr {[relative [dict get $figures fc_hz] [fc_of 0.9 4e6]] < 1e-6}]
} -result {1 1}

test pole-level {the zero-field level does not move the pole} -body {
    set figures [fit [synthetic level 0.05]]
    expr {[relative [dict get $figures fc_hz] [fc_of $::reference_pole]] < 1e-6}
} -result 1

# A pole above 1 is Cs turned into positive feedback: the runs move apart,
# fc is negative and the figures still print.
test pole-above-one {a pole of 638/637 gives fc_hz of -1997 Hz and fc_err_pct near -200} -body {
    set pole [expr {638.0 / 637.0}]
    set figures [fit [synthetic pole $pole]]
    puts "  fc_hz [dict get $figures fc_hz], fc_err_pct [dict get $figures fc_err_pct]"
    list [expr {[relative [dict get $figures fc_hz] [fc_of $pole]] < 1e-6}] \
        [expr {[dict get $figures fc_hz] < 0}] \
        [expr {abs([dict get $figures fc_err_pct] + 200.0) < 0.2}] \
        [dict exists $figures sensitivity_v_per_t] [dict exists $figures polarity]
} -result {1 1 1 1 1}

# sensitivity and its sign

test sensitivity-reference {a Hall step of 1.99502 V/T comes back to 1e-6 with no error against the sizing} -body {
    set figures [fit [synthetic]]
    list [expr {[relative [dict get $figures sensitivity_v_per_t] 1.99502] < 1e-6}] \
        [expr {abs([dict get $figures sensitivity_err_pct]) < 1e-4}]
} -result {1 1}

test sensitivity-negative {a reversed Hall and coil give -1.99502 V/T and a polarity of +1} -body {
    set figures [fit [synthetic hall -1.99502]]
    list [expr {[relative [dict get $figures sensitivity_v_per_t] -1.99502] < 1e-6}] \
        [expr {abs([dict get $figures sensitivity_err_pct] + 200.0) < 1e-4}] \
        [expr {abs([dict get $figures polarity] - 1.0) < 1e-6}]
} -result {1 1 1}

test sensitivity-field {a Hall step of 50 mT and 1.9 V/T read 1.9 V/T} -body {
    set figures [fit [synthetic hall_field 0.05 hall 1.9]]
    expr {[relative [dict get $figures sensitivity_v_per_t] 1.9] < 1e-6}
} -result 1

test sensitivity-rise {the Hall response's level after the ramp does not move the sensitivity} -body {
    set low [dict get [fit [synthetic rise 0.01]] sensitivity_v_per_t]
    set high [dict get [fit [synthetic rise 0.05]] sensitivity_v_per_t]
    list [expr {[relative $low 1.99502] < 1e-6}] [expr {[relative $high 1.99502] < 1e-6}]
} -result {1 1}

test sensitivity-combined {the combined step settles to the Hall-only sensitivity} -body {
    expr {[relative [dict get [fit [synthetic kick -1.0]] combined_settled_v_per_t] 1.99502] < 1e-6}
} -result 1

# polarity two periods after the ramp

test polarity-flat {a response that starts at its final value reads +1} -body {
    expr {abs([dict get [fit [synthetic kick 1.0]] polarity] - 1.0) < 1e-6}
} -result 1

test polarity-reversed {a reversed coil starts at -1 times the final value and reads 1 - 2a^2, about -1} -body {
    set figures [fit [synthetic kick -1.0]]
    set expected [expr {1.0 - 2.0 * $::reference_pole ** 2}]
    puts "  polarity [dict get $figures polarity], expected $expected"
    list [expr {abs([dict get $figures polarity] - $expected) < 1e-6}] \
        [expr {abs([dict get $figures polarity] + 1.0) < 0.01}] \
        [expr {[relative [dict get $figures sensitivity_v_per_t] 1.99502] < 1e-6}]
} -result {1 1 1}

test polarity-hall-only {a response without a coil kick reads about 0 at the reference pole} -body {
    set figures [fit [synthetic kick 0.0]]
    set expected [expr {1.0 - $::reference_pole ** 2}]
    expr {abs([dict get $figures polarity] - $expected) < 1e-6}
} -result 1

# runs that cross and the least number of points

# fixed point of OUT
test fixed-reference {a fixed point 3 mV below VREF comes back to 1 nV} -body {
    set figures [fit [synthetic]]
    puts "  out_fixed_mv [dict get $figures out_fixed_mv]"
    expr {abs([dict get $figures out_fixed_mv] + 3.0) < 1e-6}
} -result 1

test fixed-outside {a fixed point of +104 mV, beyond both starts, comes back to 1 nV} -body {
    set figures [fit [synthetic level 0.104]]
    expr {abs([dict get $figures out_fixed_mv] - 104.0) < 1e-6}
} -result 1

test fixed-past-limits {fixed points of +50.1 mV and -50.1 mV read as such, each with its sign} -body {
    list [format %.4f [dict get [fit [synthetic level 0.0501]] out_fixed_mv]] \
        [format %.4f [dict get [fit [synthetic level -0.0501]] out_fixed_mv]]
} -result {50.1000 -50.1000}

test fixed-fast-pole {a pole of 0.9 at 4 MHz gives the fixed point to 1 nV} -body {
    set figures [fit [synthetic pole 0.9 fclk 4e6 level 0.02]]
    expr {abs([dict get $figures out_fixed_mv] - 20.0) < 1e-6}
} -result 1

test fixed-swing {the starts of the runs do not move the fixed point} -body {
    set figures [fit [synthetic swing 0.3 level 0.01]]
    expr {abs([dict get $figures out_fixed_mv] - 10.0) < 1e-6}
} -result 1

test fixed-pole-one {a pole of exactly 1 prints no fixed point} -body {
    set figures [fit [synthetic pole 1.0]]
    dict exists $figures out_fixed_mv
} -result 0

test fixed-direct {two runs of unequal length are refused} -body {
    catch {step_fit::fixed_point {{0.1 0.2 0.3} {0.1 0.2}} 0.99} message
    set message
} -result {runs of unequal length}


test cross-first {runs that start crossed print the failed-fit figures} -body {
    set figures [fit [synthetic swing -0.1]]
    list [dict get $figures fc_hz] [dict get $figures fc_err_pct] [dict get $figures polarity] \
        [dict get $figures sensitivity_v_per_t] [dict get $figures fit_failed]
} -result {0.0 -100.0 0.0 0.0 {the runs without a field cross at sample 0}}

# Before the change a crossing after the third sample left the points
# before it in the fit, which then passed on part of the record.
test cross-late {runs that cross at sample 20 print the failed-fit figures} -body {
    set figures [fit [synthetic cross 20]]
    list [dict get $figures fc_err_pct] [dict get $figures fit_failed]
} -result {-100.0 {the runs without a field cross at sample 20}}

test slope-two-points {a line through 2 points is refused} -body {
    refused_slope {{0 1.0} {1 2.0}}
} -result {a segment holds 2 points, fewer than 3}

test slope-three-points {a line through 3 points gives its slope} -body {
    step_fit::common_slope {{{0 1.0} {1 0.5} {2 0.0}}}
} -result -0.5

# A pole of exactly 1 is an integrator without damping. Its step response
# has no settled level, and before the fix the script printed no figure.
test pole-one {a pole of exactly 1 prints fc_hz 0 and the failed step figures} -body {
    set figures [fit [synthetic pole 1.0]]
    list [expr {abs([dict get $figures fc_hz]) < 1e-12}] [dict get $figures fc_err_pct] \
        [dict get $figures sensitivity_v_per_t] [dict get $figures polarity] [dict get $figures fit_failed]
} -result {1 -100.0 0.0 0.0 {the samples do not fix a settled level}}

test no-field {a Hall step of 0 prints the failed-fit figures} -body {
    set figures [fit [synthetic hall_field 0]]
    list [dict get $figures fc_err_pct] [dict get $figures fit_failed]
} -result {-100.0 {a field step of 0}}

# missing or garbled input

test input-no-run {a log without the high run is refused} -body {
    refused [edited [synthetic] {step_sample still_high *}]
} -result {no samples of run still_high}

test input-no-sample {a log without sample 12 of the combined run is refused} -body {
    refused [edited [synthetic] {step_sample combined 12 *}]
} -result {run combined has no sample 12}

test input-last-sample {a log without the last sample of the low run is refused} -body {
    refused [edited [synthetic] {step_sample still_low 29 *}]
} -result {run still_low has no sample 29}

test input-duplicate {a sample that appears twice is refused} -body {
    refused [edited [synthetic] {step_sample combined 4 *} {{step_sample combined 4 1.5} {step_sample combined 4 1.5}}]
} -result {sample 4 of run combined appears twice}

test input-garbled-value {a sample with a garbled value is refused} -body {
    refused [edited [synthetic] {step_sample combined 4 *} {{step_sample combined 4 1.5.2}}]
} -match glob -result {garbled sample line*}

test input-garbled-index {a sample with a negative index is refused} -body {
    refused [edited [synthetic] {step_sample combined 4 *} {{step_sample combined -4 1.5}}]
} -match glob -result {garbled sample line*}

test input-short-line {a sample line without a value is refused} -body {
    refused [edited [synthetic] {step_sample combined 4 *} {{step_sample combined 4}}]
} -match glob -result {garbled sample line*}

# Before the fix a nan failed with Tcl's own message, and an inf passed and
# printed a sensitivity of Inf.
test input-nan {a sample that reads nan is refused} -body {
    refused [edited [synthetic] {step_sample combined 20 *} {{step_sample combined 20 nan}}]
} -match glob -result {garbled sample line*}

test input-inf {a sample that reads inf is refused} -body {
    refused [edited [synthetic] {step_sample still_high 20 *} {{step_sample still_high 20 inf}}]
} -match glob -result {garbled sample line*}

test input-inf-setting {a settings line with inf for the field is refused} -body {
    refused [edited [synthetic] {step_settings *} {{step_settings before 6 ramp 8 after 16 fclk 8e6 hall_field inf combined_field 0.01 fc_sized 1998.81 sens_sized 1.99502}}]
} -match glob -result {garbled settings line*}

test input-nan-setting {a settings line with nan for fclk is refused} -body {
    refused [edited [synthetic] {step_settings *} {{step_settings before 6 ramp 8 after 16 fclk NaN hall_field 0.1 combined_field 0.01 fc_sized 1998.81 sens_sized 1.99502}}]
} -match glob -result {garbled settings line*}

test input-no-settings {a log without the settings line is refused} -body {
    refused [edited [synthetic] {step_settings *}]
} -result {no 'before' in the settings line}

foreach key {before ramp after fclk hall_field combined_field fc_sized sens_sized} {
    test input-no-$key "a settings line without '$key' is refused" -body {
        set lines [synthetic]
        set settings [lindex $lines end]
        set at [lsearch -exact $settings $key]
        refused [lreplace $lines end end [lreplace $settings $at [expr {$at + 1}]]]
    } -result "no '$key' in the settings line"
}

test input-garbled-setting {a settings line with 8MHz for fclk is refused} -body {
    refused [edited [synthetic] {step_settings *} {{step_settings before 6 ramp 8 after 16 fclk 8MHz hall_field 0.1 combined_field 0.01 fc_sized 1998.81 sens_sized 1.99502}}]
} -match glob -result {garbled settings line*}

test input-odd-settings {a settings line with a key but no value is refused} -body {
    refused [edited [synthetic] {step_settings *} {{step_settings before 6 ramp 8 after 16 fclk 8e6 hall_field 0.1 combined_field 0.01 fc_sized 1998.81 sens_sized}}]
} -match glob -result {garbled settings line*}

test input-unknown-run {a sample of a run the bench does not make is refused} -body {
    refused [concat [synthetic] {{step_sample still_middle 0 1.5}}]
} -result {sample of an unknown run in 'step_sample still_middle 0 1.5'}

test input-extra-sample {a sample beyond the record is refused} -body {
    refused [concat [synthetic] {{step_sample combined 30 1.5}}]
} -result {run combined has 31 samples, not 30}

test input-second-settings {a second settings line is refused} -body {
    set lines [synthetic]
    refused [concat $lines [list [lindex $lines end]]]
} -match glob -result {a second settings line *}

test input-other-prefix {a line that only begins like a sample line is no sample} -body {
    set figures [fit [concat [synthetic] {{step_samples combined 4 1.5}}]]
    expr {[relative [dict get $figures fc_hz] [fc_of $::reference_pole]] < 1e-6}
} -result 1

test input-empty {an empty log is refused} -body {
    refused {}
} -result {no 'before' in the settings line}

# the script as a command

test command-figures {the script prints every figure of a good log and exits with 0} -body {
    lassign [run_script [write_log good [synthetic]]] code output
    puts $output
    set names [lmap line [split $output \n] {lindex $line 0}]
    list $code $names [regexp -line {^fc_hz = -?[0-9.]+(e[-+]?[0-9]+)?$} $output]
} -result {0 {fc_hz fc_err_pct pole_a out_fixed_mv sensitivity_v_per_t sensitivity_err_pct polarity combined_settled_v_per_t} 1}

test command-failed-fit {a log whose runs cross prints the failed-fit figures and exits with 0} -body {
    lassign [run_script [write_log crossed [synthetic swing -0.1]]] code output
    list $code [lindex [split $output \n] 0] [regexp -line {^fc_err_pct = -100$} $output]
} -result {0 {step fit failed: the runs without a field cross at sample 0} 1}

test command-pole-above-one {a log with a pole above 1 prints every figure and exits with 0} -body {
    lassign [run_script [write_log rising [synthetic pole [expr {638.0 / 637.0}]]]] code output
    list $code [llength [split $output \n]] [regexp -line {^fc_err_pct = -199\.9} $output]
} -result {0 8 1}

test command-bad-log {a log without a sample prints no figure and exits with 1} -body {
    lassign [run_script [write_log bad [edited [synthetic] {step_sample combined 12 *}]]] code output
    list $code $output
} -result {1 {step_fit: run combined has no sample 12}}

test command-no-file {a log that does not exist exits with 1} -body {
    lindex [run_script [file join $::scratch missing.log]] 0
} -result 1

test command-pole-one {a log with a pole of exactly 1 prints its figures and exits with 0} -body {
    lassign [run_script [write_log flat [synthetic pole 1.0]]] code output
    list $code [lindex [split $output \n] 0] [regexp -line {^fc_err_pct = -100$} $output] \
        [regexp -line {^sensitivity_v_per_t = 0$} $output]
} -result {0 {step fit failed: the samples do not fix a settled level} 1 1}

test command-two-logs {two paths are refused} -body {
    lindex [run_script a.log b.log] 0
} -result 1

test command-signoff-dir {the script reads run.log in SIGNOFF_DIR when given no path} -body {
    set dir [file join $::scratch signoff_dir]
    file mkdir $dir
    file copy -force [write_log dir [synthetic]] [file join $dir run.log]
    set ::env(SIGNOFF_DIR) $dir
    set result [run_script]
    unset ::env(SIGNOFF_DIR)
    list [lindex $result 0] [regexp -line {^fc_hz = } [lindex $result 1]]
} -result {0 1}

test command-no-log {the script without a path or SIGNOFF_DIR exits with 1} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [run_script]
    array set ::env $saved
    set result
} -result {1 {step_fit: no log: give its path or set SIGNOFF_DIR}}

cleanupTests
