#!/usr/bin/env tclsh
# Tolerance study: one bench at one corner with its tolerance changed

proc usage {} {
    puts stderr "usage: tclsh benches/converge.tcl BENCH TAG \[--corner C\] \[--reltol R\] \[--step S\] \[--at K=V\] \[--samples N\] \[--minutes M\]"
    exit 2
}

# copy a deck or include, with the tolerance and the includes changed
proc rewrite {text folder reltol step} {
    set text [string map [list {$ROOT/benches/} "\$ROOT/$folder/"] $text]
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {$reltol ne "" && [regexp -nocase {^\s*\.?options?\s.*reltol=\S+} $line]} {
            regsub -nocase {reltol=\S+} $line "reltol=$reltol" line
            incr found
        }
        if {$step ne "" && [regexp {^(\s*)tran\s+(.*)$} $line -> indent rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set uic [expr {[lindex $words end] eq "uic" ? " uic" : ""}]
            if {$uic ne ""} { set words [lrange $words 0 end-1] }
            # a run without a largest step already takes at most its print step
            if {[llength $words] >= 3} {
                set line "${indent}tran [join [lrange $words 0 2]] $step$uic"
            }
        }
        lappend lines $line
    }
    if {$reltol ne "" && !$found} {
        set lines [linsert $lines 1 ".options reltol=$reltol"]
    }
    return [join $lines \n]
}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sample_log.tcl]
namespace import sample_log::read_text sample_log::write_text

proc main {argv} {
    if {[llength $argv] < 2} { usage }
    lassign $argv bench tag
    set corner tt
    set reltol ""
    set step ""
    set at ""
    set samples ""
    set minutes ""
    foreach {key value} [lrange $argv 2 end] {
        switch -- $key {
            --corner { set corner $value }
            --reltol { set reltol $value }
            --step { set step $value }
            --at { lappend at $value }
            --samples { set samples $value }
            --minutes { set minutes $value }
            default { usage }
        }
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $tag]} { usage }

    # copy the benches with the new tolerance
    cd $::root
    set folder build/converge/$tag
    file delete -force $folder
    file mkdir $folder/benches
    foreach path [glob benches/*] {
        set name [file tail $path]
        if {[file extension $name] in {.sp .inc}} {
            write_text $folder/benches/$name [rewrite [read_text $path] $folder/benches $reltol $step]
        } else {
            file copy $path $folder/benches/$name
        }
    }

    # a configuration of its own name, pointing at the copies
    set config [read_text signoff/frontend.toml]
    set config [string map [list {deck = "benches/} "deck = \"$folder/benches/"] $config]
    if {$minutes ne ""} {
        set config [string map [list "deck = \"$folder/benches/$bench.sp\"" \
            "deck = \"$folder/benches/$bench.sp\"\nminutes = $minutes"] $config]
    }
    write_text $folder/frontend.toml "name = \"converge-$tag\"\n$config"

    # run it
    puts "converge: $bench at $corner, reltol '$reltol', step '$step', in $folder"
    set command [list signoff sim $folder/frontend.toml $bench --corner $corner]
    foreach item $at { lappend command --at $item }
    if {$samples ne ""} { lappend command --samples $samples }
    set started [clock milliseconds]
    set code [catch {exec {*}$command 2>@1} output]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    write_text $folder/sim.txt $output\n
    puts $output
    puts [format "converge: %s %s took %.0f s, exit %d" $bench $tag $seconds $code]
    return $code
}

if {[info script] eq $::argv0} {
    exit [main $argv]
}
