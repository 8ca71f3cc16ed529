# Sample logs of the benches that print OUT once per period

namespace eval sample_log {
    namespace export read_text write_text
}

# a number that is neither NaN nor infinite
proc sample_log::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs(double($value))}} size] && $size < Inf}
}

# Read the lines 'PREFIX_sample RUN INDEX VALUE' (VALUE in uV) and the one
# line 'PREFIX_settings KEY VALUE ...'; give the samples in V as run ->
# index -> value and the settings as key -> value
proc sample_log::read {text prefix runs} {
    set samples {}
    set settings {}
    set seen 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[catch {lindex $line 0} first]} { continue }
        if {$first eq "${prefix}_sample"} {
            if {[llength $line] != 4} { error "garbled sample line '$line'" }
            lassign $line - run index value
            if {$run ni $runs} { error "sample of an unknown run in '$line'" }
            if {![string is integer -strict $index] || $index < 0 || ![finite $value]} {
                error "garbled sample line '$line'"
            }
            if {[dict exists $samples $run $index]} { error "sample $index of run $run appears twice" }
            dict set samples $run $index [expr {double($value) * 1e-6}]
        } elseif {$first eq "${prefix}_settings"} {
            if {[incr seen] > 1} { error "a second settings line '$line'" }
            set fields [lrange $line 1 end]
            if {[llength $fields] % 2} { error "garbled settings line '$line'" }
            foreach {key value} $fields {
                if {![finite $value]} { error "garbled settings line '$line'" }
                dict set settings $key [expr {double($value)}]
            }
        }
    }
    return [list $samples $settings]
}

# the text of the log that a post script is given, or that signoff left in
# SIGNOFF_DIR
proc sample_log::log_text {argv script} {
    if {[llength $argv] > 1} { error "usage: $script \[LOG\]" }
    if {[llength $argv]} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        error "no log: give its path or set SIGNOFF_DIR"
    }
    return [read_text $path]
}

# the text of a file, and a file written whole
proc sample_log::read_text {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc sample_log::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
