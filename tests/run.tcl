#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set missed {}

# tests named miss-* are known misses: run and shown, not counted
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}
foreach path $files {
    set name [file tail $path]
    puts "== $name"
    flush stdout
    set started [clock milliseconds]
    catch {exec -ignorestderr [info nameofexecutable] $path -verbose pe 2>@1} output
    puts $output
    puts [format "== %s took %.0f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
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

if {[llength $missed]} {
    puts "known misses, listed and not counted:"
    foreach line $missed { puts "  $line" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
