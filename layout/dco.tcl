# dco: the drawn DCO block (architecture, Order of work 3): the tank's active part without its coil, as one
# Magic layout written to build/dco.gds. Run by `make layout` from build/layout (Magic's scratch files stay
# there): magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dco.tcl
#
# The block is three parts stacked on one vertical axis (x = 0), each drawn by its own procedure in its
# own file beside this one: dco_core (the cross-coupled pair in its guard ring, the current DAC and its
# switches) on top, where the coil lands; dco_coarse (the coarse bank) in the middle; dco_fine (the fine
# bank) at the bottom, where the code lines enter. Each part's origin is the middle of its bottom edge, and
# every part keeps the same interface at its top and bottom edges, so that stacked parts join by abutment:
#   tp, tn   the tank's trunks on met4 at x in [-11, -5] and [5, 11]
#   vss      a met1 strip over the part's width along both edges
#   c0..c5   the coarse lines, met2, 0.3 um wide at x = -2.5 .. 2.5 in the axis channel x in [-3.2, 3.2]
# This level draws what crosses a part: the coarse lines through the fine bank's axis channel, between two
# vss lines and under a met3 vss shield, and labels the block's ports on the parts' port shapes.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {core coarse fine} {
    source [file join $root layout dco_$part.tcl]
}

# paint a rectangle, coordinates in um
proc dco_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# draw each part in a cell of its own; returns {part {height H ports {...}}}
set parts {}
foreach part {core coarse fine} {
    load dco_$part -silent
    set res [dco_${part}_draw]
    dict set parts $part $res
}

set h_fine [dict get $parts fine height]
set h_coarse [dict get $parts coarse height]
set h_core [dict get $parts core height]
set y0 [dict create fine 0 coarse $h_fine core [expr {$h_fine + $h_coarse}]]

load dco -silent
foreach part {fine coarse core} {
    box 0 0 0 0
    getcell dco_$part child 0 0 parent 0um [dict get $y0 $part]um
}

# the coarse lines through the fine bank: six met2 lines from the block's bottom edge to the coarse
# bank's bottom edge, 0.3 um wide at a 1 um pitch (0.7 um apart: less than 0.1 fF/um between
# neighbours), flanked by two vss lines at x = +-3.0 and shielded above by met3 at vss over the channel;
# the vss lines and the shield meet the fine bank's vss strips at both its edges
set cx {-2.5 -1.5 -0.5 0.5 1.5 2.5}
foreach x $cx {
    dco_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $h_fine
}
foreach x {-3.0 3.0} {
    dco_rect metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $h_fine
    # to the met1 vss strips at the fine bank's bottom and top edges
    dco_rect via1 [expr {$x - 0.13}] 0.3 [expr {$x + 0.13}] 0.7
    dco_rect via1 [expr {$x - 0.13}] [expr {$h_fine - 0.7}] [expr {$x + 0.13}] [expr {$h_fine - 0.3}]
    # to the met3 shield, along the line
    dco_rect via2 [expr {$x - 0.15}] 1.5 [expr {$x + 0.15}] [expr {$h_fine - 1.5}]
}
dco_rect metal3 -3.2 1.5 3.2 [expr {$h_fine - 1.5}]

# the block's ports, labelled in the top cell on the parts' port shapes
proc dco_label {name layer x1 y1 x2 y2 dy} {
    box ${x1}um [expr {$y1 + $dy}]um ${x2}um [expr {$y2 + $dy}]um
    label $name c $layer
}
set done {}
foreach part {core coarse fine} {
    foreach p [dict get $parts $part ports] {
        lassign $p name layer x1 y1 x2 y2
        if {$part eq "coarse" && [string match {c[0-5]} $name]} {
            continue   ;# labelled below at the block's edge
        }
        if {[lsearch $done $name] >= 0} {
            continue   ;# one label a port (tp, tn, vss join through the parts)
        }
        lappend done $name
        dco_label $name $layer $x1 $y1 $x2 $y2 [dict get $y0 $part]
    }
}
foreach x $cx k {0 1 2 3 4 5} {
    dco_label c$k metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5 0
}

select top cell
gds write [file join $root build dco.gds]
quit -noprompt
