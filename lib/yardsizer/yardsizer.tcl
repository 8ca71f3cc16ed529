# yardsizer library

namespace eval yardsizer {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

foreach part {kit case gmid size offset emit hall_bias sc_lowpass merge} {
    set path [file join $yardsizer::libdir $part.tcl]
    if {[file exists $path]} { source $path }
}

# dispatch one command
proc yardsizer::main {argv} {
    set usage "usage: yardsizer gmid|size CASE|emit CASE|merge IN OUT|help"
    if {![llength $argv]} {
        puts stderr $usage
        return 2
    }
    set command [lindex $argv 0]
    set rest [lrange $argv 1 end]
    if {$command in {help -h --help}} {
        puts $usage
        return 0
    }
    if {[info commands ::yardsizer::cmd_$command] eq ""} {
        puts stderr "yardsizer: unknown command '$command'\n$usage"
        return 2
    }
    if {[catch {cmd_$command {*}$rest} result options]} {
        puts stderr "yardsizer $command: $result"
        return 1
    }
    return 0
}
