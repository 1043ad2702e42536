# the sense-enable delay: replica read path, replica rbl with code-switched segments

# Replica rbl metal in um, tuned from extraction. extra_length, in a column after the segments,
# moves every code by the same time; unit_length is the metal of one code step.
set extra_length 70.0
set unit_length 73.0

# Metal added to the segments of weight 2 and 4, so that their extracted capacitance, jogs and
# drops included, is exactly twice and four times that of weight 1.
set segment_trim {0.0 1.5 7.5}

source [file join [file dirname [info script]] draw.tcl]

# the column's geometry, so that the replica array repeats its metal
set cell_top 2.59
set cell_bottom -2.14
set cell_height [expr {$cell_top - $cell_bottom}]
set track_wbl 0.0
set track_rbl 0.456
set track_vss 0.9
set track_va 1.3
set track_wblb 1.72
set bitline_width 0.14
set column_pitch 2.28
set array_top [expr {16 * $cell_height}]
set rbl_bottom -28.05
set jog_top [expr {$array_top + 0.4}]
set jog_bottom -0.54

# replica columns: column 0 holds the base rbl and its 16 read ports, the others hold segments
set first_x 1.2
set active_rows {0 1}

proc column_x {column} {
    global first_x column_pitch
    return [expr {$first_x + $column * $column_pitch}]
}

proc place_cell {column row} {
    global cell_height cell_bottom
    set pair_base [expr {($row / 2) * 2 * $cell_height}]
    if {$row % 2 == 0} {
        place [column_x $column] [expr {$pair_base - $cell_bottom}] 1
    } else {
        place [column_x $column] [expr {$pair_base + 2 * $cell_height + $cell_bottom}] -1
    }
}

# One cell of the replica array, drawn with the bitcell's metal1: rails, wordlines, the q strap
# under rbl and the rbl jog. kind port puts a read port on rbl, kind dummy a read port whose
# drain is on vss, so that only its gate loads rwl.
proc replica_cell {kind jog} {
    global cell_top cell_bottom track_rbl track_vss track_va

    rect m1 -0.28 [expr {$cell_top - 0.14}] 2.0 [expr {$cell_top + 0.14}]
    rect m1 -0.28 [expr {$cell_bottom - 0.14}] 2.0 [expr {$cell_bottom + 0.14}]
    via1 $track_va $cell_top
    via1 $track_vss $cell_bottom
    rect m1 -0.28 -0.39 2.0 -0.16
    rect m1 -0.28 -1.81 2.0 -1.58
    rect m1 0.315 0.175 0.545 [expr {$cell_top - 0.1}]

    # p tap on the cell's bottom edge
    rect psd -0.28 [expr {$cell_bottom - 0.125}] 2.0 [expr {$cell_bottom + 0.125}]
    cut psc 0.86 $cell_bottom
    cut mcon 0.86 $cell_bottom
    set tap_top [expr {$kind eq "none" ? $cell_bottom + 0.165 : -0.935}]
    rect li 0.775 [expr {$cell_bottom - 0.165}] 0.945 $tap_top

    if {$kind ne "none"} {
        # read port rbl|rwl|rmid|storage gate|vss, its storage gate tied to the va rail
        strip n -0.075 -1.42 0.64 {c g g c}
        rect poly 0.21 -1.695 0.36 -0.65
        poly_contact 0.225 -1.695
        mcon 0.225 -1.695 x
        rect poly 0.57 -0.65 0.72 1.29
        poly_contact 0.645 1.455
        rect li 0.56 1.29 0.945 1.62
        rect li 0.775 1.29 0.945 [expr {$cell_top + 0.165}]
        cut mcon 0.86 $cell_top
        mcon 0.07 -1.10 x
    }
    if {$kind eq "dummy"} {
        rect m1 -0.075 -1.23 1.005 -0.97
        mcon 0.86 -1.10 x
    } elseif {$kind eq "port" || $jog} {
        rect m1 -0.075 -1.23 0.616 -0.97
        via1 $track_rbl -1.10 x
    }
}

# via1 from a metal1 line onto a 0.26 um strap, metal1 widened along the line and metal2 along
# the strap, so that neither widening reaches the neighbours
proc strap_via {x y} {
    cut via1 $x $y 0.26
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Segment metal: each segment starts at the bottom of its first column and snakes through the
# next ones, joined by jogs above and below the array. Returns the next free column.
proc lay_segment {column length} {
    global array_top jog_top jog_bottom
    set upward 1
    set first 1
    while {$length > 0} {
        set piece [expr {min($length, $array_top)}]
        set length [expr {$length - $piece}]
        set more [expr {$length > 0}]
        if {$upward} {
            set bottom [expr {$first ? 0.0 : $jog_bottom}]
            set top [expr {$more ? $jog_top + 0.14 : $piece}]
        } else {
            set bottom [expr {$more ? $jog_bottom : $array_top - $piece}]
            set top [expr {$jog_top + 0.14}]
        }
        segment_track $column $bottom $top
        if {$more} {
            segment_jog $column [expr {$upward ? $jog_top : $jog_bottom}]
        }
        set upward [expr {!$upward}]
        set first 0
        incr column
    }
    return $column
}

proc segment_track {column bottom top} {
    global track_rbl bitline_width
    place [column_x $column] 0.0 1
    track $track_rbl $bitline_width $bottom $top
    mark_rbl $column $bottom $top
}

proc segment_jog {column y} {
    global track_rbl column_pitch
    place [column_x $column] 0.0 1
    rect m2 [expr {$track_rbl - 0.07}] $y [expr {$column_pitch + $track_rbl + 0.07}] [expr {$y + 0.14}]
}

# rbl metal present at each cell's jog, so the cell repeats the column's jog there
array set covered {}
proc mark_rbl {column bottom top} {
    global covered
    lappend covered($column) [list $bottom $top]
}

proc has_rbl {column y} {
    global covered
    if {![info exists covered($column)]} {
        return 0
    }
    foreach span $covered($column) {
        lassign $span bottom top
        if {$y - 0.16 >= $bottom && $y + 0.16 <= $top} {
            return 1
        }
    }
    return 0
}

# absolute position of a point given in the current frame
proc at {x y} {
    global origin_x origin_y mirror_y
    return [list [expr {$origin_x + $x}] [expr {$origin_y + $mirror_y * $y}]]
}

# a gap contact 0.24 um from pdiff and 0.19 um from ndiff
set gap_contact -0.025

# Gate rows: pmos strips rise from y 0.3, nmos strips hang from y -0.3, and an input poly contact
# sits in the gap. Sources run on li to the rails, where the well taps are.
proc source_to_rail {x from rail} {
    if {$rail > $from} {
        rect li [expr {$x - 0.085}] $from [expr {$x + 0.085}] [expr {$rail + 0.165}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$rail - 0.165}] [expr {$x + 0.085}] $from
    }
    cut [expr {$rail > 0 ? "nsc" : "psc"}] $x $rail
    cut mcon $x $rail
}

proc row_rails {x0 x1 rail_p rail_n} {
    rect m1 $x0 [expr {$rail_p - 0.14}] $x1 [expr {$rail_p + 0.14}]
    rect m1 $x0 [expr {$rail_n - 0.14}] $x1 [expr {$rail_n + 0.14}]
    rect nwell $x0 0.12 $x1 [expr {$rail_p + 0.32}]
    rect nsd [expr {$x0 + 0.2}] [expr {$rail_p - 0.125}] [expr {$x1 - 0.2}] [expr {$rail_p + 0.125}]
    rect psd $x0 [expr {$rail_n - 0.125}] $x1 [expr {$rail_n + 0.125}]
}

# middle of a strip's contact along y, where a single contact sits
proc strip_middle {kind width} {
    return [expr {$kind eq "p" ? 0.3 + $width / 2.0 : -0.3 - $width / 2.0}]
}

# inverter in|out: source, gate and drain at x + 0.145, 0.36 and 0.575
proc gate_inverter {x wp wn rail_p rail_n} {
    strip p $x 0.3 $wp {c g c}
    strip n $x [expr {-0.3 - $wn}] $wn {c g c}
    rect poly [expr {$x + 0.285}] -0.17 [expr {$x + 0.435}] 0.17
    poly_contact_x [expr {$x + 0.15}] $::gap_contact
    mcon [expr {$x + 0.15}] $::gap_contact x
    rect li [expr {$x + 0.49}] [strip_middle n $wn] [expr {$x + 0.66}] [strip_middle p $wp]
    source_to_rail [expr {$x + 0.145}] [strip_middle p $wp] $rail_p
    source_to_rail [expr {$x + 0.145}] [strip_middle n $wn] $rail_n
}

# Replica row gate, the decoder's nand3 with two inputs tied to va. Contacts on both strips at
# x + 0.145, 0.575, 1.005 and 1.435, so the gates run straight through: pmos out|va|out|va,
# nmos out|rn1|rn2|vss. start enters below the nmos strip, the out strap is on metal1.
proc gate_nand3 {x wp wn rail_p rail_n} {
    strip p $x 0.3 $wp {c g c g c g c}
    strip n $x [expr {-0.3 - $wn}] $wn {c g c g c g c}
    foreach g {0.36 0.79 1.22} {
        rect poly [expr {$x + $g - 0.075}] -0.17 [expr {$x + $g + 0.075}] 0.17
    }
    set top [strip_middle p $wp]
    set bottom [strip_middle n $wn]

    # inputs tied to va through the gap
    rect poly [expr {$x + 0.715}] [expr {$::gap_contact - 0.075}] [expr {$x + 1.8}] [expr {$::gap_contact + 0.075}]
    poly_contact [expr {$x + 1.88}] $::gap_contact
    source_to_rail [expr {$x + 1.88}] $::gap_contact $rail_p

    # start below the nmos strip
    set low [expr {-0.3 - $wn - 0.3}]
    rect poly [expr {$x + 0.285}] $low [expr {$x + 0.435}] [expr {-0.3 - $wn}]
    poly_contact [expr {$x + 0.36}] $low
    mcon [expr {$x + 0.36}] $low

    # out
    rect li [expr {$x + 0.06}] $bottom [expr {$x + 0.23}] $top
    mcon [expr {$x + 0.145}] $top x
    mcon [expr {$x + 1.005}] $top x
    rect m1 [expr {$x + 0.0}] [expr {$top - 0.115}] [expr {$x + 1.15}] [expr {$top + 0.115}]

    source_to_rail [expr {$x + 0.575}] $top $rail_p
    source_to_rail [expr {$x + 1.435}] $top $rail_p
    source_to_rail [expr {$x + 1.435}] $bottom $rail_n
}

# Level shifter of the wordline driver, in two stacks: x|y|vmax over x|in|vss on the left and
# y|x|vmax over y|in_b|vss on the right, each source on the outside. The left pmos gate reaches
# y through a poly run and metal1 at 0.32 um above the strips, the right one reaches x through
# metal1 higher up. x is on metal1 in the gap at x + 0.65, in and in_b below the nmos strips.
proc gate_shifter {x wp wn rail_p rail_n} {
    set right [expr {$x + 1.47}]
    set top [strip_middle p $wp]
    set bottom [strip_middle n $wn]
    set strip_top [expr {0.3 + $wp}]
    set low [expr {-0.3 - $wn - 0.3}]
    set cross_a [expr {$strip_top + 0.32}]
    set cross_b [expr {$cross_a + 0.55}]
    foreach stack [list $x $right] {
        strip p $stack 0.3 $wp {c g0.3 c}
        strip n $stack [expr {-0.3 - $wn}] $wn {c g c}
        rect li [expr {$stack + 0.49}] $bottom [expr {$stack + 0.66}] [expr {$::gap_contact + 0.085}]
        rect li [expr {$stack + 0.49}] [expr {$::gap_contact - 0.085}] [expr {$stack + 0.81}] [expr {$::gap_contact + 0.085}]
        rect li [expr {$stack + 0.64}] [expr {$::gap_contact - 0.085}] [expr {$stack + 0.81}] $top
        mcon [expr {$stack + 0.725}] $top
        rect poly [expr {$stack + 0.285}] $low [expr {$stack + 0.435}] [expr {-0.3 - $wn}]
        poly_contact [expr {$stack + 0.5}] $low
        mcon [expr {$stack + 0.5}] $low
        source_to_rail [expr {$stack + 0.145}] $top $rail_p
        source_to_rail [expr {$stack + 0.145}] $bottom $rail_n
    }
    mcon [expr {$x + 0.65}] $::gap_contact x

    # left gate to y
    rect poly [expr {$x + 0.285}] $strip_top [expr {$x + 0.585}] [expr {$cross_a + 0.075}]
    rect poly [expr {$x + 0.285}] [expr {$cross_a - 0.075}] [expr {$x + 1.17}] [expr {$cross_a + 0.075}]
    poly_contact [expr {$x + 1.17}] $cross_a
    mcon [expr {$x + 1.17}] $cross_a x
    rect m1 [expr {$x + 1.17}] [expr {$cross_a - 0.115}] [expr {$right + 0.84}] [expr {$cross_a + 0.115}]
    rect m1 [expr {$right + 0.61}] $top [expr {$right + 0.84}] [expr {$cross_a + 0.115}]

    # right gate to x
    rect poly [expr {$right + 0.285}] $strip_top [expr {$right + 0.585}] $cross_b
    poly_contact [expr {$right + 0.55}] $cross_b
    mcon [expr {$right + 0.55}] $cross_b x
    rect m1 [expr {$x + 0.61}] [expr {$cross_b - 0.115}] [expr {$right + 0.55}] [expr {$cross_b + 0.115}]
    rect m1 [expr {$x + 0.61}] $top [expr {$x + 0.84}] [expr {$cross_b + 0.115}]
}

# wordline driver output stage, two fingers on each side: vmax|out|vmax over vss|out|vss
proc gate_driver {x wp wn rail_p rail_n} {
    strip p $x 0.3 $wp {c g c g c}
    strip n $x [expr {-0.3 - $wn}] $wn {c g c g c}
    set top [strip_middle p $wp]
    set bottom [strip_middle n $wn]
    foreach g {0.36 0.79} {
        rect poly [expr {$x + $g - 0.075}] -0.17 [expr {$x + $g + 0.075}] 0.17
    }
    rect poly [expr {$x + 0.36}] [expr {$::gap_contact - 0.075}] [expr {$x + 0.79}] [expr {$::gap_contact + 0.075}]
    poly_contact_x [expr {$x + 0.15}] $::gap_contact
    mcon [expr {$x + 0.15}] $::gap_contact x
    rect li [expr {$x + 0.49}] $bottom [expr {$x + 0.66}] $top
    foreach c {0.145 1.005} {
        source_to_rail [expr {$x + $c}] $top $rail_p
        source_to_rail [expr {$x + $c}] $bottom $rail_n
    }
}

# Code switch, a transmission gate of m fingers between rbl and a segment, drawn in the frame of
# the row below the array. Contacts alternate segment and rbl (rbl first for one finger), the
# pmos gates join above the strips at cb, the nmos gates below at sg.
set switch_wp 1.5
set switch_wn 0.84
set switch_p_bottom -2.5
set switch_n_bottom -4.44
proc code_switch {m} {
    global switch_p_bottom switch_n_bottom
    set items c
    for {set i 0} {$i < $m} {incr i} {
        lappend items g c
    }
    strip p 0.0 $switch_p_bottom $::switch_wp $items
    strip n 0.0 $switch_n_bottom $::switch_wn $items
    set length [expr {0.29 + 0.43 * $m}]
    set last_gate [expr {0.36 + 0.43 * ($m - 1)}]
    for {set i 0} {$i < $m} {incr i} {
        set g [expr {0.36 + 0.43 * $i}]
        rect poly [expr {$g - 0.075}] -1.0 [expr {$g + 0.075}] -0.55
        rect poly [expr {$g - 0.075}] -5.05 [expr {$g + 0.075}] $switch_n_bottom
    }
    set gate_cb [expr {$length + 0.3}]
    set gate_sg [expr {$length + 0.8}]
    rect poly 0.285 -0.7 $gate_cb -0.55
    poly_contact $gate_cb -0.625
    mcon $gate_cb -0.625
    rect poly 0.285 -5.05 $gate_sg -4.9
    poly_contact $gate_sg -4.975
    mcon $gate_sg -4.975
    set segment_contacts {}
    for {set i 0} {$i <= $m} {incr i} {
        set c [expr {0.145 + 0.43 * $i}]
        rect li [expr {$c - 0.085}] -3.9 [expr {$c + 0.085}] -2.4
        set on_rbl [expr {$m == 1 ? $i == 0 : $i % 2 == 1}]
        if {$on_rbl} {
            mcon $c -2.0
        } else {
            mcon $c -4.1
            lappend segment_contacts $c
        }
    }
    return [list $length $gate_cb $gate_sg $segment_contacts]
}

load sense_delay
drc off

# base rbl: the column's length from the sense inverter to the array top, then over a jog
# above the others to the extra metal in the last column
set extra_jog [expr {$jog_top + 0.6}]
place [column_x 0] 0.0 1
set base_top [expr {$extra_length > 0 ? $extra_jog + 0.14 : $array_top}]
track $track_rbl $bitline_width $rbl_bottom $base_top
mark_rbl 0 $rbl_bottom $base_top

# code segments of weight 1, 2 and 4
if {$unit_length > $array_top - 0.5} {
    error "unit_length does not fit in column 1"
}
if {$extra_length > $array_top} {
    error "extra_length does not fit in one column"
}
set segment_column(0) 1
lay_segment 1 [expr {$unit_length + [lindex $segment_trim 0]}]
set segment_column(1) 2
set segment_column(2) [lay_segment 2 [expr {2 * $unit_length + [lindex $segment_trim 1]}]]
set columns [lay_segment $segment_column(2) [expr {4 * $unit_length + [lindex $segment_trim 2]}]]

# The switches and their wiring below expect weight 4 to start in column 4, and the replica rwl
# rows hold 16 port gates in 8 columns: unit_length lies between 38 and about 73 um.
if {$segment_column(2) != 4 || $columns > 8} {
    error "unit_length $unit_length puts the segments in [expr {$columns - 1}] columns, weight 4 from column $segment_column(2)"
}
set columns 8
set port_columns $columns

# the extra metal in a column of its own after the segments, its jog above theirs
if {$extra_length > 0} {
    segment_track $columns [expr {$array_top - $extra_length}] [expr {$extra_jog + 0.14}]
    place [column_x 0] 0.0 1
    rect m2 [expr {$track_rbl - 0.07}] $extra_jog [expr {$columns * $column_pitch + $track_rbl + 0.07}] \
        [expr {$extra_jog + 0.14}]
    incr columns
}

# replica array: read ports under the base rbl, the dummy read ports of the replica rwl rows
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < 16} {incr row} {
        place_cell $column $row
        if {$column == 0} {
            set kind port
        } elseif {$row in $active_rows && $column < $port_columns} {
            set kind dummy
        } else {
            set kind none
        }
        global origin_y mirror_y
        set jog_y [expr {$origin_y - $mirror_y * 1.10}]
        replica_cell $kind [has_rbl $column $jog_y]
        # wordlines that are not the replica rwl are tied to vss in column 0
        if {$column == 0} {
            strap_via $track_vss -0.275
            if {$row ni $active_rows} {
                strap_via $track_vss -1.695
            }
        }
    }
}

# the column's other tracks beside every replica rbl; the write bitlines are tied to vss
for {set column 0} {$column < $columns} {incr column} {
    place [column_x $column] 0.0 1
    foreach x [list $track_wbl $track_wblb] {
        track $x $bitline_width 0.0 $array_top
        via1 $x 0.0
    }
    foreach x [list $track_vss $track_va] {
        track $x 0.26 0.0 $array_top
    }
}

# Periphery below the array: the code switches in a row under their segments with the replica
# row gate, shifter and driver beside them, so that the replica rwl and its inputs stay short;
# the code complements, shifters and switch drivers in two rows at the bottom; the precharge
# and the sense inverter under the base rbl as in the column.
set row_va_y -20.5
set row_vmax_y -28.0
set block_bottom -31.0
set va_rail_p 1.65
set va_rail_n -2.46
set vmax_rail_p 3.3
set vmax_rail_n -2.7
set replica_rail_p 2.5
set group_x {4.9 8.8 12.7}
set replica_vmax_y -4.5
set replica_va_y -12.0
set replica_x 14.3
set driver_x [expr {$replica_x + 2.74}]
set nand_x 14.3
set inverter_x 16.6
set replica_right 19.8
set connector_x 20.3
set vmax_x 21.5
set block_right 22.0

# base rbl below the array with its neighbours, as in the column
place [column_x 0] 0.0 1
track $track_wbl $bitline_width -0.91 0.0
track $track_wblb $bitline_width -17.46 0.0
foreach x [list $track_vss $track_va] {
    track $x 0.26 $block_bottom 0.0
}

# precharge rbl|start|va and the sense inverter, drawn as the column draws them
place [column_x 0] -24.12 1
rect nwell -0.325 -3.66 2.045 4.2
strip p 0.311 -1.0 1.0 {c g c}
mcon 0.456 -0.5
via1 0.456 -0.5
mcon 0.886 -0.5 x
rect m1 0.741 -0.615 1.43 -0.385
via1 1.3 -0.5

# The code metal holds up to seven times the rbl's charge, so a second precharge above the
# first, on the same gate, restores it within the 12 ns precharge phase at ss_cold.
strip p 0.311 0.92 3.0 {c g c}
mcon 0.456 2.42
via1 0.456 2.42
mcon 0.886 2.42 x
rect m1 0.741 2.305 1.43 2.535
via1 1.3 2.42
rect poly 0.596 0.13 0.746 0.79
poly_contact 0.671 0.42
mcon 0.671 0.42 x
rect m1 0.526 0.305 1.85 0.535
via1 1.72 0.42
via2 1.72 0.42
sense_inverter

# sense inverter output to its pin, p tap beside the nmos source
mcon 0.36 -4.29
via1 0.36 -4.29
track 0.36 0.26 [expr {$block_bottom + 24.12}] -4.29
rect psd 1.4 -5.05 1.88 -4.8
cut psc 1.64 -4.925
rect li 1.555 -5.09 1.725 -4.125

# code switches under the first column of their segments
set rbl_bus_end 0.0
foreach bit {0 1 2} {
    set column $segment_column($bit)
    set switch_x [expr {[column_x $column] + 0.05}]
    place $switch_x 0.0 1
    lassign [code_switch [expr {1 << $bit}]] length gate_cb gate_sg contacts
    set drop [expr {$track_rbl - 0.05}]
    set first [expr {min([lindex $contacts 0], $drop)}]
    set last [expr {max([lindex $contacts end], $drop)}]
    rect m1 [expr {$first - 0.13}] -4.26 [expr {$last + 0.13}] -3.94
    via1 $drop -4.1
    track $drop $bitline_width -4.1 0.0
    set switch_cb($bit) [expr {$switch_x + $gate_cb}]
    set switch_sg($bit) [expr {$switch_x + $gate_sg}]
    set rbl_bus_end [expr {max($rbl_bus_end, $switch_x + $length - 0.145)}]
    set well_end [expr {$switch_x + $length + 0.3}]
}
place 0.0 0.0 1
set rbl_x [expr {[column_x 0] + $track_rbl}]
via1 $rbl_x -2.0 x
rect m1 [expr {$rbl_x - 0.16}] -2.115 [expr {$rbl_bus_end + 0.115}] -1.885

# switch well and its tap to the va strap
set well_start [expr {[column_x 1] - 1.0}]
rect nwell $well_start -3.18 $well_end -0.82
rect nsd [expr {$well_start + 0.2}] -1.75 [expr {$well_start + 0.7}] -1.25
cut nsc [expr {$well_start + 0.45}] -1.5
li_pad [expr {$well_start + 0.45}] -1.5 x
mcon [expr {$well_start + 0.45}] -1.5 x
set va_x [expr {[column_x 0] + $track_va}]
strap_via $va_x -1.5
rect m1 $va_x -1.615 [expr {$well_start + 0.595}] -1.385

# Va row: code complements under each shifter group
place 0.0 $row_va_y 1
row_rails 4.6 16.4 $va_rail_p $va_rail_n
rect m1 16.4 [expr {$va_rail_p - 0.14}] $replica_right [expr {$va_rail_p + 0.14}]
rect m1 16.4 [expr {$va_rail_n - 0.14}] $replica_right [expr {$va_rail_n + 0.14}]
foreach x $group_x {
    gate_inverter [expr {$x + 0.35}] 0.42 0.42 $va_rail_p $va_rail_n
}
set vss_x [expr {[column_x 0] + $track_vss}]
rect m1 [expr {$vss_x - 0.16}] [expr {$va_rail_n - 0.14}] 4.6 [expr {$va_rail_n + 0.14}]
rect m1 [expr {$va_x - 0.16}] [expr {$va_rail_p - 0.14}] 4.6 [expr {$va_rail_p + 0.14}]
strap_via $vss_x $va_rail_n
strap_via $va_x $va_rail_p

# Vmax row: shifter and switch driver of each code bit
place 0.0 $row_vmax_y 1
row_rails 4.55 16.6 $vmax_rail_p $vmax_rail_n
rect m1 16.6 [expr {$vmax_rail_p - 0.14}] [expr {$vmax_x + 0.16}] [expr {$vmax_rail_p + 0.14}]
foreach x $group_x {
    gate_shifter $x 0.42 0.84 $vmax_rail_p $vmax_rail_n
    gate_inverter [expr {$x + 2.74}] 0.84 0.42 $vmax_rail_p $vmax_rail_n
}

# replica wordline path beside the switches: shifter and driver above, row gate below
place 0.0 $replica_vmax_y 1
row_rails 14.0 $replica_right $vmax_rail_p $vmax_rail_n
rect m1 $replica_right [expr {$vmax_rail_p - 0.14}] [expr {$vmax_x + 0.16}] [expr {$vmax_rail_p + 0.14}]
gate_shifter $replica_x 0.42 1.5 $vmax_rail_p $vmax_rail_n
gate_driver $driver_x 2.5 0.5 $vmax_rail_p $vmax_rail_n
place 0.0 $replica_va_y 1
row_rails 14.0 $replica_right $replica_rail_p $va_rail_n
gate_nand3 $nand_x 0.84 1.26 $replica_rail_p $va_rail_n
gate_inverter $inverter_x 1.68 0.84 $replica_rail_p $va_rail_n

# routing in the block's frame: metal2 up and down, metal1 across
place 0.0 0.0 1
proc wire_v {x y0 y1} {
    rect m2 [expr {$x - 0.07}] [expr {min($y0, $y1)}] [expr {$x + 0.07}] [expr {max($y0, $y1)}]
}
proc wire_h {y x0 x1} {
    rect m1 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.13}]
}

# from (x, y) along metal2 to the jog at height jog, across on metal1 to the switch's column
# at target, and along it to the switch's contact at y_end
proc jog_to_switch {x y jog target y_end} {
    wire_v $x $y $jog
    via1 $x $jog x
    wire_h $jog $x $target
    via1 $target $jog x
    wire_v $target $jog $y_end
    via1 $target $y_end
}

set gap_va [expr {$row_va_y + $gap_contact}]
set gap_vmax [expr {$row_vmax_y + $gap_contact}]
set shifter_low [expr {$row_vmax_y - 0.3 - 0.84 - 0.3}]
set replica_low [expr {$replica_vmax_y - 0.3 - 1.5 - 0.3}]
set replica_gap_va [expr {$replica_va_y + $gap_contact}]
set replica_gap_vmax [expr {$replica_vmax_y + $gap_contact}]

# Per code bit: code to its complement and shifter, cb to the shifter and the switch's pmos,
# x of the shifter to the switch driver, whose output sg reaches the switch's nmos. Each pair
# of wires crosses the free band under the switches at its own height.
set jog_cb {-14.0 -14.6 -15.2}
set jog_sg {-17.0 -15.8 -16.4}
foreach bit {0 1 2} x $group_x {
    set code_x [expr {$x + 0.5}]
    via1 $code_x $shifter_low
    via1 $code_x $gap_va
    wire_v $code_x $block_bottom $gap_va
    set code_pin($bit) $code_x

    set cb_x [expr {$x + 1.97}]
    mcon [expr {$x + 0.925}] $gap_va
    wire_h $gap_va [expr {$x + 0.925}] $cb_x
    via1 $cb_x $gap_va
    via1 $cb_x $shifter_low
    jog_to_switch $cb_x $shifter_low [lindex $jog_cb $bit] $switch_cb($bit) -0.625

    wire_h $gap_vmax [expr {$x + 0.65}] [expr {$x + 2.89}]

    set sg_x [expr {$x + 3.315}]
    mcon $sg_x $gap_vmax
    via1 $sg_x $gap_vmax
    jog_to_switch $sg_x $gap_vmax [lindex $jog_sg $bit] $switch_sg($bit) -4.975
}

# replica row gate: rpb to its inverter and the replica shifter, rp to the shifter
set rpb_x [expr {$replica_x + 1.97}]
set nand_out_y [expr {$replica_va_y + 0.72}]
set inverter_in [expr {$inverter_x + 0.15}]
rect m1 $nand_x [expr {$nand_out_y - 0.115}] [expr {$inverter_in + 0.13}] [expr {$nand_out_y + 0.115}]
rect m1 [expr {$inverter_in - 0.13}] $replica_gap_va [expr {$inverter_in + 0.13}] $nand_out_y
via1 $rpb_x $nand_out_y
via1 $rpb_x $replica_low
wire_v $rpb_x $replica_low $nand_out_y

set rp_x [expr {$inverter_x + 0.575}]
set rp_y [expr {$replica_va_y - 0.72}]
set rp_jog -7.9
mcon $rp_x $rp_y
via1 $rp_x $rp_y
wire_v $rp_x $rp_y $rp_jog
via1 $rp_x $rp_jog x
set rp_shifter [expr {$replica_x + 0.5}]
wire_h $rp_jog $rp_x $rp_shifter
via1 $rp_shifter $rp_jog x
wire_v $rp_shifter $rp_jog $replica_low
via1 $rp_shifter $replica_low

# start enters from the right edge below the row gate and also gates the precharge, as the
# read phase turns the column's precharge off through pre_b
set start_x [expr {$nand_x + 0.36}]
set start_y [expr {$replica_va_y - 0.3 - 1.26 - 0.3}]
wire_h $start_y $start_x $block_right
set pre_x 18.375
set pre_jog -23.7
via1 $pre_x $start_y
wire_v $pre_x $start_y $pre_jog
via1 $pre_x $pre_jog
via2 $pre_x $pre_jog
set precharge_x [expr {[column_x 0] + 1.72}]
rect m3 [expr {$precharge_x - 0.165}] [expr {$pre_jog - 0.165}] [expr {$pre_x + 0.165}] [expr {$pre_jog + 0.165}]

# replica shifter x to the driver, the driver's rwl up the right edge to the rows of the
# replica rwl, which run through the whole array as a wordline runs through 16 columns
set driver_in [expr {$driver_x + 0.15}]
wire_h $replica_gap_vmax [expr {$replica_x + 0.65}] $driver_in
set rwl_out [expr {$driver_x + 0.575}]
set array_right [expr {[column_x $columns] - 0.28}]
set connector_x [expr {max($connector_x, $array_right + 0.9)}]
mcon $rwl_out $replica_gap_vmax
wire_h $replica_gap_vmax $rwl_out $connector_x
via1 $connector_x $replica_gap_vmax
foreach row $active_rows {
    place_cell 0 $row
    lassign [at 0.0 -1.695] _ rwl_y
    place 0.0 0.0 1
    rect m1 $array_right [expr {$rwl_y - 0.115}] [expr {$connector_x + 0.16}] [expr {$rwl_y + 0.115}]
    via1 $connector_x $rwl_y
    set rwl_top [expr {max($rwl_y, [info exists rwl_top] ? $rwl_top : $rwl_y)}]
}
wire_v $connector_x $replica_gap_vmax $rwl_top

# supplies: vss of the vmax row from the va row, va and vss of the replica rows from the va
# row's rails, vmax from its pin up to both vmax rails
via1 4.75 [expr {$row_va_y + $va_rail_n}]
via1 4.75 [expr {$row_vmax_y + $vmax_rail_n}]
wire_v 4.75 [expr {$row_va_y + $va_rail_n}] [expr {$row_vmax_y + $vmax_rail_n}]
set supply_va_x 19.05
set supply_vss_x 19.5
foreach y [list [expr {$row_va_y + $va_rail_p}] [expr {$replica_va_y + $replica_rail_p}]] {
    via1 $supply_va_x $y
}
wire_v $supply_va_x [expr {$row_va_y + $va_rail_p}] [expr {$replica_va_y + $replica_rail_p}]
foreach y [list [expr {$row_va_y + $va_rail_n}] [expr {$replica_va_y + $va_rail_n}] [expr {$replica_vmax_y + $vmax_rail_n}]] {
    via1 $supply_vss_x $y
}
wire_v $supply_vss_x [expr {$row_va_y + $va_rail_n}] [expr {$replica_vmax_y + $vmax_rail_n}]
foreach y [list [expr {$row_vmax_y + $vmax_rail_p}] [expr {$replica_vmax_y + $vmax_rail_p}]] {
    via1 $vmax_x $y
}
wire_v $vmax_x $block_bottom [expr {$replica_vmax_y + $vmax_rail_p}]

# ports on metal2 at the bottom edge, start on metal1 at the right edge
set pin_top [expr {$block_bottom + 0.3}]
proc pin {name x index} {
    global block_bottom pin_top
    label_port $name m2 [expr {$x - 0.13}] $block_bottom [expr {$x + 0.13}] $pin_top $index
}
label_port start m1 [expr {$block_right - 0.3}] [expr {$start_y - 0.13}] $block_right [expr {$start_y + 0.13}] 1
pin code0 $code_pin(0) 2
pin code1 $code_pin(1) 3
pin code2 $code_pin(2) 4
pin sae_raw [expr {[column_x 0] + 0.36}] 5
pin va $va_x 6
pin vmax $vmax_x 7
pin vss $vss_x 8

select top cell
cd build
save sense_delay
gds nodatestamp yes
gds write sense_delay
quit -noprompt
