# Ramp capacitor unit, W = L in um, as in scripts/odeum_ramp_latch_sch.tcl
set ramp_unit 12.4

set cell odeum_ramp

# Old outputs in the folder would be read back in place of new cells
foreach old [glob -nocomplain ${cell}.mag ${cell}_*.mag] {
    file delete $old
}

snap internal
units microns
load $cell
box values 0 0 0 0

source [file join [file dirname [info script]] drawing.tcl]

# ---- ROWS ----------------------------------------------------------------------

# Must equal row's default gap in drawing.tcl
set gap 0.7

# Width of a row's items, to centre it
proc row_width {items} {
    global gap
    set width [expr {-$gap}]
    foreach item $items {
        if {$item eq "tap"} {
            set width [expr {$width + 0.41 + $gap}]
        } else {
            set width [expr {$width + [lindex $item 2] + 0.58 + $gap}]
        }
    }
    return $width
}

# ---- CHANNELS ------------------------------------------------------------------
# A channel is a stack of metal2 tracks, one net each, 0.5 um apart from the top y.

set pitch 0.5

proc channel {name top nets} {
    global tracks pitch
    set y [expr {$top - $pitch / 2.0}]
    foreach net $nets {
        set tracks($name,$net) $y
        set y [expr {$y - $pitch}]
    }
    return [expr {$top - [llength $nets] * $pitch}]
}

# ---- SOURCE ROWS ---------------------------------------------------------------
# K0 S0 R0 over R1 S1 K1: the two segments of every source sit on opposite corners,
# so string, ramp and PK diode share one centroid. The local reference and the
# power-down pulls close the rows, so that PK, NK, PBIAS and PCAS stay in this
# corner of the cell, away from the logic.

set top [channel ch0 0 {EN PK}]
set edge [expr {$top - 0.6 - 6.3 - 0.435}]
set well_top [expr {$edge + 6.3 + 0.8}]
lappend row_ends [row pfet 0 $edge {
    tap {MKK0 6.3 20 VDD PK K_MID} tap {MKS0 4 20 VDD PK S_MID} tap {MKR0 4 20 VDD PK R_MID}
    tap {MPB 0.42 0.35 VDD EN PBIAS} {MPC 0.42 0.35 VDD EN PCAS} {MPK 0.42 0.35 VDD EN PK} tap
}]
set top [channel ch1 [expr {$edge - 0.5}] {VDD K_MID S_MID R_MID PBIAS PCAS PK}]
wire ch0 ch1

set top [channel ch2 [expr {$top - 0.3}] {PK PBIAS PCAS}]
set edge [expr {$top - 0.5 - 6.3 - 0.435}]
lappend row_ends [row pfet 0 $edge {
    tap {MKR1 4 20 R_MID PK STEER} tap {MKS1 4 20 S_MID PK IR} tap {MKK1 6.3 20 K_MID PK PK}
    tap {MRU 2 4 VDD PBIAS RU} {MRC 2 1 RU PCAS NK} tap
}]
set well_bottom [expr {$edge - 0.6}]
set top [channel ch3 [expr {$edge - 0.5}] {STEER VDD R_MID S_MID IR K_MID PK RU NK}]
wire ch2 ch3
rect nwell -0.6 $well_bottom [expr {[lindex $row_ends end] - $gap + 0.6}] $well_top

# ---- NMOS MIRROR ---------------------------------------------------------------

set top [channel ch4 [expr {$top - 0.3}] {NK}]
set edge [expr {$top - 0.5 - 1 - 0.39}]
lappend row_ends [row nfet 0 $edge {
    tap {MNM0 1 4 VSS NK PK} {MNM1 1 4 VSS NK PK} {MNM2 1 4 VSS NK PK} {MNM3 1 4 VSS NK PK}
    tap {MNK 1 4 VSS NK NK}
    tap {MNM4 1 4 VSS NK PK} {MNM5 1 4 VSS NK PK} {MNM6 1 4 VSS NK PK} {MNM7 1 4 VSS NK PK} tap
}]
set top [channel ch5 [expr {$edge - 0.5}] {NK PK VSS}]
wire ch4 ch5

# ---- LOGIC ---------------------------------------------------------------------
# Each gate's PMOS stands over its NMOS, so the logic nets stay short.

set top [channel ch6 [expr {$top - 0.8}] {EN PH PHB RST_A RST_B CHG_A CHG_B SEL_B SEL_A SEL_A0 SEL_A1 SEL_B0 SEL_B1}]
set edge [expr {$top - 0.5 - 0.42 - 0.435}]
set logic_well_top [expr {$edge + 0.42 + 0.8}]
lappend row_ends [row pfet 0 $edge {
    tap {UNAPA 0.42 0.35 VDD PH RST_A} {UNAPB 0.42 0.35 RST_A EN VDD} {UIAP 0.42 0.35 VDD RST_A CHG_A}
    {UNBPA 0.42 0.35 VDD PHB RST_B} {UNBPB 0.42 0.35 RST_B EN VDD} {UIBP 0.42 0.35 VDD RST_B CHG_B}
    tap {UNDPA 0.42 1 VDD CHG_A UND_x} {UNDPB 0.42 1 UND_x CHG_B DUMP}
    {USAPA 0.42 0.35 VDD RST_A USA_x} {USAPB 0.42 0.35 USA_x SEL_B SEL_A0}
    {USBPA 0.42 0.35 VDD CHG_A USB_x} {USBPB 0.42 0.35 USB_x SEL_A SEL_B0}
    tap {UDA1P 0.42 2 VDD SEL_A0 SEL_A1} {UDA2P 0.42 2 VDD SEL_A1 SEL_A}
    {UDB1P 0.42 2 VDD SEL_B0 SEL_B1} {UDB2P 0.42 2 VDD SEL_B1 SEL_B} tap
}]
rect nwell -0.6 [expr {$edge - 0.6}] [expr {[lindex $row_ends end] - $gap + 0.6}] $logic_well_top
set top [channel ch7 [expr {$edge - 0.5}] {VDD RST_A RST_B CHG_A CHG_B UND_x DUMP USA_x SEL_A0 USB_x SEL_B0 SEL_A1 SEL_A SEL_B1 SEL_B}]
wire ch6 ch7

set top [channel ch8 [expr {$top - 0.3}] {PH EN PHB RST_A RST_B CHG_A CHG_B DUMP SEL_B SEL_A SEL_A0 SEL_A1 SEL_B0 SEL_B1}]
set edge [expr {$top - 0.5 - 0.42 - 0.39}]
lappend row_ends [row nfet 0 $edge {
    tap {UNANA 0.42 0.15 UNA_x PH RST_A} {UNANB 0.42 0.15 VSS EN UNA_x} {UIAN 0.42 0.15 VSS RST_A CHG_A}
    {UNBNA 0.42 0.15 UNB_x PHB RST_B} {UNBNB 0.42 0.15 VSS EN UNB_x} {UIBN 0.42 0.15 VSS RST_B CHG_B}
    tap {UNDNA 0.42 1 VSS CHG_A DUMP} {UNDNB 0.42 1 DUMP CHG_B VSS}
    {USANA 0.42 0.15 VSS RST_A SEL_A0} {USANB 0.42 0.15 SEL_A0 SEL_B VSS}
    {USBNA 0.42 0.15 VSS CHG_A SEL_B0} {USBNB 0.42 0.15 SEL_B0 SEL_A VSS}
    tap {UDA1N 0.42 2 VSS SEL_A0 SEL_A1} {UDA2N 0.42 2 VSS SEL_A1 SEL_A}
    {UDB1N 0.42 2 VSS SEL_B0 SEL_B1} {UDB2N 0.42 2 VSS SEL_B1 SEL_B} tap
}]
set top [channel ch9 [expr {$edge - 0.5}] {VSS UNA_x UNB_x RST_A RST_B CHG_A CHG_B DUMP SEL_A0 SEL_B0 SEL_A1 SEL_A SEL_B1 SEL_B}]
wire ch8 ch9

# ---- RAMP SWITCHES AND CAPACITORS ----------------------------------------------
# Reset, select and steering switches of A and B mirrored about the middle of the
# capacitor straps, with the STEER dump between them, drains down into the ramp
# tracks. VSS lies between VA and VB.
# The units A B B A sit in one row below, bottom plates joined on metal3, and every
# unit raises an equal metal4 strap through both ramp tracks, with a via stack onto
# its own.

set unit_pitch [expr {$ramp_unit + 1.9}]
set plate_half [expr {$ramp_unit / 2.0 + 0.93}]
set strap_first [expr {$plate_half - 0.73}]
set middle [expr {$strap_first + 1.5 * $unit_pitch}]
set switches {
    tap {MRA 0.84 0.15 VSS RST_A VA} {MXA 0.5 0.15 VACT SEL_A VA} {MSA 0.5 0.15 STEER CHG_A VA}
    {MDP 0.42 0.15 STEER DUMP VSS}
    {MSB 0.5 0.15 VB CHG_B STEER} {MXB 0.5 0.15 VB SEL_B VACT} {MRB 0.84 0.15 VB RST_B VSS} tap
}
set top [channel switch_gates [expr {$top - 0.3}] {RST_A SEL_A CHG_A DUMP CHG_B SEL_B RST_B}]
set edge [expr {$top - 0.5 - 0.84 - 0.39}]
row nfet [expr {$middle - [row_width $switches] / 2.0}] $edge $switches
set top [channel ramp [expr {$edge - 0.5}] {STEER VACT VA VSS VB}]
wire switch_gates ramp

set cap_y [expr {$top - 1.5 - $ramp_unit / 2.0}]
set capacitor [device_cell cap_mim_m3_1 w $ramp_unit l $ramp_unit]
set straps {}
foreach {name index} {CA0 0 CB0 1 CB1 2 CA1 3} {
    set x [expr {$plate_half + $index * $unit_pitch}]
    getcell $capacitor child 0 0 parent [snapped $x] [snapped $cap_y]
    identify X$name
    lappend straps [string index $name 1] [expr {$x - 0.73}]
}
set cap_right [expr {$plate_half + 3 * $unit_pitch + $plate_half}]
set cap_top [expr {$cap_y + $ramp_unit / 2.0 + 0.2}]
set cell_bottom [expr {$cap_y - $ramp_unit / 2.0 - 0.2}]
rect metal3 0 $cell_bottom $cap_right $cap_top

set ramp_length [expr {[lindex $straps 7] - [lindex $straps 1]}]
foreach {side x} $straps {
    rect metal4 [expr {$x - 0.5}] [expr {$cap_top - 0.5}] [expr {$x + 0.5}] [expr {$tracks(ramp,VA) + 0.3}]
    set y $tracks(ramp,V$side)
    rect metal3 [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    square via2 [expr {$x - 0.25}] $y 0.14
    square via3 [expr {$x + 0.25}] $y 0.16
    lappend metal3_taken [expr {$x - 0.5}] [expr {$x + 0.5}] [expr {$y - 0.25}] [expr {$y + 0.25}]
}
# VB's track gets VA's length
foreach side {A B} {
    lappend ramp_ends(V$side) [expr {$middle - $ramp_length / 2.0 - 0.6}] [expr {$middle + $ramp_length / 2.0 + 0.6}]
}

# Bottom plates up to the VSS track at both ends of the row
foreach x [list 0.6 [expr {$cap_right - 0.6}]] {
    rect metal3 [expr {$x - 0.4}] $cap_top [expr {$x + 0.4}] [expr {$tracks(ramp,VSS) + 0.25}]
    square via2 $x $tracks(ramp,VSS) 0.14
    lappend ramp_ends(VSS) $x
}

# ---- TRUNKS --------------------------------------------------------------------
# Each net that meets more than one channel gets a metal3 trunk near the middle of
# its vias, at the x of the table below, clear of the other trunks and of the via1
# of its own tracks.

array set trunk_x {
    PH 2.3 PHB 5.3 RST_A 12.65 CHG_A 15.5 RST_B 18.25 CHG_B 19.05 DUMP 20.05
    SEL_A0 21.5 SEL_A 23.35 STEER 25.5 SEL_A1 27.5 SEL_B 28.4 SEL_B0 29.4 VSS 30.45
    S_MID 33.0 K_MID 33.8 SEL_B1 34.05 R_MID 34.6 VDD 36.55 EN 37.45 PK 38.15 NK 39.2
    PBIAS 69.8 PCAS 72.5
}

set rows_right [expr {max([tcl::mathfunc::max {*}$row_ends] - $gap, $cap_right)}]
foreach key [array names vias] {
    lassign [split $key ,] channel net
    lappend channels_of($net) $channel
}

# STEER goes first and keeps the others 1.6 um away: a few fF from a logic net
# would step the active ramp.
set trunk_nets {STEER}
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] > 1 && $net ne "STEER"} {
        lappend trunk_nets $net
    }
}

proc trunk_clear {x low high net} {
    global metal3_taken channels_of vias tracks
    foreach {left right bottom top} $metal3_taken {
        if {$x + 0.5 > $left + 1e-6 && $x - 0.5 < $right - 1e-6 && $high + 0.55 > $bottom && $low - 0.55 < $top} {
            return 0
        }
    }
    foreach channel $channels_of($net) {
        foreach via $vias($channel,$net) {
            if {abs($via - $x) < 0.45 - 1e-6} {
                return 0
            }
        }
    }
    return 1
}

foreach net $trunk_nets {
    set ys {}
    foreach channel $channels_of($net) {
        lappend ys $tracks($channel,$net)
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {![info exists trunk_x($net)]} {
        error "no trunk position for $net"
    }
    set x $trunk_x($net)
    if {$x < 0.4 || $x > $rows_right - 0.4 || ![trunk_clear $x $low $high $net]} {
        error "the trunk of $net at x $x meets another trunk, a via or the cell edge"
    }
    set trunk($net) $x
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 0.25}]
    foreach y $ys {
        square via2 $x $y 0.14
    }
    set keep [expr {$net eq "STEER" ? 1.4 : 0.2}]
    lappend metal3_taken [expr {$x - $keep}] [expr {$x + $keep}] [expr {$low - 0.25}] [expr {$high + 0.25}]
}

# ---- TRACKS --------------------------------------------------------------------

foreach key [array names vias] {
    lassign [split $key ,] channel net
    set xs $vias($key)
    if {[info exists trunk($net)]} {
        lappend xs $trunk($net)
    }
    if {$channel eq "ramp" && [info exists ramp_ends($net)]} {
        lappend xs {*}$ramp_ends($net)
    }
    set y $tracks($key)
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    foreach x $vias($key) {
        square via1 $x $y 0.13
    }
}

# ---- PORTS ---------------------------------------------------------------------

proc port_label {net index layer x y} {
    box values [snapped [expr {$x - 0.05}]] [snapped [expr {$y - 0.05}]] [snapped [expr {$x + 0.05}]] [snapped [expr {$y + 0.05}]]
    label $net center $layer
    port make $index
}

set index 0
foreach net {VDD VSS EN PBIAS PCAS PH PHB IR VA VB VACT} {
    incr index
    set key [lindex [lsort [array names vias *,$net]] 0]
    if {[info exists trunk($net)]} {
        port_label $net $index metal3 $trunk($net) $tracks($key)
    } else {
        port_label $net $index metal2 [lindex $vias($key) 0] $tracks($key)
    }
}

writeall force
quit -noprompt
