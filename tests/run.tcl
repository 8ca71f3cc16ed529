#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed {}

# Test files run in parallel lanes, JOBS of them (1 by default); each
# file's output is printed whole when it ends. Tests named miss-* are known
# misses: run and shown, not counted.
set jobs 1
if {[info exists ::env(JOBS)]} { set jobs $::env(JOBS) }
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts "run.tcl: JOBS must be a positive integer, not '$jobs'"
    exit 2
}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}

# judge one file's output
proc count_results {name output} {
    global passed failed missed
    set seen 0
    foreach {- test} [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED} $output] {
        incr seen
        if {[string match miss-* $test]} {
            puts "$name: $test passes now, so take it off the misses"
            incr failed
        } else {
            incr passed
        }
    }
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        incr seen
        if {[string match miss-* $test]} {
            lappend missed "$name $test"
        } else {
            incr failed
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+\d+\s+Skipped\s+(\d+)\s+Failed} $output -> total skipped]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
    } elseif {$skipped > 0} {
        puts "$name: $skipped skipped, each counted as a failure"
        incr failed $skipped
    } elseif {$total != $seen} {
        puts "$name: $total tests but $seen results read, counted as one failure"
        incr failed
    }
}

# start one file in the background, its output collected through a pipe
proc start_file {path} {
    global running
    set name [file tail $path]
    set channel [open |[list [info nameofexecutable] $path -verbose pe 2>@1] r]
    fconfigure $channel -blocking 0
    dict set running $channel [dict create name $name started [clock milliseconds]]
    set ::output($channel) ""
    fileevent $channel readable [list read_file $channel]
}

proc read_file {channel} {
    global running finished
    append ::output($channel) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    catch {close $channel}
    set entry [dict get $running $channel]
    dict unset running $channel
    set name [dict get $entry name]
    set output $::output($channel)
    unset ::output($channel)
    puts "== $name"
    puts $output
    puts [format "== %s took %.0f s" $name [expr {([clock milliseconds] - [dict get $entry started]) / 1000.0}]]
    flush stdout
    count_results $name $output
    set finished 1
}

# a fault in a handler must end the run, not leave it waiting
proc bgerror {message} {
    puts "run.tcl: $message"
    exit 2
}

set running {}
set queue $files
while {[llength $queue] || [dict size $running]} {
    while {[llength $queue] && [dict size $running] < $jobs} {
        start_file [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}

if {[llength $missed]} {
    puts "known misses, listed and not counted:"
    foreach line $missed { puts "  $line" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
