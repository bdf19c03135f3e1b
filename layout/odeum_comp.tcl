# Outputs of an earlier run would be loaded and drawn over, so they go first.
file delete {*}[glob -nocomplain odeum_comp.mag odeum_comp_*.mag]

# Coordinates are in internal units of 5 nm
units internal
snap internal
load odeum_comp
box values 0 0 0 0

# DEVICE CELLS
# name  kind  w  l  gate side, then pin table from the generated geometry:
# S/D strip offset in x, diffusion bottom and top, gate pad centre in y, half width
set device_types {
    switch      pfet 0.42 0.35 down {64  -6  78  -70  100}
    switch_wide pfet 1    0.35 down {64  -64 136 -128 100}
    tail        pfet 2    4    down {429 -164 236 -228 458}
    inv_p       pfet 0.42 1    down {129 -6  78  -70  165}
    pair        pfet 1    0.5  up   {79  -136 64  128  115}
    pull        nfet 0.42 0.15 up   {44  -73  11  66   80}
    mirror      nfet 1    0.15 up   {44  -131 69  124  80}
    stage       nfet 1    0.15 up   {44  -131 69  124  80}
    inv_n       nfet 0.42 1    up   {129 -73  11  66   165}
}

foreach {type kind width length side pins} $device_types {
    set top [expr {$side eq "up"}]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 proto_$type \
        w $width l $length nf 1 guard 0 topc $top botc [expr {1 - $top}]
    cellname rename [instance list celldef proto_$type] odeum_comp_$type
    select cell proto_$type
    delete
    set geometry($type) $pins
}

# CHANNELS
# Three device rows with m2 tracks between them. Every pin has an m1 stub to its
# track, and m3 columns join the tracks of nets that span several channels.
# Track heights, bottom to top. VSS and VDD are the tap rails.
set pitch 120
set rail(VSS) 0
set rail(VDD) 4620
set track(sd3) {Y 150 OUT 270 X 390 ENB 510 XA 630}
set track(g3)  {XA 1100 EN 1220 X 1340 ENB 1460 Y 1580}
set track(sd2) {XA 1700 TAIL 1820 X 1940}
set track(g2)  {INP 2450 INN 2570 TAIL 2690}
set track(g1)  {Y 2810 EN 2930 ENB 3050 PBIAS 3170}
set track(sd1) {SUPPLY 3880 TAIL 4000 LOAD 4120 Y 4240 ENB 4360 OUT 4480}

# Columns of nets that span channels. X and XA stay short and apart, and
# OUT keeps away from Y, whose coupling the inverter multiplies.
set column {OUT 220 Y 600 XA 880 X 1200 TAIL 2000 EN 2200 ENB 2400}

# ROWS
# Each device: type, source or drain net, gate net, the other net.
# A row: number, start, base (the diffusion bottom), channels, devices.
set rows {
    1 0 3360 sd1 g1 {
        inv_p       VDD Y OUT
        switch      VDD EN Y
        tail        Y PBIAS LOAD
        switch_wide LOAD ENB VDD
        tail        TAIL PBIAS SUPPLY
        tail        SUPPLY PBIAS TAIL
        tail        TAIL PBIAS SUPPLY
        switch_wide SUPPLY ENB VDD
        switch      ENB EN VDD
    }
    2 0 2060 sd2 g2 {
        tap         TAIL - -
        pair        TAIL TAIL TAIL
        pair        TAIL INP XA
        pair        TAIL INN X
        pair        X INN TAIL
        pair        XA INP TAIL
        pair        TAIL TAIL TAIL
        tap         TAIL - -
    }
    3 40 720 sd3 g3 {
        inv_n       VSS Y OUT
        stage       VSS X Y
        mirror      XA XA VSS
        mirror      VSS XA X
        mirror      X XA VSS
        mirror      VSS XA XA
        pull        X ENB VSS
        pull        ENB EN VSS
    }
}

source [file join [file dirname [info script]] drawing.tcl]

proc track_y {channel net} {
    global track rail
    if {[info exists rail($net)]} {
        return $rail($net)
    }
    return [dict get $track($channel) $net]
}

proc via1 {x y} {
    box values [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    sky130::via2_draw
}

# A pin: m1 stub of width 46 from the pin to its track, with a via there.
proc stub {channel net x y} {
    global reach
    set ty [track_y $channel $net]
    rect metal1 [expr {$x - 23}] [expr {min($y, $ty)}] [expr {$x + 23}] [expr {max($y, $ty)}]
    via1 $x $ty
    lappend reach($channel,$net) $x
}

# Vertical well tap of nsd, 200 high from base
proc well_tap {x base} {
    set y1 [expr {$base + 24}]
    set y2 [expr {$base + 176}]
    rect nsubdiff [expr {$x - 41}] $base [expr {$x + 41}] [expr {$base + 200}]
    rect nsubdiffcont [expr {$x - 17}] $y1 [expr {$x + 17}] $y2
    rect locali [expr {$x - 17}] [expr {$y1 - 16}] [expr {$x + 17}] [expr {$y2 + 16}]
    box values [expr {$x - 17}] $y1 [expr {$x + 17}] $y2
    sky130::mcon_draw vert
}

# Horizontal tap rail under a power track. The pins' own vias join its m1 to the
# m2 rail, so the rail carries no vias of its own.
proc rail_tap {kind x1 x2 y} {
    if {$kind eq "n"} {
        set diff nsubdiff
        set contact nsubdiffcont
    } else {
        set diff psubdiff
        set contact psubdiffcont
    }
    rect $diff [expr {$x1 - 24}] [expr {$y - 41}] [expr {$x2 + 24}] [expr {$y + 41}]
    rect $contact $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect locali [expr {$x1 - 16}] [expr {$y - 17}] [expr {$x2 + 16}] [expr {$y + 17}]
    box values $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    sky130::mcon_draw horz
    rect metal1 [expr {$x1 - 12}] [expr {$y - 30}] [expr {$x2 + 12}] [expr {$y + 30}]
    rect metal2 [expr {$x1 - 30}] [expr {$y - 50}] [expr {$x2 + 30}] [expr {$y + 50}]
}

# PLACEMENT AND STUBS
set gap 100
set right 0
set count 0
foreach {row start base sd_channel gate_channel devices} $rows {
    set cursor $start
    set left($row) 1e9
    foreach {type net_a net_gate net_b} $devices {
        if {$type eq "tap"} {
            set x [expr {$cursor + 80}]
            well_tap $x $base
            stub $sd_channel $net_a $x [expr {$base + 100}]
            set left($row) [expr {min($left($row), $x - 80)}]
            set cursor [expr {$x + 80 + $gap}]
            continue
        }
        lassign $geometry($type) offset bottom top gate half
        set x [expr {$cursor + $half}]
        set y [expr {$base - $bottom}]
        getcell odeum_comp_$type child 0 0 parent $x $y
        identify [format "D%02d" [incr count]]
        set middle [expr {$y + ($bottom + $top) / 2}]
        stub $sd_channel $net_a [expr {$x - $offset}] $middle
        stub $sd_channel $net_b [expr {$x + $offset}] $middle
        stub $gate_channel $net_gate $x [expr {$y + $gate}]
        set left($row) [expr {min($left($row), $x - $half)}]
        set cursor [expr {$x + $half + $gap}]
    }
    set right_edge($row) [expr {$cursor - $gap}]
    set right [expr {max($right, $right_edge($row))}]
}

# COLUMNS
set cell_right [expr {$right + 100}]
dict for {net x} $column {
    set ends {}
    foreach channel {sd3 g3 sd2 g2 g1 sd1} {
        if {[dict exists $track($channel) $net]} {
            set y [dict get $track($channel) $net]
            lappend reach($channel,$net) $x
            via2 $x $y
            lappend ends $y
        }
    }
    rect metal3 [expr {$x - 30}] [tcl::mathfunc::min {*}$ends] \
        [expr {$x + 30}] [tcl::mathfunc::max {*}$ends]
    set cell_right [expr {max($cell_right, $x + 100)}]
}

# TRACKS
# As high as the via pads, which leaves no notch between two vias of a net
foreach channel {sd3 g3 sd2 g2 g1 sd1} {
    foreach {net y} $track($channel) {
        set xs $reach($channel,$net)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$y - 40}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$y + 40}]
    }
}

# TAPS AND WELLS
rail_tap n [expr {$left(1) + 40}] [expr {$right_edge(1) - 40}] $rail(VDD)
rail_tap p 40 [expr {$cell_right - 40}] $rail(VSS)
rect nwell [expr {$left(1) - 60}] 3250 [expr {$right_edge(1) + 60}] [expr {$rail(VDD) + 110}]
rect nwell [expr {$left(2) - 40}] 1990 [expr {$right_edge(2) + 40}] 2370

# PORTS
set port_number 0
foreach {net layer x y} [list \
        INP metal2 [lindex $reach(g2,INP) 0] [dict get $track(g2) INP] \
        INN metal2 [lindex $reach(g2,INN) 0] [dict get $track(g2) INN] \
        OUT metal3 [dict get $column OUT] 300 \
        VDD metal2 [expr {$left(1) + 100}] $rail(VDD) \
        VSS metal2 100 $rail(VSS) \
        EN metal3 [dict get $column EN] 2000 \
        PBIAS metal2 [lindex $reach(g1,PBIAS) 0] [dict get $track(g1) PBIAS]] {
    box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
    label $net center $layer
    port make [incr port_number]
}

select top cell
writeall force
quit -noprompt
