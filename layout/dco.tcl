# dco: the drawn DCO block (architecture, Order of work 3; The drawn DCO): the tank's active part without
# its coil, as one Magic layout written to build/dco.gds, and the list of the tank's trunk segments,
# build/layout/dco_trunks.txt, from which the benches count the trunks' resistance (the extraction is
# capacitance only). Run by `make layout` from build/layout (Magic's scratch files stay there):
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dco.tcl
#
# Floor plan (x = 0 the tank's axis, y = 0 the block's bottom edge; design review, Review of the drawn
# DCO, V2; architecture, The drawn DCO): the coil lands on the cross-coupled pair, in the middle, and the
# banks sit on both sides of it. The block is 225.7 x 228.6 um inside a 1 um vss ring (met1).
#   coarse bank   y 0 .. 97.5, |x| <= 82.75 (dco_coarse): 17 rows, bit 5 next to the pair; its code
#                 lines enter at the bottom edge
#   pair          y 97.5 .. 117, |x| <= 38.85 (dco_core_pair_draw): the landing pads, tp over the left
#                 device's drain track and tn over the right one's, on the trunks' met5 (the landing
#                 points x -+21.65, y 111.3)
#   fine bank     y 117 .. 188.6, |x| <= 30.2 (dco_fine, upside down): its coupling MIMs next to the
#                 pair, its code lines and vbf leaving at its far edge
#   current DAC   x -111.35 .. -38.85, y 97.5 .. 189.5 (dco_core_dac_draw, a quarter turn): the mirror,
#                 its switches and drivers beside the pair on ct, whose landing pad (met5) is at x -45.85
#                 .. -39.45, y 109.9 .. 116.5, next to the pair's left end; the mirror-gate filter's
#                 resistor RF and bypass XSB at x -104.35 .. -95.85, y 107.4 .. 123.6; its other ports (fast
#                 among them) at the far left
#   filt_cap      x 38.85 .. 111.85, y 117 .. 189.5 (dco_core_filt_draw, cell dco_filt): the filter's
#                 capacitor CF, 24 pfet 10/10 in four rows (x 43 .. 109.2, y 118.2 .. 173); gf and vdd come
#                 to it from the DAC's right edge (the block's y 189.5; gf at x -108.35 .. -107.85, vdd at
#                 x -90.35 .. -89.85) on met3 up to the top edge, along y 223 .. 225 (across fine_pmos's top)
#                 and down two met4 columns at x 42.2 .. 43 (gf) and 108 .. 109.2 (vdd)
# The trunks (tp at x < 0, tn its mirror) are met4 and met5, strapped by via4 along their length: |x|
# 15.06 .. 33.82 (18.8 um) over the coarse bank's MIMs, 5.5 .. 37.8 over the pair, 5.5 .. 24.5 (19 um)
# over the fine bank's MIMs. From the landing: 106.3 um to the coarse bank's last row (bit 0; 18.3 um to
# bit 5's first), 15.9 um to the pair's farthest drain, 17.4 um to the fine bank's MIM centre (the
# segments in dco_trunks.txt).
#
# Reserved for the next issue's parts (empty, inside the vss ring):
#   dac_next    x -111.85 .. -82.75, y 1 .. 97.5 (29 x 96.5 um): the PMOS current DAC from about 1 to
#               3.5 mA in steps of 50 uA or less (about 70 of today's 4/0.5 units), beside today's DAC
#   amp_tap     x 38.85 .. 111.85, y 97.5 .. 117: the amplitude detector's tap on tp and tn, beside the
#               pair's right end (tn's drain track and trunk end at x 37.8)
#   fine_pmos   |x| <= 38.85, y 188.6 .. 222.5, and |x| 30.2 .. 38.85 beside the fine bank: the
#               complementary fine unit (an NMOS and a PMOS a unit, the PMOS in an n-well), about the
#               fine bank's own 60.4 x 71.6 um again (the gf and vdd lines to CF cross its top, y 223 .. 225)
#   spare       x 82.75 .. 111.85, y 1 .. 97.5; x 38.85 .. 111.85, y 173 .. 222.5 (but CF's gf and vdd
#               columns); x -111.85 .. -38.85, y 189.5 .. 222.5 (but the gf and vdd lines at x -108.35 ..
#               -107.85 and -90.35 .. -89.85)
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {core coarse fine} {
    source [file join $root layout dco_$part.tcl]
}

# paint a rectangle, coordinates in um
proc dco_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# draw each part in a cell of its own
load dco_coarse -silent
set coarse [dco_coarse_draw]
set trunk [dict get $coarse trunk]
set ctx1 [expr {-[lindex $trunk 1]}]; set ctx2 [expr {-[lindex $trunk 0]}]   ;# coarse trunk |x|
load dco_fine -silent
set fine [dco_fine_draw]
lassign [dict get $fine trunk] ftx1 ftx2
load dco_pair -silent
set pair [dco_core_pair_draw [expr {min($ftx1, $ctx1)}] [expr {max($ftx2, $ctx2)}]]
load dco_dac -silent
set dac [dco_core_dac_draw]

set Hc [dict get $coarse height]
set Hp [dict get $pair height]
set Hf [dict get $fine height]
set yp0 $Hc                          ;# the pair's bottom edge
set yf0 [expr {$Hc + $Hp}]           ;# the fine bank's edge next to the pair
set yft [expr {$yf0 + $Hf}]          ;# its far edge
# the DAC turned a quarter turn: its (x, y) at (Xd - y, Yd + x), its bottom strip (y 18..19) against the
# pair's left guard column
set Xd [expr {-38.85 + 18.0}]
set Yd [expr {$Hc + 46.0}]
# the mirror-gate filter's capacitor in filt_cap, fed from the DAC's exits at its right edge (the block's
# y 189.5): their x extents there
set ex [dict get $dac exits]
lassign [dict get $ex gf] e1 e2
set gfx [list [expr {$Xd - $e2}] [expr {$Xd - $e1}]]
lassign [dict get $ex vdd] e1 e2
set vddx [list [expr {$Xd - $e2}] [expr {$Xd - $e1}]]
load dco_filt -silent
set filt [dco_core_filt_draw $gfx $vddx]
set XB 112.85                        ;# the block's half width
set YB [expr {$yft + 40.0}]          ;# its top edge (fine_pmos above the fine bank)

load dco -silent
proc dco_place {cell orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    return [box values]
}
dco_place dco_coarse 0 0 0
dco_place dco_pair 0 0 $yp0
set bbf [dco_place dco_fine v 0 $yft]
set bbd [dco_place dco_dac 270 $Xd $Yd]
dco_place dco_filt 0 0 0
puts "dco: fine at [lmap v $bbf {expr {$v / 200.0}}], dac at [lmap v $bbd {expr {$v / 200.0}}]"

# the block's vss ring (met1, 1 um) round the outline, which holds the reserved areas; it meets the coarse
# bank's bottom strip and the DAC's and pair's vss
dco_rect metal1 -$XB 0 $XB 1
dco_rect metal1 -$XB [expr {$YB - 1}] $XB $YB
dco_rect metal1 -$XB 0 [expr {-$XB + 1}] $YB
dco_rect metal1 [expr {$XB - 1}] 0 $XB $YB

# the block's ports, labelled in the top cell on the parts' port shapes (transformed to the block)
proc dco_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}
set done {vss}
dco_label vss metal1 -$XB 0 $XB 1
foreach p [dict get $coarse ports] {
    lassign $p name layer x1 y1 x2 y2
    if {$name in $done} continue
    lappend done $name
    dco_label $name $layer $x1 $y1 $x2 $y2
}
foreach p [dict get $fine ports] {
    lassign $p name layer x1 y1 x2 y2
    if {$name in $done} continue
    lappend done $name
    dco_label $name $layer $x1 [expr {$yft - $y2}] $x2 [expr {$yft - $y1}]
}
foreach p [dict get $dac ports] {
    lassign $p name layer x1 y1 x2 y2
    if {$name in $done} continue
    lappend done $name
    dco_label $name $layer [expr {$Xd - $y2}] [expr {$Yd + $x1}] [expr {$Xd - $y1}] [expr {$Yd + $x2}]
}
# the landing pads: tp and tn on the trunks' met5 over the pair's drain tracks
lassign [dict get $pair drain] dy1 dy2 dxend
lassign [dict get $pair trunk] px1 px2
set yl1 [expr {$yp0 + $dy1}]; set yl2 [expr {$yp0 + $dy2}]
dco_label tp metal5 [expr {-$px2}] $yl1 [expr {-$px1}] $yl2
dco_label tn metal5 $px1 $yl1 $px2 $yl2
set xland [expr {($px1 + $px2) / 2.0}]
set yland [expr {($yl1 + $yl2) / 2.0}]

# ---- the trunk segments, from the landing outward (the same variables that drew them)
set segs {}
proc dco_seg {from to len w4 w5} {
    upvar segs segs
    lappend segs [list $from $to [format %.2f $len] [format %.2f $w4] [format %.2f $w5]]
}
# the pair: across the trunk piece (the pair's height of met4 and met5 across the current's path) to the
# farthest drain (the drain track's met3 under it not counted)
dco_seg landing pair [expr {$dxend - $xland}] $Hp $Hp
# the coarse bank: down the pair piece, then its trunk (one met4 plate above the top row, then a met4
# strip over each MIM column) to each row's centre
set wp [expr {$px2 - $px1}]
set wc [expr {$ctx2 - $ctx1}]
set ym4 [expr {$yp0 - $Hc + [dict get $coarse ym4]}]
set wm4r [dict get $coarse wm4rows]
dco_seg landing coarse_top [expr {$yland - $yp0}] $wp $wp
dco_seg coarse_top coarse_plate [expr {$yp0 - $ym4}] $wc $wc
set prev coarse_plate
set yprev $ym4
set r 0
foreach row [dict get $coarse rows] {
    lassign $row y k nu
    set name [format coarse_r%02d_b%d $r $k]
    dco_seg $prev $name [expr {$yprev - $y}] $wm4r $wc
    set prev $name
    set yprev $y
    incr r
}
# the fine bank: up the pair piece, then its trunk to the coupling MIM's centre
lassign [dict get $fine mim] fcx fcy fw
set wf [expr {$ftx2 - $ftx1}]
dco_seg landing fine_edge [expr {$yf0 - $yland}] $wp $wp
dco_seg fine_edge fine_mim [expr {$Hf - $fcy}] $wf $wf

set f [open [file join $root build layout dco_trunks.txt] w]
puts $f "# generated by layout/dco.tcl (make layout): the tank's trunk segments from the landing outward, um; segment NET FROM TO LENGTH_UM WIDTH_M4_UM WIDTH_M5_UM"
puts $f [format "landing tp %.2f %.2f" [expr {-$xland}] $yland]
puts $f [format "landing tn %.2f %.2f" $xland $yland]
foreach net {tp tn} {
    foreach s $segs {
        puts $f "segment $net [join $s { }]"
    }
}
close $f

select top cell
gds write [file join $root build dco.gds]
quit -noprompt
