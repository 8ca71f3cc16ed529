# Bench tolerances

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# The tolerance of every bench: reltol of its .options or option lines and
# the largest step of each of its transients, from the convergence table of
# doc/ci_time.md. A bench that gains, loses or changes a line fails here.
set ::tolerances {
    ota_loop   {reltol 1e-3 step {}}
    ota_gain   {reltol 1e-3 step {}}
    ota_settle {reltol 1e-4 step 0.25n}
    ota_offset {reltol 1e-3 step {}}
    phases     {reltol 1e-3 step 0.1n}
    loop_amp   {reltol 1e-3 step {}}
    ih_clock   {reltol 5e-3 step 20n}
    bias_loop  {reltol 5e-3 step 20n}
    startup    {reltol 5e-3 step 20n}
    mirror_dc  {reltol 1e-3 step {}}
    step       {reltol 1e-4 step 1n}
    kickback   {reltol 5e-4 step 0.5n}
    coil_tone  {reltol 1e-4 step 1n}
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a deck and the bench files that it includes, in order
proc deck_texts {path} {
    set texts [list [read_file $path]]
    foreach {- name} [regexp -all -inline -line {^\.include \$ROOT/benches/(\S+)$} [lindex $texts 0]] {
        lappend texts {*}[deck_texts [file join $::root benches $name]]
    }
    return $texts
}

# the reltol values and largest steps that a deck states
proc stated {texts} {
    set reltols {}
    set steps {}
    foreach text $texts {
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\**} $line]} { continue }
            if {[regexp -nocase {^\.?options?\s.*reltol=(\S+)} $line -> value]} {
                lappend reltols $value
            }
            if {[regexp {^tran\s+(.*)$} $line -> rest]} {
                set words [regexp -all -inline {\S+} $rest]
                if {[lindex $words end] eq "uic"} { set words [lrange $words 0 end-1] }
                lappend steps [expr {[llength $words] >= 4 ? [lindex $words 3] : "none"}]
            }
        }
    }
    return [list $reltols $steps]
}

# judge one deck against its entry
proc judge {texts entry} {
    lassign [stated $texts] reltols steps
    set problems {}
    if {![llength $reltols]} { lappend problems "no reltol" }
    foreach value $reltols {
        if {$value ne [dict get $entry reltol]} { lappend problems "reltol $value" }
    }
    if {[dict get $entry step] eq "" && [llength $steps]} { lappend problems "transients $steps" }
    if {[dict get $entry step] ne "" && ![llength $steps]} { lappend problems "no transient" }
    foreach step $steps {
        if {[dict get $entry step] ne "" && $step ne [dict get $entry step]} { lappend problems "largest step $step" }
    }
    return $problems
}

proc bench_deck {bench} {
    file join $::root benches $bench.sp
}

test tolerance-table-complete {every bench of the sign-off configuration has a tolerance here} -body {
    set text [read_file [file join $::root signoff frontend.toml]]
    set missing {}
    foreach {- name} [regexp -all -inline -line {^deck = "benches/(\S+)\.sp"$} $text] {
        if {![dict exists $::tolerances $name]} { lappend missing $name }
    }
    set missing
} -result {}

test tolerance-decks {every deck states the tolerance of the table} -body {
    set wrong {}
    dict for {bench entry} $::tolerances {
        set problems [judge [deck_texts [bench_deck $bench]] $entry]
        puts "  $bench: [expr {[llength $problems] ? [join $problems {, }] : "as stated"}]"
        if {[llength $problems]} { lappend wrong $bench }
    }
    set wrong
} -result {}

test tolerance-lost-options {a step deck whose include lost its .options line fails} -body {
    set texts [deck_texts [bench_deck step]]
    set texts [lmap text $texts {regsub -all -line {^\.options reltol=\S+.*$} $text {}}]
    judge $texts [dict get $::tolerances step]
} -result {{no reltol}}

test tolerance-lost-step {a step deck whose transient lost its largest step fails} -body {
    set texts [deck_texts [bench_deck step]]
    set texts [lmap text $texts {regsub -all -line {^(\s*tran 1n \$tstop 0) 1n$} $text {\1}}]
    judge $texts [dict get $::tolerances step]
} -result {{largest step none}}

test tolerance-looser {a bench deck at 5e-3 where the table says 1e-4 fails} -body {
    set texts [deck_texts [bench_deck step]]
    set texts [lmap text $texts {string map {reltol=1e-4 reltol=5e-3} $text}]
    judge $texts [dict get $::tolerances step]
} -result {{reltol 5e-3}}

test tolerance-wider-step {a kickback deck at a 20 ns step fails} -body {
    set texts [deck_texts [bench_deck kickback]]
    set texts [lmap text $texts {string map {{0 0.5n} {0 20n}} $text}]
    judge $texts [dict get $::tolerances kickback]
} -result {{largest step 20n}}

test tolerance-op-with-transient {an operating-point bench that gains a transient fails} -body {
    judge [list ".options reltol=1e-3\ntran 1n 1u"] [dict get $::tolerances mirror_dc]
} -result {{transients none}}

test tolerance-empty {a deck with no line at all fails} -body {
    judge [list ""] [dict get $::tolerances ih_clock]
} -result {{no reltol} {no transient}}

cleanupTests
