# ============================================================================
#  mim_bench.test -- tests of bench mim on kc_mim
# ============================================================================
#
# benches/mim.tcl run as signoff runs a command bench: from the project's
# root, with a made-up SIGNOFF_* environment, a header written here and a
# run folder under $kt_out/mim. Stand-ins of ideal capacitors
# (tests/cases/benches/mim_*.spice) against their values, the hand figure
# of Cc at tt by hand, the card reader on tests/cases/kit/lin_cpmimc_*,
# missing and garbled input, and the schematic cells/kc_mim.spice with
# the kit's tt models against the card's own width correction.
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root benches mim.tcl]

set mb_cases  [file join $kt_root tests cases]
set mb_out    [file normalize [file join $kt_out mim]]
set mb_script [file join $kt_root benches mim.tcl]
file delete -force $mb_out
file mkdir $mb_out

# ----------------------------------------------------------------------------
#  Helpers
# ----------------------------------------------------------------------------

proc mb_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# Header of a run. card: the two card values as .params; kit: the kit's
# models at tt as kit.tcl's head writes them, with .temp
proc mb_header {dir kind} {
    global kt_root
    switch -- $kind {
        card    { set text ".param camimc=2.00e-15 cpmimc=0.19e-15\n" }
        card_ff { set text ".param camimc=1.778e-15 cpmimc=0.03e-15\n" }
        kit     { set text [exec [info nameofexecutable] [file join $kt_root benches kit.tcl] head tt -body ""]\n }
        default { error "mb_header: unknown kind '$kind'" }
    }
    append text ".temp 27\n"
    return [mb_write [file join $dir header.sp] $text]
}

# Runs the bench in $kt_out/mim/NAME/run on netlist with a header of
# kind; drop names SIGNOFF_* variables left unset. Returns {status output}.
proc mb_run {name netlist {kind card} {drop {}}} {
    global mb_out mb_script kt_root
    set dir [file join $mb_out $name]
    file mkdir [file join $dir run]
    set vars [dict create \
        SIGNOFF_HEADER  [mb_header $dir $kind] \
        SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR     [file join $dir run] \
        SIGNOFF_CORNER  tt \
        SIGNOFF_PROCESS tt \
        SIGNOFF_VDD     1.8 \
        SIGNOFF_TEMP    27 \
        SIGNOFF_SEED    ""]
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    dict for {k v} $vars {
        if {$k ni $drop} { set ::env($k) $v }
    }
    set old [pwd]
    cd $kt_root
    try {
        set status [catch {exec [info nameofexecutable] $mb_script 2>@1} out opts]
        if {$status} {
            set code [dict get $opts -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            regsub {\n?child process exited abnormally$} $out "" out
        }
    } finally {
        cd $old
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        array set ::env $saved
    }
    mb_write [file join $dir output.txt] $out
    return [list $status $out]
}

# Lines of the form 'name = number', as a dict
proc mb_figures {out} {
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\S+) = (\S+)$} $out] {
        dict set figures $name $value
    }
    return $figures
}

# {status figures} of a run on a case of tests/cases/benches
proc mb_case {name case {kind card} {drop {}}} {
    global mb_cases
    lassign [mb_run $name [file join $mb_cases benches $case.spice] $kind $drop] status out
    return [list $status [mb_figures $out]]
}

# {status void-line-matches} of a run that must be void: no figure, and
# the one line 'mim: void: ...' matching pattern
proc mb_void {name case pattern {kind card} {drop {}}} {
    global mb_cases
    lassign [mb_run $name [file join $mb_cases benches $case.spice] $kind $drop] status out
    list $status [dict size [mb_figures $out]] [string match "mim: void: $pattern" [string trim $out]]
}

# Cc at tt by hand: 18 units of 29.86 um x 29.86 um, camimc 2.00 fF/um^2
# and cpmimc 0.19 fF/um (the kit's tt card). One unit: 2.00 x 891.6196 =
# 1783.2392 fF of area and 0.19 x 2 x 59.72 = 22.6936 fF of perimeter,
# 1805.9328 fF; 18 units 32506.79 fF.
set mb_hand_tt 32.50679

# ----------------------------------------------------------------------------
#  The hand figure and the card
# ----------------------------------------------------------------------------

test mim_bench-1.1 {Cc's entry of the sizes file} {
    mim::entry [file join $kt_root cells kc_bandgap.sizes.tcl]
} {29.86 29.86 18}
test mim_bench-1.2 {the hand figure of Cc at tt, as worked out above} {
    format %.5f [mim::hand 29.86 29.86 18 2.00e-15 0.19e-15]
} $mb_hand_tt
test mim_bench-1.3 {unequal sides in both orders give one figure} {
    list [format %.6f [mim::hand 10 20 1 2e-15 0.19e-15]] [format %.6f [mim::hand 20 10 1 2e-15 0.19e-15]]
} {0.411400 0.411400}
test mim_bench-1.4 {the kit's perimeter term at tt, ss and ff, as its cards give them} {
    lmap c {tt ss ff} { mim::cpmimc $c }
} {0.19e-15 0.35e-15 0.03e-15}
test mim_bench-1.5 {a card read past its commented old value} {
    mim::card_value [file join $mb_cases kit lin_cpmimc_good.spice] cpmimc
} 0.19e-15
test mim_bench-1.6 {a card with no cpmimc (a longer name holding it) fails} -body {
    mim::card_value [file join $mb_cases kit lin_cpmimc_missing.spice] cpmimc
} -returnCodes error -match glob -result {mim: *lin_cpmimc_missing.spice gives no cpmimc}
test mim_bench-1.7 {a negative cpmimc fails} -body {
    mim::card_value [file join $mb_cases kit lin_cpmimc_negative.spice] cpmimc
} -returnCodes error -match glob -result {mim: *line 4: cpmimc '-0.19e-15' is not a positive number}
test mim_bench-1.8 {a cpmimc that is an expression fails} -body {
    mim::card_value [file join $mb_cases kit lin_cpmimc_word.spice] cpmimc
} -returnCodes error -match glob -result {mim: *line 4: cpmimc ''cpm*1.1'' is not a positive number}
test mim_bench-1.9 {a cpmimc given twice fails} -body {
    mim::card_value [file join $mb_cases kit lin_cpmimc_twice.spice] cpmimc
} -returnCodes error -match glob -result {mim: *gives cpmimc on lines 4, 5}
test mim_bench-1.10 {a missing card file fails} -body {
    mim::card_value [file join $mb_cases kit lin_cpmimc_nofile.spice] cpmimc
} -returnCodes error -match glob -result {kit: *lin_cpmimc_nofile.spice does not exist or can't be read}

# ----------------------------------------------------------------------------
#  The netlist's wiring
# ----------------------------------------------------------------------------

test mim_bench-2.1 {capacitors between the plates in both node orders, not to the tie, not a device} {
    lassign [mim::wiring [file join $mb_cases benches mim_wiring.spice]] ports sum
    list $ports [format %.4e $sum]
} {{CZ OTA_OUT VSS} 1.7500e-12}
test mim_bench-2.2 {SPICE values with and without a scale letter, which has no case (F is femto)} {
    lmap v {30p 1.5e-12 250f 2.5F 0.1n 1e-3u 4pF 7} { format %.4e [mim::value $v] }
} {3.0000e-11 1.5000e-12 2.5000e-13 2.5000e-15 1.0000e-10 1.0000e-09 4.0000e-12 7.0000e+00}
test mim_bench-2.3 {a capacitor value that is no number fails} -body {
    mim::wiring [file join $mb_cases benches mim_garbled.spice]
} -returnCodes error -match glob -result {*mim_garbled.spice line 3: 'thirty' is not a capacitance}
test mim_bench-2.4 {a netlist with no kc_mim fails} -body {
    mim::wiring [file join $mb_cases benches mim_other_cell.spice]
} -returnCodes error -match glob -result {*mim_other_cell.spice defines no subcircuit kc_mim}
test mim_bench-2.5 {a kc_mim that is never closed fails} -body {
    mim::wiring [file join $mb_cases benches mim_unclosed.spice]
} -returnCodes error -match glob -result {*mim_unclosed.spice line 2: subcircuit kc_mim is never closed}
test mim_bench-2.6 {a kc_mim of two ports fails} -body {
    mim::wiring [file join $mb_cases benches mim_two_ports.spice]
} -returnCodes error -match glob -result {*kc_mim has ports 'CZ OTA_OUT', need three (top plate, bottom plate, tie)}

# ----------------------------------------------------------------------------
#  Runs on stand-ins
# ----------------------------------------------------------------------------

# 30 pF against the hand figure: 100 (30 / 32.50679 - 1) = -7.7116 %
test mim_bench-3.1 {the ideal stand-in reads its own capacitors} {
    mb_case ideal mim_ideal
} {0 {c_pf 30.00000 hand_pf 32.50679 err_pct -7.7116 wiring_pf 30.00000 top_pf 0.10000 bottom_pf 2.00000}}
test mim_bench-3.2 {the tie capacitors swapped swap top_pf and bottom_pf} {
    mb_case swapped mim_ideal_swapped
} {0 {c_pf 30.00000 hand_pf 32.50679 err_pct -7.7116 wiring_pf 30.00000 top_pf 2.00000 bottom_pf 0.10000}}
test mim_bench-3.3 {plates joined by nothing void the run} {
    mb_void open mim_open {the plates read 0 F from the top and 0 F from the bottom}
} {1 0 1}
test mim_bench-3.4 {plates that read 35 pF from the top and 30 pF from the bottom void the run} {
    mb_void one_way mim_one_way {the plates read 3.5e-11 F from the top and 3e-11 F from the bottom}
} {1 0 1}
test mim_bench-3.5 {a header of another corner's card voids the run} {
    mb_void ff_card mim_ideal {the run's header gives camimc = 1.778e-15, the kit's card at this corner 2e-15: *} card_ff
} {1 0 1}
test mim_bench-3.6 {no SIGNOFF_HEADER voids the run} {
    mb_void no_header mim_ideal {SIGNOFF_HEADER is not set} card SIGNOFF_HEADER
} {1 0 1}
test mim_bench-3.7 {no SIGNOFF_DIR voids the run} {
    mb_void no_dir mim_ideal {SIGNOFF_DIR is not set} card SIGNOFF_DIR
} {1 0 1}
test mim_bench-3.8 {no SIGNOFF_PROCESS voids the run} {
    mb_void no_process mim_ideal {SIGNOFF_PROCESS is not set} card SIGNOFF_PROCESS
} {1 0 1}
test mim_bench-3.9 {a garbled netlist voids the run} {
    mb_void garbled mim_garbled {*line 3: 'thirty' is not a capacitance}
} {1 0 1}
test mim_bench-3.10 {a netlist without kc_mim voids the run} {
    mb_void other_cell mim_other_cell {*defines no subcircuit kc_mim}
} {1 0 1}
test mim_bench-3.11 {a header ngspice cannot read voids the run} -body {
    set dir [file join $mb_out bad_header]
    file mkdir [file join $dir run]
    lassign [mb_run bad_header [file join $mb_cases benches mim_ideal.spice]] status out
    list $status [dict size [mb_figures $out]]
} -setup {
    rename mb_header mb_header_kept
    proc mb_header {dir kind} { mb_write [file join $dir header.sp] ".param camimc=2.00e-15 cpmimc=0.19e-15\n.include \"nokit.spice\"\n" }
} -cleanup {
    rename mb_header {}
    rename mb_header_kept mb_header
} -result {1 0}

# ----------------------------------------------------------------------------
#  The schematic with the kit's models
# ----------------------------------------------------------------------------

# The combined library that the project simulates models the unit by
# area alone, sw_cap_mim_ca (wc lc), each side grown by sw_cap_mim_dw
# (continuous/models_capacitors.spice): at tt 2.00 fF/um^2 and 0.15 um,
# so 2.00 x 30.01 x 30.01 = 1801.2002 fF a unit against 1805.9328 fF by
# hand, -0.26206 %.
test mim_bench-4.1 {cells/kc_mim.spice at tt reads the simulated model's own area and growth} -body {
    lassign [mb_run kit_tt_schematic [file join $kt_root cells kc_mim.spice] kit] status out
    set figures [mb_figures $out]
    list $status [expr {abs([dict get $figures err_pct] + 0.26206) < 0.001}] \
        [dict get $figures wiring_pf] [dict get $figures top_pf] [dict get $figures bottom_pf]
} -result {0 1 0.00000 0.00000 0.00000}

# ----------------------------------------------------------------------------
#  The schematic of kc_mim
# ----------------------------------------------------------------------------

proc mb_read {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

test mim_bench-5.1 {the committed cells/kc_mim.spice is the writer's output from the committed sizes} {
    set sizes [bgspice::read_sizes [file join $kt_root cells kc_bandgap.sizes.tcl]]
    expr {[lindex [bgspice::mim_cell $sizes cells/kc_bandgap.sizes.tcl] 1] eq [mb_read [file join $kt_root cells kc_mim.spice]]}
} 1
test mim_bench-5.2 {every unit of Cc its own instance between CZ and OTA_OUT, sides from the sizes} {
    lassign [mim::entry [file join $kt_root cells kc_bandgap.sizes.tcl]] w l n
    set t [mb_read [file join $kt_root cells kc_mim.spice]]
    set units [regexp -all -inline -line {^XCc_\d+ +CZ +OTA_OUT +sky130_fd_pr__cap_mim_m3_1 w=\S+ l=\S+$} $t]
    set sides [lsort -unique [lmap u $units { lindex [regexp -inline {w=\S+ l=\S+} $u] 0 }]]
    list [regexp -line {^\.subckt kc_mim CZ OTA_OUT VSS$} $t] [expr {[llength $units] == $n}] \
        [expr {[regexp -all -line {^X} $t] == $n}] [expr {$sides eq [list "w=[bgspice::num $w] l=[bgspice::num $l]"]}]
} {1 1 1 1}
test mim_bench-5.3 {the schematic passes checks/units.tcl and checks/devices.tcl} {
    lmap check {units devices} {
        catch {exec [info nameofexecutable] [file join $kt_root checks $check.tcl] [file join $kt_root cells kc_mim.spice] 2>@1}
    }
} {0 0}
test mim_bench-5.4 {a re-sized Cc changes the schematic: 5 units of 20 x 12.5 um} {
    set sizes [bgspice::read_sizes [file join $kt_root cells kc_bandgap.sizes.tcl]]
    dict set sizes mim Cc {20 12.5 5}
    set t [lindex [bgspice::mim_cell $sizes test] 1]
    list [regexp -all -line {^XCc_\d+ +CZ +OTA_OUT +sky130_fd_pr__cap_mim_m3_1 w=20 l=12\.5$} $t] \
        [regexp -all -line {^X} $t]
} {5 5}
test mim_bench-5.5 {a Cc entry of two values fails} -body {
    set sizes [bgspice::read_sizes [file join $kt_root cells kc_bandgap.sizes.tcl]]
    dict set sizes mim Cc {20 12.5}
    bgspice::mim_cell $sizes test
} -returnCodes error -result {kc_bandgap_spice: mim Cc is '20 12.5', not {w l units}}
