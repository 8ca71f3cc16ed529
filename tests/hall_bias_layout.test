# Hall bias: mirror lines of the case block and the emitted dummies

source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

# case block

test hall_bias-case-lines {the reference case lays the mirror out in five lines} -body {
    dict get [yardsizer::hall_bias_block reference] mirror_lines
} -result 5

test hall_bias-case-one-line {a mirror in one line is taken} -body {
    dict get [yardsizer::hall_bias_block [edited_case one_line "    mirror_lines 5\n" "    mirror_lines 1\n"]] mirror_lines
} -result 1

test hall_bias-case-no-line {a mirror in no line is refused} -body {
    yardsizer::hall_bias_block [edited_case no_line "    mirror_lines 5\n" "    mirror_lines 0\n"]
} -returnCodes error -match glob -result {*mirror_lines must be a positive integer, not '0'*}

test hall_bias-case-fraction {a fraction of a line is refused} -body {
    yardsizer::hall_bias_block [edited_case fraction "    mirror_lines 5\n" "    mirror_lines 2.5\n"]
} -returnCodes error -match glob -result {*mirror_lines must be a positive integer, not '2.5'*}

test hall_bias-case-garbled {a line count that is no number is refused} -body {
    yardsizer::hall_bias_block [edited_case garbled "    mirror_lines 5\n" "    mirror_lines five\n"]
} -returnCodes error -match glob -result {*mirror_lines must be a positive integer, not 'five'*}

test hall_bias-case-missing {a case without mirror lines is refused} -body {
    yardsizer::hall_bias_block [edited_case missing "    mirror_lines 5\n" ""]
} -returnCodes error -match glob -result {*hall_bias has no 'mirror_lines'*}

# emitted netlist

test hall_bias-emit-dummies {the built netlist holds two dummy fingers at both ends of every mirror line, at the size of MR and on VDD} -body {
    set channel [open [file join $::root build reference hall_bias.spice]]
    set text [read $channel]
    close $channel
    regexp -line {^XMR \S+ \S+ \S+ \S+ (\S+) (w=\S+ l=\S+)} $text -> model size
    regexp -line {^XMDM (\S+ \S+ \S+ \S+) (\S+) (w=\S+ l=\S+) m=(\S+)$} $text -> nets dummy_model dummy_size m
    list $nets [expr {$dummy_model eq $model}] [expr {$dummy_size eq $size}] $m
} -result {{VDD VDD VDD VDD} 1 1 20}

cleanupTests
