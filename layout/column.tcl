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
    set wn_master 0.84
    set wp_master 0.42
    set wn_feedback 0.42
    set wn_master_inv 0.42
    set wp_master_inv 1.5
    set wn_clock 0.42
    set wp_clock 0.84
    set wn_n2_stack 1.68
    set wn_slave_clock 2.0
    set wn_n1_stack 0.84
    set wn_stack_feedback 0.42
    set wn_keeper 0.42
    set wp_keeper 0.42
    # the pull-up and the output pmos share one strip, so they take one size
    set wp_pullup 2.5
    set wn_out 1.2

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

    # master input and clocked feedback, m1 on the left and the supply on the right of each strip:
    # m1|s|mi_n|saeb|vss, m1|s|mi_p|sae|va, m1|m2|mf_p|saeb|va, m1|m2|mf_n|sae|vss. s and m2 run
    # on poly through each pair, the clocks jog right to contacts beside the strips.
    place $shift_x [expr {$base - 4.5}] 1

    # s from the sense inverter, and saeb on its li track at x 1.21
    rect poly -0.05 -0.465 0.22 -0.135
    cut pc 0.085 -0.3
    li_pad 0.085 -0.3
    rect li 0.0 -0.3 0.17 0.2
    rect li 0.0 0.045 0.445 0.215
    rect poly 0.14 -0.5 0.29 -0.3
    rect poly 0.5 -0.49 1.395 -0.34
    poly_contact 1.26 -0.505
    rect li 1.175 -3.16 1.345 -0.505

    strip n -0.145 -1.44 $wn_master {c g g c}
    mcon 0.79 -1.02
    via1 0.9 -1.02
    rect poly 0.14 -1.83 0.29 -1.57

    rect nwell -0.325 -3.85 2.045 -1.78
    strip p -0.145 -2.38 $wp_master {c g g c}
    mcon 0.79 -2.17
    rect m1 0.675 -2.285 1.43 -2.055
    via1 1.3 -2.17

    # sae below the input pmos, saeb above the feedback pmos
    rect poly 0.5 -2.605 1.735 -2.455
    poly_contact 1.6 -2.62
    mcon 1.6 -2.62
    via1 1.72 -2.62
    rect poly 0.5 -3.145 1.395 -2.995
    poly_contact 1.26 -3.16

    strip p -0.145 -3.67 $wp_master {c g g c}
    mcon 0.79 -3.46
    rect m1 0.675 -3.62 1.795 -3.3
    via1 1.3 -3.46
    # n tap kept 0.38 um of implant from the feedback nmos. Closer, Magic bridges the gap with an
    # nsdm strip narrower than the kit's deck allows.
    rect nsd 1.57 -3.67 1.79 -3.17
    cut nsc 1.68 -3.42
    li_pad 1.68 -3.42
    mcon 1.68 -3.46
    rect poly 0.14 -4.06 0.29 -3.8

    strip n -0.145 -4.61 $wn_feedback {c g g c}
    mcon 0.79 -4.4
    via1 0.9 -4.4
    rect poly 0.5 -4.835 1.735 -4.685
    poly_contact 1.6 -4.85
    mcon 1.6 -4.85
    via1 1.72 -4.85

    # m1 joins the four strips on li, then runs down on metal1 to the master inverter's gate
    rect li -0.085 -4.565 0.085 -0.855
    mcon 0.0 -3.93 x
    rect m1 -0.115 -4.045 0.39 -3.815
    rect m1 0.16 -6.185 0.39 -3.815

    # m2 from the feedback gates down the left edge
    rect poly -0.05 -5.07 0.22 -4.74
    rect poly 0.14 -4.9 0.29 -4.7
    cut pc 0.085 -4.905
    li_pad 0.085 -4.905

    # master inverter m2|m1|vss over m2|m1|va, saeb inverter saeb|sae|vss over saeb|sae|va
    strip n -0.145 -5.87 $wn_master_inv {c g c}
    strip n 0.845 -5.87 $wn_clock {c g c}
    rect li 0.345 -5.745 0.735 -5.575
    mcon 0.65 -5.66
    mcon 1.42 -5.66
    rect m1 0.535 -5.82 1.535 -5.5
    via1 0.9 -5.66
    rect li 0.905 -5.3 1.345 -5.13
    rect li 0.905 -5.6 1.075 -5.13

    rect poly 0.14 -6.4 0.29 -5.9
    rect poly 1.13 -6.4 1.28 -5.9
    rect poly 0.205 -6.35 0.475 -6.02
    cut pc 0.34 -6.185
    li_pad 0.34 -6.185
    mcon 0.34 -6.185
    rect poly 1.195 -6.35 1.465 -6.02
    cut pc 1.33 -6.185
    li_pad 1.33 -6.185
    mcon 1.33 -6.185
    rect m1 1.215 -6.3 1.85 -6.07
    via1 1.72 -6.185
    rect li 0.905 -6.92 1.075 -5.66

    rect nwell -0.325 -8.2 2.045 -6.25
    strip p -0.145 -8.02 $wp_master_inv {c g c}
    strip p 0.845 -7.36 $wp_clock {c g c}
    mcon 0.43 -7.25
    rect m1 0.315 -7.365 1.43 -7.135
    via1 1.3 -7.25
    mcon 1.42 -6.92
    rect m1 1.17 -7.41 1.535 -6.76
    via1 1.3 -6.92
    rect li -0.085 -7.94 0.085 -4.74

    # saeb from its inverter up to the master's clock gates
    rect li 1.175 -5.3 1.345 -3.16

    # p tap beside the master's input nmos, n tap under the saeb pmos
    rect psd 1.55 -1.3 1.85 -0.75
    cut psc 1.7 -1.025
    li_pad 1.7 -1.025
    mcon 1.7 -1.025
    rect m1 0.77 -1.135 1.815 -0.905
    rect nsd 1.4 -8.0 1.83 -7.63
    cut nsc 1.615 -7.815
    li_pad 1.615 -7.815 x
    mcon 1.615 -7.815 x
    rect m1 1.3 -7.93 1.6 -7.35

    # m1 leaves on the rbl track for the slave's pull-up
    via1 0.456 -5.0

    # slave stacks n2|m1|sx2|m1|sc|sae|vss, m1 and sae on poly from the master and saeb inverters.
    # The 2 um sae device steps out from the 1.68 um stack at sc, whose contact moves 0.13 um away
    # from the last m1 gate so that the wider diffusion clears that gate's poly end.
    place $shift_x [expr {$base - 13.1}] 1
    strip n -0.145 [expr {-$wn_n2_stack}] $wn_n2_stack {c g c g 0.13 c}
    strip n 0.845 [expr {-$wn_slave_clock}] $wn_slave_clock {c g c}
    rect poly 0.14 0.1 0.29 0.45
    rect poly 0.14 0.1 0.72 0.25
    rect poly 1.13 0.13 1.28 1.11
    mcon 1.42 -1.3
    rect m1 0.77 -1.415 1.535 -1.185
    via1 0.9 -1.3

    # m2 from the master's left edge, across the top of the stacks and down the right edge
    rect li -0.085 0.215 0.085 0.7
    rect li -0.085 0.215 1.845 0.385
    rect li 1.675 -2.415 1.845 0.385

    # second stack sc|m2|sx1|m2|n1, its gates joined over it to m2
    strip n 0.285 -3.41 $wn_n1_stack {c g c g c}
    rect poly 0.57 -2.49 1.895 -2.34
    poly_contact 1.76 -2.415

    # sc joins the two stacks, sx2 crosses the second stack on metal1
    rect li 0.905 -2.47 1.075 -1.96
    rect li 0.345 -2.47 1.075 -2.3
    rect li 0.345 -2.825 0.515 -2.3
    mcon 0.43 -1.4
    rect m1 0.315 -3.69 0.545 -1.4
    rect m1 0.315 -3.69 1.405 -3.4
    mcon 1.29 -3.545

    # feedback devices sx1|n1|va|n2|sx2
    strip n 0.285 -4.3 $wn_stack_feedback {c g c g c}
    rect li 0.775 -3.6 0.945 -3.155
    rect li 0.345 -3.6 0.945 -3.43
    rect li 0.345 -3.925 0.515 -3.43
    rect li 1.205 -3.925 1.375 -3.38
    mcon 0.86 -4.09
    rect m1 0.745 -4.205 1.43 -3.975
    via1 1.3 -4.09

    # n1 from the second stack down the right edge, n2 from the first down the left edge
    rect li 1.205 -3.155 1.805 -2.825
    rect li 1.635 -5.225 1.805 -2.825
    rect li -0.085 -6.6 0.085 -1.64

    # keeper nmos n2|n1|vss|n2|n1, n2 contacted on its gate column above
    strip n 0.285 -5.27 $wn_keeper {c g c g c}
    rect poly 0.57 -4.72 0.72 -4.43
    poly_contact_x 1.075 -4.575
    rect li -0.085 -4.66 1.24 -4.49
    rect li 0.345 -4.895 0.515 -4.66
    rect li 1.205 -5.225 1.805 -4.895
    mcon 0.86 -5.06
    via1 0.9 -5.06

    # keeper pmos n2|n1|va|n2|n1, n1 contacted on its gate column above
    rect nwell -0.325 -9.83 2.045 -5.61
    strip p 0.285 -6.29 $wp_keeper {c g c g c}
    rect poly 0.57 -5.75 0.72 -5.4
    poly_contact_x 0.645 -5.545
    rect li 0.48 -5.63 1.375 -5.46
    rect li 1.205 -5.915 1.375 -5.225
    rect poly 1.0 -6 1.15 -5.4
    rect li -0.085 -6.245 0.515 -5.915

    # pull-up and output pmos n2|m1|sp|n1|va|n2|q
    strip p -0.145 -9.06 $wp_pullup {c g c g c g c}
    rect poly 0.57 -6.69 0.72 -6.42
    rect poly 1.0 -6.69 1.15 -6.42
    rect li 0.775 -6.6 0.945 -6.245
    mcon 0.86 -7.45
    rect m1 0.745 -7.565 1.43 -7.335
    via1 1.3 -7.45

    # n tap under the pull-up, and m1 from the rbl track to the pull-up's gate
    rect nsd 1.43 -9.65 1.865 -9.33
    cut nsc 1.65 -9.49
    li_pad 1.65 -9.49
    mcon 1.65 -9.49 x
    rect m1 1.17 -9.65 1.795 -9.33
    via1 1.3 -9.49
    rect poly 0.14 -9.4 0.29 -9.15
    poly_contact 0.215 -9.4
    mcon 0.215 -9.4
    via1 0.456 -9.4
    rect m1 0.1 -9.515 0.586 -9.285

    # output nmos vss|n2|q, q down to its pin on the wblb track
    strip n 0.715 -11.37 $wn_out {c g c}
    rect poly 1.0 -10.04 1.15 -9.19
    rect li 1.205 -10.21 1.375 -9.02
    mcon 0.86 -10.95
    via1 0.9 -10.95
    mcon 1.29 -10.55
    rect m1 1.29 -10.665 1.72 -10.435
    via1 1.72 -10.55

    # p tap along the column's bottom edge
    rect psd -0.28 -11.94 2.0 -11.64
    cut psc 0.86 -11.79
    li_pad 0.86 -11.79
    rect li 0.775 -11.79 0.945 -11.33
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
set column_bottom -49.16
place $shift_x 0.0 1
track $track_wbl $bitline_width -0.91 0.0
track $track_wblb $bitline_width -17.46 0.0
track $track_rbl $bitline_width -28.05 0.0
track $track_vss 0.26 $column_bottom 0.0
track $track_va 0.26 $column_bottom 0.0

# d and q pins, sae in the master, m1 down to the slave
track $track_wbl 0.26 $column_bottom -22.51
track $track_wblb 0.26 $column_bottom -47.61
track $track_wblb 0.26 -34.965 -31.08
track $track_rbl $bitline_width -46.78 -33.62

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
