# Tests of yardsizer gmid: the table reader, the lookup and one real sweep
source [file join [file dirname [file normalize [info script]]] setup.tcl]
configure {*}$argv

set ::gcases [file join $::cases gmid]
proc gcase {name} { file join $::gcases $name }

# 1 when a and b agree within a relative tolerance
proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-300)}
}

# the message of an error, or "no error: RESULT"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error: $message"
}

set ::small [yardsizer::gmid_read [gcase small.tsv]]

# a scratch folder outside the work tree
set ::gscratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    yardsizer-gmid-test-[pid]]

# reading

test gmid-reads-a-table-with-vds-and-vsb-grids {meta, columns, grids, lengths and rows come back} -body {
    set t $::small
    list [dict get $t meta device] [dict get $t meta temp] [dict get $t meta w] \
        [dict get $t columns] [dict get $t vds] [dict get $t vsb] [dict get $t lengths] \
        [llength [dict get $t rows {0 0.9 0.5}]] [llength [dict get $t rows {0.2 0.3 1}]] \
        [lindex [dict get $t rows {0.2 0.3 1}] end]
} -result {nfet_01v8 27 5 {vsb vds l vgs id id_w gm_id gds_id gm_gds cgg_w vth vdsat} {0.2 0.3 0.9} {0 0.2} {0.5 1} 6 3 {0.2 0.3 1 0.9 4.5e-05 9e-06 8 0.1 80 5e-15 0.72 0.2}}

test gmid-reads-the-table-the-fault-cases-come-from {good.tsv: 2 vds, 1 vsb, 3 rows each} -body {
    set t [yardsizer::gmid_read [gcase good.tsv]]
    list [dict get $t vds] [dict get $t vsb] [dict size [dict get $t rows]] \
        [llength [dict get $t rows {0 0.2 0.5}]]
} -result {{0.2 0.9} 0 2 3}

test gmid-reads-spaces-as-tabs {small.tsv with single spaces and in aligned columns reads the same as with tabs} -body {
    set tabs [dict remove $::small path]
    lmap name {small_spaces.tsv small_aligned.tsv} {
        set table [dict remove [yardsizer::gmid_read [gcase $name]] path]
        expr {$table eq $tabs ? "$name same" : "$name differs"}
    }
} -result {{small_spaces.tsv same} {small_aligned.tsv same}}

test gmid-reader-fails-on-too-few-fields {a row of 11 fields, naming file and line} -body {
    failure { yardsizer::gmid_read [gcase bad_fields.tsv] }
} -match glob -result {*bad_fields.tsv line 16: 11 fields, expected 12}

test gmid-reader-fails-on-a-garbled-number {1e-0x6, naming file, line and column} -body {
    failure { yardsizer::gmid_read [gcase bad_number.tsv] }
} -match glob -result {*bad_number.tsv line 13: id_w '1e-0x6' is not a finite number}

test gmid-reader-fails-on-nan {nan is not a finite number} -body {
    failure { yardsizer::gmid_read [gcase bad_nan.tsv] }
} -match glob -result {*bad_nan.tsv line 15: gm_id 'nan' is not a finite number}

test gmid-reader-fails-on-a-missing-file {the message names the file} -body {
    failure { yardsizer::gmid_read [gcase no_such_table.tsv] }
} -match glob -result {gm/ID table */no_such_table.tsv: no such file}

test gmid-reader-fails-on-a-missing-header {the first data line stands where the header should} -body {
    failure { yardsizer::gmid_read [gcase no_header.tsv] }
} -match glob -result {*no_header.tsv line 10: expected the header line*}

test gmid-reader-fails-on-a-negative-magnitude {gds_id -0.08} -body {
    failure { yardsizer::gmid_read [gcase negative.tsv] }
} -match glob -result {*negative.tsv line 17: gds_id is -0.08, a magnitude must not be negative}

test gmid-reader-fails-when-vgs-falls-within-one-group {0.55 after 0.6} -body {
    failure { yardsizer::gmid_read [gcase vgs_falling.tsv] }
} -match glob -result {*vgs_falling.tsv line 13: vgs 0.55 does not rise (after 0.6) within vsb 0, vds 0.2, l 0.5}

test gmid-reader-fails-on-a-vds-off-the-grid {vds 0.35 on a grid of 0.2 and 0.9} -body {
    failure { yardsizer::gmid_read [gcase off_grid_vds.tsv] }
} -match glob -result {*off_grid_vds.tsv line 16: vds 0.35 is not on the table's grid (0.2 0.9)}

test gmid-reader-fails-on-a-vsb-off-the-grid {vsb 0.1 on a grid of 0} -body {
    failure { yardsizer::gmid_read [gcase off_grid_vsb.tsv] }
} -match glob -result {*off_grid_vsb.tsv line 12: vsb 0.1 is not on the table's grid (0)}

test gmid-reader-fails-without-a-vds-grid {no "# vds:" line} -body {
    failure { yardsizer::gmid_read [gcase no_grid.tsv] }
} -match glob -result {*no_grid.tsv line 9: no '# vds:' line above the header gives the vds grid}

test gmid-reader-fails-on-a-falling-grid {vds 0.9 0.2} -body {
    failure { yardsizer::gmid_read [gcase grid_falling.tsv] }
} -match glob -result {*grid_falling.tsv line 7: the vds grid does not rise (0.2 after 0.9)}

test gmid-reader-fails-on-a-garbled-grid {vsb 0 0.2v} -body {
    failure { yardsizer::gmid_read [gcase grid_garbled.tsv] }
} -match glob -result {*grid_garbled.tsv line 8: vsb grid value '0.2v' is not a finite magnitude}

test gmid-reader-fails-on-a-missing-grid-point {no rows at vds 0.9} -body {
    failure { yardsizer::gmid_read [gcase incomplete.tsv] }
} -match glob -result {*incomplete.tsv: no rows at vsb 0, vds 0.9, l 0.5}

# names

test gmid-table-fails-on-an-unknown-corner {gmid_table nocorner} -body {
    failure { yardsizer::gmid_table nocorner nfet_01v8 $::gcases }
} -match glob -result {unknown corner 'nocorner'*}

test gmid-table-fails-on-an-unknown-device {gmid_table tt nfet_99v9 5} -body {
    failure { yardsizer::gmid_table tt nfet_99v9 5 $::gcases }
} -match glob -result {unknown device 'nfet_99v9'*}

test gmid-table-fails-on-a-missing-table {a known corner, device and width with no file} -body {
    failure { yardsizer::gmid_table tt_hot pfet_01v8 5 $::gcases }
} -match glob -result {no gm/ID table for tt_hot pfet_01v8 at w 5 um at *tt_hot/pfet_01v8_w5.tsv: run 'yardsizer gmid' first}

test gmid-table-reads-the-file-of-its-width {w 5 and 5.0 read named/tt/nfet_01v8_w5.tsv, whose w line says 5} -body {
    set dir [gcase named]
    set a [yardsizer::gmid_table tt nfet_01v8 5 $dir]
    set b [yardsizer::gmid_table tt nfet_01v8 5.0 $dir]
    list [file tail [dict get $a path]] [dict get $a meta w] \
        [file tail [dict get $b path]] [dict get $b meta w]
} -result {nfet_01v8_w5.tsv 5 nfet_01v8_w5.tsv 5}

test gmid-table-fails-on-a-table-filed-under-another-width {nfet_01v8_w2.tsv says w 5, nfet_01v8_w4.tsv has no w line, w 5.000001 has no file} -body {
    set dir [gcase named]
    list [failure { yardsizer::gmid_table tt nfet_01v8 2 $dir }] \
        [failure { yardsizer::gmid_table tt nfet_01v8 4 $dir }] \
        [failure { yardsizer::gmid_table tt nfet_01v8 5.000001 $dir }]
} -match glob -result {{*nfet_01v8_w2.tsv: its '# w:' line gives 5, not 2} {*nfet_01v8_w4.tsv: its '# w:' line gives none, not 4} {no gm/ID table for tt nfet_01v8 at w 5.000001 um at *nfet_01v8_w5.000001.tsv: run 'yardsizer gmid' first}}

test gmid-table-fails-on-a-table-filed-under-another-device {pfet_01v8_w5.tsv holds an nfet table} -body {
    failure { yardsizer::gmid_table tt pfet_01v8 5 [gcase named] }
} -match glob -result {*pfet_01v8_w5.tsv: its '# device:' line gives nfet_01v8, not pfet_01v8}

test gmid-table-fails-on-a-garbled-width {w 0, -2 and 2um} -body {
    list [failure { yardsizer::gmid_table tt nfet_01v8 0 $::gcases }] \
        [failure { yardsizer::gmid_table tt nfet_01v8 -2 $::gcases }] \
        [failure { yardsizer::gmid_table tt nfet_01v8 2um $::gcases }]
} -result {{width '0' is not a positive number of um} {width '-2' is not a positive number of um} {width '2um' is not a positive number of um}}

test gmid-command-fails-on-kit-nokit {yardsizer gmid --kit nokit exits 1 and names the kit} -body {
    run_tool gmid --kit nokit --out [file join $::gscratch nokit]
} -match glob -result {1 {*unknown kit 'nokit'*}}

test gmid-command-fails-on-an-unknown-corner {--corners tt,nocorner exits 1 before any run} -body {
    run_tool gmid --corners tt,nocorner --out [file join $::gscratch nocorner]
} -match glob -result {1 {*unknown corner 'nocorner'*}}

test gmid-command-fails-on-an-unknown-case {--case nocase exits 1 and names the case} -body {
    run_tool gmid --case nocase --out [file join $::gscratch nocase]
} -match glob -result {1 {*no case 'nocase'*}}

test gmid-command-fails-on-a-garbled-finger {--case bad_finger.tcl (pair finger 4x) exits 1 before any run} -body {
    set out [file join $::gscratch badfinger]
    set case [edited_case bad_finger "pair    \{device nfet l 0.5 finger 4 " "pair    \{device nfet l 0.5 finger 4x "]
    lassign [run_tool gmid --case $case --out $out] code output
    list $code $output [file exists $out]
} -match glob -result {1 {*bad_finger.tcl: ota role pair: finger width '4x' is not a positive number of um*} 0}

# finger widths of a case

test gmid-case-widths-of-the-reference-case {nfet fingers 1, 2 and 4 um, pfet fingers 1 and 5 um, and the hall_bias lvt fingers} -body {
    yardsizer::gmid_case_widths [yardsizer::read_case reference]
} -result {nfet_01v8 {1 2 4} pfet_01v8 {1 5} pfet_01v8_lvt {1 5 6} nfet_01v8_lvt 8}

test gmid-case-widths-of-every-block-with-roles {two_blocks.tcl adds the roles of a further block at 3, 0.42 and 2 um} -body {
    set block "reference_buffer {\n    current 20e-6\n    roles {\n        mirror   {device nfet l 1 finger 3 gm_id 12}\n        switch   {device pfet l 0.15 finger 0.42}\n        sink     {device nfet_01v8 l 2 finger 2 gm_id 10}\n    }\n}\n\n# OTA\n"
    yardsizer::gmid_case_widths [yardsizer::read_case [edited_case two_blocks "# OTA\n" $block]]
} -result {nfet_01v8 {1 2 3 4} pfet_01v8 {0.42 1 5} pfet_01v8_lvt {1 5 6} nfet_01v8_lvt 8}

test gmid-case-widths-of-the-loop-amplifier {a loop_amp pair of 3 um fingers is swept for the hall_bias loop model} -body {
    yardsizer::gmid_case_widths [yardsizer::read_case [edited_case pair_three "pair    {w 2 l 1 m 2}" "pair    {w 3 l 1 m 2}"]]
} -result {nfet_01v8 {1 2 3 4} pfet_01v8 {1 5} pfet_01v8_lvt {1 5 6} nfet_01v8_lvt 8}

test gmid-lengths-per-device {pfet_01v8_lvt starts at 0.35 um, where the kit's model does; nfet_01v8 keeps its six lengths} -body {
    set lines [split [yardsizer::gmid_deck models.lib tt 27 pfet_01v8_lvt 6] \n]
    list [yardsizer::gmid_lengths_of pfet_01v8_lvt] [yardsizer::gmid_lengths_of nfet_01v8] \
        [llength [lsearch -all -glob $lines "Xm* sky130_fd_pr__pfet_01v8_lvt w=6 l=* nf=1"]] \
        [llength [yardsizer::gmid_vectors nfet_01v8_lvt]]
} -result {{0.35 0.5 1 2 4 8} {0.15 0.25 0.5 1 2 4} 6 42}

test gmid-case-widths-sort-in-both-orders {fingers 5 then 0.5, and 0.5 then 5} -body {
    set one {path a.tcl ota {roles {a {device nfet finger 5} b {device nfet finger 0.5}}}}
    set two {path a.tcl ota {roles {b {device nfet finger 0.5} a {device nfet finger 5}}}}
    list [yardsizer::gmid_case_widths $one] [yardsizer::gmid_case_widths $two]
} -result {{nfet_01v8 {0.5 5}} {nfet_01v8 {0.5 5}}}

test gmid-case-widths-fail-on-a-garbled-role {no finger, finger 0, an unknown device, a role that is no dict, no roles at all} -body {
    list [failure { yardsizer::gmid_case_widths {path a.tcl ota {roles {pair {device nfet l 0.5}}}} }] \
        [failure { yardsizer::gmid_case_widths {path a.tcl ota {roles {pair {device nfet finger 0}}}} }] \
        [failure { yardsizer::gmid_case_widths {path a.tcl ota {roles {pair {device nfet_99v9 finger 1}}}} }] \
        [failure { yardsizer::gmid_case_widths {path a.tcl ota {roles {pair {device nfet finger}}}} }] \
        [failure { yardsizer::gmid_case_widths {path a.tcl ota {bias_current 1e-5}} }]
} -result {{a.tcl: ota role pair has no finger} {a.tcl: ota role pair: finger width '0' is not a positive number of um} {a.tcl: ota role pair: unknown device 'nfet_99v9' (known: nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt)} {a.tcl: ota role pair is not a list of keys and values} {a.tcl: no roles name a device and a finger width}}

test gmid-load-tables-fails-on-a-width-of-the-case-with-no-table {the reference case needs nfet at w 1, which named/ has not} -body {
    failure { yardsizer::load_tables [gcase named] [yardsizer::read_case reference] }
} -match glob -result {no gm/ID table for tt nfet_01v8 at w 1 um at *named/tt/nfet_01v8_w1.tsv: run 'yardsizer gmid' first}

test gmid-table-of-takes-the-width-of-the-device {nfet 2 and 2.0 and nfet_01v8 5 find their tables; nfet 4, nfet 2.000001 and pfet 2 were not loaded} -body {
    set tables {tt {nfet_01v8 {2 two 5 five}}}
    list [yardsizer::table_of $tables tt nfet 2] [yardsizer::table_of $tables tt nfet 2.0] \
        [yardsizer::table_of $tables tt nfet_01v8 5] \
        [failure { yardsizer::table_of $tables tt nfet 4 }] \
        [failure { yardsizer::table_of $tables tt nfet 2.000001 }] \
        [failure { yardsizer::table_of $tables tt pfet 2 }]
} -result {two two five {no gm/ID table loaded for tt nfet_01v8 at w 4 um} {no gm/ID table loaded for tt nfet_01v8 at w 2.000001 um} {no gm/ID table loaded for tt pfet_01v8 at w 2 um}}

# lookup

test gmid-at-just-inside-the-range-passes {vgs 0.8 - 1e-9 and gm_id 7 + 1e-9 at l 0.5} -body {
    set a [yardsizer::gmid_at $::small 0.5 vgs [expr {0.8 - 1e-9}]]
    set b [yardsizer::gmid_at $::small 0.5 gm_id [expr {7 + 1e-9}]]
    set c [yardsizer::gmid_at $::small 0.5 gm_id 25]
    list [near [dict get $a gm_id] 7 1e-6] [near [dict get $b vgs] 0.8 1e-6] \
        [dict get $c vgs]
} -result {1 1 0.4}

test gmid-at-just-past-the-range-fails {vgs 0.8001 and gm_id 25.001 name the value and the range} -body {
    list [failure { yardsizer::gmid_at $::small 0.5 vgs 0.8001 }] \
        [failure { yardsizer::gmid_at $::small 0.5 gm_id 25.001 }] \
        [failure { yardsizer::gmid_at $::small 0.5 gm_id 6.999 }]
} -match glob -result {{*vgs 0.8001 is outside the table's range 0.3 .. 0.8 at vsb 0, vds 0.9, l 0.5} {*gm_id 25.001 is outside the table's range 7 .. 25 at vsb 0, vds 0.9, l 0.5 (the strong-inversion branch, vgs 0.4 .. 0.8)} {*gm_id 6.999 is outside the table's range 7 .. 25 at vsb 0, vds 0.9, l 0.5 *}}

test gmid-at-fails-on-a-length-not-in-the-table {l 0.75} -body {
    failure { yardsizer::gmid_at $::small 0.75 gm_id 10 }
} -match glob -result {*has no length 0.75 (lengths: 0.5 1)}

test gmid-at-fails-on-an-unknown-key {gds_id is no lookup key} -body {
    failure { yardsizer::gmid_at $::small 0.5 gds_id 0.1 }
} -match glob -result {*must be one of gm_id vgs id_w}

test gmid-at-interpolates-on-a-rising-key {vgs 0.625: a quarter of the way from 0.6 to 0.7} -body {
    set r [yardsizer::gmid_at $::small 0.5 vgs 0.625]
    list [near [dict get $r gm_id] 13] [near [dict get $r id_w] 5.5e-6] \
        [near [dict get $r gm_gds] 77.5] [near [dict get $r vdsat] 0.1125] \
        [dict get $r l]
} -result {1 1 1 1 0.5}

test gmid-at-interpolates-on-a-falling-key {gm_id 13: a quarter of the way from 14 to 10} -body {
    set r [yardsizer::gmid_at $::small 0.5 gm_id 13]
    list [near [dict get $r vgs] 0.625] [near [dict get $r id_w] 5.5e-6] \
        [near [dict get $r gds_id] 0.175] [near [dict get $r cgg_w] 2.1e-15]
} -result {1 1 1 1}

test gmid-at-interpolates-on-id-w {id_w 1.5e-5: half way from 1e-5 to 2e-5 at l 0.5} -body {
    set r [yardsizer::gmid_at $::small 0.5 id_w 1.5e-5]
    list [near [dict get $r vgs] 0.75] [near [dict get $r gm_id] 8.5]
} -result {1 1}

test gmid-at-takes-gm-id-from-the-strong-inversion-branch {gm_id 24.5 lies past the peak, vgs 0.41, not before it} -body {
    set r [yardsizer::gmid_at $::small 0.5 gm_id 24.5]
    near [dict get $r vgs] 0.41
} -result 1

test gmid-at-keeps-gm-id-to-the-monotonic-branch {past a weak-inversion bump: 20.5 is found at vgs 0.508, 21.5 is out of 9 .. 21} -body {
    set t [yardsizer::gmid_read [gcase bump.tsv]]
    set r [yardsizer::gmid_at $t 2 gm_id 20.5]
    list [near [dict get $r vgs] [expr {0.5 + 0.1 / 12}]] \
        [failure { yardsizer::gmid_at $t 2 gm_id 21.5 }]
} -match glob -result {1 {*gm_id 21.5 is outside the table's range 9 .. 21 at vsb 0, vds 0.9, l 2 (the strong-inversion branch, vgs 0.5 .. 0.7)}}

test gmid-at-reads-the-second-length {gm_id 11.5 at l 1: vgs between 0.6 and 0.8} -body {
    set r [yardsizer::gmid_at $::small 1 gm_id 11.5]
    near [dict get $r vgs] 0.7
} -result 1

# lookup across vds and vsb

test gmid-at-interpolates-in-vds-both-ways {vgs 0.7 at vds 0.6: id_w rises and gds_id falls from the vds 0.3 curve to the vds 0.9 curve} -body {
    set r [yardsizer::gmid_at $::small 0.5 vgs 0.7 0.6]
    list [near [dict get $r id_w] 9.5e-6] [near [dict get $r gds_id] 0.15] \
        [near [dict get $r gm_gds] 75] [near [dict get $r vds] 0.6] [expr {[dict get $r vsb] == 0}]
} -result {1 1 1 1 1}

test gmid-at-weighs-the-nearer-vds-curve-more {vds 0.4 is one sixth of the way from 0.3 to 0.9; vds 0.25 half way from 0.2 to 0.3} -body {
    set a [yardsizer::gmid_at $::small 0.5 vgs 0.7 0.4]
    set b [yardsizer::gmid_at $::small 0.5 vgs 0.7 0.25]
    list [near [dict get $a id_w] [expr {9e-6 + 1e-6 / 6}]] \
        [near [dict get $a gds_id] [expr {0.2 - 0.1 / 6}]] \
        [near [dict get $b id_w] 8.5e-6] [near [dict get $b gds_id] 0.3]
} -result {1 1 1 1}

test gmid-at-interpolates-in-vds-and-vsb {gm_id 13 at vds 0.6, vsb 0.1: vgs half way from 0.625 to 0.725} -body {
    set r [yardsizer::gmid_at $::small 0.5 gm_id 13 0.6 0.1]
    list [near [dict get $r vgs] 0.675] [near [dict get $r vth] 0.65] \
        [near [dict get $r id_w] 5.225e-6] [near [dict get $r gds_id] 0.2625] \
        [near [dict get $r vsb] 0.1] [dict get $r gm_id]
} -result {1 1 1 1 1 13.0}

test gmid-at-takes-a-grid-curve-as-it-is {vds 0.3 and vsb 0.2 on the grid: the row of the file comes back} -body {
    set r [yardsizer::gmid_at $::small 1 vgs 0.9 0.3 0.2]
    list [dict get $r id] [dict get $r gds_id] [dict get $r vth]
} -result {4.5e-05 0.1 0.72}

test gmid-at-needs-the-value-on-every-neighbouring-curve {id_w 1.9e-5 at vds 0.6 lies past the vds 0.3 curve} -body {
    list [near [dict get [yardsizer::gmid_at $::small 0.5 id_w 1.9e-5] vgs] 0.79] \
        [failure { yardsizer::gmid_at $::small 0.5 id_w 1.9e-5 0.6 }]
} -match glob -result {1 {*id_w 1.9e-5 is outside the table's range 9e-09 .. 1.8e-05 at vsb 0, vds 0.3, l 0.5}}

test gmid-at-vds-just-inside-the-grid-passes {vds 0.9 - 1e-6 and 0.2 + 1e-6} -body {
    set a [yardsizer::gmid_at $::small 0.5 vgs 0.7 [expr {0.9 - 1e-6}]]
    set b [yardsizer::gmid_at $::small 0.5 vgs 0.7 [expr {0.2 + 1e-6}]]
    list [near [dict get $a gds_id] 0.1 1e-5] [near [dict get $b gds_id] 0.4 1e-5]
} -result {1 1}

test gmid-at-vds-just-past-the-grid-fails {vds 0.9 + 1e-6 and 0.2 - 1e-6} -body {
    list [failure { yardsizer::gmid_at $::small 0.5 vgs 0.7 [expr {0.9 + 1e-6}] }] \
        [failure { yardsizer::gmid_at $::small 0.5 vgs 0.7 [expr {0.2 - 1e-6}] }]
} -match glob -result {{*vds 0.900001 is outside the table's grid 0.2 .. 0.9} {*vds 0.199999 is outside the table's grid 0.2 .. 0.9}}

test gmid-at-takes-a-vds-within-a-nanovolt-as-the-grid-value {1.8 - 0.9 + 1e-10 reads the vds 0.9 curve} -body {
    set r [yardsizer::gmid_at $::small 0.5 vgs 0.7 [expr {1.8 - 0.9 + 1e-10}]]
    list [dict get $r vds] [dict get $r gds_id]
} -result {0.9 0.1}

test gmid-at-vsb-past-the-grid-fails {vsb 0.2 + 1e-6 and -1e-6} -body {
    list [failure { yardsizer::gmid_at $::small 0.5 vgs 0.7 0.9 [expr {0.2 + 1e-6}] }] \
        [failure { yardsizer::gmid_at $::small 0.5 vgs 0.7 0.9 -1e-6 }] \
        [near [dict get [yardsizer::gmid_at $::small 0.5 vgs 0.7 0.9 [expr {0.2 - 1e-6}]] vth] 0.7 1e-5]
} -match glob -result {{*vsb 0.200001 is outside the table's grid 0 .. 0.2} {*vsb -1e-06 is outside the table's grid 0 .. 0.2} 1}

test gmid-at-fails-on-a-one-point-grid-off-its-point {bump.tsv has vds 0.9 only} -body {
    failure { yardsizer::gmid_at [yardsizer::gmid_read [gcase bump.tsv]] 2 vgs 0.6 0.8 }
} -match glob -result {*vds 0.8 is outside the table's grid 0.9 .. 0.9}

test gmid-at-fails-on-a-garbled-vds {vds 0.9x} -body {
    failure { yardsizer::gmid_at $::small 0.5 vgs 0.7 0.9x }
} -result {gm/ID lookup: vds '0.9x' is not a finite number}

# the deck and its output

test gmid-deck-sweeps-every-grid-point {24 sweeps; the pfet bulk sits above its source, the nfet bulk below} -body {
    set p [split [yardsizer::gmid_deck models.lib tt 27 pfet_01v8 5] \n]
    set n [split [yardsizer::gmid_deck models.lib tt 27 nfet_01v8 5] \n]
    list [llength [lsearch -all $p "dc Vgs 0 -1.8 -0.01"]] \
        [llength [lsearch -all $n "dc Vgs 0 1.8 0.01"]] \
        [llength [lsearch -all $p "wrdata vsb0.4_vds1.2.txt *"]] \
        [lsearch -inline -all $p "alter Vb dc = 0.4"] [lsearch -inline -all -glob $n "alter Vb dc = -0.4"] \
        [lsearch -inline -all $p "alter Vd dc = -0.15"]
} -result {24 24 1 {{alter Vb dc = 0.4} {alter Vb dc = 0.4} {alter Vb dc = 0.4} {alter Vb dc = 0.4} {alter Vb dc = 0.4} {alter Vb dc = 0.4} {alter Vb dc = 0.4} {alter Vb dc = 0.4}} {{alter Vb dc = -0.4} {alter Vb dc = -0.4} {alter Vb dc = -0.4} {alter Vb dc = -0.4} {alter Vb dc = -0.4} {alter Vb dc = -0.4} {alter Vb dc = -0.4} {alter Vb dc = -0.4}} {{alter Vd dc = -0.15} {alter Vd dc = -0.15} {alter Vd dc = -0.15}}}

test gmid-deck-places-its-finger-width {w 2.0 places six nfet of w=2 nf=1, one per length} -body {
    set lines [split [yardsizer::gmid_deck models.lib tt 27 nfet_01v8 2.0] \n]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines "Xm* sky130_fd_pr__nfet_01v8 w=2 l=* nf=1"]] \
        [llength [lsearch -all -glob $lines "Xm*"]] [failure { yardsizer::gmid_deck models.lib tt 27 nfet_99v9 2 }]
} -result {{* yardsizer gmid: nfet_01v8, w 2 um, process tt, 27 C} 6 6 {unknown device 'nfet_99v9' (known: nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt)}}

test gmid-parse-data-reads-a-finite-file {wrdata_good.txt: 181 sweep points, gm of l 0.5 at every one} -body {
    set data [yardsizer::gmid_parse_data [gcase wrdata_good.txt] nfet_01v8]
    list [llength [dict get $data vgs]] [lindex [dict get $data vgs] 98] \
        [lsort -unique [dict get $data {0.5 gm}]]
} -result {181 0.98 0.0002}

test gmid-parse-data-fails-on-nan {wrdata_nan.txt: gm of l 0.5 is nan at vgs 0.98} -body {
    failure { yardsizer::gmid_parse_data [gcase wrdata_nan.txt] nfet_01v8 }
} -match glob -result {*wrdata_nan.txt line 100: 'nan' is not a finite number}

test gmid-parse-data-fails-on-inf {wrdata_inf.txt: vdsat of l 4 is -inf at vgs 1.48} -body {
    failure { yardsizer::gmid_parse_data [gcase wrdata_inf.txt] nfet_01v8 }
} -match glob -result {*wrdata_inf.txt line 150: '-inf' is not a finite number}

test gmid-run-fails-on-a-missing-grid-point {every data file but vsb0.2_vds0.45.txt} -body {
    set dir [file join $::gscratch missing]
    file mkdir $dir
    foreach name [yardsizer::gmid_data_names] {
        if {$name ne "vsb0.2_vds0.45.txt"} { yardsizer::gmid_write_file [file join $dir $name] "" }
    }
    yardsizer::gmid_check_run [dict create run [dict create dir $dir] output "" code 0 message ""]
} -result {ngspice wrote no vsb0.2_vds0.45.txt (1 of 24 grid points missing)}

# real sweeps against a second deck

# build the tt tables of nfet at w 2 and 5 and of pfet at w 1 once, and
# return one of them (nfet at w 5 by default)
proc real_table {{device nfet_01v8} {width 5}} {
    set out [file join $::gscratch ngspice]
    if {![info exists ::real_built]} {
        puts "  building the tt tables of nfet_01v8 at w 2 and 5 um and pfet_01v8 at w 1 um"
        yardsizer::gmid_build sky130 tt {nfet_01v8 {2 5} pfet_01v8 1} 2 $out
        set ::real_built 1
    }
    if {![info exists ::real_table($device,$width)]} {
        set ::real_table($device,$width) [yardsizer::gmid_table tt $device $width $out]
    }
    return $::real_table($device,$width)
}

# dID/dVGS at VDS 0.9 V and dID/dVDS at VDS 0.2 V, both at VGS 0.7 V and
# l 0.5, from one ngspice run
proc finite_differences {} {
    if {[info exists ::finite_differences]} { return $::finite_differences }
    set dir [file join $::gscratch fd]
    file mkdir $dir
    yardsizer::gmid_write_file [file join $dir .spiceinit] [yardsizer::gmid_spiceinit]
    yardsizer::gmid_write_file [file join $dir fd.sp] [join [list \
        "* finite differences of ID at VGS 0.7 V" \
        ".lib \"[yardsizer::model_lib sky130]\" tt" ".temp 27" \
        "Vd d 0 0.9" "Vgs g 0 0.7" \
        "Xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1" \
        ".control" "set num_threads=1" \
        "dc Vgs 0.695 0.705 0.01" "wrdata gm.txt i(Vd)" \
        "alter Vgs dc = 0.7" "alter Vd dc = 0.2" \
        "dc Vd 0.195 0.205 0.01" "wrdata gds.txt i(Vd)" \
        ".endc" ".end"] \n]\n
    puts "  running the finite-difference deck"
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b fd.sp >& fd.log
    } finally {
        cd $here
    }
    set slopes {}
    foreach name {gm gds} {
        set chan [open [file join $dir $name.txt]]
        set lines [split [string trim [read $chan]] \n]
        close $chan
        if {[llength $lines] != 2} { error "fd deck: $name.txt has [llength $lines] points, expected 2" }
        lassign [lindex $lines 0] x1 i1
        lassign [lindex $lines 1] x2 i2
        dict set slopes $name [expr {abs($i2 - $i1) / ($x2 - $x1)}]
    }
    set ::finite_differences $slopes
    return $slopes
}

test gmid-ngspice-gm-matches-a-finite-difference {tt nfet, l 0.5, vgs 0.7, vds 0.9, vsb 0: table gm within 3% of dID/dVGS} -body {
    set table [real_table]
    set row [yardsizer::gmid_at $table 0.5 vgs 0.7]
    set gm [expr {[dict get $row gm_id] * [dict get $row id]}]
    set fd [dict get [finite_differences] gm]
    set error [expr {abs($gm / $fd - 1)}]
    puts "  gm table [format %.4e $gm] S, finite difference [format %.4e $fd] S,\
        off by [format %.2f [expr {100 * $error}]]%"
    list [dict get $table meta process] [dict get $table meta temp] \
        [dict get $table vds] [dict get $table vsb] [expr {$error < 0.03}]
} -result {tt 27 {0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2} {0 0.2 0.4} 1}

test gmid-ngspice-gds-at-low-vds-matches-a-finite-difference {tt nfet, l 0.5, vgs 0.7, vds 0.2, vsb 0: table gds within 5% of dID/dVDS} -body {
    set row [yardsizer::gmid_at [real_table] 0.5 vgs 0.7 0.2]
    set gds [expr {[dict get $row gds_id] * [dict get $row id]}]
    set fd [dict get [finite_differences] gds]
    set error [expr {abs($gds / $fd - 1)}]
    puts "  gds table [format %.4e $gds] S, finite difference [format %.4e $fd] S,\
        off by [format %.2f [expr {100 * $error}]]%"
    expr {$error < 0.05}
} -result 1

test gmid-ngspice-table-ends-at-its-grid {vds 0.1 and 1.2 pass, 1.2 + 1e-6 and 0.1 - 1e-6 fail, vsb 0.4 passes and 0.4 + 1e-6 fails} -body {
    set table [real_table]
    list [dict exists [yardsizer::gmid_at $table 1 vgs 0.8 0.1] gds_id] \
        [dict exists [yardsizer::gmid_at $table 1 vgs 0.8 1.2 0.4] gds_id] \
        [failure { yardsizer::gmid_at $table 1 vgs 0.8 [expr {1.2 + 1e-6}] }] \
        [failure { yardsizer::gmid_at $table 1 vgs 0.8 [expr {0.1 - 1e-6}] }] \
        [failure { yardsizer::gmid_at $table 1 vgs 0.8 0.9 [expr {0.4 + 1e-6}] }]
} -match glob -result {1 1 {*vds 1.200001 is outside the table's grid 0.1 .. 1.2} {*vds 0.099999 is outside the table's grid 0.1 .. 1.2} {*vsb 0.400001 is outside the table's grid 0 .. 0.4}}

test gmid-ngspice-tables-carry-their-width {nfet at w 2 and 5 and pfet at w 1 read their own files, whose w lines agree} -body {
    lmap {device width} {nfet_01v8 2 nfet_01v8 5 pfet_01v8 1} {
        set table [real_table $device $width]
        list [file tail [dict get $table path]] [dict get $table meta device] [dict get $table meta w]
    }
} -result {{nfet_01v8_w2.tsv nfet_01v8 2} {nfet_01v8_w5.tsv nfet_01v8 5} {pfet_01v8_w1.tsv pfet_01v8 1}}

test gmid-ngspice-narrow-finger-carries-less-current {tt nfet l 0.5 at gm_id 12: id_w at w 2 is 2% to 15% below w 5} -body {
    set narrow [dict get [yardsizer::gmid_at [real_table nfet_01v8 2] 0.5 gm_id 12] id_w]
    set wide [dict get [yardsizer::gmid_at [real_table nfet_01v8 5] 0.5 gm_id 12] id_w]
    set ratio [expr {$narrow / $wide}]
    puts "  id_w at gm_id 12: w 2 [format %.4e $narrow] A/um, w 5 [format %.4e $wide] A/um,\
        ratio [format %.3f $ratio]"
    expr {$ratio > 0.85 && $ratio < 0.98}
} -result 1

# The points of the second deck: name, device, width, l, |VGS|, |VDS|, |VSB|
set ::op_points {
    n0 nfet_01v8 2 0.5 0.7 0.9 0
    n4 nfet_01v8 2 0.5 0.8 0.45 0.4
    p0 pfet_01v8 1 0.5 0.9 0.9 0
}

# the drain current, cgg and vdsat of one device per point from a plain
# .op deck, run once: a dict name -> {id cgg vdsat}
proc second_deck {} {
    if {[info exists ::second_deck]} { return $::second_deck }
    set dir [file join $::gscratch op]
    file mkdir $dir
    set lines [list "* one device per point at its own operating point" \
        ".lib \"[yardsizer::model_lib sky130]\" tt" ".temp 27"]
    set prints {}
    foreach {name device width l vgs vds vsb} $::op_points {
        # ground the nfet source and put the pfet source at the rail
        if {[string match n* $device]} {
            set sign 1
            set source 0
        } else {
            set sign -1
            set source s$name
            lappend lines "Vs$name $source 0 1.8"
        }
        lappend lines "Vg$name g$name $source [expr {$sign * $vgs}]" \
            "Vd$name d$name $source [expr {$sign * $vds}]" \
            "Vb$name b$name $source [expr {-$sign * $vsb}]" \
            "X$name d$name g$name $source b$name sky130_fd_pr__$device w=$width l=$l nf=1"
        set model "@m.x$name.msky130_fd_pr__$device"
        lappend prints "i(vd$name)" "$model\[cgg\]" "$model\[vdsat\]"
    }
    lappend lines ".control" "set num_threads=1" "save all [join $prints]" "op"
    foreach vector $prints { lappend lines "print $vector" }
    lappend lines ".endc" ".end"
    yardsizer::gmid_write_file [file join $dir .spiceinit] [yardsizer::gmid_spiceinit]
    yardsizer::gmid_write_file [file join $dir op.sp] [join $lines \n]\n
    puts "  running the second deck (.op of [expr {[llength $::op_points] / 7}] devices)"
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b op.sp >& op.log
    } finally {
        cd $here
    }
    set chan [open [file join $dir op.log]]
    set output [read $chan]
    close $chan
    set values {}
    foreach {name device width l vgs vds vsb} $::op_points {
        set model "@m.x$name.msky130_fd_pr__$device"
        foreach {key vector} [list id "i(vd$name)" cgg "$model\[cgg\]" vdsat "$model\[vdsat\]"] {
            set pattern "^[regsub -all {[][().@]} $vector {\\&}] = (\\S+)\\s*$"
            if {![regexp -line -nocase $pattern $output -> value] || ![yardsizer::gmid_finite $value]} {
                error "second deck printed no finite $vector (see $dir/op.log)"
            }
            dict set values $name $key [expr {abs($value)}]
        }
    }
    set ::second_deck $values
    return $values
}

# a table quantity at each point of the second deck against the deck's
# value of it: a list {name table deck error ...}, error relative
proc against_second_deck {column key {per_width 0}} {
    set deck [second_deck]
    set result {}
    foreach {name device width l vgs vds vsb} $::op_points {
        set row [yardsizer::gmid_at [real_table $device $width] $l vgs $vgs $vds $vsb]
        set table [dict get $row $column]
        set value [dict get $deck $name $key]
        if {$per_width} { set value [expr {$value / $width}] }
        set error [expr {abs($table / $value - 1)}]
        puts [format "  %s %s w %s l %s vgs %s vds %s vsb %s: %s table %.5e, second deck %.5e, off by %.4f%%" \
            $name $device $width $l $vgs $vds $vsb $column $table $value [expr {100 * $error}]]
        lappend result $name $table $value $error
    }
    return $result
}

# Table and second deck solve the same model at the same bias, so only the
# table's seven digits and ngspice's convergence (reltol 1e-3) part them.
test gmid-ngspice-id-w-matches-a-second-deck {nfet w 2 at vsb 0 and 0.4, pfet w 1: table id_w within 0.5% of the .op drain current over the width} -body {
    lmap {name table deck error} [against_second_deck id_w id 1] { expr {$error < 0.005} }
} -result {1 1 1}

test gmid-ngspice-cgg-w-matches-a-second-deck {nfet w 2 at vsb 0 and 0.4, pfet w 1: table cgg_w within 0.5% of the .op cgg over the width} -body {
    lmap {name table deck error} [against_second_deck cgg_w cgg 1] { expr {$error < 0.005} }
} -result {1 1 1}

test gmid-ngspice-vdsat-matches-a-second-deck {nfet w 2 at vsb 0 and 0.4, pfet w 1: table vdsat within 0.5% of the .op vdsat} -body {
    lmap {name table deck error} [against_second_deck vdsat vdsat] { expr {$error < 0.005} }
} -result {1 1 1}

file delete -force $::gscratch
cleanupTests
