# Package index
package ifneeded mulcas 0.1 [list source [file join $dir mulcas.tcl]]
