# SC low-pass sizing

namespace eval yardsizer {
    # switch groups: the capacitor count that each one switches
    variable sc_lowpass_groups {top {hall coil damping} hall hall coil coil damping damping}
    # devices of each switch group's unit: the top plate has PMOS alone,
    # the bottom plates transmission gates
    variable sc_lowpass_kinds {top {swp} hall {swn swp} coil {swn swp} damping {swn swp}}
    # largest number of units in one switch
    variable sc_lowpass_most_units 32
}

# read and check the sc_lowpass block of a case (a name or a path)
proc yardsizer::sc_lowpass_inputs {name} {
    lassign [case_block $name sc_lowpass {array tie swings targets switches}] case path block
    foreach key {plate_resistance supply_low reference clock unit_side} {
        if {![dict exists $case $key]} { error "$path: missing key '$key'" }
    }
    foreach count {hall coil damping feedback resistor mirror} {
        if {![dict exists $case counts $count]} { error "$path: counts has no '$count'" }
        positive_integer $path "count '$count'" [dict get $case counts $count]
    }
    foreach key {array tie swings targets switches} {
        if {[catch {dict size [dict get $block $key]}]} {
            error "$path: sc_lowpass $key is not a list of keys and values"
        }
    }

    # array of unit positions, which must hold every capacitor
    foreach key {cols rows} {
        if {![dict exists $block array $key]} { error "$path: sc_lowpass array has no '$key'" }
        positive_integer $path "sc_lowpass array $key" [dict get $block array $key]
    }
    set places [expr {[dict get $block array cols] * [dict get $block array rows]}]
    set units 0
    foreach count {hall coil damping feedback} { incr units [dict get $case counts $count] }
    if {$places < $units} {
        error "$path: sc_lowpass array has $places places for $units units"
    }

    # tie resistor, swings and the settling target
    foreach key {l count} {
        if {![dict exists $block tie $key]} { error "$path: sc_lowpass tie has no '$key'" }
    }
    check_resistors $path sc_lowpass [dict get $block tie] {l}
    positive_integer $path "sc_lowpass tie count" [dict get $block tie count]
    foreach key {coil out} {
        set value [expr {[dict exists $block swings $key] ? [dict get $block swings $key] : ""}]
        if {![string is double -strict $value] || $value < 0 || $value >= [dict get $case reference]} {
            error "$path: sc_lowpass swing $key must be a voltage from 0 to VREF, not '$value'"
        }
    }
    foreach key {phase_taus gap} {
        set value [expr {[dict exists $block targets $key] ? [dict get $block targets $key] : ""}]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: sc_lowpass target $key must be a positive number, not '$value'"
        }
    }

    # one finger of each side of a transmission gate
    foreach role {swn swp} kind {n p} {
        if {![dict exists $block switches $role]} { error "$path: sc_lowpass switches have no '$role'" }
        set spec [dict get $block switches $role]
        if {[catch {dict size $spec}]} { error "$path: sc_lowpass $role is not a list of keys and values" }
        foreach key {device l finger} {
            if {![dict exists $spec $key]} { error "$path: sc_lowpass $role has no '$key'" }
        }
        if {[catch {gmid_device_name [dict get $spec device]} message]} {
            error "$path: sc_lowpass $role: $message"
        }
        if {[string index [gmid_device_name [dict get $spec device]] 0] ne $kind} {
            error "$path: sc_lowpass $role must be a ${kind}fet"
        }
        foreach value [list [dict get $spec l] [dict get $spec finger]] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: sc_lowpass $role size '$value' is not a positive number of um"
            }
        }
    }
    return [dict merge $block [dict create case $case path $path]]
}

# levels in V that each switch group passes: VREF on the top plate, the
# Hall plate's common mode at the case's clock and at half of it, VREF and
# the coil's swing about it, VREF and the output's swing about it
proc yardsizer::sc_lowpass_levels {inputs} {
    set case [dict get $inputs case]
    set reference [dict get $case reference]
    set iref [expr {[dict get $case counts resistor] * [unit_cap [dict get $case kit] [dict get $case unit_side]] \
        * $reference * [dict get $case clock]}]
    set plate [expr {[dict get $case counts mirror] * $iref * [dict get $case plate_resistance] / 2.0}]
    set coil [dict get $inputs swings coil]
    set out [dict get $inputs swings out]
    return [dict create \
        top [list $reference] \
        hall [list [expr {$plate / 2.0}] $plate] \
        coil [list [expr {$reference - $coil}] $reference [expr {$reference + $coil}]] \
        damping [list [expr {$reference - $out}] $reference [expr {$reference + $out}]]]
}

# the deck of one corner: one finger of each device on at each level, each
# with 20 mV across it from its own sources
proc yardsizer::sc_lowpass_switch_deck {lib process temp switches levels supplies} {
    set lines [list "* yardsizer sc_lowpass switches: process $process, $temp C" \
        ".lib \"$lib\" $process" ".temp $temp" "" "vdd on 0 [lindex $supplies 0]"]
    set count 0
    foreach level [sc_lowpass_level_list $levels] {
        incr count
        foreach role {swn swp} {
            set device sky130_fd_pr__[gmid_device_name [dict get $switches $role device]]
            set gate [expr {$role eq "swn" ? "on" : "0"}]
            set bulk [expr {$role eq "swn" ? "0" : "on"}]
            set node $role$count
            lappend lines "vs$node s$node 0 [expr {$level - 0.01}]" "vd$node d$node 0 [expr {$level + 0.01}]" \
                "x$node d$node $gate s$node $bulk $device w=[dict get $switches $role finger] l=[dict get $switches $role l]"
        }
    }
    lappend lines "" ".control" "set num_threads=1" "foreach supply $supplies" "alter vdd dc = \$supply" "op" "echo \"supply \$supply\""
    for {set index 1} {$index <= $count} {incr index} {
        foreach role {swn swp} {
            lappend lines "let g$role$index = -i(vd$role$index)/0.02" "print g$role$index"
        }
    }
    lappend lines "end" ".endc" ".end"
    return [join $lines \n]\n
}

# every level of the switch groups once, in rising order
proc yardsizer::sc_lowpass_level_list {levels} {
    return [lsort -real -unique [lmap level [concat {*}[dict values $levels]] {format %.6g $level}]]
}

# read the finger conductances that a switch deck printed:
# supply -> level -> role -> S; a device that is off reads about 0 either way
proc yardsizer::sc_lowpass_switch_read {log levels supplies} {
    set result {}
    dict for {supply part} [supply_parts $log $supplies] {
        set index 0
        foreach level [sc_lowpass_level_list $levels] {
            incr index
            foreach role {swn swp} {
                if {![regexp -line "^g$role$index = (\\S+)" $part -> value] || ![gmid_finite $value]} {
                    error "$log: no g$role$index at $supply V"
                }
                dict set result [format %g $supply] $level $role $value
            }
        }
    }
    return $result
}

# run the switch deck at ss, -40 C, or read an earlier run of the same deck
proc yardsizer::sc_lowpass_switch_run {inputs levels} {
    variable root
    set case [dict get $inputs case]
    set supplies [list [dict get $case supply_low] [dict get $case supply]]
    lassign [corner ss_cold] process temp
    set dir [file join $root build switches sc_lowpass]
    set deck [sc_lowpass_switch_deck [model_lib [dict get $case kit]] $process $temp \
        [dict get $inputs switches] $levels $supplies]
    set path [file join $dir deck.sp]
    set log [file join $dir log.txt]
    if {[file exists $path] && [file exists $log] && [read_text $path] eq $deck
            && ![catch {sc_lowpass_switch_read $log $levels $supplies} values]} {
        return $values
    }
    file mkdir $dir
    file delete -force $log
    gmid_write_file [file join $dir .spiceinit] [gmid_spiceinit]
    gmid_write_file $path $deck
    set run [dict create name "switches sc_lowpass" dir $dir corner ss_cold outputs {log.txt}]
    set done [gmid_run_decks [list $run] 1 0]
    set problem [dict get $done [dict get $run name] problem]
    if {$problem ne ""} { error "switches sc_lowpass: $problem (see $dir)" }
    return [sc_lowpass_switch_read $log $levels $supplies]
}

# the capacitance in F that each switch group carries, at the MiM high corner
proc yardsizer::sc_lowpass_group_farads {inputs} {
    variable sc_lowpass_groups
    set case [dict get $inputs case]
    set unit [unit_cap [dict get $case kit] [dict get $case unit_side] high]
    set farads {}
    dict for {group counts} $sc_lowpass_groups {
        set total 0
        foreach count $counts { incr total [dict get $case counts $count] }
        dict set farads $group [expr {$total * $unit}]
    }
    return $farads
}

# largest resistance in ohms of one unit over the levels of a group, with
# the devices of the group's unit in parallel
proc yardsizer::sc_lowpass_unit_ohms {values levels group} {
    variable sc_lowpass_kinds
    set most 0.0
    foreach level [dict get $levels $group] {
        set siemens 0.0
        foreach role [dict get $sc_lowpass_kinds $group] {
            set siemens [expr {$siemens + [dict get $values [format %.6g $level] $role]}]
        }
        if {$siemens <= 0} {
            error "the $group switch does not conduct at [format %.3g $level] V"
        }
        set most [expr {max($most, 1.0 / $siemens)}]
    }
    return $most
}

# Units of every switch group: the least total that settles the transfer
# within the target, and of equal totals the one with the fewest top-plate
# units, because the charge that their channels leave on T sets the fixed
# point of OUT and grows faster than their size. The time constant is the
# sum of the open-circuit time constants of the shared top plate,
# Rtop*(Ch + Cc + Cs), and of each bottom plate, Ri*Ci, with the
# resistances at the worst level of each group and the capacitors at the
# MiM high corner.
proc yardsizer::sc_lowpass_switches {inputs values} {
    variable sc_lowpass_most_units
    set case [dict get $inputs case]
    set levels [sc_lowpass_levels $inputs]
    set farads [sc_lowpass_group_farads $inputs]
    set phase [expr {0.5 / [dict get $case clock] - [dict get $inputs targets gap] * 1e-9}]
    set allowed [expr {$phase / [dict get $inputs targets phase_taus]}]
    set terms {}
    foreach group {top hall coil damping} {
        dict set terms $group [expr {[sc_lowpass_unit_ohms $values $levels $group] * [dict get $farads $group]}]
    }

    # search the top and Hall units, then take the least coil and damping
    # units that fit what is left
    set best ""
    for {set top 1} {$top <= $sc_lowpass_most_units} {incr top} {
        for {set hall 1} {$hall <= $sc_lowpass_most_units} {incr hall} {
            for {set coil 1} {$coil <= $sc_lowpass_most_units} {incr coil} {
                set left [expr {$allowed - [dict get $terms top] / $top - [dict get $terms hall] / $hall \
                    - [dict get $terms coil] / $coil}]
                if {$left <= 0} { continue }
                set damping [expr {max(1, int(ceil([dict get $terms damping] / $left - 1e-9)))}]
                if {$damping > $sc_lowpass_most_units} { continue }
                set total [expr {$top + $hall + $coil + $damping}]
                if {$best eq "" || $total < [lindex $best 0]} {
                    set best [list $total $top $hall $coil $damping]
                }
            }
        }
    }
    set most $sc_lowpass_most_units
    set tau_most [expr {([dict get $terms top] + [dict get $terms hall] + [dict get $terms coil] + [dict get $terms damping]) / $most}]
    if {$best eq ""} {
        error [format "target phase_taus >= %.4g not met: best %.4g at ss_cold %s V with %d units in every switch" \
            [dict get $inputs targets phase_taus] [expr {$phase / $tau_most}] [dict get $case supply_low] $most]
    }
    lassign $best total top hall coil damping
    set units [dict create top $top hall $hall coil $coil damping $damping]
    set tau 0.0
    dict for {group count} $units {
        set tau [expr {$tau + [dict get $terms $group] / $count}]
    }
    return [dict create units $units tau_ns [expr {$tau * 1e9}] phase_ns [expr {$phase * 1e9}] \
        taus [expr {$phase / $tau}]]
}

# size the switches of sc_lowpass
proc yardsizer::sc_lowpass_size {name {verbose 1}} {
    set inputs [sc_lowpass_inputs $name]
    set case [dict get $inputs case]
    set levels [sc_lowpass_levels $inputs]
    set runs [sc_lowpass_switch_run $inputs $levels]
    set low [format %g [dict get $case supply_low]]
    set result [sc_lowpass_switches $inputs [dict get $runs $low]]

    # the same units at the nominal supply, for the report
    set high [sc_lowpass_switches_tau $inputs [dict get $runs [format %g [dict get $case supply]]] [dict get $result units]]
    dict set result tau_nominal_ns [expr {$high * 1e9}]
    set ohms {}
    dict for {group count} [dict get $result units] {
        dict set ohms $group [expr {[sc_lowpass_unit_ohms [dict get $runs $low] $levels $group] / $count}]
    }
    dict set result ohms $ohms
    if {$verbose} {
        puts "sc_lowpass switches: units at ss_cold $low V (a [dict get $inputs switches swp finger] um pfet finger on the top plate, one [dict get $inputs switches swn finger] um nfet and one [dict get $inputs switches swp finger] um pfet finger in a transmission gate)"
        dict for {group count} [dict get $result units] {
            puts [format "  %-8s %3d units, %7.0f ohm at the worst of %s V" $group $count [dict get $ohms $group] \
                [join [lmap level [dict get $levels $group] {format %.3g $level}] {, }]]
        }
        puts [format "  time constant %.3f ns in a phase of %.2f ns (%.2f of them; %.3f ns at %s V)" \
            [dict get $result tau_ns] [dict get $result phase_ns] [dict get $result taus] \
            [dict get $result tau_nominal_ns] [format %g [dict get $case supply]]]
    }
    return $result
}

# the settling time constant in s of given units at one supply
proc yardsizer::sc_lowpass_switches_tau {inputs values units} {
    set levels [sc_lowpass_levels $inputs]
    set farads [sc_lowpass_group_farads $inputs]
    set tau 0.0
    dict for {group count} $units {
        set tau [expr {$tau + [sc_lowpass_unit_ohms $values $levels $group] * [dict get $farads $group] / $count}]
    }
    return $tau
}

# the sc_lowpass entry of sizes.json
proc yardsizer::sc_lowpass_json {result} {
    return [json::write object \
        units [json_dict [dict get $result units] 1] \
        ohms [json_dict [dict get $result ohms] 1] \
        tau_ns [dict get $result tau_ns] \
        tau_nominal_ns [dict get $result tau_nominal_ns] \
        phase_ns [dict get $result phase_ns] \
        taus [dict get $result taus]]
}
