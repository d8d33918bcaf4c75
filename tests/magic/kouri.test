# Tests of the kouri library's argument checks and drawing, run inside
# Magic (tests/runner.tcl, suite magic). A call with a bad argument must
# stop with a clear error and leave no cell behind.
package require tcltest
namespace import -force tcltest::*
package require kouri

proc no_cell {name} { expr {[cellname list exists $name] eq "0"} }

# ---- rings ---------------------------------------------------------------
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
test ring-1.7 {an unknown option fails and leaves no cell} -body {
    list [catch {kouri::ptap_ring t_r17 {0 0 5 5} -gap 1} e] [string match *unknown*option* $e] [no_cell t_r17]
} -result {1 1 1}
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
} -returnCodes error -match glob -result {*unknown net 'VDD'*VSS*}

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
    list [catch {kouri::pnp_array t_p14 -nets {E1 E2} -centre_net E3} e] [string match *unknown*net*E3* $e] [no_cell t_p14]
} -result {1 1 1}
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
    list [catch {kouri::pnp_array t_p18 -device sky130_fd_pr__pnp_nokit} e] [string match *unknown*device* $e] [no_cell t_p18]
} -result {1 1 1}
test pnp-1.9 {zero rows fail} -body {
    list [catch {kouri::pnp_array t_p19 -rows 0} e] [no_cell t_p19]
} -result {1 1}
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
test pnp-3.1 {a drawn 3 x 3 array has nine units and terminals for E1, E2 and VSS} -body {
    set t [kouri::pnp_array t_p31]
    # Count the unit instances in the cell as Magic saves it.
    set dir [file normalize [file join $kt_out mag]]
    file mkdir $dir
    save [file join $dir t_p31]
    set f [open [file join $dir t_p31.mag] r]; set mag [read $f]; close $f
    list [llength [cellname list children t_p31]] \
        [regexp -all -line {^use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 +Q_[0-2]_[0-2]( |$)} $mag] \
        [lsort [dict keys $t]]
} -result {1 9 {E1 E2 VSS}}

# ---- helpers ---------------------------------------------------------------
test helper-1.1 {a failure inside a new cell's drawing deletes that cell} -body {
    list [catch {kouri::new_cell t_h11 { kouri::rect m1 0 0 1 1; error "planted failure" }} e] $e [no_cell t_h11]
} -result {1 {planted failure} 1}
test helper-1.2 {a via stack downward fails} -body {
    kouri::via_stack m2 m1 0 0 1 1
} -returnCodes error -match glob -result {*upward*}
test helper-1.3 {a via box one step too small for via2 (and large enough for via1) fails} -body {
    kouri::new_cell t_h13 { kouri::via_stack m1 m3 0 0 0.395 0.395 }
} -returnCodes error -match glob -result {*too small for via2*}
test helper-1.4 {an unknown routing layer fails} -body {
    kouri::strap m7 0 0 5 0 0.5
} -returnCodes error -match glob -result {*unknown routing layer 'm7'*}
test helper-1.5 {a diagonal strap fails} -body {
    kouri::strap m1 0 0 5 5 0.5
} -returnCodes error -match glob -result {*along x or along y*}
