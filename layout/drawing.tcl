# ---- GEOMETRY ------------------------------------------------------------------
# Coordinates are in the script's own units. The snap is to the 5 nm grid in
# microns, so whole numbers in internal units pass through unchanged.

proc snapped {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] \
        [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generated cell for each size, renamed with the cell's prefix
proc device_cell {kind args} {
    global cell device_cells
    set key "$kind $args"
    if {![info exists device_cells($key)]} {
        # The generators draw in internal units
        set saved [units]
        units internal
        set generated [magic::gencell_makecell sky130::sky130_fd_pr__$kind {*}$args]
        units {*}$saved
        set name ${cell}_[string map {. p} [join [list [lindex [split $kind _] 0] {*}[dict values $args]] _]]
        cellname rename $generated $name
        set device_cells($key) $name
    }
    return $device_cells($key)
}

# ---- DEVICES AND ROWS ----------------------------------------------------------
# A row lines up the diffusion edges that face its source and drain channel. In a
# plain row the gate contacts are on top and run up into the channel above, and
# the source and drain strips run down into the channel below; a flipped row is
# the mirror image. The terminals wait in a list until wire runs them.

set terminals {}

# Dummies are named MD and a number, so that a device such as MDP is not taken for one
proc dummy {name} {
    return [regexp {^MD[0-9]+$} $name]
}

proc mos {name kind w l x edge flip left gate right} {
    global terminals
    if {$kind eq "nfet"} {
        set shift 0.155
        set pad 0.39
    } else {
        set shift 0.18
        set pad 0.435
    }
    if {$flip} {
        set centre [expr {$edge - $w / 2.0}]
        set generated [device_cell ${kind}_01v8 w $w l $l nf 1 guard 0 topc 0 botc 1]
        set origin [expr {$centre - $shift}]
        set strips [list up $edge]
        set contact [list down [expr {$centre - $w / 2.0 - $pad}]]
    } else {
        set centre [expr {$edge + $w / 2.0}]
        set generated [device_cell ${kind}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0]
        set origin [expr {$centre + $shift}]
        set strips [list down $edge]
        set contact [list up [expr {$centre + $w / 2.0 + $pad}]]
    }
    getcell $generated child 0 0 parent [snapped $x] [snapped $origin]
    identify $name
    set strip [expr {$l / 2.0 + 0.145}]
    lassign $strips direction y
    lappend terminals [list $direction $left [expr {$x - $strip}] $y]
    lappend terminals [list $direction $right [expr {$x + $strip}] $y]
    lassign $contact direction y

    # A dummy's gate is strapped on metal1 to its outer strip, so that it needs no track
    if {[dummy $name]} {
        set outer [expr {[string index $name end] eq "1" ? $x - $strip : $x + $strip}]
        set pad_far [expr {$flip ? $y + 0.23 : $y - 0.23}]
        rect metal1 [expr {$outer - 0.115}] $y $x $pad_far
        rect metal1 [expr {$outer - 0.115}] $y [expr {$outer + 0.115}] $edge
        return
    }
    lappend terminals [list $direction $gate $x $y]
}

# Substrate or well tap, its metal1 run to the track of its net
proc tap {kind x edge flip net} {
    global terminals
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set y [expr {$flip ? $edge - 0.3 : $edge + 0.3}]
    rect $diffusion [expr {$x - 0.205}] [expr {$y - 0.3}] [expr {$x + 0.205}] [expr {$y + 0.3}]
    square $contact $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    square mcon $x $y 0.085
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    if {$flip} {
        lappend terminals [list up $net $x [expr {$y + 0.145}]]
    } else {
        lappend terminals [list down $net $x [expr {$y - 0.145}]]
    }
}

# Items are {tap}, {tap NET}, {space W} or {NAME W L LEFT GATE RIGHT}, placed
# from x0 rightwards with the given gap. A plain tap goes to the row's rail.
# Returns the x after the last item.
proc row {kind x0 edge items {flip 0} {gap 0.7}} {
    set x $x0
    foreach item $items {
        if {[lindex $item 0] eq "space"} {
            set x [expr {$x + [lindex $item 1]}]
        } elseif {[lindex $item 0] eq "tap"} {
            set net [lindex $item 1]
            if {$net eq ""} {
                set net [expr {$kind eq "nfet" ? "VSS" : "VDD"}]
            }
            tap [expr {$kind eq "nfet" ? "p" : "n"}] [expr {$x + 0.205}] $edge $flip $net
            set x [expr {$x + 0.41 + $gap}]
        } else {
            lassign $item name w l left gate right
            set half [expr {$l / 2.0 + 0.29}]
            mos $name $kind $w $l [expr {$x + $half}] $edge $flip $left $gate $right
            set x [expr {$x + 2 * $half + $gap}]
        }
    }
    return $x
}

# ---- WIRING --------------------------------------------------------------------

# Runs the terminals gathered since the last call into their channels.
proc wire {above below} {
    global terminals tracks vias
    foreach terminal $terminals {
        lassign $terminal direction net x y
        set channel [expr {$direction eq "up" ? $above : $below}]
        set ty $tracks($channel,$net)
        if {$direction eq "up"} {
            rect metal1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$ty + 0.16}]
        } else {
            rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] [expr {$y + 0.1}]
        }
        rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
        lappend vias($channel,$net) $x
    }
    set terminals {}
}
