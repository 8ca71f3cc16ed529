# Shared test set-up

package require tcltest
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
lappend ::auto_path [file join $::root lib]
source [file join $::root lib yardsizer yardsizer.tcl]

# run the tool as a program and return {exit-code output}
proc run_tool {args} {
    set code [catch {exec -ignorestderr tclsh [file join $::root yardsizer] {*}$args 2>@1} output]
    return [list $code $output]
}

# keep scratch files out of the tree
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] yardsizer-tests-[pid]]
file mkdir $::scratch
::tcltest::configure -tmpdir $::scratch

proc ::tcltest::cleanupTestsHook {} {
    file delete -force $::scratch
}

# write the reference case with one edit into the scratch folder; the edit
# must take, so a changed reference case cannot leave a test checking nothing
proc edited_case {name from to} {
    set channel [open [file join $::root cases reference.tcl]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} { error "the reference case has no '$from'" }
    set path [file join $::scratch $name.tcl]
    file mkdir $::scratch
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}
