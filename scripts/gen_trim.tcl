#!/usr/bin/env tclsh
# Writes xschem/odeum_trim.sch. Every pin is joined by a net label placed on it.

set root [file normalize [file join [file dirname [info script]] ..]]

# STRING
set r_code29 354.1e3         ;# tap 29 to VSS, ss and ff best codes centred on code 31.5
set ratio 1.0090           ;# geometric step a code: half a step within 0.45%, codes 2 to 61 span ss to ff
set width 2                ;# res_high_po width in um
set base_devices 8         ;# devices in series below tap 0

# res_high_po at W 2, tt 27 C: body per um of length and one head per device
# (the body length is drawn length plus 0.247 um)
set body_ohm_per_um 162.33
set head_ohm 160.5

proc tap_resistance {code} {
    global r_code29 ratio
    return [expr {$r_code29 * pow($ratio, $code - 29)}]
}

proc drawn_length {ohms} {
    global body_ohm_per_um head_ohm
    return [format %.2f [expr {($ohms - $head_ohm) / $body_ohm_per_um - 0.247}]]
}

source [file join $root scripts xschem_sheet.tcl]
sheet_begin gen_trim.tcl -560

proc mos {kind name x y width length drain gate source comment} {
    set body [expr {$kind eq "nfet" ? "VSS" : "VDD"}]
    place $kind $x $y [mos_attributes ${kind}_01v8 $name $width $length] \
        [list D $drain G $gate S $source B $body] $comment
}

proc resistor {name x y length top bottom comment} {
    global width
    place res $x $y "name=$name W=$width L=$length model=res_high_po spiceprefix=X mult=1" \
        [list P $top M $bottom B VSS] $comment
}

# PORTS
ports {iopin TOP iopin VSS ipin T0 ipin T1 ipin T2 ipin T3 ipin T4 ipin T5 opin VR iopin VDD} -520

# BASE OF THE STRING
set base_length [drawn_length [expr {[tap_resistance 0] / $base_devices}]]
set bottom VSS
for {set i 0} {$i < $base_devices} {incr i} {
    set top [expr {$i == $base_devices - 1 ? "TAP0" : "BASE$i"}]
    resistor RB$i [expr {200 * $i}] 0 $base_length $top $bottom [expr {$i == 0 ? "base to tap 0" : ""}]
    set bottom $top
}

# GEOMETRIC TAPS
for {set code 1} {$code < 64} {incr code} {
    set top [expr {$code == 63 ? "TOP" : "TAP$code"}]
    set length [drawn_length [expr {[tap_resistance $code] - [tap_resistance [expr {$code - 1}]]}]]
    resistor RS$code [expr {200 * ($code % 16)}] [expr {200 + 200 * ($code / 16)}] $length $top "TAP[expr {$code - 1}]" \
        [expr {$code == 1 ? "0.90% a code drawn, heads included" : ""}]
}

# TAP-SELECT TREE
for {set bit 0} {$bit < 6} {incr bit} {
    mos pfet MPI$bit [expr {200 * $bit}] 1200 0.42 0.35 T${bit}B T$bit VDD [expr {$bit == 0 ? "bit inverters" : ""}]
    mos nfet MNI$bit [expr {200 * $bit}] 1400 0.42 0.35 T${bit}B T$bit VSS ""
}
set inputs {}
for {set code 0} {$code < 64} {incr code} {
    lappend inputs [expr {$code == 63 ? "TOP" : "TAP$code"}]
}
set y 1700
for {set bit 0} {$bit < 6} {incr bit} {
    set outputs {}
    for {set node 0} {$node < [llength $inputs] / 2} {incr node} {
        set output [expr {$bit == 5 ? "VR" : "L${bit}_$node"}]
        set x [expr {400 * ($node % 16)}]
        set row_y [expr {$y + 200 * ($node / 16)}]
        mos nfet MS${bit}_[expr {2 * $node}] $x $row_y 0.42 0.15 $output T${bit}B [lindex $inputs [expr {2 * $node}]] \
            [expr {$node == 0 ? "pass switch, gate load only" : ""}]
        mos nfet MS${bit}_[expr {2 * $node + 1}] [expr {$x + 200}] $row_y 0.42 0.15 $output T$bit \
            [lindex $inputs [expr {2 * $node + 1}]] ""
        lappend outputs $output
    }
    set inputs $outputs
    set y [expr {$row_y + 300}]
}

# WIRE LOADS
place capa 0 $y "name=CW1 m=1 value=5f" {p TOP m VSS} "wire-load estimate"
place capa 200 $y "name=CW2 m=1 value=5f" {p VR m VSS} "wire-load estimate"

sheet_write [sheet_path odeum_trim]
