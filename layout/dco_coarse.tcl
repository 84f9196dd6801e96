# dco_coarse: the DCO's 6-bit coarse bank, drawn (the kit's device generators placed in loops, wires at
# hand-chosen coordinates). Called with an empty cell dco_coarse loaded as the edit cell; draws the part and
# returns {height H ports {{name layer x1 y1 x2 y2} ...}} in um, origin at the middle of the bottom edge.
#
# Plan (x = 0 is the tank's axis):
# - one unit a row, 63 rows on a 4.5 um pitch (the MIM's 0.84 um capm spacing; 5.2 um where the bit
#   changes, capm's 1.34 um to another node's met3), bit 5 at the bottom, bit 0
#   at the top (code line k ends at its last switch, so the long lines are the few);
# - MIM A (top plate tp) at the left under the tp trunk (met4, x -11..-5), which meets its top plate's
#   contact directly; MIM B (top plate tn) mirrored at the right under the tn trunk; each bottom plate
#   (met3) faces the axis;
# - the switch (7 fingers of 4 um, turned so that its fingers run across the axis) centred on the axis: its
#   source strips leave to the left on met1 (node a), its drain strips to the right (node b), its gates
#   join in li and reach their own code line through one via on the line; each source strip has met1 (and
#   mcons) only over its left three quarters and each drain strip only over its right three quarters (the
#   generator's viasrc +75, viadrn -75), li alone over the rest, so that a and b met1 strips run side by
#   side over half the finger only: bit 0's a-b coupling fell from 4.43 to 3.43 fF (Magic's extraction)
#   and the bank's all-off differential capacitance from 556.5 to 542.7 fF (an ngspice .ac at 3.2 GHz,
#   tt, of the part's extraction, issue 7's second coarse layout run). The li ends add a series
#   resistance that Magic's default extraction does not see, ~0.4 Ohm a side a unit by hand (li ~12.5
#   Ohm/sq, 0.17 um wide, a quarter of the current over 1 um); added to that extraction by hand (2.9 Ohm
#   a finger a side) it took the all-on Q at 3.2 GHz from 138.2 to 133.4 at tt (the same run). Half
#   and half (+50/-50) read 526.5 fF off without the li, but with its ~3.3 Ohm a side added the same way
#   542.1 fF off and an on-state Q of 107.7: no better off and a quarter of the Q lost;
# - the code lines on met2 in the channel (x -3.2..3.2), a vss met2 guard at each side of the channel and
#   a vss met3 shield over the whole channel; the tank is on met4 only, above the shield;
# - the plates' resistors (res_high_po_0p35, l = 44 um) stand upright in columns beside the trunks, mirrored,
#   packed so that the cell is no wider than they need: each has one end on its row's node line (met2,
#   one via) and the other on the vss met1 strip that runs beside its column.

proc dco_coarse_box {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc dco_coarse_paint {layer x1 y1 x2 y2} {
    dco_coarse_box $x1 $y1 $x2 $y2
    paint $layer
}

# a shape and its mirror image about the axis
proc dco_coarse_paint2 {layer x1 y1 x2 y2} {
    dco_coarse_paint $layer $x1 $y1 $x2 $y2
    dco_coarse_paint $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# place an instance of a generated cell with its origin (the device's centre) at x, y um
proc dco_coarse_place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# make one device with the kit's generator and return its cell's name
proc dco_coarse_gen {device args} {
    set before [cellname list children dco_coarse]
    box 0 0 0 0
    set inst dco_coarse_proto_$device
    magic::gencell sky130::$device $inst {*}$args
    set cell ""
    foreach c [cellname list children dco_coarse] {
        if {[lsearch -exact $before $c] < 0} { set cell $c }
    }
    # the prototype instance is deleted: every placed copy below is a getcell
    if {[catch {select cell $inst; delete}]} { puts "dco_coarse: prototype $inst not found" }
    return $cell
}

# may a resistor spanning lo..hi go into column j? Not if it comes within gap of one in that column; and
# a neighbour column's resistor must either overlap it by 1.5 um or stay 1.5 um clear of it in y, or the
# merged rpm implant of the two leaves a neck under its minimum width (rpm.1a)
proc dco_coarse_clash {cols j lo hi gap} {
    foreach iv [lindex $cols $j] {
        lassign $iv l2 h2
        if {$lo < $h2 + $gap && $hi + $gap > $l2} { return 1 }
    }
    foreach jn [list [expr {$j - 1}] [expr {$j + 1}]] {
        if {$jn < 0 || $jn >= [llength $cols]} continue
        foreach iv [lindex $cols $jn] {
            lassign $iv l2 h2
            set ov [expr {min($hi, $h2) - max($lo, $l2)}]
            if {$ov > -1.5 && $ov < 1.5} { return 1 }
        }
    }
    return 0
}

proc dco_coarse_draw {} {
    # 4.5 um: capm spacing (0.84) between the rows of one bit, whose bottom plates are one met3 piece
    # (the same node); 5.2 um at a change of bit, where capm needs 1.34 um to the other bit's met3
    set pitch 4.5
    set gap 0.7
    set y0 4.0
    set nrow 63
    # bit of each row, bottom up: 32 rows of bit 5, 16 of bit 4, ... 1 of bit 0
    set rowbit {}
    foreach k {5 4 3 2 1 0} {
        for {set i 0} {$i < (1 << $k)} {incr i} { lappend rowbit $k }
    }
    # the generators' cells (each drawn once, then placed)
    set mim [dco_coarse_gen sky130_fd_pr__cap_mim_m3_1 w 3.4 l 3.4]  ;# the unit: the schematic's reason
    set sw [dco_coarse_gen sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 7 guard 0 viagate 0 full_metal 1 \
        viasrc +75 viadrn -75]
    set res [dco_coarse_gen sky130_fd_pr__res_high_po_0p35 l 44 guard 0]

    # MIM A's origin: set for the 3.65 um MIM, whose met3 bottom plate ended 0.4 um from the channel's
    # shield (x = -3.6), its bottom-plate met4 strip (x -4.1..-3.62) 0.9 um clear of the tp trunk and its
    # top plate's contact (x -8.72..-5.46) under the trunk; the 3.4 um MIM (see cells/dco_coarse.spice)
    # keeps the same origin, so each of its edges sits 0.125 um further in (DRC-clean in the block)
    set xm 6.355

    # per-bit first and last row
    array set first {}
    array set last {}
    set yr {}
    set yy $y0
    for {set r 0} {$r < $nrow} {incr r} {
        set k [lindex $rowbit $r]
        if {![info exists first($k)]} {
            set first($k) $r
            if {$r > 0} { set yy [expr {$yy + $gap}] }
        }
        set last($k) $r
        lappend yr $yy
        set yy [expr {$yy + $pitch}]
    }

    for {set r 0} {$r < $nrow} {incr r} {
        set k [lindex $rowbit $r]
        set y [lindex $yr $r]
        dco_coarse_place $mim 0 [expr {-$xm}] $y
        dco_coarse_place $mim h $xm $y
        dco_coarse_place $sw 90 0 $y
        # source strips (y -1.68, -0.72, 0.24, 1.2) to the left, drain strips to the right, on met1
        foreach dy {-1.68 -0.72 0.24 1.2} {
            dco_coarse_paint metal1 -3.9 [expr {$y + $dy - 0.115}] -1.9 [expr {$y + $dy + 0.115}]
        }
        foreach dy {-1.2 -0.24 0.72 1.68} {
            dco_coarse_paint metal1 1.9 [expr {$y + $dy - 0.115}] 3.9 [expr {$y + $dy + 0.115}]
        }
        # gates: li bars over the contacts at both ends joined by a li bar above the device, one
        # mcon and one via1 onto the bit's own code line
        dco_coarse_paint2 locali 2.19 [expr {$y - 1.605}] 2.36 [expr {$y + 2.17}]
        dco_coarse_paint locali -2.65 [expr {$y + 2.0}] 2.65 [expr {$y + 2.17}]
        set xk [expr {-2.5 + $k}]
        dco_coarse_paint viali [expr {$xk - 0.085}] [expr {$y + 2.0}] [expr {$xk + 0.085}] [expr {$y + 2.17}]
        dco_coarse_paint metal1 [expr {$xk - 0.16}] [expr {$y + 1.955}] [expr {$xk + 0.16}] [expr {$y + 2.215}]
        dco_coarse_paint via1 [expr {$xk - 0.13}] [expr {$y + 1.955}] [expr {$xk + 0.13}] [expr {$y + 2.215}]
        # node a (b mirrored): bus via1 to met2, met2 to the plate's via2 and out to the resistor
        dco_coarse_paint2 via1 3.52 [expr {$y - 0.4}] 3.85 [expr {$y + 0.4}]
        dco_coarse_paint2 metal2 3.4 [expr {$y - 0.5}] 5.0 [expr {$y + 0.5}]
        dco_coarse_paint2 metal3 4.15 [expr {$y - 0.5}] 4.95 [expr {$y + 0.5}]
        dco_coarse_paint2 via2 4.2 [expr {$y - 0.45}] 4.9 [expr {$y + 0.45}]
    }
    # the a and b buses (met1) join the rows of one bit
    foreach k {5 4 3 2 1 0} {
        set ya [lindex $yr $first($k)]
        set yb [lindex $yr $last($k)]
        dco_coarse_paint2 metal1 3.45 [expr {$ya - 1.8}] 3.9 [expr {$yb + 1.8}]
        dco_coarse_paint2 metal3 [expr {$xm - 2.755}] $ya [expr {$xm + 2.755}] $yb
    }
    set ytop [lindex $yr end]

    # the cell ends 1.5 um (the keep-out) above the top row's code-line via and shield
    set height [expr {ceil(($ytop + 2.5 + 1.5) * 2.0) / 2.0}]
    set h $height

    # the resistors: upright, a contact's centre 23 um from the body's centre, 24.08 um half length; each
    # goes up from its row's node line, or down where up would leave the cell (and every other row goes
    # down where it can, to share the columns); columns 1.06 um apart (two columns apart, the 1.27 um
    # rpm implants keep their 0.84 um spacing), packed first-fit in y; the first column just clear of the
    # substrate-tap column (x 11.2..12.0)
    set rp 1.06
    set xc0 13.0
    set cofs 23.0
    set rhalf 24.08
    set rgap 2.0
    set ivs {}
    for {set r 0} {$r < $nrow} {incr r} {
        set y [lindex $yr $r]
        set upok [expr {$y + $cofs + $rhalf <= $h - 2.0}]
        set dnok [expr {$y - $cofs - $rhalf >= 2.0}]
        if {$upok && (!$dnok || $r % 2 == 0)} {
            set yc [expr {$y + $cofs}]
        } elseif {$dnok} {
            set yc [expr {$y - $cofs}]
        } else {
            error "dco_coarse: no room for row $r's resistor"
        }
        lappend ivs [list [expr {$yc - $rhalf}] $r $yc]
    }
    set cols {}
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv lo r yc
        set hi [expr {$yc + $rhalf}]
        set j 0
        while {$j < [llength $cols] && [dco_coarse_clash $cols $j $lo $hi $rgap]} { incr j }
        if {$j == [llength $cols]} { lappend cols {} }
        lset cols $j [concat [lindex $cols $j] [list [list $lo $hi]]]
        set y [lindex $yr $r]
        set x [expr {$xc0 + $j * $rp}]
        dco_coarse_place $res 0 [expr {-$x}] $yc
        dco_coarse_place $res 0 $x $yc
        # the node's end: a narrow met2 line (0.2 um: its capacitance to vss is the plate's) from the
        # plate's via2 pad, a 0.4 um pad over one via1 onto the contact
        dco_coarse_paint2 metal2 4.0 [expr {$y - 0.1}] $x [expr {$y + 0.1}]
        dco_coarse_paint2 metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        dco_coarse_paint2 metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
        dco_coarse_paint2 via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        # the vss end: a met1 bridge to the column's vss strip
        set yv [expr {2 * $yc - $y}]
        dco_coarse_paint2 metal1 [expr {$x - 0.125}] [expr {$yv - 0.3}] [expr {$x + 0.7}] [expr {$yv + 0.3}]
    }
    set ncol [llength $cols]
    for {set j 0} {$j < $ncol} {incr j} {
        set x [expr {$xc0 + $j * $rp}]
        dco_coarse_paint2 metal1 [expr {$x + 0.4}] 0 [expr {$x + 0.7}] $h
    }
    # the outer width: the last column's vss strip, a vss bus and a tap beside it
    set xv1 [expr {$xc0 + ($ncol - 1) * $rp + 0.4}]
    set xv2 [expr {$xv1 + 0.8}]
    set xw [expr {$xv2 + 1.2}]

    # tank trunks (met4), over the whole height
    dco_coarse_paint metal4 -11 0 -5 $h
    dco_coarse_paint metal4 5 0 11 $h

    # vss: met1 strips along both edges, buses at both sides over the resistors' outer contacts, and a
    # substrate tap under each bus
    dco_coarse_paint metal1 [expr {-$xw}] 0 $xw 1
    dco_coarse_paint metal1 [expr {-$xw}] [expr {$h - 1}] $xw $h
    dco_coarse_paint2 metal1 $xv1 0 $xv2 $h
    dco_coarse_paint2 psubstratepdiff [expr {$xv2 + 0.18}] 1.5 [expr {$xv2 + 0.82}] [expr {$h - 1.5}]
    dco_coarse_paint2 psubstratepcontact [expr {$xv2 + 0.3}] 1.62 [expr {$xv2 + 0.7}] [expr {$h - 1.62}]
    dco_coarse_paint2 locali [expr {$xv2 + 0.22}] 1.54 [expr {$xv2 + 0.78}] [expr {$h - 1.54}]
    dco_coarse_paint2 viali [expr {$xv2 + 0.3}] 1.7 [expr {$xv2 + 0.7}] [expr {$h - 1.7}]
    dco_coarse_paint2 metal1 $xv2 1 [expr {$xv2 + 0.8}] [expr {$h - 1}]

    # substrate taps for the switches (every n-diffusion within 15 um of a tap, LU.2): a p-tap column under
    # a vss met1 column at each side just outside the trunk, where the plates' node lines only cross it
    # (beside the a/b buses it added ~0.5 fF a plate to vss)
    set xt 11.2
    dco_coarse_paint2 psubstratepdiff [expr {$xt + 0.08}] 1.5 [expr {$xt + 0.72}] [expr {$h - 1.5}]
    dco_coarse_paint2 psubstratepcontact [expr {$xt + 0.2}] 1.62 [expr {$xt + 0.6}] [expr {$h - 1.62}]
    dco_coarse_paint2 locali [expr {$xt + 0.12}] 1.54 [expr {$xt + 0.68}] [expr {$h - 1.54}]
    dco_coarse_paint2 viali [expr {$xt + 0.2}] 1.7 [expr {$xt + 0.6}] [expr {$h - 1.7}]
    dco_coarse_paint2 metal1 $xt 0 [expr {$xt + 0.8}] $h

    # code lines (met2), from the bottom edge to their last switch's via
    foreach k {0 1 2 3 4 5} {
        set xk [expr {-2.5 + $k}]
        set yk [expr {[lindex $yr $last($k)] + 2.25}]
        dco_coarse_paint metal2 [expr {$xk - 0.15}] 0 [expr {$xk + 0.15}] $yk
    }
    # the channel's vss guards (met2) and shield (met3), joined to the vss strips at both ends
    set yg1 1.5
    set yg2 [expr {$ytop + 2.5}]
    dco_coarse_paint2 metal2 2.85 $yg1 3.2 $yg2
    dco_coarse_paint metal3 -3.2 $yg1 3.2 $yg2
    foreach yv [list [expr {$yg1 + 0.6}] [expr {$yg2 - 0.5}]] {
        dco_coarse_paint2 via2 2.87 $yv 3.15 [expr {$yv + 0.4}]
    }
    dco_coarse_paint2 metal1 2.9 0 3.2 [expr {$yg1 + 0.5}]
    dco_coarse_paint2 via1 2.92 [expr {$yg1 + 0.05}] 3.18 [expr {$yg1 + 0.45}]

    # ports: label each on its own metal
    set ports {}
    lappend ports [list tp metal4 -11 0 -5 $h]
    lappend ports [list tn metal4 5 0 11 $h]
    foreach k {0 1 2 3 4 5} {
        set xk [expr {-2.5 + $k}]
        lappend ports [list c$k metal2 [expr {$xk - 0.15}] 0 [expr {$xk + 0.15}] 1.0]
    }
    lappend ports [list vss metal1 [expr {-$xw}] 0 $xw 1]
    foreach p $ports {
        lassign $p name layer x1 y1 x2 y2
        dco_coarse_box $x1 $y1 $x2 $y2
        label $name c $layer
        select area labels
        setlabel sticky true
        select clear
    }
    return [dict create height $height ports $ports]
}
