# Loop amplifier: emitted netlist and bench

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# run the loop_amp bench with a header of its own in place of the title line
# and return the figures that it printed as 'name = value'
proc run_bench {name header param} {
    set dir [file join $::scratch runs]
    file mkdir $dir
    set channel [open [file join $::root benches loop_amp.sp]]
    set text [read $channel]
    close $channel
    set text [join [lrange [split $text \n] 1 end] \n]
    set text [string map [list {$ROOT/build/reference/loop_amp.param} $param {$ROOT} $::root] $text]

    set deck [file join $dir loop_amp_$name.sp]
    set channel [open $deck w]
    puts $channel "* loop_amp on $name"
    puts $channel $header
    puts $channel $text
    close $channel

    puts "running loop_amp on $name"
    catch {exec -ignorestderr ngspice -b $deck 2>@1} output
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    puts "  [dict size $figures] figures: $figures"
    return $figures
}

# Ideal stand-in at 1.8 V.  The output current is gm times the input
# difference, limited to isource and isink, less the output conductance
# times the distance of G from VDD - 0.75 V.  The conductance is glow below
# VDD - 0.9 V, ghigh above VDD - 0.6 V and gmid between.  A ceiling below
# VDD - 0.4 V sinks 1 mA/V above it, and sign -1 inverts the output.
proc stand_in {args} {
    set options [dict merge {gm 0.3e-6 glow 3e-9 gmid 3e-9 ghigh 3e-9 isource 0.25e-6 isink 0.2e-6
        idd 2e-6 ceiling 2 sign 1} $args]
    dict with options {}
    set gout "((v(G) < v(VDD) - 0.9) ? $glow : ((v(G) > v(VDD) - 0.6) ? $ghigh : $gmid))"
    set drive "max(-$isink, min($isource, $sign*$gm*v(INP, INN)))"
    return [join [list \
        ".param vdd=1.8" \
        ".subckt loop_amp VDD VSS INP INN G" \
        "bout VSS G i = $drive - $gout*(v(G) - v(VDD) + 0.75) - 1e-3*max(0, v(G) - $ceiling)" \
        "rdd VDD VSS [expr {1.8 / $idd}]" \
        ".ends loop_amp"] \n]
}

# write a bench parameter file
proc bench_param {{text ".param cg=15p step=0.9"}} {
    set param [file join $::scratch loop_amp.param]
    set channel [open $param w]
    puts $channel $text
    close $channel
    return $param
}

proc run_ideal {name args} {
    run_bench $name [stand_in {*}$args] [bench_param]
}

proc near {figures name value {tolerance 0.01}} {
    if {![dict exists $figures $name]} { return "no $name" }
    set read [dict get $figures $name]
    expr {abs($read - $value) <= $tolerance * abs($value)}
}

# known figures

test loop_amp-gm {a 0.3 uS stand-in reads 0.3 uS and 2e4 /s on 15 pF} -body {
    set figures [run_ideal plain]
    list [near $figures gm_us 0.3] [near $figures gm_cg_per_s 2e4]
} -result {1 1}

test loop_amp-gain {0.3 uS on 3 nS of output conductance reads 40 dB} -body {
    near [run_ideal plain] a0_db 40 0.001
} -result 1

test loop_amp-currents {limits of 0.25 uA out and 0.2 uA in read as source, sink and the lesser} -body {
    set figures [run_ideal plain]
    list [near $figures isource_ua 0.25] [near $figures isink_ua 0.2] [near $figures imax_ua 0.2]
} -result {1 1 1}

test loop_amp-idd {a 2 uA supply load reads 2 uA} -body {
    near [run_ideal plain] idd_ua 2
} -result 1

test loop_amp-cg {the same stand-in on 30 pF reads 1e4 /s} -body {
    near [run_bench cg30 [stand_in] [bench_param ".param cg=30p step=0.9"]] gm_cg_per_s 1e4
} -result 1

# least gain and lesser current, both orders

test loop_amp-gain-low-least {a gain 6 dB lower at the low level reads the low level} -body {
    near [run_ideal low_least glow 6e-9 ghigh 1.5e-9] a0_db [expr {20 * log10(0.3e-6 / 6e-9)}] 0.001
} -result 1

test loop_amp-gain-high-least {a gain 6 dB lower at the high level reads the high level} -body {
    near [run_ideal high_least glow 1.5e-9 ghigh 6e-9] a0_db [expr {20 * log10(0.3e-6 / 6e-9)}] 0.001
} -result 1

test loop_amp-gain-mid-least {a gain 6 dB lower at mid range reads mid range} -body {
    near [run_ideal mid_least glow 1.5e-9 gmid 6e-9 ghigh 1.5e-9] a0_db [expr {20 * log10(0.3e-6 / 6e-9)}] 0.001
} -result 1

test loop_amp-sink-least {0.25 uA out and 0.15 uA in reads 0.15 uA} -body {
    near [run_ideal sink_least isource 0.25e-6 isink 0.15e-6] imax_ua 0.15
} -result 1

test loop_amp-source-least {0.15 uA out and 0.25 uA in reads 0.15 uA} -body {
    near [run_ideal source_least isource 0.15e-6 isink 0.25e-6] imax_ua 0.15
} -result 1

# limits of the measurement

test loop_amp-level-missed {an output held under VDD - 0.45 V gives no figure} -body {
    dict size [run_ideal ceiling ceiling 1.35]
} -result 0

test loop_amp-level-reached {an output held under VDD - 0.39 V reaches every level} -body {
    dict exists [run_ideal ceiling_high ceiling 1.41] a0_db
} -result 1

test loop_amp-inverted {an output that falls when INP rises gives no figure} -body {
    dict size [run_ideal inverted sign -1]
} -result 0

test loop_amp-no-source {an output that can only sink gives no figure} -body {
    dict size [run_ideal no_source isource -1e-9]
} -result 0

test loop_amp-no-sink {an output that can only source gives no figure} -body {
    dict size [run_ideal no_sink isink -1e-9]
} -result 0

# missing or garbled input

test loop_amp-no-param {a missing parameter file gives no figure} -body {
    dict size [run_bench no_param [stand_in] [file join $::scratch missing.param]]
} -result 0

test loop_amp-garbled-param {a garbled parameter file gives no figure} -body {
    dict size [run_bench garbled_param [stand_in] [file join $::cases loop_amp garbled.param]]
} -result 0

test loop_amp-no-cell {a deck without the loop_amp cell gives no figure} -body {
    dict size [run_bench no_cell ".param vdd=1.8" [bench_param]]
} -result 0

test loop_amp-case-no-clamp {a case without a clamp role is refused} -body {
    yardsizer::loop_amp_block [edited_case no_clamp "        clamp   {w 4 l 0.15 m 6}\n" ""]
} -returnCodes error -match glob -result {*sizes have no role 'clamp'*}

test loop_amp-case-bad-step {a step that is no number is refused} -body {
    yardsizer::loop_amp_block [edited_case bad_step "    step 0.9\n" "    step large\n"]
} -returnCodes error -match glob -result {*step must be a positive number*}

test loop_amp-case-short-resistor {a degeneration resistor of 0.2 um is refused} -body {
    yardsizer::loop_amp_block [edited_case short_resistor "rd 1000" "rd 0.2"]
} -returnCodes error -match glob -result {*resistor rd length must be at least 0.5 um*}

test loop_amp-case-no-resistors {a case without resistor lengths is refused} -body {
    yardsizer::loop_amp_block [edited_case no_resistors "    resistors {rb 200 rn 90 rp 40 rd 1000}\n" ""]
} -returnCodes error -match glob -result {*loop_amp has no 'resistors'*}

# emitted netlist

test loop_amp-emit-params {the layout parameters list every transistor and resistor of the netlist in its order} -body {
    set channel [open [file join $::root build reference loop_amp.spice]]
    set text [read $channel]
    close $channel
    set names [lmap {- name} [regexp -all -inline -line {^X(\S+) .* sky130_fd_pr__[np]fet} $text] {set name}]
    set resistors [lmap {- name} [regexp -all -inline -line {^X(\S+) .* sky130_fd_pr__res} $text] {set name}]
    set params [interp create]
    $params eval [list source [file join $::root build reference loop_amp.params.tcl]]
    set order [$params eval {set device_order}]
    set resistor_order [$params eval {set resistor_order}]
    interp delete $params
    list [expr {$order eq $names}] [expr {$resistor_order eq $resistors}] [llength $resistors]
} -result {1 1 4}

# schematic at tt

test loop_amp-schematic-tt {the schematic at tt, 27 C and 1.8 V meets its rows with the figures of doc/loop_amp.md} -body {
    set header [join [list \
        ".lib [yardsizer::model_lib sky130] tt" \
        ".temp 27" \
        ".include [file join $::root build reference loop_amp.spice]" \
        ".param vdd=1.8"] \n]
    set figures [run_bench schematic_tt $header [file join $::root build reference loop_amp.param]]
    list [near $figures gm_us 0.25 0.05] [expr {[dict get $figures a0_db] >= 40}] \
        [expr {[dict get $figures imax_ua] >= 0.3}] [expr {[dict get $figures gm_cg_per_s] <= 2e4}]
} -result {1 1 1 1}

cleanupTests
