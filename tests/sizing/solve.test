# Tests of sizing/solve.py: geometric programs in tests/cases/gp/*.json are
# solved with the project's virtual environment, build/venv; without it every
# test here fails (none is skipped). The expected optima are worked by hand
# in the comments. Each margin is ten times the solver's tolerance or more,
# so that another host's rounding cannot move a case across it.
package require tcltest
namespace import -force tcltest::*

proc gp_python {} {
    global kt_root
    return [file join $kt_root build venv bin python]
}
proc gp_dir {} {
    global kt_out
    set d [file join $kt_out gp]
    file mkdir $d
    return $d
}
proc gp_result {name} {
    return [file join [gp_dir] $name.result.json]
}
# Run the solver on PROBLEM, writing RESULT; returns {exit-status
# result-exists last-stderr-line}. An exec that cannot start the
# interpreter gives status -1.
proc gp_run {problem result args} {
    global kt_root
    set rc [catch {exec [gp_python] [file join $kt_root sizing solve.py] \
        $problem $result {*}$args} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set status [lindex $ec 2]
        } elseif {[lindex $ec 0] ne "NONE"} {
            set status -1
        }
    }
    return [list $status [file exists $result] [lindex [split [string trim $out] \n] end]]
}
# Solve tests/cases/gp/CASE.json; a stale result is removed first.
proc gp_case {name} {
    global kt_root
    set result [gp_result $name]
    file delete $result
    return [gp_run [file join $kt_root tests cases gp $name.json] $result]
}
# A value of the result of CASE, found by the keys given, as JSON text.
proc gp_field {name args} {
    exec [gp_python] -c {
import json, sys
v = json.load(open(sys.argv[1]))
for k in sys.argv[2:]:
    v = v[k]
print(json.dumps(v, sort_keys=True))
} [gp_result $name] {*}$args
}
proc gp_keys {name} {
    exec [gp_python] -c {
import json, sys
print(" ".join(sorted(json.load(open(sys.argv[1])))))
} [gp_result $name]
}
# 1 if A is within relative REL of B. An answer of the retry is good to
# about RETRY_TOL (1e-6) only, so values are held at ten times that.
proc near {a b {rel 1e-5}} {
    expr {abs($a - $b) <= $rel * abs($b)}
}

test solve-0.1 {the project's virtual environment has the solver's packages} -body {
    exec [gp_python] -c {import cvxpy, clarabel; print(cvxpy.__version__, clarabel.__version__)}
} -result {1.9.3 0.11.1}

# The box: maximize V = h w d subject to 2 (h w + h d) <= 600, w d <= 200,
# 0.5 <= h/w <= 2, 2 <= d/w <= 4. By hand: the wall gives h <= 300/(w + d),
# so V <= 300 w d/(w + d) = 300/(1/w + 1/d), which grows with w and d.
# With P = w d <= 200 and d = P/w >= 2 w, i.e. w <= sqrt(P/2), the sum
# 1/w + w/P falls until w = sqrt(P) and is least at the bound w = sqrt(P/2),
# where it is 3/sqrt(2 P) >= 3/20. So V <= 300 * 20/3 = 2000, reached at
# w = 10, d = 20, h = 300/30 = 10, where h/w = 1 lies inside [0.5, 2].
# Binding: wall, floor, d_min; slack: h_min (0.5 w/h = 0.5), h_max
# (h/(2 w) = 0.5), d_max (d/(4 w) = 0.5).
test solve-1.1 {the box is optimal, exit 0, with a result} -body {
    gp_case box
} -result {0 1 {}}
test solve-1.2 {the box's volume is 2000 and h, w, d are 10, 10, 20 (by hand)} -body {
    list [near [gp_field box objective] 2000] [near [gp_field box variables h] 10] \
        [near [gp_field box variables w] 10] [near [gp_field box variables d] 20]
} -result {1 1 1 1}
test solve-1.3 {wall, floor and d_min bind; the ratio bounds at 0.5 do not} -body {
    lmap c {wall floor d_min h_min h_max d_max} {gp_field box constraints $c binds}
} -result {true true true false false false}
test solve-1.4 {the slack ratios are 0.5 (by hand)} -body {
    lmap c {h_min h_max d_max} {near [gp_field box constraints $c ratio] 0.5}
} -result {1 1 1}
test solve-1.5 {the result names the solver and the cvxpy version and times the solve} -body {
    list [gp_field box solver] [gp_field box cvxpy] [expr {[gp_field box solve_seconds] > 0}]
} -result {{"CLARABEL"} {"1.9.3"} 1}

# minimize x subject to 4/x <= 1 and x <= 10: x = 4 by hand; lo binds,
# hi has ratio 0.4.
test solve-2.1 {one variable: x = 4, exit 0} -body {
    list [gp_case one_var] [near [gp_field one_var variables x] 4] [near [gp_field one_var objective] 4]
} -result {{0 1 {}} 1 1}
test solve-2.2 {one variable: 4/x <= 1 binds, x <= 10 is slack at ratio 0.4} -body {
    list [gp_field one_var constraints lo binds] [gp_field one_var constraints hi binds] \
        [near [gp_field one_var constraints hi ratio] 0.4] \
        [near [gp_field one_var constraints hi lhs] 4] [gp_field one_var constraints hi rhs]
} -result {true false 1 1 10.0}
# "binds" is lhs/rhs >= 1 - 1e-3. With x = 4 and x <= 4.006 the ratio is
# 0.998502 (not binding); with x <= 4.002 it is 0.999500 (binding). Either
# ratio is 5e-4 from the threshold, 500 times the retry's tolerance.
test solve-2.3 {a ratio of 0.9985, just past 1 - 1e-3, is reported not binding} -body {
    list [gp_case bind_slack] [gp_field bind_slack constraints hi binds]
} -result {{0 1 {}} false}
test solve-2.4 {a ratio of 0.9995, inside 1 - 1e-3, is reported binding} -body {
    list [gp_case bind_binds] [gp_field bind_binds constraints hi binds]
} -result {{0 1 {}} true}

# minimize x subject to x = 2 y and y >= 3: without the equality x would
# fall to 0; with it y = 3, x = 6 by hand.
test solve-3.1 {an equality monomial constraint is honoured: x = 6, y = 3} -body {
    list [gp_case equality] [near [gp_field equality variables x] 6] \
        [near [gp_field equality variables y] 3] \
        [near [gp_field equality constraints tie ratio] 1] [gp_field equality constraints tie binds]
} -result {{0 1 {}} 1 1 1 true}

test solve-4.1 {x >= 2 and x <= 1 is infeasible: exit 0, status infeasible} -body {
    list [gp_case infeasible] [gp_field infeasible status]
} -result {{0 1 {}} {"infeasible"}}
test solve-4.2 {an infeasible result carries no value at all} -body {
    gp_keys infeasible
} -result {cvxpy name retried solve_seconds solver status}
test solve-4.3 {maximize x with x >= 1 alone is unbounded: exit 1, no result} -body {
    gp_case unbounded
} -result {1 0 {solve.py: * no definite answer: the solver status is 'unbounded'}} -match glob

# Just past a limit: x <= 1 with x >= 1.001 has no point; with x >= 0.999
# the largest x is 1. The 1e-3 apart is ten times CHECK_TOL (1e-4), the
# most by which solve.py lets a returned point break a constraint.
test solve-5.1 {x <= 1 and 1.001/x <= 1 is infeasible} -body {
    list [gp_case limit_past] [gp_field limit_past status] [gp_keys limit_past]
} -result {{0 1 {}} {"infeasible"} {cvxpy name retried solve_seconds solver status}}
test solve-5.2 {x <= 1 and 0.999/x <= 1 is optimal at x = 1} -body {
    list [gp_case limit_inside] [gp_field limit_inside status] [near [gp_field limit_inside variables x] 1] \
        [near [gp_field limit_inside constraints lo ratio] 0.999]
} -result {{0 1 {}} {"optimal"} 1 1}
# inaccurate.json is a round of the 3 x 3 NMOS program that sizing/size.tcl
# wrote in a run here. In the order written Clarabel stopped on it at
# "almost solved" (gap 2e-7 against its 1e-8); with its constraints and
# terms shuffled (eleven orders) it solved at the default gap, so whether
# it stalls is a matter of rounding, which differs between hosts. The case
# caps the first attempt at 5 iterations (first_iteration_limit), where
# the gap is still near 2 against the default stop of 1e-8, so the retry
# runs on every host; it ended optimal in each of 32 orders.
test solve-5.3 {a program whose first attempt stops at its input's iteration limit is solved on the retry, once} -body {
    list [gp_case inaccurate] [gp_field inaccurate status] [gp_field inaccurate retried] \
        [expr {abs([gp_field inaccurate objective] / 13754.6 - 1) < 1e-3}]
} -result {{0 1 {}} {"optimal"} true 1}
test solve-5.4 {a program solved at once is not retried} -body {
    list [gp_case limit_inside] [gp_field limit_inside retried]
} -result {{0 1 {}} false}

# first_iteration_limit takes 1 to 200 (Clarabel's own limit). The box
# needed 8 iterations here: at 1 its first attempt stops and the retry
# solves it; at 200 the first attempt does.
test solve-5.5 {first_iteration_limit 1 (the least): the box is retried and solved, volume 2000 by hand} -body {
    list [gp_case box_first_1] [gp_field box_first_1 status] [gp_field box_first_1 retried] \
        [near [gp_field box_first_1 objective] 2000]
} -result {{0 1 {}} {"optimal"} true 1}
test solve-5.6 {first_iteration_limit 200 (the most): the box is solved at once, volume 2000} -body {
    list [gp_case box_first_200] [gp_field box_first_200 status] [gp_field box_first_200 retried] \
        [near [gp_field box_first_200 objective] 2000]
} -result {{0 1 {}} {"optimal"} false 1}

# Garbled inputs: exit 2, a message, no result.
foreach {id name message} {
    6.1  bad_json         {*is not valid JSON*}
    6.2  bad_c_zero       {*c must be a positive finite number, got 0}
    6.3  bad_c_negative   {*c must be a positive finite number, got -1}
    6.4  bad_c_infinite   {*c must be a positive finite number, got inf}
    6.5  bad_c_string     {*c must be a positive finite number, got '4'}
    6.6  bad_e_nan        {*NaN is not a number JSON allows}
    6.7  bad_e_infinite   {*exponent of x must be a finite number, got -inf}
    6.8  bad_undeclared   {*variable 'y' is not declared}
    6.9  bad_unused       {*variables declared but never used: y}
    6.10 bad_le_posy_rhs  {*constraint lo: rhs must be a monomial, it has 2 terms}
    6.11 bad_eq_posy      {*constraint tie: an eq needs monomials on both sides, lhs has 2 terms}
    6.12 bad_duplicate_name {*duplicate name 'lo'}
    6.13 bad_unknown_kind {*unknown kind 'ge'*}
    6.14 bad_unknown_key  {*unknown key(s) 'weight'}
    6.15 bad_unknown_sense {*unknown sense 'minimise'*}
    6.16 bad_max_posy     {*only a monomial can be maximized, this has 2 terms}
    6.17 bad_no_constraints {*constraints: expected a non-empty list}
    6.18 bad_duplicate_key {*duplicate key 'kind'*}
    6.22 bad_first_zero   {*first_iteration_limit must be a whole number from 1 to 200, got 0}
    6.23 bad_first_negative {*first_iteration_limit must be a whole number from 1 to 200, got -3}
    6.24 bad_first_201    {*first_iteration_limit must be a whole number from 1 to 200, got 201}
    6.25 bad_first_fraction {*first_iteration_limit must be a whole number from 1 to 200, got 2.5}
    6.26 bad_first_float  {*first_iteration_limit must be a whole number from 1 to 200, got 10.0}
    6.27 bad_first_string {*first_iteration_limit must be a whole number from 1 to 200, got '5'}
    6.28 bad_first_bool   {*first_iteration_limit must be a whole number from 1 to 200, got True}
} {
    test solve-$id "$name: exit 2, no result" -body [list gp_case $name] \
        -match glob -result [list 2 0 $message]
}
test solve-6.19 {a missing problem file: exit 2, no result} -body {
    gp_run [file join [gp_dir] no_such.json] [gp_result missing]
} -match glob -result {2 0 {*cannot read the problem: No such file or directory}}
test solve-6.20 {a wrong argument count: exit 2} -body {
    gp_run [file join [gp_dir] no_such.json] [gp_result extra] extra
} -match glob -result {2 0 {usage: solve.py PROBLEM.json RESULT.json}}
test solve-6.21 {a failed run removes a stale result and leaves no temporary file} -body {
    set r [gp_result bad_c_zero]
    set f [open $r w]; puts $f {{"status": "optimal"}}; close $f
    list [gp_run [file join $::kt_root tests cases gp bad_c_zero.json] $r] [file exists $r] \
        [glob -nocomplain -directory [gp_dir] .solve-*]
} -match glob -result {{2 0 *} 0 {}}
