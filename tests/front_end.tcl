# Front-end stand-ins for the step and kickback benches

# parameters of the reference case, as emitted into build/reference
set ::hall_bias_values {cr 1.41225e-12 ratio 38 fast 8e6 slow 4e6 k_fast 0.992928 k_slow 0.997186 cx 1.68554e-11 rplate 2000
    vref 0.9 ibias_load 0.8}
set ::sc_lowpass_values {fclk 8e6 cu 3.4445e-14 nh 52 nc 16 ns 1 nf 637 fc_sized 1998.81 ih_sized 0.000383657
    sens_sized 1.99502 si 100 coil_area 1e-5}

# write one parameter file into the scratch folder
proc param_file {name values} {
    set path [file join $::scratch $name.param]
    set channel [open $path w]
    puts $channel ".param [join [lmap {key value} $values {string cat $key = $value}]]"
    close $channel
    return $path
}

# Hall bias with a fixed Hall current and IBIAS. X sits at 0 V, so the
# operating point keeps the nominal SC resistor, and G and its filter node
# only need to exist.
proc hall_bias_standin {{ih 383.66e-6}} {
    join [list ".subckt hall_bias VDD VSS CLK VREF IHALL IBIAS" \
        "iih VDD IHALL $ih" "iib VDD IBIAS 10u" \
        "rx x VSS 1e6" "rg g VSS 1e6" "rgf gf VSS 1e6" \
        ".ends hall_bias"] \n
}

# A phase is a continuous ramp from 0 to 1 over 50 mV of its input about a
# level, because a jump in a behavioural source drives the time step to
# nothing.
proc above {node level} {
    return "min(max((v($node,VSS) - $level)/0.05 + 0.5, 0), 1)"
}

proc below {node level} {
    return "min(max(($level - v($node,VSS))/0.05 + 0.5, 0), 1)"
}

# SC low-pass of ideal switches and capacitors. CLK through an RC of 'tau'
# makes the phases: P1 above 1.2 V and P2 below 0.6 V, and the advanced
# phases rise with them and open on the edge of CLK itself. The OTA is a
# VCVS of 'gain' about VREF behind 'rout'. Options set the on resistance of
# each group of switches, exchange the phases of every bottom plate, the
# coil connections, or P and N of both inputs, put VSS in place of HALLN
# (reset_hall p) or HALLP (reset_hall n) through a switch of the top plate's
# resistance so that the other Hall terminal charges the Hall capacitor
# from 0 V, and rename the node of P1A.
proc sc_lowpass_standin {args} {
    set options [dict merge {nh 52 nc 16 ns 1 nf 637 cu 34.445e-15 ron 100 ron_top {} ron_hall {} ron_coil {}
        gain 1e7 rout 100 tie 3e3 tau 5e-9 swap_bottom 0 swap_coil 0 swap_inputs 0 reset_hall {} p1a p1a} $args]
    dict with options {}
    set lines [list ".subckt sc_lowpass VDD VSS CLK VREF IBIAS HALLP HALLN COILP COILN OUT"]
    foreach group {top hall coil} {
        set value [set ron_$group]
        if {$value eq ""} { set value $ron }
        lappend lines ".model switch_$group sw vt=0.9 vh=0.1 ron=$value roff=1e12"
    }

    # phases from CLK
    set supply "v(VDD,VSS)"
    lappend lines "rdelay CLK late [expr {$tau / 1e-12}]" "cdelay late VSS 1p"
    lappend lines "bp1 p1 VSS v = $supply*[above late 1.2]"
    lappend lines "bp2 p2 VSS v = $supply*[below late 0.6]"
    lappend lines "b$p1a $p1a VSS v = $supply*min([above CLK 0.9], [above late 1.2])"
    lappend lines "bp2a p2a VSS v = $supply*min([below CLK 0.9], [below late 0.6])"

    # capacitors in units
    foreach name {ch cc cs} bottom {bh bc bs} count [list $nh $nc $ns] {
        if {$count > 0} { lappend lines "$name t $bottom [expr {$count * $cu}]" }
    }
    lappend lines "cf vg OUT [expr {$nf * $cu}]"

    # top plate on VREF in phase 1 and on VG in phase 2
    lappend lines "st1 t VREF $p1a VSS switch_top" "st2 t vg p2a VSS switch_top"

    # bottom plates
    lassign {p1 p2} first second
    if {$swap_bottom} { lassign {p2 p1} first second }
    lassign {HALLP HALLN COILP COILN} hall_first hall_second coil_first coil_second
    if {$swap_inputs} { lassign {HALLN HALLP COILN COILP} hall_first hall_second coil_first coil_second }
    if {$swap_coil} { lassign [list $coil_second $coil_first] coil_first coil_second }
    lassign {switch_hall switch_hall} hall_first_switch hall_second_switch
    if {$reset_hall eq "p"} { lassign {VSS switch_top} hall_second hall_second_switch }
    if {$reset_hall eq "n"} { lassign {VSS switch_top} hall_first hall_first_switch }
    lappend lines "sh1 bh $hall_first $first VSS $hall_first_switch" "sh2 bh $hall_second $second VSS $hall_second_switch"
    lappend lines "sc1 bc $coil_first $first VSS switch_coil" "sc2 bc $coil_second $second VSS switch_coil"
    lappend lines "ss1 bs VREF $first VSS switch_top" "ss2 bs OUT $second VSS switch_top"

    # OTA, bias load and the coil tie
    lappend lines "eota drive VREF VREF vg $gain" "rout drive OUT $rout"
    lappend lines "rbias IBIAS VSS 10k" "rtie COILN VREF $tie"
    lappend lines ".ends sc_lowpass"
    join $lines \n
}

# Write a front-end bench on stand-ins into the scratch folder and run it.
# The deck's title line is replaced, the includes of front_end.inc and
# sources.inc point at copies, every parameter file is swapped for the
# test's own, and the header holds the cells. Edits are pairs of text and
# its replacement in the deck (edit), front_end.inc (edit_include) or
# sources.inc (edit_sources). The log goes to a file, whose path is
# returned; ::output holds it too.
proc run_front_end {bench name header args} {
    set options [dict merge [list hall_bias [param_file hall_bias $::hall_bias_values] \
        sc_lowpass [param_file sc_lowpass $::sc_lowpass_values] edit {} edit_include {} edit_sources {}] $args]
    set dir [file join $::scratch runs]
    file mkdir $dir
    set map [list {$ROOT/build/reference/hall_bias.param} [dict get $options hall_bias] \
        {$ROOT/build/reference/sc_lowpass.param} [dict get $options sc_lowpass]]

    # copy the includes with the parameter files swapped and the edits made
    set copies {}
    foreach {file key} {sources.inc edit_sources front_end.inc edit_include} {
        set channel [open [file join $::root benches $file]]
        set text [read $channel]
        close $channel
        set text [string map [concat $map $copies [list {$ROOT} $::root]] $text]
        foreach {from to} [dict get $options $key] {
            if {[string first $from $text] < 0} { error "$file has no '$from'" }
            set text [string map [list $from $to] $text]
        }
        set copy [file join $dir ${bench}_${name}_$file]
        set channel [open $copy w]
        puts $channel $text
        close $channel
        lappend copies "\$ROOT/benches/$file" $copy
    }

    # deck without its title line, with edits of its own
    set channel [open [file join $::root benches $bench.sp]]
    set text [read $channel]
    close $channel
    set text [join [lrange [split $text \n] 1 end] \n]
    foreach {from to} [dict get $options edit] {
        if {[string first $from $text] < 0} { error "$bench.sp has no '$from'" }
        set text [string map [list $from $to] $text]
    }
    set text [string map [concat $map $copies [list {$ROOT} $::root]] $text]

    set deck [file join $dir ${bench}_$name.sp]
    set channel [open $deck w]
    puts $channel "* $bench on $name"
    puts $channel ".param vdd=1.8"
    puts $channel $header
    puts $channel $text
    close $channel

    puts "running $bench on $name"
    set started [clock milliseconds]
    catch {exec -ignorestderr ngspice -b $deck 2>@1} ::output
    puts [format "  ngspice took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    set log [file join $dir ${bench}_$name.log]
    set channel [open $log w]
    puts $channel $::output
    close $channel
    return $log
}

# figures printed as 'name = value'
proc figures_of {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc near {figures name value tolerance} {
    if {![dict exists $figures $name]} { return "no $name" }
    expr {abs([dict get $figures $name] - $value) <= $tolerance}
}
