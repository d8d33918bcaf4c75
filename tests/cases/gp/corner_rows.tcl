# ============================================================================
#  corner_rows.tcl -- made-up fit tables with every corner row
# ============================================================================
#
# Test code. corner_rows::write SRC DST copies a made-up table (rows at tt,
# 27 C) and adds each row that gp::corner_needs names: the tt, 27 C row of
# its quantity at the new corner, and made-up monomials where the table has
# none (gds_lo twice gds, cgg 5.5 fF per um^2 of gate, sres 4kT at 27 C per
# kOhm). corner_rows::set_c TABLE DEVICE QUANTITY CT C changes one row's c.

namespace eval corner_rows {
    variable made {
        gds_lo,nfet_01v8 {0.1 0 -0.9 1.0}  gds_lo,pfet_01v8 {0.06 0 -0.9 1.0}
        cgg,nfet_01v8    {5.5 1 1 0}       cgg,pfet_01v8    {5.5 1 1 0}
        sres,xhigh_po    {1.6577e-17 0 0 0}
    }
}

proc corner_rows::write {src dst} {
    variable made
    set table [fit::read_table $src]
    set f [open $src]; set text [read $f]; close $f
    foreach {q devices cts} $::gp::corner_needs {
        foreach d $devices {
            foreach ct $cts {
                lassign [split $ct :] c t
                if {![catch {fit::lookup $table all $d $c $t $q}]} continue
                if {[catch {fit::lookup $table all $d tt 27 $q} row]} {
                    set row [fit::lookup $table all $d tt 27 [expr {$d eq "xhigh_po" ? "rsh" : "gds"}]]
                    lassign [dict get $made $q,$d] cc eW eL eI
                    set row [dict merge $row [list quantity $q c $cc eW $eW eL $eL eI $eI]]
                }
                set row [dict merge $row [list corner $c temp $t]]
                append text [join [lmap k $::fit::columns {dict get $row $k}] \t]\n
                lappend table $row
            }
        }
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $dst
}

# TABLE (rows as fit::read_table gives them) with the c of one row set.
proc corner_rows::set_c {table device quantity ct c} {
    lassign [split $ct :] corner temp
    set out {}
    set n 0
    foreach r $table {
        if {[dict get $r device] eq $device && [dict get $r quantity] eq $quantity
            && [dict get $r corner] eq $corner && [dict get $r temp] == $temp && [dict get $r scope] eq "all"} {
            dict set r c $c
            incr n
        }
        lappend out $r
    }
    if {$n != 1} { error "corner_rows: $n rows of $device $quantity at $ct" }
    return $out
}

# TABLE without one row.
proc corner_rows::drop {table device quantity ct} {
    lassign [split $ct :] corner temp
    set out {}
    foreach r $table {
        if {[dict get $r device] eq $device && [dict get $r quantity] eq $quantity
            && [dict get $r corner] eq $corner && [dict get $r temp] == $temp} continue
        lappend out $r
    }
    return $out
}
