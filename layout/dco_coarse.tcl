# dco_coarse: the DCO's 6-bit coarse bank, drawn (the kit's device generators placed in loops, wires at
# hand-chosen coordinates). Called with an empty cell dco_coarse loaded as the edit cell; draws the part and
# returns a dict: height, ports {{name layer x1 y1 x2 y2} ...} in um (origin at the middle of the bottom
# edge), and what layout/dco.tcl needs to list the tank's trunk segments (rows, trunk).
#
# Plan (x = 0 the tank's axis; the part's top edge meets the cross-coupled pair, where the coil lands; the
# code lines enter at the bottom edge), folded so that the bank is about 100 um long (architecture, The
# drawn DCO; design review, Review of the drawn DCO, V2):
# - 17 rows on a 5.5 um pitch, bit 5 at the top (next to the pair: the largest capacitance on the
#   shortest trunk), bit 0 at the bottom: bit 5 eight rows of four units, bit 4 four rows of four, bit 3
#   two, bit 2 one, bit 1 one row of two units, bit 0 one row of one unit;
# - in a row, per side, up to four MIMs side by side (MIM A, top plate tp, on the left; MIM B, top plate
#   tn, its mirror on the right; 5.25 um apart, each bottom-plate via3 strip facing the axis), under a tank
#   trunk 18.6 um wide: met4 strips over each MIM column's top-plate contacts, a met5 plate over them all,
#   via4 along every strip; above the top row the met4 is one plate as wide as the met5;
# - the row's switch fingers (7 a unit, 4 um each, the schematic's w=28 nf=7 unit) stand upright in two
#   halves beside the axis channel, the left half and its mirror: their even stripes (met1 over the top 30 %)
#   join on a met2 bar, node a, which goes out to MIM A's bottom plate (via2) and crosses the channel on
#   met1; the odd stripes (met1 over the bottom 30 %) on a met2 bar, node b, out to MIM B; the gate
#   contacts (alternately at the top and bottom ends) join in li at the inner end and cross the channel on
#   li to one via on their bit's code line;
# - the code lines on met2 in the channel (x -3.2..3.2), a vss met2 guard at each side of the channel and a
#   vss met3 shield over the channel and both switch halves (|x| <= 12.8); the trunks are outside it, over
#   the MIMs;
# - a p-tap column beside each switch half (every n-diffusion within 15 um of a tap);
# - the plates' resistors (res_high_po_0p35, l = 44 um) lie flat outside the trunks, one column a side
#   on a 1.06 um pitch (neighbours' rpm implants overlap), each bit's group beside its rows: the inner
#   ends on the bit's met2 bus, which meets the bit's bottom plate (met3, one piece a bit and side) through
#   one via2, the outer ends on a vss met1 strip.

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
proc dco_coarse_gen {device tag args} {
    set before [cellname list children dco_coarse]
    box 0 0 0 0
    set inst dco_coarse_proto_$tag
    magic::gencell sky130::$device $inst {*}$args
    set cell ""
    foreach c [cellname list children dco_coarse] {
        if {[lsearch -exact $before $c] < 0} { set cell $c }
    }
    # the prototype instance is deleted: every placed copy below is a getcell
    if {[catch {select cell $inst; delete}]} { puts "dco_coarse: prototype $inst not found" }
    return $cell
}

# via1 (Magic's 0.26 um square) with a met1 pad and a met2 pad, centred at (x, y)
proc dco_coarse_via1 {x y} {
    dco_coarse_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    dco_coarse_paint metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    dco_coarse_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 with met2 and met3 pads, centred at (x, y)
proc dco_coarse_via2 {x y} {
    dco_coarse_paint metal2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    dco_coarse_paint metal3 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    dco_coarse_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc dco_coarse_draw {} {
    set P 5.5           ;# row pitch: the switch's 4.88 um of poly and 0.6 um between rows
    set ybot 5.0        ;# the bottom row's centre
    # rows from the top: {bit units}
    set rows {}
    foreach {k nrow nu} {5 8 4  4 4 4  3 2 4  2 1 4  1 1 2  0 1 1} {
        for {set i 0} {$i < $nrow} {incr i} { lappend rows [list $k $nu] }
    }
    set nrow [llength $rows]
    set yr {}
    for {set r 0} {$r < $nrow} {incr r} {
        lappend yr [expr {$ybot + ($nrow - 1 - $r) * $P}]
    }
    set ytop [lindex $yr 0]
    set H [expr {$ytop + 4.5}]

    # the generators' cells (each drawn once, then placed)
    set mim [dco_coarse_gen sky130_fd_pr__cap_mim_m3_1 mim w 3.4 l 3.4 bconnect 0]  ;# the unit: the schematic's reason
    set res [dco_coarse_gen sky130_fd_pr__res_high_po_0p35 res l 44 guard 0]
    set swc [dict create]
    foreach nf {3 4 7 14} {
        dict set swc $nf [dco_coarse_gen sky130_fd_pr__nfet_01v8 sw$nf w 4 l 0.15 nf $nf guard 0 \
            topc 1 botc 1 viagate 0 full_metal 1 viasrc +30 viadrn -30]
    }

    # x plan (left side; the right side is its mirror)
    set xd 4.6          ;# a switch half's inner diffusion edge
    set xmim 13.2       ;# the innermost MIM cell's inner edge (its met3)
    set mp 5.25         ;# MIM column pitch: 0.405 um from a top plate (3.01 um, wide metal) to the next strip
    set ncolm 4
    # MIM cell (centred): met3 +-2.63 x +-1.9, capm -2.43..0.97, top-plate met4 -2.235..0.775, bottom-plate
    # met4 strip 2.13..2.61 (toward the axis on the left; the right side is placed mirrored)
    set mcx {}
    for {set i 0} {$i < $ncolm} {incr i} { lappend mcx [expr {-($xmim + 2.63 + $i * $mp)}] }
    set tx1 [expr {[lindex $mcx end] - 2.235}]   ;# trunk's outer edge (left side)
    set tx2 [expr {[lindex $mcx 0] + 0.775}]     ;# trunk's inner edge
    set xa2 -14.46      ;# via2 from the a bar into MIM A's bottom plate (between capm and the strip)
    set xtap1 12.0; set xtap2 12.5
    set xbus 35.45      ;# resistor bus (met2) and the plates' via2 to it
    set xrc [expr {$xbus + 23.0}]                 ;# resistor centres
    set xvss1 [expr {$xrc + 22.4}]; set xvss2 [expr {$xrc + 23.9}]   ;# vss strip over the outer contacts
    set XW [expr {$xvss2 + 0.4}]

    # ---- rows
    set first [dict create]; set last [dict create]
    for {set r 0} {$r < $nrow} {incr r} {
        lassign [lindex $rows $r] k nu
        set y [lindex $yr $r]
        if {![dict exists $first $k]} { dict set first $k $r }
        dict set last $k $r
        # MIMs
        for {set i 0} {$i < $nu} {incr i} {
            dco_coarse_place $mim 0 [lindex $mcx $i] $y
            dco_coarse_place $mim h [expr {-[lindex $mcx $i]}] $y
        }
        # switch halves: 7 nu fingers, split evenly (1 unit: 4 left, 3 right)
        set nft [expr {7 * $nu}]
        set nfl [expr {($nft + 1) / 2}]; set nfr [expr {$nft - $nfl}]
        set xsl {}; set xsr {}
        foreach side {l r} nf [list $nfl $nfr] {
            set wd [expr {0.48 * $nf + 0.29}]
            set xc [expr {$xd + $wd / 2.0}]
            if {$side eq "l"} {
                dco_coarse_place [dict get $swc $nf] 0 [expr {-$xc}] $y
                set xl [expr {-$xd - $wd}]
                for {set j 0} {$j <= $nf} {incr j} { lappend xsl [expr {$xl + 0.145 + 0.48 * $j}] }
            } else {
                dco_coarse_place [dict get $swc $nf] h $xc $y
                set xrr [expr {$xd + $wd}]
                for {set j 0} {$j <= $nf} {incr j} { lappend xsr [expr {$xrr - 0.145 - 0.48 * $j}] }
            }
            # gate: li bars over the contacts at the top and bottom ends, joined at the inner end
            set sg [expr {$side eq "l" ? -1 : 1}]
            set xo [expr {$sg * ($xd + $wd)}]
            set xj1 [expr {$sg * 4.49}]; set xj2 [expr {$sg * 4.32}]
            dco_coarse_paint locali [expr {min($xo, $xj2)}] [expr {$y + 2.19}] [expr {max($xo, $xj2)}] [expr {$y + 2.36}]
            dco_coarse_paint locali [expr {min($xo, $xj2)}] [expr {$y - 2.36}] [expr {max($xo, $xj2)}] [expr {$y - 2.19}]
            dco_coarse_paint locali [expr {min($xj1, $xj2)}] [expr {$y - 2.36}] [expr {max($xj1, $xj2)}] [expr {$y + 2.36}]
        }
        # the gate across the channel on li, one via onto the bit's code line
        dco_coarse_paint locali -4.49 [expr {$y - 0.085}] 4.49 [expr {$y + 0.085}]
        set xk [expr {-2.5 + $k}]
        dco_coarse_paint viali [expr {$xk - 0.085}] [expr {$y - 0.085}] [expr {$xk + 0.085}] [expr {$y + 0.085}]
        dco_coarse_via1 $xk $y
        # node a: even stripes (top) on a met2 bar; node b: odd stripes (bottom)
        set ya [expr {$y + 1.27}]; set yb [expr {$y - 1.27}]
        set xl_o [lindex $xsl 0]; set xr_o [lindex $xsr 0]
        foreach xs [list $xsl $xsr] {
            set j 0
            foreach x $xs {
                if {$j % 2 == 0} { dco_coarse_via1 $x $ya } else { dco_coarse_via1 $x $yb }
                incr j
            }
        }
        # the last stripe of each half reached by each bar (outermost even / odd)
        set ae_r [expr {max([lindex $xsr 0], [lindex $xsr end])}]
        set bo_l [lindex $xsl 1]
        dco_coarse_paint metal2 [expr {$xa2 - 0.24}] [expr {$ya - 0.37}] -3.42 [expr {$ya + 0.37}]
        dco_coarse_paint metal2 3.42 [expr {$ya - 0.37}] [expr {$ae_r + 0.16}] [expr {$ya + 0.37}]
        dco_coarse_paint metal2 [expr {$bo_l - 0.16}] [expr {$yb - 0.37}] -3.42 [expr {$yb + 0.37}]
        dco_coarse_paint metal2 3.42 [expr {$yb - 0.37}] [expr {-$xa2 + 0.24}] [expr {$yb + 0.37}]
        # channel crossings on met1 under the code lines
        foreach yy [list $ya $yb] {
            dco_coarse_paint metal1 -3.71 [expr {$yy - 0.15}] 3.71 [expr {$yy + 0.15}]
            dco_coarse_via1 -3.55 $yy
            dco_coarse_via1 3.55 $yy
        }
        # into the bottom plates
        dco_coarse_via2 $xa2 $ya
        dco_coarse_via2 [expr {-$xa2}] $yb
    }

    # ---- bottom plates: one met3 piece a bit and side over its rows' MIM cells
    foreach k {5 4 3 2 1 0} {
        set r1 [dict get $first $k]; set r2 [dict get $last $k]
        set nu [lindex $rows $r1 1]
        set xo [expr {[lindex $mcx [expr {$nu - 1}]] - 2.63}]
        dco_coarse_paint2 metal3 $xo [expr {[lindex $yr $r2] - 1.9}] -$xmim [expr {[lindex $yr $r1] + 1.9}]
    }

    # ---- plate resistors: flat, one column a side, each bit's group centred on its rows
    set pr 1.06
    set y0r 2.0
    set groups {}
    set prev_hi -1e9
    foreach k {0 1 2 3 4 5} {
        set r1 [dict get $first $k]; set r2 [dict get $last $k]
        set ym [expr {([lindex $yr $r1] + [lindex $yr $r2]) / 2.0}]
        set n [expr {1 << $k}]
        set s0 [expr {int(round(($ym - $y0r) / $pr - ($n - 1) / 2.0))}]
        if {$s0 < 0} { set s0 0 }
        # at least two empty slots below (rpm implants merged or 0.84 um apart)
        if {$s0 < $prev_hi + 3} { set s0 [expr {$prev_hi + 3}] }
        set s1 [expr {$s0 + $n - 1}]
        set prev_hi $s1
        # the bit's row nearest its group's middle takes the via2 from the plate
        set ymid [expr {$y0r + ($s0 + $s1) / 2.0 * $pr}]
        set rv $r1; set dbest 1e9
        for {set r $r1} {$r <= $r2} {incr r} {
            set d [expr {abs([lindex $yr $r] - $ymid)}]
            if {$d < $dbest} { set dbest $d; set rv $r }
        }
        lappend groups [list $k $s0 $s1 $rv]
    }
    set ymaxr [expr {$y0r + $prev_hi * $pr}]
    if {$ymaxr > $H - 2.0} { error "dco_coarse: resistors reach y $ymaxr, over the part's height $H" }
    set bus {}
    foreach g $groups {
        lassign $g k s0 s1 rv
        set nu [lindex $rows $rv 1]
        set yv [lindex $yr $rv]
        for {set s $s0} {$s <= $s1} {incr s} {
            set y [expr {$y0r + $s * $pr}]
            dco_coarse_place $res 90 [expr {-$xrc}] $y
            dco_coarse_place $res 90 $xrc $y
            # inner end: via1 onto the bus
            dco_coarse_paint2 metal1 [expr {-$xbus - 0.2}] [expr {$y - 0.2}] [expr {-$xbus + 0.2}] [expr {$y + 0.2}]
            dco_coarse_paint2 via1 [expr {-$xbus - 0.13}] [expr {$y - 0.13}] [expr {-$xbus + 0.13}] [expr {$y + 0.13}]
        }
        set ylo [expr {min($y0r + $s0 * $pr, $yv) - 0.35}]
        set yhi [expr {max($y0r + $s1 * $pr, $yv) + 0.35}]
        dco_coarse_paint2 metal2 [expr {-$xbus - 0.35}] $ylo [expr {-$xbus + 0.35}] $yhi
        # the plate's met3 out to the bus at row rv, via2 down to it
        set xo [expr {[lindex $mcx [expr {$nu - 1}]] - 2.63}]
        dco_coarse_paint2 metal3 [expr {-$xbus - 0.45}] [expr {$yv - 0.5}] [expr {$xo + 0.1}] [expr {$yv + 0.5}]
        dco_coarse_paint2 via2 [expr {-$xbus - 0.14}] [expr {$yv - 0.14}] [expr {-$xbus + 0.14}] [expr {$yv + 0.14}]
        lappend bus [list $k $ylo $yhi]
    }
    # vss over the resistors' outer contacts
    dco_coarse_paint2 metal1 [expr {-$xvss2}] 0 [expr {-$xvss1}] $H

    # ---- tank trunks: met4 strips over each MIM column's top plates, met5 over them all, via4 along
    set yb0 [expr {[lindex $yr end] - 1.9}]
    set ym4 [expr {$ytop + 1.84 + 0.45}]     ;# above the top row's bottom-plate strips (0.4 um from wide met4): one met4 plate
    set strips {}
    foreach cx $mcx {
        set x1 [expr {$cx - 2.235}]; set x2 [expr {$cx + 0.775}]
        lappend strips [list $x1 $x2]
        dco_coarse_paint2 metal4 $x1 $yb0 $x2 $H
        # via4 between the rows only: over a MIM's own top-plate contacts Magic's check splits them
        for {set r 0} {$r < $nrow - 1} {incr r} {
            set yg [expr {[lindex $yr $r] - $P / 2.0}]
            dco_coarse_paint2 via4 [expr {$x1 + 0.3}] [expr {$yg - 0.8}] [expr {$x2 - 0.3}] [expr {$yg + 0.8}]
        }
    }
    dco_coarse_paint2 metal4 $tx1 $ym4 $tx2 $H
    dco_coarse_paint2 via4 [expr {$tx1 + 0.3}] [expr {$ym4 + 0.3}] [expr {$tx2 - 0.3}] [expr {$H - 0.3}]
    dco_coarse_paint2 metal5 $tx1 $yb0 $tx2 $H

    # ---- vss: met1 strips along both edges, the p-tap columns beside the switches
    dco_coarse_paint metal1 [expr {-$XW}] 0 $XW 1
    dco_coarse_paint metal1 [expr {-$XW}] [expr {$H - 1}] $XW $H
    dco_coarse_paint2 psubstratepdiff [expr {-$xtap2 + 0.05}] 1.5 [expr {-$xtap1 - 0.05}] [expr {$H - 1.5}]
    dco_coarse_paint2 psubstratepcontact [expr {-$xtap2 + 0.165}] 1.62 [expr {-$xtap1 - 0.165}] [expr {$H - 1.62}]
    dco_coarse_paint2 locali [expr {-$xtap2 + 0.08}] 1.54 [expr {-$xtap1 - 0.08}] [expr {$H - 1.54}]
    dco_coarse_paint2 viali [expr {-$xtap2 + 0.165}] 1.7 [expr {-$xtap1 - 0.165}] [expr {$H - 1.7}]
    dco_coarse_paint2 metal1 [expr {-$xtap2}] 0 [expr {-$xtap1}] $H

    # ---- code lines (met2), from the bottom edge to their top row's via
    foreach k {0 1 2 3 4 5} {
        set xk [expr {-2.5 + $k}]
        set yk [expr {[lindex $yr [dict get $first $k]] + 0.2}]
        dco_coarse_paint metal2 [expr {$xk - 0.15}] 0 [expr {$xk + 0.15}] $yk
    }
    # the channel's vss guards (met2) and shield (met3), joined to the bottom vss strip; the shield also
    # covers both switch halves out to the p-tap columns (0.4 um from MIM A's and B's bottom plates): over
    # the channel alone it left the switches' gate li and poly open to the trunks, 0.02 fF a four-unit row
    # from a code line to tp (0.21 fF on c5; 0.006 fF with the wider shield, the block's extraction)
    set yg1 1.5
    set yg2 [expr {$ytop + 2.5}]
    dco_coarse_paint2 metal2 2.85 $yg1 3.2 $yg2
    set xsh [expr {$xmim - 0.4}]
    dco_coarse_paint metal3 [expr {-$xsh}] $yg1 $xsh $yg2
    foreach yv [list [expr {$yg1 + 0.6}] [expr {$yg2 - 0.5}]] {
        dco_coarse_paint2 via2 2.87 $yv 3.15 [expr {$yv + 0.4}]
    }
    dco_coarse_paint2 metal1 2.9 0 3.2 [expr {$yg1 + 0.5}]
    dco_coarse_paint2 via1 2.92 [expr {$yg1 + 0.05}] 3.18 [expr {$yg1 + 0.45}]

    # ports: label each on its own metal
    set ports {}
    foreach k {0 1 2 3 4 5} {
        set xk [expr {-2.5 + $k}]
        lappend ports [list c$k metal2 [expr {$xk - 0.15}] 0 [expr {$xk + 0.15}] 1.0]
    }
    lappend ports [list vss metal1 [expr {-$XW}] 0 $XW 1]
    foreach p $ports {
        lassign $p name layer x1 y1 x2 y2
        dco_coarse_box $x1 $y1 $x2 $y2
        label $name c $layer
        select area labels
        setlabel sticky true
        select clear
    }
    # for the trunk list: each row's centre, bit and units; the trunk's x extent (left side) and widths
    set rowinfo {}
    for {set r 0} {$r < $nrow} {incr r} {
        lappend rowinfo [list [lindex $yr $r] {*}[lindex $rows $r]]
    }
    set wm4rows 0.0
    foreach s $strips { set wm4rows [expr {$wm4rows + [lindex $s 1] - [lindex $s 0]}] }
    return [dict create height $H ports $ports width [expr {2 * $XW}] rows $rowinfo \
                trunk [list $tx1 $tx2] ym4 $ym4 wm4rows $wm4rows]
}
