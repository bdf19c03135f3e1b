#!/usr/bin/env tclsh
# Writes xschem/odeum_ota.sch. Every pin is joined by a
# net label placed on it, so the file carries no wires.

set root [file normalize [file join [file dirname [info script]] ..]]

source [file join $root scripts xschem_sheet.tcl]

# SIZES
set ota_tail_units 3
set ota_tail_cascodes 1
set ota_pair_w 0.42
set ota_pair_l 0.5
set ota_nmos_w 2
set ota_nmos_l 2
set ota_cas_w 2
set ota_cas_l 2
set ota_pmos_w 4
set ota_pmos_l 8
set ota_ci_side 18.6
set ota_nmos_half [format %g [expr {$ota_nmos_w / 2.0}]]
set ota_pmos_half [format %g [expr {$ota_pmos_w / 2.0}]]

# LOOP AMPLIFIER
sheet_begin odeum_ota_sch.tcl -400
foreach {kind net} {ipin INP ipin INN opin OUT iopin VDD iopin VSS ipin EN ipin BIAS_OK ipin PBIAS ipin PCAS ipin NBIAS ipin NCAS ipin PH ipin PHB} {
    port $kind $net -200 [expr {[incr port_row] * 40 - 300}]
}

# Enable and preset logic
mos pfet MEP [cx 0] [ry 0] 0.42 0.35 ENB EN VDD VDD "enable inverter"
mos nfet MEN [cx 0] [ry 1] 0.42 0.15 ENB EN VSS VSS ""
mos pfet MOKP [cx 0] [ry 2] 0.42 0.35 OKB BIAS_OK VDD VDD ""
mos nfet MOKN [cx 0] [ry 3] 0.42 0.15 OKB BIAS_OK VSS VSS ""
mos pfet MPR1 [cx 0] [ry 4] 0.42 0.35 PRE1 ENB VDD VDD "PRE = EN and not BIAS_OK"
mos pfet MPR2 [cx 0] [ry 5] 0.42 0.35 PRE BIAS_OK PRE1 VDD ""
mos nfet MPR3 [cx 0] [ry 6] 0.42 0.15 PRE ENB VSS VSS ""
mos nfet MPR4 [cx 0] [ry 7] 0.42 0.15 PRE BIAS_OK VSS VSS ""
mos pfet MRN1 [cx 1] [ry 4] 0.42 0.35 RUN1 ENB VDD VDD "RUN = EN and BIAS_OK"
mos pfet MRN2 [cx 1] [ry 5] 0.42 0.35 RUN OKB RUN1 VDD ""
mos nfet MRN3 [cx 1] [ry 6] 0.42 0.15 RUN ENB VSS VSS ""
mos nfet MRN4 [cx 1] [ry 7] 0.42 0.15 RUN OKB VSS VSS ""

# Preset switches
mos nfet MSI [cx 2] [ry 6] 0.42 0.15 INN RUN INNI VSS "small, static after preset"
mos nfet MSF [cx 2] [ry 7] 0.42 0.15 OUT PRE INNI VSS "follower feedback"

# Tail
mos pfet MSW [cx 1] [ry 0] 1 0.35 SUPPLY ENB VDD VDD "power-down switch"
for {set i 1} {$i <= $ota_tail_units} {incr i} {
    mos pfet MT$i [cx [expr {1 + $i}]] [ry -1] 2 4 TAILC PBIASI SUPPLY VDD [expr {$i == 1 ? "tail units, 0.3 uA: TAIL charge over I_tail sets the lock" : ""}]
}
for {set i 1} {$i <= $ota_tail_cascodes} {incr i} {
    mos pfet MTC$i [cx [expr {1 + $i}]] [ry 0] 0.42 1 TAIL PCAS TAILC VDD [expr {$i == 1 ? "one narrow tail cascode: TAIL charge moves balance 0.11%/fF" : ""}]
}

# PBIAS filter
# The shared bias lines jump by a few mV at every swap, and a weak-inversion tail
# follows PBIAS exponentially. The tail and feed sources take PBIAS through a long
# NMOS held on, into about 0.9 pF of PMOS gate.
mos nfet MRF [cx 4] [ry -3] 0.5 20 PBIASI VDD PBIAS VSS "series resistor, tens of MOhm, no DC drop"
for {set i 1} {$i <= 4} {incr i} {
    mos pfet MCF$i [cx [expr {4 + $i}]] [ry -3] 5 5 VDD PBIASI VDD VDD [expr {$i == 1 ? "filter capacitors, 0.22 pF each" : ""}]
}

# Chopper phases
# CB goes through a NOR with one input tied low so that CA and CB see the same delay.
# Each phase line carries 20 to 35 fF of wiring in the layout, and the loop's balance
# moves by about 0.5% for each ns that the input chopper lags the ramp reset. The gates
# are sized so that this wiring delays an edge by under 1 ns at every corner. Logic PMOS
# keep L 0.35 for the power-down leakage.
mos pfet MCA1 [cx -2] [ry 0] 3.78 0.35 CA1 PH VDD VDD "CA = PH or not BIAS_OK, narrower on PH, the latch drives it"
mos pfet MCA2 [cx -2] [ry 1] 5 0.35 CAB OKB CA1 VDD "static gate, wide: CAB rise into 60 fF"
mos nfet MCA3 [cx -2] [ry 2] 0.84 0.15 CAB PH VSS VSS "CAB fall into 60 fF"
mos nfet MCA4 [cx -2] [ry 3] 0.42 0.15 CAB OKB VSS VSS "static"
mos pfet MCA5 [cx -2] [ry 4] 2.52 0.35 CA CAB VDD VDD "CA rise, 6 switch gates and 25 fF"
mos nfet MCA6 [cx -2] [ry 5] 0.84 0.15 CA CAB VSS VSS "CA fall"
mos pfet MCB1 [cx -1] [ry 0] 3.78 0.35 CB1 PHB VDD VDD "CB = PHB, delay of CA"
mos pfet MCB2 [cx -1] [ry 1] 5 0.35 CBB VSS CB1 VDD ""
mos nfet MCB3 [cx -1] [ry 2] 0.84 0.15 CBB PHB VSS VSS ""
mos nfet MCB4 [cx -1] [ry 3] 0.42 0.15 CBB VSS VSS VSS "as MCA4"
mos pfet MCB5 [cx -1] [ry 4] 2.52 0.35 CB CBB VDD VDD ""
mos nfet MCB6 [cx -1] [ry 5] 0.84 0.15 CB CBB VSS VSS ""

# Input chopper phases, break before make
# CA and CB overlap at a swap, and both gate pairs on at once would tie INP to the
# falling ramp. CIA and CIB come from a NOR latch, so that each rises only once the
# other is low.
mos pfet MIA1 [cx -2] [ry 6] 5 0.35 CIA1 CAB VDD VDD "CIA = CA and not CIB, wide: CIA rise, the last edge"
mos pfet MIA2 [cx -2] [ry 7] 5 0.35 CIA CIB CIA1 VDD "late input next to the output"
mos nfet MIA3 [cx -2] [ry 8] 0.84 0.15 CIA CAB VSS VSS "CIA fall, which releases CIB"
mos nfet MIA4 [cx -2] [ry 9] 0.84 0.15 CIA CIB VSS VSS "pull-down stronger than the stack: low trip"
mos pfet MIB1 [cx -1] [ry 6] 5 0.35 CIB1 CBB VDD VDD "CIB = CB and not CIA"
mos pfet MIB2 [cx -1] [ry 7] 5 0.35 CIB CIA CIB1 VDD ""
mos nfet MIB3 [cx -1] [ry 8] 0.84 0.15 CIB CBB VSS VSS ""
mos nfet MIB4 [cx -1] [ry 9] 0.84 0.15 CIB CIA VSS VSS ""

# Input chopper
mos nfet MKA1 [cx 2] [ry 8] 0.42 0.15 G1 CIA INP VSS "gate swap, small charge"
mos nfet MKA2 [cx 3] [ry 8] 0.42 0.15 G2 CIA INNI VSS ""
mos nfet MKB1 [cx 4] [ry 8] 0.42 0.15 G2 CIB INP VSS ""
mos nfet MKB2 [cx 5] [ry 8] 0.42 0.15 G1 CIB INNI VSS ""

# Input pair
# Two units a side, drawn in common centroid
mos pfet M1_1 [cx 2] [ry 1] $ota_pair_w $ota_pair_l X1 G1 TAIL WELL "chopped pair, small for VR kick"
mos pfet M1_2 [cx 3] [ry 1] $ota_pair_w $ota_pair_l X1 G1 TAIL WELL ""
mos pfet M2_1 [cx 4] [ry 1] $ota_pair_w $ota_pair_l X2 G2 TAIL WELL ""
mos pfet M2_2 [cx 5] [ry 1] $ota_pair_w $ota_pair_l X2 G2 TAIL WELL ""

# Well follower
# TAIL follows the lower gate, and every fF between it and a fixed node leaves its
# charge on the ramp side at each reset. The pair's well and the guard tracks beside
# TAIL are driven instead by a replica pair on the same gates, so WELL moves with
# TAIL and its charge goes to VSS.
mos pfet MR1 [cx 6] [ry 1] $ota_pair_w $ota_pair_l VSS G1 WELL WELL "replica, one unit a side"
mos pfet MR2 [cx 7] [ry 1] $ota_pair_w $ota_pair_l VSS G2 WELL WELL ""
mos pfet MRS [cx 5] [ry -1] 1 4 WELL PBIASI SUPPLY VDD "a sixth of the tail, WELL 14 mV under TAIL"

# Output chopper at the pair drains
mos nfet MKA3 [cx 2] [ry 9] 0.42 0.15 F1 CA X1 VSS "drain swap onto the fold nodes"
mos nfet MKA4 [cx 3] [ry 9] 0.42 0.15 F2 CA X2 VSS ""
mos nfet MKB3 [cx 4] [ry 9] 0.42 0.15 F2 CB X1 VSS ""
mos nfet MKB4 [cx 5] [ry 9] 0.42 0.15 F1 CB X2 VSS ""

# Fold
# The pair drains land on F1 and F2, the sources of wide fold cascodes that a feed
# current keeps on, so both drains sit at one potential across the swap and carry
# no charge between the mirror inputs. No capacitor cancels a swap charge.
mos nfet MF1 [cx 6] [ry 8] 12 0.3 A1 NCAS F1 VSS "wide, low r_s at F1 for the drain current step"
mos nfet MF2 [cx 7] [ry 8] 12 0.3 A2 NCAS F2 VSS ""

# Feed sources, swapped at PH like the mirror units so that their mismatch changes sign
mos pfet MB1 [cx 15] [ry -2] 1 4 UB1 PBIASI SUPPLY VDD "feed, a quarter of the tail, keeps MF on"
mos pfet MB2 [cx 16] [ry -2] 1 4 UB2 PBIASI SUPPLY VDD ""
mos pfet MWA7 [cx 15] [ry -1] 0.42 0.35 B1 CB UB1 VDD "feed swap at the cascode sources"
mos pfet MWA8 [cx 16] [ry -1] 0.42 0.35 B2 CB UB2 VDD ""
mos pfet MWB7 [cx 17] [ry -1] 0.42 0.35 B2 CA UB1 VDD ""
mos pfet MWB8 [cx 18] [ry -1] 0.42 0.35 B1 CA UB2 VDD ""
mos pfet MBC1 [cx 15] [ry 0] 1 1 A1 PCAS B1 VDD "feed cascodes"
mos pfet MBC2 [cx 16] [ry 0] 1 1 A2 PCAS B2 VDD ""
mos nfet MPA1 [cx 17] [ry 1] 0.42 0.15 A1 ENB VSS VSS "mirror gates off in power-down"
mos nfet MPA2 [cx 18] [ry 1] 0.42 0.15 A2 ENB VSS VSS ""

# NMOS mirrors 1:1 with low-voltage cascodes
# The two bottom units of each mirror trade places under the cascodes at every ramp swap,
# so their mismatch changes sign with the ramp. Both cascode sources sit at the same
# voltage, which keeps the mirror continuous across the swap.
mos nfet MN1C [cx 2] [ry 2] $ota_cas_w $ota_cas_l F1 NCAS S1 VSS "cascode, pole g_mc / C_S"
mos nfet MN3C [cx 3] [ry 2] $ota_cas_w $ota_cas_l OUT NCAS S3 VSS "sink cascode, out to 0.2 V"
# Every bottom unit is split in two halves of its width, so that the swapped pairs
# can be interdigitated in the layout.
foreach unit {1 2} {
    set y [ry [expr {$unit == 1 ? 3 : 10}]]
    mos nfet MN1_$unit [cx 2] $y $ota_nmos_half $ota_nmos_l U1 A1 VSS VSS [expr {$unit == 1 ? "weak inversion, pole above UGF" : ""}]
    mos nfet MN3_$unit [cx 3] $y $ota_nmos_half $ota_nmos_l U3 A1 VSS VSS [expr {$unit == 1 ? "B = 1, swapped with MN1" : ""}]
}
mos nfet MN2C [cx 4] [ry 2] $ota_cas_w $ota_cas_l F2 NCAS S2 VSS ""
mos nfet MN4C [cx 5] [ry 2] $ota_cas_w $ota_cas_l PD NCAS S4 VSS ""
foreach unit {1 2} {
    set y [ry [expr {$unit == 1 ? 3 : 10}]]
    mos nfet MN2_$unit [cx 4] $y $ota_nmos_half $ota_nmos_l U2 A2 VSS VSS ""
    mos nfet MN4_$unit [cx 5] $y $ota_nmos_half $ota_nmos_l U4 A2 VSS VSS ""
}

# Mirror swap switches, make before break
mos nfet MWA1 [cx 2] [ry 4] 0.42 0.15 S1 CBB U1 VSS "low-voltage nodes, small drop"
mos nfet MWA3 [cx 3] [ry 4] 0.42 0.15 S3 CBB U3 VSS ""
mos nfet MWB1 [cx 2] [ry 5] 0.42 0.15 S3 CAB U1 VSS ""
mos nfet MWB3 [cx 3] [ry 5] 0.42 0.15 S1 CAB U3 VSS ""
mos nfet MWA2 [cx 4] [ry 4] 0.42 0.15 S2 CBB U2 VSS ""
mos nfet MWA4 [cx 5] [ry 4] 0.42 0.15 S4 CBB U4 VSS ""
mos nfet MWB2 [cx 4] [ry 5] 0.42 0.15 S4 CAB U2 VSS ""
mos nfet MWB4 [cx 5] [ry 5] 0.42 0.15 S2 CAB U4 VSS ""

# PMOS output mirror 1:1, swapped the same way
set column 6
# Two units of half width each, interdigitated in the layout
foreach unit {1 2} {
    set y [ry [expr {-2 * $unit}]]
    mos pfet MP5_$unit [cx [expr {$column + 1}]] $y $ota_pmos_half $ota_pmos_l U5 PD VDD VDD [expr {$unit == 1 ? "doublet g_mp / ((1+B) C_gsp)" : ""}]
    mos pfet MP6_$unit [cx [expr {$column + 2}]] $y $ota_pmos_half $ota_pmos_l U6 PD VDD VDD ""
}
mos pfet MWA5 [cx [expr {$column + 1}]] [ry -1] 0.42 0.35 P5 CB U5 VDD "swap at the cascode sources"
mos pfet MWA6 [cx [expr {$column + 2}]] [ry -1] 0.42 0.35 P6 CB U6 VDD ""
mos pfet MWB5 [cx [expr {$column + 3}]] [ry -1] 0.42 0.35 P6 CA U5 VDD ""
mos pfet MWB6 [cx [expr {$column + 4}]] [ry -1] 0.42 0.35 P5 CA U6 VDD ""
mos pfet MP5C [cx [expr {$column + 1}]] [ry 0] 4 1 PD PCAS P5 VDD "cascodes, g_out"
mos pfet MP6C [cx [expr {$column + 2}]] [ry 0] 4 1 OUT PCAS P6 VDD ""

# Power-down pulls
mos pfet MPU [cx [expr {$column + 2}]] [ry 1] 0.42 0.35 PD EN VDD VDD "mirror gates off"
mos nfet MPD [cx [expr {$column + 3}]] [ry 1] 0.42 0.15 OUT ENB VSS VSS "output low"

# Integrating capacitor
mim CI [cx [expr {$column + 4}]] [ry 3] $ota_ci_side $ota_ci_side OUT VSS "C_I 0.7 pF, tau 0.9 us at 0.3 uA for the wake budget"

sheet_end odeum_ota
