# ============================================================================
#  signoff_figures.test -- verdicts and layout figures after make test
# ============================================================================
#
# scripts/signoff_figures.py on the reports of tests/cases/signoff_figures/,
# one folder a configuration, as signoff leaves them under build/signoff.
package require tcltest
namespace import -force tcltest::*

proc sf_py {} {
    if {[info exists ::env(PYTHON_EXE)]} { return $::env(PYTHON_EXE) }
    return python3
}

# Run the script on configurations of the cases; returns {exit-status lines}
proc sf_run {args} {
    global kt_root
    set cases [file join $kt_root tests cases signoff_figures]
    set rc [catch {exec [sf_py] [file join $kt_root scripts signoff_figures.py] $cases {*}$args 2>@1} out opts]
    regsub {\n?child process exited abnormally$} $out "" out
    set status 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $status [split [string trim $out] \n]]
}

# ---- figures ---------------------------------------------------------------
test signoff-figures-1.1 {a row met on the layout prints at its five corners; a failing and a schematic row do not} -body {
    sf_run good
} -result {0 {{---- signoff verdicts and the figures met on the layout} {SIGNOFF OPEN good} {  gain  mV  tt 54.1  ss 54.2  ff 54.3  sf 54.4  fs 54.5}}}
test signoff-figures-1.2 {rows met on the schematic only are no layout figure} -body {
    lrange [lindex [sf_run schematic] 1] 1 end
} -result {{SIGNOFF OPEN schematic} {  no row is met on the layout yet}}
test signoff-figures-1.3 {a spec check with nothing to judge says so} -body {
    lrange [lindex [sf_run nospec] 1] 1 end
} -result {{SIGNOFF PASS nospec} {  no spec row}}
test signoff-figures-1.4 {configurations print in the order given} -body {
    lmap l [lindex [sf_run schematic good] 1] { if {![string match SIGNOFF* $l]} continue; set l }
} -result {{SIGNOFF OPEN schematic} {SIGNOFF OPEN good}}

# ---- failures --------------------------------------------------------------
test signoff-figures-2.1 {a missing report fails, and the other configurations still print} -body {
    lassign [sf_run good nokit_config] status lines
    list $status [lindex $lines 1] [string match {signoff_figures: no report at *nokit_config*report.json} [lindex $lines end]]
} -result {1 {SIGNOFF OPEN good} 1}
test signoff-figures-2.2 {a report that is not JSON fails} -body {
    lassign [sf_run garbled] status lines
    list $status [string match {signoff_figures: can't read *} [lindex $lines end]]
} -result {1 1}
test signoff-figures-2.3 {a report without a verdict fails} -body {
    lassign [sf_run noverdict] status lines
    list $status [string match {*has no verdict} [lindex $lines end]]
} -result {1 1}
test signoff-figures-2.4 {a spec check that left no values table fails} -body {
    lassign [sf_run novalues] status lines
    list $status [string match {signoff_figures: no values table at *} [lindex $lines end]]
} -result {1 1}
test signoff-figures-2.5 {a values line of four fields fails} -body {
    lassign [sf_run shortline] status lines
    list $status [string match {*line 2: 4 fields, need 5} [lindex $lines end]]
} -result {1 1}
test signoff-figures-2.6 {a value that is not a number fails} -body {
    lassign [sf_run badvalue] status lines
    list $status [string match {*line 2: value 'fast' is not a number} [lindex $lines end]]
} -result {1 1}
test signoff-figures-2.7 {a layout row with no spec item fails} -body {
    lassign [sf_run orphan] status lines
    list $status [lindex $lines end]
} -result {1 {signoff_figures: orphan: row speed of the values table has no spec item}}
test signoff-figures-1.9 {a stretch row, named in a note and with no item, is no layout figure and no error} -body {
    sf_run stretch
} -result {0 {{---- signoff verdicts and the figures met on the layout} {SIGNOFF OPEN stretch} {  gain  mV  tt 54.1}}}
test signoff-figures-2.8 {a report whose checks are garbled fails} -body {
    lassign [sf_run badchecks] status lines
    list $status [string match {signoff_figures: badchecks: garbled report*} [lindex $lines end]]
} -result {1 1}
test signoff-figures-2.9 {no configuration at all fails} -body {
    global kt_root
    set rc [catch {exec [sf_py] [file join $kt_root scripts signoff_figures.py] [file join $kt_root tests cases signoff_figures]} out]
    list $rc [string match {*usage*} $out]
} -result {1 1}
