# Pair row transistor listing for the dummy check

namespace eval dummies {}

proc dummies::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc dummies::run {} {
    set layout [file normalize [setting DUMMY_LAYOUT]]
    set cell [setting DUMMY_CELL]
    set pattern [setting DUMMY_DEVICES]
    set work [setting DUMMY_WORK]
    units internal
    snap internal

    # load the layout
    if {![file readable $layout]} {
        error "layout $layout cannot be read"
    }
    load [file rootname $layout] -silent
    if {[cellname list exists $cell] eq "0"} {
        error "no cell $cell in $layout"
    }
    load $cell -silent

    # note the box of every row instance
    set rows {}
    foreach id [lsort -dictionary [cellname list childinst $cell]] {
        if {![string match $pattern $id]} {
            continue
        }
        select cell $id
        lassign [select bbox] x0 y0 x1 y1
        select clear
        lappend rows [list $id $x0 $y0 $x1 $y1]
        puts "row $id"
    }

    # flatten a copy and extract it
    set flat ${cell}_dummies_flat
    for {set n 1} {[cellname list exists $flat] ne "0"} {incr n} {
        set flat ${cell}_dummies_flat$n
    }
    flatten $flat
    load $flat -silent
    cd $work
    extract no all
    extract all
    set path [file join $work $flat.ext]
    if {![file readable $path]} {
        error "Magic wrote no $flat.ext"
    }

    # list the transistors inside the rows with their gate nets
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    foreach line $lines {
        if {![string match "device *" $line]} {
            continue
        }
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        lassign $words - - model x y
        if {![string match *fet* $model]} {
            continue
        }
        set names [lmap word $words {
            if {[string index $word 0] ne "\""} continue
            string trim $word \"
        }]
        set gate [lindex $names 1]
        foreach row $rows {
            lassign $row id x0 y0 x1 y1
            if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} {
                puts [format "device %s %.3f %s" $id [magic::i2u $x] $gate]
                incr count
                break
            }
        }
    }
    puts "end $count"
}

if {[catch dummies::run message]} {
    puts "error $message"
}
quit -noprompt
