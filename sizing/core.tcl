# ============================================================================
#  core.tcl -- small-signal gains of the bandgap core to VREF
# ============================================================================
#
# The loop holds the two taps at the OTA's input equal (less its offset),
# so every small source in the core reaches VREF through the gate bus.
# Names: re = Vt / I_Q, the emitter resistance of Q1 and of Q2's N units
# together; G3 = 1/re + 1/R_ab and G4 = 1/(R1 + re) + 1/R_ab, the
# conductances at N3 and N4; K = G4 / (G3 - G4); beta = R_b / R_ab and
# alpha = 1 - beta. docs/sizing.md derives each gain.

namespace eval core {}

# ---- gains -----------------------------------------------------------------

# Magnitudes of the gains from each source to VREF, at R1, re, R_ab, R_b,
# R3b (any one unit of resistance) and the mirror ratio m3:
#   os           V/V  OTA input offset (tap3 - tap4)
#   i_m1, i_q1   ohm  current into N3 (M1), current out of N3 beside Q1
#   i_m2         ohm  current into N4 (M2)
#   i_m3         ohm  current of M3 into the output divider
#   v_q1         V/V  voltage in series with Q1
#   v_q2, v_r1   V/V  voltage in series with R1 and Q2
#   v_ra .. v_rd V/V  voltage in series with Ra, Rb, Rc, Rd
#   v_r3a, v_r3b V/V  voltage in series with R3a, R3b
#   loop         ohm  tap3 - tap4 for a change of the gate-driven current
proc core::gains {R1 re Rab Rb R3b m3} {
    foreach {name x} [list R1 $R1 re $re R_ab $Rab R_b $Rb R3b $R3b m3 $m3] {
        if {![string is double -strict $x] || !($x > 0)} {
            error "core: $name must be a positive number, got '$x'"
        }
    }
    if {!($Rb < $Rab)} { error "core: R_b ($Rb) must lie below R_ab ($Rab)" }
    set beta  [expr {double($Rb) / $Rab}]
    set alpha [expr {1.0 - $beta}]
    set G3 [expr {1.0 / $re + 1.0 / $Rab}]
    set G4 [expr {1.0 / ($R1 + $re) + 1.0 / $Rab}]
    set K  [expr {$G4 / ($G3 - $G4)}]
    set g  [expr {$m3 * $R3b}]
    return [dict create \
        os    [expr {$g * $K * $G3 / $beta}] \
        i_m1  [expr {$g * $K}] \
        i_q1  [expr {$g * $K}] \
        i_m2  [expr {$g * ($K + 1)}] \
        i_m3  [expr {double($R3b)}] \
        v_q1  [expr {$g * $K / $re}] \
        v_q2  [expr {$g * ($K + 1) / ($R1 + $re)}] \
        v_r1  [expr {$g * ($K + 1) / ($R1 + $re)}] \
        v_ra  [expr {$g * $K / $re}] \
        v_rb  [expr {$g * $K * (1.0 / $Rab + $G3 * $alpha / $beta)}] \
        v_rc  [expr {$g * abs($K * $G3 - ($K + 1) / $Rab)}] \
        v_rd  [expr {$g * (($K + 1) / $Rab + $K * $G3 * $alpha / $beta)}] \
        v_r3a 0.0 \
        v_r3b 1.0 \
        loop  [expr {$beta * (1.0 / $G4 - 1.0 / $G3)}]]
}

# The core's transfer from the gate-driven current to tap3 - tap4 over
# beta R1: ((R1 + re) || R_ab - re || R_ab) / R1 with re = R1 / D, below 1.
proc core::loop_factor {R1 Rab D} {
    foreach {name x} [list R1 $R1 R_ab $Rab D $D] {
        if {![string is double -strict $x] || !($x > 0)} {
            error "core: $name must be a positive number, got '$x'"
        }
    }
    set re [expr {double($R1) / $D}]
    set G3 [expr {1.0 / $re + 1.0 / $Rab}]
    set G4 [expr {1.0 / ($R1 + $re) + 1.0 / $Rab}]
    return [expr {(1.0 / $G4 - 1.0 / $G3) / $R1}]
}
