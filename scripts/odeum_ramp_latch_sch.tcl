#!/usr/bin/env tclsh
# Writes xschem/odeum_ramp.sch and xschem/odeum_latch.sch. Every pin is joined by a
# net label placed on it, so the files carry no wires.

set root [file normalize [file join [file dirname [info script]] ..]]

# Ramp capacitor unit, W = L in um. layout/odeum_ramp.tcl draws the same unit; both
# change together when C is re-centred on the extracted core.
set ramp_unit 12.4

source [file join $root scripts xschem_sheet.tcl]

proc mos {kind name x y width length drain gate source comment} {
    if {$kind eq "nfet"} {
        set model nfet_01v8
        set bulk VSS
    } else {
        set model pfet_01v8
        set bulk VDD
    }
    place $kind $x $y [mos_attributes $model $name $width $length] \
        [list D $drain G $gate S $source B $bulk] $comment
}

# STATIC GATES
# Each gate takes one grid column, PMOS above NMOS. Sizes come from gate_size.
set gate_size {wn 0.42 ln 0.15 wp 0.42 lp 0.35}

proc inv {name c r in out {size {}}} {
    global gate_size
    set s [dict merge $gate_size $size]
    mos pfet ${name}P [cx $c] [ry $r] [dict get $s wp] [dict get $s lp] $out $in VDD [dict get $s comment_p]
    mos nfet ${name}N [cx $c] [ry [expr {$r + 1}]] [dict get $s wn] [dict get $s ln] $out $in VSS [dict get $s comment_n]
}

proc nand2 {name c r a b out {size {}}} {
    global gate_size
    set s [dict merge $gate_size $size]
    mos pfet ${name}PA [cx $c] [ry $r] [dict get $s wp] [dict get $s lp] $out $a VDD [dict get $s comment_p]
    mos pfet ${name}PB [cx [expr {$c + 1}]] [ry $r] [dict get $s wp] [dict get $s lp] $out $b VDD ""
    mos nfet ${name}NA [cx $c] [ry [expr {$r + 1}]] [dict get $s wn] [dict get $s ln] $out $a ${name}_x [dict get $s comment_n]
    mos nfet ${name}NB [cx [expr {$c + 1}]] [ry [expr {$r + 1}]] [dict get $s wn] [dict get $s ln] ${name}_x $b VSS ""
}

proc nor2 {name c r a b out {size {}}} {
    global gate_size
    set s [dict merge $gate_size $size]
    mos pfet ${name}PA [cx $c] [ry $r] [dict get $s wp] [dict get $s lp] ${name}_x $a VDD [dict get $s comment_p]
    mos pfet ${name}PB [cx [expr {$c + 1}]] [ry $r] [dict get $s wp] [dict get $s lp] $out $b ${name}_x ""
    mos nfet ${name}NA [cx $c] [ry [expr {$r + 1}]] [dict get $s wn] [dict get $s ln] $out $a VSS [dict get $s comment_n]
    mos nfet ${name}NB [cx [expr {$c + 1}]] [ry [expr {$r + 1}]] [dict get $s wn] [dict get $s ln] $out $b VSS ""
}

set plain {comment_p "" comment_n ""}
set gate_size [dict merge $gate_size $plain]

# ============================================================================
# RAMP
# ============================================================================
sheet_begin odeum_ramp_latch_sch.tcl -500
ports {iopin VDD iopin VSS ipin EN ipin PBIAS ipin PCAS ipin PH ipin PHB
       opin IR opin VA opin VB opin VACT} -440

# LOCAL REFERENCE
mos pfet MRU [cx 12] [ry 0] 2 4 RU PBIAS VDD "PBIAS unit, 100 nA"
mos pfet MRC [cx 12] [ry 1] 2 1 NK PCAS RU "cascode, PCAS reference 2/1"
mos nfet MNK [cx 13] [ry 1] 1 4 NK NK VSS "NBIAS geometry, near 100 nA"
# PK carries about 2 pF of gate, so its diode runs at 800 nA to settle in about 2 us.
for {set copy 0} {$copy < 8} {incr copy} {
    set comment [expr {$copy == 0 ? "1:8 copy, 800 nA into PK" : ""}]
    mos nfet MNM$copy [cx [expr {14 + $copy % 2}]] [ry [expr {1 + $copy / 2}]] 1 4 PK NK VSS $comment
}

# K SOURCES
# The string and ramp sources are one long device each, drawn as two L 20 segments
# because the pfet models end at L 20. They run deep in strong inversion (gm/I near 5)
# so that the pair matches with few um2, and need no cascode at L 40.
# The two segments of each source and of the PK diode are already the units of a
# common centroid (K0 S0 R0 over R1 S1 K1 in the layout), so they are not split.
foreach {side drain} {K PK S IR R STEER} {
    set width [expr {$side eq "K" ? 6.3 : 4}]
    set comment [dict get {K "reference, 800 nA at 6.3/40" S "string, 0.5 uA, k sigma 0.32%" R "ramp, matched to string"} $side]
    set column [dict get {K 16 S 17 R 18} $side]
    mos pfet MK${side}0 [cx $column] [ry 0] $width 20 ${side}_MID PK VDD $comment
    mos pfet MK${side}1 [cx $column] [ry 1] $width 20 $drain PK ${side}_MID ""
}

# Power-down gate pulls
mos pfet MPB [cx 0] [ry 0] 0.42 0.35 PBIAS EN VDD "PBIAS pull, long for leakage"
mos pfet MPC [cx 1] [ry 0] 0.42 0.35 PCAS EN VDD "PCAS pull, long for leakage"
mos pfet MPK [cx 2] [ry 0] 0.42 0.35 PK EN VDD "PK pull, long for leakage"

# Phase decode
nand2 UNA 0 2 PH EN RST_A {comment_p "min logic, PMOS L for leakage"}
nand2 UNB 2 2 PHB EN RST_B
inv UIA 4 2 RST_A CHG_A
inv UIB 5 2 RST_B CHG_B
nor2 UND 6 2 CHG_A CHG_B DUMP {ln 1 lp 1 comment_n "long, ignores the latch gap"}

# Steering, reset and dump switches
mos nfet MSA [cx 0] [ry 5] 0.5 0.15 STEER CHG_A VA "steer, small junction on STEER"
mos nfet MSB [cx 1] [ry 5] 0.5 0.15 STEER CHG_B VB ""
mos nfet MDP [cx 2] [ry 5] 0.42 0.15 STEER DUMP VSS "dump in reset"
mos nfet MRA [cx 3] [ry 5] 0.84 0.15 VA RST_A VSS "reset, tau 0.5 ns with C"
mos nfet MRB [cx 4] [ry 5] 0.84 0.15 VB RST_B VSS ""

# Select switches with break-before-make
# The outgoing ramp's select opens only after its reset has discharged VACT,
# and the incoming select waits for it.
nor2 USA 0 7 RST_A SEL_B SEL_A0
nor2 USB 2 7 CHG_A SEL_A SEL_B0
set slow {wn 0.42 ln 2 wp 0.42 lp 2 comment_p "L 2: few ns hold for VACT discharge" comment_n ""}
inv UDA1 4 7 SEL_A0 SEL_A1 $slow
inv UDA2 5 7 SEL_A1 SEL_A $slow
inv UDB1 6 7 SEL_B0 SEL_B1 $slow
inv UDB2 7 7 SEL_B1 SEL_B $slow
mos nfet MXA [cx 8] [ry 7] 0.5 0.15 VA SEL_A VACT "select, small injection"
mos nfet MXB [cx 9] [ry 7] 0.5 0.15 VB SEL_B VACT ""

# Ramp capacitors
# Two units a side, drawn in one row A B B A, which is already a common centroid, so
# the units are not split. The cell is drawn, so its wire-load estimates are gone:
# LVS refuses ideal capacitors and extraction now gives the wiring.
mim CA0 [cx 0] [ry 10] $ramp_unit $ramp_unit VA VSS "2 x 154 um2: C about 0.62 pF"
mim CA1 [cx 1] [ry 10] $ramp_unit $ramp_unit VA VSS ""
mim CB0 [cx 2] [ry 10] $ramp_unit $ramp_unit VB VSS ""
mim CB1 [cx 3] [ry 10] $ramp_unit $ramp_unit VB VSS ""
sheet_end odeum_ramp

# ============================================================================
# LATCH
# ============================================================================
sheet_begin odeum_ramp_latch_sch.tcl -500
ports {ipin S ipin R ipin EN ipin BIAS_OK opin PH opin PHB opin CLK iopin VDD iopin VSS} -440

# Run gate
nand2 URN 0 0 EN BIAS_OK RUN_B {comment_p "min logic, PMOS L for leakage"}
inv URI 2 0 RUN_B RUN

# Each input acts only while the other is low, so S and R high together hold the
# latch. At wake-up both comparators can read their grounded ramp above a V_TH that
# still sits at ground; a latch that obeyed either input would then ring through its
# own phase gating.
inv USI 4 0 S SB
inv URI2 5 0 R RB

# Q side: Q = !(S & PH & RB | QB), so S acts only while A charges and B sits below V_TH
mos pfet MQP1 [cx 0] [ry 3] 0.42 0.35 QP S VDD "AOI, S gated by PH and by R low"
mos pfet MQP2 [cx 1] [ry 3] 0.42 0.35 QP PH VDD ""
mos pfet MQP4 [cx 2] [ry 3] 0.42 0.35 QP RB VDD ""
mos pfet MQP3 [cx 3] [ry 3] 0.42 0.35 Q QB QP ""
mos nfet MQN1 [cx 0] [ry 4] 0.42 0.15 Q S QN ""
mos nfet MQN2 [cx 1] [ry 4] 0.42 0.15 QN PH QN2 ""
mos nfet MQN4 [cx 2] [ry 4] 0.42 0.15 QN2 RB VSS "three in series, speed is not needed"
mos nfet MQN3 [cx 3] [ry 4] 0.42 0.15 Q QB VSS ""

# QB side: QB = !(R & PHB & SB | Q | RUN_B), held low in reset so A starts first
mos pfet MBP1 [cx 5] [ry 3] 0.84 0.35 BP R VDD "wider for three in series"
mos pfet MBP2 [cx 6] [ry 3] 0.84 0.35 BP PHB VDD ""
mos pfet MBP5 [cx 7] [ry 3] 0.84 0.35 BP SB VDD ""
mos pfet MBP3 [cx 8] [ry 3] 0.84 0.35 BP2 Q BP ""
mos pfet MBP4 [cx 9] [ry 3] 0.84 0.35 QB RUN_B BP2 ""
mos nfet MBN1 [cx 5] [ry 4] 0.42 0.15 QB R BN ""
mos nfet MBN2 [cx 6] [ry 4] 0.42 0.15 BN PHB BN2 ""
mos nfet MBN5 [cx 7] [ry 4] 0.42 0.15 BN2 SB VSS ""
mos nfet MBN3 [cx 8] [ry 4] 0.42 0.15 QB Q VSS ""
mos nfet MBN4 [cx 9] [ry 4] 0.42 0.15 QB RUN_B VSS ""

# Phase drivers and clock buffer
nand2 UPA 0 6 Q RUN PH_B
nand2 UPB 2 6 QB RUN PHB_B
set driver {wn 0.84 ln 0.15 wp 1.26 lp 0.35 comment_p "driver, 20 fF in 1 ns" comment_n ""}
inv UDA 4 6 PH_B PH $driver
inv UDB 5 6 PHB_B PHB $driver
inv UCK 6 6 PH_B CLK $driver

wire_load CW1 [cx 0] [ry 9] 1f Q
wire_load CW2 [cx 1] [ry 9] 1f QB
wire_load CW3 [cx 2] [ry 9] 2f RUN
wire_load CW4 [cx 3] [ry 9] 1f PH_B
wire_load CW5 [cx 4] [ry 9] 1f PHB_B
sheet_end odeum_latch
