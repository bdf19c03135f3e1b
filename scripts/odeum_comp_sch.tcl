#!/usr/bin/env tclsh
# Writes xschem/odeum_comp.sch. Every pin is joined by a
# net label placed on it, so the file carries no wires.

set root [file normalize [file join [file dirname [info script]] ..]]

source [file join $root scripts xschem_sheet.tcl]

# SIZES
set comp_pair_w 1
set comp_mirror_w 1
set comp_mirror_l 0.15
set comp_stage_w 1
set comp_tail_units 3
set comp_load_units 1
set comp_pair_l 0.5
set comp_inv_l 1

# COMPARATOR
sheet_begin odeum_comp_sch.tcl -400
foreach {kind net} {ipin INP ipin INN opin OUT iopin VDD iopin VSS ipin EN ipin PBIAS} {
    port $kind $net -200 [expr {[incr port_row] * 40 - 300}]
}

mos pfet MEP [cx 0] [ry 0] 0.42 0.35 ENB EN VDD VDD "enable inverter"
mos nfet MEN [cx 0] [ry 1] 0.42 0.15 ENB EN VSS VSS ""
mos pfet MSW [cx 1] [ry 0] 1 0.35 SUPPLY ENB VDD VDD "power-down switch, L for leakage"

for {set i 1} {$i <= $comp_tail_units} {incr i} {
    mos pfet MT$i [cx [expr {1 + $i}]] [ry -1] 2 4 TAIL PBIAS SUPPLY VDD [expr {$i == 1 ? "tail units, speed at X" : ""}]
}
# PAIR AND MIRROR, two units a side for common-centroid rows
mos pfet M1A [cx 2] [ry 1] $comp_pair_w $comp_pair_l XA INP TAIL TAIL "W 2 a side in two units, low ramp load"
mos pfet M2A [cx 3] [ry 1] $comp_pair_w $comp_pair_l X INN TAIL TAIL ""
mos pfet M2B [cx 7] [ry 1] $comp_pair_w $comp_pair_l X INN TAIL TAIL ""
mos pfet M1B [cx 8] [ry 1] $comp_pair_w $comp_pair_l XA INP TAIL TAIL ""
mos nfet MN1A [cx 2] [ry 2] $comp_mirror_w $comp_mirror_l XA XA VSS VSS "two units of W 1 a side, offset against ramp spread"
mos nfet MN2A [cx 3] [ry 2] $comp_mirror_w $comp_mirror_l X XA VSS VSS ""
mos nfet MN2B [cx 7] [ry 2] $comp_mirror_w $comp_mirror_l X XA VSS VSS ""
mos nfet MN1B [cx 8] [ry 2] $comp_mirror_w $comp_mirror_l XA XA VSS VSS ""

mos pfet MSL [cx 4] [ry 1] 1 0.35 LOAD ENB VDD VDD "own switch, no back path from Y"
for {set i 1} {$i <= $comp_load_units} {incr i} {
    mos pfet ML$i [cx [expr {4 + $i}]] [ry 0] 2 4 Y PBIAS LOAD VDD [expr {$i == 1 ? "load unit" : ""}]
}
mos nfet MN3 [cx 4] [ry 2] $comp_stage_w $comp_mirror_l Y X VSS VSS "trips near balance"

mos nfet MXP [cx 1] [ry 2] 0.42 0.15 X ENB VSS VSS "off state"
mos pfet MYP [cx 5] [ry 1] 0.42 0.35 Y EN VDD VDD ""

mos pfet MOP [cx 6] [ry 0] 0.42 $comp_inv_l OUT Y VDD VDD "long inverter, low crowbar"
mos nfet MON [cx 6] [ry 2] 0.42 $comp_inv_l OUT Y VSS VSS ""
sheet_end odeum_comp

