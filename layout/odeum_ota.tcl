# Integrating capacitor side in um, as in scripts/odeum_ota_sch.tcl
set ci_side 18.6

set cell odeum_ota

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

# Centre of the named item, measured from the row's start
proc item_offset {items target gap} {
    set x 0
    foreach item $items {
        if {[lindex $item 0] eq "space"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        if {[lindex $item 0] eq "tap"} {
            set x [expr {$x + 0.41 + $gap}]
            continue
        }
        lassign $item name w l
        if {$name eq $target} {
            return [expr {$x + $l / 2.0 + 0.29}]
        }
        set x [expr {$x + $l + 0.58 + $gap}]
    }
    error "no item $target"
}

# ---- CHANNELS ------------------------------------------------------------------
# A channel is a stack of metal2 tracks, one net each, 0.5 um apart from the top y.
# Quiet nets go first, so that the bias lines lie between quiet neighbours and
# VSS parts the analog tracks from the logic. The chopper phases come in two
# groups by the direction of their edge at a swap, with the static logic between.

set pitch 0.5
set track_order {
    VDD PBIASI SUPPLY PCAS PBIAS NCAS TAILC TAIL WELL X1 X2 G1 G2 F1 F2 A1 A2 UB1 UB2 B1 B2
    U5 U6 P5 P6 PD OUT S1 S3 S2 S4 U1 U3 U2 U4 INP INN INNI VSS
    CA CBB CIA PH EN ENB BIAS_OK OKB PRE PRE1 RUN RUN1 CAB CB CIB PHB CA1 CB1 CIA1 CIB1
}

# A phase track gets a VSS shield wherever its neighbour in the channel is neither
# static nor absent, since a phase edge kicks its neighbour. Two phases whose edges
# go the same way at a swap need none, because no charge moves between them.
set phases {CA CB CIA CIB CAB CBB}
set statics {VDD VSS EN ENB BIAS_OK OKB PRE PRE1 RUN RUN1}
set rising {CA CBB CIA PH}
set falling {CAB CB CIB PHB}

proc shielded {above below} {
    global phases statics rising falling
    if {$above in [concat $statics {{}}] || $below in [concat $statics {{}}]} {
        return 0
    }
    if {($above in $rising && $below in $rising) || ($above in $falling && $below in $falling)} {
        return 0
    }
    return [expr {$above in $phases || $below in $phases}]
}

proc channel {name top nets} {
    global tracks pitch track_order shields
    set ordered {}
    foreach net $track_order {
        if {$net in $nets} {
            lappend ordered $net
        }
    }
    foreach net $nets {
        if {$net ni $ordered} {
            error "net $net has no place in the track order"
        }
    }
    set y [expr {$top - $pitch / 2.0}]
    set above ""
    foreach net [concat $ordered [list ""]] {
        if {[shielded $above $net]} {
            lappend shields($name) [list $y $above $net]
            set y [expr {$y - $pitch}]
        }
        if {$net ne ""} {
            set tracks($name,$net) $y
            set y [expr {$y - $pitch}]
        }
        set above $net
    }
    return [expr {$y + $pitch / 2.0}]
}

# Nets that a row sends up and down, and its tallest device
proc row_nets {items kind flip} {
    set gates {}
    set strips {}
    set tallest 0.0
    foreach item $items {
        if {[lindex $item 0] eq "space"} {
            continue
        }
        if {[lindex $item 0] eq "tap"} {
            set net [lindex $item 1]
            lappend strips [expr {$net eq "" ? ($kind eq "nfet" ? "VSS" : "VDD") : $net}]
            continue
        }
        lassign $item name w l left gate right
        lappend strips $left $right
        if {![dummy $name]} {
            lappend gates $gate
        }
        set tallest [expr {max($tallest, $w)}]
    }
    set gates [lsort -unique $gates]
    set strips [lsort -unique $strips]
    if {$flip} {
        return [list $strips $gates $tallest]
    }
    return [list $gates $strips $tallest]
}

# One row with its channels NAME_up and NAME_down, from the y of the channel above's
# top. A row is placed from x0, or with the named item centred on x.
# Returns the y of the lower channel's bottom.
proc device_row {name kind top items {flip 0} {gap 0.7} {x0 0} {centre {}}} {
    global row_ends well_spans
    lassign [row_nets $items $kind $flip] up down tallest
    set pad [expr {$kind eq "nfet" ? 0.39 : 0.435}]
    set above ${name}_up
    set below ${name}_down
    set bottom [channel $above $top $up]
    if {$flip} {
        set edge [expr {$bottom - 0.5}]
        set diffusion_bottom [expr {$edge - $tallest}]
        set low [expr {$diffusion_bottom - $pad - 0.5}]
    } else {
        set edge [expr {$bottom - 0.5 - $tallest - $pad}]
        set diffusion_bottom $edge
        set low [expr {$edge - 0.5}]
    }
    if {$centre ne ""} {
        lassign $centre target x
        set x0 [expr {$x - [item_offset $items $target $gap]}]
    }
    set end [row $kind $x0 $edge $items $flip $gap]
    lappend row_ends [expr {$end - $gap}]
    set well_spans($name) [list $x0 [expr {$end - $gap}] $diffusion_bottom [expr {$diffusion_bottom + $tallest}]]
    set bottom [channel $below $low $down]
    wire $above $below
    return [expr {$bottom - 0.3}]
}

# ---- FILTER RESISTOR AND PHASE NMOS --------------------------------------------
# The resistor sits over the PMOS well, so that PBIASI runs straight down to its
# capacitors and sources. The NMOS halves of the phase gates sit beside it, right
# over their PMOS halves, so that no phase line runs to the bottom rows. Every fF
# on a phase line costs 1.8 nA at 1 MHz.

set top 0
set top [device_row filter nfet $top {
    tap {MRF 0.5 20 PBIAS VDD PBIASI} tap {space 4.6}
    {MCA3 0.84 0.15 VSS PH CAB} {MCA4 0.42 0.15 CAB OKB VSS} {MCA6 0.84 0.15 VSS CAB CA}
    {MCB3 0.84 0.15 VSS PHB CBB} {MCB4 0.42 0.15 CBB VSS VSS} {MCB6 0.84 0.15 VSS CBB CB}
    {MIA3 0.84 0.15 VSS CAB CIA} {MIA4 0.84 0.15 CIA CIB VSS}
    {MIB3 0.84 0.15 VSS CBB CIB} {MIB4 0.84 0.15 CIB CIA VSS} tap
}]

# ---- FILTER CAPACITORS AND PMOS LOGIC ------------------------------------------
# PBIASI stays at the left, over the sources that it biases, then come the phase
# gates under their NMOS halves, and the static logic at the right, on the side
# of the NMOS logic.

set top [device_row logic_p pfet $top {
    tap {MCF1 5 5 VDD PBIASI VDD} {MCF2 5 5 VDD PBIASI VDD} tap
    {MCF3 5 5 VDD PBIASI VDD} {MCF4 5 5 VDD PBIASI VDD} tap
    {MCA1 3.78 0.35 VDD PH CA1} {MCA2 5 0.35 CA1 OKB CAB} {MCA5 2.52 0.35 VDD CAB CA}
    {MCB1 3.78 0.35 VDD PHB CB1} {MCB2 5 0.35 CB1 VSS CBB} {MCB5 2.52 0.35 VDD CBB CB}
    {MIA1 5 0.35 VDD CAB CIA1} {MIA2 5 0.35 CIA1 CIB CIA}
    {MIB1 5 0.35 VDD CBB CIB1} {MIB2 5 0.35 CIB1 CIA CIB} tap
    {MEP 0.42 0.35 VDD EN ENB} {MOKP 0.42 0.35 VDD BIAS_OK OKB}
    {MPR1 0.42 0.35 VDD ENB PRE1} {MPR2 0.42 0.35 PRE1 BIAS_OK PRE}
    {MRN1 0.42 0.35 VDD ENB RUN1} {MRN2 0.42 0.35 RUN1 OKB RUN} tap
}]

# ---- OUTPUT MIRROR -------------------------------------------------------------
# MP5 and MP6 interdigitated, then their cascodes with all four swap switches
# between them, at the end of the row that the phase trunks pass, so that CA and
# CB do not cross the row.

set top [device_row mirror_p pfet $top {
    tap {MPU 0.42 0.35 VDD EN PD}
    {MP5_1 2 8 VDD PD U5} {MP6_1 2 8 U6 PD VDD} {MP6_2 2 8 VDD PD U6} {MP5_2 2 8 U5 PD VDD} tap
    {MP5C 4 1 PD PCAS P5} {MWA5 0.42 0.35 P5 CB U5} {MWB6 0.42 0.35 P5 CA U6}
    {MWB5 0.42 0.35 U5 CA P6} {MWA6 0.42 0.35 U6 CB P6} {MP6C 4 1 P6 PCAS OUT} tap
}]

# ---- TAIL AND FEED -------------------------------------------------------------
# The tail units sit together with their cascode, and the replica's source MRS
# beside them. The empty space is that of a second cascode, dropped to take its
# drain off TAIL, and keeps the rows below in place. MB1 and MB2 stay whole, side
# by side: half-width units lose gain (note "Loop amplifier layout: split feed
# sources").

set top [device_row tail pfet $top {
    tap {MSW 1 0.35 VDD ENB SUPPLY}
    {MB1 1 4 SUPPLY PBIASI UB1} {MB2 1 4 UB2 PBIASI SUPPLY} tap
    {MT1 2 4 SUPPLY PBIASI TAILC} {MT2 2 4 TAILC PBIASI SUPPLY}
    {MTC1 0.42 1 TAILC PCAS TAIL} {space 2.28}
    {MT3 2 4 TAILC PBIASI SUPPLY} {MRS 1 4 SUPPLY PBIASI WELL} tap
    {MWA7 0.42 0.35 UB1 CB B1} {MWB8 0.42 0.35 UB2 CA B1} {MBC1 1 1 B1 PCAS A1}
    {MBC2 1 1 A2 PCAS B2} {MWB7 0.42 0.35 B2 CA UB1} {MWA8 0.42 0.35 B2 CB UB2} tap
}]
set tail_x [expr {[tcl::mathfunc::max {*}$vias(tail_down,TAIL)] / 2.0 + [tcl::mathfunc::min {*}$vias(tail_down,TAIL)] / 2.0}]

# ---- INPUT PAIR ----------------------------------------------------------------
# ABBA with a replica unit at each end in place of dummies, in its own well on
# WELL, with the sources and drains up towards the tail cascodes. The gap is the
# diffusion spacing, so the well stays small.

set pair_gap 0.35
set pair {
    {tap WELL} {MR1 0.42 0.5 VSS G1 WELL}
    {M1_1 0.42 0.5 X1 G1 TAIL} {M2_1 0.42 0.5 TAIL G2 X2}
    {M2_2 0.42 0.5 X2 G2 TAIL} {M1_2 0.42 0.5 TAIL G1 X1}
    {MR2 0.42 0.5 WELL G2 VSS} {tap WELL}
}
set pair_middle [expr {([item_offset $pair M2_1 $pair_gap] + [item_offset $pair M2_2 $pair_gap]) / 2.0}]
set top [device_row pair pfet $top $pair 1 $pair_gap [expr {$tail_x - $pair_middle}]]
lassign $well_spans(pair) pair_x0 pair_x1 pair_y0 pair_y1

# ---- CHOPPERS AND FOLD ---------------------------------------------------------
# MF1 and MF2 side by side with their drain switches mirrored about them, so that
# F1 and F2 are drawn alike.

set top [expr {$top - 0.6}]
set top [device_row fold nfet $top {
    tap {MSI 0.42 0.15 INN RUN INNI} {MSF 0.42 0.15 INNI PRE OUT}
    {MKA1 0.42 0.15 INP CIA G1} {MKB2 0.42 0.15 G1 CIB INNI}
    {MKB1 0.42 0.15 INP CIB G2} {MKA2 0.42 0.15 G2 CIA INNI} tap
    {MKA3 0.42 0.15 X1 CA F1} {MKB4 0.42 0.15 F1 CB X2} {MF1 12 0.3 A1 NCAS F1}
    {MF2 12 0.3 F2 NCAS A2} {MKB3 0.42 0.15 X1 CB F2} {MKA4 0.42 0.15 F2 CA X2} tap
    {MPA1 0.42 0.15 A1 ENB VSS} {MPA2 0.42 0.15 VSS ENB A2} tap
} 0 0.7 0 [list MF1 [expr {$tail_x - 0.79}]]]

# ---- NMOS MIRROR CASCODES AND SWAPS --------------------------------------------

set cascodes {
    tap {MWB1 0.42 0.15 S3 CAB U1} {MWA3 0.42 0.15 S3 CBB U3} {MN3C 2 2 OUT NCAS S3}
    {MWB3 0.42 0.15 S1 CAB U3} {MWA1 0.42 0.15 S1 CBB U1} {MN1C 2 2 S1 NCAS F1} tap
    {MN2C 2 2 F2 NCAS S2} {MWA2 0.42 0.15 U2 CBB S2} {MWB4 0.42 0.15 U4 CAB S2}
    {MN4C 2 2 S4 NCAS PD} {MWA4 0.42 0.15 U4 CBB S4} {MWB2 0.42 0.15 U2 CAB S4} tap
}
set top [device_row cascode nfet $top $cascodes 0 0.7 0 [list MN2C [expr {$tail_x + 2.195}]]]

# ---- NMOS MIRROR UNITS AND LOGIC -----------------------------------------------

set top [device_row units nfet $top {
    tap {MN1_1 1 2 U1 A1 VSS} {MN3_1 1 2 VSS A1 U3} {MN3_2 1 2 U3 A1 VSS} {MN1_2 1 2 VSS A1 U1} tap
    {MN2_1 1 2 U2 A2 VSS} {MN4_1 1 2 VSS A2 U4} {MN4_2 1 2 U4 A2 VSS} {MN2_2 1 2 VSS A2 U2} tap
    {MPD 0.42 0.15 OUT ENB VSS} {MEN 0.42 0.15 VSS EN ENB} {MOKN 0.42 0.15 VSS BIAS_OK OKB}
    {MPR3 0.42 0.15 VSS ENB PRE} {MPR4 0.42 0.15 PRE BIAS_OK VSS}
    {MRN3 0.42 0.15 VSS ENB RUN} {MRN4 0.42 0.15 RUN OKB VSS} tap
} 0 0.7 0 [list MN2_1 [expr {$tail_x + 2.195}]]]

# ---- INTEGRATING CAPACITOR -----------------------------------------------------
# One MIM under the rows. The bottom plate is VSS, joined on metal3 to the VSS
# track at both ends, and the top plate rises on a metal4 strap to the OUT track.

set cell_right [tcl::mathfunc::max {*}$row_ends]
set plate_half [expr {$ci_side / 2.0 + 0.93}]
set ci_x $tail_x
set ci_y [expr {$top - 1.5 - $ci_side / 2.0}]
getcell [device_cell cap_mim_m3_1 w $ci_side l $ci_side] child 0 0 parent [snapped $ci_x] [snapped $ci_y]
identify XCI
set cap_top [expr {$ci_y + $ci_side / 2.0 + 0.2}]
set cell_bottom [expr {$ci_y - $ci_side / 2.0 - 0.2}]

set strap [expr {$ci_x - 0.73}]
set y $tracks(units_down,OUT)
rect metal4 [expr {$strap - 0.5}] [expr {$cap_top - 0.5}] [expr {$strap + 0.5}] [expr {$y + 0.3}]
rect metal3 [expr {$strap - 0.5}] [expr {$y - 0.25}] [expr {$strap + 0.5}] [expr {$y + 0.25}]
square via2 [expr {$strap - 0.25}] $y 0.14
square via3 [expr {$strap + 0.25}] $y 0.16
lappend metal3_taken [expr {$strap - 0.5}] [expr {$strap + 0.5}] [expr {$y - 0.25}] [expr {$y + 0.25}]
lappend extra(units_down,OUT) [expr {$strap - 0.5}] [expr {$strap + 0.5}]

foreach x [list [expr {$ci_x - $plate_half + 0.6}] [expr {$ci_x + $plate_half - 0.6}]] {
    set y $tracks(units_down,VSS)
    rect metal3 [expr {$x - 0.4}] [expr {$cap_top - 0.3}] [expr {$x + 0.4}] [expr {$y + 0.25}]
    square via2 $x $y 0.14
    lappend metal3_taken [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$cap_top - 0.3}] [expr {$y + 0.25}]
    lappend extra(units_down,VSS) $x
}

# ---- TRUNKS --------------------------------------------------------------------
# Each net that meets more than one channel gets a metal3 trunk, as near the
# middle of its vias as the trunks placed before it and its own via1 allow.
# The sensitive nets go first and keep the others 1.5 um away. The phases come
# next, at least 2 um from each other and 1 um from the rest, since a shield
# strip beside a 90 um trunk would add more load than it saves. Phase trunks are
# on metal4, a layer further from the metal2 tracks that they cross, with a
# metal3 pad at each landing.

set sensitive {TAIL X1 X2 F1 F2 G1 G2 A1 A2 PBIASI OUT}
foreach key [array names vias] {
    lassign [split $key ,] channel net
    lappend channels_of($net) $channel
}
set trunk_nets [concat $sensitive $phases]
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] > 1 && $net ni $trunk_nets} {
        lappend trunk_nets $net
    }
}

proc trunk_clear {x low high net half} {
    global metal3_taken channels_of vias
    foreach {left right bottom top} $metal3_taken {
        if {$x + $half > $left + 1e-6 && $x - $half < $right - 1e-6 && $high + 0.55 > $bottom && $low - 0.55 < $top} {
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
    if {[llength $channels_of($net)] < 2} {
        continue
    }
    set ys {}
    set xs {}
    foreach channel $channels_of($net) {
        lappend ys $tracks($channel,$net)
        lappend xs {*}$vias($channel,$net)
    }
    # The VSS trunk takes the shields of the channels too
    if {$net eq "VSS"} {
        foreach channel [array names shields] {
            foreach shield $shields($channel) {
                lappend ys [lindex $shield 0]
            }
        }
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set middle [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set half [expr {$net in $phases ? 1.5 : 0.5}]
    set found ""
    for {set step 0} {$step < 4000} {incr step} {
        set x [snapped [expr {$middle + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.05}]]
        if {$x >= 0.4 && $x <= $cell_right - 0.4 && [trunk_clear $x $low $high $net $half]} {
            set found $x
            break
        }
    }
    if {$found eq ""} {
        error "no room for the trunk of $net"
    }
    set trunk($net) $found
    if {$net in $phases} {
        rect metal4 [expr {$found - 0.2}] [expr {$low - 0.75}] [expr {$found + 0.2}] [expr {$high + 0.25}]
        foreach y $ys {
            rect metal3 [expr {$found - 0.2}] [expr {$y - 0.7}] [expr {$found + 0.2}] [expr {$y + 0.2}]
            square via2 $found $y 0.14
            square via3 $found [expr {$y - 0.5}] 0.16
        }
    } else {
        rect metal3 [expr {$found - 0.2}] [expr {$low - 0.25}] [expr {$found + 0.2}] [expr {$high + 0.25}]
        foreach y $ys {
            square via2 $found $y 0.14
        }
    }
    set keep [expr {$net in $sensitive ? 1.5 : ($net in $phases ? 1.0 : 0.2)}]
    lappend metal3_taken [expr {$found - $keep}] [expr {$found + $keep}] [expr {$low - 0.25}] [expr {$high + 0.25}]
}

# ---- TRACKS --------------------------------------------------------------------

foreach key [array names vias] {
    lassign [split $key ,] channel net
    set xs $vias($key)
    if {[info exists trunk($net)]} {
        lappend xs $trunk($net)
    }
    if {[info exists extra($key)]} {
        lappend xs {*}$extra($key)
    }
    set y $tracks($key)
    set span($key) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    lassign $span($key) left right
    rect metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach x $vias($key) {
        square via1 $x $y 0.13
    }
}

# Shields run along the phase tracks beside them and on to the VSS trunk
foreach channel [array names shields] {
    foreach shield $shields($channel) {
        lassign $shield y above below
        set xs [list [expr {$trunk(VSS) - 0.2}] [expr {$trunk(VSS) + 0.2}]]
        foreach net [list $above $below] {
            if {$net in $phases} {
                lappend xs {*}$span($channel,$net)
            }
        }
        rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
    }
}

# ---- WELLS ---------------------------------------------------------------------
# One well for the three PMOS rows, and the pair's own well on WELL. The pair's
# well reaches up under the TAIL tracks and trunk to the spacing from the upper
# well, so that their capacitance lands on WELL and not on the substrate.

set well_right 0
foreach index {logic_p mirror_p tail} {
    set well_right [expr {max($well_right, [lindex $well_spans($index) 1])}]
}
rect nwell -0.6 [expr {[lindex $well_spans(tail) 2] - 0.6}] [expr {$well_right + 0.6}] [expr {[lindex $well_spans(logic_p) 3] + 0.9}]
rect nwell [expr {$pair_x0 - 0.18}] [expr {$pair_y1 - 0.92}] [expr {$pair_x1 + 0.18}] [expr {[lindex $well_spans(tail) 2] - 0.6 - 1.3}]

# ---- PORTS ---------------------------------------------------------------------
# NBIAS is not used inside the cell and has a pad of its own.

rect metal2 0.3 0.4 0.8 0.9

proc port_label {net index layer x y} {
    box values [snapped [expr {$x - 0.05}]] [snapped [expr {$y - 0.05}]] [snapped [expr {$x + 0.05}]] [snapped [expr {$y + 0.05}]]
    label $net center $layer
    port make $index
}

set index 0
foreach net {INP INN OUT VDD VSS EN BIAS_OK PBIAS PCAS NBIAS NCAS PH PHB} {
    incr index
    if {$net eq "NBIAS"} {
        port_label $net $index metal2 0.55 0.65
        continue
    }
    set key [lindex [lsort [array names vias *,$net]] 0]
    if {[info exists trunk($net)]} {
        port_label $net $index metal3 $trunk($net) $tracks($key)
    } else {
        port_label $net $index metal2 [lindex $vias($key) 0] $tracks($key)
    }
}

writeall force
quit -noprompt
