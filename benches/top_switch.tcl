#!/usr/bin/env tclsh
# Top-plate switch study: drift of OUT at VREF with PMOS and with transmission gates

# Runs sc_lowpass alone on its schematic, with OUT and VG held at VREF until
# 1 ns and a bench source for IBIAS, once as emitted (PMOS alone on T) and
# once with the NMOS halves of the transmission gates that the top plate
# had before, every other device unchanged. The drift of OUT per period
# times (Nf + Ns)/Ns is the fixed point of OUT.
# usage: tclsh benches/top_switch.tcl [PROCESS TEMP VDD]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sample_log.tcl]
namespace import sample_log::read_text sample_log::write_text

# the emitted netlist with the NMOS halves of the earlier transmission gates
# put beside the top-plate PMOS, of the same units and of the Hall switch's size
proc gate_variant {netlist} {
    set gates {}
    foreach name {XT1P XT2P} {
        if {![regexp -line "^$name T (\\S+) (\\S+) VDD \\S+ w=\\S+ l=\\S+ m=(\\d+)$" $netlist -> gate side units]} {
            error "no $name in the netlist"
        }
        if {![regexp -line {^XH1N \S+ \S+ \S+ VSS (\S+) (w=\S+ l=\S+)} $netlist -> nmos size]} {
            error "no XH1N in the netlist"
        }
        lappend gates "[string map {P N} $name] T [string range $gate 0 end-1] $side VSS $nmos $size m=$units"
    }
    if {[string first "\n.ends sc_lowpass" $netlist] < 0} { error "no end of sc_lowpass in the netlist" }
    string map [list "\n.ends sc_lowpass" "\n[join $gates \n]\n.ends sc_lowpass"] $netlist
}

# least-squares slope of the samples in uV over their index, from the
# 'sample INDEX VALUE' lines of a log; every index up to count must be there
proc drift {text count} {
    set values {}
    foreach {- index value} [regexp -all -inline -line {^sample (\d+) (\S+)$} $text] {
        if {![sample_log::finite $value]} { error "sample $index is not a number" }
        dict set values $index $value
    }
    lassign {0.0 0.0 0.0 0.0} sx sy sxx sxy
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values $index]} { error "no sample $index of $count" }
        set y [dict get $values $index]
        set sx [expr {$sx + $index}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $index * $index}]
        set sxy [expr {$sxy + $index * $y}]
    }
    if {[dict size $values] != $count} { error "[dict size $values] samples, not $count" }
    expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}
}

proc main {argv} {
    lassign [concat $argv {tt 27 1.8}] process temp supply
    set build [file join $::root build reference]
    set folder [file join $::root build study top_switch ${process}_${temp}_$supply]
    file mkdir $folder

    # the emitted netlist and its variant
    set netlist [read_text [file join $build sc_lowpass.spice]]
    write_text [file join $folder pmos.spice] $netlist
    write_text [file join $folder gate.spice] [gate_variant $netlist]

    # sizes for the fixed point
    set param [read_text [file join $build sc_lowpass.param]]
    regexp {nf=(\d+)} $param -> nf
    regexp {ns=(\d+)} $param -> ns
    regexp {fclk=(\S+)} $param -> fclk
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    foreach kind {pmos gate} {
        set deck [join [list "* top-plate switch study, $kind" \
            ".lib \"$lib\" $process" \
            ".include [file join $build ota.spice]" \
            ".include [file join $build clockgen.spice]" \
            ".include [file join $folder $kind.spice]" \
            ".temp $temp" \
            ".options reltol=1e-4 method=gear rshunt=1e12" \
            "vdd vdd 0 $supply" "vref ref 0 0.9" \
            "vck ck 0 pulse(0 $supply 10n 0.2n 0.2n [expr {0.5 / $fclk - 0.2e-9}] [expr {1.0 / $fclk}])" \
            "iib vdd ib 10u" "vhp hallp 0 0.77" "vhn halln 0 0.77" "rcp coilp coiln 10" \
            "xsc vdd 0 ck ref ib hallp halln coilp coiln out sc_lowpass" \
            "vhold hold 0 pwl(0 1 1n 0)" "sout out ref hold 0 opswitch" "svg xsc.vg ref hold 0 opswitch" \
            ".model opswitch sw vt=0.5 vh=0.1 ron=1 roff=1e15" \
            ".control" "set num_threads=1" "tran 1n 3.01u 0 1n" "linearize v(out)" \
            "let index = 0" "while index < 22" \
            "  let at = floor((10e-9 + [expr {0.5 / $fclk}] - 0.5e-9 + (index + 2)*[expr {1.0 / $fclk}])*1e9 + 0.5)" \
            "  let value = (v(out)\[at\] - 0.9)*1e6" "  echo sample \$&index \$&value" "  let index = index + 1" \
            "end" ".endc" ".end"] \n]
        write_text [file join $folder $kind.sp] $deck\n
        puts "top_switch: running $kind at $process, $temp C, $supply V"
        catch {exec ngspice -b [file join $folder $kind.sp] > [file join $folder $kind.log] 2>@1}
        set slope [drift [read_text [file join $folder $kind.log]] 22]
        puts [format "top_switch %s %s %s %s: drift %.2f uV per period, fixed point %.1f mV" \
            $kind $process $temp $supply $slope [expr {$slope * ($nf + $ns) / $ns / 1e3}]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {main $argv} message]} {
        puts stderr "top_switch: $message"
        exit 1
    }
}
