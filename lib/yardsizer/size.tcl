# OTA sizing from the gm/ID tables

package require json
package require json::write

namespace eval yardsizer {
    variable pi 3.14159265358979

    # device, role, topology group and share of the branch current
    variable ota_devices {
        MB1 nmirror ref   1
        MB2 nmirror ref   1
        MB3 nmirror ref   1
        MT  nmirror tail  1
        MB6 pmirror ref   1
        MB5 pmirror ref   1
        M3  pmirror fold  1
        M4  pmirror fold  1
        M12 pmirror stage 1
        M1  pair    tail  0.5
        M2  pair    tail  0.5
        M5  pcasc   casc  1
        M6  pcasc   casc  1
        M7  ncasc   casc  1
        M8  ncasc   casc  1
        M9  nload   casc  1
        M10 nload   casc  1
        M11 driver  stage 1
        MB7 pbias   ref   1
        MB4 nbias   ref   1
    }

    # limits of the OTA targets: figure, sense, unit
    variable ota_targets {
        a0_db      min dB
        ugf_mhz    min MHz
        pm_deg     min deg
        tail_vds   min V
        sat_margin min V
        current_ua max uA
        pfet_overdrive min V
        offset_mv  max mV
    }
}

# worst of a dict label -> value: the least for sense min, the greatest for max
proc yardsizer::worst {values sense} {
    if {$sense ni {min max}} { error "sense must be min or max, not '$sense'" }
    if {![dict size $values]} { error "no values to pick the worst of" }
    set label ""
    foreach {key value} $values {
        if {![string is double -strict $value]} {
            error "value '$value' of $key is not a number"
        }
        if {$label eq ""
                || ($sense eq "min" && $value < $worst)
                || ($sense eq "max" && $value > $worst)} {
            set label $key
            set worst $value
        }
    }
    return [list $label $worst]
}

# true when a value meets a limit in the given sense
proc yardsizer::meets {value limit sense} {
    switch -- $sense {
        min { return [expr {$value >= $limit}] }
        max { return [expr {$value <= $limit}] }
        default { error "sense must be min or max, not '$sense'" }
    }
}

proc yardsizer::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# load the gm/ID tables of every corner at the devices and finger widths of a case
proc yardsizer::load_tables {dir case} {
    set sweeps [gmid_case_widths $case]
    set tables {}
    foreach corner [corner_names] {
        dict for {device widths} $sweeps {
            foreach width $widths {
                dict set tables $corner $device $width [gmid_table $corner $device $width $dir]
            }
        }
    }
    return $tables
}

proc yardsizer::table_of {tables corner type width} {
    set device [gmid_device_name $type]
    set name [gmid_width_name $width]
    if {![dict exists $tables $corner $device $name]} {
        error "no gm/ID table loaded for $corner $device at w $name um"
    }
    return [dict get $tables $corner $device $name]
}

# integrator seen by the OTA in phase 2
proc yardsizer::integrator {case {rc nom}} {
    set kit [dict get $case kit]
    set unit [unit_cap $kit [dict get $case unit_side] $rc]
    set counts [dict get $case counts]
    set input [expr {[dict get $counts hall] + [dict get $counts coil] + [dict get $counts damping]}]
    set feedback [dict get $counts feedback]
    set cf [expr {$feedback * $unit}]
    set cin [expr {$input * $unit}]
    set load [dict get $case ota load]
    return [dict create unit $unit cf $cf cin $cin load $load \
        beta [expr {double($feedback) / ($feedback + $input)}] \
        cl [expr {$load + $cf * $cin / ($cf + $cin)}]]
}

# branch currents of one candidate
proc yardsizer::ota_currents {case tail stage} {
    set bias [dict get $case ota bias_current]
    set casc [expr {[dict get $case ota fold_extra] * $bias}]
    return [dict create ref $bias tail [expr {$tail * $bias}] casc $casc \
        fold [expr {$tail * $bias / 2.0 + $casc}] stage [expr {$stage * $bias}]]
}

# fingers of width finger for current at the role's gm/ID on the typical table
proc yardsizer::fingers_for {tables role current} {
    dict with role {}
    set point [gmid_at [table_of $tables tt $device $finger] $l gm_id $gm_id]
    set width [expr {$current / [dict get $point id_w]}]
    return [expr {max(1, round($width / $finger))}]
}

# size every device of one candidate, without the compensation
proc yardsizer::ota_devices {case tables tail stage} {
    variable ota_devices
    set roles [dict get $case ota roles]
    set currents [ota_currents $case $tail $stage]
    foreach needed {nmirror pmirror pair pcasc ncasc nload driver pbias nbias} {
        if {![dict exists $roles $needed]} { error "case has no OTA role '$needed'" }
    }

    # mirror units, so every ratio is a whole number of fingers
    set bias [dict get $currents ref]
    set nref [fingers_for $tables [dict get $roles nmirror] $bias]
    set pref [fingers_for $tables [dict get $roles pmirror] $bias]
    set lref [fingers_for $tables [dict get $roles nload] [dict get $currents casc]]
    set pair [fingers_for $tables [dict get $roles pair] [expr {[dict get $currents tail] / 2.0}]]
    set pair [expr {2 * int(ceil($pair / 2.0))}]

    set devices {}
    foreach {name role group share} $ota_devices {
        set spec [dict get $roles $role]
        set current [expr {[dict get $currents $group] * $share}]
        switch -- $role {
            nmirror { set m [expr {round($nref * $current / $bias)}] }
            pmirror { set m [expr {round($pref * $current / $bias)}] }
            nload   { set m [expr {round($lref * $current / [dict get $currents casc])}] }
            pair    { set m $pair }
            pbias - nbias { set m 1 }
            default { set m [fingers_for $tables $spec $current] }
        }
        dict set devices $name [dict create type [dict get $spec device] role $role \
            w [dict get $spec finger] l [dict get $spec l] m $m current $current]
    }

    # cascode gate diodes: one saturation voltage and a margin above the cascode's gate drive
    foreach {diode cascode source} {MB7 M6 M4 MB4 M8 M10} {
        set margin [dict get $case ota cascode_margin [dict get $devices $cascode type]]
        set room [dict get [device_point $tables tt [dict get $devices $source]] vdsat]
        set drive [dict get [device_point $tables tt [dict get $devices $cascode] 0.6 [expr {$room + $margin}]] vgs]
        set spec [dict get $roles [dict get $devices $diode role]]
        set point [gmid_at [table_of $tables tt [dict get $spec device] [dict get $spec finger]] [dict get $spec l] \
            vgs [expr {$drive + $room + $margin}]]
        set width [expr {[dict get $devices $diode current] / [dict get $point id_w]}]
        dict set devices $diode m [expr {max(1, round($width / [dict get $spec finger]))}]
    }
    return $devices
}

# size every device of one candidate and compensate it
proc yardsizer::ota_design {case tables tail stage zero} {
    set devices [ota_devices $case $tables $tail $stage]

    # first Miller capacitor from the typical corner, then tuned over the corners
    set load [integrator $case]
    set gm1 [device_gm $tables tt [dict get $devices M1]]
    set target [expr {[dict get $case ota targets ugf_mhz] * 1e6 * [dict get $case ota ugf_margin]}]
    set cc [expr {[dict get $load beta] * $gm1 / (2 * $::yardsizer::pi * $target)}]
    return [compensate $case $tables $devices $cc $zero]
}

# set the Miller capacitor, and its resistor at zero times the value that cancels the second pole
proc yardsizer::set_compensation {case tables devices farads zero} {
    set kit [dict get $case kit]
    set side [mim_side $kit $farads]
    set cc [unit_cap $kit $side]
    set gm11 [device_gm $tables tt [dict get $devices M11]]
    set rz [expr {$zero * (1.0 + [dict get [integrator $case] cl] / $cc) / $gm11}]
    set length [xhigh_length $kit $rz]
    dict set devices CC [dict create type cap_mim_m3_1 w $side l $side m 1 farads $cc]
    dict set devices RZ [dict create type res_xhigh_po_0p69 w 0.69 l $length ohms [xhigh_ohms $kit $length]]
    return $devices
}

# scale the Miller capacitor until the slowest corner crosses over at the target times the margin
proc yardsizer::compensate {case tables devices farads zero} {
    set goal [expr {[dict get $case ota targets ugf_mhz] * [dict get $case ota ugf_margin]}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set devices [set_compensation $case $tables $devices $farads $zero]
        set values {}
        foreach corner [lmap entry [prediction_corners] {lindex $entry 0}] {
            set figures [ota_predict $case $tables $devices $corner [dict get $case supply]]
            dict set values $corner [dict get $figures ugf_mhz]
        }
        lassign [worst $values min] where slowest
        set farads [expr {[dict get $devices CC farads] * $slowest / $goal}]
    }
    return [set_compensation $case $tables $devices $farads $zero]
}

# operating point of one device at a corner, from its current density
proc yardsizer::device_point {tables corner device {vds 0.9} {vsb 0.0}} {
    set width [expr {[dict get $device w] * [dict get $device m]}]
    set density [expr {[dict get $device current] / $width}]

    # keep to the table's grid: above 1.2 V a device is deep in saturation, and
    # below 0.1 V it is in triode, which the saturation margin reports
    set vds [expr {min(1.2, max(0.1, $vds))}]
    set vsb [expr {min(0.4, max(0.0, $vsb))}]
    set point [gmid_at [table_of $tables $corner [dict get $device type] [dict get $device w]] \
        [dict get $device l] id_w $density $vds $vsb]
    set current [dict get $device current]
    dict set point gm [expr {[dict get $point gm_id] * $current}]
    dict set point gds [expr {[dict get $point gds_id] * $current}]
    dict set point cgg [expr {[dict get $point cgg_w] * $width}]
    return $point
}

# node voltages of the OTA in the phase-2 loop, from the bias chain; the
# compensation does not move them, so they are kept for each set of transistors
proc yardsizer::ota_nodes {case tables devices corner supply} {
    variable node_memo
    set key [list $corner $supply [dict remove $devices CC RZ]]
    if {![info exists node_memo($key)]} {
        set node_memo($key) [ota_nodes_solve $case $tables $devices $corner $supply]
    }
    return $node_memo($key)
}

proc yardsizer::ota_nodes_solve {case tables devices corner supply} {
    set reference [dict get $case reference]
    set vgs [dict create]
    foreach name [dict keys $devices] { dict set vgs $name 0.7 }
    set nodes {}

    # repeat, because each gate voltage depends on its own bias
    for {set pass 0} {$pass < 3} {incr pass} {
        set tail [expr {$reference - [dict get $vgs M2]}]
        set pb [expr {$supply - [dict get $vgs MB6]}]
        set pc [expr {$supply - [dict get $vgs MB7]}]
        set nc [dict get $vgs MB4]
        set fold [expr {$pc + [dict get $vgs M6]}]
        set low [expr {$nc - [dict get $vgs M8]}]
        set n1 [dict get $vgs M9]
        set o1 [dict get $vgs M11]
        set ibias [dict get $vgs MB1]
        set nodes [dict create TAIL $tail PB $pb PC $pc NC $nc F1 $fold F2 $fold \
            S1 $low S2 $low N1 $n1 O1 $o1 IBIAS $ibias OUT $reference]

        # drain-source and source-bulk voltage of each device
        set bias [dict create \
            MB1 [list $ibias 0] MB2 [list $pb 0] MB3 [list $pc 0] MT [list $tail 0] \
            MB6 [list [expr {$supply - $pb}] 0] MB5 [list [expr {$supply - $nc}] 0] \
            MB7 [list [expr {$supply - $pc}] 0] MB4 [list $nc 0] \
            M1 [list [expr {$fold - $tail}] $tail] M2 [list [expr {$fold - $tail}] $tail] \
            M3 [list [expr {$supply - $fold}] 0] M4 [list [expr {$supply - $fold}] 0] \
            M5 [list [expr {$fold - $n1}] [expr {$supply - $fold}]] \
            M6 [list [expr {$fold - $o1}] [expr {$supply - $fold}]] \
            M7 [list [expr {$n1 - $low}] $low] M8 [list [expr {$o1 - $low}] $low] \
            M9 [list $low 0] M10 [list $low 0] \
            M11 [list $reference 0] M12 [list [expr {$supply - $reference}] 0]]
        foreach name [dict keys $bias] {
            lassign [dict get $bias $name] vds vsb
            dict set vgs $name [dict get [device_point $tables $corner [dict get $devices $name] $vds $vsb] vgs]
        }
    }
    return [list $nodes $bias]
}

proc yardsizer::device_gm {tables corner device} {
    return [dict get [device_point $tables $corner $device] gm]
}

# complex arithmetic on {re im} pairs
proc yardsizer::cadd {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }
proc yardsizer::csub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar - $br}] [expr {$ai - $bi}] }
proc yardsizer::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc yardsizer::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc yardsizer::det3 {m} {
    lassign $m a b c d e f g h i
    set one [cmul $a [csub [cmul $e $i] [cmul $f $h]]]
    set two [cmul $b [csub [cmul $d $i] [cmul $f $g]]]
    set three [cmul $c [csub [cmul $d $h] [cmul $e $g]]]
    return [cadd [csub $one $two] $three]
}

# loop gain of the Miller model at angular frequency w: nodes O1, CZ and OUT
proc yardsizer::loop_gain {model w} {
    dict with model {}
    set y [expr {1.0 / $rz}]
    set s [list 0.0 $w]
    set m11 [list [expr {$g1 + $y}] [expr {$w * $c1}]]
    set m22 [list $y [expr {$w * $cc}]]
    set m33 [list $g2 [expr {$w * ($c2 + $cc)}]]
    set ncc [list 0.0 [expr {-$w * $cc}]]
    set matrix [list $m11 [list [expr {-$y}] 0.0] {0.0 0.0} \
        [list [expr {-$y}] 0.0] $m22 $ncc \
        [list $gm2 0.0] $ncc $m33]
    set output [lreplace $matrix 2 2 [list $gm1 0.0]]
    set output [lreplace $output 5 5 {0.0 0.0}]
    set output [lreplace $output 8 8 {0.0 0.0}]
    set gain [cdiv [det3 $output] [det3 $matrix]]

    # the fold pole and the mirror's pole-zero pair
    set gain [cdiv $gain [list 1.0 [expr {$w / $fold}]]]
    set gain [cmul $gain [cdiv [list 1.0 [expr {$w / (2.0 * $mirror)}]] [list 1.0 [expr {$w / $mirror}]]]]
    return [list [expr {-$beta * [lindex $gain 0]}] [expr {-$beta * [lindex $gain 1]}]]
}

# first crossover of the loop gain and its phase in degrees, unwrapped from 0 at 1 Hz
proc yardsizer::loop_crossover {model} {
    variable pi
    set last ""
    set unwrapped 0.0
    set previous 0.0
    for {set step 0} {$step <= 90} {incr step} {
        set frequency [expr {pow(10.0, $step / 10.0)}]
        lassign [loop_gain $model [expr {2 * $pi * $frequency}]] re im
        set magnitude [expr {hypot($re, $im)}]
        set angle [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$step == 0 && $re <= 0} { error "the loop gain of the model is not positive at 1 Hz" }
        if {$step == 0 && $magnitude < 1.0} { error "the loop gain of the model is below unity at 1 Hz" }
        set turn [expr {$angle - $previous}]
        set unwrapped [expr {$unwrapped + $turn - 360.0 * round($turn / 360.0)}]
        set previous $angle
        if {$last ne "" && $magnitude < 1.0} {
            return [loop_bisect $model [lindex $last 0] $frequency [lindex $last 1]]
        }
        set last [list $frequency $unwrapped]
    }
    error "the loop gain of the model does not cross unity below 1 GHz"
}

# narrow a crossover between two frequencies; the phase is unwrapped from the lower one
proc yardsizer::loop_bisect {model low high phase} {
    variable pi
    lassign [loop_gain $model [expr {2 * $pi * $low}]] re im
    set base [expr {atan2($im, $re) * 180.0 / $pi}]
    for {set step 0} {$step < 30} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $model [expr {2 * $pi * $middle}]] re im
        if {hypot($re, $im) >= 1.0} { set low $middle } else { set high $middle }
    }
    set angle [expr {atan2($im, $re) * 180.0 / $pi}]
    set turn [expr {$angle - $base}]
    return [list $middle [expr {$phase + $turn - 360.0 * round($turn / 360.0)}]]
}

# drawn drain width: fingers share their drain columns in pairs
proc yardsizer::drain_width {device} {
    return [expr {[dict get $device w] * int(ceil([dict get $device m] / 2.0))}]
}

# DC gain in dB of the folded cascode and the second stage, with the
# output resistance looking up and down from the first stage's output
proc yardsizer::ota_gain {values} {
    dict with values {}
    set up [expr {$gm6 / $gds6 / ($gds4 + $gds2)}]
    set down [expr {$gm8 / $gds8 / $gds10}]
    set first [expr {$gm2 * [parallel $up $down]}]
    set second [expr {$gm11 / ($gds11 + $gds12)}]
    return [list [expr {20 * log10($first * $second)}] $up $down]
}

# the device with the least drain-source voltage above its saturation voltage
proc yardsizer::saturation_margin {margins} {
    return [worst $margins min]
}

# predicted figures at one corner and supply
proc yardsizer::ota_predict {case tables devices corner supply} {
    set kit [dict get $case kit]
    lassign [lsearch -inline -index 0 [prediction_corners] $corner] - process rc
    if {$rc eq ""} { error "unknown corner '$corner'" }
    set load [integrator $case $rc]
    lassign [ota_nodes $case $tables $devices $process $supply] nodes bias
    set margins {}
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 MT MB2 MB3 MB5} {
        lassign [dict get $bias $name] vds vsb
        set op($name) [device_point $tables $process [dict get $devices $name] $vds $vsb]
        foreach key {gm gds cgg vgs vdsat} { set $key[string range $name 1 end] [dict get $op($name) $key] }
        dict set margins $name [expr {$vds - [dict get $op($name) vdsat]}]
    }
    lassign [saturation_margin $margins] tightest margin
    set cc [unit_cap $kit [dict get $devices CC w] $rc]
    set rz [xhigh_ohms $kit [dict get $devices RZ l] $rc]
    set cl [dict get $load cl]
    set beta [dict get $load beta]

    # gain
    lassign [ota_gain [dict create gm2 $gm2 gds2 $gds2 gds4 $gds4 gm6 $gm6 gds6 $gds6 \
        gm8 $gm8 gds8 $gds8 gds10 $gds10 gm11 $gm11 gds11 $gds11 gds12 $gds12]] a0 up down

    # loop gain of the small-signal model, swept for its crossover
    set junction [dict get $case ota junction_per_um]
    set overlap [dict get $case ota overlap_per_um]
    foreach name {M2 M4 M5 M6 M7 M8 M11 M12} {
        set entry [dict get $devices $name]
        set drain[string range $name 1 end] [expr {$junction * [drain_width $entry] \
            + $overlap * [dict get $entry w] * [dict get $entry m]}]
    }
    set wiring [dict get $case ota node_wiring]
    set c1 [expr {$cgg11 + $drain6 + $drain8 + $wiring}]
    set c2 [expr {$cl + $drain11 + $drain12 + $wiring}]
    set mirror [expr {$gm9 / ($cgg9 + $cgg10 + $drain7 + $drain5 + $wiring)}]
    set fold [expr {$gm6 / ($drain2 + $drain4 + 0.7 * $cgg6 + $wiring)}]
    set model [dict create gm1 $gm2 g1 [expr {1.0 / [parallel $up $down]}] c1 $c1 \
        gm2 $gm11 g2 [expr {$gds11 + $gds12}] c2 $c2 cc $cc rz $rz \
        beta $beta mirror $mirror fold $fold]
    lassign [loop_crossover $model] ugf phase

    # supply current of the branches fed from VDD
    set current 0.0
    foreach name {MB6 MB7 MB5 M3 M4 M12} {
        set current [expr {$current + [dict get $devices $name current]}]
    }
    # least gate overdrive of the PMOS devices, where the kit's pfet model holds
    set overdrive 10.0
    set weakest ""
    dict for {name entry} $devices {
        if {[dict get $entry type] ne "pfet"} { continue }
        lassign [dict get $bias $name] vds vsb
        set point [device_point $tables $process $entry $vds $vsb]
        set drive [expr {[dict get $point vgs] - [dict get $point vth]}]
        if {$drive < $overdrive} {
            set overdrive $drive
            set weakest $name
        }
    }

    set offset [dict get [ota_offset $case $tables $devices $process $supply] total]
    set tail [dict get $nodes TAIL]
    return [dict create a0_db $a0 ugf_mhz [expr {$ugf / 1e6}] pm_deg [expr {180.0 + $phase}] \
        tail_vds $tail sat_margin $margin tightest $tightest current_ua [expr {$current * 1e6}] \
        pfet_overdrive $overdrive weakest_pfet $weakest offset_mv [expr {$offset * 1e3}]]
}

# predictions at every corner and supply of the case
proc yardsizer::ota_predictions {case tables devices} {
    set result {}
    foreach corner [lmap entry [prediction_corners] {lindex $entry 0}] {
        foreach supply [list [dict get $case supply_low] [dict get $case supply]] {
            dict set result "$corner $supply" [ota_predict $case $tables $devices $corner $supply]
        }
    }
    return $result
}

# worst value of each target over the predictions
proc yardsizer::ota_worst {case predictions} {
    variable ota_targets
    set result {}
    foreach {figure sense unit} $ota_targets {
        set values {}
        dict for {where figures} $predictions { dict set values $where [dict get $figures $figure] }
        lassign [worst $values $sense] where value
        set limit [design_limit $case $figure $sense]
        dict set result $figure [dict create where $where value $value limit $limit \
            sense $sense unit $unit pass [meets $value $limit $sense]]
        if {$figure eq "pfet_overdrive"} {
            dict set result $figure device [dict get $predictions $where weakest_pfet]
        }
        if {$figure eq "sat_margin"} {
            dict set result $figure device [dict get $predictions $where tightest]
        }
    }
    return $result
}

# a target with the case's design margin, which covers the error of the prediction
proc yardsizer::design_limit {case figure sense} {
    set limit [dict get $case ota targets $figure]
    set margin 0.0
    if {[dict exists $case ota margins $figure]} { set margin [dict get $case ota margins $figure] }
    return [expr {$sense eq "min" ? double($limit) + $margin : double($limit) - $margin}]
}

# order of candidates that meet every target, whatever order the case lists them in:
# the least current, then the smaller zero factor (closer to cancelling the second
# pole, which settles faster), then the larger phase margin
proc yardsizer::better {current zero phase best} {
    set other [dict get $best current]
    if {$current != $other} { return [expr {$current < $other}] }
    set other [dict get $best zero]
    if {$zero != $other} { return [expr {$zero < $other}] }
    return [expr {$phase > [dict get $best phase]}]
}

# offset choices of one tail ratio that meet the offset target at tt and the low
# supply, least gate area of the matched roles first
proc yardsizer::offset_candidates {case tables tail} {
    set stage [lindex [dict get $case ota stage2_ratio] 0]
    set supply [dict get $case supply_low]
    set limit [design_limit $case offset_mv max]
    set roles {}
    if {[dict exists $case ota offset choices]} { set roles [dict keys [dict get $case ota offset choices]] }
    set found {}
    set best {}
    foreach combo [offset_choices $case] {
        set trial [apply_choice $case $combo]
        set devices [ota_devices $trial $tables $tail $stage]
        set offset [expr {[dict get [ota_offset $trial $tables $devices tt $supply] total] * 1e3}]
        set area [matched_area $devices $roles]
        if {$best eq "" || $offset < [lindex $best 0]} { set best [list $offset $combo] }
        if {$offset <= $limit} { lappend found [list $area $offset $combo] }
    }
    if {![llength $found]} {
        error [format "target offset_mv <= %.4g mV not met: best %.4g mV at tt %s (tail %s, %s)" \
            $limit [lindex $best 0] $supply $tail [lindex $best 1]]
    }
    # least area first; of equal areas the lower offset, then the choice's text,
    # so the order of the case's lists does not matter
    set found [lsort -dictionary -index 2 $found]
    set found [lsort -real -index 1 $found]
    return [lsort -real -index 0 $found]
}

# search the candidates; return the best one that meets every target
proc yardsizer::ota_search {case tables} {
    variable ota_targets
    set best {}
    set reached {}
    set tries 8
    if {[dict exists $case ota offset tries]} { set tries [dict get $case ota offset tries] }
    foreach tail [dict get $case ota tail_ratio] {
        if {$tail % 2} { error "tail ratio $tail must be even, so each fold mirror is whole" }
        foreach candidate [lrange [offset_candidates $case $tables $tail] 0 [expr {$tries - 1}]] {
          lassign $candidate area offset choice
          set trial [apply_choice $case $choice]
          set found 0
          foreach stage [dict get $case ota stage2_ratio] {
            foreach zero [dict get $case ota zero_factor] {
              set devices [ota_design $trial $tables $tail $stage $zero]
              set predictions [ota_predictions $trial $tables $devices]
              set worst [ota_worst $trial $predictions]
              set pass 1
              foreach {figure sense unit} $ota_targets {
                  set entry [dict get $worst $figure]
                  set value [dict get $entry value]
                  if {![dict exists $reached $figure]
                          || [meets $value [dict get $reached $figure value] $sense]} {
                      dict set reached $figure [dict merge $entry [dict create \
                          tail $tail stage $stage zero $zero choice $choice]]
                  }
                  if {![dict get $entry pass]} { set pass 0 }
              }
              set current [dict get $worst current_ua value]
              set phase [dict get $worst pm_deg value]
              if {$pass} { set found 1 }
              if {$pass && ($best eq "" || [better $current $zero $phase $best])} {
                  set best [dict create tail $tail stage $stage zero $zero current $current \
                      phase $phase devices $devices worst $worst choice $choice]
              }
            }
          }
          if {$found} { break }
        }
    }
    if {$best eq ""} {
        set lines {}
        foreach {figure sense unit} $ota_targets {
            set limit [design_limit $case $figure $sense]
            set entry [dict get $reached $figure]
            if {![meets [dict get $entry value] $limit $sense]} {
                set device ""
                if {[dict exists $entry device]} { set device " in [dict get $entry device]" }
                lappend lines [format "target %s %s %.4g %s not met: best %.4g%s at %s (tail %s, stage %s, zero %s)" \
                    $figure [expr {$sense eq "min" ? ">=" : "<="}] $limit $unit \
                    [dict get $entry value] $device [dict get $entry where] \
                    [dict get $entry tail] [dict get $entry stage] [dict get $entry zero]]
            }
        }
        if {![llength $lines]} {
            lappend lines "no single candidate meets every target at once"
        }
        error [join $lines \n]
    }
    return $best
}

# print the input offset sigma of every matched pair
proc yardsizer::print_offset {case tables devices corner supply} {
    set offset [ota_offset $case $tables $devices $corner $supply]
    puts "input offset sigma at $corner, $supply V (Pelgrom, kit matching constants, one draw per finger)"
    puts [format "  %-8s %10s %8s %10s" pair sigma_mv weight input_mv]
    dict for {label entry} $offset {
        if {$label eq "total"} { continue }
        puts [format "  %-8s %10.3f %8.3f %10.3f" $label [expr {[dict get $entry sigma_v] * 1e3}] \
            [dict get $entry weight] [expr {[dict get $entry input_v] * 1e3}]]
    }
    puts [format "  total %.3f mV at the input, %.0f mV at OUT with the gain of %.0f" \
        [expr {[dict get $offset total] * 1e3}] [expr {[dict get $offset total] * 1e3 * [offset_gain $case]}] \
        [offset_gain $case]]
}

# gain from the OTA's input offset to OUT in the lossy integrator
proc yardsizer::offset_gain {case} {
    set counts [dict get $case counts]
    return [expr {double([dict get $counts hall] + [dict get $counts coil] + [dict get $counts damping]) \
        / [dict get $counts damping]}]
}

# print the operating point of every device at one corner and supply
proc yardsizer::print_points {case tables devices corner supply} {
    lassign [ota_nodes $case $tables $devices $corner $supply] nodes bias
    puts "operating point at $corner, $supply V (gm/ID tables at each device's own VDS and VSB)"
    puts [format "  %-4s %-4s %6s %5s %3s %8s %7s %7s %7s %7s %7s %7s %7s" \
        device type w l m id_ua gm_id gm_us vgs vds vsb vdsat vov]
    dict for {name device} $devices {
        if {[dict get $device type] ni {nfet pfet}} { continue }
        lassign [dict get $bias $name] vds vsb
        set point [device_point $tables $corner $device $vds $vsb]
        puts [format "  %-4s %-4s %6.2f %5.2f %3d %8.2f %7.2f %7.1f %7.3f %7.3f %7.3f %7.3f %7.3f" \
            $name [dict get $device type] [dict get $device w] [dict get $device l] \
            [dict get $device m] [expr {[dict get $device current] * 1e6}] \
            [dict get $point gm_id] [expr {[dict get $point gm] * 1e6}] \
            [dict get $point vgs] $vds $vsb [dict get $point vdsat] \
            [expr {[dict get $point vgs] - [dict get $point vth]}]]
    }
    set tail [device_point $tables $corner [dict get $devices MT] [dict get $nodes TAIL] 0]
    puts [format "  tail drain-source voltage %.3f V, tail vdsat %.3f V" \
        [dict get $nodes TAIL] [dict get $tail vdsat]]
}

proc yardsizer::json_value {value} {
    if {[string is double -strict $value]} { return $value }
    return [json::write string $value]
}

proc yardsizer::json_dict {value {depth 0}} {
    if {$depth > 0 && [llength $value] % 2 == 0 && [llength $value] > 0
            && ![string is double -strict [lindex $value 0]]} {
        set pairs {}
        foreach {key inner} $value {
            lappend pairs $key [json_dict $inner [expr {$depth - 1}]]
        }
        return [json::write object {*}$pairs]
    }
    return [json_value $value]
}

# size the OTA of a case and write build/CASE/sizes.json
proc yardsizer::cmd_size {args} {
    variable root
    if {[llength $args] != 1} { error "usage: yardsizer size CASE" }
    set case [read_case [lindex $args 0]]
    set name [dict get $case name]
    kit_dir [dict get $case kit]
    set tables [load_tables [file join $root build gmid] $case]

    puts "sizing the OTA of case $name"
    set best [ota_search $case $tables]
    set case [apply_choice $case [dict get $best choice]]
    set devices [dict get $best devices]
    set predictions [ota_predictions $case $tables $devices]
    puts [format "chosen: tail %s x, second stage %s x the bias current, zero resistor %s x" \
        [dict get $best tail] [dict get $best stage] [dict get $best zero]]
    foreach role [lsort [dict keys [dict get $best choice]]] {
        puts "  $role: [dict get $case ota roles $role]"
    }
    dict for {figure entry} [dict get $best worst] {
        set device ""
        if {[dict exists $entry device]} { set device " in [dict get $entry device]" }
        puts [format "  %-14s worst %9.3f %s%s at %s (limit %.4g)" $figure \
            [dict get $entry value] [dict get $entry unit] $device [dict get $entry where] [dict get $entry limit]]
    }
    print_offset $case $tables $devices tt [dict get $case supply_low]
    print_points $case $tables $devices ss_cold [dict get $case supply_low]

    # size hall_bias after the OTA
    set blocks {}
    if {[dict exists $case hall_bias]} {
        puts "sizing hall_bias of case $name"
        lappend blocks hall_bias [hall_bias_json [hall_bias_size [dict get $case path] $tables]]
    }
    if {[dict exists $case sc_lowpass]} {
        puts "sizing sc_lowpass of case $name"
        lappend blocks sc_lowpass [sc_lowpass_json [sc_lowpass_size [dict get $case path]]]
    }

    # write the sizes
    set load [integrator $case]
    set out [file join $root build $name]
    file mkdir $out
    set devicejson {}
    dict for {device entry} $devices {
        lappend devicejson $device [json_dict $entry 1]
    }
    set predictjson {}
    dict for {where figures} $predictions {
        lappend predictjson $where [json_dict $figures 1]
    }
    set worstjson {}
    dict for {figure entry} [dict get $best worst] {
        lappend worstjson $figure [json_dict $entry 1]
    }
    set text [json::write object \
        generator [json::write string "yardsizer size $name"] \
        case [json::write string $name] \
        kit [json::write string [dict get $case kit]] \
        reference [dict get $case reference] \
        bias_current [dict get $case ota bias_current] \
        integrator [json_dict $load 1] \
        candidate [json::write object tail [dict get $best tail] stage [dict get $best stage] zero [dict get $best zero]] \
        roles [json_dict [dict get $case ota roles] 2] \
        devices [json::write object {*}$devicejson] \
        predicted [json::write object {*}$predictjson] \
        worst [json::write object {*}$worstjson] {*}$blocks]
    # Write through a temporary file, so a test that reads sizes.json while
    # another sizes the reference case never sees half a file.
    set temporary [file join $out sizes.json.[pid]]
    set channel [open $temporary w]
    puts $channel $text
    close $channel
    file rename -force $temporary [file join $out sizes.json]
    puts "wrote [file join build $name sizes.json]"
}
