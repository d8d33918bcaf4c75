# ============================================================================
#  hazard.tcl -- start-up of kc_bandgap over mismatch samples
# ============================================================================
#
#   tclsh benches/hazard.tcl ?-jobs N? DIR
#
# Runs the startup bench (benches/startup.tcl) on kc_bandgap's schematic
# for each fixed-seed mismatch sample at each corner, temperature and
# ramp below, at most N runs at once (default 2), each in its own folder
# under DIR/runs. The header of a run is the one signoff writes for a
# sample: the corner's mismatch section (kit::head CORNER -mismatch 1),
# then .option seed, .temp, .param vdd and .param ramp_us. Writes
# DIR/hazard.tsv, a row every run, and DIR/hazard.md, the summary.
# Every run must start: exit status 1 when one does not (a void of any
# kind counts so), 0 when all started.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval hazard {
    variable script   [file join [file dirname [file normalize [info script]]] startup.tcl]

    variable corners  {tt ss ff sf fs}
    variable temps    {0 100}         ;# C
    variable ramps    {1 1000}        ;# us
    variable seeds    30              ;# seeds 1 .. seeds
    variable vdd      1.8             ;# V

    # Runs in flight and their records
    variable queue    {}
    variable running  0
    variable records  {}
    variable done     0
}

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

# Name of a run's folder
proc hazard::name {corner temp ramp seed} {
    return [format "%s_%s_%s_s%02d" $corner $temp $ramp $seed]
}

# Every run as {corner temp ramp seed}, corner by corner
proc hazard::plan {} {
    variable corners
    variable temps
    variable ramps
    variable seeds
    set out {}
    foreach corner $corners {
        foreach temp $temps {
            foreach ramp $ramps {
                for {set seed 1} {$seed <= $seeds} {incr seed} {
                    lappend out [list $corner $temp $ramp $seed]
                }
            }
        }
    }
    return $out
}

# Header of a mismatch sample, as signoff writes it
proc hazard::header {path corner temp ramp seed} {
    variable vdd
    set f [open $path w]
    puts -nonewline $f [kit::head $corner -body "" -mismatch 1]
    puts $f ".option seed=$seed\n.temp $temp\n.param vdd=$vdd\n.param ramp_us=$ramp"
    close $f
    return $path
}

# Starts the bench on run {corner temp ramp seed} in dir/runs
proc hazard::launch {dir netlist run jobs} {
    variable script
    variable running
    variable vdd
    lassign $run corner temp ramp seed
    set folder [file join $dir runs [name {*}$run]]
    file delete -force $folder
    file mkdir $folder
    set header [header [file join $folder header.spice] {*}$run]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $folder \
        SIGNOFF_CORNER $corner SIGNOFF_PROCESS $corner SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp \
        SIGNOFF_SEED $seed SIGNOFF_RAMP_US $ramp]
    try {
        set chan [open |[list [info nameofexecutable] $script 2>@1] r]
    } finally {
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    fconfigure $chan -blocking 0
    fileevent $chan readable [list hazard::collect $dir $netlist $jobs $run $chan ""]
    incr running
}

# Reads a run's output; at its end records it and starts the next run
proc hazard::collect {dir netlist jobs run chan text} {
    variable running
    variable records
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list hazard::collect $dir $netlist $jobs $run $chan $text]
        return
    }
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set folder [file join $dir runs [name {*}$run]]
    runs::write_lines [file join $folder output.txt] [split [string trimright $text \n] \n]
    lappend records [list {*}$run {*}[outcome $status $text] [last_vref $folder]]
    incr running -1
    start $dir $netlist $jobs
}

# Starts runs from the queue until jobs are in flight. A run that can't
# be started is recorded as not started, with the reason.
proc hazard::start {dir netlist jobs} {
    variable queue
    variable running
    variable records
    variable done
    while {$running < $jobs && [llength $queue]} {
        set run [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {launch $dir $netlist $run $jobs} err]} {
            lappend records [list {*}$run 0 - "could not start the bench: $err" -]
        }
    }
    if {!$running && ![llength $queue]} { set done 1 }
}

# {started t_settle_us reason} of a run's exit status and output:
# started 1 only with status 0 and exactly one 't_settle_us = number';
# reason the guard lines and the void line
proc hazard::outcome {status text} {
    set lines [split [string trim $text] \n]
    set hits [regexp -all -inline -line {^t_settle_us = (\S+)$} $text]
    if {$status == 0 && [llength $hits] == 2 && [bandgap::is_number [lindex $hits 1]]} {
        return [list 1 [lindex $hits 1] ""]
    }
    set reason [join [lsearch -all -inline -regexp $lines {^guard failed:|void:}] " | "]
    if {$reason eq ""} { set reason [lindex $lines end] }
    if {$reason eq ""} { set reason "no output" }
    if {$status == 0} { set reason "exit status 0 without a single figure: $reason" }
    return [list 0 - $reason]
}

# VREF at the last row of a run's transient, V, or "-" when its table
# can't be read
proc hazard::last_vref {folder} {
    if {[catch {bandgap::read_table [file join $folder ramp_tran.txt] {bg_vref bg_vdd bg_gate} time} rows]} {
        return -
    }
    return [format %.5f [lindex $rows end 1]]
}

# ----------------------------------------------------------------------------
#  Summary
# ----------------------------------------------------------------------------

# Records {corner temp ramp seed started t_settle_us reason vref_end} in plan
# order. Returns {runs started corners}: corners a dict corner -> {runs
# started slowest where}, slowest the greatest t_settle_us of the runs
# that started ("" when none) and where its temp, ramp and seed.
proc hazard::summarize {records} {
    set runs 0
    set started 0
    set corners [dict create]
    foreach r $records {
        lassign $r corner temp ramp seed ok settle
        incr runs
        if {![dict exists $corners $corner]} { dict set corners $corner [list 0 0 "" ""] }
        lassign [dict get $corners $corner] n s slowest where
        incr n
        if {$ok} {
            incr started
            incr s
            if {$slowest eq "" || $settle > $slowest} {
                set slowest $settle
                set where [list $temp $ramp $seed]
            }
        }
        dict set corners $corner [list $n $s $slowest $where]
    }
    return [list $runs $started $corners]
}

# Lines of hazard.tsv
proc hazard::table {records} {
    set out [list [join {corner temp_c ramp_us seed started t_settle_us vref_end_v reason} \t]]
    foreach r [lsort -command hazard::order $records] {
        lassign $r corner temp ramp seed ok settle reason vref_end
        lappend out [join [list $corner $temp $ramp $seed [expr {$ok ? "yes" : "no"}] $settle $vref_end $reason] \t]
    }
    return $out
}

# Plan order of two records
proc hazard::order {a b} {
    variable corners
    set ka [list [lsearch $corners [lindex $a 0]] {*}[lrange $a 1 3]]
    set kb [list [lsearch $corners [lindex $b 0]] {*}[lrange $b 1 3]]
    foreach x $ka y $kb {
        if {$x < $y} { return -1 }
        if {$x > $y} { return 1 }
    }
    return 0
}

# Lines of hazard.md
proc hazard::report {stamp records seconds jobs} {
    variable seeds
    variable temps
    variable ramps
    lassign [summarize $records] runs started corners
    set out [list "startup-hazard $stamp" ""]
    lappend out "The startup bench (benches/startup.tcl) ran on kc_bandgap's schematic for the\
        fixed-seed mismatch samples 1 to $seeds at each corner, at [join $temps { and }] C, on\
        ramps of [join $ramps { and }] us, $runs runs in all, at most $jobs at once, in\
        [format %d $seconds] s of wall time. Every run must start. hazard.tsv beside this\
        file lists each run, and runs/ holds its folder."
    lappend out ""
    lappend out "The table below gives, for each corner, the runs that started and the slowest\
        settling time among them, with its temperature, ramp and seed."
    lappend out ""
    lappend out "| Corner | Runs | Started | Slowest t_settle (us) | Temp (C) | Ramp (us) | Seed |"
    lappend out "|---|---|---|---|---|---|---|"
    dict for {corner c} $corners {
        lassign $c n s slowest where
        if {$slowest eq ""} {
            lappend out "| $corner | $n | $s | none | | | |"
        } else {
            lassign $where temp ramp seed
            lappend out "| $corner | $n | $s | $slowest | $temp | $ramp | $seed |"
        }
    }
    lappend out ""
    lappend out "$started of $runs runs started. A run that voids, for whatever reason, counts as not started."
    foreach r [lsort -command hazard::order $records] {
        lassign $r corner temp ramp seed ok settle reason vref_end
        if {!$ok} {
            lappend out "Void: [name $corner $temp $ramp $seed]: $reason; VREF at the transient's end $vref_end V."
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

proc hazard::main {argv} {
    variable queue
    variable records
    variable done
    variable running
    set jobs 2
    if {[lindex $argv 0] eq "-jobs"} {
        set argv [lassign $argv - jobs]
    }
    if {[llength $argv] != 1 || ![string is integer -strict $jobs] || $jobs < 1} {
        error "usage: tclsh benches/hazard.tcl ?-jobs N? DIR"
    }
    set start [clock milliseconds]
    set stamp "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set dir [file normalize [lindex $argv 0]]
    file delete -force [file join $dir runs] [file join $dir hazard.tsv] [file join $dir hazard.md]
    file mkdir [file join $dir runs]
    set netlist [runs::netlist $dir]

    set queue [plan]
    set records {}
    set done 0
    set running 0
    start $dir $netlist $jobs
    if {!$done} { vwait ::hazard::done }

    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    runs::write_lines [file join $dir hazard.tsv] [table $records]
    set lines [report $stamp $records $seconds $jobs]
    runs::write_lines [file join $dir hazard.md] $lines
    lassign [summarize $records] runs started
    return [list [expr {$started == $runs && $runs == [llength [plan]] ? 0 : 1}] $lines]
}

runs::command hazard [info script]
