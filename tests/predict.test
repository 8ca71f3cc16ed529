# Predictions against the bench

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set ::extracted [file join $::root build extracted ota.spice]

# run ota_loop on a netlist of the OTA at one corner with plain ngspice
proc run_bench {netlist process temp supply} {
    set key [list $netlist $process $temp $supply]
    if {[info exists ::bench_memo($key)]} { return $::bench_memo($key) }
    if {![file exists $netlist]} { error "no netlist $netlist" }
    set build [file join $::root build reference]
    file mkdir [file join $::scratch runs]
    set deck [file join $::scratch runs bench_[llength [array names ::bench_memo]].sp]
    set channel [open [file join $::root benches ota_loop.sp]]
    set bench [read $channel]
    close $channel
    set bench [string map [list {$ROOT} $::root] [join [lrange [split $bench \n] 1 end] \n]]
    set lib [yardsizer::model_lib sky130]
    set channel [open $deck w]
    puts $channel "* ota_loop at $process $temp C $supply V"
    puts $channel ".lib $lib $process"
    puts $channel ".temp $temp"
    puts $channel ".include $netlist"
    puts $channel ".param vdd=$supply"
    puts $channel $bench
    close $channel
    puts "running ota_loop on [file tail [file dirname $netlist]]/[file tail $netlist] at $process, $temp C, $supply V"
    set output [exec -ignorestderr ngspice -b $deck 2>@1]
    set figures {}
    foreach name {a0_db ugf_mhz pm_deg tail_vds idd_ua} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} {
            error "ota_loop printed no $name"
        }
        dict set figures $name $value
    }
    set ::bench_memo($key) $figures
    return $figures
}

proc predicted {where} {
    dict get [yardsizer::read_sizes reference] predicted $where
}

# model and bench side by side, and 1 when they agree within the bound
proc compare {netlist corner supply figures bound {relative 0}} {
    lassign $figures figure measured
    if {$measured eq ""} { set measured $figure }
    lassign [yardsizer::corner $corner] process temp
    set bench [dict get [run_bench $netlist $process $temp $supply] $measured]
    set model [dict get [predicted "$corner $supply"] $figure]
    if {$relative} {
        set error [expr {$model / $bench - 1}]
        puts [format "  %s at %s %s V: model %.4g, bench %.4g, %+.1f%% (bound %.0f%%)" \
            $figure $corner $supply $model $bench [expr {$error * 100}] [expr {$bound * 100}]]
    } else {
        set error [expr {$model - $bench}]
        puts [format "  %s at %s %s V: model %.4g, bench %.4g, %+.3g (bound %g)" \
            $figure $corner $supply $model $bench $error $bound]
    }
    expr {abs($error) <= $bound}
}

# The model carries estimates of junction, overlap and wiring capacitance, so
# it is held against the netlist that Magic extracts from the layout. Each
# figure is judged both ways: a model that runs high fails as one that runs low.

# A listed miss: the model runs 6.4 dB low at tt, 1.8 V (96.1 against 102.5 dB)
# and 7.7 dB low at ss, 125 C, 1.62 V (91.0 against 98.7 dB) on the reference
# sizing. The error lies on the safe side of the A0 target, and its cause has
# not been traced.
test miss-predict-a0 {the predicted DC gain is within 3 dB of the extracted bench at tt, 1.8 V and ss, 125 C, 1.62 V} -body {
    list [compare $::extracted tt 1.8 a0_db 3.0] [compare $::extracted ss_hot 1.62 a0_db 3.0]
} -result {1 1}

test predict-ugf {the predicted crossover is within 25% of the extracted bench at tt, 1.8 V and ss, 125 C, 1.62 V} -body {
    list [compare $::extracted tt 1.8 ugf_mhz 0.25 1] [compare $::extracted ss_hot 1.62 ugf_mhz 0.25 1]
} -result {1 1}

test predict-pm {the predicted phase margin is within 8 degrees of the extracted bench at tt, 1.8 V and ss, 125 C, 1.62 V} -body {
    list [compare $::extracted tt 1.8 pm_deg 8.0] [compare $::extracted ss_hot 1.62 pm_deg 8.0]
} -result {1 1}

test predict-tail {the predicted tail voltage is within 20 mV of the extracted bench at tt, 1.8 V and ss, -40 C, 1.62 V} -body {
    list [compare $::extracted tt 1.8 tail_vds 0.02] [compare $::extracted ss_cold 1.62 tail_vds 0.02]
} -result {1 1}

# The model counts the branch currents from VDD as sized, so it misses only
# the mirrors' errors from their drain voltages.
test predict-current {the predicted supply current is within 10% of idd_ua of the extracted bench at tt, 1.8 V and ff, 125 C, 1.8 V} -body {
    list [compare $::extracted tt 1.8 {current_ua idd_ua} 0.10 1] [compare $::extracted ff_hot 1.8 {current_ua idd_ua} 0.10 1]
} -result {1 1}

# the bench's own sense: current_ua and idd_ua are both in uA
test predict-current-unit {the predicted supply current and idd_ua are within a factor of 2 of each other} -body {
    set bench [dict get [run_bench $::extracted tt 27 1.8] idd_ua]
    set model [dict get [predicted "tt 1.8"] current_ua]
    expr {$model / $bench > 0.5 && $model / $bench < 2.0}
} -result 1

cleanupTests
