# the column: 16 bitcells, write driver, precharge and sense latch
source [file join [file dirname [info script]] draw.tcl]

# bitcell, drawn from the bottom edge of its 6T strip. Mirrored cells share the va tap at
# the top and the vss tap at the bottom.
set cell_top 2.59
set cell_bottom -2.14
set cell_height [expr {$cell_top - $cell_bottom}]
set pitch 2.28
# bitlines and supply straps on metal2, centre x from the 6T strip's first contact
set track_wbl 0.0
set track_rbl 0.456
set track_vss 0.9
set track_va 1.3
set track_wblb 1.72

proc bitcell {} {
    global track_rbl track_vss track_va cell_top cell_bottom

    set wn 0.64
    set wp 0.42
    set pullup_y 1.775
    set read_y -1.42
    set pullup_top [expr {$pullup_y + $wp}]
    set pullup_middle [expr {$pullup_y + $wp / 2.0}]
    rect nwell -0.28 [expr {$pullup_y - 0.18}] 2.0 $cell_top

    # devices: 6T strip wbl|wwl|q|qb|vss|q|qb|wwl|wblb, pull-ups q|qb|va|q|qb, read port rbl|rwl|rmid|qb|vss
    set six [strip n -0.145 0.0 $wn {c g c g c g c g c}]
    strip p 0.285 $pullup_y $wp {c g c g c}
    strip n -0.075 $read_y $wn {c g g c}
    lassign $six c0 g1 c1 g2 c2 g3 c3 g4 c4

    # gates: qb runs through all three strips, q through two, wordline gates down to their contacts
    rect poly 0.57 [expr {$read_y - 0.13}] 0.72 [expr {$pullup_top + 0.13}]
    rect poly 1.0 -0.13 1.15 [expr {$pullup_top + 0.13}]
    rect poly 0.14 -0.275 0.29 0.77
    rect poly 1.43 -0.275 1.58 0.77
    rect poly 0.21 -1.695 0.36 -0.65
    poly_contact 0.215 -0.275
    poly_contact 1.505 -0.275
    poly_contact 0.225 -1.695

    # cross-coupling: q on li to the q gate, qb on li to the qb gate, and each storage
    # node's two drains joined on metal1
    poly_contact 1.075 0.915
    rect li 0.345 0.155 0.515 1.08
    rect li 0.345 0.75 1.16 1.08
    poly_contact 0.645 1.455
    rect li 0.56 1.29 1.375 1.62
    rect li 1.205 1.29 1.375 [expr {$pullup_middle + 0.165}]
    foreach x {0.43 1.29} {
        mcon $x 0.32
        mcon $x $pullup_middle
        rect m1 [expr {$x - 0.115}] 0.175 [expr {$x + 0.115}] [expr {$pullup_middle + 0.145}]
    }

    # supplies: pull-up sources to the n tap, both pull-down sources to the p tap. Taps, their
    # contacts and the rails are centred on the cell edges and drawn whole by both cells.
    rect li 0.775 [expr {$pullup_middle - 0.165}] 0.945 [expr {$cell_top + 0.165}]
    rect li 0.775 [expr {$cell_bottom - 0.165}] 0.945 0.485
    rect nsd -0.1 [expr {$cell_top - 0.125}] 1.82 [expr {$cell_top + 0.125}]
    rect psd -0.28 [expr {$cell_bottom - 0.125}] 2.0 [expr {$cell_bottom + 0.125}]
    cut nsc 0.86 $cell_top
    cut psc 0.86 $cell_bottom
    cut mcon 0.86 $cell_top
    cut mcon 0.86 $cell_bottom
    rect m1 -0.28 [expr {$cell_top - 0.14}] 2.0 [expr {$cell_top + 0.14}]
    rect m1 -0.28 [expr {$cell_bottom - 0.14}] 2.0 [expr {$cell_bottom + 0.14}]
    via1 $track_va $cell_top
    via1 $track_vss $cell_bottom

    # wordlines on metal1
    mcon 0.215 -0.275 x
    mcon 1.505 -0.275 x
    mcon 0.225 -1.695 x
    rect m1 -0.28 -0.39 2.0 -0.16
    rect m1 -0.28 -1.81 2.0 -1.58

    # bitlines: write bitlines straight up from the 6T strip ends, rbl jogged right on metal1
    mcon $c0 0.32
    via1 $c0 0.32
    mcon $c4 0.32
    via1 $c4 0.32
    mcon 0.07 -1.10 x
    rect m1 -0.075 -1.23 0.616 -0.97
    via1 $track_rbl -1.10 x
}

# write driver below the array, in four slices each drawn from its own top. The wbl tristate
# sits on the left and the wblb tristate on the right, so that we_en, en_b and db run down a
# channel beside each one. wbl and wblb end on their tristates.
proc write_driver {base} {
    global shift_x

    set wn_stack 1.5
    set wp_stack 4.0
    set wp_en 2.0
    set wn_en 1.5
    set wn_db 0.84
    set wp_db 1.5
    set wn_dd 1.0
    set wp_dd 3.0

    # wbl tristate: wbl|we_en|db|vss over wbl|en_b|db|va
    place $shift_x $base 1
    strip n -0.145 -1.9 $wn_stack {c g g c}
    rect li 0.705 -0.44 0.945 -0.165
    mcon 0.0 -0.75
    via1 0.0 -0.75
    mcon 0.0 -1.6
    rect m1 -0.115 -3.095 0.115 -0.6
    poly_contact_x 0.155 -2.175
    rect li 0.07 -2.26 0.485 -2.09
    mcon 0.4 -2.175 x

    rect nwell -0.325 -6.86 2.045 -2.5
    strip p -0.145 -6.68 $wp_stack {c g g c}
    rect poly 0.5 -2.55 0.65 -2.03
    mcon 0.0 -2.95
    rect li 0.705 -3.335 1.465 -3.165
    rect nsd 1.205 -3.455 1.465 -3.045
    cut nsc 1.3 -3.25
    cut mcon 1.3 -3.25
    via1 1.3 -3.25

    # we_en lands at x 0, where wbl has ended, and runs down the channel at x 0.3
    rect m1 0.33 -4.66 0.47 -2.29
    via1 0.0 -4.5
    via2 0.0 -4.5
    rect m1 0.0 -4.66 0.47 -4.34
    rect m1 0.23 -18.81 0.37 -4.34

    # en_b and db gates below the wbl tristate, db down the channel at x -0.05
    rect poly 0.14 -7.0 0.29 -6.81
    poly_contact 0.155 -7.0
    rect poly 0.5 -7.54 0.65 -6.81
    poly_contact 0.575 -7.54
    rect li 0.07 -7.165 1.805 -6.835
    rect li -0.135 -7.625 0.66 -7.455
    mcon -0.05 -7.54
    rect m1 -0.12 -20.5 0.02 -7.54

    # en inverter: va|we_en|en_b over vss|we_en|en_b
    place $shift_x [expr {$base - 7.4}] 1
    rect nwell -0.325 -2.18 2.045 0.54
    strip p 1.145 -2.0 $wp_en {c g c}
    rect li 1.635 -0.04 1.805 0.565
    mcon 1.29 -0.3
    via1 1.3 -0.3
    rect poly 1.43 -2.52 1.58 -2.13
    poly_contact 1.38 -2.345
    mcon 1.38 -2.345 x
    rect m1 0.23 -2.46 1.525 -2.23
    strip n 1.145 -4.15 $wn_en {c g c}
    rect li 1.635 -2.69 1.805 -1.96
    mcon 1.29 -3.85
    rect m1 0.77 -3.965 1.405 -3.735
    via1 0.9 -3.85

    # wblb tristate: va|dd|en_b|wblb over vss|dd|we_en|wblb
    place $shift_x [expr {$base - 12.4}] 1
    rect nwell -0.325 -4.18 2.045 0.18
    rect poly 1.43 0.13 1.58 0.325
    poly_contact 1.63 0.325
    rect li 1.545 0.4 1.805 0.89
    strip p 0.785 -4.0 $wp_stack {c g g c}
    mcon 0.93 -0.45
    rect m1 0.815 -0.595 1.43 -0.305
    via1 1.3 -0.45
    mcon 1.72 -0.35
    via1 1.72 -0.35
    rect nsd 0.1 -1.2 0.5 -0.7
    cut nsc 0.3 -0.95
    rect li 0.135 -1.035 1.015 -0.865
    strip n 0.785 -6.02 $wn_stack {c g g c}
    rect poly 1.07 -4.39 1.22 -4.13
    mcon 0.93 -5.27
    via1 0.9 -5.27
    mcon 1.72 -4.9
    via1 1.72 -4.9
    rect psd 0.1 -5.52 0.5 -5.02
    cut psc 0.3 -5.27
    rect li 0.135 -5.355 1.015 -5.185

    # dd and we_en gates of the wblb tristate
    rect poly 1.07 -6.295 1.22 -6.02
    poly_contact_x 1.085 -6.295
    rect poly 1.43 -6.295 1.58 -6.02
    poly_contact_x 1.625 -6.295
    mcon 1.625 -6.295 x
    rect m1 0.23 -6.41 1.77 -6.18

    # db and dd inverters: db|d|vss and dd|db|vss over db|d|va and dd|db|va
    place $shift_x [expr {$base - 19.2}] 1
    strip n -0.145 -0.84 $wn_db {c g c}
    strip n 1.0 -1.0 $wn_dd {c g c}
    rect li 1.06 -0.04 1.23 0.59
    mcon 0.0 -0.42
    mcon 0.43 -0.42
    mcon 1.575 -0.42
    rect m1 0.315 -0.58 1.69 -0.26
    via1 0.9 -0.42
    rect poly 1.285 -1.78 1.435 -1.0
    poly_contact 1.485 -1.3
    mcon 1.485 -1.3 x
    rect m1 -0.12 -1.415 1.63 -1.185
    rect m1 -0.12 -2.095 0.02 -1.185

    rect nwell -0.325 -5.43 2.045 -1.47
    strip p -0.145 -3.15 $wp_db {c g c}
    strip p 1.0 -4.65 $wp_dd {c g c}
    rect poly 0.14 -1.78 0.29 -0.97
    rect li 1.06 -1.69 1.23 -0.96
    mcon 0.0 -1.95
    mcon 0.43 -2.4
    mcon 1.575 -2.4
    rect m1 0.315 -2.56 1.69 -2.24
    via1 1.3 -2.4

    # d lands on the inverter's gate from its metal2 pin
    rect poly 0.14 -3.47 0.29 -3.15
    poly_contact 0.215 -3.47
    rect li -0.085 -3.555 0.30 -3.385
    mcon 0.0 -3.47
    via1 0.0 -3.47
}

# precharge and sense latch below the write driver. The sense inverter's two devices face
# each other across their rbl contact, both with s on the left.
proc sense_latch {base} {
    global shift_x

    set wp_pre 1.0
    set w_master 0.42
    # the master and slave inverters share one strip, so they take one size
    set wp_latch_inv 1.5
    set wn_latch_inv 0.84
    set w_slave_gate 1.26
    set w_slave_feedback 0.42
    set wp_clock 1.68
    set wn_clock 0.84
    set wp_out 2.0
    set wn_out 1.0

    # precharge rbl|pre_b|va under the rbl track, in the nwell of the db and dd inverters
    place $shift_x $base 1
    rect nwell -0.325 -3.66 2.045 -0.3
    strip p 0.311 -1.0 $wp_pre {c g c}
    mcon 0.456 -0.5
    via1 0.456 -0.5
    mcon 0.886 -0.5 x
    rect m1 0.741 -0.615 1.43 -0.385
    via1 1.3 -0.5
    rect poly 0.596 0.13 0.746 0.42
    poly_contact 0.671 0.42
    mcon 0.671 0.42 x
    rect m1 0.526 0.305 1.85 0.535
    via1 1.72 0.42
    via2 1.72 0.42
    rect m3 -0.28 0.255 2.0 0.585

    sense_inverter

    # master latch: s|saeb|m1|sae|m2|vss over s|sae|m1|saeb|m2|va. sae crosses on metal1 and
    # saeb on poly, and s joins its two contacts along the left edge.
    place $shift_x [expr {$base - 4.98}] 1
    strip n -0.145 -0.42 $w_master {c g 0.125 c 0.185 g g c}
    rect li -0.085 0.525 0.445 0.695
    rect li -0.085 -0.045 0.085 0.695
    mcon 0.0 -0.21
    rect m1 -0.27 -0.355 0.115 -0.065
    rect m1 -0.27 -2.275 -0.13 -0.065
    rect poly 0.88 -0.695 1.03 -0.42
    poly_contact 0.895 -0.695
    mcon 0.895 -0.695
    rect m1 0.78 -0.81 1.85 -0.58
    via1 1.72 -0.695
    rect m1 0.825 -1.71 0.965 -0.58
    rect m1 0.1 -1.71 0.965 -1.48
    rect poly 0.14 -1.22 0.29 -0.42
    rect poly 0.14 -1.22 1.03 -1.07
    rect poly 0.88 -1.92 1.03 -1.07
    rect poly 0.14 -1.92 0.29 -1.595
    poly_contact 0.215 -1.595
    mcon 0.215 -1.595
    rect poly 1.24 -2.34 1.39 -0.42
    rect li 0.47 -3.6 0.64 -0.045
    mcon 1.53 -0.21
    rect m1 0.77 -0.325 1.645 -0.095
    via1 0.9 -0.21

    rect nwell -0.325 -5.6 2.045 -1.74
    strip p -0.145 -2.34 $w_master {c g 0.125 c 0.185 g g c}
    mcon 0.0 -2.13
    rect m1 -0.27 -2.275 0.115 -1.985
    mcon 1.53 -2.13
    via1 1.3 -2.13
    rect m1 1.17 -2.245 1.645 -2.015

    # saeb, m2 and m1 gates under the master latch
    rect poly 0.88 -2.66 1.03 -2.34
    poly_contact 0.895 -2.66
    mcon 0.895 -2.66 x
    via1 0.456 -2.66 x
    rect m1 0.296 -2.775 1.04 -2.545
    rect poly 1.24 -3.2 1.39 -2.34
    poly_contact 1.315 -3.2
    mcon 1.315 -3.2 x
    rect m1 0.255 -3.315 1.46 -3.085
    rect m1 0.255 -4.345 0.485 -3.085
    rect poly 0.51 -3.79 0.66 -3.6
    poly_contact 0.585 -3.6

    # master and slave inverters: m2|m1|va|n1|n2 over m2|m1|vss|n1|n2
    strip p 0.225 -5.42 $wp_latch_inv {c g c g c}
    mcon 0.37 -4.2
    mcon 0.8 -5.05
    rect m1 0.685 -5.195 1.87 -4.905
    via1 1.3 -5.05
    rect nsd 1.645 -5.2 1.865 -4.6
    cut nsc 1.755 -4.9
    rect li 1.67 -5.065 1.84 -4.735
    mcon 1.755 -4.9
    strip n 0.225 -6.79 $wn_latch_inv {c g c g c}
    rect poly 0.51 -5.82 0.66 -5.55
    rect poly 0.94 -5.82 1.09 -5.55
    rect li 0.285 -6.205 0.455 -5.38
    rect li 1.145 -6.205 1.315 -5.38
    mcon 0.8 -6.37
    rect m1 0.685 -6.485 1.03 -6.255
    via1 0.9 -6.37

    # master to slave: m2 to the slave's left contacts, n1 back on poly, n2 down to the slave's gate
    rect li 0.285 -7.07 0.455 -6.535
    rect li -0.085 -7.07 0.455 -6.9
    rect li -0.085 -8.435 0.085 -6.9
    rect poly 0.94 -7.45 1.09 -6.92
    rect poly 0.42 -7.45 1.09 -7.3
    poly_contact 0.635 -7.48
    rect li 0.47 -8.645 0.72 -7.48
    rect li 1.145 -7.9 1.315 -6.535
    rect poly 1.24 -8.47 1.39 -7.9
    poly_contact 1.315 -7.9

    # slave latch: m2|sae|n1|saeb|n2|vss over m2|saeb|n1|sae|n2|va, with the transmission
    # gate wider than the feedback. Here saeb crosses on metal1 and sae on poly.
    place $shift_x [expr {$base - 13.16}] 1
    strip n -0.145 -0.84 $w_slave_gate {c g 0.16}
    strip n 0.41 -0.84 $w_slave_feedback {c 0.185 g g c}
    rect poly 0.88 -1.115 1.03 -0.84
    poly_contact 0.895 -1.115
    mcon 0.895 -1.115
    rect m1 0.825 -2.13 0.965 -1.0
    rect m1 0.1 -2.13 0.965 -1.9
    mcon 0.215 -2.015
    via1 0.456 -2.015 x
    rect poly 0.14 -1.64 0.29 -0.84
    rect poly 0.14 -1.64 1.03 -1.49
    rect poly 0.88 -2.34 1.03 -1.49
    rect poly 0.14 -2.34 0.29 -2.015
    poly_contact 0.215 -2.015
    rect poly 1.24 -2.76 1.39 -0.84
    rect li 0.47 -2.715 0.64 -0.465
    mcon 0.0 -0.42
    rect m1 -0.27 -0.565 0.115 -0.275
    rect m1 -0.27 -2.905 -0.13 -0.275
    mcon 1.53 -0.63
    rect m1 0.77 -0.745 1.645 -0.515
    via1 0.9 -0.63

    rect nwell -0.325 -7.0 2.045 -2.16
    strip p -0.145 [expr {-2.34 - $w_slave_gate}] $w_slave_gate {c g 0.16}
    strip p 0.41 -2.76 $w_slave_feedback {c 0.185 g g c}
    mcon 0.0 -2.76
    rect m1 -0.27 -2.905 0.115 -2.615
    mcon 1.53 -2.55
    via1 1.3 -2.55
    rect m1 1.17 -2.665 1.645 -2.435

    # sae from its track to the slave and to the inverter that makes saeb
    rect poly 0.88 -3.92 1.03 -2.76
    poly_contact 0.895 -3.92
    mcon 0.895 -3.92 x
    rect m1 0.1 -4.035 1.85 -3.805
    via1 1.72 -3.92
    rect poly 0.14 -4.43 0.29 -4.105
    poly_contact 0.215 -4.105
    mcon 0.215 -4.105
    rect poly 1.24 -4.43 1.39 -2.76

    # saeb inverter saeb|sae|va and output inverter va|n2|q, over the same to vss
    strip p -0.145 [expr {-4.43 - $wp_clock}] $wp_clock {c g c}
    strip p 0.955 [expr {-4.43 - $wp_out}] $wp_out {c g c}
    mcon 0.43 -4.85
    mcon 1.1 -4.85
    rect m1 0.315 -4.995 1.43 -4.705
    via1 1.3 -4.85
    rect nsd 0.365 -6.82 0.685 -6.38
    cut nsc 0.525 -6.6
    rect li 0.44 -6.765 0.61 -6.435
    rect li 0.345 -6.765 0.61 -6.07
    rect li -0.085 -7.595 0.085 -6.07
    mcon 0.0 -6.62
    rect m1 -0.115 -6.735 0.616 -6.505
    via1 0.456 -6.62 x
    strip n -0.145 [expr {-7.34 - $wn_clock}] $wn_clock {c g c}
    strip n 0.955 [expr {-7.34 - $wn_out}] $wn_out {c g c}
    rect poly 0.14 -7.47 0.29 -6.24
    rect poly 1.24 -7.21 1.39 -6.56
    rect li 1.445 -7.38 1.615 -6.39
    mcon 0.43 -7.76
    mcon 1.1 -7.76
    rect m1 0.315 -7.905 1.215 -7.615
    via1 0.9 -7.76
    mcon 1.53 -8.02
    rect m1 1.415 -8.165 1.85 -7.875
    via1 1.72 -8.02

    # p tap along the column's bottom edge
    rect psd -0.28 -8.91 2.0 -8.61
    cut psc 0.43 -8.76
    cut psc 1.1 -8.76
    rect li 0.345 -8.925 0.515 -7.595
    rect li 1.015 -8.925 1.185 -7.38
}

load column
drc off

# array: cell 0 at the bottom, pairs mirrored about their shared va tap
set shift_x 0.28
set array_bottom 0.0
for {set row 0} {$row < 16} {incr row} {
    set pair [expr {$row / 2}]
    set pair_base [expr {$array_bottom + $pair * 2 * $cell_height}]
    if {$row % 2 == 0} {
        place $shift_x [expr {$pair_base - $cell_bottom}] 1
    } else {
        place $shift_x [expr {$pair_base + 2 * $cell_height + $cell_bottom}] -1
    }
    bitcell
}
set array_top [expr {$array_bottom + 16 * $cell_height}]
# metal2 tracks: bitlines at minimum width between their vias, to keep rbl light
set bitline_width 0.14
place $shift_x 0.0 1
foreach x [list $track_wbl $track_rbl $track_wblb] {
    track $x $bitline_width $array_bottom $array_top
}
foreach x [list $track_vss $track_va] {
    track $x 0.26 $array_bottom $array_top
}

write_driver 0.0
sense_latch -24.12
set column_bottom -46.35
place $shift_x 0.0 1
track $track_wbl $bitline_width -0.91 0.0
track $track_wblb $bitline_width -17.46 0.0
track $track_rbl $bitline_width -28.05 0.0
track $track_vss 0.26 $column_bottom 0.0
track $track_va 0.26 $column_bottom 0.0

# d and q pins, sae and saeb down the latch
track $track_wbl 0.26 $column_bottom -22.51
track $track_wblb 0.26 $column_bottom -45.14
track $track_wblb 0.26 -41.36 -29.635
track $track_rbl 0.26 -44.03 -31.5

# ports
place $shift_x 0.0 1
for {set row 0} {$row < 16} {incr row} {
    set pair [expr {$row / 2}]
    set pair_base [expr {$array_bottom + $pair * 2 * $cell_height}]
    if {$row % 2 == 0} {
        set edge [expr {$pair_base - $cell_bottom}]
        set mirror 1
    } else {
        set edge [expr {$pair_base + 2 * $cell_height + $cell_bottom}]
        set mirror -1
    }
    set wwl_y [expr {$edge - $mirror * 0.275}]
    set rwl_y [expr {$edge - $mirror * 1.695}]
    label_port wwl$row m1 -0.28 [expr {$wwl_y - 0.115}] -0.05 [expr {$wwl_y + 0.115}] [expr {$row + 1}]
    label_port rwl$row m1 -0.28 [expr {$rwl_y - 0.115}] -0.05 [expr {$rwl_y + 0.115}] [expr {$row + 17}]
}
rect m3 -0.28 -4.665 2.0 -4.335
label_port we_en m3 -0.28 -4.665 0.1 -4.335 34
label_port pre_b m3 -0.28 -23.865 0.1 -23.535 35
rect m3 -0.28 -33.165 2.0 -32.835
via2 $track_wblb -33.0
label_port sae m3 -0.28 -33.165 0.1 -32.835 36
label_port d m2 -0.13 $column_bottom 0.13 [expr {$column_bottom + 0.3}] 33
label_port q m2 1.59 $column_bottom 1.85 [expr {$column_bottom + 0.3}] 37
label_port va m2 1.17 $column_bottom 1.43 [expr {$column_bottom + 0.3}] 38
label_port vss m2 0.77 $column_bottom 1.03 [expr {$column_bottom + 0.3}] 39

# saved from build/, so that the cell is named column in the .mag and the GDS
select top cell
cd build
save column
gds nodatestamp yes
gds write column
quit -noprompt
