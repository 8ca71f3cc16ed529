# Predictions against the bench

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# run ota_loop on the sized netlist at one corner with plain ngspice
proc run_bench {process temp supply} {
    set build [file join $::root build reference]
    file mkdir [file join $::scratch runs]
    set deck [file join $::scratch runs bench_$process.sp]
    set channel [open [file join $::root benches ota_loop.sp]]
    set bench [read $channel]
    close $channel
    set bench [string map [list {$ROOT} $::root] [join [lrange [split $bench \n] 1 end] \n]]
    set lib [yardsizer::model_lib sky130]
    set channel [open $deck w]
    puts $channel "* ota_loop at $process $temp C $supply V"
    puts $channel ".lib $lib $process"
    puts $channel ".temp $temp"
    puts $channel ".include [file join $build ota.spice]"
    puts $channel ".param vdd=$supply"
    puts $channel $bench
    close $channel
    puts "running ota_loop at $process, $temp C, $supply V"
    set output [exec -ignorestderr ngspice -b $deck 2>@1]
    set figures {}
    foreach name {a0_db ugf_mhz pm_deg tail_vds} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} {
            error "ota_loop printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc predicted {where} {
    dict get [yardsizer::read_sizes reference] predicted $where
}

# The model carries estimates of junction and wiring capacitance that the
# schematic lacks, so its phase margin runs several degrees low here.
test miss-predict-tt {the predicted figures at tt and 1.8 V agree with the bench on the schematic} -body {
    set bench [run_bench tt 27 1.8]
    set model [predicted "tt 1.8"]
    puts "bench $bench"
    puts "model [dict map {key value} $model {format %.4g $value}]"
    list [expr {abs([dict get $model a0_db] - [dict get $bench a0_db]) < 3.0}] \
        [expr {abs([dict get $model ugf_mhz] / [dict get $bench ugf_mhz] - 1) < 0.25}] \
        [expr {abs([dict get $model pm_deg] - [dict get $bench pm_deg]) < 8.0}] \
        [expr {abs([dict get $model tail_vds] - [dict get $bench tail_vds]) < 0.02}]
} -result {1 1 1 1}

cleanupTests
