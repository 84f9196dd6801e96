# dco_core drawn, in three pieces (architecture, Blocks: dco_core; The drawn DCO): the NMOS cross-coupled
# pair in its guard ring, where the coil lands (dco_core_pair_draw, cell dco_pair, in the middle of the
# block); the PMOS current DAC with its branch switches, their drivers and the mirror-gate filter's
# resistor and bypass (dco_core_dac_draw, cell dco_dac, beside the pair on ct); and the filter's
# capacitor (dco_core_filt_draw, cell dco_filt, in the floor plan's filt_cap across the block). Called by
# layout/dco.tcl with the empty cell loaded as the edit cell; each draws into it and returns {height ports
# ...}.
#
# Coordinates in um, x = 0 the piece's axis, y = 0 its bottom edge (dco_filt: the block's coordinates). Devices are the kit's Magic
# generators (magic::gencell sky130::...), placed at hand-chosen centres; each device's source/drain stripes rise on
# met2 to a met3 track of their net above the device row (supply stripes fall to a met2 bus over a tap
# strip below it), the gates join on met1 straps above and below the fingers; tracks of one net in
# different rows join on a met4 column at the DAC's side. Over the pair the tank trunks tp/tn are met4
# and met5, strapped by via4, at |x| in [tx1, tx2] from its bottom to its top edge; the pair's drain
# tracks (met3 and met4 along each device) run into them.

# paint one rectangle (um)
proc dco_core_r {x1 y1 x2 y2 layer} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# tap strip over [x1,x2] x [y1,y2] (about 0.45 um tall): diffusion, contact, li, mcon, met1
proc dco_core_tap {x1 y1 x2 y2 diff cont} {
    dco_core_r $x1 $y1 $x2 $y2 $diff
    dco_core_r [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] $cont
    dco_core_r [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}] locali
    dco_core_r [expr {$x1 + 0.14}] [expr {$y1 + 0.14}] [expr {$x2 - 0.14}] [expr {$y2 - 0.14}] mcon
    dco_core_r $x1 $y1 $x2 $y2 metal1
}

# supply bus of a device row: tap strip at [y, y+0.45], met1 up to y+1.0, via1, met2 bus [y+0.45, y+1.0]
proc dco_core_tapbus {x1 x2 y diff cont} {
    dco_core_tap $x1 $y $x2 [expr {$y + 0.45}] $diff $cont
    dco_core_r $x1 $y $x2 [expr {$y + 1.0}] metal1
    dco_core_r [expr {$x1 + 0.1}] [expr {$y + 0.55}] [expr {$x2 - 0.1}] [expr {$y + 0.85}] via1
    dco_core_r $x1 [expr {$y + 0.45}] $x2 [expr {$y + 1.0}] metal2
}

# a via stack at a point from met2 (or met1 with from=1) up to met4, w x h um
proc dco_core_stack {xc yc w h from} {
    set x1 [expr {$xc - $w / 2.0}]; set x2 [expr {$xc + $w / 2.0}]
    set y1 [expr {$yc - $h / 2.0}]; set y2 [expr {$yc + $h / 2.0}]
    if {$from == 1} {
        dco_core_r [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] metal1
        dco_core_r $x1 $y1 $x2 $y2 via1
    }
    dco_core_r [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] metal2
    dco_core_r $x1 $y1 $x2 $y2 via2
    dco_core_r [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] metal3
    dco_core_r $x1 $y1 $x2 $y2 via3
    dco_core_r [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}] metal4
}

# One transistor from the kit's generator, centred at (xc, yc): w a finger, nf fingers, no guard ring.
# Returns {stripe-x list, gate-bar x centre, top of the gate strap}. The generator puts the diffusion
# contacts (li, mcon, met1) on every stripe and the gate contacts on poly pads above and below; here the
# pads are joined by met1 straps above and below and a met1 bar at one end (side l or r).
proc dco_core_dev {model w l nf xc yc side {split 0}} {
    global dco_core_ndev
    incr dco_core_ndev
    set inst dco_core_m$dco_core_ndev
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    magic::gencell sky130::$model $inst w $w l $l nf $nf m 1 guard 0
    # the generator puts the instance's lower-left corner at the box; centre it on (xc, yc)
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    move w [expr {($bx2 - $bx1) * 0.0025}]um
    move s [expr {($by2 - $by1) * 0.0025}]um
    select clear
    if {$nf == 1} {set pitch [expr {$l + 0.29}]} else {set pitch [expr {max($l, 0.19) + 0.29}]}
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$xc + ($i - $nf / 2.0) * $pitch}]
    }
    set x0 [lindex $xs 0]; set xn [lindex $xs end]
    set hw [expr {$w / 2.0}]
    if {$side eq "l"} {
        set b1 [expr {$x0 - 0.66}]; set b2 [expr {$x0 - 0.33}]; set s1 $b1; set s2 $xn
    } else {
        set b1 [expr {$xn + 0.33}]; set b2 [expr {$xn + 0.66}]; set s1 $x0; set s2 $b2
    }
    set yt1 [expr {$yc + $hw + 0.16}]; set yt2 [expr {$yc + $hw + 0.44}]
    set yb1 [expr {$yc - $hw - 0.44}]; set yb2 [expr {$yc - $hw - 0.16}]
    dco_core_r $s1 $yt1 $s2 $yt2 metal1
    dco_core_r $s1 $yb1 $s2 $yb2 metal1
    dco_core_r $b1 $yb1 $b2 $yt2 metal1
    # gate via at the top of the bar
    dco_core_r [expr {$b1 + 0.035}] $yt1 [expr {$b2 - 0.035}] $yt2 via1
    dco_core_r $b1 [expr {$yt1 - 0.06}] $b2 $yt2 metal2
    # source/drain vias on every stripe
    # (split 1, the pair: the even stripes' vias only at the bottom end, the odd stripes' at the top
    #  end, so that source and drain met2 never run side by side over the fingers)
    set hv [expr {max(0.13, $hw - 0.2)}]
    set i 0
    foreach x $xs {
        set v1 [expr {$yc - $hv}]; set v2 [expr {$yc + $hv}]
        if {$split} {
            if {$i % 2 == 0} {set v2 [expr {$v1 + 0.8}]} else {set v1 [expr {$v2 - 0.8}]}
        }
        dco_core_r [expr {$x - 0.13}] $v1 [expr {$x + 0.13}] $v2 via1
        dco_core_r [expr {$x - 0.13}] [expr {$v1 - 0.06}] [expr {$x + 0.13}] [expr {$v2 + 0.06}] metal1
        dco_core_r [expr {$x - 0.13}] [expr {$v1 - 0.06}] [expr {$x + 0.13}] [expr {$v2 + 0.06}] metal2
        incr i
    }
    return [list $xs [expr {($b1 + $b2) / 2.0}] $yt2 [expr {$yc - $hv - 0.06}] [expr {$yc + $hv + 0.06}]]
}

# a met2 riser at x from y1 up to a met3 track [ty1, ty2], with its via2
proc dco_core_rise {x y1 ty1 ty2 {hw 0.13}} {
    dco_core_r [expr {$x - $hw}] $y1 [expr {$x + $hw}] [expr {$ty2 - 0.05}] metal2
    dco_core_r [expr {$x - 0.15}] [expr {$ty1 + 0.05}] [expr {$x + 0.15}] [expr {$ty2 - 0.05}] metal2
    dco_core_r [expr {$x - 0.14}] [expr {$ty1 + 0.1}] [expr {$x + 0.14}] [expr {$ty2 - 0.1}] via2
}

# Wire one device: its stripes' nets (list, one a stripe) and gate net. A stripe on a supply net (in
# supplies) falls on met2 to that row's bus at y bus_top; any other rises to its track (dict net ->
# {y1 y2}); each track's x extent is collected in the array named by xsv.
proc dco_core_wire {dev snets gnet supplies bus_top tracks xsv} {
    upvar $xsv ext
    lassign $dev xs bx yt ylo yhi
    foreach x $xs n $snets {
        if {$n in $supplies} {
            dco_core_r [expr {$x - 0.13}] [expr {$bus_top - 0.1}] [expr {$x + 0.13}] $yhi metal2
        } else {
            lassign [dict get $tracks $n] ty1 ty2
            dco_core_rise $x $ylo $ty1 $ty2
            lappend ext($n) $x
        }
    }
    lassign [dict get $tracks $gnet] ty1 ty2
    dco_core_rise $bx [expr {$yt - 0.3}] $ty1 $ty2
    lappend ext($gnet) $bx
}

# draw the met3 tracks of a row; a net that joins a side column (dict cols net -> x) runs to it
proc dco_core_tracks {tracks xsv cols} {
    upvar $xsv ext
    foreach n [dict keys $tracks] {
        if {![info exists ext($n)]} continue
        lassign [dict get $tracks $n] ty1 ty2
        set xl [expr {[tcl::mathfunc::min {*}$ext($n)] - 0.4}]
        set xr [expr {[tcl::mathfunc::max {*}$ext($n)] + 0.4}]
        if {[dict exists $cols $n]} {
            set cx [dict get $cols $n]
            set xl [expr {min($xl, $cx - 0.5)}]
            set xr [expr {max($xr, $cx + 0.5)}]
            dco_core_r [expr {$cx - 0.3}] [expr {$ty1 + 0.08}] [expr {$cx + 0.3}] [expr {$ty2 - 0.08}] via3
        }
        dco_core_r $xl $ty1 $xr $ty2 metal3
    }
}

# The cross-coupled pair, where the coil lands: the middle of the block, the coarse bank below it, the fine
# bank above it. tx1, tx2: the trunks' x extent (|x|), met4 and met5 over the whole height of this piece
# (out to the drain tracks' ends at least); the pair's drain tracks (met3 and met4 along each device) run
# under them. Returns {height ports drain trunk}: drain the tracks' y extent and the farthest drain's |x|.
proc dco_core_pair_draw {tx1 tx2} {
    global dco_core_ndev
    if {![info exists dco_core_ndev]} { set dco_core_ndev 0 }
    set H 19.5
    set ports {}
    # the trunk piece reaches the drain tracks' outer ends (x 37.8), so that the farthest drains see met5 too
    set tx2 [expr {max($tx2, 37.8)}]
    # ---- bottom vss strip and the pair's source plate (met1); top vss strip, joined by the guard ring's
    #      side columns (the fine bank's edge strip meets it)
    dco_core_r -38.85 0 38.85 1.0 metal1
    dco_core_r -38.85 0 38.85 4.7 metal1
    dco_core_r -38.85 [expr {$H - 1.0}] 38.85 $H metal1
    dco_core_r -38.85 1.6 -38.4 $H metal1
    dco_core_r 38.4 1.6 38.85 $H metal1

    # ---- cross-coupled pair: each side one 68-finger LVT device of 5 um fingers (340/0.15), drains
    #      on the odd stripes (34 stripes, 68 finger sides), sources on the even ones (35); drain vias
    #      at the fingers' top end, source vias at the bottom end (split): with vias along the whole
    #      stripes the extracted wiring on tp was 175 fF, split 142 fF (signoff extract of issue 7's
    #      scratch core project on this work tree)
    set yp 8.0
    set nf 68
    set pitch 0.48
    set xc1 [expr {-5.0 - $nf * $pitch / 2.0}]
    set d1 [dco_core_dev sky130_fd_pr__nfet_01v8_lvt 5.0 0.15 $nf $xc1 $yp r 1]
    set d2 [dco_core_dev sky130_fd_pr__nfet_01v8_lvt 5.0 0.15 $nf [expr {-$xc1}] $yp l 1]
    # source bus (met2 over met1 plate, via1 across) and guard ring
    dco_core_r -38.4 3.2 38.4 4.6 metal2
    dco_core_r -38.2 3.35 38.2 4.45 via1
    dco_core_tap -38.85 1.6 38.85 2.05 psd psc
    dco_core_tap -38.85 11.4 38.85 11.85 psd psc
    dco_core_tap -38.85 1.6 -38.4 11.85 psd psc
    dco_core_tap 38.4 1.6 38.85 11.85 psd psc
    # drain tracks and gate crossings
    set tpy1 12.3; set tpy2 15.3
    foreach dev [list $d1 $d2] sgn {-1 1} net {tp tn} {
        lassign $dev xs bx yt ylo yhi
        set i 0
        foreach x $xs {
            if {$i % 2 == 0} {
                dco_core_r [expr {$x - 0.13}] 4.4 [expr {$x + 0.13}] [expr {$yp - 1.54}] metal2
            } else {
                dco_core_rise $x [expr {$yp + 1.54}] $tpy1 $tpy2
            }
            incr i
        }
        set xa [expr {$sgn * 37.6}]; set xb [expr {$sgn * 5.2}]
        dco_core_r [expr {min($xa,$xb)}] $tpy1 [expr {max($xa,$xb)}] $tpy2 metal3
        dco_core_r [expr {min($xa,$xb) + 0.2}] [expr {$tpy1 + 0.2}] [expr {max($xa,$xb) - 0.2}] [expr {$tpy2 - 0.2}] via3
        set xa [expr {$sgn * 37.8}]; set xb [expr {$sgn * 5.0}]
        dco_core_r [expr {min($xa,$xb)}] $tpy1 [expr {max($xa,$xb)}] $tpy2 metal4
    }
    # XM1's gate (left device, net tn) crosses to the tn trunk on met3 at y 15.9..16.5, XM2's gate (tp)
    # to the tp trunk at y 17.1..17.7: the same length each, mirrored
    set bx1 [lindex $d1 1]; set bx2 [lindex $d2 1]
    dco_core_rise $bx1 [expr {[lindex $d1 2] - 0.3}] 15.9 16.5
    dco_core_r [expr {$bx1 - 0.4}] 15.9 8.5 16.5 metal3
    dco_core_r 7.6 16.0 8.4 16.4 via3
    dco_core_rise $bx2 [expr {[lindex $d2 2] - 0.3}] 17.1 17.7
    dco_core_r -8.5 17.1 [expr {$bx2 + 0.4}] 17.7 metal3
    dco_core_r -8.4 17.2 -7.6 17.6 via3
    # trunks over the pair, bottom to top edge: met4 and met5, via4 between them over the whole piece
    foreach sg {-1 1} {
        set x1 [expr {$sg > 0 ? $tx1 : -$tx2}]; set x2 [expr {$sg > 0 ? $tx2 : -$tx1}]
        dco_core_r $x1 0 $x2 $H metal4
        dco_core_r $x1 0 $x2 $H metal5
        dco_core_r [expr {$x1 + 0.3}] 0.3 [expr {$x2 - 0.3}] [expr {$H - 0.3}] via4
    }

    lappend ports [list vss metal1 -38.85 0 38.85 1.0]
    return [dict create height $H ports [dco_core_labels $ports] drain [list $tpy1 $tpy2 37.6] \
                trunk [list $tx1 $tx2]]
}

# label each port on its shape (sticky); returns the list with its coordinates formatted
proc dco_core_labels {ports} {
    set out {}
    foreach pt $ports {
        lassign $pt n layer x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $n c $layer
        select area label
        setlabel sticky true
        select clear
        lappend out [list $n $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
    }
    return $out
}

# The PMOS current DAC with its branch switches and drivers, beside the pair (layout/dco.tcl turns it a
# quarter turn so that its bottom edge faces the pair): it hangs on ct, where the coil's centre tap lands
# on a met5 pad at its bottom left corner; the trunks do not reach it. Drawn in its own coordinates (x = 0
# its axis, the content from y = 18 up to 92):
#   rows A, B  y 24 and 35: the 140 units of 4/0.5 and the diode; the units' gates on gf, the diode's on ibias
#   row C      y 48: the branch switches and the drivers' pfets
#   row D      y 74: the drivers' nfets over a p-tap bus on vss
#   filter     x -36.1 .. -19.9, y 75 .. 83.5: the mirror-gate filter's resistor RF (xhigh_po 0.35 x 12, turned to
#              lie along x) from ibias to gf and the bypass XSB (nfet 1/0.15) across it, gate on fast
#   columns    met4: vdd, ibias, s0-s3, fast at the left, gf at x -29.7 (from row A to the filter), vss and
#              the drivers' nets at the right; the ports on met3 pads at the top (the block's far left)
#   exits      gf (y 87.0 .. 87.5) and vdd (y 69.0 .. 69.5) leave on met3 at the right edge x = 46 for the
#              filter's capacitor CF (dco_core_filt_draw)
# Returns {height ports exits}.
proc dco_core_dac_draw {} {
    global dco_core_ndev
    if {![info exists dco_core_ndev]} { set dco_core_ndev 0 }
    set W 92.0
    set H 92.0
    set ports {}

    # side columns (met4) joining one net's tracks across rows and reaching the port pads at the top
    set cols [dict create vdd -44.0 ibias -41.6 s0 -39.6 s1 -37.6 s2 -36.0 s3 -34.4 fast -37.0 gf -29.7 \
                  vss 44.0 g0 41.6 g1 40.0 g2 38.4 g3 36.8 en 35.2 ib0 33.6 ib1 32.0 ib2 30.4]
    # bottom vss strip (met1), which meets the block's vss beside the pair
    dco_core_r -46.0 18.0 46.0 19.0 metal1

    # ---- PMOS region: n-well over the DAC rows and the switch row
    dco_core_r -32.0 19.6 31.0 55.0 nwell

    set sup {vdd}
    # DAC row A (y 24) and row B (y 35): 70 fingers of 4/0.5 each a row, drains on the odd stripes.
    # Row A in three devices, each with its own gate: 15 s0 and s1 (gate gf), the diode (two fingers, gate
    # on its own drain, ibias), 2 s2 and 16 s0 (gate gf), 2 um from stripe to stripe across each cut; row B
    # one device, 15 s0, 4 s3, 16 s0 (gate gf). s0 124 fingers, s1 2, diode 2, s2 4, s3 8. Row A's five
    # levels sit 0.4 um apart so that the highest stays 0.4 um below row B's tap bus.
    set yc 24.0
    set trA [dict create ibias {26.9 27.4} gf {27.8 28.3} s0 {28.7 29.7} s1 {30.1 30.6} s2 {31.0 31.5}]
    set partsA [list [list 32 [concat [lrepeat 15 s0] s1] gf] {2 ibias ibias} \
                    [list 36 [concat s2 s2 [lrepeat 16 s0]] gf]]
    set x [expr {-(70 * 0.79 + 2 * 2.0) / 2.0}]   ;# the first stripe; the row centred on x = 0
    array unset ext
    foreach pt $partsA {
        lassign $pt nf dn gn
        set sn {}
        foreach n $dn {lappend sn vdd $n}
        lappend sn vdd
        set d [dco_core_dev sky130_fd_pr__pfet_01v8 4.0 0.5 $nf [expr {$x + $nf * 0.79 / 2.0}] $yc l]
        dco_core_wire $d $sn $gn $sup [expr {$yc - 2.6}] $trA ext
        set x [expr {$x + $nf * 0.79 + 2.0}]
    }
    dco_core_tapbus -30.6 30.3 [expr {$yc - 3.6}] nsd nsc
    dco_core_tracks $trA ext $cols
    dco_core_r -44.5 [expr {$yc - 3.15}] -30.6 [expr {$yc - 2.6}] metal2
    dco_core_stack -44.0 [expr {$yc - 2.875}] 0.4 0.4 0
    set yc 35.0
    set dn [concat [lrepeat 15 s0] s3 s3 s3 s3 [lrepeat 16 s0]]
    set trB [dict create gf [list [expr {$yc + 2.9}] [expr {$yc + 3.4}]] \
                 s0 [list [expr {$yc + 3.9}] [expr {$yc + 4.9}]] \
                 s3 [list [expr {$yc + 5.4}] [expr {$yc + 5.9}]]]
    set sn {}
    foreach n $dn {lappend sn vdd $n}
    lappend sn vdd
    set d [dco_core_dev sky130_fd_pr__pfet_01v8 4.0 0.5 70 0.0 $yc l]
    dco_core_tapbus -30.0 29.0 [expr {$yc - 3.6}] nsd nsc
    array unset ext
    dco_core_wire $d $sn gf $sup [expr {$yc - 2.6}] $trB ext
    dco_core_tracks $trB ext $cols
    dco_core_r -44.5 [expr {$yc - 3.15}] -30.0 [expr {$yc - 2.6}] metal2
    dco_core_stack -44.0 [expr {$yc - 2.875}] 0.4 0.4 0
    set ycC 48.0
    set trC [dict create ct {54.0 56.0} s0 {56.5 57.5} s1 {58.0 58.5} s2 {59.0 59.5} s3 {60.0 60.5} \
                 g0 {61.0 61.5} g1 {62.0 62.5} g2 {63.0 63.5} g3 {64.0 64.5} en {65.0 65.5} \
                 ib0 {66.0 66.5} ib1 {67.0 67.5} ib2 {68.0 68.5}]
    array unset ext
    dco_core_tapbus -30.0 29.0 [expr {$ycC - 6.6}] nsd nsc
    # switches: XMW0 16 fingers of 5 um at 0.15 (80 um), XMW1..3 4/0.15 into ct
    set x -28.0
    set devs {}
    lappend devs [list sky130_fd_pr__pfet_01v8 5.0 0.15 16 [concat {*}[lrepeat 8 {s0 ct}] s0] g0]
    foreach k {1 2 3} {
        lappend devs [list sky130_fd_pr__pfet_01v8 4.0 0.15 1 [list s$k ct] g$k]
    }
    # drivers (pfet side): g0 = not en; gk = nand(en, ib(k-1))
    lappend devs [list sky130_fd_pr__pfet_01v8 1.0 0.15 1 {vdd g0} en]
    foreach k {1 2 3} {
        lappend devs [list sky130_fd_pr__pfet_01v8 1.0 0.15 1 [list vdd g$k] en]
        lappend devs [list sky130_fd_pr__pfet_01v8 1.0 0.15 1 [list vdd g$k] ib[expr {$k - 1}]]
    }
    foreach dv $devs {
        lassign $dv model w l nf sn gn
        if {$nf == 1} {set pitch [expr {$l + 0.29}]} else {set pitch [expr {max($l, 0.19) + 0.29}]}
        set half [expr {$nf * $pitch / 2.0}]
        set xc [expr {$x + 0.6 + $half}]
        set d [dco_core_dev $model $w $l $nf $xc $ycC l]
        dco_core_wire $d $sn $gn $sup [expr {$ycC - 5.6}] $trC ext
        set x [expr {$xc + $half + 1.4}]
    }
    dco_core_tracks $trC ext $cols
    dco_core_r -44.5 [expr {$ycC - 6.15}] -30.0 [expr {$ycC - 5.6}] metal2
    dco_core_stack -44.0 [expr {$ycC - 5.875}] 0.4 0.4 0

    # ---- NMOS drivers (row D, y 74) over a p-tap bus on vss
    set ycD 74.0
    set trD [dict create g0 {76.0 76.5} g1 {77.0 77.5} g2 {78.0 78.5} g3 {79.0 79.5} \
                 x1 {80.0 80.5} x2 {81.0 81.5} x3 {82.0 82.5} en {83.0 83.5} \
                 ib0 {84.0 84.5} ib1 {85.0 85.5} ib2 {86.0 86.5}]
    array unset ext
    # (the bus reaches x -28 so that the bypass XSB has a p-tap within 5 um)
    dco_core_tapbus -28.0 29.0 [expr {$ycD - 2.6}] psd psc
    set devs {}
    lappend devs [list 0.5 {g0 vss} en]
    foreach k {1 2 3} {
        lappend devs [list 1.0 [list g$k x$k] en]
        lappend devs [list 1.0 [list x$k vss] ib[expr {$k - 1}]]
    }
    set x -18.0
    foreach dv $devs {
        lassign $dv w sn gn
        set xc [expr {$x + 0.6 + 0.22}]
        set d [dco_core_dev sky130_fd_pr__nfet_01v8 $w 0.15 1 $xc $ycD l]
        dco_core_wire $d $sn $gn {vss} [expr {$ycD - 1.6}] $trD ext
        set x [expr {$xc + 0.22 + 1.4}]
    }
    dco_core_tracks $trD ext $cols
    dco_core_r 29.0 [expr {$ycD - 2.15}] 44.5 [expr {$ycD - 1.6}] metal2
    dco_core_stack 44.0 [expr {$ycD - 1.875}] 0.4 0.4 0

    # ---- the mirror-gate filter: RF from ibias to gf, XSB across it (gate fast); their levels run to the
    #      ibias, gf and fast columns. XSB (y 76) sits below RF (y 79.5), its risers over RF's body.
    set trF [dict create ibias {81.0 81.5} gf {82.0 82.5} fast {83.0 83.5}]
    array unset ext
    set d [dco_core_dev sky130_fd_pr__nfet_01v8 1.0 0.15 1 -26.0 76.0 l]
    dco_core_wire $d {ibias gf} fast {} 0 $trF ext
    # RF: the kit's generator draws it along y; turned a quarter turn, centred on (xr, yr), its contacts
    # 1.08 um inside its ends (ibias at the left, gf at the right)
    set xr -28.0; set yr 79.5
    box values ${xr}um ${yr}um ${xr}um ${yr}um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 dco_core_rf l 12 guard 0
    select cell dco_core_rf
    clockwise 90
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$xr - ($bx1 + $bx2) * 0.0025}]
    set dy [expr {$yr - ($by1 + $by2) * 0.0025}]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set rx1 [expr {$bx1 * 0.005}]; set rx2 [expr {$bx2 * 0.005}]
    puts "dco_core: RF drawn at x [format %.3f $rx1] .. [format %.3f $rx2],\
          y [format %.3f [expr {$by1 * 0.005}]] .. [format %.3f [expr {$by2 * 0.005}]]"
    foreach xt [list [expr {$rx1 + 1.08}] [expr {$rx2 - 1.08}]] n {ibias gf} {
        dco_core_r [expr {$xt - 0.3}] [expr {$yr - 0.16}] [expr {$xt + 0.3}] [expr {$yr + 0.16}] metal1
        dco_core_r [expr {$xt - 0.13}] [expr {$yr - 0.13}] [expr {$xt + 0.13}] [expr {$yr + 0.13}] via1
        dco_core_r [expr {$xt - 0.2}] [expr {$yr - 0.2}] [expr {$xt + 0.2}] [expr {$yr + 0.2}] metal2
        lassign [dict get $trF $n] ty1 ty2
        dco_core_rise $xt $yr $ty1 $ty2
        lappend ext($n) $xt
    }
    dco_core_tracks $trF ext $cols
    # the exits to CF: gf from its column, vdd from its column, on met3 to the right edge
    dco_core_r -30.2 87.0 46.0 87.5 metal3
    dco_core_r -29.9 87.08 -29.5 87.42 via3
    dco_core_r -44.5 69.0 46.0 69.5 metal3
    dco_core_r -44.3 69.08 -43.7 69.42 via3

    # ---- side columns (met4) and the ports at the top edge
    set ytop [expr {$H - 1.5}]
    foreach n [dict keys $cols] {
        if {$n eq "ct"} continue
        set cx [dict get $cols $n]
        set wd [expr {$n in {vdd s0 vss} ? 1.2 : 0.8}]
        switch -- $n {
            vss {set y1 18.2}
            vdd {set y1 20.0}
            default {set y1 20.0}
        }
        if {$n in {s0 s1 s2 s3}} {set y2 70.0} else {set y2 $ytop}
        if {$n in {g0 g1 g2 g3}} {set y1 60.0; set y2 87.0}
        if {$n in {en ib0 ib1 ib2}} {set y1 60.0}
        if {$n eq "vss"} {set y2 73.0}
        if {$n eq "gf"} {set y1 27.6; set y2 87.5}
        if {$n eq "fast"} {set y1 82.9}
        dco_core_r [expr {$cx - $wd / 2.0}] $y1 [expr {$cx + $wd / 2.0}] $y2 metal4
    }
    # vss column down to the bottom strip
    dco_core_stack 44.0 18.5 0.4 0.4 1
    # ct: its track out to the left, down on met4 to the landing pad (met4 and met5, via4) at the bottom
    dco_core_r -33.0 54.0 -27.0 56.0 metal3
    dco_core_r -32.8 54.2 -30.7 55.8 via3
    dco_core_r -33.0 18.6 -30.5 56.0 metal4
    dco_core_r -33.6 18.6 -27.0 25.0 metal4
    dco_core_r -33.6 18.6 -27.0 25.0 metal5
    dco_core_r -33.3 18.9 -27.3 24.7 via4
    set portnets {vdd ibias fast en ib0 ib1 ib2}
    foreach n $portnets {
        set cx [dict get $cols $n]
        set x1 [expr {$cx - 0.4}]; set x2 [expr {$cx + 0.4}]
        set y1 [expr {$ytop - 2.0}]
        dco_core_r $x1 $y1 $x2 $ytop metal3
        dco_core_r [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$ytop - 0.1}] via3
        lappend ports [list $n metal3 $x1 $y1 $x2 $ytop]
    }
    lappend ports [list ct metal5 -33.6 18.6 -27.0 25.0]
    lappend ports [list vss metal1 -46.0 18.0 46.0 19.0]
    return [dict create height $H ports [dco_core_labels $ports] exits [dict create gf {87.0 87.5} vdd {69.0 69.5}]]
}

# The mirror-gate filter's capacitor CF (24 pfet 10/10, gate gf, the rest on vdd) in the block's filt_cap,
# x 38.85 .. 111.85, y 117 .. 189.5, drawn in the block's coordinates (its cell sits at the block's origin):
# four rows of one six-finger device, each over its n-tap bus on vdd; the gates' levels join a gf column
# (met4) at x 42.6, the buses a vdd column at x 108.6. gf and vdd come from the DAC's exits at the block's
# y 189.5 (gfx, vddx: their x extents there) on met3 up to the block's top edge, vdd along y 223.0 .. 223.5
# and gf along y 224.3 .. 224.8 (across fine_pmos's top and the spare areas), and down the two columns.
# Returns {height ports}.
proc dco_core_filt_draw {gfx vddx} {
    global dco_core_ndev
    if {![info exists dco_core_ndev]} { set dco_core_ndev 0 }
    set cols [dict create gf 42.6 vdd 108.6]
    set xc 75.35
    dco_core_r 43.0 118.2 108.0 173.0 nwell
    for {set r 0} {$r < 4} {incr r} {
        set tb [expr {118.5 + 13.6 * $r}]
        set yc [expr {$tb + 6.6}]
        set tr [dict create gf [list [expr {$yc + 5.9}] [expr {$yc + 6.4}]]]
        array unset ext
        set d [dco_core_dev sky130_fd_pr__pfet_01v8 10.0 10.0 6 $xc $yc l]
        dco_core_tapbus 43.4 107.6 $tb nsd nsc
        dco_core_wire $d [lrepeat 7 vdd] gf {vdd} [expr {$tb + 1.0}] $tr ext
        dco_core_tracks $tr ext $cols
        dco_core_r 107.6 [expr {$tb + 0.45}] 109.2 [expr {$tb + 1.0}] metal2
        dco_core_stack 108.6 [expr {$tb + 0.725}] 0.4 0.4 0
    }
    lassign $gfx g1 g2
    lassign $vddx v1 v2
    # gf: up from the DAC, along the top, down its column from the top to the lowest row's level
    dco_core_r $g1 189.0 $g2 224.8 metal3
    dco_core_r $g1 224.3 42.9 224.8 metal3
    dco_core_r 42.4 224.38 42.8 224.72 via3
    dco_core_r 42.2 [expr {118.5 + 6.6 + 5.8}] 43.0 224.8 metal4
    # vdd: up from the DAC, along the top, down its column to the lowest row's bus stack
    dco_core_r $v1 189.0 $v2 223.5 metal3
    dco_core_r $v1 223.0 109.2 223.5 metal3
    dco_core_r 108.3 223.08 108.9 223.42 via3
    dco_core_r 108.0 118.9 109.2 223.5 metal4
    return [dict create height 0 ports {}]
}
