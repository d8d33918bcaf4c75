# posy: posynomials for the geometric program of sizing/gp.tcl.
#
# A monomial is c * x1^a1 * x2^a2 ... with c > 0 and real exponents; a
# posynomial is a sum of monomials. Here a posynomial is a Tcl list of
# terms, each term {c {var exponent ...}} (the exponent dict sorted by
# variable, zero exponents dropped); a monomial is a list of one term.
# Pure Tcl; nothing here knows the circuit.

namespace eval posy {}

proc posy::norm_e {e} {
    set out {}
    foreach k [lsort [dict keys $e]] {
        set v [dict get $e $k]
        if {$v != 0} { lappend out $k [expr {double($v)}] }
    }
    return $out
}

# Combine terms with equal exponents; refuse a non-positive or non-finite
# coefficient.
proc posy::combine {terms} {
    set acc [dict create]
    foreach t $terms {
        lassign $t c e
        if {![string is double -strict $c] || !($c > 0) || $c == Inf} {
            error "posy: a coefficient must be positive and finite, got '$c'"
        }
        set e [posy::norm_e $e]
        if {[dict exists $acc $e]} {
            dict set acc $e [expr {[dict get $acc $e] + $c}]
        } else {
            dict set acc $e [expr {double($c)}]
        }
    }
    set out {}
    dict for {e c} $acc { lappend out [list $c $e] }
    return $out
}

proc posy::const {c} { return [posy::combine [list [list $c {}]]] }
proc posy::var {name {exp 1}} { return [posy::combine [list [list 1.0 [list $name $exp]]]] }
proc posy::mono {c e} { return [posy::combine [list [list $c $e]]] }
proc posy::is_mono {p} { expr {[llength $p] == 1} }

proc posy::add {args} {
    set all {}
    foreach p $args { lappend all {*}$p }
    if {![llength $all]} { error "posy: a sum of nothing" }
    return [posy::combine $all]
}

proc posy::mul {args} {
    set out [posy::const 1]
    foreach p $args {
        set next {}
        foreach a $out {
            foreach b $p {
                lassign $a ca ea
                lassign $b cb eb
                set e $ea
                dict for {k v} $eb {
                    if {[dict exists $e $k]} {
                        dict set e $k [expr {[dict get $e $k] + $v}]
                    } else {
                        dict set e $k $v
                    }
                }
                lappend next [list [expr {$ca * $cb}] $e]
            }
        }
        set out [posy::combine $next]
    }
    return $out
}

proc posy::scale {p k} {
    if {!($k > 0)} { error "posy: a scale must be positive, got '$k'" }
    return [posy::combine [lmap t $p {list [expr {[lindex $t 0] * $k}] [lindex $t 1]}]]
}

# p^n: any real n for a monomial, a whole n >= 1 for a posynomial.
proc posy::pow {p n} {
    if {[posy::is_mono $p]} {
        lassign [lindex $p 0] c e
        set e2 {}
        dict for {k v} $e { lappend e2 $k [expr {$v * $n}] }
        return [posy::mono [expr {pow($c, $n)}] $e2]
    }
    if {![string is integer -strict $n] || $n < 1} {
        error "posy: a posynomial can be raised only to a whole power >= 1, got $n"
    }
    set out $p
    for {set i 1} {$i < $n} {incr i} { set out [posy::mul $out $p] }
    return $out
}

# p / m, m a monomial.
proc posy::div {p m} {
    if {![posy::is_mono $m]} { error "posy: division by a posynomial of [llength $m] terms" }
    return [posy::mul $p [posy::pow $m -1]]
}

# Value of p at a dict of variable values; a missing variable is an error.
proc posy::eval {p values} {
    set s 0.0
    foreach t $p {
        lassign $t c e
        set v $c
        dict for {k x} $e {
            if {![dict exists $values $k]} { error "posy: no value for '$k'" }
            set v [expr {$v * pow([dict get $values $k], $x)}]
        }
        set s [expr {$s + $v}]
    }
    return $s
}

proc posy::vars {p} {
    set out {}
    foreach t $p { lappend out {*}[dict keys [lindex $t 1]] }
    return [lsort -unique $out]
}

# JSON of a posynomial: [{"c": ..., "e": {...}}, ...]
proc posy::json {p} {
    package require json::write
    json::write indented 0
    set terms {}
    foreach t $p {
        lassign $t c e
        set ej {}
        dict for {k v} $e { lappend ej $k [format %.12g $v] }
        lappend terms [json::write object c [format %.12g $c] e [json::write object {*}$ej]]
    }
    return [json::write array {*}$terms]
}
