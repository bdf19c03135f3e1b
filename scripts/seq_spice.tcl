# tclsh scripts/seq_spice.tcl build/odeum_seq.v build/odeum_seq.spice

proc read_subckt_ports {path} {
  set ports [dict create]
  set handle [open $path]
  set text [read $handle]
  close $handle
  # Continuation lines start with +
  regsub -all {\n\+} $text { } text
  foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest]} {
      dict set ports $name [regexp -all -inline {\S+} $rest]
    }
  }
  return $ports
}

proc net_name {token} {
  set token [string trim $token]
  if {$token eq "1'h0" || $token eq "1'b0"} { error "constant net $token left in netlist" }
  if {$token eq "1'h1" || $token eq "1'b1"} { error "constant net $token left in netlist" }
  regsub {^\\} $token {} token
  regsub -all {[\[\]]} $token {_} token
  regsub -all {[^A-Za-z0-9_]} $token {_} token
  return [string toupper $token]
}

lassign $argv verilog_path spice_path
if {$spice_path eq ""} { error "usage: seq_spice.tcl NETLIST.v OUT.spice" }
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set cell_ports [read_subckt_ports $library]
set supplies {VPWR VDDD VPB VDDD VGND VSS VNB VSS}

set handle [open $verilog_path]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text

if {![regexp {module\s+(\w+)\s*\(([^)]*)\);} $text -> module port_list]} {
  error "no module header in $verilog_path"
}
set ports {}
foreach port [split $port_list ,] { lappend ports [net_name $port] }

# CELL INSTANCES
set instances {}
foreach {whole cell instance body} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\);} $text] {
  if {![dict exists $cell_ports $cell]} { error "cell $cell not in the kit's SPICE library" }
  set pins [dict create]
  foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^)]*)\)} $body] {
    dict set pins $pin [net_name $net]
  }
  set nodes {}
  foreach pin [dict get $cell_ports $cell] {
    if {[dict exists $pins $pin]} {
      lappend nodes [dict get $pins $pin]
    } elseif {[dict exists $supplies $pin]} {
      lappend nodes [dict get $supplies $pin]
    } else {
      error "$instance: pin $pin of $cell is not connected"
    }
  }
  lappend instances "X[net_name $instance] [join $nodes] $cell"
}
if {[llength $instances] == 0} { error "no cells found in $verilog_path" }

# ASSIGNS
# Yosys leaves a plain assign where an output is another net; a zero-volt source would be ideal, so refuse.
if {[regexp {assign\s} $text]} { error "assign statement left in $verilog_path" }

set out [open $spice_path w]
puts $out "* odeum_seq on sky130_fd_sc_hd, written by scripts/seq_spice.tcl from $verilog_path"
puts $out ".subckt $module [join $ports] VDDD VSS"
foreach line $instances { puts $out $line }
puts $out ".ends $module"
close $out
puts "[llength $instances] cells written to $spice_path"
