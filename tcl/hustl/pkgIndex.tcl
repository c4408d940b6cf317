# ----------------------------------------------------------------
# pkgIndex.tcl   package index of the hustl Tcl package
# ----------------------------------------------------------------
package ifneeded hustl 0.1 [list source [file join $dir hustl.tcl]]
