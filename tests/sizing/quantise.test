# ============================================================================
#  quantise.test -- layout counts and their bands, on made-up fits
# ============================================================================
#
# sizing/quantise.tcl on a continuous solution of the made-up fit table
# (tests/cases/gp/fits_made_up.tsv with every corner row), solved here by
# sizing/size.tcl for the 3 x 3 NMOS program.
package require tcltest
namespace import -force tcltest::*
set gpcases [file join $kt_root tests cases gp]
set py [file join $kt_root build venv bin python]
set qdir [file join $kt_out quantise]
file delete -force $qdir
file mkdir $qdir

source [file join $kt_root sizing quantise.tcl]
source [file join $gpcases corner_rows.tcl]
set qtable [corner_rows::write [file join $gpcases fits_made_up.tsv] [file join $qdir fits_made_up.tsv]]

# The continuous solution and its final fit table
set rc [catch {exec tclsh [file join $kt_root sizing size.tcl] -fits $qtable \
    -fitter [list tclsh [file join $gpcases fake_fitter.tcl]] -programs 3x3:nmos \
    -work [file join $qdir size] -python $py -report [file join $qdir size.md] \
    -solution [file join $qdir solution.tcl] 2>@1} qsize]
set qsol [file join $qdir solution.tcl]
set qfits [file join $qdir size 3x3_nmos fits_final.tsv]

# Run quantise.tcl; returns {exit-status output dir}.
proc quantise_run {name args} {
    global kt_root qdir py qsol qfits
    set dir [file join $qdir $name]
    file delete -force $dir
    file mkdir $dir
    set rc [catch {exec tclsh [file join $kt_root sizing quantise.tcl] -fits $qfits -solution $qsol \
        -out [file join $dir sizes.tcl] -report [file join $dir quantise.md] -work [file join $dir work] \
        -python $py -arrays [file join $kt_root sizing pnp_arrays.tsv] {*}$args 2>@1} out opts]
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status $out $dir]
}

# gp's state (fits, D, the parameters) at the continuous point
proc quantise_state {} {
    global qsol qfits kt_root
    unset -nocomplain ::kc_bandgap_sizes
    uplevel #0 [list source $qsol]
    set p [gp::params {i_max=19.5}]
    dict set p array 3x3
    dict set p ota nmos
    gp::build [fit::read_table $qfits] $p area $::kc_bandgap_sizes [gp::arrays [file join $kt_root sizing pnp_arrays.tsv]]
    return $::kc_bandgap_sizes
}

test quantise-0.1 {the continuous 3 x 3 NMOS solution of the made-up table exists} -body {
    list $rc [file exists $qsol] [file exists $qfits]
} -result {0 1 1}

# ---- bands -------------------------------------------------------------------

proc inside {pt} {
    set b [quantise::bands $pt [quantise::params {}]]
    return [list [lindex [dict get $b tc] 3] [lindex [dict get $b vref] 3] [lindex [dict get $b drain] 3]]
}
test quantise-1.1 {a point inside every band, near each edge, is inside} -setup { quantise_state } -body {
    list [inside {tc 1.0059 vref 0.6059 drain 0.0299}] [inside {tc 0.9941 vref 0.5941 drain -0.0299}]
} -result {{1 1 1} {1 1 1}}
test quantise-1.2 {just past each edge of each band, that band alone is outside} -setup { quantise_state } -body {
    list [inside {tc 1.0061 vref 0.6 drain 0}] [inside {tc 0.9939 vref 0.6 drain 0}] \
        [inside {tc 1 vref 0.6061 drain 0}] [inside {tc 1 vref 0.5939 drain 0}] \
        [inside {tc 1 vref 0.6 drain 0.0301}] [inside {tc 1 vref 0.6 drain -0.0301}]
} -result {{0 1 1} {0 1 1} {1 0 1} {1 0 1} {1 1 0} {1 1 0}}
test quantise-1.3 {the worst share of a band is the largest of the three, in either order} -setup { quantise_state } -body {
    set q [quantise::params {}]
    list [format %.3f [dict get [quantise::bands {tc 1.003 vref 0.6 drain 0.006} $q] worst]] \
        [format %.3f [dict get [quantise::bands {tc 1.0012 vref 0.6 drain 0.015} $q] worst]]
} -result {0.500 0.500}

# ---- count choices through the program ----------------------------------------

# The best count choice of the enumeration, then the same choice with one
# more unit of R3b (VREF some 5 % high) or of R_ab (the TC ratio some 3 %
# off): the program with the counts fixed holds the first and not the others.
test quantise-2.1 {a choice inside the bands is feasible; one unit more of R3b or of R_ab is not} -setup {
    set sol [quantise_state]
    set q [quantise::params {}]
    set cands [quantise::enumerate $sol $q]
    set o [dict create work [file join $qdir resolve] python $py fitter [list tclsh [file join $gpcases fake_fitter.tcl]] \
        jobs 1 rounds 0 local 0 iterations 25 arrays [gp::arrays [file join $kt_root sizing pnp_arrays.tsv]]]
    set table [fit::read_table $qfits]
    set p [dict merge [gp::params {i_max=19.5}] {array 3x3 ota nmos}]
} -body {
    set best [lindex $cands 0]
    set r0 [quantise::resolve good $table $p $sol $best $q $o]
    set up3 $best
    dict set up3 counts R3b [expr {[dict get $best counts R3b] + 1}]
    dict set up3 counts R3 [expr {[dict get $best counts R3] + 1}]
    set r1 [quantise::resolve r3b_up $table $p $sol $up3 $q $o]
    set upab $best
    dict set upab counts Rab [expr {[dict get $best counts Rab] + 1}]
    dict set upab counts Rb [expr {[dict get $best counts Rb] + 1}]
    set r2 [quantise::resolve rab_up $table $p $sol $upab $q $o]
    list [expr {[llength $cands] > 0}] [dict get $r0 status] [dict get $r1 status] [dict get $r2 status]
} -result {1 optimal infeasible infeasible}

test quantise-2.2 {the whole run writes integer counts and equal units, and the report} -body {
    lassign [quantise_run whole -set candidates=2] st out dir
    unset -nocomplain kc_bandgap_sizes
    source [file join $dir sizes.tcl]
    set s $kc_bandgap_sizes
    set ints [lmap {k v} [dict get $s res] { string is integer -strict $v }]
    set units [lmap {k v} [dict get $s mos] { expr {[string is integer -strict [lindex $v 3]] && [lindex $v 3] >= 1} }]
    set f [open [file join $dir quantise.md]]; set md [read $f]; close $f
    list $st [lsort -unique $ints] [lsort -unique $units] [regexp {Generated by sizing/quantise.tcl} $md] \
        [regexp {\| optimal \|} $md] [expr {[lindex [dict get $s mim] 1 0] <= 30}]
} -result {0 1 1 1 1 1}

# ---- no choice -----------------------------------------------------------------

test quantise-3.1 {a design that no count choice makes feasible comes back infeasible: exit 3, no sizes} -body {
    lassign [quantise_run none -set vref_band=1e-9] st out dir
    set f [open [file join $dir quantise.md]]; set md [read $f]; close $f
    list $st [file exists [file join $dir sizes.tcl]] [regexp {No count choice is feasible} $md]
} -result {3 0 1}

# ---- bad input -----------------------------------------------------------------

test quantise-4.1 {a missing fit table fails, nothing written} -body {
    lassign [quantise_run nofits -fits [file join $qdir no_such.tsv]] st out dir
    list $st [string match "*no fit table*" $out] [file exists [file join $dir sizes.tcl]]
} -result {1 1 0}
test quantise-4.2 {a missing continuous solution fails} -body {
    lassign [quantise_run nosol -solution [file join $qdir no_such.tcl]] st out dir
    list $st [string match "*no continuous solution*" $out]
} -result {1 1}
test quantise-4.3 {an unknown or non-numeric setting fails} -body {
    lassign [quantise_run badset -set no_such=1] st1 out1 dir
    lassign [quantise_run badnum -set tc_band=wide] st2 out2 dir
    list $st1 [string match "*unknown setting*" $out1] $st2 [string match "*not a positive number*" $out2]
} -result {1 1 1 1}
test quantise-4.4 {a solution without the continuous sizes fails} -body {
    set bad [file join $qdir bad_solution.tcl]
    set f [open $bad w]; puts $f "set kc_bandgap_sizes {array 3x3 ota nmos}"; close $f
    lassign [quantise_run badsol -solution $bad] st out dir
    list $st [string match "*has no I_Q*" $out]
} -result {1 1}

