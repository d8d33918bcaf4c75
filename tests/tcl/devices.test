# ============================================================================
#  devices.test -- tests of checks/devices.tcl, the allowed-devices check
# ============================================================================
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root checks devices.tcl]
set dcases [file join $kt_root tests cases devices]

# Offences of case files as {file line instance}, reasons left out
proc devices_found {args} {
    global dcases
    set out {}
    foreach b [devices::scan [lmap f $args { file join $dcases $f }]] {
        lassign $b p n inst
        lappend out [file tail $p] $n $inst
    }
    return $out
}

# Exit status of the command on case files
proc devices_exit {args} {
    global kt_root dcases
    set cmd [list tclsh [file join $kt_root checks devices.tcl] {*}[lmap f $args { file join $dcases $f }]]
    if {![catch {exec {*}$cmd 2>@1} out o]} { return 0 }
    set code [dict get $o -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} { return "did not run: $out" }
    return [lindex $code end]
}

# ---- clean netlists ---------------------------------------------------------

test devices-1.1 {every allowed device, mixed case, local subcircuit: passes} {
    devices_found clean.spice
} {}
test devices-1.2 {a subcircuit defined in another file given passes} {
    devices_found caller.spice shared.spice
} {}
test devices-1.3 {the same caller given alone fails} {
    devices_found caller.spice
} {caller.spice 4 X1}

# ---- offences ---------------------------------------------------------------

test devices-2.1 {a V element fails} {
    devices_found v_source.spice
} {v_source.spice 4 Vbias}
test devices-2.2 {an E element fails} {
    devices_found e_source.spice
} {e_source.spice 4 E1}
test devices-2.3 {a B element on a continuation line fails} {
    devices_found b_source.spice
} {b_source.spice 5 B1}
test devices-2.4 {a bare R element fails} {
    devices_found bare_r.spice
} {bare_r.spice 4 R2}
test devices-2.5 {a bare M element fails} {
    devices_found bare_m.spice
} {bare_m.spice 4 M1}
test devices-2.6 {an X calling nfet_01v8_lvt fails as a kit device not allowed} -body {
    lmap b [devices::scan [list [file join $dcases lvt.spice]]] { lrange $b 1 end }
} -result {{4 XN1 {calls the kit device sky130_fd_pr__nfet_01v8_lvt, which is not allowed here}}}
test devices-2.7 {an X calling an undefined subcircuit fails} -body {
    lmap b [devices::scan [list [file join $dcases undefined.spice]]] { lrange $b 1 end }
} -result {{4 XU1 {calls missing_cell, defined in none of the files given}}}
test devices-2.8 {the generic res_xhigh_po body given w fails} {
    devices_found res_width.spice
} {res_width.spice 4 XR1}
test devices-2.9 {a subcircuit under a kit device's name fails} {
    devices_found redefined.spice
} {redefined.spice 7 .subckt}
test devices-2.10 {an .include inside a cell fails} {
    devices_found include.spice
} {include.spice 4 .include}
test devices-2.11 {a subcircuit defined twice over the files given fails} {
    devices_found shared.spice shared.spice
} {shared.spice 2 .subckt}

# ---- garbled or missing input ----------------------------------------------

test devices-3.1 {a .subckt never closed fails as garbled, not as an offence} -body {
    devices_found open.spice
} -returnCodes error -match glob -result {*never closed*}
test devices-3.2 {a missing file fails} -body {
    devices_found no_such_file.spice
} -returnCodes error -match glob -result {*can't read*}
test devices-3.3 {an .ends with no .subckt fails} -body {
    devices_found stray_ends.spice
} -returnCodes error -match glob -result {*.ends with no .subckt*}
test devices-3.4 {an X line with no subcircuit fails} -body {
    devices_found x_no_subckt.spice
} -returnCodes error -match glob -result {*names no subcircuit*}

# ---- command ----------------------------------------------------------------

test devices-4.1 {the command exits 0 on clean files, 1 on each offence case} {
    list [devices_exit clean.spice] [devices_exit caller.spice shared.spice] \
        {*}[lmap f {v_source e_source b_source bare_r bare_m lvt undefined} { devices_exit $f.spice }]
} {0 0 1 1 1 1 1 1 1}
test devices-4.2 {the command exits 2 on a garbled file and on a missing one} {
    list [devices_exit open.spice] [devices_exit clean.spice no_such_file.spice]
} {2 2}
test devices-4.3 {the command exits 2 with no file} {
    catch {exec tclsh [file join $kt_root checks devices.tcl]} r o
    lindex [dict get $o -errorcode] end
} 2
