# Command line and shared layout steps

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# command line

test help-stdout {yardsizer help prints its usage on standard output, with nothing on standard error} -body {
    set errors [file join $::scratch help.err]
    set code [catch {exec tclsh [file join $::root yardsizer] help 2> $errors} output]
    set channel [open $errors]
    set stderr [read $channel]
    close $channel
    puts "  standard output: $output"
    list $code $output $stderr
} -match glob -result {0 {usage: yardsizer *help} {}}

# outline of a cell drawn from a device list

source [file join $::root layout lib.tcl]
source [file join $::root layout rows.tcl]
set cell_name probe

test rows-outline-n-p {one n and one p line of two fingers give the outline counted from the generator's constants} -body {
    array unset ::device
    set ::device(MN) {type n w 1 l 0.15 m 2 d A g B s VSS}
    set ::device(MP) {type p w 2 l 0.15 m 2 d A g C s VDD}
    lassign [outline [device_parts {MN MP}] {} 100.0] width height
    puts [format "  outline %.2f x %.2f um" $width $height]

    # Each line holds three 0.32 um buses 0.30 um apart (1.56 um) on 0.29 um
    # above its top bar, which ends 0.35 + 0.37 um over the diffusion of
    # width w, and its poly reaches 0.13 um below. A line adds its gap of
    # 0.6 um, the 0.2 um to its tap bar, the bar of 0.29 um and 0.9 um,
    # and the ring adds 5.0 um.
    set buses [expr {3 * 0.32 + 2 * 0.30}]
    set n_line [expr {1.0 + 0.35 + 0.37 + 0.13 + 0.29 + $buses}]
    set p_line [expr {2.0 + 0.35 + 0.37 + 0.13 + 0.29 + $buses}]
    set each [expr {0.6 + 0.2 + 0.29 + 0.9}]
    set expected_height [expr {$n_line + $each + $p_line + $each + 5.0}]

    # A is on both lines, so it takes a trunk after VSS and VDD, and three
    # 0.4 um trunks 0.4 um apart from x = 0.3 end 0.3 um short of the edge.
    # Each line is narrower, with its strip of 2 x 0.44 + 0.29 um starting
    # at 0.85 um and 0.2 um to spare. The ring adds 4.0 um.
    set trunks [expr {0.3 + 3 * 0.4 + 2 * 0.4 + 0.3}]
    set expected_width [expr {max($trunks, 0.85 + 2 * 0.44 + 0.29 + 0.2) + 4.0}]
    list [format %.2f $width] [format %.2f $height] \
        [format %.2f $expected_width] [format %.2f $expected_height]
} -result {6.60 17.38 6.60 17.38}

cleanupTests
