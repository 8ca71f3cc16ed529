# Mismatch and input offset of the OTA

namespace eval yardsizer {
    # matched pairs of the OTA: devices, and how a threshold step in them reaches
    # the input (gm of the pair device, or gds of the source under a cascode)
    variable offset_pairs {
        M1/M2   {M1 M2 gm  M1}
        M3/M4   {M3 M4 gm  M3}
        M9/M10  {M9 M10 gm M9}
        M5/M6   {M5 M6 gds M3}
        M7/M8   {M7 M8 gds M9}
    }
    variable mismatch_memo
}

# the delvto expression of a kit device, with swx_vth written out
proc yardsizer::kit_delvto {kit device} {
    variable mismatch_memo
    if {[info exists mismatch_memo($kit,$device)]} { return $mismatch_memo($kit,$device) }
    set path [file join [kit_dir $kit] libs.tech combined continuous models_fet.spice]
    if {![file exists $path]} { error "no kit model file $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # take the subcircuit of the device
    set start [regexp -inline -indices -line "^\\.subckt\\s+sky130_fd_pr__$device\\s+d g s b" $text]
    if {![llength $start]} { error "$path: no subcircuit sky130_fd_pr__$device" }
    set from [lindex $start 0 0]
    set to [string first "\n.model" $text $from]
    if {$to < 0} { error "$path: subcircuit sky130_fd_pr__$device has no model" }
    set body [string range $text $from $to]

    # join continuation lines, leaving out comments
    set joined ""
    foreach line [split $body \n] {
        if {[string match "\\**" [string trim $line]]} { continue }
        if {[string match "+*" $line]} {
            append joined " " [string range $line 1 end]
        } else {
            append joined "\n" $line
        }
    }
    if {![regexp {delvto\s*=\s*\{([^\}]*)\}} $joined -> delvto]} {
        error "$path: no delvto in sky130_fd_pr__$device"
    }
    if {[regexp {swx_vth\s*=\s*\{([^\}]*)\}} $joined -> swx]} {
        set delvto [regsub -all {\mswx_vth\M} $delvto "($swx)"]
    }
    if {![regexp {AGAUSS\(0,1\.0,1\)} $delvto]} {
        error "$path: the delvto of sky130_fd_pr__$device has no mismatch term"
    }

    # the matching constants
    set path [file join [kit_dir $kit] libs.tech combined continuous models_global.spice]
    if {![file exists $path]} { error "no kit parameter file $path" }
    set channel [open $path]
    set global [read $channel]
    close $channel
    set constants {}
    foreach name [lsort -unique [regexp -all -inline {\msw_mm_\w+} $delvto]] {
        if {![regexp "\\m$name\\s*=\\s*(\[-+0-9.eE\]+)" $global -> value]} {
            error "$path: no matching constant $name"
        }
        dict set constants $name $value
    }
    set mismatch_memo($kit,$device) [list $delvto $constants]
    return $mismatch_memo($kit,$device)
}

# sigma in V of the threshold of one drawn finger w x l, from the kit's own formula
proc yardsizer::vth_sigma {kit device w l} {
    lassign [kit_delvto $kit $device] delvto constants
    if {!($w > 0 && $l > 0)} { error "device size $w x $l is not positive" }
    set values [list 0.0 1.0]
    set shifts {}
    foreach draw $values {
        set text [string map [list AGAUSS(0,1.0,1) $draw] $delvto]
        dict for {name value} $constants {
            set text [regsub -all "\\m$name\\M" $text $value]
        }
        set text [regsub -all {\mmismatch_factor\M} $text 1.0]
        set text [regsub -all {\mMC_MM_SWITCH\M} $text 1.0]
        set text [regsub -all {\msw_\w+} $text 0.0]
        set text [regsub -all {\mmult\M} $text 1.0]
        set text [regsub -all {\ml\M} $text [expr {double($l)}]]
        set text [regsub -all {\mw\M} $text [expr {double($w)}]]
        if {[catch {expr $text} shift]} {
            error "cannot evaluate the mismatch of $device: $shift"
        }
        lappend shifts $shift
    }
    return [expr {abs([lindex $shifts 1] - [lindex $shifts 0])}]
}

# sigma of the threshold difference of two devices of m fingers each
proc yardsizer::pair_sigma {kit entry} {
    set type [dict get $entry type]
    set finger [vth_sigma $kit ${type}_01v8 [dict get $entry w] [dict get $entry l]]
    return [expr {sqrt(2.0) * $finger / sqrt([dict get $entry m])}]
}

# input offset sigma of every matched pair and their sum, in V
proc yardsizer::ota_offset {case tables devices corner supply} {
    variable offset_pairs
    set kit [dict get $case kit]
    lassign [ota_nodes $case $tables $devices $corner $supply] nodes bias
    set point {}
    foreach name {M1 M3 M9} {
        lassign [dict get $bias $name] vds vsb
        dict set point $name [device_point $tables $corner [dict get $devices $name] $vds $vsb]
    }
    set gm1 [dict get $point M1 gm]
    set result {}
    set total 0.0
    foreach {label entry} $offset_pairs {
        lassign $entry first second kind source
        set a [dict get $devices $first]
        set b [dict get $devices $second]
        foreach key {type w l m} {
            if {[dict get $a $key] ne [dict get $b $key]} {
                error "$label: $first and $second differ in $key"
            }
        }
        set sigma [pair_sigma $kit $a]
        set weight [expr {[dict get $point $source $kind] / $gm1}]
        set input [expr {$sigma * $weight}]
        set total [expr {$total + $input * $input}]
        dict set result $label [dict create sigma_v $sigma weight $weight input_v $input]
    }
    dict set result total [expr {sqrt($total)}]
    return $result
}

# gate area of every device of the matched roles, um^2
proc yardsizer::matched_area {devices roles} {
    set area 0.0
    dict for {name entry} $devices {
        if {![dict exists $entry role] || [dict get $entry role] ni $roles} { continue }
        set area [expr {$area + [dict get $entry w] * [dict get $entry l] * [dict get $entry m]}]
    }
    return $area
}

# every combination of the offset choices of the case, as role overrides
proc yardsizer::offset_choices {case} {
    if {![dict exists $case ota offset choices]} { return [list {}] }
    set combos [list {}]
    dict for {role options} [dict get $case ota offset choices] {
        if {![dict exists $case ota roles $role]} { error "offset choice for unknown role '$role'" }
        dict for {key values} $options {
            if {$key ni {l gm_id}} { error "offset choice '$key' of role $role: only l and gm_id" }
            if {![llength $values]} { error "offset choice '$key' of role $role has no values" }
            set grown {}
            foreach combo $combos {
                foreach value $values {
                    if {![string is double -strict $value] || $value <= 0} {
                        error "offset choice $role $key '$value' is not a positive number"
                    }
                    lappend grown [dict merge $combo [dict create $role [dict merge \
                        [expr {[dict exists $combo $role] ? [dict get $combo $role] : {}}] \
                        [dict create $key $value]]]]
                }
            }
            set combos $grown
        }
    }
    return $combos
}

# the case with one combination of offset choices applied to its roles
proc yardsizer::apply_choice {case combo} {
    dict for {role values} $combo {
        dict for {key value} $values {
            dict set case ota roles $role $key $value
        }
    }
    return $case
}
