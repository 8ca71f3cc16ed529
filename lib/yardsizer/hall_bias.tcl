# Hall bias sizing

namespace eval yardsizer {
    # targets of the hall_bias sizing: figure, sense, unit
    variable hall_bias_targets {
        ratio_pct   max %
        headroom    min V
        cr_cx       max {}
        gm_cg       max 1/s
        pm_deg      min deg
        ripple_db   min dB
        settle_taus min {}
    }
    # branches of the mirror: bottom and cascode device, and what loads them
    variable hall_bias_branches {
        MR MRC reference
        MO MOC hall
        MB MBC ibias
    }
    # finger counts tried for the cascode gate diode MPD
    variable hall_bias_diode_counts {1 2 3 4 6 8 12 16}
    # largest finger count of a MOS capacitor or a switch
    variable hall_bias_most_fingers 400
    variable hall_bias_most_switch 24
    # longest RF in um
    variable hall_bias_longest 5000.0
}

# read and check the sizing inputs of the hall_bias block of a case (a name or a path)
proc yardsizer::hall_bias_inputs {name} {
    variable hall_bias_targets
    set case [read_case $name]
    set path [dict get $case path]
    set block [hall_bias_block $name]
    foreach key {plate_resistance supply_low} {
        if {![dict exists $case $key]} { error "$path: missing key '$key'" }
    }
    foreach key {phases amplifier targets roles switches} {
        if {![dict exists $block $key]} { error "$path: hall_bias has no '$key'" }
        if {[catch {dict size [dict get $block $key]}]} {
            error "$path: hall_bias $key is not a list of keys and values"
        }
    }

    # check the clock generator's timing
    foreach key {gap advance} {
        if {![dict exists $block phases $key]} { error "$path: hall_bias phases have no '$key'" }
        set range [dict get $block phases $key]
        if {[llength $range] != 2} { error "$path: hall_bias phases $key must be a least and a greatest value in ns, not '$range'" }
        lassign $range low high
        if {![string is double -strict $low] || ![string is double -strict $high] || $low < 0 || $high < $low} {
            error "$path: hall_bias phases $key must be two rising values in ns, not '$range'"
        }
    }

    # check the loop amplifier's figures
    foreach key {gain offset balance} {
        if {![dict exists $block amplifier $key]} { error "$path: hall_bias amplifier has no '$key'" }
        set value [dict get $block amplifier $key]
        if {![string is double -strict $value] || ($key ne "offset" && $value <= 0)} {
            error "$path: hall_bias amplifier $key '$value' is not a valid number"
        }
    }

    # check the targets and their margins
    set known [lmap {figure sense unit} $hall_bias_targets {set figure}]
    foreach figure $known {
        if {![dict exists $block targets $figure]} { error "$path: hall_bias targets have no '$figure'" }
    }
    dict for {figure value} [dict get $block targets] {
        if {$figure ni $known} { error "$path: hall_bias target '$figure' is unknown" }
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: hall_bias target $figure must be a positive number, not '$value'"
        }
    }
    if {[dict exists $block margins]} {
        if {[catch {dict size [dict get $block margins]}]} { error "$path: hall_bias margins is not a list of keys and values" }
        dict for {figure value} [dict get $block margins] {
            if {$figure ni $known} { error "$path: hall_bias margin of unknown target '$figure'" }
            if {![string is double -strict $value] || $value < 0} {
                error "$path: hall_bias margin $figure must be a number of at least 0, not '$value'"
            }
        }
    }

    # check the roles and switches
    foreach {group names} {roles {mirror casc cbias cx cg cf} switches {swn swp swg}} {
        foreach role $names {
            if {![dict exists $block $group $role]} { error "$path: hall_bias $group have no '$role'" }
            set spec [dict get $block $group $role]
            if {[catch {dict size $spec}]} { error "$path: hall_bias $role is not a list of keys and values" }
            foreach key {device l finger} {
                if {![dict exists $spec $key]} { error "$path: hall_bias $role has no '$key'" }
            }
            if {[catch {gmid_device_name [dict get $spec device]} message]} {
                error "$path: hall_bias $role: $message"
            }
            set lengths [dict get $spec l]
            if {$role ne "mirror" && [llength $lengths] != 1} {
                error "$path: hall_bias $role takes one length, not '$lengths'"
            }
            if {![llength $lengths]} { error "$path: hall_bias $role has no length" }
            foreach value [concat $lengths [list [dict get $spec finger]]] {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$path: hall_bias $role size '$value' is not a positive number of um"
                }
            }
        }
    }
    foreach role {mirror casc} {
        set value [expr {[dict exists $block roles $role gm_id] ? [dict get $block roles $role gm_id] : ""}]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: hall_bias $role needs a positive gm_id, not '$value'"
        }
    }
    set count [expr {[dict exists $block roles cf m] ? [dict get $block roles cf m] : ""}]
    if {![string is integer -strict $count] || $count < 1} {
        error "$path: hall_bias cf needs a positive finger count m, not '$count'"
    }
    return [dict merge $block [dict create case $case path $path]]
}

# a target with its margin, which covers the error of the prediction
proc yardsizer::hall_bias_limit {inputs figure} {
    variable hall_bias_targets
    set sense [lindex $hall_bias_targets [expr {[lsearch -exact $hall_bias_targets $figure] + 1}]]
    set limit [dict get $inputs targets $figure]
    set margin 0.0
    if {[dict exists $inputs margins $figure]} { set margin [dict get $inputs margins $figure] }
    return [expr {$sense eq "min" ? double($limit) + $margin : double($limit) - $margin}]
}

# res_xhigh_po of width and length in um at a res corner, in ohms. The kit
# gives the body a temperature coefficient, but ngspice applies none to it,
# because the instance sets its resistance by an expression; the sign-off
# runs in ngspice, so no temperature term is used here either. The voltage
# terms of the model are left out.
proc yardsizer::xhigh_resistance {kit width length rc} {
    if {$rc ni {nom high low}} { error "unknown res corner '$rc' (nom, high, low)" }
    if {!($width > 0.3) || !($length > 0.0592)} { error "res_xhigh_po size $width x $length um is out of range" }
    set file parameters_res_$rc.spice
    set sheet [kit_param $kit $file sw_sky130_fd_pr__res_xhigh_po_rs]
    set heads [kit_param $kit $file sw_poly_head_res]
    set effective [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0.0)}]
    set body [expr {$sheet * ($length - 0.0592) / $effective}]
    set head [expr {$heads * 188.2 / ($effective + 1.41)}]
    return [expr {$body + 2.0 * $head}]
}

# the length in um, to 0.01 um, of a 0.35 um res_xhigh_po of at least ohms at the nominal corner
proc yardsizer::xhigh_0p35_length {kit ohms} {
    set one [xhigh_resistance $kit 0.35 1.0 nom]
    set two [xhigh_resistance $kit 0.35 2.0 nom]
    set length [expr {1.0 + ($ohms - $one) / ($two - $one)}]
    return [expr {max(0.5, ceil($length * 100.0 - 1e-6) / 100.0)}]
}

# every corner of the predictions: name, table corner, rc setting, temperature
proc yardsizer::hall_bias_corners {} {
    set result {}
    foreach entry [prediction_corners] {
        lassign $entry name tables rc
        lassign [corner $tables] process temp
        lappend result [list $name $tables $rc $temp]
    }
    return $result
}

# the SC resistor in F at a cap corner
proc yardsizer::hall_bias_cr {inputs rc} {
    set case [dict get $inputs case]
    return [expr {[dict get $case counts resistor] * [unit_cap [dict get $case kit] [dict get $case unit_side] $rc]}]
}

# fingers of the mirror unit for a current at the role's gm/ID and length
proc yardsizer::hall_bias_fingers {tables spec l current} {
    set point [gmid_at [table_of $tables tt [dict get $spec device] [dict get $spec finger]] $l gm_id [dict get $spec gm_id]]
    return [expr {max(1, round($current / ([dict get $point id_w] * [dict get $spec finger])))}]
}

# the mirror and its cascodes for one unit length, at the design current of the fast clock
proc yardsizer::hall_bias_mirror {inputs tables l} {
    set case [dict get $inputs case]
    set ratio [dict get $case counts mirror]
    set current [expr {[hall_bias_cr $inputs nom] * [dict get $case reference] * [lindex [dict get $inputs clocks] 0]}]
    set mirror [dict get $inputs roles mirror]
    set casc [dict get $inputs roles casc]
    set unit [hall_bias_fingers $tables $mirror $l $current]
    set cascode [hall_bias_fingers $tables $casc [dict get $casc l] $current]
    set devices {}
    foreach {name spec length count share} [list \
            MR $mirror $l $unit 1 MRC $casc [dict get $casc l] $cascode 1 \
            MB $mirror $l $unit 1 MBC $casc [dict get $casc l] $cascode 1 \
            MO $mirror $l [expr {$ratio * $unit}] $ratio MOC $casc [dict get $casc l] [expr {$ratio * $cascode}] $ratio] {
        dict set devices $name [dict create type [dict get $spec device] w [dict get $spec finger] \
            l $length m $count share $share current [expr {$share * $current}]]
    }
    return $devices
}

# the devices with the branch currents of one reference current
proc yardsizer::hall_bias_scaled {devices iref} {
    dict for {name device} $devices {
        if {![dict exists $device share]} { continue }
        dict set devices $name current [expr {[dict get $device share] * $iref}]
    }
    return $devices
}

# 3-sigma error in % of the Hall mirror's ratio, from the kit's threshold
# mismatch of the reference unit and the M output units
proc yardsizer::hall_bias_ratio_error {kit tables devices corner vsd} {
    set unit [dict get $devices MR]
    set out [dict get $devices MO]
    set point [device_point $tables $corner $unit $vsd]
    set finger [vth_sigma $kit [dict get $unit type] [dict get $unit w] [dict get $unit l]]
    set sigma [expr {$finger * sqrt(1.0 / [dict get $unit m] + 1.0 / [dict get $out m])}]
    return [expr {300.0 * [dict get $point gm_id] * $sigma}]
}

# the cascode gate diode MPD fed by RPC: its source-gate voltage and current
proc yardsizer::hall_bias_diode {tables corner diode ohms supply} {
    set vsg 0.8
    for {set pass 0} {$pass < 8} {incr pass} {
        set current [expr {($supply - $vsg) / $ohms}]
        if {$current <= 0} { error "MPD has no current at $corner, $supply V" }
        dict set diode current $current
        set next [dict get [device_point $tables $corner $diode $vsg] vgs]
        if {abs($next - $vsg) < 1e-5} { break }
        set vsg $next
    }
    return [list $next $current]
}

# the load voltage of each branch at one reference current
proc yardsizer::hall_bias_loads {inputs iref} {
    set case [dict get $inputs case]
    return [dict create reference [dict get $case reference] \
        hall [expr {[dict get $case counts mirror] * $iref * [dict get $case plate_resistance]}] \
        ibias [dict get $inputs ibias_load]]
}

# the mirror branches with the cascode gate at vpc: voltages and the margin
# above saturation of every bottom and cascode device
proc yardsizer::hall_bias_branches {inputs tables devices corner supply vpc iref} {
    variable hall_bias_branches
    set devices [hall_bias_scaled $devices $iref]
    set loads [hall_bias_loads $inputs $iref]
    set result {}
    foreach {bottom cascode load} $hall_bias_branches {
        set vsd 0.3
        for {set pass 0} {$pass < 6} {incr pass} {
            set drain [expr {$supply - $vsd - [dict get $loads $load]}]
            set point [device_point $tables $corner [dict get $devices $cascode] $drain $vsd]
            set next [expr {$supply - $vpc - [dict get $point vgs]}]
            if {abs($next - $vsd) < 1e-4} { break }
            set vsd $next
        }
        set vsd $next
        set drain [expr {$supply - $vsd - [dict get $loads $load]}]
        set low [device_point $tables $corner [dict get $devices $bottom] $vsd]
        set high [device_point $tables $corner [dict get $devices $cascode] $drain $vsd]
        dict set result $bottom [dict create vsd $vsd vdsat [dict get $low vdsat] \
            margin [expr {$vsd - [dict get $low vdsat]}] vsg [dict get $low vgs] \
            gm_id [dict get $low gm_id] cgg [dict get $low cgg]]
        dict set result $cascode [dict create vsd $drain vdsat [dict get $high vdsat] \
            margin [expr {$drain - [dict get $high vdsat]}] vsg [dict get $high vgs]]
    }
    return $result
}

# the reference current of the headroom checks at one corner and clock: k of 1
proc yardsizer::hall_bias_nominal_iref {inputs rc clock} {
    return [expr {[hall_bias_cr $inputs $rc] * [dict get $inputs case reference] * $clock}]
}

# a resistor at a res corner over its nominal value, for a length near length
proc yardsizer::hall_bias_res_factor {kit rc {length 100.0}} {
    return [expr {[xhigh_resistance $kit 0.35 $length $rc] / [xhigh_resistance $kit 0.35 $length nom]}]
}

# MPD fingers and RPC: the pair that keeps the most voltage above saturation in
# the worst device at the low supply, every corner and both clocks
proc yardsizer::hall_bias_cascode_bias {inputs tables devices} {
    variable hall_bias_diode_counts
    set case [dict get $inputs case]
    set kit [dict get $case kit]
    set supply [dict get $case supply_low]
    set spec [dict get $inputs roles cbias]

    # window of the diode's source-gate voltage at each corner, before the margin
    set windows {}
    foreach entry [hall_bias_corners] {
        lassign $entry name tables_corner rc temp
        set low -1e9
        set high 1e9
        foreach clock [dict get $inputs clocks] {
            set iref [hall_bias_nominal_iref $inputs $rc $clock]
            set loads [hall_bias_loads $inputs $iref]
            set load [tcl::mathfunc::max {*}[dict values $loads]]
            set scaled [hall_bias_scaled $devices $iref]
            set vsd 0.35
            set drain [expr {$supply - $vsd - $load}]
            set cascode [device_point $tables $tables_corner [dict get $scaled MRC] $drain $vsd]
            set bottom [device_point $tables $tables_corner [dict get $scaled MR] $vsd]
            set low [expr {max($low, [dict get $cascode vgs] + [dict get $bottom vdsat])}]
            set high [expr {min($high, [dict get $cascode vgs] + $supply - $load - [dict get $cascode vdsat])}]
        }
        lappend windows [list $tables_corner [hall_bias_res_factor $kit $rc] $low $high]
    }

    # for each diode size, the greatest margin at which one resistance fits every corner
    set best {}
    foreach count $hall_bias_diode_counts {
        set diode [dict create type [dict get $spec device] w [dict get $spec finger] l [dict get $spec l] m $count current 1e-6]
        set low -0.3
        set high 0.5
        set found ""
        for {set step 0} {$step < 12} {incr step} {
            set margin [expr {($low + $high) / 2.0}]
            set range [hall_bias_diode_range $tables $diode $windows $margin $supply]
            if {[llength $range]} {
                set low $margin
                set found [list $margin [expr {sqrt([lindex $range 0] * [lindex $range 1])}]]
            } else {
                set high $margin
            }
        }
        if {$found eq ""} { continue }
        if {$best eq "" || [lindex $found 0] > [lindex $best 1] + 1e-3} {
            set best [list $count {*}$found]
        }
    }
    if {$best eq ""} {
        error "target headroom not met: no MPD of $hall_bias_diode_counts fingers and no RPC bias the cascodes at every corner"
    }
    lassign $best count margin ohms
    set length [xhigh_0p35_length $kit $ohms]
    dict set devices MPD [dict create type [dict get $spec device] w [dict get $spec finger] l [dict get $spec l] m $count current 0.0]
    return [list $devices $length]
}

# the range of RPC at tt and 27 C that puts the diode's source-gate voltage
# inside every corner's window less a margin, or {} when there is none
proc yardsizer::hall_bias_diode_range {tables diode windows margin supply} {
    set least 0.0
    set most 1e12
    set width [expr {[dict get $diode w] * [dict get $diode m]}]
    foreach window $windows {
        lassign $window corner factor low high
        set low [expr {$low + $margin}]
        set high [expr {$high - $margin}]
        if {$low > $high} { return {} }
        set table [table_of $tables $corner [dict get $diode type] [dict get $diode w]]
        foreach {vsg bound} [list $high least $low most] {
            set vds [expr {min(1.2, max(0.1, $vsg))}]
            if {[catch {gmid_at $table [dict get $diode l] vgs $vsg $vds} point]} { return {} }
            set ohms [expr {($supply - $vsg) / ([dict get $point id_w] * $width) / $factor}]
            if {$bound eq "least"} {
                set least [expr {max($least, $ohms)}]
            } else {
                set most [expr {min($most, $ohms)}]
            }
        }
    }
    if {$least > $most} { return {} }
    return [list $least $most]
}

# the cascode gate and the branches at one corner, supply and reference current
proc yardsizer::hall_bias_bias_point {inputs tables devices rpc entry supply iref} {
    lassign $entry name tables_corner rc temp
    set kit [dict get $inputs case kit]
    set ohms [xhigh_resistance $kit 0.35 $rpc $rc]
    lassign [hall_bias_diode $tables $tables_corner [dict get $devices MPD] $ohms $supply] vsg current
    set vpc [expr {$supply - $vsg}]
    set branches [hall_bias_branches $inputs $tables $devices $tables_corner $supply $vpc $iref]
    return [dict create vpc $vpc diode_ua [expr {$current * 1e6}] branches $branches]
}

# the margin above saturation of every device at the low supply, every corner and both clocks
proc yardsizer::hall_bias_headroom {inputs tables devices rpc} {
    set supply [dict get $inputs case supply_low]
    set margins {}
    foreach entry [hall_bias_corners] {
        set rc [lindex $entry 2]
        foreach clock [dict get $inputs clocks] {
            set iref [hall_bias_nominal_iref $inputs $rc $clock]
            set point [hall_bias_bias_point $inputs $tables $devices $rpc $entry $supply $iref]
            dict for {device values} [dict get $point branches] {
                dict set margins "$device [lindex $entry 0] [format %g $clock] Hz" [dict get $values margin]
            }
        }
    }
    return $margins
}

# write and run the switch decks, one per process corner, or read the results
# of an earlier run of the same deck; return corner -> supply -> conductance
# and gate capacitance of one finger of each switch
proc yardsizer::hall_bias_switch_runs {inputs {jobs 2}} {
    variable root
    set case [dict get $inputs case]
    set lib [model_lib [dict get $case kit]]
    set reference [dict get $case reference]
    set supplies [list [dict get $case supply_low] [dict get $case supply]]
    set runs {}
    set results {}
    foreach name [corner_names] {
        lassign [corner $name] process temp
        set dir [file join $root build switches $name]
        set deck [hall_bias_switch_deck $lib $process $temp [dict get $inputs switches] $reference $supplies]
        set path [file join $dir deck.sp]
        set log [file join $dir log.txt]
        if {[file exists $path] && [file exists $log] && [read_text $path] eq $deck
                && ![catch {hall_bias_switch_read $log $supplies} values]} {
            dict set results $name $values
            continue
        }
        file mkdir $dir
        file delete -force $log
        gmid_write_file [file join $dir .spiceinit] [gmid_spiceinit]
        gmid_write_file $path $deck
        lappend runs [dict create name "switches $name" dir $dir corner $name outputs {log.txt}]
    }
    if {[llength $runs]} {
        set done [gmid_run_decks $runs $jobs 0]
        foreach run $runs {
            set problem [dict get $done [dict get $run name] problem]
            if {$problem ne ""} { error "[dict get $run name]: $problem (see [dict get $run dir])" }
            dict set results [dict get $run corner] \
                [hall_bias_switch_read [file join [dict get $run dir] log.txt] $supplies]
        }
    }
    return $results
}

proc yardsizer::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the deck of one corner: each switch finger on, with 20 mV across it at the
# level it passes when the packet settles (VREF on the top plate, VSS on the bottom)
proc yardsizer::hall_bias_switch_deck {lib process temp switches reference supplies} {
    set lines [list "* yardsizer hall_bias switches: process $process, $temp C" \
        ".lib \"$lib\" $process" ".temp $temp" "" "vdd on 0 [lindex $supplies 0]"]
    set levels [dict create swn $reference swp $reference swg 0.0]
    dict for {role spec} $switches {
        set device sky130_fd_pr__[gmid_device_name [dict get $spec device]]
        set kind [string index [gmid_device_name [dict get $spec device]] 0]
        set level [dict get $levels $role]
        set source [expr {$role eq "swg" ? 0.0 : $level - 0.01}]
        set drain [expr {$source + 0.02}]
        lappend lines "v${role}d ${role}d 0 $drain" "v${role}s ${role}s 0 $source"
        set gate [expr {$kind eq "n" ? "on" : "0"}]
        set bulk [expr {$kind eq "n" ? "0" : "on"}]
        lappend lines "x$role ${role}d $gate ${role}s $bulk $device w=[dict get $spec finger] l=[dict get $spec l]"
    }
    lappend lines "" ".control" "set num_threads=1" "foreach supply $supplies" "alter vdd dc = \$supply" "op" "echo \"supply \$supply\""
    dict for {role spec} $switches {
        set device sky130_fd_pr__[gmid_device_name [dict get $spec device]]
        lappend lines "let g$role = -i(v${role}d)/0.02" "let c$role = @m.x$role.m$device\[cgg\]" "print g$role c$role"
    }
    lappend lines "end" ".endc" ".end"
    return [join $lines \n]\n
}

# read the conductances and gate capacitances that a switch deck printed
proc yardsizer::hall_bias_switch_read {log supplies} {
    set result {}
    dict for {supply part} [supply_parts $log $supplies] {
        foreach role {swn swp swg} {
            foreach kind {g c} {
                if {![regexp -line "^$kind$role = (\\S+)" $part -> value] || ![gmid_finite $value] || $value <= 0} {
                    error "$log: no positive $kind$role at $supply V"
                }
                dict set result [format %g $supply] $role $kind $value
            }
        }
    }
    return $result
}

# the part of a switch log that each supply printed, from its 'supply' line
# to the next
proc yardsizer::supply_parts {log supplies} {
    set text [read_text $log]
    set parts {}
    foreach supply $supplies {
        set start [string first "supply $supply\n" $text]
        if {$start < 0} { error "$log: no results at $supply V" }
        set end [string first "\nsupply " $text [expr {$start + 1}]]
        if {$end < 0} { set end [string length $text] }
        dict set parts $supply [string range $text $start $end]
    }
    return $parts
}

# switch fingers: the least gate area whose series on-resistance, top
# transmission gate and bottom switch, times Cr at the MiM high corner fits
# the settling target at ss, -40 C and the low supply
proc yardsizer::hall_bias_switches {inputs runs} {
    variable hall_bias_most_switch
    set case [dict get $inputs case]
    set supply [format %g [dict get $case supply_low]]
    set cr [hall_bias_cr $inputs high]
    set fast [lindex [dict get $inputs clocks] 0]
    set limit [hall_bias_limit $inputs settle_taus]
    set allowed [expr {1.0 / (2.0 * $fast * $limit * $cr)}]
    set values [dict get $runs ss_cold $supply]
    set area {}
    foreach role {swn swp swg} {
        set spec [dict get $inputs switches $role]
        dict set area $role [expr {[dict get $spec finger] * [dict get $spec l]}]
    }
    set best {}
    set least ""
    for {set n 1} {$n <= $hall_bias_most_switch} {incr n} {
        for {set p 1} {$p <= $hall_bias_most_switch} {incr p} {
            set top [expr {1.0 / ($n * [dict get $values swn g] + $p * [dict get $values swp g])}]
            for {set g 1} {$g <= $hall_bias_most_switch} {incr g} {
                set ohms [expr {$top + 1.0 / ($g * [dict get $values swg g])}]
                if {$least eq "" || $ohms < $least} { set least $ohms }
                if {$ohms > $allowed} { continue }
                set gates [expr {$n * [dict get $area swn] + $p * [dict get $area swp] + $g * [dict get $area swg]}]
                if {$best eq "" || $gates < [lindex $best 0] - 1e-9
                        || (abs($gates - [lindex $best 0]) <= 1e-9 && $ohms < [lindex $best 1])} {
                    set best [list $gates $ohms $n $p $g]
                }
            }
        }
    }
    if {$best eq ""} {
        error [format "target settle_taus >= %.4g not met: best %.4g at ss_cold %s V with %d fingers of each switch" \
            $limit [expr {1.0 / (2.0 * $fast * $least * $cr)}] $supply $hall_bias_most_switch]
    }
    lassign $best gates ohms n p g
    return [dict create swn $n swp $p swg $g ohms $ohms taus [expr {1.0 / (2.0 * $fast * $ohms * $cr)}]]
}

# series on-resistance of the top gate and the bottom switch at one corner and supply
proc yardsizer::hall_bias_switch_ohms {runs counts corner supply} {
    if {![dict exists $runs $corner [format %g $supply]]} {
        error "no switch results at corner '$corner' and [format %g $supply] V"
    }
    set values [dict get $runs $corner [format %g $supply]]
    set top [expr {1.0 / ([dict get $counts swn] * [dict get $values swn g] + [dict get $counts swp] * [dict get $values swp g])}]
    return [expr {$top + 1.0 / ([dict get $counts swg] * [dict get $values swg g])}]
}

# gate capacitance of one finger of a MOS capacitor at a gate voltage; the
# tables hold VDS of 0.1 V at least, which stands for the capacitor's 0 V
proc yardsizer::hall_bias_cap_finger {tables corner spec vgs} {
    set point [gmid_at [table_of $tables $corner [dict get $spec device] [dict get $spec finger]] \
        [dict get $spec l] vgs $vgs 0.1 0.0]
    return [expr {[dict get $point cgg_w] * [dict get $spec finger]}]
}

# CX: the fewest fingers that keep Cr at the MiM high corner over CX within
# the target at every corner, with X at VREF
proc yardsizer::hall_bias_cx {inputs tables} {
    variable hall_bias_most_fingers
    set spec [dict get $inputs roles cx]
    set reference [dict get $inputs case reference]
    set least ""
    foreach corner [corner_names] {
        set finger [hall_bias_cap_finger $tables $corner $spec $reference]
        if {$least eq "" || $finger < $least} { set least $finger }
    }
    set cr [hall_bias_cr $inputs high]
    set limit [hall_bias_limit $inputs cr_cx]
    set count [expr {int(ceil($cr / ($limit * $least) - 1e-9))}]
    if {$count > $hall_bias_most_fingers} {
        error [format "target cr_cx <= %.4g not met: best %.4g with %d fingers of CX" \
            $limit [expr {$cr / ($hall_bias_most_fingers * $least)}] $hall_bias_most_fingers]
    }
    return $count
}

# transconductance of loop_amp, 2/(RD + 2/gm1), with the tail current of its
# own bias: RB and RN from VDD into the diode MBN, copied by the tails
proc yardsizer::hall_bias_amplifier_gm {inputs tables tables_corner rc supply} {
    set case [dict get $inputs case]
    set kit [dict get $case kit]
    if {![dict exists $case loop_amp]} { error "[dict get $inputs path]: no loop_amp block" }
    set block [dict get $case loop_amp]
    foreach role {pair tail nbias} {
        if {![dict exists $block sizes $role]} { error "[dict get $inputs path]: loop_amp sizes have no '$role'" }
    }
    set ohms {}
    foreach resistor {rb rn rd} {
        if {![dict exists $block resistors $resistor]} { error "[dict get $inputs path]: loop_amp resistors have no '$resistor'" }
        dict set ohms $resistor [xhigh_resistance $kit 0.35 [dict get $block resistors $resistor] $rc]
    }
    set diode [dict merge [dict get $block sizes nbias] {type nfet_01v8 current 1e-7}]
    set vgs 0.6
    for {set pass 0} {$pass < 8} {incr pass} {
        set current [expr {($supply - $vgs) / ([dict get $ohms rb] + [dict get $ohms rn])}]
        dict set diode current $current
        set vgs [dict get [device_point $tables $tables_corner $diode $vgs] vgs]
    }
    set tail [dict get $block sizes tail]
    set share [expr {double([dict get $tail w] * [dict get $tail m]) / ([dict get $diode w] * [dict get $diode m])}]
    set pair [dict merge [dict get $block sizes pair] [dict create type nfet_01v8 current [expr {$current * $share}]]]
    set source 0.4
    for {set pass 0} {$pass < 3} {incr pass} {
        set point [device_point $tables $tables_corner $pair 0.9 $source]
        set source [expr {[dict get $case reference] - [dict get $point vgs]}]
    }
    return [expr {2.0 / ([dict get $ohms rd] + 2.0 / [dict get $point gm])}]
}

# k of the sawtooth at X: Iref*T over Cr times the mean of X, for r = Cr/CX,
# the period, the window in which the top plate is on X, and the settling
# time constant of the packet. Sharing moves X to X*CX/(CX+Cr) through the
# switches, X ramps at Iref/(CX+Cr) in the window and at Iref/CX outside it,
# and Cr leaves with the voltage across it when the top switch opens.
proc yardsizer::hall_bias_k_wave {r period window tau} {
    if {!($r > 0) || !($period > 0) || !($window > 0) || $window >= $period || $tau < 0} {
        error "k of the sawtooth: r $r, period $period, window $window and tau $tau are out of range"
    }
    set cx 1.0
    set cr $r
    set iref 1.0
    set settled [expr {$tau > 0 ? exp(-$window / $tau) : 0.0}]
    set steady [expr {$iref * $tau / $cx}]
    set start [expr {$iref * ($window + ($period - $window) * (1.0 + $r)) / ($cr * (1.0 - $settled)) + $steady}]
    set error [expr {$steady + ($start - $steady) * $settled}]
    set open [expr {($cx * $start + $iref * $window + $cr * $error) / ($cx + $cr)}]
    set inside [expr {($cx * $start * $window + $iref * $window * $window / 2.0 \
        + $cr * ($steady * $window + ($start - $steady) * $tau * (1.0 - $settled))) / ($cx + $cr)}]
    set outside [expr {$open * ($period - $window) + $iref * ($period - $window) ** 2 / (2.0 * $cx)}]
    set mean [expr {($inside + $outside) / $period}]
    return [expr {$iref * $period / ($cr * $mean)}]
}

# the window of the top plate on X: half a period less the gap and the advance
proc yardsizer::hall_bias_window {clock gap advance} {
    set window [expr {0.5 / $clock - ($gap + $advance) * 1e-9}]
    if {$window <= 0} { error "the gap and advance leave no phase-2 window at [format %g $clock] Hz" }
    return $window
}

# crossover in Hz and phase margin in degrees of the loop
# T(s) = gm_a/(s*C_G) * A/(1 + s/wp), less the half-period sampling delay
proc yardsizer::hall_bias_loop {integrator gain pole clock} {
    variable pi
    set k [expr {$integrator * $gain}]
    set square [expr {$pole * $pole / 2.0 * (-1.0 + sqrt(1.0 + 4.0 * $k * $k / ($pole * $pole)))}]
    set crossover [expr {sqrt($square)}]
    set margin [expr {90.0 - atan($crossover / $pole) * 180.0 / $pi - $crossover / (2.0 * $clock) * 180.0 / $pi}]
    return [list [expr {$crossover / (2.0 * $pi)}] $margin]
}

# what the loop sees at one corner, supply and clock, apart from CG
proc yardsizer::hall_bias_point {inputs tables sized entry supply clock} {
    lassign $entry name tables_corner rc temp
    set case [dict get $inputs case]
    set reference [dict get $case reference]
    set devices [dict get $sized devices]
    set cr [hall_bias_cr $inputs $rc]
    set cx [expr {[dict get $sized cx m] * [hall_bias_cap_finger $tables $tables_corner [dict get $inputs roles cx] $reference]}]

    # k from the sawtooth, the packet's settling and the amplifier's offset
    set switch_corner [expr {$rc eq "nom" ? $tables_corner : "tt"}]
    set ohms [hall_bias_switch_ohms [dict get $sized runs] [dict get $sized switches] $switch_corner $supply]
    set tau [expr {$ohms * $cr * $cx / ($cr + $cx)}]
    set gap [expr {([lindex [dict get $inputs phases gap] 0] + [lindex [dict get $inputs phases gap] 1]) / 2.0}]
    set advance [expr {([lindex [dict get $inputs phases advance] 0] + [lindex [dict get $inputs phases advance] 1]) / 2.0}]
    set wave [hall_bias_k_wave [expr {$cr / $cx}] [expr {1.0 / $clock}] [hall_bias_window $clock $gap $advance] $tau]
    set iref [expr {$wave * $cr * $reference * $clock}]
    set bias [hall_bias_bias_point $inputs $tables $devices [dict get $sized rpc] $entry $supply $iref]
    set unit [dict get $bias branches MR]
    set gate [expr {$supply - [dict get $unit vsg]}]
    set amplifier [dict get $inputs amplifier]
    set shift [expr {[dict get $amplifier offset] + ($gate - ($supply - [dict get $amplifier balance])) / [dict get $amplifier gain]}]
    set k [expr {$wave * (1.0 + $shift / $reference)}]
    set iref [expr {$k * $cr * $reference * $clock}]

    # loop terms
    set gm [hall_bias_amplifier_gm $inputs $tables $tables_corner $rc $supply]
    set gain [expr {[dict get $unit gm_id] * $k * $reference}]
    set pole [expr {$cr * $clock / $cx}]
    set cg_finger [hall_bias_cap_finger $tables $tables_corner [dict get $inputs roles cg] $gate]
    set cf_finger [hall_bias_cap_finger $tables $tables_corner [dict get $inputs roles cf] $gate]
    set ratio [dict get $case counts mirror]
    set output_gates [expr {($ratio + 1) * [dict get $unit cgg] + [dict get $inputs roles cf m] * $cf_finger}]
    return [dict create corner $name supply $supply clock $clock k $k wave $wave tau $tau ohms $ohms \
        iref $iref ih [expr {$ratio * $iref}] ibias $iref gate $gate cr $cr cx $cx gm_a $gm gain $gain \
        pole $pole gate_unit [dict get $unit cgg] cg_finger $cg_finger cf_finger $cf_finger \
        output_gates $output_gates rc $rc temp $temp]
}

# loop figures of one point with CG of count fingers. The filter resistor
# is short against the loop's time scale, so G carries the gates of the
# output branches and CF as well as CG and the gate of MR.
proc yardsizer::hall_bias_loop_figures {point count} {
    set cg [expr {$count * [dict get $point cg_finger] + [dict get $point gate_unit] + [dict get $point output_gates]}]
    set integrator [expr {[dict get $point gm_a] / $cg}]
    lassign [hall_bias_loop $integrator [dict get $point gain] [dict get $point pole] [dict get $point clock]] crossover margin
    return [dict create gm_cg $integrator ugf_khz [expr {$crossover / 1e3}] pm_deg $margin]
}

# CG: the fewest fingers that meet gm_a/CG and the phase margin at every point
proc yardsizer::hall_bias_cg {inputs points} {
    variable hall_bias_most_fingers
    set gm_limit [hall_bias_limit $inputs gm_cg]
    set pm_limit [hall_bias_limit $inputs pm_deg]
    set count 1
    foreach point $points {
        set need [expr {int(ceil(([dict get $point gm_a] / $gm_limit - [dict get $point gate_unit] \
            - [dict get $point output_gates]) / [dict get $point cg_finger]))}]
        set count [expr {max($count, $need)}]
    }
    for {} {$count <= $hall_bias_most_fingers} {incr count} {
        set pass 1
        foreach point $points {
            set figures [hall_bias_loop_figures $point $count]
            if {[dict get $figures pm_deg] < $pm_limit || [dict get $figures gm_cg] > $gm_limit} {
                set pass 0
                break
            }
        }
        if {$pass} { return $count }
    }
    set margins {}
    set rates {}
    foreach point $points {
        set figures [hall_bias_loop_figures $point $hall_bias_most_fingers]
        dict set margins [hall_bias_where $point] [dict get $figures pm_deg]
        dict set rates [hall_bias_where $point] [dict get $figures gm_cg]
    }
    lassign [worst $rates max] where value
    if {$value > $gm_limit} {
        error [format "target gm_cg <= %.4g 1/s not met: best %.4g 1/s at %s with %d fingers of CG" \
            $gm_limit $value $where $hall_bias_most_fingers]
    }
    lassign [worst $margins min] where value
    error [format "target pm_deg >= %.4g not met: best %.4g deg at %s with %d fingers of CG" \
        $pm_limit $value $where $hall_bias_most_fingers]
}

proc yardsizer::hall_bias_where {point} {
    return "[dict get $point corner] [format %g [dict get $point clock]] Hz [format %g [dict get $point supply]] V"
}

# ripple attenuation in dB of the RF/CF filter at the clock
proc yardsizer::hall_bias_ripple {ohms farads clock} {
    variable pi
    return [expr {10.0 * log10(1.0 + (2.0 * $pi * $clock * $ohms * $farads) ** 2)}]
}

# the capacitance at GF: CF of the case's finger count and the gates of the
# Hall and IBIAS branches, which are far larger
proc yardsizer::hall_bias_filter_farads {inputs point} {
    set units [expr {[dict get $inputs case counts mirror] + 1}]
    return [expr {[dict get $inputs roles cf m] * [dict get $point cf_finger] + $units * [dict get $point gate_unit]}]
}

# RF: the shortest resistor that attenuates the clock ripple at G by the
# target at every point
proc yardsizer::hall_bias_rf {inputs points} {
    variable pi
    variable hall_bias_longest
    set kit [dict get $inputs case kit]
    set limit [hall_bias_limit $inputs ripple_db]
    set length 0.5
    foreach point $points {
        set farads [hall_bias_filter_farads $inputs $point]
        set ohms [expr {sqrt(10.0 ** ($limit / 10.0) - 1.0) / (2.0 * $pi * [dict get $point clock] * $farads)}]
        set factor [hall_bias_res_factor $kit [dict get $point rc]]
        set length [expr {max($length, [xhigh_0p35_length $kit [expr {$ohms / $factor}]])}]
    }

    # lengthen in steps of 0.01 um until every point meets the target
    set length [expr {min($length, $hall_bias_longest)}]
    for {set step 0} {$step < 1000 && $length <= $hall_bias_longest} {incr step} {
        set least ""
        foreach point $points {
            set ohms [xhigh_resistance $kit 0.35 $length [dict get $point rc]]
            set value [hall_bias_ripple $ohms [hall_bias_filter_farads $inputs $point] [dict get $point clock]]
            if {$least eq "" || $value < $least} { set least $value }
        }
        if {$least >= $limit} { return $length }
        set length [expr {$length + 0.01}]
    }
    error [format "target ripple_db >= %.4g not met: best %.4g dB with RF of %.2f um" $limit $least \
        [expr {min($length, $hall_bias_longest)}]]
}

# size hall_bias from the tables; return the sizes, the predictions and the worst figures
proc yardsizer::hall_bias_size {name tables {verbose 1}} {
    variable hall_bias_targets
    set inputs [hall_bias_inputs $name]
    set case [dict get $inputs case]
    set kit [dict get $case kit]
    set supply_low [dict get $case supply_low]
    set clocks [dict get $inputs clocks]

    # mirror unit: the least gate area whose ratio error meets the target
    set limit [hall_bias_limit $inputs ratio_pct]
    set options {}
    foreach l [dict get $inputs roles mirror l] {
        set devices [hall_bias_mirror $inputs $tables $l]
        set unit [dict get $devices MR]
        lappend options [list [expr {[dict get $unit w] * $l * [dict get $unit m]}] $l $devices]
    }
    set chosen ""
    set best ""
    set report {}
    foreach option [lsort -real -index 0 $options] {
        lassign $option area l devices
        # judge the ratio at the case's clock, where the yield row runs
        set clock [lindex $clocks 0]
        set scaled [hall_bias_scaled $devices [hall_bias_nominal_iref $inputs nom $clock]]
        set error [hall_bias_ratio_error $kit $tables $scaled tt 0.35]
        set where [format %g $clock]
        lappend report [list $l [dict get $devices MR m] $area $error $where]
        if {$best eq "" || $error < [lindex $best 0]} { set best [list $error $l $where] }
        if {$error > $limit} { continue }

        # cascode gate and the headroom it leaves
        lassign [hall_bias_cascode_bias $inputs $tables $devices] devices rpc
        set headroom [hall_bias_headroom $inputs $tables $devices $rpc]
        set chosen [list $l $devices $rpc $headroom]
        break
    }
    if {$verbose} {
        puts "hall_bias mirror unit: 3-sigma ratio error of the Hall mirror at tt, $supply_low V (kit threshold mismatch)"
        puts [format "  %6s %4s %9s %10s %8s" l m area_um2 error_pct clock]
        foreach row $report {
            puts [format "  %6s %4d %9.1f %10.3f %8s" {*}$row]
        }
    }
    if {$chosen eq ""} {
        lassign $best value l where
        error [format "target ratio_pct <= %.4g %% not met: best %.4g %% at tt %s V %s Hz (mirror l %s)" \
            $limit $value $supply_low $where $l]
    }
    lassign $chosen l devices rpc headroom
    set limit [hall_bias_limit $inputs headroom]
    lassign [worst $headroom min] where margin
    if {$verbose} {
        puts [format "hall_bias cascode gate: MPD %d fingers, RPC %.2f um; least VSD - vdsat %.3f V in %s at %s %s V" \
            [dict get $devices MPD m] $rpc $margin [lindex $where 0] [lrange $where 1 end] $supply_low]
    }
    if {$margin < $limit} {
        error [format "target headroom >= %.4g V not met: best %.4g V in %s at %s %s V (MPD %d fingers, RPC %.2f um)" \
            $limit $margin [lindex $where 0] [lrange $where 1 end] $supply_low [dict get $devices MPD m] $rpc]
    }

    # switches, CX, then the loop at every corner, supply and clock
    set runs [hall_bias_switch_runs $inputs]
    set switches [hall_bias_switches $inputs $runs]
    set cx [hall_bias_cx $inputs $tables]
    set sized [dict create devices $devices rpc $rpc runs $runs switches $switches cx [dict create m $cx]]
    set points {}
    foreach entry [hall_bias_corners] {
        foreach supply [list $supply_low [dict get $case supply]] {
            foreach clock $clocks {
                lappend points [hall_bias_point $inputs $tables $sized $entry $supply $clock]
            }
        }
    }
    set cg [hall_bias_cg $inputs $points]
    set rf [hall_bias_rf $inputs $points]

    # predictions and worst figures
    set predicted {}
    set figures {}
    foreach point $points {
        set loop [hall_bias_loop_figures $point $cg]
        set where [hall_bias_where $point]
        set cf [hall_bias_filter_farads $inputs $point]
        set ripple [hall_bias_ripple [xhigh_resistance $kit 0.35 $rf [dict get $point rc]] $cf [dict get $point clock]]
        set entry [dict create iref_ua [expr {[dict get $point iref] * 1e6}] ih_ua [expr {[dict get $point ih] * 1e6}] \
            ibias_ua [expr {[dict get $point ibias] * 1e6}] k [dict get $point k] \
            ugf_khz [dict get $loop ugf_khz] pm_deg [dict get $loop pm_deg] gm_cg [dict get $loop gm_cg] \
            ripple_db $ripple cr_cx [expr {[dict get $point cr] / [dict get $point cx]}] \
            tau_ns [expr {[dict get $point tau] * 1e9}]]
        dict set predicted $where $entry
        foreach figure {pm_deg gm_cg ripple_db} { dict set figures $figure $where [dict get $entry $figure] }
    }
    set cr_high [hall_bias_cr $inputs high]
    foreach corner [corner_names] {
        set value [expr {$cx * [hall_bias_cap_finger $tables $corner [dict get $inputs roles cx] [dict get $case reference]]}]
        dict set figures cr_cx "$corner, Cr at the MiM high corner" [expr {$cr_high / $value}]
    }
    dict set figures settle_taus "ss_cold $supply_low V, Cr at the MiM high corner" [dict get $switches taus]
    dict set figures headroom $headroom
    # The ratio target holds at the case's clock. The slower clock halves the
    # current and raises gm/ID, so its error is printed beside it.
    set ratio_errors {}
    foreach clock $clocks {
        set iref [hall_bias_nominal_iref $inputs nom $clock]
        set vsd [dict get [hall_bias_bias_point $inputs $tables $devices $rpc {tt tt nom 27} $supply_low $iref] branches MR vsd]
        dict set ratio_errors "tt $supply_low V [format %g $clock] Hz" \
            [hall_bias_ratio_error $kit $tables [hall_bias_scaled $devices $iref] tt $vsd]
    }
    if {$verbose} {
        dict for {where error} $ratio_errors {
            puts [format "hall_bias ratio error at %s: %.3f %%" $where $error]
        }
    }
    dict set figures ratio_pct [dict create [lindex [dict keys $ratio_errors] 0] [lindex [dict values $ratio_errors] 0]]
    set worst {}
    foreach {figure sense unit} $hall_bias_targets {
        lassign [worst [dict get $figures $figure] $sense] where value
        set limit [hall_bias_limit $inputs $figure]
        dict set worst $figure [dict create where $where value $value limit $limit sense $sense unit $unit \
            pass [meets $value $limit $sense]]
    }
    dict for {figure entry} $worst {
        if {![dict get $entry pass]} {
            error [format "target %s %s %.4g %s not met: best %.4g at %s" $figure \
                [expr {[dict get $entry sense] eq "min" ? ">=" : "<="}] [dict get $entry limit] \
                [dict get $entry unit] [dict get $entry value] [dict get $entry where]]
        }
    }

    # k at tt for each clock, written for the ih_clock bench
    set k {}
    foreach clock $clocks label {fast slow} {
        dict set k $label [dict get $predicted "tt [format %g $clock] Hz [format %g [dict get $case supply]] V" k]
    }

    # k at tt over the clockgen's range of gap and advance
    set spread {}
    foreach point $points {
        if {[dict get $point corner] ne "tt" || [dict get $point supply] != [dict get $case supply]} { continue }
        set clock [dict get $point clock]
        set r [expr {[dict get $point cr] / [dict get $point cx]}]
        set values {}
        foreach end {0 1} {
            set window [hall_bias_window $clock [lindex [dict get $inputs phases gap] $end] [lindex [dict get $inputs phases advance] $end]]
            lappend values [expr {[dict get $point k] / [dict get $point wave] \
                * [hall_bias_k_wave $r [expr {1.0 / $clock}] $window [dict get $point tau]]}]
        }
        dict set spread [format %g $clock] [lsort -real $values]
    }

    # sizes of every role in the form emit reads
    set sizes {}
    foreach {role device} {mirror MR casc MRC cbias MPD} {
        set entry [dict get $devices $device]
        dict set sizes $role [dict create w [dict get $entry w] l [dict get $entry l] m [dict get $entry m]]
    }
    foreach role {swn swp swg} {
        set spec [dict get $inputs switches $role]
        dict set sizes $role [dict create w [dict get $spec finger] l [dict get $spec l] m [dict get $switches $role]]
    }
    foreach {role count} [list cx $cx cg $cg cf [dict get $inputs roles cf m]] {
        set spec [dict get $inputs roles $role]
        dict set sizes $role [dict create w [dict get $spec finger] l [dict get $spec l] m $count]
    }
    set result [dict create sizes $sizes resistors [dict create rf $rf rpc $rpc] k $k k_range $spread \
        predicted $predicted worst $worst switch_ohms [dict get $switches ohms] points $points]
    if {$verbose} { hall_bias_print $inputs $result $runs }
    return $result
}

# print the chosen sizes, the predictions at the nominal supply and the worst figures
proc yardsizer::hall_bias_print {inputs result runs} {
    set case [dict get $inputs case]
    set supply [format %g [dict get $case supply]]
    set sizes [dict get $result sizes]
    puts "hall_bias sizes (um; the mirror and cascode are one unit, the Hall branch has [dict get $case counts mirror] of them)"
    dict for {role entry} $sizes {
        puts [format "  %-6s w %5s l %5s m %3s" $role [dict get $entry w] [dict get $entry l] [dict get $entry m]]
    }
    puts [format "  rf %.2f um, rpc %.2f um of res_xhigh_po_0p35" [dict get $result resistors rf] [dict get $result resistors rpc]]
    puts [format "  series switch resistance %.0f ohm at ss_cold %g V" [dict get $result switch_ohms] [dict get $case supply_low]]
    puts "hall_bias predictions at $supply V (k from the sawtooth at X with the clockgen gap and advance at mid range)"
    puts [format "  %-11s %8s %8s %8s %9s %8s %9s %7s" corner clock_hz iref_ua ih_ua ibias_ua k ugf_khz pm_deg]
    dict for {where entry} [dict get $result predicted] {
        lassign $where corner clock - level
        if {$level ne $supply} { continue }
        puts [format "  %-11s %8s %8.3f %8.2f %8.3f %9.5f %8.2f %7.2f" $corner $clock \
            [dict get $entry iref_ua] [dict get $entry ih_ua] [dict get $entry ibias_ua] [dict get $entry k] \
            [dict get $entry ugf_khz] [dict get $entry pm_deg]]
    }
    dict for {clock range} [dict get $result k_range] {
        puts [format "  k at tt, %s Hz: %.5f to %.5f over the gap and advance of the case" $clock {*}$range]
    }
    puts "hall_bias worst figures over every corner, both supplies and both clocks"
    dict for {figure entry} [dict get $result worst] {
        puts [format "  %-12s worst %10.4g %-4s at %s (limit %.4g)" $figure [dict get $entry value] \
            [dict get $entry unit] [dict get $entry where] [dict get $entry limit]]
    }
}

# the hall_bias entry of sizes.json
proc yardsizer::hall_bias_json {result} {
    set predicted {}
    dict for {where entry} [dict get $result predicted] {
        lappend predicted $where [json_dict $entry 1]
    }
    set worst {}
    dict for {figure entry} [dict get $result worst] {
        lappend worst $figure [json_dict $entry 1]
    }
    return [json::write object \
        sizes [json_dict [dict get $result sizes] 2] \
        resistors [json_dict [dict get $result resistors] 1] \
        k [json_dict [dict get $result k] 1] \
        k_range [json_dict [dict get $result k_range] 1] \
        switch_ohms [dict get $result switch_ohms] \
        predicted [json::write object {*}$predicted] \
        worst [json::write object {*}$worst]]
}
