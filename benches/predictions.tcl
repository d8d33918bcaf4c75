# ============================================================================
#  predictions.tcl -- kc_bandgap's predicted figures held against simulation
# ============================================================================
#
#   tclsh benches/predictions.tcl ?-predictions FILE? DIR
#
# Reads the program's predictions (sizing/predictions.tsv unless FILE),
# simulates kc_bandgap's schematic (cells/kc_bandgap.spice and
# cells/kc_bandgap_open.spice) with the benches of benches/bandgap.tcl,
# each run in its own folder under DIR, and writes DIR/table.md. Exit
# status 0 when every comparison was made, misses included; 1 when a
# simulation voids, a prediction is missing or a row can't be read.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval predictions {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Tolerances. A ratio is simulated over predicted, met within 1 +-
    # amount; every amount is below 1, so a ratio below 0 (a swapped sign)
    # is a miss. A difference is simulated less predicted, in the unit.
    #        figure          unit     kind        amount  corners
    variable figures {
        i_q_ua          uA       ratio       0.10    {tt:27}
        i_l_ua          uA       ratio       0.10    {tt:27}
        i_3_ua          uA       ratio       0.10    {tt:27}
        i_t_ua          uA       ratio       0.10    {tt:27}
        i_2_ua          uA       ratio       0.10    {tt:27}
        tap_mv          mV       ratio       0.03    {tt:27}
        vref_mv         mV       ratio       0.03    {tt:27}
        supply_ua       uA       ratio       0.10    {tt:27}
        dvref_mv        mV       ratio       0.40    {tt:0 tt:100}
        line_mv         mV       ratio       0.40    {tt:27}
        gain_os         V/V      ratio       0.10    {tt:27}
        gain_thesis     V/V      ratio       0.10    {tt:27}
        sigma_vref_mv   mV       ratio       0.30    {tt:27}
        pm_deg          deg      difference  5       {tt:27 ff:0 ff:100 ss:0 ss:100}
        ugf_khz         kHz      ratio       0.25    {tt:27 ff:0 ff:100 ss:0 ss:100}
        cgb_pf          pF       ratio       0.10    {tt:27 ff:0 ff:100 ss:0 ss:100}
        noise_uv        uV/rtHz  ratio       0.30    {tt:27 ss:100}
    }

    # Simulated figures held against a prediction of another name
    variable against {
        tap_mv       {tap3_mv tap4_mv}
        gain_os      {offset_gain}
        gain_thesis  {offset_gain}
        noise_uv     {vn_1k_uv}
    }

    # Predictions read but not compared: figure "reason"
    variable left_out {}

    variable header   {figure corner value unit about}
    variable offset   0.001         ;# V, forced offset of A1, each sign
    variable samples  30            ;# mismatch samples of sigma(VREF)
    variable line_low 1.3           ;# V, lower supply of line_mv

    # Units of the .op by instance prefix in kc_bandgap_open: the figure
    # their currents add up to, and whether their cgg is the gate bus's
    #        group  current   gate_bus
    variable groups {
        Q1     i_q_ua    0
        M1     i_l_ua    1
        M2     -         1
        M3     i_3_ua    1
        A5     i_t_ua    0
        A7     i_2_ua    0
    }
}

# ----------------------------------------------------------------------------
#  Predictions file
# ----------------------------------------------------------------------------

proc predictions::figure_row {figure} {
    variable figures
    foreach {name unit kind amount corners} $figures {
        if {$name eq $figure} { return [list $unit $kind $amount $corners] }
    }
    return {}
}

# Comment lines '#' and blank lines, the header, then one row a line of
# five tab-separated fields. Returns a dict {figure corner} -> value of
# the compared figures; any row that can't be read, an unknown figure,
# corner or unit, a repeated row or a missing prediction fails.
proc predictions::read_predictions {path} {
    variable figures
    variable header
    variable left_out
    set lines [runs::read_lines $path "predictions file"]
    set what [file tail $path]
    set out [dict create]
    set seen {}
    set n 0
    set headed 0
    foreach l $lines {
        incr n
        if {[string trim $l] eq ""} continue
        if {!$headed} {
            if {[string index $l 0] eq "#"} continue
            if {[split $l \t] ne $header} {
                error "$what line $n: header '[string map {\t " | "} $l]' is not '[join $header { | }]', tab-separated"
            }
            set headed 1
            continue
        }
        set fields [split $l \t]
        if {[llength $fields] != 5} {
            error "$what line $n: [llength $fields] tab-separated fields, need 5 ([join $header {, }])"
        }
        lassign $fields figure corner value unit
        if {![bandgap::is_number $value]} { error "$what line $n: $figure at $corner: '$value' is not a number" }
        if {[list $figure $corner] in $seen} { error "$what line $n: $figure at $corner is given twice" }
        lappend seen [list $figure $corner]
        if {[dict exists $left_out $figure]} continue
        set row [figure_row $figure]
        if {![llength $row]} { error "$what line $n: unknown figure '$figure'" }
        lassign $row want_unit kind amount corners
        if {$corner ni $corners} { error "$what line $n: $figure at '$corner': not a corner of $figure ($corners)" }
        if {$unit ne $want_unit} { error "$what line $n: $figure in '$unit', need $want_unit" }
        dict set out [list $figure $corner] $value
    }
    if {!$headed} { error "$what: no header line" }
    set missing {}
    foreach {figure unit kind amount corners} $figures {
        foreach c $corners {
            if {![dict exists $out [list $figure $c]]} { lappend missing "$figure at $c" }
        }
    }
    if {[llength $missing]} { error "$what: no prediction of [join $missing {, }]" }
    return $out
}

# ----------------------------------------------------------------------------
#  Comparison
# ----------------------------------------------------------------------------

# One comparison: {comparison tolerance verdict}, verdict met or miss. A
# ratio to a zero prediction, or a value that is not a number, fails.
proc predictions::judge {figure predicted simulated} {
    set row [figure_row $figure]
    if {![llength $row]} { error "no tolerance for figure '$figure'" }
    lassign $row unit kind amount
    foreach v [list $predicted $simulated] {
        if {![bandgap::is_number $v]} { error "$figure: '$v' is not a number" }
    }
    switch -- $kind {
        ratio {
            if {$predicted == 0} { error "$figure: a ratio to a prediction of 0" }
            set r [expr {double($simulated) / $predicted}]
            set met [expr {abs($r - 1) <= $amount}]
            set comparison [format "ratio %.4f" $r]
            set tolerance [format "ratio 1 +- %g %%" [expr {$amount * 100}]]
        }
        difference {
            set d [expr {double($simulated) - $predicted}]
            set met [expr {abs($d) <= $amount}]
            set comparison [format "difference %+.3f %s" $d $unit]
            set tolerance [format "+- %g %s" $amount $unit]
        }
        default { error "$figure: unknown kind of tolerance '$kind'" }
    }
    return [list $comparison $tolerance [expr {$met ? "met" : "miss"}]]
}

# predicted: dict {figure corner} -> value. simulated: dict corner ->
# name -> value. Returns {status rows}, rows {figure corner name predicted
# simulated comparison tolerance verdict}. A prediction with no simulated
# figure, or one that can't be judged, is void and sets status 1.
proc predictions::compare {predicted simulated} {
    variable figures
    variable against
    set status 0
    set rows {}
    foreach {figure unit kind amount corners} $figures {
        set names [expr {[dict exists $against $figure] ? [dict get $against $figure] : [list $figure]}]
        foreach c $corners {
            foreach name $names {
                if {![dict exists $predicted [list $figure $c]]} {
                    lappend rows [list $figure $c $name - - "no prediction" - void]
                    set status 1
                    continue
                }
                set p [dict get $predicted [list $figure $c]]
                if {![dict exists $simulated $c $name]} {
                    lappend rows [list $figure $c $name $p - "no simulated figure" - void]
                    set status 1
                    continue
                }
                set s [dict get $simulated $c $name]
                if {[catch {judge $figure $p $s} judged]} {
                    lappend rows [list $figure $c $name $p $s $judged - void]
                    set status 1
                    continue
                }
                lappend rows [list $figure $c $name $p $s {*}$judged]
            }
        }
    }
    return [list $status $rows]
}

# ----------------------------------------------------------------------------
#  Tables and logs of the runs
# ----------------------------------------------------------------------------

# VREF of a sweep table (bandgap::read_table's form) at scale value x
proc predictions::sweep_at {path scale x} {
    set rows [bandgap::read_table $path [bandgap::sweep_columns] $scale]
    foreach r $rows {
        if {abs([lindex $r 0] - $x) < 1e-6} { return [lindex $r 1] }
    }
    error "[file tail $path]: no row at $scale [format %g $x]"
}

# Sample standard deviation (n - 1), as the specification's sigma row
proc predictions::sigma {values} {
    set n [llength $values]
    if {$n < 2} { error "sigma of $n values" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    return [expr {sqrt($sum / ($n - 1))}]
}

# Mismatch samples tt_sample_1 .. tt_sample_COUNT under dir and no other,
# each with command.log (one line 'vref_mv = NUMBER') and header.spice
# (one '.option seed=N'), every seed its own. Returns {seed value} pairs
# in sample order.
proc predictions::read_samples {dir count} {
    set out {}
    for {set k 1} {$k <= $count} {incr k} {
        set sample [file join $dir tt_sample_$k]
        foreach name {command.log header.spice} {
            if {![file readable [file join $sample $name]]} { error "sample $k: no $name in [file tail $sample]" }
        }
        set f [open [file join $sample command.log] r]
        set log [read $f]
        close $f
        set hits [regexp -all -inline -line {^vref_mv = (\S+)\s*$} $log]
        if {[llength $hits] != 2} { error "sample $k: [expr {[llength $hits] / 2}] lines 'vref_mv = ...', need 1" }
        set v [lindex $hits 1]
        if {![bandgap::is_number $v]} { error "sample $k: vref_mv '$v' is not a number" }
        set f [open [file join $sample header.spice] r]
        set head [read $f]
        close $f
        set seeds [regexp -all -inline -line {^\.option\s+seed\s*=\s*(\S+)\s*$} $head]
        if {[llength $seeds] != 2 || ![string is integer -strict [lindex $seeds 1]]} {
            error "sample $k: header.spice sets no single integer seed"
        }
        lappend out [list [lindex $seeds 1] $v]
    }
    set found [glob -nocomplain -tails -directory $dir tt_sample_*]
    if {[llength $found] != $count} { error "[llength $found] sample folders, need $count" }
    set seeds [lsort -unique [lmap p $out { lindex $p 0 }]]
    if {[llength $seeds] != $count} { error "the $count samples have [llength $seeds] distinct seeds" }
    return $out
}

# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------

# One bench of bandgap.tcl at corner and temp; offset forces A1's.
# Returns {figures lines}: figures a dict of its 'name = number' lines,
# or "void".
proc predictions::bench {dir netlist name bench corner temp {offset 0}} {
    return [runs::bench predictions $dir $netlist $name $bench [runs::point $corner $temp] \
        [list offset $offset]]
}

# The .op of kc_bandgap at corner and temp, with every unit's drain or
# emitter current and the gate bus's cgg; units as runs::units gives
# them. Returns {figures lines}: the currents in uA, taps and VREF in mV,
# the gate bus in pF; or "void".
proc predictions::op {dir netlist name corner temp units} {
    variable groups

    # a vector each unit
    set vectors [dict create]
    dict for {group members} $units {
        foreach unit $members {
            lassign $unit instance model family
            if {$family in {pnp npn}} {
                dict set vectors ie_$instance [runs::vector $unit ie]
            } else {
                dict set vectors id_$instance [runs::vector $unit id]
                dict set vectors cgg_$instance [runs::vector $unit cgg]
            }
        }
    }
    dict set vectors tap3 "v($runs::inner.tap3)"
    dict set vectors tap4 "v($runs::inner.tap4)"

    lassign [runs::op predictions $dir $netlist $name [runs::point $corner $temp] $vectors] value lines
    if {$value eq "void"} { return [list void $lines] }

    # sums of the units
    set sum [dict create cgb_pf 0.0]
    foreach {group current gate_bus} $groups {
        if {$current ne "-"} { dict set sum $current 0.0 }
        foreach unit [dict get $units $group] {
            lassign $unit instance model family
            if {$family in {pnp npn}} {
                dict set sum $current [expr {[dict get $sum $current] + [dict get $value ie_$instance] * 1e6}]
                continue
            }
            if {$current ne "-"} {
                dict set sum $current [expr {[dict get $sum $current] + [dict get $value id_$instance] * 1e6}]
            }
            if {$gate_bus} {
                dict set sum cgb_pf [expr {[dict get $sum cgb_pf] + [dict get $value cgg_$instance] * 1e12}]
            }
        }
    }
    dict set sum tap3_mv   [expr {[dict get $value tap3] * 1e3}]
    dict set sum tap4_mv   [expr {[dict get $value tap4] * 1e3}]
    dict set sum vref_mv   [expr {[dict get $value bg_vref] * 1e3}]
    dict set sum supply_ua [expr {[dict get $value bg_idd] * 1e6}]
    set out [dict map {k v} $sum { format %.6g $v }]
    dict for {k v} $out { lappend lines "$k = $v" }
    runs::write_lines [file join $dir $name output.txt] $lines
    return [list $out $lines]
}

# sigma(VREF) from signoff's own mismatch runs of the vref bench: the
# samples' logs and headers are copied out of build/signoff into dir/name
# at once, since the next signoff call empties it. Returns {sigma note}
# or {void note}.
proc predictions::mismatch {dir name} {
    variable root
    variable samples
    set run [file join $dir $name]
    file delete -force $run
    file mkdir $run
    set exe [auto_execok signoff]
    if {$exe eq ""} { return [list void "signoff is not on PATH"] }
    set old [pwd]
    cd $root
    try {
        set rc [catch {exec {*}$exe sim signoff/bandgap.toml vref --corner tt --schematic --samples $samples 2>@1} out]
    } finally {
        cd $old
    }
    runs::write_lines [file join $run signoff.out] [list $out]
    if {$rc} { return [list void "signoff sim exited non-zero, see $name/signoff.out"] }
    if {![regexp -line {runs in (\S+)\s*$} $out -> where]} {
        return [list void "signoff sim named no run folder, see $name/signoff.out"]
    }
    set from [file join $root $where vref]
    foreach sample [glob -nocomplain -directory $from tt_sample_*] {
        set to [file join $run [file tail $sample]]
        file mkdir $to
        foreach f {command.log header.spice} {
            if {[file exists [file join $sample $f]]} { file copy [file join $sample $f] $to }
        }
    }
    if {[catch {read_samples $run $samples} pairs]} { return [list void $pairs] }
    set seeds [lsort -integer [lmap p $pairs { lindex $p 0 }]]
    set value [format %.6g [sigma [lmap p $pairs { lindex $p 1 }]]]
    return [list $value "sigma_vref_mv is the standard deviation (n - 1) of vref_mv over the\
        $samples samples of 'signoff sim signoff/bandgap.toml vref --corner tt --schematic\
        --samples $samples' (seeds [lindex $seeds 0] to [lindex $seeds end]), read from each\
        sample's log, copied to $name."]
}

# ----------------------------------------------------------------------------
#  The simulations
# ----------------------------------------------------------------------------

# Every run under dir. Returns {simulated notes}: simulated a dict
# corner -> name -> value, notes the lines of the table's notes, every
# void among them.
proc predictions::simulate {dir} {
    variable offset
    variable line_low
    variable groups
    set netlist [runs::netlist $dir]
    set sim [dict create]
    set notes {}
    set voids {}

    # operating points
    set failed [catch {runs::units $netlist [lmap {group current gate_bus} $groups { set group }] \
        {nfet pfet pnp}} units]
    foreach ct [lindex [figure_row cgb_pf] 3] {
        lassign [split $ct :] corner temp
        set name op_${corner}_$temp
        if {$failed} { lappend voids "$name: $units"; continue }
        lassign [op $dir $netlist $name $corner $temp $units] result lines
        if {$result eq "void"} { lappend voids "$name: [lindex $lines end]"; continue }
        if {$ct eq "tt:27"} {
            dict for {k v} $result { dict set sim $ct $k $v }
        } else {
            dict set sim $ct cgb_pf [dict get $result cgb_pf]
        }
    }

    # offset gain
    set v {}
    foreach {name os} [list vref_os_plus $offset vref_os_minus [expr {-$offset}]] {
        lassign [bench $dir $netlist $name vref tt 27 $os] result lines
        if {$result eq "void"} { lappend voids "$name: [lindex $lines end]"; continue }
        lappend v [dict get $result vref_mv]
    }
    if {[llength $v] == 2} {
        dict set sim tt:27 offset_gain [format %.6g [expr {([lindex $v 0] - [lindex $v 1]) / (2e3 * $offset)}]]
    }

    # VREF at 0 and 100 C less VREF at 27 C
    lassign [bench $dir $netlist vref_tt_27 vref tt 27] ref lines
    if {$ref eq "void"} { lappend voids "vref_tt_27: [lindex $lines end]" }
    lassign [bench $dir $netlist tc_tt tc tt 27] tc lines
    if {$tc eq "void"} { lappend voids "tc_tt: [lindex $lines end]" }
    if {$ref ne "void" && $tc ne "void"} {
        foreach t {0 100} {
            if {[catch {sweep_at [file join $dir tc_tt tc_sweep.txt] temp-sweep $t} vt]} {
                lappend voids "tc_tt: $vt"
                continue
            }
            dict set sim tt:$t dvref_mv [format %.6g [expr {$vt * 1e3 - [dict get $ref vref_mv]}]]
        }
    }

    # VREF(1.8 V) - VREF(1.3 V)
    lassign [bench $dir $netlist vdd_tt_27 vdd tt 27] vdd lines
    if {$vdd eq "void"} {
        lappend voids "vdd_tt_27: [lindex $lines end]"
    } elseif {[catch {
        set table [file join $dir vdd_tt_27 vdd_sweep.txt]
        set high [sweep_at $table v-sweep 1.8]
        set low [sweep_at $table v-sweep $line_low]
    } err]} {
        lappend voids "vdd_tt_27: $err"
    } else {
        dict set sim tt:27 line_mv [format %.6g [expr {($high - $low) * 1e3}]]
        if {[lsearch -regexp $lines {^note: ngspice gave up on a sweep point}] >= 0} {
            lappend notes "line_mv: the vdd bench's sweep restarted; both of its rows are from the last part."
        }
    }

    # sigma(VREF)
    lassign [mismatch $dir sigma_tt_27] value note
    if {$value eq "void"} {
        lappend voids "sigma_tt_27: $note"
    } else {
        dict set sim tt:27 sigma_vref_mv $value
        lappend notes $note
    }

    # output noise at 1 kHz
    foreach ct [lindex [figure_row noise_uv] 3] {
        lassign [split $ct :] corner temp
        set name noise_${corner}_$temp
        lassign [bench $dir $netlist $name noise $corner $temp] result lines
        if {$result eq "void"} { lappend voids "$name: [lindex $lines end]"; continue }
        dict set sim $ct vn_1k_uv [dict get $result vn_1k_uv]
    }

    # loop gain
    foreach ct [lindex [figure_row pm_deg] 3] {
        lassign [split $ct :] corner temp
        set name loop_${corner}_$temp
        lassign [bench $dir $netlist $name loop $corner $temp] result lines
        if {$result eq "void"} { lappend voids "$name: [lindex $lines end]"; continue }
        foreach k {pm_deg ugf_khz} {
            if {[dict exists $result $k]} { dict set sim $ct $k [dict get $result $k] }
        }
    }

    foreach v $voids { lappend notes "Void: $v" }
    return [list $sim $notes]
}

# ----------------------------------------------------------------------------
#  Table
# ----------------------------------------------------------------------------

# The first comment line of a predictions file, or ""
proc predictions::origin {path} {
    foreach l [runs::read_lines $path "predictions file"] {
        if {[string index $l 0] ne "#"} break
        set t [string trim [string range $l 1 end]]
        if {$t ne ""} { return $t }
    }
    return ""
}

# Lines of table.md
proc predictions::table {stamp source origin rows notes seconds} {
    variable left_out
    set out [list "predictions $stamp" ""]
    lappend out "The predictions of $source[expr {$origin eq "" ? "" : " ($origin)"}] are held against\
        simulation of kc_bandgap's schematic below. Each run has its own folder beside this table."
    lappend out ""
    lappend out "| Figure | Corner | Unit | Simulated as | Predicted | Simulated | Comparison | Tolerance | Status |"
    lappend out "|---|---|---|---|---|---|---|---|---|"
    set counts [dict create met 0 miss 0 void 0]
    foreach r $rows {
        lassign $r figure corner name p s comparison tolerance verdict
        dict incr counts $verdict
        set unit [lindex [figure_row $figure] 0]
        lappend out "| $figure | $corner | $unit | $name | $p | $s | $comparison | $tolerance | $verdict |"
    }
    lappend out ""
    lappend out [format "%d met, %d missed, %d void; wall time %d s." \
        [dict get $counts met] [dict get $counts miss] [dict get $counts void] $seconds]
    dict for {figure why} $left_out { lappend out "$figure is read but not compared, since $why." }
    foreach n $notes { lappend out $n }
    return $out
}

proc predictions::main {argv} {
    variable root
    set start [clock milliseconds]
    set stamp "[clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    set file [file join $root sizing predictions.tsv]
    if {[lindex $argv 0] eq "-predictions"} {
        set argv [lassign $argv - file]
    }
    if {[llength $argv] != 1 || $file eq ""} {
        error "usage: tclsh benches/predictions.tcl ?-predictions FILE? DIR"
    }
    set dir [file normalize [lindex $argv 0]]
    set predicted [read_predictions $file]
    file mkdir $dir
    lassign [simulate $dir] simulated notes
    lassign [compare $predicted $simulated] status rows
    set seconds [expr {([clock milliseconds] - $start) / 1000}]
    set source [file normalize $file]
    if {[string first $root/ $source] == 0} { set source [string range $source [string length $root/] end] }
    set lines [table $stamp $source [origin $file] $rows $notes $seconds]
    runs::write_lines [file join $dir table.md] $lines
    return [list $status $lines]
}

runs::command predictions [info script]
