* Behavioural stand-in for dco_trunk (debugging only; the product's is build/dco_trunk.spice, the drawn
* trunks' worst path in the kit's metal resistors, written by tools/trunk_ladder.py): plain resistors of
* that path's typical value, 108.4 mOhm a side (layout/dco.tcl's longest run, 106.3 um of met4 and met5),
* the centre tap joined straight through as there. The behavioural header has no kit models.
.subckt dco_trunk ta tb tc tp tn ct
Rtp ta tp 0.1084
Rtn tb tn 0.1084
Vct tc ct 0
.ends dco_trunk
