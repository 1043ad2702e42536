# drawing helpers in um, each shape placed by the block being drawn

set origin_x 0.0
set origin_y 0.0
set mirror_y 1

proc place {x y {mirror 1}} {
    global origin_x origin_y mirror_y
    set origin_x $x
    set origin_y $y
    set mirror_y $mirror
}

# the manufacturing grid is 5 nm
proc grid {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    global origin_x origin_y mirror_y
    set xa [expr {$origin_x + $x0}]
    set xb [expr {$origin_x + $x1}]
    set ya [expr {$origin_y + $mirror_y * $y0}]
    set yb [expr {$origin_y + $mirror_y * $y1}]
    box values [grid [expr {min($xa, $xb)}]] [grid [expr {min($ya, $yb)}]] \
        [grid [expr {max($xa, $xb)}]] [grid [expr {max($ya, $yb)}]]
    paint $layer
}

# square cut of a contact layer centred on x y, with the size the layer needs
proc cut {layer x y {size 0.17}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# local interconnect over a 0.17 contact, 0.08 beyond it along x or y
proc li_pad {x y {along y}} {
    if {$along eq "y"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

# li to metal1, metal1 0.06 beyond the cut along x or y
proc mcon {x y {along y}} {
    cut mcon $x $y
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    } else {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# metal1 to metal2, both metals 0.03 beyond the 0.26 via along x or y
proc via1 {x y {along y}} {
    cut via1 $x $y 0.26
    if {$along eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# metal2 to metal3
proc via2 {x y} {
    cut via2 $x $y 0.28
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# poly contact with its poly pad, 0.08 of poly and li along y
proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    li_pad $x $y y
}

# a diffusion strip along x with gates across it
# items: c (contact), g (gate of 0.15), g<L> (gate of length L) or a number (extra diffusion
# before the next item). x is the left end of the strip, and the centre x of every item is
# returned. Devices 1 um wide or more get contacts along their whole width.
proc strip {kind x y width items} {
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set centres {}
    set position $x
    set previous ""
    foreach item $items {
        if {[string is double -strict $item]} {
            set position [expr {$position + $item}]
            lappend centres $position
            continue
        }
        if {$item eq "c"} {
            if {$previous eq ""} {
                set position [expr {$position + 0.06}]
            } else {
                set position [expr {$position + 0.055}]
            }
            lappend centres [expr {$position + 0.085}]
            set position [expr {$position + 0.17}]
        } else {
            set length [expr {$item eq "g" ? 0.15 : [string range $item 1 end]}]
            if {$previous eq "c"} {
                set position [expr {$position + 0.055}]
            } elseif {$previous ne ""} {
                set position [expr {$position + 0.21}]
            } else {
                set position [expr {$position + 0.25}]
            }
            lappend centres [expr {$position + $length / 2.0}]
            set position [expr {$position + $length}]
        }
        set previous $item
    }
    set position [expr {$position + ($previous eq "c" ? 0.06 : 0.25)}]
    rect $diffusion $x $y $position [expr {$y + $width}]

    set middle [expr {$y + $width / 2.0}]
    foreach item $items centre $centres {
        if {[string is double -strict $item]} {
            continue
        }
        if {$item eq "c"} {
            if {$width >= 1.0} {
                set reach [expr {$width / 2.0 - 0.12}]
                rect $contact [expr {$centre - 0.085}] [expr {$middle - $reach}] [expr {$centre + 0.085}] [expr {$middle + $reach}]
                rect li [expr {$centre - 0.085}] [expr {$middle - $reach - 0.08}] [expr {$centre + 0.085}] [expr {$middle + $reach + 0.08}]
            } else {
                cut $contact $centre $middle
                li_pad $centre $middle y
            }
        } else {
            set length [expr {$item eq "g" ? 0.15 : [string range $item 1 end]}]
            set half [expr {$length / 2.0}]
            rect poly [expr {$centre - $half}] [expr {$y - 0.13}] [expr {$centre + $half}] [expr {$y + $width + 0.13}]
        }
    }
    return $centres
}

proc label_port {name layer x0 y0 x1 y1 index} {
    global origin_x origin_y mirror_y
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# poly contact with li along x, for gates next to a contact's li
proc poly_contact_x {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    li_pad $x $y x
}

# a metal2 track centred on x
proc track {x width bottom top} {
    rect m2 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
}

# Sense inverter s|rbl|va over s|rbl|vss, drawn from its pmos strip's top, rbl contacted midway
# between the devices on the rbl track. The column and the sense delay's replica draw the same one.
proc sense_inverter {} {
    set wp_sense 2.0
    set wn_sense 0.42
    set ln_sense 1.0
    strip p 0.64 -3.48 $wp_sense {c g c}
    mcon 1.215 -2.48
    via1 1.3 -2.48
    rect nsd -0.145 -2.73 0.37 -2.23
    cut nsc 0.1 -2.48
    rect li 0.015 -2.645 0.185 -2.315
    mcon 0.1 -2.48
    rect m1 -0.015 -2.595 1.43 -2.365
    rect poly 0.925 -3.95 1.075 -3.48
    poly_contact 1.0 -3.8
    mcon 1.0 -3.8 x
    via1 0.456 -3.8 x
    rect m1 0.296 -3.915 1.145 -3.685
    rect li 0.275 -3.44 0.87 -3.27
    rect li 0.275 -4.2 0.445 -3.27
    strip n 0.215 -4.5 $wn_sense [list c g$ln_sense c]
    mcon 1.64 -4.29
    rect m1 0.77 -4.405 1.755 -4.175
    via1 0.9 -4.29
}
