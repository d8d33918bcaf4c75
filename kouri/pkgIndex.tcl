# Tcl package index of kouri, the kouri-cells library of Magic layout
# primitives. Put the folder that holds kouri/ on auto_path, then
# 'package require kouri' inside Magic's Tcl.
package ifneeded kouri 0.1 [list source [file join $dir kouri.tcl]]
