# ============================================================================
#  modelcheck.tcl -- one .op of a cell with BSIM4's parameter check
# ============================================================================
#
#   tclsh checks/modelcheck.tcl ?-temp T? ?-body FILE? ?-include FILE ...?
#       NETLIST CELL CORNER ?RUNDIR?
#
# Runs one .op of the subcircuit CELL of NETLIST (and of the files given
# by -include) at CORNER and T C (27 unless given), supplied with 1.8 V
# from a source named VDD. The port VDD is that supply and VSS is ground;
# every other port is a node of its own name, except that a port of the
# joins table below is tied to the node it names. The models are
# kit::head's for the corner with the corrected res_xhigh_po body (-body,
# else build/spice/kc_res_xhigh_po.spice, which 'make models' writes).
# The .spiceinit is kit::spiceinit's without 'set ng_nomodcheck', so
# ngspice runs BSIM4's parameter check, which stops the run on a model
# bin whose parameters it calls fatal.
#
# The run fails on any log line that reports a fatal parameter (named with
# its device and bin), on a NaN or an infinity anywhere in the log or in
# the printed values, on an ngspice error, a non-zero exit status, and on
# a missing result: no operating point, a port node not printed, VDD not
# at 1.8 V, or a control script that did not finish. The deck and its log
# go in RUNDIR (build/modelcheck/CELL_CORNER_TC unless given), with one
# ngspice thread.
#
# Exit status: 0 pass, 1 fail, 2 the check could not run (a missing file,
# tool or cell, or a wrong argument).

package require Tcl 8.6
set modelcheck_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $modelcheck_root benches kit.tcl]
source [file join $modelcheck_root checks units.tcl]

namespace eval modelcheck {
    variable vdd      1.8          ;# V
    variable temp     27           ;# C
    variable done     "MODELCHECK DONE"

    # Ports tied outside the cell: CELL {PORT NODE ...}
    variable joins {
        kc_bandgap_open  {OTA_OUT GATE_BUS}
    }
}

# ----------------------------------------------------------------------------
#  Inputs
# ----------------------------------------------------------------------------

# Ports of the first .subckt CELL over the files, in order
proc modelcheck::ports {files cell} {
    foreach p $files {
        if {[file isdirectory $p] || ![file readable $p]} { error "modelcheck: can't read '$p'" }
        if {[catch {units::lines $p} lines]} {
            regsub {^units: } $lines "modelcheck: " lines
            error $lines
        }
        foreach entry $lines {
            lassign $entry n t
            set words [regexp -all -inline {\S+} [string map {" = " = "= " = " =" =} $t]]
            if {[string tolower [lindex $words 0]] ne ".subckt"} continue
            if {[string tolower [lindex $words 1]] ne [string tolower $cell]} continue
            set out {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0 || [string tolower $w] eq "params:"} break
                lappend out $w
            }
            return $out
        }
    }
    error "modelcheck: no subcircuit $cell in [join [lmap p $files { file tail $p }] {, }]"
}

# Node of each port: {port node ...}; VDD and VSS are required
proc modelcheck::nodes {cell ports} {
    variable joins
    set tied {}
    foreach {c pairs} $joins {
        if {[string tolower $c] eq [string tolower $cell]} { set tied $pairs }
    }
    set upper [lmap p $ports { string toupper $p }]
    foreach need {VDD VSS} {
        if {$need ni $upper} { error "modelcheck: cell $cell has no port $need (ports: [join $ports])" }
    }
    set out {}
    foreach p $ports {
        set node $p
        foreach {port to} $tied {
            if {[string toupper $p] eq [string toupper $port]} { set node $to }
        }
        if {[string toupper $p] eq "VSS"} { set node 0 }
        if {[string toupper $p] eq "VDD"} { set node VDD }
        lappend out $p $node
    }
    return $out
}

# .spiceinit of the run: the project's, with the model check on
proc modelcheck::spiceinit {} {
    set text [kit::spiceinit]
    regsub -all -line {^\s*set\s+ng_nomodcheck\s*(\n|$)} $text "" text
    if {[regexp -line {ng_nomodcheck} $text]} {
        error "modelcheck: kit::spiceinit turns the model check off in a way this check can't remove"
    }
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $text]} {
        append text "set num_threads=1\n"
    }
    return $text
}

# ----------------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------------

# Deck text; map is the node of each port (modelcheck::nodes)
proc modelcheck::deck {files cell map corner temp body} {
    variable vdd
    variable done
    set out "* modelcheck: $cell at $corner, $temp C, VDD $vdd V, BSIM4 parameter check on\n"
    append out [kit::head $corner -body $body]
    foreach p $files { append out ".include \"[file normalize $p]\"\n" }
    append out ".option seed=1\n.temp $temp\n\n"
    append out "XDUT [join [dict values $map]] $cell\n"
    append out "VDD  VDD 0 $vdd\n"
    append out "\n.control\nop\necho \"modelcheck plot \$curplot\"\nprint all\necho \"$done\"\n.endc\n.end\n"
    return $out
}

# ----------------------------------------------------------------------------
#  Log
# ----------------------------------------------------------------------------

proc modelcheck::is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# A NaN or an infinity as a word of a line
proc modelcheck::has_nan {line} {
    return [regexp -nocase {(^|[\s=(,])[-+]?(nan|inf|infinity)($|[\s,)])} $line]
}

# Reads an ngspice log. Returns a dict:
#   fatal     {message model device ...}, one a 'Fatal:' line
#   nan       {line text ...}
#   errors    {line text ...}
#   rejected  trial points rejected by the resistor body
#   plot      plot current after the .op ("" if not printed)
#   values    {name value ...} of the print, values as printed
#   garbled   {line text ...} of the print that are not 'name = value'
#   done      1 if the control script finished
#
# Lines outside the print and the parameter check go to kit::log_faults,
# which counts the resistor body's rejected trial points.
proc modelcheck::read_log {text} {
    variable done
    set lines [split $text \n]
    set fatal {}
    set nan {}
    set rest {}
    set plot ""
    set values {}
    set garbled {}
    set finished 0
    set model ""
    set devices {}
    set in_print 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set raw [lindex $lines $i]
        set line [string trim $raw]
        set n [expr {$i + 1}]
        set next [string trim [lindex $lines [expr {$i + 1}]]]
        if {[has_nan $line]} { lappend nan $n $line }

        # print section
        if {[regexp "^\"?modelcheck plot (\\S*)\"?$" $line -> plot]} {
            set in_print 1
            continue
        }
        if {[regexp "^\"?$done\"?$" $line]} {
            set finished 1
            set in_print 0
            continue
        }
        if {$in_print} {
            if {$line eq ""} continue
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                lappend values $name $value
            } else {
                lappend garbled $n $line
            }
            continue
        }

        # parameter check
        if {[regexp {^Checking parameters for BSIM\S* \S+ model (\S+)$} $line -> model]} continue
        if {[regexp {^Fatal:\s*(.*?)\.?$} $line -> message]} {
            lappend fatal $message $model ""
            continue
        }
        if {[regexp -nocase {^Fatal error:.*parameter checking for\s*$} $line]} {
            if {[regexp {^model (\S+) of device instance (\S+)$} $next -> m d]} {
                dict set devices $m $d
                incr i
            } else {
                lappend fatal $line $model ""
            }
            continue
        }
        if {[regexp -nocase {\mfatal\M} $line]} {
            lappend fatal $line $model ""
            continue
        }

        lappend rest $n $line
    }
    lassign [kit::log_faults $rest] errors rejected

    # devices of the fatal messages, from the lines that close the check
    set named {}
    foreach {message m d} $fatal {
        if {[dict exists $devices $m]} { set d [dict get $devices $m] }
        lappend named $message $m $d
    }
    return [dict create fatal $named nan $nan errors $errors rejected $rejected plot $plot \
        values $values garbled $garbled done $finished]
}

# Schematic path and bin of a device: m.xdut.x1.xms1_1_4.msky130_fd_pr__pfet_01v8
# and xdut.x1.xms1_1_4:pshort_model.41 give xdut.x1.xms1_1_4 and
# pshort_model.41
proc modelcheck::device_name {model device} {
    set bin ""
    if {![regexp {^m\.(.*)\.m[^.]+$} $device -> path]} { set path $device }
    regexp {:([^:]+)$} $model -> bin
    return [list $path $bin]
}

# Faults of a read log: lines naming each, in the order fatal, NaN,
# ngspice error, missing result. nodes: the port nodes that must be
# printed; status: ngspice's exit status.
proc modelcheck::faults {log nodes status} {
    variable vdd
    set out {}
    foreach {message model device} [dict get $log fatal] {
        lassign [device_name $model $device] path bin
        set where {}
        lappend where [expr {$path eq "" ? "device not named in the log" : "device $path"}]
        if {$bin ne ""} { lappend where "bin $bin" }
        lappend out "fatal parameter: $message ([join $where {, }])"
    }
    foreach {n line} [dict get $log nan] {
        lappend out "NaN: log line $n: $line"
    }
    foreach {n line} [dict get $log errors] {
        lappend out "ngspice error: log line $n: $line"
    }
    if {$status != 0} { lappend out "ngspice exit status $status" }
    foreach {n line} [dict get $log garbled] {
        lappend out "garbled result: log line $n: '$line' is not 'name = value'"
    }

    # result
    set plot [dict get $log plot]
    if {![dict get $log done]} {
        lappend out "no result: the control script did not finish"
    } elseif {![regexp {^op[0-9]+$} $plot]} {
        lappend out "no result: the .op left no operating point (current plot '$plot')"
    } else {
        set values [dict create]
        foreach {name value} [dict get $log values] { dict set values [string tolower $name] $value }
        foreach node $nodes {
            set key [string tolower $node]
            if {$key eq "0"} continue
            if {![dict exists $values $key]} {
                lappend out "no result: node $node is not printed"
                continue
            }
            set v [dict get $values $key]
            if {![is_number $v] && ![has_nan $v]} {
                lappend out "garbled result: node $node = '$v'"
            }
        }
        if {[dict exists $values vdd] && [is_number [dict get $values vdd]]
                && abs([dict get $values vdd] - $vdd) > 1e-6} {
            lappend out "no result: VDD is [dict get $values vdd] V, not $vdd V"
        }
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------------

# Runs the check. Options: -temp, -body, -include (a list of files), -dir.
# Returns a dict {status pass|fail faults {...} values N rejected N
# dir DIR log FILE}; a check that can't run is an error.
proc modelcheck::run {netlist cell corner args} {
    global modelcheck_root
    variable temp
    set o [dict create -temp $temp -body [file join $modelcheck_root build spice kc_res_xhigh_po.spice] \
        -include {} -dir ""]
    if {[llength $args] % 2} { error "modelcheck: options come in pairs" }
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "modelcheck: unknown option '$k'" }
        dict set o $k $v
    }
    set t [dict get $o -temp]
    if {![string is double -strict $t]} { error "modelcheck: temperature '$t' is not a number" }
    if {$corner ni $kit::corners} { error "modelcheck: unknown corner '$corner' (known: $kit::corners)" }
    set body [dict get $o -body]
    if {![file readable $body]} { error "modelcheck: no corrected body at $body (make models writes it)" }
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "modelcheck: ngspice is not on PATH" }
    set files [linsert [dict get $o -include] 0 $netlist]
    foreach p $files {
        if {[file isdirectory $p] || ![file readable $p]} { error "modelcheck: can't read '$p'" }
    }
    set dir [dict get $o -dir]
    if {$dir eq ""} { set dir [file join $modelcheck_root build modelcheck ${cell}_${corner}_${t}C] }
    set dir [file normalize $dir]

    set map [nodes $cell [ports $files $cell]]
    set deck [deck $files $cell $map $corner $t [file normalize $body]]

    # run folder
    file mkdir $dir
    file delete [file join $dir modelcheck.log] [file join $dir bsim4v5.out]
    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [spiceinit]
    close $f
    set f [open [file join $dir modelcheck.sp] w]
    puts -nonewline $f $deck
    close $f
    set old [pwd]
    cd $dir
    try {
        set status 0
        if {[catch {exec {*}$exe -b modelcheck.sp >& modelcheck.log} msg opts]} {
            set code [dict get $opts -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        }
    } finally {
        cd $old
    }
    set logpath [file join $dir modelcheck.log]
    if {![file readable $logpath]} { error "modelcheck: ngspice wrote no log in $dir" }
    set f [open $logpath r]
    set text [read $f]
    close $f
    set log [read_log $text]
    set found [faults $log [dict values $map] $status]
    return [dict create status [expr {[llength $found] ? "fail" : "pass"}] faults $found \
        values [expr {[llength [dict get $log values]] / 2}] rejected [dict get $log rejected] \
        dir $dir log $logpath]
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

proc modelcheck::main {argv} {
    set usage "usage: tclsh checks/modelcheck.tcl ?-temp T? ?-body FILE? ?-include FILE ...? NETLIST CELL CORNER ?RUNDIR?"
    set opts {}
    set includes {}
    while {[llength $argv] && [string match -* [lindex $argv 0]]} {
        if {[llength $argv] < 2} { return [list 2 [list $usage]] }
        set argv [lassign $argv k v]
        switch -- $k {
            -temp - -body { lappend opts $k $v }
            -include      { lappend includes $v }
            default       { return [list 2 [list "modelcheck: unknown option '$k'" $usage]] }
        }
    }
    if {[llength $argv] < 3 || [llength $argv] > 4} { return [list 2 [list $usage]] }
    lassign $argv netlist cell corner dir
    if {[catch {run $netlist $cell $corner {*}$opts -include $includes -dir $dir} r]} {
        return [list 2 [list "modelcheck: $cell at $corner: could not run: [regsub {^modelcheck: } $r {}]"]]
    }
    set t [expr {[dict exists $opts -temp] ? [dict get $opts -temp] : $modelcheck::temp}]
    set head "modelcheck: $cell at $corner, $t C"
    if {[dict get $r status] eq "pass"} {
        set lines [list [format "%s: pass (%d values printed, none NaN; the resistor body rejected %d trial points)" \
            $head [dict get $r values] [dict get $r rejected]]]
        return [list 0 $lines]
    }
    set lines [list "$head: fail"]
    foreach fault [dict get $r faults] { lappend lines "  $fault" }
    lappend lines "  log: [dict get $r log]"
    return [list 1 $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign [modelcheck::main $argv] status lines
    foreach l $lines { puts $l }
    exit $status
}
