# gm/ID tables from ngspice DC sweeps

namespace eval yardsizer {
    # devices and their polarity
    variable gmid_devices {
        nfet_01v8 n
        pfet_01v8 p
        nfet_01v8_lvt n
        pfet_01v8_lvt p
    }
    # drawn lengths in um and fingers (the widths come from the case); the
    # kit's pfet_01v8_lvt has no model below 0.35 um
    variable gmid_lengths {0.15 0.25 0.5 1 2 4}
    variable gmid_device_lengths {
        nfet_01v8_lvt {0.15 0.25 0.5 1 2 4 8}
        pfet_01v8_lvt {0.35 0.5 1 2 4 8}
    }
    variable gmid_nf 1
    # rail, the |VDS| and |VSB| grids and the |VGS| sweep, V
    variable gmid_vdd 1.8
    variable gmid_vds {0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2}
    variable gmid_vsb {0 0.2 0.4}
    variable gmid_vstep 0.01
    # device quantities saved from each run
    variable gmid_quantities {id gm gds cgg vth vdsat}
    variable gmid_columns {vsb vds l vgs id id_w gm_id gds_id gm_gds cgg_w vth vdsat}
    # rows below this current density are left out, A/um
    variable gmid_min_id_w 1e-9
    # keys gmid_at can look up by
    variable gmid_keys {gm_id vgs id_w}
    # a vds or vsb this close to a grid value is taken as that value, V
    variable gmid_snap 1e-9
    # state of the running ngspice processes
    variable gmid_live
    variable gmid_wake 0
}

# yardsizer gmid ?--case NAME? ?--kit K? ?--corners A,B? ?--jobs N? ?--out DIR?
proc yardsizer::cmd_gmid {args} {
    variable root
    set casename reference
    set kit sky130
    set corners [corner_names]
    set jobs 2
    set out [file join $root build gmid]
    set usage "usage: yardsizer gmid ?--case reference? ?--kit sky130? ?--corners tt,ss_cold,...? ?--jobs N? ?--out DIR?"
    while {[llength $args]} {
        set args [lassign $args option]
        if {$option in {-h --help}} {
            puts $usage
            return
        }
        if {$option ni {--case --kit --corners --jobs --out}} {
            error "unknown option '$option'\n$usage"
        }
        if {![llength $args]} {
            error "option $option needs a value\n$usage"
        }
        set args [lassign $args value]
        switch -- $option {
            --case { set casename $value }
            --kit { set kit $value }
            --corners {
                set corners {}
                foreach name [split $value ,] {
                    set name [string trim $name]
                    if {$name eq ""} { continue }
                    corner $name
                    if {$name ni $corners} { lappend corners $name }
                }
                if {![llength $corners]} { error "--corners names no corner" }
            }
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "--jobs wants a whole number of at least 1, not '$value'"
                }
                set jobs $value
            }
            --out { set out [file normalize $value] }
        }
    }
    set sweeps [gmid_case_widths [read_case $casename]]
    gmid_build $kit $corners $sweeps $jobs $out 1
    return
}

# the device a role names: a device of the tables, or nfet and pfet for
# their 1.8 V devices
proc yardsizer::gmid_device_name {type} {
    variable gmid_devices
    foreach name [list $type ${type}_01v8] {
        if {[dict exists $gmid_devices $name]} { return $name }
    }
    error "unknown device '$type' (known: [dict keys $gmid_devices])"
}

# the drawn lengths swept for a device
proc yardsizer::gmid_lengths_of {device} {
    variable gmid_lengths
    variable gmid_device_lengths
    if {[dict exists $gmid_device_lengths $device]} {
        return [dict get $gmid_device_lengths $device]
    }
    return $gmid_lengths
}

# a width in um as it appears in table names and keys
proc yardsizer::gmid_width_name {width} {
    if {![gmid_finite $width] || $width <= 0} {
        error "width '$width' is not a positive number of um"
    }
    return [format %.10g $width]
}

# the finger widths of the roles under every top-level key of a case that
# has roles: a dict device -> sorted widths
proc yardsizer::gmid_case_widths {case} {
    set source [dict get $case path]
    set widths {}
    dict for {block value} $case {
        if {[catch {dict exists $value roles} found] || !$found} { continue }
        set roles [dict get $value roles]
        if {[catch {dict size $roles}]} {
            error "$source: $block roles is not a list of names and roles"
        }
        dict for {role spec} $roles {
            if {[catch {dict size $spec}]} {
                error "$source: $block role $role is not a list of keys and values"
            }
            foreach key {device finger} {
                if {![dict exists $spec $key]} {
                    error "$source: $block role $role has no $key"
                }
            }
            if {[catch {gmid_device_name [dict get $spec device]} device]} {
                error "$source: $block role $role: $device"
            }
            if {[catch {gmid_width_name [dict get $spec finger]} width]} {
                error "$source: $block role $role: finger $width"
            }
            dict lappend widths $device $width
        }
    }

    # add the loop amplifier's pair and bias, which the hall_bias loop model reads
    if {[dict exists $case hall_bias] && [dict exists $case loop_amp]} {
        foreach role {pair tail nbias} {
            if {[catch {dict get $case loop_amp sizes $role w} width]} { continue }
            if {[catch {gmid_width_name $width} width]} {
                error "$source: loop_amp $role: width $width"
            }
            dict lappend widths nfet_01v8 $width
        }
    }
    if {![dict size $widths]} {
        error "$source: no roles name a device and a finger width"
    }
    return [dict map {device list} $widths { lsort -real -unique $list }]
}

# run the sweeps of corners x devices x widths (sweeps is a dict device ->
# widths) and write their tables under out. Return the count of tables
# written, or fail naming each failed run.
proc yardsizer::gmid_build {kit corners sweeps jobs out {verbose 0}} {
    variable gmid_devices
    set lib [model_lib $kit]
    if {[catch {dict size $sweeps}] || ![dict size $sweeps]} {
        error "no devices and widths to sweep in '$sweeps'"
    }
    dict for {device widths} $sweeps {
        if {![dict exists $gmid_devices $device]} {
            error "unknown device '$device' (known: [dict keys $gmid_devices])"
        }
        if {![llength $widths]} { error "no widths to sweep for $device" }
        foreach width $widths { gmid_width_name $width }
    }
    set runs {}
    foreach name $corners {
        lassign [corner $name] process temp
        dict for {device widths} $sweeps {
            foreach width [lsort -real -unique [lmap w $widths {gmid_width_name $w}]] {
                set dir [file join $out run ${name}_${device}_w$width]
                file mkdir $dir
                file delete -force {*}[glob -nocomplain -directory $dir *.txt]
                gmid_write_file [file join $dir .spiceinit] [gmid_spiceinit]
                gmid_write_file [file join $dir deck.sp] \
                    [gmid_deck $lib $process $temp $device $width]
                lappend runs [dict create name "$name $device w$width" dir $dir \
                    corner $name device $device width $width \
                    process $process temp $temp \
                    table [gmid_table_path $out $name $device $width]]
            }
        }
    }
    set total [llength $runs]
    set started [clock milliseconds]
    if {$verbose} {
        puts "gmid: $total runs ($kit, [llength $corners] corners x [expr {$total / [llength $corners]}] device widths), $jobs at once"
        flush stdout
    }
    set failed {}
    set written 0
    set results [gmid_run_decks $runs $jobs $verbose \
        [list [namespace current]::gmid_finish_run $kit]]
    foreach run $runs {
        set name [dict get $run name]
        set problem [dict get $results $name problem]
        if {$problem ne ""} {
            # a table left from an earlier build would not match this one
            file delete -force [dict get $run table]
            lappend failed "$name: $problem (see [dict get $run dir])"
        } else {
            incr written
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $failed]} {
        error "[llength $failed] of $total runs failed:\n  [join $failed "\n  "]"
    }
    if {$verbose} {
        puts [format "gmid: %d tables written under %s in %.1f s" $written $out $seconds]
    }
    return $written
}

# write the table of a run whose ngspice process went well
proc yardsizer::gmid_finish_run {kit run} {
    set curves [gmid_parse_run [dict get $run dir] [dict get $run device]]
    gmid_write_table [dict get $run table] $kit $run $curves
}

# lines ngspice reads before the deck
proc yardsizer::gmid_spiceinit {} {
    return "* written by yardsizer gmid: the kit's spinit lines\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# the names of the vectors a deck saves, in the order wrdata writes them
proc yardsizer::gmid_vectors {device} {
    variable gmid_quantities
    set lengths [gmid_lengths_of $device]
    set vectors {}
    set index 0
    foreach l $lengths {
        incr index
        foreach quantity $gmid_quantities {
            lappend vectors "@m.xm$index.msky130_fd_pr__$device\[$quantity\]"
        }
    }
    return $vectors
}

# the file a deck writes for one grid point
proc yardsizer::gmid_data_name {vsb vds} {
    return vsb${vsb}_vds${vds}.txt
}

# the ngspice deck of one corner, device and finger width
proc yardsizer::gmid_deck {lib process temp device width} {
    variable gmid_devices
    variable gmid_nf
    variable gmid_vdd
    variable gmid_vds
    variable gmid_vsb
    variable gmid_vstep
    if {![dict exists $gmid_devices $device]} {
        error "unknown device '$device' (known: [dict keys $gmid_devices])"
    }
    set lengths [gmid_lengths_of $device]
    set width [gmid_width_name $width]
    set lines [list "* yardsizer gmid: $device, w $width um, process $process, $temp C" \
        ".lib \"$lib\" $process" ".temp $temp" ""]

    # hang the gate, drain and bulk sources from the source node
    switch -- [dict get $gmid_devices $device] {
        n {
            set source 0
            set sign 1
            set sweep "0 $gmid_vdd $gmid_vstep"
        }
        p {
            lappend lines "Vs s 0 $gmid_vdd"
            set source s
            set sign -1
            set sweep "0 -$gmid_vdd -$gmid_vstep"
        }
    }
    lappend lines "Vgs g $source 0" "Vd d $source 0" "Vb b $source 0"

    # place one device per length
    set index 0
    foreach l $lengths {
        incr index
        lappend lines "Xm$index d g $source b sky130_fd_pr__$device w=$width l=$l nf=$gmid_nf"
    }

    # sweep VGS at each grid point on one model load
    set vectors [join [gmid_vectors $device]]
    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "save $vectors"
    foreach vsb $gmid_vsb {
        foreach vds $gmid_vds {
            lappend lines "alter Vb dc = [expr {-$sign * $vsb}]" \
                "alter Vd dc = [expr {$sign * $vds}]" "dc Vgs $sweep" \
                "wrdata [gmid_data_name $vsb $vds] $vectors"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc yardsizer::gmid_write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# run the deck.sp of each run in its folder, at most jobs at once, and
# with verbose print a line for each finished run; return a dict name -> {problem
# seconds}, problem empty for a run that went well. The command prefix
# finish, when given, is called with each run that went well while the
# others go on, and an error from it fails the run.
proc yardsizer::gmid_run_decks {runs jobs {verbose 1} {finish ""}} {
    variable gmid_live
    variable gmid_wake
    array unset gmid_live
    set results {}
    set queue $runs
    set total [llength $runs]
    set finished 0
    set ended {}
    while {[llength $queue] || [array size gmid_live] || [llength $ended]} {
        while {[llength $queue] && [array size gmid_live] < $jobs} {
            set queue [lassign $queue run]
            gmid_start $run
        }

        # finish one ended run while the others go on
        if {[llength $ended]} {
            set ended [lassign $ended state]
            incr finished
            set name [dict get $state run name]
            set problem [gmid_check_run $state]
            if {$problem eq "" && [llength $finish]
                    && [catch {{*}$finish [dict get $state run]} message]} {
                set problem $message
            }
            set seconds [expr {([clock milliseconds] - [dict get $state start]) / 1000.0}]
            dict set results $name [dict create problem $problem seconds $seconds]
            if {$verbose} {
                set status [expr {$problem eq "" ? "done" : "FAILED"}]
                puts [format "gmid: %-28s %s in %5.1f s  (%d/%d)" \
                    $name $status $seconds $finished $total]
                flush stdout
            }
            continue
        }

        # wait for a process to end
        vwait [namespace current]::gmid_wake
        foreach chan [array names gmid_live] {
            if {[dict get $gmid_live($chan) done]} {
                lappend ended $gmid_live($chan)
                unset gmid_live($chan)
            }
        }
    }
    return $results
}

# start ngspice on one run
proc yardsizer::gmid_start {run} {
    variable gmid_live
    variable gmid_wake
    set here [pwd]
    set state [dict create run $run start [clock milliseconds] output "" \
        done 0 code 0 message ""]
    cd [dict get $run dir]
    try {
        set chan [open [list | ngspice -b deck.sp 2>@1] r]
    } on error message {
        # no process to wait for: report it as finished
        set chan "failed[incr gmid_wake]"
        dict set state done 1
        dict set state code -1
        dict set state message "cannot start ngspice: $message"
        set gmid_live($chan) $state
        after idle [list incr [namespace current]::gmid_wake]
        return
    } finally {
        cd $here
    }
    fconfigure $chan -blocking 0 -translation auto
    set gmid_live($chan) $state
    fileevent $chan readable [list [namespace current]::gmid_read_pipe $chan]
}

# collect the output of one ngspice process; at its end, its exit status
proc yardsizer::gmid_read_pipe {chan} {
    variable gmid_live
    variable gmid_wake
    dict append gmid_live($chan) output [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    set code 0
    set message ""
    if {[catch {close $chan} message options]} {
        set code 1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {
            set code [lindex $error 2]
            set message "ngspice exited with status $code"
        } elseif {[lindex $error 0] eq "CHILDKILLED"} {
            set message "ngspice was killed by [lindex $error 2]"
        }
    }
    dict set gmid_live($chan) code $code
    dict set gmid_live($chan) message $message
    dict set gmid_live($chan) done 1
    incr gmid_wake
}

# keep the log of a finished run and say what went wrong, if anything
proc yardsizer::gmid_check_run {state} {
    set dir [dict get $state run dir]
    set output [dict get $state output]
    catch {gmid_write_file [file join $dir log.txt] $output}
    set problems {}
    if {[dict get $state code] != 0} {
        lappend problems [dict get $state message]
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {\m(error|fatal|abort|aborted)\M} $line]} {
            lappend problems "ngspice: [string trim $line]"
            break
        }
    }
    if {[llength $problems]} {
        return [join $problems "; "]
    }

    # a run other than a gm/ID sweep names the files it must write
    set expected [gmid_data_names]
    set what "grid points"
    if {[dict exists $state run outputs]} {
        set expected [dict get $state run outputs]
        set what outputs
    }
    set missing [lmap name $expected {
        if {[file exists [file join $dir $name]]} { continue }
        set name
    }]
    if {[llength $missing]} {
        return "ngspice wrote no [lindex $missing 0] ([llength $missing] of\
            [llength $expected] $what missing)"
    }
    return ""
}

# the data files of every grid point, in deck order
proc yardsizer::gmid_data_names {} {
    variable gmid_vds
    variable gmid_vsb
    set names {}
    foreach vsb $gmid_vsb {
        foreach vds $gmid_vds {
            lappend names [gmid_data_name $vsb $vds]
        }
    }
    return $names
}

# read every grid point of a run: a dict {vsb vds} -> what gmid_parse_data returns
proc yardsizer::gmid_parse_run {dir device} {
    variable gmid_vds
    variable gmid_vsb
    set curves {}
    foreach vsb $gmid_vsb {
        foreach vds $gmid_vds {
            dict set curves [list $vsb $vds] \
                [gmid_parse_data [file join $dir [gmid_data_name $vsb $vds]] $device]
        }
    }
    return $curves
}

# read the wrdata output of one grid point: a dict with vgs (a list of
# |VGS|) and, under the key {l quantity}, the list of that quantity's magnitudes
proc yardsizer::gmid_parse_data {path device} {
    variable gmid_quantities
    set lengths [gmid_lengths_of $device]
    variable gmid_vdd
    variable gmid_vstep
    if {![file exists $path]} {
        error "$path: no such file"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set lines [split [string trim $text] \n]
    set vectors [gmid_vectors $device]
    set header [lindex $lines 0]
    if {[lrange $header 1 end] ne $vectors} {
        error "$path: line 1 does not name the saved vectors"
    }
    set points [expr {round($gmid_vdd / $gmid_vstep) + 1}]
    if {[llength $lines] - 1 != $points} {
        error "$path: [expr {[llength $lines] - 1}] sweep points, expected $points"
    }
    set width [expr {[llength $vectors] + 1}]
    set vgs {}
    set data {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path line $number: [llength $line] fields, expected $width"
        }
        foreach field $line {
            if {![gmid_finite $field]} {
                error "$path line $number: '$field' is not a finite number"
            }
        }
        # the sweep has steps of a few mV: round away its float noise
        lappend vgs [format %.6g [expr {round(abs([lindex $line 0]) * 1e9) / 1e9}]]
        set column 1
        foreach l $lengths {
            foreach quantity $gmid_quantities {
                dict lappend data [list $l $quantity] [expr {abs([lindex $line $column])}]
                incr column
            }
        }
    }
    dict set data vgs $vgs
    return $data
}

proc yardsizer::gmid_finite {value} {
    if {![string is double -strict $value]} { return 0 }
    if {$value != $value} { return 0 }
    return [expr {abs($value) < Inf}]
}

# write the table of one run, through a temporary file
proc yardsizer::gmid_write_table {path kit run curves} {
    variable gmid_nf
    variable gmid_vds
    variable gmid_vsb
    variable gmid_columns
    variable gmid_min_id_w
    set device [dict get $run device]
    set lengths [gmid_lengths_of $device]
    set width [dict get $run width]
    set lines [list \
        "# generated by yardsizer gmid from ngspice DC sweeps; do not edit" \
        "# kit: $kit" \
        "# corner: [dict get $run corner]" \
        "# device: $device" \
        "# model: sky130_fd_pr__$device" \
        "# process: [dict get $run process]" \
        "# temp: [dict get $run temp]" \
        "# vds: $gmid_vds" \
        "# vsb: $gmid_vsb" \
        "# w: $width" \
        "# nf: $gmid_nf" \
        "# units: vsb V, vds V, l um, vgs V, id A, id_w A/um, gm_id 1/V, gds_id 1/V, gm_gds V/V, cgg_w F/um, vth V, vdsat V" \
        [join $gmid_columns \t]]
    foreach vsb $gmid_vsb {
        foreach vds $gmid_vds {
            set data [dict get $curves [list $vsb $vds]]
            set vgs [dict get $data vgs]
            foreach l $lengths {
                set rows 0
                foreach v $vgs id [dict get $data [list $l id]] \
                        gm [dict get $data [list $l gm]] \
                        gds [dict get $data [list $l gds]] \
                        cgg [dict get $data [list $l cgg]] \
                        vth [dict get $data [list $l vth]] \
                        vdsat [dict get $data [list $l vdsat]] {
                    set id_w [expr {$id / double($width)}]
                    if {$id_w < $gmid_min_id_w} { continue }
                    if {$gds <= 0} {
                        error "[dict get $run name]: gds is $gds at vsb $vsb, vds $vds, l $l, vgs $v"
                    }
                    lappend lines [join [list $vsb $vds $l $v \
                        [format %.6e $id] [format %.6e $id_w] \
                        [format %.6g [expr {$gm / $id}]] \
                        [format %.6g [expr {$gds / $id}]] \
                        [format %.6g [expr {$gm / $gds}]] \
                        [format %.6e [expr {$cgg / double($width)}]] \
                        [format %.6g $vth] [format %.6g $vdsat]] \t]
                    incr rows
                }
                if {!$rows} {
                    error "[dict get $run name]: no point reaches [expr {$gmid_min_id_w}] A/um\
                        at vsb $vsb, vds $vds, l $l"
                }
            }
        }
    }
    file mkdir [file dirname $path]
    set temp $path.part
    gmid_write_file $temp [join $lines \n]\n

    # read it back: never leave a table that its reader refuses
    if {[catch {gmid_read $temp} message]} {
        file delete -force $temp
        error $message
    }
    file rename -force $temp $path
}

# read a table: a dict with path, meta (a dict of the "# key: value"
# lines), columns, the grids vds and vsb, lengths (in file order) and rows
# (a dict {vsb vds l} -> list of rows, each a list of values in the order
# of columns)
proc yardsizer::gmid_read {path} {
    variable gmid_columns
    if {![file exists $path]} {
        error "gm/ID table $path: no such file"
    }
    if {[catch {open $path r} chan]} {
        error "gm/ID table $path: $chan"
    }
    set text [read $chan]
    close $chan
    set meta {}
    set places {}
    set columns {}
    set grid {}
    set rows {}
    set lengths {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }

        # collect the meta data above the header
        if {[string index $line 0] eq "#"} {
            if {![llength $columns]
                    && [regexp {^#\s*([A-Za-z_][\w]*)\s*:\s*(.*)$} $line -> key value]} {
                dict set meta $key [string trim $value]
                dict set places $key $number
            }
            continue
        }
        if {[string match "*\[ \t\]\[ \t\]*" $line] || [string first " " $line] >= 0} {
            set fields [regexp -all -inline {\S+} $line]
        } else {
            set fields [split $line \t]
        }

        # take the header line
        if {![llength $columns]} {
            foreach column $gmid_columns {
                if {$column ni $fields} {
                    error "$path line $number: expected the header line\
                        ([join $gmid_columns " "]), found no column '$column'"
                }
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path line $number: the header names a column twice"
            }
            set columns $fields
            foreach axis {vds vsb} {
                dict set grid $axis [gmid_read_grid $path $meta $places $axis $number]
            }
            set li [lsearch -exact $columns l]
            set vi [lsearch -exact $columns vgs]
            set di [lsearch -exact $columns vds]
            set si [lsearch -exact $columns vsb]
            continue
        }

        # check one row
        if {[llength $fields] != [llength $columns]} {
            error "$path line $number: [llength $fields] fields, expected [llength $columns]"
        }
        foreach field $fields column $columns {
            if {![string is double -strict $field] || $field != $field || !(abs($field) < Inf)} {
                error "$path line $number: $column '$field' is not a finite number"
            }
            if {$field < 0} {
                error "$path line $number: $column is $field, a magnitude must not be negative"
            }
        }

        # find the group of the row, checking each new value once
        set vsb [lindex $fields $si]
        set vds [lindex $fields $di]
        set l [lindex $fields $li]
        if {![info exists known(vsb,$vsb)]} {
            set known(vsb,$vsb) [gmid_grid_key $path $number $grid vsb $vsb]
        }
        if {![info exists known(vds,$vds)]} {
            set known(vds,$vds) [gmid_grid_key $path $number $grid vds $vds]
        }
        if {![info exists known(l,$l)]} {
            if {$l == 0} {
                error "$path line $number: l is 0"
            }
            set key [gmid_length_key $lengths $l]
            if {$key eq ""} {
                lappend lengths $l
                set key $l
            }
            set known(l,$l) $key
        }
        set group [list $known(vsb,$vsb) $known(vds,$vds) $known(l,$l)]
        set vgs [lindex $fields $vi]
        if {[info exists last($group)] && $vgs <= $last($group)} {
            error "$path line $number: vgs $vgs does not rise (after $last($group))\
                within vsb [lindex $group 0], vds [lindex $group 1], l [lindex $group 2]"
        }
        set last($group) $vgs
        dict lappend rows $group $fields
    }
    if {![llength $columns]} {
        error "$path line $number: no header line"
    }
    if {![llength $lengths]} {
        error "$path line $number: the table has no rows"
    }

    # require every length at every grid point
    foreach vsb [dict get $grid vsb] {
        foreach vds [dict get $grid vds] {
            foreach l $lengths {
                if {![dict exists $rows [list $vsb $vds $l]]} {
                    error "$path: no rows at vsb $vsb, vds $vds, l $l"
                }
            }
        }
    }
    return [dict create path $path meta $meta columns $columns \
        vds [dict get $grid vds] vsb [dict get $grid vsb] lengths $lengths rows $rows]
}

# the values of a grid line "# vds: 0.1 0.2 ..." above the header
proc yardsizer::gmid_read_grid {path meta places axis header} {
    if {![dict exists $meta $axis]} {
        error "$path line $header: no '# $axis:' line above the header gives the $axis grid"
    }
    set number [dict get $places $axis]
    set values [regexp -all -inline {\S+} [dict get $meta $axis]]
    if {![llength $values]} {
        error "$path line $number: the $axis grid is empty"
    }
    set last ""
    foreach value $values {
        if {![gmid_finite $value] || $value < 0} {
            error "$path line $number: $axis grid value '$value' is not a finite magnitude"
        }
        if {$last ne "" && $value <= $last} {
            error "$path line $number: the $axis grid does not rise ($value after $last)"
        }
        set last $value
    }
    return $values
}

# the grid value a row's vsb or vds stands for
proc yardsizer::gmid_grid_key {path number grid axis value} {
    set key [gmid_length_key [dict get $grid $axis] $value]
    if {$key eq ""} {
        error "$path line $number: $axis $value is not on the table's grid\
            ([dict get $grid $axis])"
    }
    return $key
}

# the key under which a list holds a value (a length or a grid value), or
# "" when it has none
proc yardsizer::gmid_length_key {lengths l} {
    foreach known $lengths {
        if {$known == $l} { return $known }
    }
    return ""
}

# the file of the table of a corner, device and finger width under dir
proc yardsizer::gmid_table_path {dir corner device width} {
    return [file join $dir $corner ${device}_w[gmid_width_name $width].tsv]
}

# read the table of a corner, device and finger width under dir (default build/gmid)
proc yardsizer::gmid_table {corner device width {dir ""}} {
    variable root
    variable gmid_devices
    corner $corner
    if {![dict exists $gmid_devices $device]} {
        error "unknown device '$device' (known: [dict keys $gmid_devices])"
    }
    set name [gmid_width_name $width]
    if {$dir eq ""} { set dir [file join $root build gmid] }
    set path [gmid_table_path $dir $corner $device $width]
    if {![file exists $path]} {
        error "no gm/ID table for $corner $device at w $name um at $path: run 'yardsizer gmid' first"
    }
    set table [gmid_read $path]

    # refuse a file copied or renamed from another device or width
    set meta [dict get $table meta]
    set found [expr {[dict exists $meta device] ? [dict get $meta device] : "none"}]
    if {$found ne $device} {
        error "gm/ID table $path: its '# device:' line gives $found, not $device"
    }
    set found [expr {[dict exists $meta w] ? [dict get $meta w] : "none"}]
    if {![gmid_finite $found] || $found != $width} {
        error "gm/ID table $path: its '# w:' line gives $found, not $name"
    }
    return $table
}

# every column of a table at length l, |VDS| vds and |VSB| vsb where column
# key equals value. Each neighbouring grid curve is looked up at the value,
# then the results are interpolated linearly in vds and then in vsb.
proc yardsizer::gmid_at {table l key value {vds 0.9} {vsb 0}} {
    variable gmid_keys
    set path [dict get $table path]
    if {$key ni $gmid_keys} {
        error "gm/ID lookup by '$key': the key must be one of $gmid_keys"
    }
    foreach {name number} [list $key $value vds $vds vsb $vsb] {
        if {![gmid_finite $number]} {
            error "gm/ID lookup: $name '$number' is not a finite number"
        }
    }
    set lkey [gmid_length_key [dict get $table lengths] $l]
    if {$lkey eq ""} {
        error "gm/ID table $path has no length $l (lengths: [dict get $table lengths])"
    }
    set across_vds [gmid_bracket $table vds $vds]
    set across_vsb [gmid_bracket $table vsb $vsb]

    # look up each curve, then blend in vds and then in vsb
    set outer {}
    foreach {sb sweight} $across_vsb {
        set inner {}
        foreach {ds dweight} $across_vds {
            lappend inner $dweight [gmid_curve_at $table $sb $ds $lkey $key $value]
        }
        lappend outer $sweight [gmid_blend $inner]
    }
    set result [gmid_blend $outer]
    dict set result $key [expr {double($value)}]
    return $result
}

# the grid values around x and their weights: {g 1.0} on a grid value,
# {g0 w0 g1 w1} between two
proc yardsizer::gmid_bracket {table axis x} {
    variable gmid_snap
    set grid [dict get $table $axis]

    # Take a value within gmid_snap of a grid value as that value. Sums
    # such as 1.8 - 0.6 miss 1.2 by a few ulp and would fall off the grid.
    foreach g $grid {
        if {abs($x - $g) <= $gmid_snap} { return [list $g 1.0] }
    }
    if {$x < [lindex $grid 0] || $x > [lindex $grid end]} {
        error "gm/ID table [dict get $table path]: $axis [format %.9g $x] is outside\
            the table's grid [lindex $grid 0] .. [lindex $grid end]"
    }
    foreach g0 [lrange $grid 0 end-1] g1 [lrange $grid 1 end] {
        if {$g0 < $x && $x < $g1} {
            set t [expr {double($x - $g0) / ($g1 - $g0)}]
            return [list $g0 [expr {1.0 - $t}] $g1 $t]
        }
    }
    error "gm/ID table [dict get $table path]: no grid values around $axis $x"
}

# the weighted sum of result dicts given as {weight dict ...}; a single
# dict comes back as it is
proc yardsizer::gmid_blend {parts} {
    if {[llength $parts] == 2} {
        return [lindex $parts 1]
    }
    lassign $parts wa a wb b
    set result {}
    dict for {column va} $a {
        dict set result $column [expr {$wa * $va + $wb * [dict get $b $column]}]
    }
    return $result
}

# every column on one grid curve where column key equals value,
# interpolated linearly between the two neighbouring rows; key gm_id
# looks only on the branch where gm_id falls monotonically as vgs rises,
# from its peak on to the end of the sweep
proc yardsizer::gmid_curve_at {table vsb vds l key value} {
    set path [dict get $table path]
    set columns [dict get $table columns]
    set rows [dict get $table rows [list $vsb $vds $l]]
    set where "at vsb $vsb, vds $vds, l $l"
    set ki [lsearch -exact $columns $key]
    set values [lmap row $rows {lindex $row $ki}]
    set first 0
    set branch ""
    if {$key eq "gm_id"} {
        # The strong-inversion branch runs from the last row back for as
        # long as gm_id keeps rising. A weak-inversion bump (as the sky130
        # pfet has) ends it below the peak of the curve.
        set first [expr {[llength $values] - 1}]
        while {$first > 0 && [lindex $values $first-1] >= [lindex $values $first]} {
            incr first -1
        }
        set vi [lsearch -exact $columns vgs]
        set branch " (the strong-inversion branch, vgs [lindex $rows $first $vi] .. [lindex $rows end $vi])"
    }
    set span [lrange $values $first end]
    set low [tcl::mathfunc::min {*}$span]
    set high [tcl::mathfunc::max {*}$span]
    if {$value < $low || $value > $high} {
        error "gm/ID table $path: $key $value is outside the table's range\
            [format %.6g $low] .. [format %.6g $high] $where$branch"
    }
    for {set i $first} {$i < [llength $rows]} {incr i} {
        set a [lindex $values $i]
        if {$a == $value} {
            set result {}
            foreach column $columns v [lindex $rows $i] { dict set result $column $v }
            return $result
        }
        if {$i + 1 == [llength $rows]} { break }
        set b [lindex $values $i+1]
        if {($a < $value && $value < $b) || ($b < $value && $value < $a)} {
            set t [expr {double($value - $a) / ($b - $a)}]
            set result {}
            foreach column $columns va [lindex $rows $i] vb [lindex $rows $i+1] {
                dict set result $column [expr {$va + $t * ($vb - $va)}]
            }
            dict set result $key [expr {double($value)}]
            return $result
        }
    }

    # not reached for a value within [low, high] of a contiguous branch
    error "gm/ID table $path: no rows around $key $value $where"
}
