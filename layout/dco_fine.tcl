# dco_fine: the DCO's fine bank drawn (issue 7). Called by layout/dco.tcl with an empty cell dco_fine
# loaded as the edit cell; draws the whole part and returns {height H ports {{name layer x1 y1 x2 y2} ...}}.
# Units um; x = 0 is the block's axis, the origin at the middle of the cell's bottom edge.
#
# Floor plan, bottom to top (the fp half on the left, the fn half its mirror on the right), 60.4 x 71.6:
#   y 0..1       vss met1 strip (the block's bottom edge); the ports ft0..ft14 fb0..fb3 fd and vbf are
#                met2 stubs from y = 0 on the left, at x = -3.8 - 0.6 k, outside the axis channel
#   y 1.8..14.5  vbf on met1 out to both bias resistors; then each code line crosses the axis channel on
#                met1 to its mirrored met2 line on the right, so that from there up the halves are mirrors
#   y 14.9..48.6 the units: one row a group (20 rows, 1.7 um apart), each one multi-finger LVT nfet from the
#                kit's generator (fingers 0.47/0.15, source and drain joined on met2 to the inner node); the
#                row's gate bars run inward on met1 to its code line in the 20-line met2 bundle beside the
#                axis channel, the inner node leaves outward to a met2 spine that climbs to the MIM's bottom
#                plate, so fp/fn meet the code lines only inside the unit rows
#   y 49..49.4   vss shield on met1 across the whole width and on met2 over the bundle: between the code
#                lines and the tank metal above
#   y 49.8..70   the coupling MIMs (bottom plate fp/fn on met3); the tank trunks (met4 and met5 strapped by
#                via4, |x| 5.5..24.5) lie on the top plates and run to the top edge, where the pair is
#                (layout/dco.tcl turns this part upside down, so that the MIMs sit next to the pair); no
#                trunk at the bottom edge, where it would lie over the code lines
#   y H-1..H     vss met1 strip. At the outer edges: the bias resistors (res_high_po_0p35, 54.4 um) from
#                vbf up to the MIM's bottom plate, and the vss spines with the substrate taps.
# Extracted (signoff extract of dco_fine alone in the scratch project of issue 7, with the MIMs 0.8 um further
# in than now: see cx below), each
# half alike: tp 38.1 fF of wiring (35.6 to fp beside the MIM itself, 2.4 to vss); fp 86.8 fF (35.6 to tp,
# 20.8 to vss, 1.79-1.87 to each thermometer line, 0.21/0.31/0.53/0.97 to fb0..fb3, 0.41 to fd,
# 0.19 to fn); a code line to tp at most 0.014 fF (fd).

# one rectangle on both halves (x1 < x2 on the left half; the right copy is its mirror about x = 0)
proc dco_fine_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc dco_fine_sym {layer x1 y1 x2 y2} {
    dco_fine_rect $layer $x1 $y1 $x2 $y2
    dco_fine_rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
# a via1 centred at (x, y), on both halves (Magic's via1 is drawn 0.26 square: the 0.15 cut and its
# 0.055 metal enclosure)
proc dco_fine_via1 {x y} {
    dco_fine_sym via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc dco_fine_via2 {x y} {
    dco_fine_sym via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
# a device from the kit's Magic generator (magic::gencell), an instance named inst, centred at (x, y);
# flip = 1 mirrors it left to right
proc dco_fine_device {kind inst params x y {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::$kind $inst {*}$params
    select cell $inst
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    # box values are in internal units; the generators draw about the instance's origin, so the centre of
    # its bounding box is moved to (x, y)
    set u [dco_fine_units]
    set dx [expr {round($x * $u - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * $u - ($y1 + $y2) / 2.0)}]
    if {$dx != 0} { move e ${dx}i }
    if {$dy != 0} { move n ${dy}i }
    select clear
    return $inst
}

# internal units a micron
proc dco_fine_units {} {
    box 0 0 1um 1um
    return [lindex [box values] 2]
}

# the trunks' x extent (|x|) over the coupling MIMs
set dco_fine_tx1 5.5
set dco_fine_tx2 24.5

proc dco_fine_draw {} {
    set H 71.6          ;# cell height
    set XE 30.2         ;# half width
    set ports {}

    # ---- coupling MIMs (drawn first: the left one is flipped so that both bottom-plate via3 strips sit
    # outboard, away from the trunks, and the two halves stay mirror images)
    set cx 15.4          ;# inner met3 edge at 4.545: 1.34 um (capm.11) from the met3 shield over the axis channel (|x| <= 3.2)
    set cy 59.9
    dco_fine_device sky130_fd_pr__cap_mim_m3_1 XCCP {w 19.85 l 19.85 bconnect 0} [expr {-$cx}] $cy 1
    dco_fine_device sky130_fd_pr__cap_mim_m3_1 XCCN {w 19.85 l 19.85 bconnect 0} $cx $cy

    # ---- tank trunks: from the top plates to the top edge (where the pair is), met4 and met5 with via4
    # between them over the whole piece, as wide as the MIM's top plate allows (|x| 5.5..24.5: the
    # bottom plate's met4 strip stays outboard of it)
    set ty0 [expr {$cy - 9.7}]
    dco_fine_sym metal4 [expr {-$::dco_fine_tx2}] $ty0 [expr {-$::dco_fine_tx1}] $H
    dco_fine_sym metal5 [expr {-$::dco_fine_tx2}] $ty0 [expr {-$::dco_fine_tx1}] $H
    dco_fine_sym via4 [expr {-$::dco_fine_tx2 + 0.3}] [expr {$ty0 + 0.3}] [expr {-$::dco_fine_tx1 - 0.3}] [expr {$H - 0.3}]

    # ---- vss: bottom and top strips, outer spines with the substrate taps, the shield under the MIMs
    dco_fine_rect metal1 [expr {-$XE}] 0 $XE 1
    dco_fine_rect metal1 [expr {-$XE}] [expr {$H - 1}] $XE $H
    dco_fine_sym metal1 -29.7 0 -28.7 $H
    dco_fine_sym psubdiff -29.45 15.0 -28.95 48.6
    dco_fine_sym psubdiffcont -29.285 15.2 -29.115 48.4
    dco_fine_sym locali -29.365 15.1 -29.035 48.5
    dco_fine_sym viali -29.285 15.3 -29.115 48.3
    dco_fine_rect metal1 -29.7 49.0 29.7 49.4
    # and on met2 above the code lines' ends, stitched to it, outside the axis channel and the fp spine
    dco_fine_sym metal2 -25.2 49.0 -3.5 49.4
    foreach x {-24.5 -19.5 -14.5 -9.5 -4.5} { dco_fine_via1 $x 49.2 }

    # ---- code lines: bundle line k at x = -(3.8 + 0.6 k), met2 0.3 wide; row k of units at y = 15.6 + 1.7 k
    set groups {ft0 16 ft1 16 ft2 16 ft3 16 ft4 16 ft5 16 ft6 16 ft7 16 ft8 16 ft9 16 ft10 16 ft11 16
                ft12 16 ft13 16 ft14 16 fb3 8 fb2 4 fb1 2 fb0 1 fd 1}
    set k 0
    foreach {name nf} $groups {
        set xk [expr {3.8 + 0.6 * $k}]
        set yk [expr {2.9 + 0.6 * $k}]     ;# its crossing
        set yr [expr {15.6 + 1.7 * $k}]    ;# its row
        # met2 line: from the bottom edge (left, the port) or from the crossing (right) up to its row
        dco_fine_rect metal2 [expr {-$xk - 0.15}] 0 [expr {-$xk + 0.15}] [expr {$yr + 0.75}]
        dco_fine_rect metal2 [expr {$xk - 0.15}] [expr {$yk - 0.2}] [expr {$xk + 0.15}] [expr {$yr + 0.75}]
        lappend ports [list $name metal2 [expr {-$xk - 0.15}] 0 [expr {-$xk + 0.15}] 1]
        # crossing on met1 under the axis channel
        dco_fine_rect metal1 [expr {-$xk - 0.2}] [expr {$yk - 0.15}] [expr {$xk + 0.2}] [expr {$yk + 0.15}]
        dco_fine_via1 [expr {-$xk}] $yk
        # the group: nf fingers 0.47/0.15, inner gate link at x = -16.6
        set xc [expr {-17.08 - 0.24 * $nf}]
        set suf [string map {ft T fb B fd D} $name]
        set pfx [string index $suf 0]
        set num [string range $suf 1 end]
        dco_fine_device sky130_fd_pr__nfet_01v8_lvt X${pfx}P$num [list w 0.47 l 0.15 nf $nf guard 0] $xc $yr
        dco_fine_device sky130_fd_pr__nfet_01v8_lvt X${pfx}N$num [list w 0.47 l 0.15 nf $nf guard 0] \
            [expr {-$xc}] $yr 1
        dco_fine_dev_wire $xc $yr $nf $xk
        incr k
    }

    # ---- vbf: met2 port stub at x = -15.8, met1 out to both resistors' bottom ends at y = 2
    set xv 15.8
    dco_fine_rect metal2 [expr {-$xv - 0.15}] 0 [expr {-$xv + 0.15}] 2.35
    dco_fine_rect via1 [expr {-$xv - 0.13}] 1.87 [expr {-$xv + 0.13}] 2.13
    dco_fine_rect metal1 -27.46 1.83 27.46 2.17
    lappend ports [list vbf metal2 [expr {-$xv - 0.15}] 0 [expr {-$xv + 0.15}] 1]

    # ---- bias resistors: res_high_po 0.35 wide, vertical at x = -+27.3, bottom end on vbf
    set xr 27.3
    set rl [dco_fine_res_l]
    set ry [expr {$rl / 2.0 + 3.6}]
    dco_fine_device sky130_fd_pr__res_high_po_0p35 XRBP [list l $rl guard 0] [expr {-$xr}] $ry
    dco_fine_device sky130_fd_pr__res_high_po_0p35 XRBN [list l $rl guard 0] $xr $ry
    # top end to the MIM's bottom plate: via1 on the widened end, met2 over to a via2 into met3
    set yt [expr {$ry + $rl / 2.0 + 1.1}]
    dco_fine_sym metal1 [expr {-$xr - 0.16}] [expr {$yt - 0.3}] [expr {-$xr + 0.16}] [expr {$yt + 0.3}]
    dco_fine_via1 [expr {-$xr}] $yt
    dco_fine_sym metal2 [expr {-$xr - 0.2}] [expr {$yt - 0.2}] -24.9 [expr {$yt + 0.2}]
    dco_fine_via2 -25.2 $yt

    # ---- inner-node spine: met2 at x in [-25.9, -25.5] from the lowest row to the MIM's bottom plate
    dco_fine_sym metal2 -25.9 15.2 -25.5 51.0
    dco_fine_sym metal3 -25.9 50.0 -25.3 51.0
    dco_fine_via2 -25.7 50.5

    # ---- labels: the ports on their rectangles; tp, tn on the trunks' top strips; vss on the bottom strip
    lappend ports [list vss metal1 [expr {-$XE}] 0 $XE 1]
    set out {}
    foreach p $ports {
        lassign $p name layer x1 y1 x2 y2
        foreach v {x1 y1 x2 y2} { set $v [expr {double([format %.3f [set $v]])}] }
        lappend out [list $name $layer $x1 $y1 $x2 $y2]
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name center $layer
        select area label
        setlabel sticky true
        select clear
    }
    select clear
    return [dict create height $H ports $out mim [list $cx $cy 19.85] trunk [list $::dco_fine_tx1 $::dco_fine_tx2] \
                ty0 $ty0]
}

# the bias resistor's drawn length: see cells/dco_fine.spice (res_high_po_0p35)
proc dco_fine_res_l {} { return 54.4 }

# wiring of one group drawn at (xc, yr) with nf fingers: source and drain joined on met2 to the spine at
# x = -25.9 (outward), gate bars on met1 joined at the inner end and run inward to code line x = -xk
proc dco_fine_dev_wire {xc yr nf xk} {
    # source/drain stripes: widened met1 with a via1, one met2 bar across
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$xc + ($j - $nf / 2.0) * 0.48}]
        dco_fine_sym metal1 [expr {$xs - 0.13}] [expr {$yr - 0.235}] [expr {$xs + 0.13}] [expr {$yr + 0.235}]
        dco_fine_via1 $xs $yr
    }
    set xin [expr {$xc + $nf * 0.24}]
    dco_fine_sym metal2 -25.9 [expr {$yr - 0.16}] [expr {$xin + 0.13}] [expr {$yr + 0.16}]
    # gate: top and bottom bars over the alternating poly contacts, a link at the inner end
    set xg0 [expr {$xc - ($nf - 1) * 0.24 - 0.145}]
    set xl0 [expr {$xin + 0.28}]
    set xl1 [expr {$xin + 0.48}]
    dco_fine_sym metal1 $xg0 [expr {$yr + 0.395}] $xl1 [expr {$yr + 0.695}]
    dco_fine_sym metal1 $xg0 [expr {$yr - 0.625}] $xl1 [expr {$yr - 0.395}]
    dco_fine_sym metal1 $xl0 [expr {$yr - 0.625}] $xl1 [expr {$yr + 0.695}]
    # bus inward to the code line
    dco_fine_sym metal1 $xl1 [expr {$yr + 0.395}] [expr {-$xk + 0.17}] [expr {$yr + 0.695}]
    dco_fine_via1 [expr {-$xk}] [expr {$yr + 0.545}]
}
