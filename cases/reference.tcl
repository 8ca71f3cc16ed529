# Reference case

kit sky130

# sensor and clock
hall_sensitivity 100
coil_area 1.0e-5
clock 8e6
corner_frequency 2000
sensitivity 2.0
supply 1.8
supply_low 1.62
reference 0.9
plate_resistance 2000

# capacitor counts
unit_side 4
counts {hall 52 coil 16 damping 1 feedback 637 resistor 41 mirror 38}

# OTA
ota {
    bias_current 10e-6
    load 1e-12
    targets {a0_db 86 ugf_mhz 25 pm_deg 50 tail_vds 0.15 sat_margin 0.05 current_ua 250 pfet_overdrive 0.1 offset_mv 1.2}
    margins {tail_vds 0.05 offset_mv 0.1}
    ugf_margin 1.4
    tail_ratio {4}
    fold_extra 3
    cascode_margin {pfet 0.1 nfet 0.2}
    junction_per_um 0.8e-15
    overlap_per_um 0.25e-15
    node_wiring 50e-15
    stage2_ratio {10}
    zero_factor {1.0}
    offset {
        choices {
            pair    {l {1 2}}
            pmirror {l {2 4} gm_id {10}}
            nload   {l {2} gm_id {8 10}}
        }
    }
    roles {
        nmirror {device nfet l 1   finger 2 gm_id 20}
        pair    {device nfet l 0.5 finger 4 gm_id 22}
        pmirror {device pfet l 0.5 finger 5 gm_id 12}
        pcasc   {device pfet l 0.25 finger 5 gm_id 11}
        ncasc   {device nfet l 0.5 finger 2 gm_id 12}
        nload   {device nfet l 0.5 finger 2 gm_id 9}
        driver  {device nfet l 0.5 finger 2 gm_id 9}
        pbias   {device pfet l 4   finger 1}
        nbias   {device nfet l 4   finger 1}
    }
}

# clock generator: sizes in um, load in F on every output
clockgen {
    load 100e-15
    delay_stages 1
    advance_stages 1
    sizes {
        logic   {n {w 0.84 l 0.15 m 1} p {w 1.26 l 0.15 m 1}}
        nand    {n {w 0.84 l 0.15 m 2} p {w 1.26 l 0.15 m 1}}
        delay   {n {w 2 l 1.5 m 2} p {w 2 l 1.5 m 4}}
        advance {n {w 2 l 1 m 1} p {w 2 l 1 m 2}}
        driver  {n {w 1 l 0.15 m 2} p {w 1 l 0.15 m 4}}
        gate    {n {w 1 l 0.15 m 4} p {w 1 l 0.15 m 4}}
    }
}

# loop amplifier of hall_bias: sizes in um, resistor lengths in um at 0.35 um
# width, gate capacitor in F and input step of the current figures in V
loop_amp {
    cg 15e-12
    step 0.9
    resistors {rb 200 rn 90 rp 40 rd 1000}
    sizes {
        pair    {w 2 l 1 m 2}
        tail    {w 1 l 4 m 3}
        clamp   {w 4 l 0.15 m 6}
        fold    {w 2 l 4 m 8}
        pcasc   {w 2 l 1 m 4}
        ncasc   {w 1 l 1 m 2}
        nmirror {w 1 l 4 m 2}
        nbias   {w 1 l 4 m 4}
        pbias   {w 2 l 4 m 4}
    }
}

# Hall bias: clocks of the ih_clock bench in Hz, the MiM array of the SC
# resistor (columns and rows of unit positions, the units beyond the
# resistor's count and one ring around them are dummies), the lines that the
# mirror's bottom devices are laid out in (two dummy fingers at each end of
# every line), the phase timing of clockgen in ns (least and greatest of its
# sign-off), the loop amplifier's least gain, systematic offset in V and gate
# level at balance in V below VDD, and the roles and switches that yardsizer
# size sizes; the mirror is sized as one unit, and its l lists the lengths to
# try
hall_bias {
    clocks {8e6 4e6}
    ibias_load 0.8
    cr_array {cols 7 rows 6}
    mirror_lines 5
    phases {gap {4.6 7.7} advance {1.4 2.3}}
    amplifier {gain 100 offset 0 balance 0.75}
    targets {ratio_pct 2.5 headroom 0.05 cr_cx 0.1 gm_cg 2e4 pm_deg 60 ripple_db 30 settle_taus 8}
    margins {ratio_pct 0.2 gm_cg 1e3 pm_deg 2}
    roles {
        mirror {device pfet_01v8_lvt l {2 4 8} finger 6 gm_id 8}
        casc   {device pfet_01v8_lvt l 0.5 finger 5 gm_id 12}
        cbias  {device pfet_01v8_lvt l 4 finger 1}
        cx     {device nfet_01v8_lvt l 8 finger 8}
        cg     {device nfet_01v8_lvt l 8 finger 8}
        cf     {device nfet_01v8_lvt l 8 finger 8 m 4}
    }
    switches {
        swn {device nfet_01v8_lvt l 0.15 finger 4}
        swp {device pfet_01v8_lvt l 0.35 finger 4}
        swg {device nfet_01v8 l 0.15 finger 2}
    }
}

# SC low-pass: the MiM array's columns and rows of unit positions (the units
# beyond the capacitors' counts and one ring around them are dummies), the
# length in um and the count of the resistors that tie COILN to VREF, the
# swings in V of the coil and of OUT about VREF, the settling target (time
# constants in a phase, which is half a period less the greatest gap of
# clockgen in ns) and one finger of each side of the transmission gates,
# which yardsizer size counts (the top-plate switches are PMOS fingers
# alone). The tie is four resistors of 0.51 um in parallel, about 880 Ohm,
# because one (3.5 kOhm) cost a 3 pF coil 0.14 dB of coil gain at 1 MHz at
# tt and two 0.054 dB. The kit's resistor generator draws a body 0.16 um shorter than l, and
# Magic's rules refuse a body under 0.35 um.
sc_lowpass {
    array {cols 27 rows 27}
    tie {l 0.51 count 4}
    swings {coil 0.35 out 0.3}
    targets {phase_taus 8 gap 7.7}
    switches {
        swn {device nfet_01v8_lvt l 0.15 finger 4}
        swp {device pfet_01v8_lvt l 0.35 finger 4}
    }
}
