# Tests of the kouri grid and argument helpers (pure Tcl).
package require tcltest
namespace import -force tcltest::*
source [file join $kt_root kouri grid.tcl]

test grid-1.1 {a value on the 5 nm grid passes} {
    kouri::dim width 0.505
} 0.505
test grid-1.2 {one step off the grid fails (just past the limit)} -body {
    kouri::dim width 0.5051
} -returnCodes error -match glob -result {*off the 5 nm grid*}
test grid-1.3 {a negative width fails} -body {
    kouri::dim width -0.5
} -returnCodes error -match glob -result {*negative*}
test grid-1.4 {a width one step under its least fails} -body {
    kouri::dim width 0.415 0.42
} -returnCodes error -match glob -result {*below its least value of 0.42*}
test grid-1.5 {a width at its least passes} {
    kouri::dim width 0.42 0.42
} 0.420
test grid-1.6 {a garbled number fails} -body {
    kouri::dim width 0.5um
} -returnCodes error -match glob -result {*must be a number*}
test grid-1.7 {a missing number fails} -body {
    kouri::dim width ""
} -returnCodes error -match glob -result {*must be a number*}
test grid-2.1 {a box with x2 < x1 fails} -body {
    kouri::box4 "inner box" {5 0 1 4}
} -returnCodes error -match glob -result {*inside out*}
test grid-2.2 {a box with y2 = y1 fails} -body {
    kouri::box4 "inner box" {0 2 5 2}
} -returnCodes error -match glob -result {*inside out*}
test grid-2.3 {a box of three numbers fails} -body {
    kouri::box4 "inner box" {0 0 5}
} -returnCodes error -match glob -result {*x1 y1 x2 y2*}
test grid-2.4 {a box given in either corner order is read as given} {
    kouri::box4 "inner box" {-1 -2 3 4}
} {-1.000 -2.000 3.000 4.000}
test grid-3.1 {a net name starting with a digit fails} -body {
    kouri::name net 1VSS
} -returnCodes error -match glob -result {*is not a name*}
test grid-3.2 {an empty net name fails} -body {
    kouri::name net ""
} -returnCodes error -match glob -result {*is not a name*}
test grid-3.3 {a plain net name passes} {
    kouri::name net VSS_1
} VSS_1
test grid-4.1 {an unknown option fails and names the known ones} -body {
    kouri::options ptap_ring {width 0.5 net VSS} {-widht 0.6}
} -returnCodes error -match glob -result {*unknown option '-widht'*-width*}
test grid-4.2 {an option without its value fails} -body {
    kouri::options ptap_ring {width 0.5 net VSS} {-width}
} -returnCodes error -match glob -result {*pairs*}
test grid-5.1 {a count of 0 fails, 1 passes} -body {
    list [catch {kouri::count rows 0}] [kouri::count rows 1]
} -result {1 1}
test grid-5.2 {a fractional count fails} -body {
    kouri::count rows 2.5
} -returnCodes error -match glob -result {*whole number*}
test grid-6.1 {snap rounds to the nearest grid point} {
    list [kouri::snap 0.1024] [kouri::snap 0.1026] [kouri::snap -0.0001]
} {0.100 0.105 0.000}
