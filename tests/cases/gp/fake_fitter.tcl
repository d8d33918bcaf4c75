# ============================================================================
#  fake_fitter.tcl -- test stand-in for sizing/fit.tcl
# ============================================================================
#
# Test stand-in for sizing/fit.tcl, for the refit loop of sizing/size.tcl:
# it takes fit.tcl's command line and writes, for the requested scope,
# device and ranges, the exact monomials of fits_made_up.tsv (so a refit
# changes the ranges and not the models). With -shift as its first
# argument it writes ranges 10 to 20 times above what was asked, which no
# solution can settle in. Rows are written at every corner asked for.
# Test code only.
set here [file dirname [file normalize [info script]]]
set shift 0
if {[lindex $argv 0] eq "-shift"} { set shift 1; set argv [lrange $argv 1 end] }
set o [dict create -scope all -devices {} -W {} -L {} -I {} -corners tt:27 -slope_corners {} -jobs 1 -out "" -work "" -points 6]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "fake_fitter: unknown option $k"; exit 2 }
    dict set o $k $v
}
set f [open [file join $here fits_made_up.tsv]]; set lines [split [read $f] \n]; close $f
set hdr ""; set rows {}
foreach l $lines {
    if {$l eq "" || [string index $l 0] eq "#"} continue
    if {$hdr eq ""} { set hdr [split $l \t]; continue }
    set d {}; foreach k $hdr v [split $l \t] { dict set d $k $v }
    lappend rows $d
}
# The rows that tests/cases/gp/corner_rows.tcl makes up, made here too
source [file join $here corner_rows.tcl]
foreach r $rows {
    if {[dict get $r quantity] ne "gds"} continue
    foreach q {gds_lo cgg} {
        lassign [dict get $corner_rows::made $q,[dict get $r device]] c eW eL eI
        lappend rows [dict merge $r [list quantity $q c $c eW $eW eL $eL eI $eI]]
    }
}
set out {}
foreach r $rows {
    # A refit: a transistor's scope, or the PNP's own rows (scope all).
    if {[dict get $o -scope] ne "all" || [dict get $o -devices] eq "pnp_05v5"} {
        if {[dict get $o -devices] eq "pnp_05v5" && [dict get $r device] ne "pnp_05v5"} continue
        if {[dict get $r device] ni [dict get $o -devices]} continue
        if {[dict get $r quantity] in {avt abeta ar rsh}} continue
        if {[dict get $o -scope] ne "all"} { dict set r scope [dict get $o -scope] }
        foreach {opt lo hi} {-W Wmin Wmax -L Lmin Lmax -I Imin Imax} {
            set rg [dict get $o $opt]
            if {$rg eq "" || [dict get $r $lo] eq "-"} continue
            lassign $rg a b
            if {$shift} { set a [expr {$b * 10}]; set b [expr {$b * 20}] }
            dict set r $lo $a
            dict set r $hi $b
        }
    }
    lappend out $r
}
# Every row at each corner asked for (the PNP also at each slope corner)
set corners [dict get $o -corners]
set expanded {}
foreach r $out {
    set cts $corners
    if {[dict get $r device] in {pnp_05v5 xhigh_po}} { set cts [lsort -unique [concat $cts [dict get $o -slope_corners]]] }
    foreach ct $cts {
        lassign [split $ct :] c t
        lappend expanded [dict merge $r [list corner $c temp $t]]
    }
}
set out $expanded
set f [open [dict get $o -out] w]
puts $f "# fake fit table (tests/cases/gp/fake_fitter.tcl)"
puts $f [join $hdr \t]
foreach r $out { puts $f [join [lmap k $hdr {dict get $r $k}] \t] }
close $f
