#!/usr/bin/env tclsh
# Writes xschem/odeum_bias.sch. Every pin is joined by a net label placed on it,
# so the file carries no wires. Optional arguments: output path, then name value pairs.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts xschem_sheet.tcl]
set out [sheet_path odeum_bias]
if {[llength $argv] % 2 == 1} {
    set out [lindex $argv 0]
    set argv [lrange $argv 1 end]
}

# SIZES
array set size {
    diode_n 4
    rb_l 595
    pcas_l 15
    ncas_l 12
    weak_n 12
    detect_n 4
    rd_n 6
    rd_l 650
    timer_l 12
    inject_n 4
    inject_l 10
    sense_w 4
    pull_l 10
    ct_w 14
}
foreach {key value} $argv {set size($key) $value}

proc nmos {name x y w l d g s comment} {
    place nfet $x $y [mos_attributes nfet_01v8 $name $w $l] [list D $d G $g S $s B VSS] $comment
}

proc pmos {name x y w l d g s comment} {
    place pfet $x $y [mos_attributes pfet_01v8 $name $w $l] [list D $d G $g S $s B VDD] $comment
}

proc rhp {name x y w l p m comment} {
    place res $x $y "name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1" [list P $p M $m B VSS] $comment
}

proc mim {name x y w l top bottom comment} {
    place mim $x $y "name=$name W=$w L=$l MF=1 model=cap_mim_m3_1 spiceprefix=X" [list c0 $top c1 $bottom] $comment
}

proc wire_cap {name x y net value} {
    place capa $x $y "name=$name m=1 value=$value footprint=1206 device=\"ceramic capacitor\"" [list p $net m VSS] "wire-load estimate"
}

# Series chain of identical devices from node first to node last.
proc chain {kind prefix count x y w l first gate last comment} {
    set node $first
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$i == $count - 1 ? $last : "${prefix}_$i"}]
        set text [expr {$i == 0 ? $comment : ""}]
        if {$kind eq "pmos"} {
            pmos ${prefix}_$i [expr {$x + 200 * $i}] $y $w $l $next $gate $node $text
        } else {
            nmos ${prefix}_$i [expr {$x + 200 * $i}] $y $w $l $node $gate $next $text
        }
        set node $next
    }
}

sheet_begin odeum_bias_sch.tcl -600
ports {iopin VDD iopin VSS ipin EN opin PBIAS opin PCAS opin NBIAS opin NCAS opin BIAS_OK} -520

# BETA MULTIPLIER
pmos MP1 0 0 2 4 NBIAS PBIAS VDD "unit 2/4, mirror leg"
for {set i 0} {$i < $size(diode_n)} {incr i} {
    pmos MP2_$i [expr {240 + 200 * $i}] 0 2 4 PBIAS PBIAS VDD [expr {$i ? "" : "diode leg, $size(diode_n) units to settle the PBIAS load"}]
}
nmos MN1 0 200 1 4 NBIAS NBIAS VSS "unit sink 1/4, weak inversion"
set bank [expr {8 * $size(diode_n)}]
for {set i 0} {$i < $bank} {incr i} {
    nmos MN2_$i [expr {240 + 200 * ($i % 16)}] [expr {200 + 200 * ($i / 16)}] 1 4 PBIAS NBIAS RB \
        [expr {$i ? "" : "K = 8 units a diode unit"}]
}
set rb_y [expr {400 + 200 * (($bank - 1) / 16)}]
set rb_n [expr {8 / $size(diode_n)}]
set node RB
for {set i 0} {$i < $rb_n} {incr i} {
    set next [expr {$i == $rb_n - 1 ? "VSS" : "RB_$i"}]
    rhp RB_$i [expr {240 + 200 * $i}] $rb_y 2 $size(rb_l) $node $next [expr {$i ? "" : "R_B segment, 2 um wide"}]
    set node $next
}

# CASCODE BIASES
set y [expr {$rb_y + 300}]
pmos MPC1 0 $y 0.42 $size(pcas_l) PC1 PCAS VDD "long diode: unit source V_DS near 0.3 V"
pmos MPC2 0 [expr {$y + 200}] 0.42 $size(pcas_l) PCAS PCAS PC1 ""
nmos MNC 0 [expr {$y + 400}] 1 4 PCAS NBIAS VSS "unit sink"
pmos MPN 240 $y 2 4 NCAS PBIAS VDD "unit 2/4"
nmos MNN1 240 [expr {$y + 200}] 1 2 NCAS NCAS NY "density of a 2/2 cascode at 0.2 uA"
nmos MNN2 240 [expr {$y + 400}] 1 $size(ncas_l) NY2 NCAS VSS "sets NY near 0.11 V at tt"
nmos MNN3 240 [expr {$y + 600}] 1 $size(ncas_l) NY NCAS NY2 ""

# START-UP
pmos MPU1 480 $y 0.42 20 PU1 BIAS_OK VDD "strong pull-up until BIAS_OK"
pmos MPU2 480 [expr {$y + 200}] 0.42 20 PU2 BIAS_OK PU1 ""
pmos MPU3 480 [expr {$y + 400}] 0.42 20 START BIAS_OK PU2 ""
chain pmos MPW $size(weak_n) 480 [expr {$y + 800}] 0.42 20 VDD VSS START "weak pull-up, restarts a collapsed bias"
nmos MSB 720 $y $size(sense_w) 1 START NBIAS VSS "ends start-up early, limits overshoot"
nmos MSU1 720 [expr {$y + 200}] 0.5 $size(pull_l) PBIAS START SU1 "about 2 uA from PBIAS"
nmos MSU2 720 [expr {$y + 400}] 0.5 $size(pull_l) SU1 START SU ""
nmos MSE 720 [expr {$y + 600}] 0.42 0.5 SU EN VSS "no start-up current in power-down"

if {$size(inject_n) > 0} {
    chain nmos MSI $size(inject_n) 960 [expr {$y + 800}] 0.5 $size(inject_l) PBIAS START SI "share of start-up current into NBIAS"
    nmos MSIE 1760 [expr {$y + 800}] 0.42 0.5 NBIAS EN SI ""
}

# BIAS_OK DETECTOR
# The rising trip sits at I R_D = n U_T ln(detect_n), near half the settled current, so
# a sink mismatch of a few sigma still leaves it well below the settled current.
set node VDD
for {set i 0} {$i < $size(rd_n)} {incr i} {
    set next [expr {$i == $size(rd_n) - 1 ? "RD" : "RD_$i"}]
    rhp RD_$i [expr {960 + 200 * $i}] $y 1 $size(rd_l) $node $next [expr {$i ? "" : "R_D segment, rising trip near 0.5 I"}]
    set node $next
}
for {set i 0} {$i < $size(detect_n)} {incr i} {
    pmos MPD_$i [expr {960 + 200 * $i}] [expr {$y + 200}] 2 4 DET PBIAS RD [expr {$i ? "" : "unit copy, degenerated"}]
}
chain nmos MND_A 2 960 [expr {$y + 400}] 1 4 DET NBIAS VSS "unit sink as 2 x 2 units, half the offset"
chain nmos MND_B 2 1360 [expr {$y + 400}] 1 4 DET NBIAS VSS ""
# A second sink once BIAS_OK is high gives the detector hysteresis, so that a mismatch
# which puts the trip point near the final current cannot drop BIAS_OK again.
nmos MNDH 1760 [expr {$y + 400}] 1 4 DET NBIAS DH "hysteresis sink"
nmos MNDS 1960 [expr {$y + 400}] 0.42 0.35 DH BIAS_OK VSS ""
pmos MPO1 2400 $y 0.84 0.35 ARM1 DET VDD ""
pmos MPO2 2400 [expr {$y + 200}] 0.84 0.35 ARM START ARM1 ""
nmos MNO1 2640 $y 0.42 0.35 ARM DET VSS ""
nmos MNO2 2640 [expr {$y + 200}] 0.42 0.35 ARM START VSS "ARM once start-up has ended"
pmos MPA 2400 [expr {$y + 400}] 0.42 0.35 ARMB ARM VDD ""
nmos MNA 2640 [expr {$y + 400}] 0.42 0.35 ARMB ARM VSS ""

# SETTLING DELAY
pmos MPT 2880 $y 2 4 TMR PBIAS VDD "unit current charges CT"
nmos MNT 2880 [expr {$y + 200}] 0.42 0.35 TMR ARMB VSS "clears CT until ARM"
mim CT 3120 $y $size(ct_w) 10 TMR VSS "holds BIAS_OK until I has settled"
pmos MPT1 2880 [expr {$y + 400}] 0.42 $size(timer_l) TMRB TMR VDD "long: little crowbar on the slow edge"
nmos MNT1 3120 [expr {$y + 400}] 0.42 $size(timer_l) TMRB TMR VSS ""
pmos MPT2 2880 [expr {$y + 600}] 0.84 0.35 BIAS_OK TMRB VDD ""
nmos MNT2 3120 [expr {$y + 600}] 0.42 0.35 BIAS_OK TMRB VSS ""

# POWER-DOWN
set y [expr {$y + 1100}]
pmos MPEN 0 $y 0.42 0.35 ENB EN VDD ""
nmos MNEN 0 [expr {$y + 200}] 0.42 0.35 ENB EN VSS ""
pmos MPPB 240 $y 0.42 0.35 PBIAS EN VDD "pulls PBIAS to VDD"
pmos MPPC 480 $y 0.42 0.35 PCAS EN VDD "pulls PCAS to VDD"
nmos MNNB 240 [expr {$y + 200}] 0.42 0.35 NBIAS ENB VSS "pulls NBIAS to VSS"
nmos MNNC 480 [expr {$y + 200}] 0.42 0.35 NCAS ENB VSS "pulls NCAS to VSS"
pmos MPDR 720 $y 0.42 0.35 DET EN VDD "holds BIAS_OK low"

# WIRE LOADS
set y [expr {$y + 400}]
set x 0
foreach {net value} {PBIAS 5f NBIAS 5f PCAS 3f NCAS 3f START 1f DET 1f TMR 1f} {
    wire_cap CW_$net $x $y $net $value
    incr x 200
}

sheet_write $out
