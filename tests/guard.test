source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# Guard ring check tests

set check [file join $::root layout check_guard]
source [file join $::root layout guard_lib.tcl]

# Make a fresh folder for the generated layouts
close [file tempfile guard_dir guard]
file delete $guard_dir
file mkdir $guard_dir

# Generate the layouts with Magic
puts "making guard ring test layouts in $guard_dir"
set ::env(GUARD_CASES) $guard_dir
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
catch {
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile \
        [file join $::cases guard make_layouts.tcl] << "" 2>@1
} generate_log
unset ::env(GUARD_CASES)

proc case_file {name} {
    file join $::guard_dir $name ota.mag
}

# Run the check and return its exit status and last line
proc guard_check {args} {
    try {
        set output [exec $::check {*}$args 2>@1]
        set status 0
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test guard-generate {every test layout is written} -body {
    set missing {}
    foreach name {good gap corner notap bare_top bare_left on_vdd shorted
            floating only_a only_b kit tail outer outer_only outer_cell nested_tl nested_lt
            lib corner_contacts gap_past gap_inside own_label extra_label
            flat_inside flat_outside ring_l ring_u} {
        if {![file exists [case_file $name]]} {
            lappend missing $name
        }
    }
    if {$missing ne ""} {
        lappend missing $::generate_log
    }
    set missing
} -result {}

test guard-good {closed contacted ring on VSS passes} -body {
    guard_check [case_file good]
} -result {0 {guard ring: PASS}}

test guard-kit {ring drawn by the kit procedure passes} -body {
    guard_check [case_file kit]
} -result {0 {guard ring: PASS}}

test guard-lib-ring {ring drawn by draw::tap_ring passes} -body {
    guard_check [case_file lib]
} -result {0 {guard ring: PASS}}

test guard-gap {ring cut by a 0.005 um gap fails} -body {
    guard_check [case_file gap]
} -result {1 {guard ring: FAIL ring around pair_* is open}}

test guard-corner {ring closed only at a corner point fails} -body {
    guard_check [case_file corner]
} -result {1 {guard ring: FAIL ring around pair_* is open}}

test guard-notap {layout without tap fails} -body {
    guard_check [case_file notap]
} -result {1 {guard ring: FAIL no p-tap in ota}}

test guard-bare-top {ring without contacts on its top side fails} -body {
    guard_check [case_file bare_top]
} -result {1 {guard ring: FAIL ring has no contacts on its top side}}

test guard-bare-left {ring without contacts on its left side fails} -body {
    guard_check [case_file bare_left]
} -result {1 {guard ring: FAIL ring has no contacts on its left side}}

test guard-nested-top-inside {inner ring fault is reported before the outer one} -body {
    guard_check [case_file nested_tl]
} -result {1 {guard ring: FAIL ring has no contacts on its top side}}

test guard-nested-left-inside {inner ring fault is reported with the rings swapped} -body {
    guard_check [case_file nested_lt]
} -result {1 {guard ring: FAIL ring has no contacts on its left side}}

test guard-on-vdd {ring tied to VDD fails} -body {
    guard_check [case_file on_vdd]
} -result {1 {guard ring: FAIL ring is on VDD, not VSS alone}}

test guard-shorted {ring tied to VSS and VDD fails} -body {
    guard_check [case_file shorted]
} -result {1 {guard ring: FAIL ring is on VDD and VSS, not VSS alone}}

test guard-floating {ring without a labelled net fails} -body {
    guard_check [case_file floating]
} -result {1 {guard ring: FAIL ring carries no label, not VSS}}

test guard-net-vdd {VSS ring checked for VDD fails} -body {
    guard_check [case_file good] --net VDD
} -result {1 {guard ring: FAIL ring is on VSS, not VDD alone}}

test guard-net-unknown {net without a label fails} -body {
    guard_check [case_file good] --net GND
} -result {1 {guard ring: FAIL no label GND in cell ota}}

test guard-only-a {ring around the left device only fails} -body {
    guard_check [case_file only_a]
} -result {1 {guard ring: FAIL no ring around pair_*}}

test guard-only-b {ring around the right device only fails} -body {
    guard_check [case_file only_b]
} -result {1 {guard ring: FAIL no ring around pair_*}}

test guard-no-match {pattern matching no instance fails} -body {
    guard_check [case_file good] --devices mirror_*
} -result {1 {guard ring: FAIL no device instance matches mirror_* in ota}}

test guard-pair-with-tail {pair ring passes with a device outside it} -body {
    guard_check [case_file tail]
} -result {0 {guard ring: PASS}}

test guard-all-without-outer {all devices without an outer ring fail} -body {
    guard_check [case_file tail] --devices *
} -result {1 {guard ring: FAIL no ring around *}}

test guard-all-with-outer {all devices inside an outer ring pass} -body {
    guard_check [case_file outer] --devices *
} -result {0 {guard ring: PASS}}

test guard-alone-inner {pair ring that holds no other device passes with --alone} -body {
    guard_check [case_file outer] --alone
} -result {0 {guard ring: PASS}}

test guard-alone-outer-only {pair enclosed only by the outer ring fails with --alone} -body {
    guard_check [case_file outer_only] --alone
} -result {1 {guard ring: FAIL no ring around pair_* alone}}

test guard-outer-only-loose {without --alone the outer ring counts for the pair} -body {
    guard_check [case_file outer_only]
} -result {0 {guard ring: PASS}}

test guard-all-ring-cell {outer ring placed as a cell is not taken for a device} -body {
    guard_check [case_file outer_cell] --devices *
} -result {0 {guard ring: PASS}}

test guard-ring-l {L-shaped ring is caught as open} -body {
    guard_check [case_file ring_l]
} -result {1 {guard ring: FAIL ring around pair_* is open}}

test guard-ring-u {U-shaped ring is caught as open} -body {
    guard_check [case_file ring_u]
} -result {1 {guard ring: FAIL ring around pair_* is open}}

test guard-corner-contacts {ring contacted only at two opposite corners fails} -body {
    guard_check [case_file corner_contacts]
} -result {1 {guard ring: FAIL ring has a 4.120 um contact gap on its left side, over the 2.000 um limit}}

test guard-gap-past {contact gap 0.005 um over the default limit fails} -body {
    guard_check [case_file gap_past]
} -result {1 {guard ring: FAIL ring has a 2.005 um contact gap on its top side, over the 2.000 um limit}}

test guard-gap-inside {contact gap 0.005 um under the default limit passes} -body {
    guard_check [case_file gap_inside]
} -result {0 {guard ring: PASS}}

test guard-gap-past-at-limit {contact gap equal to --max-gap passes} -body {
    guard_check [case_file gap_past] --max-gap 2.005
} -result {0 {guard ring: PASS}}

test guard-gap-inside-lower-limit {contact gap over a lower --max-gap fails} -body {
    guard_check [case_file gap_inside] --max-gap 1.99
} -result {1 {guard ring: FAIL ring has a 1.995 um contact gap on its top side, over the 1.990 um limit}}

test guard-max-gap-garbled {limit that is not a length fails} -body {
    guard_check [case_file good] --max-gap 2um
} -result {1 {guard ring: FAIL contact gap limit 2um is not a positive length in um}}

test guard-max-gap-zero {zero limit fails} -body {
    guard_check [case_file good] --max-gap 0.0
} -result {1 {guard ring: FAIL contact gap limit 0.0 is not a positive length in um}}

test guard-own-label {ring with its own VSS label, apart from the VSS pad, fails} -body {
    guard_check [case_file own_label]
} -result {1 {guard ring: FAIL ring net holds 1 of the 2 VSS labels}}

test guard-extra-label {second VSS label on the ring net passes} -body {
    guard_check [case_file extra_label]
} -result {0 {guard ring: PASS}}

test guard-flat-inside {nfet painted in the top cell inside the pair ring fails} -body {
    guard_check [case_file flat_inside]
} -result {1 {guard ring: FAIL device layer nmos painted flat in cell ota}}

test guard-flat-outside {nfet painted in the top cell outside every ring fails} -body {
    guard_check [case_file flat_outside] --devices *
} -result {1 {guard ring: FAIL device layer nmos painted flat in cell ota}}

test guard-missing-file {missing layout fails} -body {
    guard_check [file join $guard_dir none ota.mag]
} -result [list 1 "guard ring: FAIL layout [file join $guard_dir none ota.mag] not found"]

test guard-garbled {garbled layout fails} -setup {
    file mkdir [file join $guard_dir garbled]
    set handle [open [file join $guard_dir garbled ota.mag] w]
    puts $handle "magic\ntech sky130A\n<< psubdiff >>\nrect 1 1 41\n<< end >>"
    close $handle
} -body {
    guard_check [file join $guard_dir garbled ota.mag]
} -result {1 {guard ring: FAIL Magic could not read the layout}}

test guard-binary {binary file named .mag fails} -setup {
    file mkdir [file join $guard_dir binary]
    set handle [open [file join $guard_dir binary ota.mag] wb]
    for {set n 0} {$n < 512} {incr n} {
        puts -nonewline $handle [binary format c [expr {($n * 37) % 256}]]
    }
    close $handle
} -body {
    guard_check [file join $guard_dir binary ota.mag]
} -result {1 {guard ring: FAIL Magic could not read the layout}}

test guard-missing-subcell {layout whose device cell is missing fails} -setup {
    file mkdir [file join $guard_dir lonely]
    file copy -force [case_file good] [file join $guard_dir lonely ota.mag]
} -body {
    guard_check [file join $guard_dir lonely ota.mag]
} -result {1 {guard ring: FAIL Magic could not read the layout}}

test guard-no-cell {cell name not in the layout fails} -body {
    guard_check [case_file good] --cell amp
} -result [list 1 "guard ring: FAIL no cell amp in [file normalize [case_file good]]"]

test guard-other-cell {layout with another top cell name passes} -setup {
    set folder [file join $guard_dir renamed]
    file mkdir $folder
    file copy -force [case_file good] [file join $folder amp.mag]
    file copy -force [file join $guard_dir good pair_nfet.mag] $folder
} -body {
    guard_check [file join $folder amp.mag] --cell amp
} -result {0 {guard ring: PASS}}

test guard-nokit {unknown kit fails} -setup {
    set saved_kit [array get ::env PDK]
    set ::env(PDK) nokit
} -body {
    guard_check [case_file good]
} -cleanup {
    unset ::env(PDK)
    array set ::env $saved_kit
} -result {1 {guard ring: FAIL no Magic setup for kit nokit under PDK_ROOT}}

test guard-no-magic {missing Magic fails} -setup {
    set saved_path $::env(PATH)
    set kept {}
    foreach folder [split $saved_path :] {
        if {![file executable [file join $folder magic]]} {
            lappend kept $folder
        }
    }
    set ::env(PATH) [join $kept :]
} -body {
    guard_check [case_file good]
} -cleanup {
    set ::env(PATH) $saved_path
} -result {1 {guard ring: FAIL magic is not on PATH}}

# Put a stand-in for Magic first on PATH for one check
proc fake_magic_check {name script} {
    set folder [file join $::guard_dir $name]
    file mkdir $folder
    set handle [open [file join $folder magic] w]
    puts $handle "#!/usr/bin/env sh\n$script"
    close $handle
    file attributes [file join $folder magic] -permissions 0755
    set saved_path $::env(PATH)
    set ::env(PATH) $folder:$saved_path
    try {
        return [guard_check [case_file good]]
    } finally {
        set ::env(PATH) $saved_path
    }
}

test guard-no-verdict {Magic ending without a verdict fails} -body {
    fake_magic_check silent {echo "Magic 8.3"; exit 0}
} -result {1 {guard ring: FAIL no verdict from Magic (exit status 0)}}

test guard-crash-after-pass {Magic crashing after a pass fails} -body {
    fake_magic_check crash {echo "guard ring: PASS"; exit 139}
} -result {1 {guard ring: FAIL Magic exited with status 139 after a pass}}

test guard-text-after-pass {text after the verdict fails} -body {
    fake_magic_check chatty {echo "guard ring: PASS"; echo "Segmentation fault"}
} -result {1 {guard ring: FAIL Magic printed more after the verdict}}

test guard-script-error {check script without its settings fails} -body {
    set status 0
    try {
        set output [exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile \
            [file join $::root layout check_guard.tcl] << "" 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end]
} -result {1 {guard ring: FAIL check error: GUARD_LAYOUT is not set}}

test guard-usage {unknown option fails} -body {
    lindex [guard_check [case_file good] --ring outer] 0
} -result 2

# Remove the generated layouts
file delete -force $guard_dir

# Procedures of the check, run without Magic
puts "testing the guard ring procedures"
set lambda {1 2}

proc mag_file {name lines} {
    makeFile [join $lines \n] $name
}

test guard-read-tap {tap rects are read in internal units} -body {
    set path [mag_file tap.mag {magic "tech sky130A" "magscale 1 2" "<< psubdiff >>"
        "rect 0 0 10 40" "<< psubdiffcont >>" "rect 2 2 8 38" "<< metal1 >>"
        "rect 0 0 99 99" "<< end >>"}]
    guard::read_tap $path $lambda
} -result {psubdiff {{0 0 10 40}} psubdiffcont {{2 2 8 38}}}

test guard-read-tap-lambda {lambda units are scaled to internal units} -body {
    set path [mag_file lambda.mag {magic "tech sky130A" "<< psubdiff >>"
        "rect -5 0 10 20" "<< end >>"}]
    guard::read_tap $path $lambda
} -result {psubdiff {{-10 0 20 40}} psubdiffcont {}}

test guard-read-tap-garbled {garbled rect line in a tap section fails} -body {
    set path [mag_file garbled.mag {magic "tech sky130A" "magscale 1 2" "<< psubdiff >>"
        "rect 0 0 10 40" "rect 1 1 41" "<< end >>"}]
    guard::read_tap $path $lambda
} -returnCodes error -result "unparsed line in psubdiff of [file join $::scratch garbled.mag]: rect 1 1 41"

test guard-read-tap-triangle {non-Manhattan tap fails} -body {
    set path [mag_file triangle.mag {magic "tech sky130A" "magscale 1 2" "<< psubdiffcont >>"
        "tri 0 0 10 10 se" "<< end >>"}]
    guard::read_tap $path $lambda
} -returnCodes error -result "unparsed line in psubdiffcont of [file join $::scratch triangle.mag]: tri 0 0 10 10 se"

test guard-read-tap-off-grid {coordinate off the internal grid fails} -body {
    set path [mag_file grid.mag {magic "tech sky130A" "magscale 1 4" "<< psubdiff >>"
        "rect 0 0 3 4" "<< end >>"}]
    guard::read_tap $path $lambda
} -returnCodes error -result "coordinate 3 in [file join $::scratch grid.mag] is off the internal grid"

test guard-read-tap-not-magic {file without the magic line fails} -body {
    set path [mag_file plain.mag {"tech sky130A" "<< end >>"}]
    guard::read_tap $path $lambda
} -returnCodes error -result "[file join $::scratch plain.mag] is not a Magic file"

test guard-read-tap-truncated {file without its end line fails} -body {
    set path [mag_file cut.mag {magic "tech sky130A" "<< psubdiff >>" "rect 0 0 10 40"}]
    guard::read_tap $path $lambda
} -returnCodes error -result "[file join $::scratch cut.mag] has no end line"

test guard-read-tap-use {subcell uses end the tap section before them} -body {
    set path [mag_file use.mag {magic "tech sky130A" "magscale 1 2" "<< psubdiffcont >>"
        "rect 2 2 8 38" "use pair_nfet  pair_a" "timestamp 1" "transform 1 0 0 0 1 0"
        "box -108 -188 108 188" "<< labels >>" "rlabel metal1 0 0 1 1 0 VSS" "<< end >>"}]
    guard::read_tap $path $lambda
} -result {psubdiff {} psubdiffcont {{2 2 8 38}}}

test guard-own-devices {device layers painted in the cell are found} -body {
    set path [mag_file own.mag {magic "tech sky130A" "magscale 1 2" "<< nmos >>"
        "rect 0 0 10 10" "<< psubdiff >>" "rect 20 0 30 10" "<< mimcap >>" "rect 0 20 40 60"
        "<< metal1 >>" "rect 0 0 10 10" "<< end >>"}]
    guard::own_devices $path $lambda
} -result {nmos mimcap}

test guard-own-devices-none {taps and routing are not devices} -body {
    set path [mag_file routing.mag {magic "tech sky130A" "<< psubdiff >>" "rect 0 0 10 10"
        "<< psubdiffcont >>" "rect 2 2 8 8" "<< metal1 >>" "rect 0 0 10 10" "<< end >>"}]
    guard::own_devices $path $lambda
} -result {}

test guard-own-devices-garbled {garbled line in a device section fails} -body {
    set path [mag_file own_garbled.mag {magic "tech sky130A" "<< xpolyres >>" "rect 0 0 10" "<< end >>"}]
    guard::own_devices $path $lambda
} -returnCodes error -result "unparsed line in xpolyres of [file join $::scratch own_garbled.mag]: rect 0 0 10"

test guard-device-reason {flat device message names the layers and the cell} -body {
    list [guard::device_reason {} ota] [guard::device_reason nmos ota] \
        [guard::device_reason {mimcap mimcapcontact} amp]
} -result {{} {device layer nmos painted flat in cell ota} {device layers mimcap, mimcapcontact painted flat in cell amp}}

# Derive the device layers from the extract section of a Magic tech file
proc tech_devices {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\\\n} $text { } text
    set section ""
    set canonical [dict create]
    set residues [dict create]
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq ""} {
            set section $line
            continue
        }
        if {$line eq "end"} {
            set section ""
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$section eq "types" && [llength $fields] == 2} {
            set names [split [lindex $fields 1] ,]
            foreach name $names {
                dict set canonical $name [lindex $names 0]
            }
        } elseif {$section eq "contact" && [llength $fields] >= 3} {
            dict set residues [lindex $fields 0] [lrange $fields 1 end]
        } elseif {$section eq "extract" && [lindex $fields 0] eq "device"} {
            lappend devices {*}[split [lindex $fields 3] ,]
        }
    }
    set found {}
    foreach name $devices {
        set all [string match {\**} $name]
        set layer [dict get $canonical [string trimleft $name *]]
        lappend found $layer
        if {!$all} {
            continue
        }
        dict for {contact under} $residues {
            if {$layer in [lmap type $under {dict get $canonical $type}]} {
                lappend found [dict get $canonical $contact]
            }
        }
    }
    return [lsort -unique $found]
}

test guard-device-layers {device list matches the devices of the sky130A extraction} -body {
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set derived [tech_devices $tech]
    set listed [lsort $guard::device_layers]
    list [lmap layer $derived {expr {$layer in $listed ? [continue] : $layer}}] \
        [lmap layer $listed {expr {$layer in $derived ? [continue] : $layer}}]
} -result {{} {}}

test guard-sides-on-edges {contacts touching the box edges lie beyond them} -body {
    set box {0 0 100 50}
    lmap rect {{-20 10 0 20} {100 10 120 20} {10 -20 20 0} {10 50 20 70}} {
        guard::contact_sides $rect $box
    }
} -result {left right bottom top}

test guard-sides-overlap {contacts reaching one unit into the box lie on no side} -body {
    set box {0 0 100 50}
    lmap rect {{-20 10 1 20} {99 10 120 20} {10 -20 20 1} {10 49 20 70}} {
        guard::contact_sides $rect $box
    }
} -result {{} {} {} {}}

test guard-sides-corner {corner contact lies beyond two sides} -body {
    list [guard::contact_sides {-20 -20 -10 -10} {0 0 100 50}] \
        [guard::contact_sides {110 60 120 70} {0 0 100 50}]
} -result {{left bottom} {right top}}

test guard-largest-gap-first {larger gap first is found} -body {
    guard::largest_gap {{0 10} {40 50} {60 100}} 0 100 0 100
} -result 30

test guard-largest-gap-second {larger gap second is found} -body {
    guard::largest_gap {{0 10} {20 50} {80 100}} 0 100 0 100
} -result 30

test guard-largest-gap-unsorted {contacts in any order give the same gap} -body {
    guard::largest_gap {{80 100} {0 10} {20 50}} 0 100 0 100
} -result 30

test guard-largest-gap-bare {side without contacts is one gap} -body {
    guard::largest_gap {} -20 120 0 100
} -result 140

test guard-largest-gap-ends {bare ends of the outline count when they face the box} -body {
    list [guard::largest_gap {{10 90}} 0 100 5 95] [guard::largest_gap {{0 60}} 0 100 5 95]
} -result {10 40}

test guard-largest-gap-away {bare stretches that only touch the facing span do not count} -body {
    guard::largest_gap {{30 70}} 0 100 30 70
} -result 0

test guard-largest-gap-overlap {overlapping contacts leave no gap} -body {
    guard::largest_gap {{0 60} {20 40} {50 100}} 0 100 0 100
} -result 0

test guard-side-gaps {contacts are counted and measured per side} -body {
    set box {0 0 400 200}
    set outline {-100 -100 500 300}
    set contacts {{-80 -80 -60 -60} {-80 150 -60 260} {420 -40 440 240} {0 220 100 240} {300 220 400 240}}
    guard::side_gaps $contacts $box $outline
} -result {left {2 210} right {1 0} bottom {1 560} top {2 200}}

test guard-to-units {limits convert to whole internal units, rounding down} -body {
    list [guard::to_units 2.0 0.005] [guard::to_units 2.003 0.005] [guard::to_units 0.1 0.005]
} -result {400 400 20}

proc gaps {left right bottom top} {
    dict create left [list 1 $left] right [list 1 $right] bottom [list 1 $bottom] top [list 1 $top]
}

test guard-reason-at-limit {gap equal to the limit passes} -body {
    guard::contact_reason [gaps 400 0 0 0] 2.0 0.005
} -result {}

test guard-reason-past-limit {gap one unit over the limit fails} -body {
    guard::contact_reason [gaps 401 0 0 0] 2.0 0.005
} -result {ring has a 2.005 um contact gap on its left side, over the 2.000 um limit}

test guard-reason-worst-first {larger gap on the first side is named} -body {
    guard::contact_reason [gaps 600 500 0 0] 2.0 0.005
} -result {ring has a 3.000 um contact gap on its left side, over the 2.000 um limit}

test guard-reason-worst-second {larger gap on a later side is named} -body {
    guard::contact_reason [gaps 500 0 0 600] 2.0 0.005
} -result {ring has a 3.000 um contact gap on its top side, over the 2.000 um limit}

test guard-reason-bare {sides without contacts are named before gaps} -body {
    set sides [gaps 800 0 0 0]
    dict set sides right {0 200}
    dict set sides top {0 300}
    guard::contact_reason $sides 2.0 0.005
} -result {ring has no contacts on its right and top side}

# Lay out a tap ring of four rects around the box 0 0 100 100
proc square_ring {args} {
    set rects [dict create psubdiff {
        {-30 -30 130 -10} {-30 110 130 130} {-30 -10 -10 110} {110 -10 130 110}
    } psubdiffcont {}]
    foreach rect $args {
        dict set rects psubdiff [lsearch -all -inline -not -exact [dict get $rects psubdiff] $rect]
    }
    return $rects
}

test guard-fill-closed {closed ring is found} -body {
    set found [guard::find_rings [square_ring] {0 0 100 100}]
    list [dict get $found rings] [dict get $found leaks]
} -result {0 {}}

test guard-fill-open {ring without its right side is open} -body {
    set found [guard::find_rings [square_ring {110 -10 130 110}] {0 0 100 100}]
    list [dict get $found rings] [llength [dict get $found leaks]]
} -result {{} 1}

test guard-fill-outline {ring outline spans its outer edges} -body {
    set found [guard::find_rings [square_ring] {0 0 100 100}]
    guard::piece_outline $found 0
} -result {-30 -30 130 130}

cleanupTests
