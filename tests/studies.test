# Tolerance and top-plate switch studies

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# each study script in an interpreter of its own, because both have a main
proc study {name} {
    set child [interp create]
    $child eval [list set ::argv0 none]
    $child eval [list source [file join $::root benches $name.tcl]]
    return $child
}
set ::converge [study converge]
set ::top_switch [study top_switch]

proc rewrite {text {reltol 1e-4} {step 1n}} {
    $::converge eval [list rewrite $text build/converge/x/benches $reltol $step]
}

# tolerance study: the copies of the decks

test converge-reltol {an .options line gets the new reltol and keeps the rest} -body {
    rewrite "* deck\n.options reltol=5e-3 method=gear\nr1 a 0 1"
} -result "* deck\n.options reltol=1e-4 method=gear\nr1 a 0 1"

test converge-control-option {an option line in the control section gets it too} -body {
    rewrite "* deck\n.control\noption reltol=1e-3\n.endc"
} -result "* deck\n.control\noption reltol=1e-4\n.endc"

test converge-no-reltol {a deck on the default tolerance gets a line after its title} -body {
    rewrite "* deck\nr1 a 0 1"
} -result "* deck\n.options reltol=1e-4\nr1 a 0 1"

test converge-step {a transient with a largest step gets the new one, and uic stays} -body {
    list [rewrite "  tran 1n \$tstop 0 20n" ""] [rewrite "tran 1n 2u 0 20n uic" ""]
} -result {{  tran 1n $tstop 0 1n} {tran 1n 2u 0 1n uic}}

test converge-short-tran {a transient without a largest step is left, because it already takes at most its print step} -body {
    rewrite "tran 0.1n 1u" ""
} -result "tran 0.1n 1u"

test converge-includes {the copies include the copied benches, not the originals} -body {
    rewrite ".include \$ROOT/benches/front_end.inc\n.include \$ROOT/build/reference/x.param" "" ""
} -result ".include \$ROOT/build/converge/x/benches/front_end.inc\n.include \$ROOT/build/reference/x.param"

test converge-nothing {without a tolerance or a step the deck is copied as it is} -body {
    rewrite "* deck\n.options reltol=5e-3\ntran 1n 2u 0 20n" "" ""
} -result "* deck\n.options reltol=5e-3\ntran 1n 2u 0 20n"

# top-plate switch study

proc drift {lines count} {
    $::top_switch eval [list drift [join $lines \n] $count]
}

test top-switch-drift {samples on a line of 8.5 uV a period with an offset give 8.5 both ways up} -body {
    set rising [lmap index {0 1 2 3 4 5} {string cat "sample $index " [expr {100.0 + 8.5 * $index}]}]
    set falling [lmap index {0 1 2 3 4 5} {string cat "sample $index " [expr {100.0 - 8.5 * $index}]}]
    list [format %.6f [drift $rising 6]] [format %.6f [drift $falling 6]]
} -result {8.500000 -8.500000}

test top-switch-missing {a missing sample fails} -body {
    catch {drift {"sample 0 1.0" "sample 1 2.0" "sample 3 4.0"} 4} message
    set message
} -result {no sample 2 of 4}

test top-switch-extra {more samples than asked for fail} -body {
    catch {drift {"sample 0 1.0" "sample 1 2.0" "sample 2 3.0"} 2} message
    set message
} -result {3 samples, not 2}

test top-switch-nan {a sample that is not a number fails} -body {
    catch {drift {"sample 0 1.0" "sample 1 nan"} 2} message
    set message
} -result {sample 1 is not a number}

test top-switch-variant {the variant puts an NMOS of the top units on each top-plate PMOS, on the advanced phase} -body {
    set netlist [join {
        ".subckt sc_lowpass VDD VSS CLK VREF IBIAS HALLP HALLN COILP COILN OUT"
        "XT1P T P1AB VREF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4"
        "XT2P T P2AB VG VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 m=4"
        "XH1N BH P1 HALLP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1"
        ".ends sc_lowpass"} \n]
    set variant [$::top_switch eval [list gate_variant $netlist]]
    regexp -all -inline -line {^XT\dN .*$} $variant
} -result {{XT1N T P1A VREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4} {XT2N T P2A VG VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4}}

test top-switch-variant-missing {a netlist without the top-plate PMOS fails} -body {
    catch {$::top_switch eval [list gate_variant ".subckt sc_lowpass\n.ends sc_lowpass"]} message
    set message
} -result {no XT1P in the netlist}

cleanupTests
