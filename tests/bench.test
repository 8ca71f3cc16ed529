# Bench tests on ideal amplifiers and on the schematic

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# run a bench with a header of its own in place of the title line and
# return the figures that it printed as 'name = value'
proc run_bench {bench name header param} {
    set dir [file join $::scratch runs]
    file mkdir $dir
    set channel [open [file join $::root benches $bench.sp]]
    set text [read $channel]
    close $channel
    set text [join [lrange [split $text \n] 1 end] \n]
    set text [string map [list {$ROOT/build/reference/integrator.param} $param {$ROOT} $::root] $text]

    set deck [file join $dir ${bench}_$name.sp]
    set channel [open $deck w]
    puts $channel "* $bench on $name"
    puts $channel $header
    puts $channel $text
    close $channel

    puts "running $bench on $name"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    puts "  [dict size $figures] figures: [dict keys $figures]"
    return $figures
}

# write the bench parameters of the reference integrator, with one unit of Cs
proc ideal_param {} {
    set param [file join $::scratch integrator.param]
    set channel [open $param w]
    puts $channel ".param vref=0.9 ibias=10u cu=34.445f cf={637*cu} cin={69*cu} cs={cu} cload=1p"
    close $channel
    return $param
}

# Ideal OTA: a transconductance into an integrating node that returns to
# 0.9 V, an optional second pole and a buffer to OUT, so OUT sits at VREF
# without an input offset even at a low gain. The gm changes to 'low' below
# 0.75 V and to 'high' above 1.05 V on that node, so the copies held at
# VREF -+ 0.3 V see their own gain. The inputs need some capacitance, or the
# current-injection run finds no current into the amplifier and the loop gain
# is undefined.
proc ideal_ota {args} {
    set options [dict merge {gm 1e-3 r 1e7 c 1e-11 second 0 sign 1 low {} high {}
        supply 0 offset 0 clip 0 top {} clash 0} $args]
    dict with options {}
    if {$low eq ""} { set low $gm }
    if {$high eq ""} { set high $gm }
    set lines [list ".param vdd=1.8" ".subckt ota VDD VSS INP INN OUT IBIAS"]

    # input stage with its offset in series with INP
    lappend lines "voffset INX INP $offset"
    lappend lines "bin VSS x i = $sign*v(INX,INN)*(v(x,VSS) < 0.75 ? $low : v(x,VSS) > 1.05 ? $high : $gm)"
    lappend lines "rx x mid $r" "cx x mid $c" "vmid mid VSS 0.9"

    # second pole
    set node x
    if {$second > 0} {
        lappend lines "gy VSS y x VSS 1e-3" "ry y VSS 1e3"
        lappend lines "cy y VSS [expr {1.0 / (2 * 3.14159265358979 * 1e3 * $second)}]"
        set node y
    }

    # output, limited to 0.1 V and 1.7 V when clipped
    if {$clip} {
        lappend lines "bout OUT VSS v = max(min(v($node,VSS), 1.7), 0.1)"
    } elseif {$top ne ""} {
        lappend lines "bout OUT VSS v = min(v($node,VSS), $top)"
    } else {
        lappend lines "eout OUT VSS $node VSS 1"
    }

    # a second source on OUT leaves the operating point without a solution
    if {$clash} {
        lappend lines "vclash OUT VSS 0.5"
    }

    lappend lines "isupply VDD VSS $supply"
    lappend lines "cinn INN VSS 50f" "cinp INP VSS 50f"
    lappend lines "vtail TAIL VSS 0.3" "rbias IBIAS VSS 1e5"
    lappend lines ".ends ota"
    return [join $lines \n]
}

proc run_ideal {name args} {
    run_bench ota_loop $name [ideal_ota {*}$args] [ideal_param]
}

proc run_gain {name args} {
    run_bench ota_gain $name [ideal_ota {*}$args] [ideal_param]
}

proc run_settle {name args} {
    run_bench ota_settle $name [ideal_ota {*}$args] [ideal_param]
}

proc run_offset {name args} {
    run_bench ota_offset $name [ideal_ota {*}$args] [ideal_param]
}

# run a bench on the schematic at one corner with the kit's models
proc run_schematic {bench process temp supply} {
    set header [join [list \
        ".lib [yardsizer::model_lib sky130] $process" \
        ".temp $temp" \
        ".include [file join $::root build reference ota.spice]" \
        ".param vdd=$supply"] \n]
    set param [file join $::root build reference integrator.param]
    run_bench $bench "schematic_${process}_$supply" $header $param
}

# true when a settling figure is absent or at least 350 ns, seven times the
# row's limit, in a record of 500 ns
proc no_small_settle {figures} {
    if {![dict exists $figures settle_ns]} { return 1 }
    puts "  settle_ns = [dict get $figures settle_ns]"
    expr {[dict get $figures settle_ns] >= 350}
}

set pi 3.14159265358979
set beta [expr {637.0 / (706.0 + 50.0 / 34.445)}]
set crossover [expr {$beta * 1e-3 / (2 * $pi * 1e-11) / 1e6}]

# closed-loop time constant of the one-pole ideal OTA
proc tau {gm r c} {
    expr {$c / ($gm * $::beta + 1.0 / $r)}
}

# loop gain

test bench-gain {a0_db is 80 dB for gm 1 mS into 10 MOhm} -body {
    set figures [run_ideal plain]
    format %.2f [dict get $figures a0_db]
} -result 80.00

test bench-crossover {ugf_mhz is beta*gm/(2 pi C)} -body {
    set figures [run_ideal plain]
    expr {abs([dict get $figures ugf_mhz] / $crossover - 1) < 0.01}
} -result 1

test bench-margin-one-pole {one pole leaves a phase margin near 90 degrees} -body {
    set figures [run_ideal plain]
    expr {[dict get $figures pm_deg] > 88 && [dict get $figures pm_deg] < 90.5}
} -result 1

test bench-margin-two-poles {a second pole at the bare crossover leaves 51.8 degrees at 0.786 times it} -body {
    set figures [run_ideal second second [expr {$crossover * 1e6}]]
    list [expr {abs([dict get $figures pm_deg] - 51.8) < 1.0}] \
        [expr {abs([dict get $figures ugf_mhz] / $crossover - 0.786) < 0.01}]
} -result {1 1}

test bench-half-gm {halving gm halves the crossover and takes 6 dB from a0_db} -body {
    set figures [run_ideal half gm 5e-4]
    list [expr {abs([dict get $figures ugf_mhz] / $crossover - 0.5) < 0.01}] \
        [format %.2f [dict get $figures a0_db]]
} -result {1 73.98}

test bench-positive-feedback {a loop with the inputs swapped reports a margin of -180 degrees} -body {
    expr {[dict get [run_ideal swapped sign -1] pm_deg] == -180}
} -result 1

test bench-no-crossover {a loop that never reaches unity prints no crossover} -body {
    dict exists [run_ideal weak gm 1e-8 r 1e7] ugf_mhz
} -result 0

# operating point

test bench-tail {tail_vds reads the tail node} -body {
    expr {[dict get [run_ideal plain] tail_vds] == 0.3}
} -result 1

test bench-idd {an OTA that draws 100 uA from VDD reads 100 within 1%} -body {
    set figures [run_ideal supply supply 100e-6]
    puts "  idd_ua = [dict get $figures idd_ua]"
    expr {abs([dict get $figures idd_ua] / 100.0 - 1) < 0.01}
} -result 1

# gain over the output swing: 80 dB at VREF, 73.98 dB and 66.02 dB at the ends

test bench-swing-high-least {a gain lower at VREF + 0.3 V is the least} -body {
    set figures [dict merge [run_ideal high_least low 5e-4 high 2e-4] [run_gain high_least low 5e-4 high 2e-4]]
    lmap name {a0_db a0_mid_db a0_low_db a0_high_db a0_swing_db} {
        format %.2f [dict get $figures $name]
    }
} -result {80.00 80.00 73.98 66.02 66.02}

test bench-swing-low-least {a gain lower at VREF - 0.3 V is the least} -body {
    set figures [dict merge [run_ideal low_least low 2e-4 high 5e-4] [run_gain low_least low 2e-4 high 5e-4]]
    lmap name {a0_db a0_mid_db a0_low_db a0_high_db a0_swing_db} {
        format %.2f [dict get $figures $name]
    }
} -result {80.00 80.00 66.02 73.98 66.02}

test bench-a0-mid {the gain at OUT = VREF reads the gain of the loop bench's probe} -body {
    set figures [dict merge [run_ideal plain] [run_gain plain]]
    expr {abs([dict get $figures a0_mid_db] - [dict get $figures a0_db]) < 0.01}
} -result 1

test bench-swing-unreached {an OTA whose output cannot reach VREF + 0.3 V gives no a0_swing_db} -body {
    set figures [run_gain ceiling top 1.0]
    list [dict exists $figures a0_low_db] [dict exists $figures a0_swing_db]
} -result {1 0}

# settling: one pole settles to 0.1% in tau*ln(1000), within 1%

test bench-settle {settle_ns is tau*ln(1000) for one pole} -body {
    set expected [expr {[tau 1e-3 1e7 1e-11] * log(1000) * 1e9}]
    set figures [run_settle plain]
    puts "  settle_ns = [dict get $figures settle_ns], expected [format %.2f $expected]"
    expr {abs([dict get $figures settle_ns] / $expected - 1) < 0.01}
} -result 1

test bench-settle-slow {twice the integrating capacitance reads twice the settling time} -body {
    set expected [expr {[tau 1e-3 1e7 2e-11] * log(1000) * 1e9}]
    set fast [dict get [run_settle plain] settle_ns]
    set slow [dict get [run_settle slow c 2e-11] settle_ns]
    puts "  settle_ns = $fast and $slow, expected [format %.2f $expected]"
    list [expr {abs($slow / $expected - 1) < 0.01}] [expr {abs($slow / $fast - 2) < 0.02}]
} -result {1 1}

# The step must reach at least 80% of -Cin/Cf times its size at OUT. A gain of
# 3.94 leaves 78% and one of 5.06 leaves 82%.
test bench-settle-short-step {a step that reaches 78% of its ideal size gives no settling figure} -body {
    no_small_settle [run_settle short_step r 3938]
} -result 1

test bench-settle-full-step {a step that reaches 82% of its ideal size gives a settling figure} -body {
    set figures [run_settle full_step r 5060]
    set expected [expr {[tau 1e-3 5060 1e-11] * log(1000) * 1e9}]
    puts "  settle_ns = [dict get $figures settle_ns], expected [format %.2f $expected]"
    expr {abs([dict get $figures settle_ns] / $expected - 1) < 0.01}
} -result 1

test bench-settle-no-op {an OTA without an operating point gives no small settling figure} -body {
    no_small_settle [run_settle clash clash 1]
} -result 1

test bench-settle-dead {an OTA that hardly moves in the record gives no small settling figure} -body {
    no_small_settle [run_settle dead gm 1e-8]
} -result 1

test bench-settle-runaway {an OTA with the inputs swapped gives no small settling figure} -body {
    no_small_settle [run_settle runaway sign -1]
} -result 1

# offset in the DC configuration, noise gain 69, open-loop gain 1e6

test bench-offset-positive {an input offset of +1 mV reads +69 mV at OUT} -body {
    set figures [run_offset positive r 1e9 offset 1e-3]
    list [expr {abs([dict get $figures out_offset_v] / 0.069 - 1) < 0.01}] \
        [expr {abs([dict get $figures vos_mv] - 1) < 0.01}]
} -result {1 1}

test bench-offset-negative {an input offset of -1 mV reads -69 mV at OUT} -body {
    set figures [run_offset negative r 1e9 offset -1e-3]
    list [expr {abs([dict get $figures out_offset_v] / -0.069 - 1) < 0.01}] \
        [expr {abs([dict get $figures vos_mv] + 1) < 0.01}]
} -result {1 1}

test bench-offset-clipped {an offset that drives OUT to its limit gives no offset figures} -body {
    set figures [run_offset clipped r 1e9 offset 20e-3 clip 1]
    list [dict exists $figures out_offset_v] [dict exists $figures vos_mv]
} -result {0 0}

# OUT must follow a move of INP at 90% of the noise gain or more. An open-loop
# gain of 506 follows at 88% and one of 794 at 92%.
test bench-offset-low-gain {an OTA that follows at 88% of the noise gain gives no offset figures} -body {
    set figures [run_offset low_gain r 506e3 offset 1e-3]
    list [dict exists $figures out_offset_v] [dict exists $figures vos_mv]
} -result {0 0}

test bench-offset-enough-gain {an OTA that follows at 92% of the noise gain gives its offset} -body {
    set figures [run_offset enough_gain r 794e3 offset 1e-3]
    puts "  vos_mv = [dict get $figures vos_mv]"
    expr {abs([dict get $figures vos_mv] / (1 / (1 + 69 / 794.0)) - 1) < 0.01}
} -result 1

test bench-offset-no-op {an OTA without an operating point gives no offset figures} -body {
    set figures [run_offset clash clash 1]
    list [dict exists $figures out_offset_v] [dict exists $figures vos_mv]
} -result {0 0}

# bench parameters and the schematic

test bench-param-cs {the bench parameters hold Cs as the damping count times the unit} -body {
    set channel [open [file join $::root build reference integrator.param]]
    set text [read $channel]
    close $channel
    set counts [dict get [yardsizer::read_case reference] counts]
    foreach name {cu cin cs} {
        regexp "\[ \]$name=(\\S+)" $text -> value($name)
    }
    list [expr {abs($value(cs) / ([dict get $counts damping] * $value(cu)) - 1) < 1e-5}] \
        [expr {abs($value(cin) / $value(cs) / ([dict get $counts hall] + [dict get $counts coil] \
            + [dict get $counts damping]) - 1) < 1e-5}]
} -result {1 1}

# second method: the same OTA open loop, held at OUT = VREF by a DC servo
proc open_loop_gain {supply} {
    set dir [file join $::scratch runs]
    file mkdir $dir
    set deck [file join $dir open_loop.sp]
    set channel [open $deck w]
    puts $channel [join [list "* open-loop OTA with a DC servo" \
        ".lib [yardsizer::model_lib sky130] tt" ".temp 27" \
        ".include [file join $::root build reference ota.spice]" \
        ".include [file join $::root build reference integrator.param]" \
        "vdd vdd 0 $supply" "vref vref 0 {vref}" "vbias vddb 0 $supply" "ibias vddb ib {ibias}" \
        "vin inp vref dc 0 ac 1" "xopen vdd 0 inp inn out ib ota" \
        "rservo out inn 1e12" "cservo inn vref 1" "cl out 0 {cload + cf*cin/(cf + cin)}" \
        ".control" "set num_threads=1" "ac dec 1 1 10" \
        "let a0_open_db = db(v(out)\[0\]/v(inp, vref)\[0\])" "print a0_open_db" ".endc" ".end"] \n]
    close $channel
    puts "running the open-loop OTA at tt, $supply V"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} output
    if {![regexp -line {^a0_open_db = (\S+)$} $output -> value]} { error "no a0_open_db" }
    return $value
}

test bench-schematic-a0 {on the schematic at tt and 1.8 V, a0_db and a0_mid_db agree with an open-loop copy within 0.5 dB} -body {
    set figures [dict merge [run_schematic ota_loop tt 27 1.8] [run_schematic ota_gain tt 27 1.8]]
    set open [open_loop_gain 1.8]
    foreach name {a0_db a0_mid_db a0_low_db a0_high_db} {
        if {[dict exists $figures $name]} { puts "  $name = [dict get $figures $name]" }
    }
    puts "  a0_open_db = $open"
    list [expr {abs([dict get $figures a0_db] - $open) < 0.5}] [expr {abs([dict get $figures a0_mid_db] - $open) < 0.5}]
} -result {1 1}

cleanupTests
