# ============================================================================
#  bandgap.tcl -- benches of kc_bandgap, run by signoff
# ============================================================================
#
#   tclsh benches/bandgap.tcl BENCH        BENCH: vref, idd, tc, vdd, loop,
#                                          noise or psrr
#
# signoff runs it as a command bench, once for each corner, temperature
# and mismatch sample, from the project's root, with SIGNOFF_HEADER (the
# kit's models for the corner, seed, .temp, .param vdd), SIGNOFF_NETLIST
# (the cells) and SIGNOFF_DIR (the run's own folder) set. Each bench
# writes its decks into that folder, runs ngspice there (one thread, the
# log beside each deck), reads the tables the decks write and prints:
#
#   bench  figure      what
#   vref   vref_mv     VREF at the operating point, mV
#   idd    idd_ua      current drawn from VDD at the operating point, uA
#   tc     tc_ppm      box method on a .dc sweep of 0, 5 .. 100 C, ppm/C
#   vdd    vdd_min_v   lowest VDD of an upward sweep from which VREF stays
#                      within 2 mV of its value at {vdd} up to {vdd}, V
#   loop   pm_deg      phase margin of the loop gain of kc_bandgap_open
#                      through a Tian probe from OTA_OUT to GATE_BUS, the
#                      least where |T| falls through 0 dB, deg
#          ugf_khz     where |T| falls through 0 dB at that margin, kHz
#   noise  vn_1k_uv    output spot noise of VREF at 1 kHz by .noise,
#                      uV/rtHz; each schematic device's share of it in
#                      noise_devices.txt of the run folder
#   psrr   psrr_1k_db  -20 log10 |v(vref)| at 1 kHz, .ac with AC 1 on
#                      VDD, dB; a gain below 1e-10 reads 200 dB
#
# A reference stuck at zero current passes most rows, so every figure
# rests on two guards: VREF inside 0.4 to 0.8 V, and the PTAT voltage
# across R1, V(N4) - V(E2) of the inner kc_bandgap_open, at or above
# 20 mV (about 40 % of its value at 0 C). They hold at the operating
# point, at every temperature of tc, at {vdd} and the sweep's last
# point of vdd, and at the operating point under the .ac sweeps of loop.
# noise and psrr hold them at the .op and again at the operating point
# that their own .noise or .ac solved (ngspice keeps it with keepopinfo).
# A guard that fails prints which, with its values, and no figure. An
# ngspice error, a failed measure, a missing or unparsed value voids the
# run the same way. Every void exits 1.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] kit.tcl]

namespace eval bandgap {
    # Benches: bench_NAME runs the decks, figure_NAME gives the figure
    variable benches {vref idd tc vdd loop noise psrr}

    # Cell of each bench, its ports on XDUT and the guard probe
    variable cells {
        kc_bandgap       {ports {VDD 0 VREF}                  probe {xdut.x1.n4 xdut.x1.e2}}
        kc_bandgap_open  {ports {VDD 0 VREF OTA_OUT GATE_BUS} probe {xdut.n4 xdut.e2}}
    }
    variable bench_cells {
        vref  kc_bandgap
        idd   kc_bandgap
        tc    kc_bandgap
        vdd   kc_bandgap
        loop  kc_bandgap_open
        noise kc_bandgap
        psrr  kc_bandgap
    }
    variable cell     kc_bandgap    ;# cell of the bench that runs

    # Guards
    variable window   {0.4 0.8}     ;# V, VREF
    variable floor    0.020         ;# V, V(N4) - V(E2)

    # Temperatures of tc
    variable t_start  0             ;# C
    variable t_stop   100           ;# C
    variable t_step   5             ;# C

    # Supply sweep. When each point was solved afresh (ngspice's hsa
    # behaviour), ngspice gave up on a point of one sweep in 15 (sf, 27 C,
    # 1.42 V). A sweep that stops on a live point (both guards hold there) goes on
    # from the next point with a fresh operating point and the next of the
    # options below (each gave the point at 1.47 V that the defaults did
    # not, to 0.01 mV of one another), at most restarts times; one that
    # stops on a dead point voids.
    variable restarts 6
    variable restart_options {
        {.option itl1=1000}
        {.option gmin=1e-13}
        {.option rshunt=1e12}
    }
    variable stop_lines {
        {^Error: Transient op failed, timestep too small$}
        {^Error: The operating point could not be simulated successfully\.$}
        {^dc simulation\(s\) aborted$}
        {^Error: incomplete or empty netlist$}
        {^Error: RHS "[^"]*" invalid$}
    }
    variable v_step   0.01          ;# V
    variable v_band   0.002         ;# V

    # Loop gain: .ac sweeps under the Tian probe
    variable ac_start   1           ;# Hz
    variable ac_stop    1e9         ;# Hz
    variable ac_points  20          ;# a decade
    variable dc_phase   45          ;# deg, largest |phase| at ac_start

    # Noise and supply rejection: one point at spot
    variable spot       1e3         ;# Hz
    variable whole      0.01        ;# largest |sum of generators / total - 1|, power
    variable psrr_cap   200         ;# dB, read for a gain at or below 10^(-cap/20)

    # Forced offset of A1 in V (bandgap::offset_netlist), 0 for none
    variable offset   0

    variable cload    1p
    variable done     "BANDGAP DECK DONE"

    # Body of res_xhigh_po: 0 linear, 1 the kit's whole expression. The
    # whole one costs five to ten times more and landed on false solutions
    # inside the guards (docs/bandgap.md, section 5)
    variable voltage  0

    # reltol of the operating points and of tc, set in the control script:
    # at the default a fresh .op sat up to 0.29 mV off. The VDD sweep keeps
    # the default, since at 1e-5 its points near the headroom limit could
    # not meet the tolerance and zigzagged (docs/bandgap.md, section 4)
    variable reltol       1e-5
    variable sweep_reltol 1e-3

    # Lines added to every deck (benches/bodies.tcl sets them)
    variable extra    {}

    # Run inputs, whole paths (bandgap::inputs)
    variable header   ""
    variable netlist  ""
    variable dir      ""
    variable counts   {runs 0 rejected 0 starts 0}
}

# ----------------------------------------------------------------------------
#  Run environment
# ----------------------------------------------------------------------------

proc bandgap::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bandgap::optional {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { return "-" }
    return $::env($name)
}

# Header, netlist and run folder, as whole paths
proc bandgap::inputs {} {
    variable header
    variable netlist
    variable dir
    set header  [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set dir     [file normalize [setting SIGNOFF_DIR]]
    if {![file readable $header]} { error "SIGNOFF_HEADER: no readable file at $header" }
    if {![file readable $netlist]} { error "SIGNOFF_NETLIST: no readable file at $netlist" }
    if {![file isdirectory $dir]} { error "SIGNOFF_DIR: no folder at $dir" }
}

# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------

# One deck: title, models, cells, the bench around kc_bandgap, then the
# analysis as a control script that ends by echoing the done line.
#   dots      dot cards after the bench (.temp, .csparam)
#   control   control lines of the analysis
proc bandgap::deck {bench dots control} {
    variable header
    variable netlist
    variable dir
    variable cload
    variable done
    variable voltage
    variable extra
    variable cell
    variable cells
    variable offset
    set title "* kc_bandgap bench $bench: corner [optional SIGNOFF_CORNER]"
    append title " (process [optional SIGNOFF_PROCESS]), VDD [optional SIGNOFF_VDD] V,"
    append title " [optional SIGNOFF_TEMP] C, seed [optional SIGNOFF_SEED]"
    if {![dict exists $cells $cell]} { error "no bench instance for cell '$cell'" }
    if {![string is double -strict $offset]} { error "bandgap::offset '$offset' is not a number" }
    set included $netlist
    if {$offset != 0} {
        set included [offset_netlist $netlist [file join $dir offset_netlist.spice] $offset]
        append title ", A1 offset $offset V"
    }

    set out "$title\n"
    append out [kit::command_models $dir $header $voltage]
    append out ".include \"$included\"\n\n"
    append out "XDUT [join [dict get $cells $cell ports]] $cell\n"
    append out "VDD  VDD 0 {vdd}\n"
    append out "CL   VREF 0 $cload\n"
    foreach d [list {*}$extra {*}$dots] { append out "$d\n" }

    append out "\n.control\nset wr_vecnames\nset wr_singlescale\n"
    foreach c $control { append out "$c\n" }
    append out "echo \"$done\"\n.endc\n.end\n"
    return $out
}

# Vectors of the tables: VREF, the PTAT voltage, supply current, supply
proc bandgap::vectors {} {
    variable cell
    variable cells
    lassign [dict get $cells $cell probe] probe_p probe_n
    return [list \
        "let bg_vref = v(vref)" \
        "let bg_ptat = v($probe_p) - v($probe_n)" \
        "let bg_idd = -i(vdd)" \
        "let bg_vdd = v(vdd)"]
}

# Control lines of an .op written to NAME.txt
proc bandgap::op_lines {name} {
    variable reltol
    return [list "option reltol=$reltol" op {*}[vectors] "wrdata $name.txt bg_vref bg_ptat bg_idd bg_vdd"]
}

# Columns of the tables, after the scale
proc bandgap::op_columns {}    { return {bg_vref bg_ptat bg_idd bg_vdd} }
proc bandgap::sweep_columns {} { return {bg_vref bg_ptat} }

# Copy of the netlist source written to target, with A1's gate moved to
# node TAP3_OS: every XA1_* line of kc_bandgap_open gets that gate, and
# the bench-only source VOS_BENCH TAP3_OS TAP3 goes into the subcircuit.
# A positive offset raises A1's gate above TAP3, so the closed loop
# settles with TAP3 that much below TAP4. Returns target.
proc bandgap::offset_netlist {source target offset} {
    if {![string is double -strict $offset]} { error "offset '$offset' is not a number" }
    set what [file tail $source]
    if {![file readable $source]} { error "offset: no readable netlist at $source" }
    set f [open $source r]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set inside 0
    set defined 0
    set moved 0
    set n 0
    foreach l $lines {
        incr n
        if {!$inside && [regexp -nocase {^\s*\.subckt\s+kc_bandgap_open(\s|$)} $l]} {
            incr defined
            set inside $n
        } elseif {$inside && [regexp -nocase {^\s*\.ends(\s|$)} $l]} {
            lappend out "* bench only: forced offset of A1" "VOS_BENCH TAP3_OS TAP3 DC $offset"
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*XA1_} $l]} {
            set fields [regexp -all -inline {\S+} $l]
            if {[string toupper [lindex $fields 2]] ne "TAP3"} {
                error "offset: $what line $n: the gate of [lindex $fields 0] is '[lindex $fields 2]', not TAP3"
            }
            regexp {^(\s*\S+\s+\S+\s+)\S+(.*)$} $l -> head tail

            # keep the columns where the padding allows
            regsub {^   (?= )} $tail "" tail
            set l "${head}TAP3_OS$tail"
            incr moved
        }
        lappend out $l
    }
    if {$inside} { error "offset: $what line $inside: kc_bandgap_open is never closed" }
    if {!$defined} { error "offset: $what does not define kc_bandgap_open" }
    if {$defined > 1} { error "offset: $what defines kc_bandgap_open $defined times" }
    if {!$moved} { error "offset: $what: kc_bandgap_open has no XA1_ line" }
    set f [open $target w]
    puts -nonewline $f [join $out \n]
    close $f
    return $target
}

# ----------------------------------------------------------------------------
#  ngspice
# ----------------------------------------------------------------------------

# Lines of an ngspice log that void the run, and the count of trial
# points the resistor body rejected (kit::log_faults). Returns
# {faults rejected}.
proc bandgap::log_faults {text} {
    set numbered {}
    set n 0
    foreach line [split $text \n] { lappend numbered [incr n] [string trim $line] }
    lassign [kit::log_faults $numbered] bad rejected
    return [list [lmap {n line} $bad { set line }] $rejected]
}

# Times a log shows ngspice solving a point afresh (gmin or source stepping)
proc bandgap::restarts {text} {
    return [regexp -all -line {^Note: Starting (dynamic gmin|spice3 gmin|source) stepping} $text]
}

# Writes NAME.sp in the run folder and runs it there; log NAME.log.
# A non-zero exit, a voiding log line or a missing done line fails.
# With sweep 1, the lines of a DC sweep that ngspice gave up on at a
# point (and the exit status they bring) are no fault: returns 1 if the
# log shows one, 0 if not. The caller reads how far the sweep got.
proc bandgap::ngspice {name deck {sweep 0}} {
    variable dir
    variable done
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "ngspice is not on PATH" }

    set f [open [file join $dir .spiceinit] w]
    puts -nonewline $f [kit::spiceinit]
    close $f
    set f [open [file join $dir $name.sp] w]
    puts -nonewline $f $deck
    close $f
    file delete [file join $dir $name.log] {*}[glob -nocomplain -directory $dir ${name}_*.txt]

    set old [pwd]
    cd $dir
    try {
        set rc [catch {exec {*}$exe -b $name.sp >& $name.log} msg]
    } finally {
        cd $old
    }
    set log [file join $dir $name.log]
    if {![file readable $log]} { error "$name: ngspice wrote no log" }
    set f [open $log r]
    set text [read $f]
    close $f
    lassign [log_faults $text] bad rejected
    set stopped 0
    if {$sweep} {
        variable stop_lines
        set kept {}
        foreach b $bad {
            set hit 0
            foreach re $stop_lines { if {[regexp $re [string trim $b]]} { set hit 1 } }
            if {$hit} { set stopped 1 } else { lappend kept $b }
        }
        set bad $kept
    }
    if {$rc && !$stopped} { set bad [linsert $bad 0 "exit status non-zero"] }
    if {[llength $bad]} { error "$name: ngspice: [join [lrange $bad 0 2] { | }], see $name.log" }
    if {![regexp -line "^\"?$done\"?\\s*\$" $text]} {
        error "$name: ngspice did not finish the control script, see $name.log"
    }
    variable counts
    dict incr counts runs
    dict incr counts rejected $rejected
    dict incr counts starts [restarts $text]
    return $stopped
}

# The line printed before the guards, not in 'name = number' form
proc bandgap::note {} {
    variable counts
    if {![dict get $counts runs]} { return {} }
    set out [list [format "note: %d ngspice runs; the resistor body rejected %d trial points;\
        gmin or source stepping began %d times" \
        [dict get $counts runs] [dict get $counts rejected] [dict get $counts starts]]]
    if {[dict exists $counts continued]} {
        lappend out "note: ngspice gave up on a sweep point; the sweep went on from a fresh operating point at [join [dict get $counts continued] {, }]"
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Tables
# ----------------------------------------------------------------------------

proc bandgap::is_number {s} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s]
}

# A wrdata table: header 'SCALE NAME ...', then rows of numbers. The
# columns after the scale must be names, in order; scale, if given, the
# scale's name; rows, if given, the count. Returns the rows, scale first.
proc bandgap::read_table {path names {scale ""} {rows ""}} {
    if {![file readable $path]} { error "no table [file tail $path]: the deck did not write it" }
    set f [open $path r]
    set text [read $f]
    close $f
    set what [file tail $path]
    set lines {}
    foreach l [split $text \n] {
        if {[string trim $l] ne ""} { lappend lines $l }
    }
    if {![llength $lines]} { error "$what is empty" }
    set head [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [expr {[llength $names] + 1}]
    if {[llength $head] != $width || [lrange $head 1 end] ne $names
            || ($scale ne "" && [lindex $head 0] ne $scale)} {
        error "$what: header '[join $head]' is not '[expr {$scale eq "" ? "SCALE" : $scale}] [join $names]'"
    }
    set out {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set cells [regexp -all -inline {\S+} $l]
        if {[llength $cells] != $width} {
            error "$what line $n: [llength $cells] values, need $width (cut short or garbled)"
        }
        foreach c $cells {
            if {![is_number $c]} { error "$what line $n: '$c' is not a number" }
        }
        lappend out [lmap c $cells { expr {double($c)} }]
    }
    if {![llength $out]} { error "$what has no rows" }
    if {$rows ne "" && [llength $out] != $rows} {
        error "$what: [llength $out] rows, need $rows (cut short or garbled)"
    }
    return $out
}

# The one row of an .op table as a dict of its columns
proc bandgap::read_op {name} {
    variable dir
    set row [lindex [read_table [file join $dir $name.txt] [op_columns] "" 1] 0]
    set out [dict create]
    foreach k [op_columns] v [lrange $row 1 end] { dict set out $k $v }
    return $out
}

# The loop gain's table: header 'frequency tl_db tl_phase' (the deck sets
# wr_singlescale, so the scale is written once), one row a point of the
# .ac sweep, from ac_start to ac_stop. Returns the rows {f db phase}.
proc bandgap::read_ac {path} {
    variable ac_start
    variable ac_stop
    variable ac_points
    set n [expr {int(round(log10(double($ac_stop) / $ac_start) * $ac_points)) + 1}]
    set rows [read_table $path {tl_db tl_phase} frequency $n]
    set what [file tail $path]
    foreach {k want} [list 0 $ac_start end $ac_stop] {
        set f [lindex $rows $k 0]
        if {abs($f / $want - 1) > 1e-6} {
            error "$what: [expr {$k eq "end" ? "last" : "first"}] frequency [format %g $f] Hz, need [format %g $want] Hz"
        }
    }
    return $rows
}

# An ASCII raw file of one real point, as ngspice's write leaves it under
# 'set filetype=ascii': header lines 'Key: value' up to 'Variables:', a
# line 'INDEX NAME TYPE' for each of No. Variables, then 'Values:' and the
# values one a line, the point's index 0 before the first. Returns a dict
# name -> value. A count that does not match, a complex plot, a repeated
# name, a value that is not a number or text after the values fails.
proc bandgap::read_raw {path} {
    if {![file readable $path]} { error "no table [file tail $path]: the deck did not write it" }
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set what [file tail $path]

    # header
    set head [dict create]
    set i 0
    while {$i < [llength $lines] && [string trim [lindex $lines $i]] ne "Variables:"} {
        if {[regexp {^([^:]+):(.*)$} [lindex $lines $i] -> key value]} {
            dict set head $key [string trim $value]
        }
        incr i
    }
    if {$i == [llength $lines]} { error "$what: no 'Variables:' line" }
    foreach {key want} {Flags real {No. Points} 1} {
        if {![dict exists $head $key]} { error "$what: no '$key:' line" }
        if {[dict get $head $key] ne $want} { error "$what: $key '[dict get $head $key]', need '$want'" }
    }
    set count ""
    if {[dict exists $head "No. Variables"]} { set count [dict get $head "No. Variables"] }
    if {![string is integer -strict $count] || $count < 1} { error "$what: No. Variables '$count' is not a count" }

    # names
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        incr i
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[llength $fields] != 3 || [lindex $fields 0] ne $k} {
            error "$what line [expr {$i + 1}]: not variable $k as 'INDEX NAME TYPE' (cut short or garbled)"
        }
        lappend names [lindex $fields 1]
    }
    incr i
    if {[string trim [lindex $lines $i]] ne "Values:"} {
        error "$what line [expr {$i + 1}]: no 'Values:' line after the $count variables"
    }

    # values
    set out [dict create]
    foreach name $names {
        incr i
        set fields [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[dict size $out] == 0} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne "0"} {
                error "$what line [expr {$i + 1}]: not 'INDEX VALUE' of point 0 (cut short or garbled)"
            }
            set fields [lrange $fields 1 end]
        }
        if {[llength $fields] != 1} {
            error "$what line [expr {$i + 1}]: [llength $fields] values, need 1 (cut short or garbled)"
        }
        set v [lindex $fields 0]
        if {![is_number $v]} { error "$what line [expr {$i + 1}]: '$v' is not a number" }
        if {[dict exists $out $name]} { error "$what: vector '$name' is given twice" }
        dict set out $name [expr {double($v)}]
    }
    foreach l [lrange $lines [expr {$i + 1}] end] {
        if {[string trim $l] ne ""} { error "$what: text after the values of its one point: '[string trim $l]'" }
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Guards
# ----------------------------------------------------------------------------

# points: list of {label vref ptat}. Returns {summary failures}: a line of
# the values that is not in 'name = number' form, and a line for each
# guard that fails, naming its points (the first three).
proc bandgap::guards {points} {
    variable window
    variable floor
    lassign $window lo hi
    if {![llength $points]} { error "no guard points" }
    set out_window {}
    set out_floor {}
    foreach p $points {
        lassign $p label v ptat
        if {!($v >= $lo && $v <= $hi)} {
            lappend out_window [format "%.5f V at %s" $v $label]
        }
        if {!($ptat >= $floor)} {
            lappend out_floor [format "%.3f mV at %s" [expr {$ptat * 1e3}] $label]
        }
    }
    set fails {}
    foreach what {window floor} bad [list $out_window $out_floor] {
        if {![llength $bad]} continue
        set text [join [lrange $bad 0 2] ", "]
        if {[llength $bad] > 3} { append text ", and [expr {[llength $bad] - 3}] points more" }
        if {$what eq "window"} {
            lappend fails "guard failed: window: VREF outside $lo to $hi V: $text"
        } else {
            lappend fails "guard failed: current floor: PTAT below [format %g [expr {$floor * 1e3}]] mV: $text"
        }
    }

    set vs [lmap p $points { lindex $p 1 }]
    set ps [lmap p $points { expr {[lindex $p 2] * 1e3} }]
    set limits [format "(window %g to %g V, floor %g mV)" $lo $hi [expr {$floor * 1e3}]]
    if {[llength $points] == 1} {
        set summary [format "guards at %s: VREF %.5f V, PTAT %.3f mV %s" \
            [lindex $points 0 0] [lindex $vs 0] [lindex $ps 0] $limits]
    } else {
        set summary [format "guards at %d points, %s to %s: VREF %.5f to %.5f V, PTAT %.3f to %.3f mV %s" \
            [llength $points] [lindex $points 0 0] [lindex $points end 0] \
            [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] \
            [tcl::mathfunc::min {*}$ps] [tcl::mathfunc::max {*}$ps] $limits]
    }
    return [list $summary $fails]
}

# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------

# Box method: (max - min) / (mean x span) in ppm/C, the mean over all
# points. temps and vrefs in the same order.
proc bandgap::box_tc {temps vrefs} {
    if {[llength $temps] < 2 || [llength $temps] != [llength $vrefs]} {
        error "box_tc: need two or more temperatures, one VREF each"
    }
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    set sum 0.0
    foreach v $vrefs { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / [llength $vrefs]}]
    if {!($span > 0) || !($mean > 0)} { error "box_tc: span $span C, mean VREF $mean V" }
    set hi [tcl::mathfunc::max {*}$vrefs]
    set lo [tcl::mathfunc::min {*}$vrefs]
    return [expr {($hi - $lo) / ($mean * $span) * 1e6}]
}

# Lowest swept VDD from which every point up to the sweep's end holds
# VREF within band of vref_op. sweep: {vdd vref} rows, upward.
proc bandgap::vdd_min {sweep vref_op band} {
    set found ""
    for {set i [expr {[llength $sweep] - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $sweep $i] v vref
        if {abs($vref - $vref_op) > $band} break
        set found $v
    }
    if {$found eq ""} {
        lassign [lindex $sweep end] v vref
        error [format "no swept VDD holds VREF within %g mV: at the last point, %.4f V,\
            VREF is %.4f mV from the .op's" [expr {$band * 1e3}] $v [expr {($vref - $vref_op) * 1e3}]]
    }
    return $found
}

# Phase margin of a loop-gain table, rows {f db phase} with f rising and
# the phase continuous, in deg. Each point where |T| falls through 0 dB
# is placed by interpolation in log f between the rows around it, and its
# phase with it. Returns {margin frequency crossings}: the least of
# 180 + phase over those points, where it falls, and every point as
# {f margin}. A loop without gain at the first row, or not negative
# feedback there, or with gain left at the last row fails.
proc bandgap::loop_margin {rows} {
    variable dc_phase
    if {[llength $rows] < 2} { error "loop gain: [llength $rows] points, need two or more" }
    set previous ""
    set k 0
    foreach r $rows {
        incr k
        if {[llength $r] != 3} { error "loop gain row $k: [llength $r] values, need 3" }
        if {$previous ne "" && !([lindex $r 0] > $previous)} {
            error "loop gain row $k: [format %g [lindex $r 0]] Hz does not rise from [format %g $previous] Hz"
        }
        set previous [lindex $r 0]
    }

    lassign [lindex $rows 0] f0 db0 phase0
    if {!($db0 > 0)} {
        error [format "|T| is %.3f dB at %g Hz, at or below 0 dB: no loop gain to measure" $db0 $f0]
    }
    if {!(abs($phase0) <= $dc_phase)} {
        error [format "the phase of T is %.2f deg at %g Hz, more than %g deg from 0: not a negative-feedback loop there" \
            $phase0 $f0 $dc_phase]
    }
    lassign [lindex $rows end] f_end db_end
    if {$db_end > 0} {
        error [format "|T| is still %.3f dB at %g Hz, the sweep's last point: no crossover inside the sweep" $db_end $f_end]
    }

    set crossings {}
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a f1 db1 phase1
        lassign $b f2 db2 phase2
        if {!($db1 > 0 && $db2 <= 0)} continue
        set t [expr {double($db1) / ($db1 - $db2)}]
        set f [expr {exp(log($f1) + $t * (log($f2) - log($f1)))}]
        lappend crossings [list $f [expr {180 + $phase1 + $t * ($phase2 - $phase1)}]]
    }
    if {![llength $crossings]} { error "|T| never falls through 0 dB" }
    lassign [lindex $crossings 0] frequency margin
    foreach c [lrange $crossings 1 end] {
        if {[lindex $c 1] < $margin} { lassign $c frequency margin }
    }
    return [list $margin $frequency $crossings]
}

# Generators of a noise plot (read_raw's dict) by ngspice device. Beside
# onoise_spectrum, the output spot noise, the plot holds for each device
# its total, onoise_DEVICE (onoise.DEVICE under BSIM4), and each of its
# generators, named as the total with _GENERATOR (.GENERATOR) added. A
# generator belongs to the longest total its name extends. Returns
# {total devices}: onoise_spectrum, and a dict device -> generator ->
# value, in V/rtHz. A vector of neither form, a total without generators
# or one that its generators' powers do not give within whole fails.
proc bandgap::noise_generators {values} {
    foreach k {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $values $k]} { error "the noise plot has no vector $k" }
    }
    set rest [dict create]
    dict for {name v} $values {
        if {$name in {frequency onoise_spectrum inoise_spectrum}} continue
        if {![regexp {^onoise[._](.+)$} $name -> r]} { error "noise vector '$name' is not an output noise" }
        dict set rest $r $v
    }

    # prefixes of each name that are names too, shortest first
    set totals [dict create]
    set prefixes [dict create]
    dict for {r v} $rest {
        set found {}
        foreach at [regexp -all -indices -inline {[._]} $r] {
            set p [string range $r 0 [expr {[lindex $at 0] - 1}]]
            if {[dict exists $rest $p]} { lappend found $p }
        }
        dict set prefixes $r $found
        if {[llength $found]} { dict set totals [lindex $found end] 1 }
    }

    # each generator under the longest total it extends
    set devices [dict create]
    dict for {r v} $rest {
        if {[dict exists $totals $r]} continue
        set device ""
        foreach p [dict get $prefixes $r] {
            if {[dict exists $totals $p]} { set device $p }
        }
        if {$device eq ""} { error "noise vector of '$r' is neither a device's total nor one of its generators" }
        dict set devices $device [string range $r [expr {[string length $device] + 1}] end] $v
    }
    dict for {device -} $totals {
        if {![dict exists $devices $device]} { error "noise vector of '$device' has no generators" }
        set sum 0.0
        dict for {g v} [dict get $devices $device] { set sum [expr {$sum + $v * $v}] }
        set t [dict get $rest $device]
        if {![adds_up $sum [expr {$t * $t}]]} {
            error [format "the generators of %s give %.6g V^2/Hz, its total %.6g V^2/Hz" $device $sum [expr {$t * $t}]]
        }
    }
    return [list [dict get $values onoise_spectrum] $devices]
}

# Whether powers sum and total agree within whole; a total of 0 needs 0
proc bandgap::adds_up {sum total} {
    variable whole
    if {$total == 0} { return [expr {$sum == 0}] }
    return [expr {abs($sum / $total - 1) <= $whole}]
}

# Schematic device of an ngspice device (a name of noise_generators, in
# lower case) and the instance it sits in: below inner, the cell's own
# level (xdut.x1 in kc_bandgap), the first instance. Units X<NAME>_<k>
# (or _<k>_<j>) of one device are all NAME; an element is itself.
# spelling maps lower-case names to the netlist's. Returns {name instance}.
proc bandgap::schematic_device {device inner spelling} {
    set path $device
    regexp {^[a-z]\.(.+)$} $device -> path
    set parts [split $path .]
    if {[string first $inner. $path] == 0} {
        set parts [lrange $parts [llength [split $inner .]] end]
    } elseif {[lindex $parts 0] eq "xdut" && [llength $parts] > 1} {
        set parts [lrange $parts 1 end]
    }
    set instance [lindex $parts 0]
    set name $instance
    if {[dict exists $spelling $instance]} { set name [dict get $spelling $instance] }
    if {[llength $parts] > 1 && [regexp -nocase {^x([a-z0-9]*[a-z][a-z0-9]*)((_[0-9]+)*)$} $name -> base]} {
        set name $base
    }
    return [list $name $instance]
}

# First word of each line of the netlist, by its lower case
proc bandgap::spelling {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set out [dict create]
    foreach l [split $text \n] {
        if {[regexp {^\s*([A-Za-z][^\s]*)} $l -> word]} { dict set out [string tolower $word] $word }
    }
    return $out
}

# Noise table of a noise plot: the output spot noise and, for each
# schematic device, {name units power flicker}, power the sum of its
# generators' squares in V^2/Hz, flicker that of its 1overf generators,
# units the instances summed; the largest power first, equal powers by
# name. The rows must give the total's square within whole, or it fails.
# Returns {total rows}.
proc bandgap::noise_table {values inner spelling} {
    lassign [noise_generators $values] total devices
    set power [dict create]
    set flicker [dict create]
    set units [dict create]
    dict for {device generators} $devices {
        lassign [schematic_device $device $inner $spelling] name instance
        foreach d {power flicker} {
            if {![dict exists [set $d] $name]} { dict set $d $name 0.0 }
        }
        dict for {g v} $generators {
            dict set power $name [expr {[dict get $power $name] + $v * $v}]
            if {$g eq "1overf"} { dict set flicker $name [expr {[dict get $flicker $name] + $v * $v}] }
        }
        dict set units $name $instance 1
    }
    set rows {}
    set sum 0.0
    foreach name [lsort -dictionary [dict keys $power]] {
        set p [dict get $power $name]
        set sum [expr {$sum + $p}]
        lappend rows [list $name [dict size [dict get $units $name]] $p [dict get $flicker $name]]
    }
    set rows [lsort -real -decreasing -index 2 $rows]
    set t2 [expr {$total * $total}]
    if {![adds_up $sum $t2]} {
        error [format "the generators give %.6g V^2/Hz, the output noise %.6g V^2/Hz: the table is not whole" $sum $t2]
    }
    return [list $total $rows]
}

# Lines of noise_devices.txt
proc bandgap::noise_lines {total rows} {
    variable spot
    set t2 [expr {$total * $total}]
    set out [list "* Output spot noise of VREF at [format %g $spot] Hz by schematic device, largest first:" \
        [format "* total %.6f uV/rtHz (%.6g V^2/Hz). share: of the total's power; flicker: of the device's" \
            [expr {$total * 1e6}] $t2]]
    lappend out [format "%-12s %6s %14s %14s %10s %11s" device units noise_uv power_v2_hz share_pct flicker_pct]
    foreach r $rows {
        lassign $r name units p fl
        set share -
        set part -
        if {$t2 > 0} { set share [format %.3f [expr {$p / $t2 * 100}]] }
        if {$p > 0} { set part [format %.3f [expr {$fl / $p * 100}]] }
        lappend out [format "%-12s %6d %14.6f %14.6g %10s %11s" $name $units [expr {sqrt($p) * 1e6}] $p $share $part]
    }
    return $out
}

# Supply rejection of a gain |v(vref)| from VDD: {dB capped}, the gain at
# or below 10^(-psrr_cap/20) read as psrr_cap with capped 1
proc bandgap::psrr_db {gain} {
    variable psrr_cap
    if {![string is double -strict $gain] || !($gain >= 0)} { error "VREF's gain from VDD '$gain' is not a magnitude" }
    if {$gain <= 10 ** (-$psrr_cap / 20.0)} { return [list $psrr_cap 1] }
    set db [expr {-20 * log10($gain)}]
    if {$db == 0} { set db 0.0 }
    return [list $db 0]
}

# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------
#
# bench_NAME runs the decks and returns {points {label vref ptat ...}
# figure {args}}; figure_NAME turns the args into {name value} pairs once
# the guards hold. A pair named note is printed as a note line.

# One .op: the guard point and the figure's value, column col of the table
proc bandgap::op_bench {name col} {
    ngspice $name [deck $name {} [op_lines ${name}_op]]
    set op [read_op ${name}_op]
    return [list points [list [list op [dict get $op bg_vref] [dict get $op bg_ptat]]] \
        figure [list [dict get $op $col]]]
}

proc bandgap::bench_vref {} { return [op_bench vref bg_vref] }
proc bandgap::figure_vref {vref} {
    return [list vref_mv [format %.4f [expr {$vref * 1e3}]]]
}

proc bandgap::bench_idd {} { return [op_bench idd bg_idd] }
proc bandgap::figure_idd {idd} {
    return [list idd_ua [format %.4f [expr {$idd * 1e6}]]]
}

# One .dc sweep of temperature, each point started from the one before.
# It gave the VREF of a separate .op at each temperature within 8 uV at
# the five corners.
proc bandgap::bench_tc {} {
    variable dir
    variable t_start
    variable t_stop
    variable t_step
    variable reltol
    set n [expr {($t_stop - $t_start) / $t_step + 1}]
    ngspice tc [deck tc {} [list "option reltol=$reltol" "dc temp $t_start $t_stop $t_step" {*}[vectors] \
        "wrdata tc_sweep.txt [sweep_columns]"]]
    set rows [read_table [file join $dir tc_sweep.txt] [sweep_columns] temp-sweep $n]
    set temps {}
    set vrefs {}
    set points {}
    set k 0
    foreach r $rows {
        lassign $r t vref ptat
        set want [expr {$t_start + $k * $t_step}]
        if {abs($t - $want) > 1e-6} { error "tc sweep row [expr {$k + 1}]: [format %g $t] C, need $want C" }
        lappend temps $want
        lappend vrefs $vref
        lappend points [list "$want C" $vref $ptat]
        incr k
    }
    return [list points $points figure [list $temps $vrefs]]
}
proc bandgap::figure_tc {temps vrefs} {
    return [list tc_ppm [format %.3f [box_tc $temps $vrefs]]]
}

# An .op at {vdd}, then VDD swept upward from 0 V to {vdd}, each point
# started from the one below, so a reference that stays dead on the way up
# reads dead. A point that ngspice cannot reach from the one below it is
# solved afresh (gmin or source stepping) and may land on the zero-current
# solution; the figure then starts above that point, and a last point
# there fails the guards.
proc bandgap::bench_vdd {} {
    variable dir
    variable sweep_reltol
    variable v_step
    variable v_band
    variable restarts
    variable window
    variable floor
    variable counts
    set tail [list {*}[vectors] "wrdata vdd_sweep.txt [sweep_columns]"]
    ngspice vdd [deck vdd [list ".csparam bg_vsup = {vdd}"] [list {*}[op_lines vdd_op] \
        "option reltol=$sweep_reltol" "dc VDD 0 \$&bg_vsup $v_step" {*}$tail]] 1
    set op [read_op vdd_op]
    set vsup [dict get $op bg_vdd]
    set n [expr {int(round($vsup / $v_step)) + 1}]
    if {abs(($n - 1) * $v_step - $vsup) > 1e-6} {
        error "VDD [format %g $vsup] V is not a whole number of [format %g $v_step] V steps"
    }
    set rows [read_table [file join $dir vdd_sweep.txt] [sweep_columns] v-sweep]
    set part 0
    while {[llength $rows] < $n} {
        lassign [lindex $rows end] v_last vref_last ptat_last
        lassign $window lo hi
        if {!($vref_last >= $lo && $vref_last <= $hi && $ptat_last >= $floor)} {
            error [format "the sweep stopped after %.2f V, where VREF is %.5f V and the PTAT voltage %.3f mV: not a live point to go on from" \
                $v_last $vref_last [expr {$ptat_last * 1e3}]]
        }
        if {[incr part] > $restarts} { error "the sweep stopped more than $restarts times" }
        set start [format %.2f [expr {[llength $rows] * $v_step}]]
        variable restart_options
        set option [lindex $restart_options [expr {($part - 1) % [llength $restart_options]}]]
        dict lappend counts continued "$start ($option)"
        file delete [file join $dir vdd_sweep.txt]
        ngspice vdd_$part [deck vdd_$part [list ".csparam bg_vsup = {vdd}" $option] \
            [list "option reltol=$sweep_reltol" "dc VDD $start \$&bg_vsup $v_step" {*}$tail]] 1
        if {![file exists [file join $dir vdd_sweep.txt]]} continue
        if {[catch {read_table [file join $dir vdd_sweep.txt] [sweep_columns] v-sweep} more]} continue
        lappend rows {*}$more
    }
    if {[llength $rows] != $n} { error "vdd_sweep.txt: [llength $rows] rows, need $n" }
    set k 0
    foreach r $rows {
        set want [expr {$k * $v_step}]
        if {abs([lindex $r 0] - $want) > 1e-6} {
            error "vdd sweep row [expr {$k + 1}]: VDD [lindex $r 0] V, need $want V"
        }
        incr k
    }
    lassign [lindex $rows end] v_last vref_last ptat_last
    set points [list \
        [list "[format %g $vsup] V (.op)" [dict get $op bg_vref] [dict get $op bg_ptat]] \
        [list "[format %g $v_last] V (sweep's last point)" $vref_last $ptat_last]]
    set sweep [lmap r $rows { lrange $r 0 1 }]
    return [list points $points figure [list $sweep [dict get $op bg_vref] $v_band]]
}
proc bandgap::figure_vdd {sweep vref_op band} {
    return [list vdd_min_v [format %.3f [vdd_min $sweep $vref_op $band]]]
}

# Loop gain of kc_bandgap_open by a Tian probe at the OTA output: driver
# side OTA_OUT, load side GATE_BUS, so both loops through the gate bus
# are in it. After the .op (the guard point), one .ac sweep injects 1 V
# in series (Tv = -v(ota_out)/v(gate_bus)) and one 1 A into OTA_OUT
# (Ti = -i(driver)/i(load)). Neither ratio alone is the loop gain when
# OTA_OUT and the gate bus both have finite impedance; for a unilateral
# driver (Thevenin a, Zo) into ZL, T = (Tv Ti - 1)/(Tv + Ti + 2) is
# a ZL/(Zo + ZL). ac1 is the deck's first .ac plot.
proc bandgap::bench_loop {} {
    variable dir
    variable ac_start
    variable ac_stop
    variable ac_points
    set ac "ac dec $ac_points $ac_start $ac_stop"
    set probe {
        "VPRB GATE_BUS OTA_OUT DC 0 AC 0"
        "IPRB 0 OTA_OUT DC 0 AC 0"
    }
    ngspice loop [deck loop $probe [list {*}[op_lines loop_op] \
        "alter @vprb\[acmag\]=1" $ac \
        "let tv = -v(ota_out)/v(gate_bus)" \
        "alter @vprb\[acmag\]=0" "alter @iprb\[acmag\]=1" $ac \
        "let il = -i(vprb)" \
        "let ti = (1 - il)/il" \
        "let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)" \
        "let tl_db = db(tl)" \
        "let tl_phase = cph(tl)*180/pi" \
        "wrdata loop_ac.txt tl_db tl_phase"]]
    set op [read_op loop_op]
    set rows [read_ac [file join $dir loop_ac.txt]]
    return [list points [list [list op [dict get $op bg_vref] [dict get $op bg_ptat]]] figure [list $rows]]
}
proc bandgap::figure_loop {rows} {
    lassign [loop_margin $rows] margin frequency crossings
    set out [list pm_deg [format %.3f $margin] ugf_khz [format %.3f [expr {$frequency / 1e3}]]]
    set at [lmap c $crossings { format "%.3f kHz (margin %.3f deg)" [expr {[lindex $c 0] / 1e3}] [lindex $c 1] }]
    lappend out note "|T| falls through 0 dB at [join $at {, }]"
    return $out
}

# Control lines of an analysis driven from VDD (AC 1) after the .op, the
# lines that read its plot, then the operating point ngspice solved for
# it, written to NAME.txt as op_lines writes the .op's. keepopinfo keeps
# that point as plot op2 (the .op is op1); under_op checks its name.
proc bandgap::under_lines {analysis reading name} {
    return [list "set keepopinfo" "alter @vdd\[acmag\]=1" $analysis {*}$reading \
        "setplot op2" "echo \"bandgap guard plot: \$curplotname\"" {*}[vectors] \
        "wrdata $name.txt [join [op_columns]]"]
}

# The operating point under the analysis of bench, of the plot the log
# names, which must be kind's (NOISE or AC) own
proc bandgap::under_op {bench kind name} {
    variable dir
    set f [open [file join $dir $bench.log] r]
    set text [read $f]
    close $f
    if {![regexp -line {^bandgap guard plot: (.*?)\s*$} $text -> plot]} {
        error "$bench.log names no guard plot"
    }
    if {$plot ne "$kind Operating Point"} {
        error "$bench: the plot read as the $kind operating point is '$plot'"
    }
    return [read_op $name]
}

# The frequency of a one-point analysis, which must be spot
proc bandgap::at_spot {what f} {
    variable spot
    if {abs($f / $spot - 1) > 1e-9} { error "$what: [format %g $f] Hz, need [format %g $spot] Hz" }
}

# Guard points of the .op and of the operating point under an analysis
proc bandgap::two_points {op under analysis} {
    return [list [list op [dict get $op bg_vref] [dict get $op bg_ptat]] \
        [list "op under $analysis" [dict get $under bg_vref] [dict get $under bg_ptat]]]
}

# Output noise of VREF: after the .op, one .noise point at spot from VDD
# (a spectral density needs no second point; ngspice then makes no
# integrated plot), its plot written whole as an ASCII raw file. The last
# 1 of the .noise line asks for every generator at every point.
proc bandgap::bench_noise {} {
    variable dir
    variable spot
    variable netlist
    variable cell
    variable cells
    ngspice noise [deck noise {} [list {*}[op_lines noise_op] \
        {*}[under_lines "noise v(vref) vdd lin 1 $spot $spot 1" \
            {"set filetype=ascii" "write noise_spot.raw"} noise_under]]]
    set op [read_op noise_op]
    set under [under_op noise NOISE noise_under]
    set values [read_raw [file join $dir noise_spot.raw]]
    if {![dict exists $values frequency]} { error "noise_spot.raw has no frequency" }
    at_spot noise_spot.raw [dict get $values frequency]

    # the cell's own level: the guard probe's hierarchy
    set inner [join [lrange [split [lindex [dict get $cells $cell probe] 0] .] 0 end-1] .]
    lassign [noise_table $values $inner [spelling $netlist]] total rows
    return [list points [two_points $op $under .noise] figure [list $total $rows]]
}
proc bandgap::figure_noise {total rows} {
    variable dir
    variable spot
    set f [open [file join $dir noise_devices.txt] w]
    puts $f [join [noise_lines $total $rows] \n]
    close $f
    set out [list vn_1k_uv [format %.6f [expr {$total * 1e6}]]]
    set t2 [expr {$total * $total}]
    if {$t2 > 0} {
        set top {}
        foreach r [lrange $rows 0 4] {
            lassign $r name units p
            if {$p > 0} { lappend top [format "%s %.4g uV/rtHz (%.1f %%)" $name [expr {sqrt($p) * 1e6}] [expr {$p / $t2 * 100}]] }
        }
        lappend out note "largest at [format %g $spot] Hz, share of the output noise power: [join $top {, }];\
            every device in noise_devices.txt"
    } else {
        lappend out note "no generator reaches VREF at [format %g $spot] Hz"
    }
    return $out
}

# Supply rejection: after the .op, one .ac point at spot with AC 1 on VDD
proc bandgap::bench_psrr {} {
    variable dir
    variable spot
    ngspice psrr [deck psrr {} [list {*}[op_lines psrr_op] \
        {*}[under_lines "ac lin 1 $spot $spot" {"let bg_gain = mag(v(vref))" "wrdata psrr_ac.txt bg_gain"} \
            psrr_under]]]
    set op [read_op psrr_op]
    set under [under_op psrr AC psrr_under]
    set row [lindex [read_table [file join $dir psrr_ac.txt] {bg_gain} frequency 1] 0]
    at_spot psrr_ac.txt [lindex $row 0]
    return [list points [two_points $op $under .ac] figure [list [lindex $row 1]]]
}
proc bandgap::figure_psrr {gain} {
    variable psrr_cap
    lassign [psrr_db $gain] db capped
    set out [list psrr_1k_db [format %.3f $db]]
    if {$capped} {
        lappend out note [format "VREF's gain from VDD, %.3g, is at or below %.3g: the rejection reads %g dB" \
            $gain [expr {10 ** (-$psrr_cap / 20.0)}] $psrr_cap]
    }
    return $out
}

# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------

# Runs one bench; returns {status lines}, status 0 with its figures or 1
proc bandgap::main {bench} {
    variable benches
    if {$bench ni $benches} {
        return [list 1 [list "bandgap: unknown bench '$bench' (known: [join $benches {, }])"]]
    }
    variable counts
    variable cell
    variable bench_cells
    set counts {runs 0 rejected 0 starts 0}
    set cell [dict get $bench_cells $bench]
    if {[catch {
        inputs
        set result [bench_$bench]
        lassign [guards [dict get $result points]] summary fails
    } err]} {
        return [list 1 [list {*}[note] "bandgap $bench: void: $err"]]
    }
    set lines [note]
    lappend lines $summary
    if {[llength $fails]} {
        lappend lines {*}$fails "bandgap $bench: void: a guard failed, no figure"
        return [list 1 $lines]
    }
    if {[catch {figure_$bench {*}[dict get $result figure]} figures]} {
        lappend lines "bandgap $bench: void: $figures"
        return [list 1 $lines]
    }
    foreach {name value} $figures {
        lappend lines [expr {$name eq "note" ? "note: $value" : "$name = $value"}]
    }
    return [list 0 $lines]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts "usage: tclsh benches/bandgap.tcl BENCH   (BENCH: [join $bandgap::benches {, }])"
        exit 1
    }
    lassign [bandgap::main [lindex $argv 0]] status lines
    foreach l $lines { puts $l }
    exit $status
}
