# ============================================================================
#  arrays.tcl -- reads the table of drawn PNP arrays
# ============================================================================

namespace eval pnp_arrays {
    variable header {array rows cols N width_um height_um area_um2}
}

# Rows of sizing/pnp_arrays.tsv (or a table like it) as dicts keyed by the
# header. Comment lines are the generator's note; any other line that is
# not a full row of positive numbers with N = rows x cols - 1 fails.
proc pnp_arrays::rows {path} {
    variable header
    set name [file tail $path]
    if {![file readable $path]} { error "pnp_arrays: no table of drawn PNP arrays at $name" }
    set f [open $path r]; set lines [split [read $f] \n]; close $f
    set rows {}
    set seen 0
    set n 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set cells [split $l \t]
        if {!$seen} {
            if {$cells ne $header} { error "pnp_arrays: $name line $n: header is not '$header'" }
            set seen 1
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "pnp_arrays: $name line $n: [llength $cells] columns, need [llength $header]"
        }
        foreach x [lrange $cells 1 end] {
            if {![string is double -strict $x] || !($x > 0)} {
                error "pnp_arrays: $name line $n: '$x' is not a positive number"
            }
        }
        set row [dict create]
        foreach k $header x $cells { dict set row $k $x }
        if {[dict get $row N] != [dict get $row rows] * [dict get $row cols] - 1} {
            error "pnp_arrays: $name line $n: N = [dict get $row N] is not rows x cols - 1"
        }
        lappend rows $row
    }
    if {!$seen} { error "pnp_arrays: $name has no header line" }
    return $rows
}
