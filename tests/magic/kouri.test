# ============================================================================
#  kouri.test -- drawing, checks and the caller's state in kouri
# ============================================================================
package require tcltest
namespace import -force tcltest::*
package require kouri

proc no_cell {name} { expr {[cellname list exists $name] eq "0"} }

# The caller's cell, window cell and box before and after a call: returns
# the call's value and 1 when the window cell and the box came back
proc kk_keeps {script} {
    if {[cellname list exists kk_caller] eq "0"} {
        cellname create kk_caller
    }
    load kk_caller
    box values 1um 2um 3um 4um
    set box [box values]
    set value [uplevel #0 $script]
    list $value [expr {[cellname list window] eq "kk_caller" && [box values] eq $box}]
}

# ---- rings -----------------------------------------------------------------
test ring-1.1 {a negative ring width fails and leaves no cell} -body {
    list [catch {kouri::ptap_ring t_r11 {0 0 5 5} -width -0.5} e] [string match *negative* $e] [no_cell t_r11]
} -result {1 1 1}
test ring-1.2 {an off-grid ring width fails and leaves no cell} -body {
    list [catch {kouri::ptap_ring t_r12 {0 0 5 5} -width 0.5025} e] [string match *grid* $e] [no_cell t_r12]
} -result {1 1 1}
test ring-1.3 {a ring width one step under 0.42 um fails; 0.42 um draws} -body {
    set a [catch {kouri::ptap_ring t_r13a {0 0 5 5} -width 0.415} e]
    set t [kouri::ptap_ring t_r13b {0 0 5 5} -width 0.42]
    list $a [no_cell t_r13a] [no_cell t_r13b] [llength [kouri::terminal $t VSS]]
} -result {1 1 0 8}
test ring-1.4 {an n-well ring that is not filled needs 0.48 um} -body {
    set a [catch {kouri::nwell_ring t_r14a {0 0 5 5} -width 0.475 -fill 0} e]
    set t [kouri::nwell_ring t_r14b {0 0 5 5} -width 0.48 -fill 0]
    list $a [string match *0.48* $e] [no_cell t_r14a] [no_cell t_r14b]
} -result {1 1 1 0}
test ring-1.5 {an inside-out inner box fails and leaves no cell} -body {
    list [catch {kouri::nwell_ring t_r15 {5 0 0 5}} e] [string match *inside*out* $e] [no_cell t_r15]
} -result {1 1 1}
test ring-1.6 {a garbled net name fails and leaves no cell} -body {
    list [catch {kouri::ptap_ring t_r16 {0 0 5 5} -net "V SS"} e] [string match *not*a*name* $e] [no_cell t_r16]
} -result {1 1 1}
test ring-1.7 {a -fill that is not 0 or 1 fails} -body {
    list [catch {kouri::nwell_ring t_r17 {0 0 5 5} -fill 2} e] $e [no_cell t_r17]
} -result {1 {kouri::nwell_ring: -fill must be 0 or 1, got '2'} 1}
test ring-1.8 {a cell that exists already is not drawn over} -body {
    kouri::ptap_ring t_r18 {0 0 5 5}
    list [catch {kouri::ptap_ring t_r18 {0 0 9 9}} e] [string match *exists* $e]
} -result {1 1}
test ring-2.1 {the ring's met1 sides span the inner box grown by the width} -body {
    set t [kouri::ptap_ring t_r21 {1 2 6 5} -width 0.5 -net VSS]
    set xs {}; set ys {}
    foreach r [kouri::terminal $t VSS] {
        lassign $r layer x1 y1 x2 y2
        if {$layer ne "m1"} continue
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
} -result {0.500 6.500 1.500 5.500}
test ring-2.2 {asking a terminal dict for an unknown net fails} -body {
    set t [kouri::ptap_ring t_r22 {0 0 5 5} -net VSS]
    kouri::terminal $t VDD
} -returnCodes error -result {kouri::terminal: unknown net 'VDD' (the cell has: VSS)}
test ring-2.3 {a net asked for in the wrong case is named} -body {
    kouri::terminal {VSS {{m1 0 0 1 1}}} vss
} -returnCodes error -result {kouri::terminal: unknown net 'vss' (names differ only in case from 'VSS') (the cell has: VSS)}

# ---- the PNP array ---------------------------------------------------------
test pnp-1.1 {a 2 x 2 centre does not fit a 3 x 3 array} -body {
    list [catch {kouri::pnp_array t_p11 -centre {2 2}} e] [string match *does*not*fit* $e] [no_cell t_p11]
} -result {1 1 1}
test pnp-1.2 {a centre taller than the array does not fit} -body {
    list [catch {kouri::pnp_array t_p12 -rows 3 -cols 3 -centre {5 1}} e] [string match *does*not*fit* $e] [no_cell t_p12]
} -result {1 1 1}
test pnp-1.3 {a centre that takes every unit leaves nothing for the second net} -body {
    list [catch {kouri::pnp_array t_p13 -rows 3 -cols 3 -centre {3 3}} e] [string match *leaves*no*unit* $e] [no_cell t_p13]
} -result {1 1 1}
test pnp-1.4 {an unknown centre net fails} -body {
    list [catch {kouri::pnp_array t_p14 -nets {E1 E2} -centre_net E3} e] $e [no_cell t_p14]
} -result {1 {kouri::pnp_array: -centre_net 'E3' is not one of the emitter nets (E1, E2)} 1}
test pnp-1.5 {two equal emitter nets, or the tie among them, fail} -body {
    list [catch {kouri::pnp_array t_p15a -nets {E1 E1}}] [catch {kouri::pnp_array t_p15b -nets {E1 VSS}}] \
        [no_cell t_p15a] [no_cell t_p15b]
} -result {1 1 1 1}
test pnp-1.6 {a ring gap one step under 0.505 um fails; a negative one fails} -body {
    list [catch {kouri::pnp_array t_p16a -ring_gap 0.5}] [catch {kouri::pnp_array t_p16b -ring_gap -1}] \
        [no_cell t_p16a] [no_cell t_p16b]
} -result {1 1 1 1}
test pnp-1.7 {an off-grid ring width fails} -body {
    list [catch {kouri::pnp_array t_p17 -ring_width 0.5001} e] [string match *grid* $e] [no_cell t_p17]
} -result {1 1 1}
test pnp-1.8 {an unknown device fails} -body {
    list [catch {kouri::pnp_array t_p18 -device sky130_fd_pr__pnp_nokit} e] [string match *-device*nokit*not*a*device* $e] \
        [no_cell t_p18]
} -result {1 1 1}
test pnp-1.9 {zero rows fail} -body {
    list [catch {kouri::pnp_array t_p19 -rows 0} e] [no_cell t_p19]
} -result {1 1}
test pnp-1.10 {the argument check alone names pnp_array} -body {
    kouri::pnp_args {-rows 0}
} -returnCodes error -result {kouri::pnp_array: -rows = 0 is below its least value of 1 (an array has at least one unit a side)}
test pnp-2.1 {3 x 3: one centre unit on E1, eight on E2} -body {
    set o [kouri::pnp_args {-rows 3 -cols 3}]
    set n {}
    for {set r 0} {$r < 3} {incr r} { for {set c 0} {$c < 3} {incr c} { lappend n [kouri::pnp_net $o $r $c] } }
    list [llength [lsearch -all $n E1]] [lsearch $n E1]
} -result {1 4}
test pnp-2.2 {4 x 4 takes a 2 x 2 centre by default} -body {
    set o [kouri::pnp_args {-rows 4 -cols 4 -nets {A B}}]
    set n {}
    for {set r 0} {$r < 4} {incr r} { for {set c 0} {$c < 4} {incr c} { lappend n [kouri::pnp_net $o $r $c] } }
    list [dict get $o centre] [lsearch -all $n A]
} -result {{2 2} {5 6 9 10}}
test pnp-2.3 {a centre net given second takes the centre} -body {
    set o [kouri::pnp_args {-nets {E2 E1} -centre_net E1}]
    list [kouri::pnp_net $o 1 1] [kouri::pnp_net $o 0 0]
} -result {E1 E2}
test pnp-2.4 {the option dict that pnp_draw receives} -body {
    lsort [dict keys [kouri::pnp_args {}]]
} -result {centre centre_net cols device nets outer_net ring_gap ring_width rows tie}
test pnp-3.1 {a drawn 3 x 3 array has nine units and terminals for E1, E2 and VSS} -body {
    set t [kouri::pnp_array t_p31]
    # Count the unit instances in the cell as Magic saves it
    set dir [file normalize [file join $kt_out mag]]
    file mkdir $dir
    set before [cellname list window]
    load t_p31
    save [file join $dir t_p31]
    load $before
    set f [open [file join $dir t_p31.mag] r]; set mag [read $f]; close $f
    list [llength [cellname list children t_p31]] \
        [regexp -all -line {^use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 +Q_[0-2]_[0-2]( |$)} $mag] \
        [lsort [dict keys $t]]
} -result {1 9 {E1 E2 VSS}}

# ---- helpers ---------------------------------------------------------------
test helper-1.1 {a failure inside a new cell's drawing deletes that cell} -body {
    list [catch {kouri::new_cell t_h11 { kouri::rect m1 0 0 1 1; error "planted failure" }} e] $e [no_cell t_h11]
} -result {1 {kouri::new_cell: planted failure} 1}
test helper-1.2 {a via stack downward fails} -body {
    kouri::via_stack m2 m1 0 0 1 1
} -returnCodes error -result {kouri::via_stack: a via stack goes upward, got m2 to m1}
test helper-1.3 {a via box one step too small for via2 (and large enough for via1) fails} -body {
    kouri::new_cell t_h13 { kouri::via_stack m1 m3 0 0 0.395 0.395 }
} -returnCodes error -match glob -result {*too small for via2*}
test helper-1.4 {an unknown routing layer fails} -body {
    kouri::strap m7 0 0 5 0 0.5
} -returnCodes error -match glob -result {*layer 'm7' is not a routing layer*}
test helper-1.5 {a diagonal strap fails} -body {
    kouri::strap m1 0 0 5 5 0.5
} -returnCodes error -match glob -result {*along x or along y*}
test helper-1.6 {a via box of 0.4 um takes via1 and via2} -body {
    kouri::new_cell t_h16 { kouri::via_stack m1 m3 0 0 0.4 0.4 }
    no_cell t_h16
} -result 0
test helper-1.7 {a refusal carries the error code KOURI REFUSED} -body {
    catch {kouri::rect m7 0 0 1 1} e options
    dict get $options -errorcode
} -result {KOURI REFUSED}

# ---- the caller's state ----------------------------------------------------
test state-1.1 {ptap_ring gives back the caller's cell and box} -body {
    lindex [kk_keeps {kouri::ptap_ring t_s11 {0 0 5 5}}] 1
} -result 1
test state-1.2 {nwell_ring gives back the caller's cell and box} -body {
    lindex [kk_keeps {kouri::nwell_ring t_s12 {0 0 5 5} -fill 0 -width 0.5}] 1
} -result 1
test state-1.3 {pnp_array gives back the caller's cell and box} -body {
    lindex [kk_keeps {kouri::pnp_array t_s13 -rows 1 -cols 3}] 1
} -result 1
test state-1.4 {new_cell gives back the caller's cell and box} -body {
    kk_keeps {kouri::new_cell t_s14 { kouri::rect m1 0 0 1 1; cellname list window }}
} -result {t_s14 1}
test state-1.5 {device gives back the caller's cell and box and places into it} -body {
    set r [kk_keeps {kouri::device sky130_fd_pr__nfet_01v8 M_s15 10 10 w 1 l 0.15}]
    list [string match sky130_fd_pr__nfet_01v8_* [lindex $r 0]] [lindex $r 1] \
        [expr {"M_s15" in [cellname list childinst kk_caller]}]
} -result {1 1 1}
test state-1.6 {rect, via_stack, strap and label_port paint the caller's cell and keep its box} -body {
    list [lindex [kk_keeps {kouri::rect m1 20 20 22 22}] 1] \
        [lindex [kk_keeps {kouri::via_stack m1 m2 20 20 21 21}] 1] \
        [lindex [kk_keeps {kouri::strap m2 20 21.5 22 21.5 0.2}] 1] \
        [lindex [kk_keeps {kouri::label_port S16 m1 21.5 20 22 22}] 1]
} -result {1 1 1 1}
test state-1.7 {a failing drawing gives back the caller's cell and box} -body {
    lindex [kk_keeps {catch {kouri::new_cell t_s17 { kouri::rect m1 0 0 1 1; error "planted failure" }}}] 1
} -result 1
test state-1.8 {the units the caller set are kept} -body {
    load kk_caller
    units microns
    set before [units]
    kouri::ptap_ring t_s18 {0 0 5 5}
    set after [units]
    units default
    expr {$before eq $after}
} -result 1
test state-1.9 {with no box kept, the box goes back to the caller's cell} -body {
    load kk_caller
    set state [kouri::state]
    dict set state box ""
    kouri::new_cell t_s19 { kouri::rect m1 0 0 1 1 }
    load t_s19
    box values 0um 0um 1um 1um
    kouri::restore $state
    list [cellname list window] [expr {[box values -edit] ne ""}]
} -result {kk_caller 1}
test state-1.10 {a failing call that placed a new cell into the caller's cell names it} -body {
    load kk_caller
    set r [catch {kouri::guard planted {
        cellname create t_s110
        box values 30um 30um 30um 30um
        getcell t_s110
        error "planted failure"
    }} e]
    set left [cellname list exists t_s110]
    select cell t_s110_0
    delete
    select clear
    cellname delete t_s110
    list $r $e $left
} -result {1 {kouri::planted: planted failure (cells left behind: t_s110)} t_s110}
test state-1.11 {device places alike whatever units the caller set} -body {
    load kk_caller
    set units [units]
    units microns
    kouri::device sky130_fd_pr__nfet_01v8 M_s111a 40 40 w 1 l 0.15
    units internal
    kouri::device sky130_fd_pr__nfet_01v8 M_s111b 60 40 w 1 l 0.15
    units {*}$units
    set boxes {}
    foreach inst {M_s111a M_s111b} {
        select clear
        select cell $inst
        lappend boxes [select bbox]
    }
    select clear
    lassign $boxes a b
    list [expr {[lindex $b 0] - [lindex $a 0]}] [expr {[lindex $b 1] - [lindex $a 1]}]
} -result {4000 0}
