package ifneeded odeum::figures 1.0 [list source [file join $dir figures.tcl]]
package ifneeded odeum::trim 1.0 [list source [file join $dir trim.tcl]]
package ifneeded odeum::cycles 1.0 [list source [file join $dir cycles.tcl]]
package ifneeded odeum::jitter 1.0 [list source [file join $dir jitter.tcl]]
