# ============================================================================
#  bodies.test -- linear against whole res_xhigh_po body
# ============================================================================
#
# benches/bodies.tcl: the comparison on made-up rows (just inside and just
# past each limit, the worst in either order, garbled values), the linear
# body's text, and the known case on kc_bandgap at tt: VREF at 0, 27 and
# 100 C of the two bodies within 0.2 mV. The known case starts when this
# file is read and runs beside the other cases.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches bodies.tcl]

set bd_out [file normalize [file join $kt_out bodies]]
file delete -force $bd_out
file mkdir $bd_out

# Known case, started now
set bd_chan [open |[list [info nameofexecutable] [file join $kt_root benches bodies.tcl] \
    op tt [file join $bd_out op] 2>@1] r]

proc bd_known {} {
    global bd_chan bd_known
    if {[info exists bd_known]} { return $bd_known }
    set out [read $bd_chan]
    set status 0
    if {[catch {close $bd_chan} msg opts]} { set status 1 }
    set bd_known [list $status $out]
    return $bd_known
}

# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

test bodies-1.1 {vref 0.199 mV apart passes} -body {
    lindex [bodies::compare {{a vref_mv 600.199 600.000}}] 0
} -result 0
test bodies-1.2 {vref 0.201 mV apart fails, either sign} -body {
    list [lindex [bodies::compare {{a vref_mv 600.201 600.000}}] 0] \
        [lindex [bodies::compare {{a vref_mv 600.000 600.201}}] 0]
} -result {1 1}
test bodies-1.3 {tc 0.49 ppm/C passes, 0.51 fails} -body {
    list [lindex [bodies::compare {{a tc_ppm 24.49 24.00}}] 0] \
        [lindex [bodies::compare {{a tc_ppm 24.00 24.51}}] 0]
} -result {0 1}
test bodies-1.4 {vdd_min one 10 mV step apart fails, equal passes} -body {
    list [lindex [bodies::compare {{a vdd_min_v 1.12 1.12}}] 0] \
        [lindex [bodies::compare {{a vdd_min_v 1.13 1.12}}] 0]
} -result {0 1}
test bodies-1.5 {the worst row is named, first or last} -body {
    set r1 [bodies::compare {{a vref_mv 600.25 600.0} {b vref_mv 600.1 600.0}}]
    set r2 [bodies::compare {{b vref_mv 600.1 600.0} {a vref_mv 600.25 600.0}}]
    list [lindex $r1 0] [lindex $r2 0] \
        [string match "FAIL vref_mv: worst difference +0.25 at a,*" [lindex $r1 1 end]] \
        [string match "FAIL vref_mv: worst difference +0.25 at a,*" [lindex $r2 1 end]]
} -result {1 1 1 1}
test bodies-1.6 {a garbled value, an unknown figure or no rows fails} -body {
    list [lindex [bodies::compare {{a vref_mv 600.x 600.0}}] 0] \
        [lindex [bodies::compare {{a vref_v 0.6 0.6}}] 0] \
        [lindex [bodies::compare {}] 0]
} -result {1 1 1}
test bodies-1.7 {an unknown mode or corner stops with an error} -body {
    list [catch {bodies::main {loop}}] [catch {bodies::main {op nokit /nowhere}} msg] $msg
} -result {1 1 {bodies: unknown corner 'nokit' (known: tt ss ff sf fs)}}

# ----------------------------------------------------------------------------
#  The linear body
# ----------------------------------------------------------------------------

test bodies-2.1 {the linear body has no expression of node voltages, the whole one has} -body {
    set lin [kit::xhigh_po -voltage 0]
    set whole [kit::xhigh_po -voltage 1]
    list [regexp {(?n)^rbody t1 t2 r = \{rbody\}$} $lin] [string match "*v(t1,t2)*" $lin] \
        [string match "*v(t1,t2)*" $whole] [regexp {(?n)^\+ tc1 = \{.*\} noisy = 1$} $lin]
} -result {1 0 1 1}
test bodies-2.2 {-voltage takes 0 or 1 only} -body {
    list [catch {kit::xhigh_po -voltage 2} m1] $m1 [catch {kit::xhigh_po -voltage} m2] $m2
} -result {1 {kit::xhigh_po: -voltage is 0 or 1, not '2'} 1 {kit::xhigh_po: options come in pairs}}

# ----------------------------------------------------------------------------
#  Known case on kc_bandgap
# ----------------------------------------------------------------------------

test bodies-3.1 {kc_bandgap at tt: the bodies' VREF within 0.2 mV at 0, 27 and 100 C} -body {
    lassign [bd_known] status out
    list $status [regexp -all -line {^tt (0|27|100) C +vref_mv +linear} $out] \
        [regexp -line {^PASS vref_mv: worst difference} $out]
} -result {0 3 1}
